#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# conductance_step.py  ·  tuning range and largest code step
# ------------------------------------------------------------------------------

import math
import os
import sys

WINDOW_LOW_OHM = 258.75
WINDOW_HIGH_OHM = 431.25
CODES = 256
TABLE_NAME = "tuning_codes.txt"


class TableError(Exception):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}")

    conductance = {}
    for number, fields in enumerate(lines, 1):
        if len(fields) != 2:
            raise TableError(f"{path}:{number}: expected code and conductance")
        try:
            code_value, siemens = float(fields[0]), float(fields[1])
        except ValueError:
            raise TableError(f"{path}:{number}: not a number")
        code = int(round(code_value))
        if abs(code_value - code) > 1e-6 or not 0 <= code < CODES:
            raise TableError(f"{path}:{number}: code {fields[0]} out of range")
        if code in conductance:
            raise TableError(f"{path}:{number}: code {code} repeated")
        if not math.isfinite(siemens) or siemens <= 0:
            raise TableError(f"{path}:{number}: conductance {fields[1]} not positive")
        conductance[code] = siemens

    if len(conductance) != CODES:
        raise TableError(f"{path}: {len(conductance)} codes, expected {CODES}")
    return [conductance[code] for code in range(CODES)]


def figures(conductance):
    resistance = [1 / siemens for siemens in conductance]

    def inside(ohm):
        return WINDOW_LOW_OHM <= ohm <= WINDOW_HIGH_OHM

    steps = [abs(conductance[n + 1] - conductance[n]) / conductance[n] * 100
             for n in range(len(conductance) - 1)
             if inside(resistance[n]) and inside(resistance[n + 1])]
    if not steps:
        raise TableError("no two adjacent codes inside the tuning window")

    return {
        "r_min_ohm": min(resistance),
        "r_max_ohm": max(resistance),
        "step_max_pct": max(steps),
    }


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], TABLE_NAME)
    else:
        print("conductance_step: give the table or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        results = figures(read_table(path))
    except TableError as error:
        print(f"conductance_step: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
