#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# agreement.py  ·  model rejection against the transistors in AC
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "scripts"), str(ROOT / "model")]

import calibration
import furl_front as front
import trim

# (cap, dac) offsets from the model's calibrated codes
OFFSETS = ((3, 0), (-3, 0), (5, 0), (-5, 0), (0, 24), (0, -24))
COUNTED_BELOW_DB = 45.0
LEAST_POINTS = 6


def offset_point(codes, offset):
    """Codes moved by offset, or None where that leaves 0 to 255."""
    cap, dac = codes[0] + offset[0], codes[1] + offset[1]
    return (cap, dac) if 0 <= cap <= 255 and 0 <= dac <= 255 else None


def largest_error(points):
    """Largest |model - transistors| over the points where the transistors give 45 dB or less, and their count.

    points holds (model_db, transistor_db) pairs.
    """
    errors = [abs(model_db - transistor_db) for model_db, transistor_db in points
              if transistor_db <= COUNTED_BELOW_DB]
    if len(errors) < LEAST_POINTS:
        raise ValueError(f"{len(errors)} points give {COUNTED_BELOW_DB:g} dB or less on the transistors, "
                         f"and {LEAST_POINTS} are needed")
    return max(errors), len(errors)


def main():
    folder = front.output_folder()
    canceller = calibration.model_canceller()
    results = calibration.calibrate_carriers(canceller, calibration.seed(), folder)

    compared = []
    with trim.Trim("agreement") as evaluate:
        for carrier, result in results.items():
            mhz = round(carrier / 1e6)
            model_db = canceller.rejection_db(carrier)
            print(f"cap_{mhz} = {result['cap']}")
            print(f"dac_{mhz} = {result['dac']}")
            for offset in OFFSETS:
                point = offset_point((result["cap"], result["dac"]), offset)
                if point is None:
                    print(f"{mhz} MHz  offset {offset[0]:+d}/{offset[1]:+d}  leaves the code range, not run")
                    continue
                transistors = trim.rejection_db(abs(evaluate.phasor(point, carrier)))
                modelled = float(model_db[point])
                counted = "counted" if transistors <= COUNTED_BELOW_DB else "above 45 dB, not counted"
                print(f"{mhz} MHz  cap {point[0]:3d}  dac {point[1]:3d}  model {modelled:7.3f} dB  "
                      f"transistors {transistors:7.3f} dB  error {modelled - transistors:+7.3f} dB  {counted}")
                compared.append((modelled, transistors))

    error, count = largest_error(compared)
    print(f"points = {count}")
    print(f"max_error_db = {error:.3f}")


if __name__ == "__main__":
    front.guarded(main)
