#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# operating_report.py  ·  operating-point table of the four corners
# ------------------------------------------------------------------------------

import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
OUTPUT = ROOT / "doc" / "operating_points.rst"


def load(corner):
    path = ROOT / "build" / f"operating_{corner}" / "spec" / "operating" / corner / "operating.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run 'make operating-points' first")
    return {row["device"]: row for row in csv.DictReader(path.open())}


def main():
    tables = {corner: load(corner) for corner in CORNERS}
    devices = sorted(set().union(*tables.values()))
    active = [name for name in devices if any(tables[c].get(name, {}).get("role") == "active" for c in CORNERS)]
    roles = {corner: {role: sum(row["role"] == role for row in table.values()) for role in ("active", "switch", "off")}
             for corner, table in tables.items()}

    lines = [
        "Operating points",
        "================",
        "",
        "This file is written by scripts/operating_report.py from the operating bench (schematic, whole canceller",
        "at cap code 100 and DAC code 128, preamplifier in auto-zero, TX at rest), run once at each corner with",
        "'make operating-points'. Do not edit it by hand.",
        "",
        "The margin is Vds less the saturation voltage that the PSP model reports (vsat). Devices that carry",
        "less than 1 nA are counted as off, and devices with less than 50 mV across them as switches; both are",
        "left out of the table. The counts at each corner are listed below.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - active",
        "     - switch",
        "     - off",
    ]
    for corner in CORNERS:
        lines += [f"   * - {corner}", *(f"     - {roles[corner][role]}" for role in ("active", "switch", "off"))]
    lines += ["", "The margin of every active device, in mV, is listed below. A negative margin means triode.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - device", *(f"     - {corner}" for corner in CORNERS)]
    for name in sorted(active, key=lambda n: min(float(tables[c][n]["margin_v"]) for c in CORNERS if n in tables[c])):
        cells = []
        for corner in CORNERS:
            row = tables[corner].get(name)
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
