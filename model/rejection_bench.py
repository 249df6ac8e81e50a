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

    The codes are applied with the carrier on for five time constants of the slowest off
    bit's tie before the window. With a step other than 5 ps each carrier is also run at
    5 ps from the same settled levels, and with --unsettled also from the carrier-free
    operating point; each figure is printed with its difference.
    """
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", default="5p", help="window step, in picoseconds (5p, 2.5p)")
    parser.add_argument("--unsettled", action="store_true", help="also run the window with no settle")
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
        residual, levels = linearity.window(carrier, LEVEL_DBM, cap, dac, f"window_{mhz}", step)
        figures[mhz] = rejection_db(residual)
        print(f"cap_{mhz} = {cap}")
        print(f"dac_{mhz} = {dac}")
        print(f"model_{mhz}_db = {result['rejection_db']:.3f}")
        print(f"window_cpu_{mhz}_s = {calibration.cpu_s() - spent:.1f}")
        if step != linearity.WINDOW_STEP:
            usual, _ = linearity.window(carrier, LEVEL_DBM, cap, dac, f"usual_{mhz}", linearity.WINDOW_STEP,
                                        levels=levels)
            print(f"usual_step_{mhz}_db = {rejection_db(usual):.3f}")
            print(f"step_change_{mhz}_db = {abs(rejection_db(usual) - figures[mhz]):.3f}")
        if options.unsettled:
            unsettled, _ = linearity.window(carrier, LEVEL_DBM, cap, dac, f"unsettled_{mhz}", step, settle=False)
            print(f"unsettled_{mhz}_db = {rejection_db(unsettled):.3f}")
            print(f"settle_change_{mhz}_db = {abs(rejection_db(unsettled) - figures[mhz]):.3f}")
    for mhz, figure in figures.items():
        print(f"rejection_{mhz}_db = {figure:.3f}")


if __name__ == "__main__":
    front.guarded(lambda: main(sys.argv[1:]))
