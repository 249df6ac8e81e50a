#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# operating_report.py  ·  operating-point table of the four corners
# ------------------------------------------------------------------------------

import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
PHASES = ("auto_zero", "amplify")
SHORT = {"auto_zero": "AZ", "amplify": "amp"}
OUTPUT = ROOT / "doc" / "operating_points.rst"


def load(corner):
    path = ROOT / "build" / f"operating_{corner}" / "spec" / "operating" / corner / "operating.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run 'make operating-points' first")
    tables = {phase: {} for phase in PHASES}
    for row in csv.DictReader(path.open()):
        tables[row["phase"]][row["device"]] = row
    for phase, table in tables.items():
        if not table:
            raise ValueError(f"{path} has no rows for the {phase} phase")
    return tables


def main():
    tables = {(corner, phase): table for corner in CORNERS for phase, table in load(corner).items()}
    cases = list(tables)
    devices = sorted(set().union(*tables.values()))
    active = [name for name in devices if any(tables[case].get(name, {}).get("role") == "active" for case in cases)]
    roles = {case: {role: sum(row["role"] == role for row in table.values()) for role in ("active", "switch", "off")}
             for case, table in tables.items()}

    lines = [
        "Operating points",
        "================",
        "",
        "This file is written by scripts/operating_report.py from the operating bench (whole canceller with the cap",
        "bank, tuning resistor and RX amplifier extracted, cap code 100, DAC code 128, TX at rest), run once at each",
        "corner with 'make operating-points'. Do not edit it by hand. The bench runs one slot of the logic as a",
        "transient: the hold tracks the detector for two cycles and then holds, the preamplifier auto-zeroes for three",
        "cycles and amplifies for one. Each device is read 10 ns before AZ falls (AZ) and 10 ns before the strobe would rise (amp). The drawn blocks appear finger by finger, as their extraction gives them.",
        "",
        "The margin is Vds less the saturation voltage that the PSP model reports (vsat). Devices that carry",
        "less than 1 nA are counted as off, and devices with less than 50 mV across them as switches; both are",
        "left out of the table. The counts at each corner are listed below.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - phase",
        "     - active",
        "     - switch",
        "     - off",
    ]
    for corner, phase in cases:
        lines += [f"   * - {corner}", f"     - {SHORT[phase]}",
                  *(f"     - {roles[(corner, phase)][role]}" for role in ("active", "switch", "off"))]
    lines += ["", "The margin of every active device, in mV, is listed below. A negative margin means triode.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - device",
              *(f"     - {corner} {SHORT[phase]}" for corner, phase in cases)]
    for name in sorted(active, key=lambda n: min(float(tables[c][n]["margin_v"]) for c in cases if n in tables[c])):
        cells = []
        for case in cases:
            row = tables[case].get(name)
            cells.append(f"{float(row['margin_v']) * 1e3:.0f}" if row and row["role"] == "active" else row["role"] if row else "")
        lines += [f"   * - {name.removeprefix('n.xfurl.').removesuffix('.nsg13_lv_nmos').removesuffix('.nsg13_lv_pmos')}",
                  *(f"     - {cell}" for cell in cells)]
    OUTPUT.write_text("\n".join(lines) + "\n")
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {len(active)} active devices")


if __name__ == "__main__":
    try:
        main()
    except (FileNotFoundError, KeyError, ValueError) as error:
        sys.exit(f"error: {error}")
