#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rejection_bench.py  ·  rejection of the canceller at the model's codes
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "scripts"), str(ROOT / "model")]

import calibration
import furl_front as front
import linearity

LEVEL_DBM = -6


def rejection_db(residual):
    """20*log10((Vemf/2)/|VR|) from VR/(Vemf/2)."""
    return linearity.depth_db(residual)


def main(arguments):
    """Calibrate with the model, then read the whole canceller's -6 dBm rejection at those codes.

    The window runs from the carrier-free operating point with the codes applied. With
    --settled each carrier is also run after five tie time constants of the carrier, and
    with a step other than 5 ps it is also run at 5 ps; the two figures are printed with
    their difference.
    """
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", default="5p", help="window step, in picoseconds (5p, 2.5p)")
    parser.add_argument("--settled", action="store_true", help="also run the fully settled window")
    options = parser.parse_args(arguments)
    step = linearity.step_seconds(options.step)

    folder = front.output_folder()
    spent = calibration.cpu_s()
    canceller = calibration.model_canceller()
    results = calibration.calibrate_carriers(canceller, calibration.seed(), folder)
    print(f"model_cpu_s = {calibration.cpu_s() - spent:.1f}")

    figures = {}
    for carrier, result in results.items():
        mhz = round(carrier / 1e6)
        cap, dac = result["cap"], result["dac"]
        spent = calibration.cpu_s()
        residual, _ = linearity.window(carrier, LEVEL_DBM, cap, dac, f"window_{mhz}", step, settle=False)
        figures[mhz] = rejection_db(residual)
        print(f"cap_{mhz} = {cap}")
        print(f"dac_{mhz} = {dac}")
        print(f"model_{mhz}_db = {result['rejection_db']:.3f}")
        print(f"window_cpu_{mhz}_s = {calibration.cpu_s() - spent:.1f}")
        if step != linearity.WINDOW_STEP:
            usual, _ = linearity.window(carrier, LEVEL_DBM, cap, dac, f"usual_{mhz}", linearity.WINDOW_STEP,
                                        settle=False)
            print(f"usual_step_{mhz}_db = {rejection_db(usual):.3f}")
            print(f"step_change_{mhz}_db = {abs(rejection_db(usual) - figures[mhz]):.3f}")
        if options.settled:
            spent = calibration.cpu_s()
            settled, _ = linearity.window(carrier, LEVEL_DBM, cap, dac, f"settled_{mhz}", step, settle=True)
            change = rejection_db(settled) - figures[mhz]
            print(f"settled_{mhz}_db = {rejection_db(settled):.3f}")
            print(f"settle_change_{mhz}_db = {abs(change):.3f}")
            print(f"settled_cpu_{mhz}_s = {calibration.cpu_s() - spent:.1f}")
    for mhz, figure in figures.items():
        print(f"rejection_{mhz}_db = {figure:.3f}")


if __name__ == "__main__":
    front.guarded(lambda: main(sys.argv[1:]))
