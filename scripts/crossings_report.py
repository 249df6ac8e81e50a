#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings_report.py  ·  block benches at the crossings, as a table
# ------------------------------------------------------------------------------

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "furl.limits.toml"
OUTPUT = ROOT / "doc" / "crossings.rst"

# each block's shortest bench
BENCHES = {
    "capbank": "furl_capbank",
    "null": "furl_capbank with the hybrid",
    "tuning": "furl_tuning and furl_dac",
    "servo": "furl_dac",
    "match": "furl_rxamp and furl_bias",
    "hold": "furl_detector and furl_hold",
    "comparator": "furl_preamp and furl_latch",
}
# figures that the architecture bounds and no row reads, taken from the run's log,
# at the crossings and at the four corners of the main configuration
PRINTED = {
    "hold": {"memory_rise_pct": ("one-cycle sample memory, rising step", 20.0),
             "memory_fall_pct": ("one-cycle sample memory, falling step", 20.0)},
}
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
CASES = {
    "fast_hot_low": "ff, 1.08 V, 105 C, bcs passives",
    "slow_bcs": "ss, 1.08 V, 105 C, bcs passives",
    "fast_wcs": "ff, 1.32 V, -40 C, wcs passives",
}


def rows_of(bench):
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    return [spec for spec in specs
            if spec["figure"].split(".")[0] == bench and not spec.get("stretch") and not spec.get("samples")]


def values(bench, case):
    path = ROOT / "build" / "crossings" / f"{bench}-{case}" / "spec" / "values.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run 'make crossings' first")
    return {row["row"]: float(row["value"]) for row in csv.DictReader(path.open())}


def printed(bench, case, name):
    """A figure that the bench printed as 'name = number' in its run's log."""
    path = ROOT / "build" / "crossings" / f"{bench}-{case}" / "spec" / bench / case / "run.log"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run 'make crossings' first")
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", path.read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise ValueError(f"{path} gives {len(found)} values of {name}, not one")
    return float(found[0])


def verdict(spec, value):
    if "corners" in spec:
        return f"not judged, the row holds at {', '.join(spec['corners'])} only"
    low, high = spec.get("min", float("-inf")), spec.get("max", float("inf"))
    return "met" if low <= value <= high else "missed"


def limit_text(spec):
    return " and ".join(text for text in (f"≥ {spec['min']:g}" if "min" in spec else "",
                                          f"≤ {spec['max']:g}" if "max" in spec else "") if text)


def main():
    lines = [
        "Crossings",
        "=========",
        "",
        "Each block's shortest bench is run once at the crossings of the ranges that the four sign-off corners",
        "leave out, with 'make crossings' (configuration signoff/crossings/furl_crossings.toml), with the cap bank,",
        "the tuning resistor and the RX amplifier extracted and the other blocks on the schematic.",
        "The ss, 1.08 V, -40 C crossing is the slow_cold corner, which signoff run covers. This file is written by",
        "scripts/crossings_report.py from those runs. Do not edit it by hand.",
        "",
        "The cases are listed below.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - case",
        "     - transistors, supply, temperature, passives",
    ]
    for case, text in CASES.items():
        lines += [f"   * - {case}", f"     - {text}"]
    lines += ["", "The figure of every row of these benches at each case is listed below.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - block", "     - bench", "     - case", "     - row", "     - figure", "     - limit", "     - result"]
    missed = []
    for bench, block in BENCHES.items():
        specs = rows_of(bench)
        if not specs:
            raise ValueError(f"no row of the specification reads the {bench} bench")
        for case in CASES:
            found = values(bench, case)
            for spec in specs:
                if spec["name"] not in found:
                    raise ValueError(f"the {bench} run at {case} gave no figure for {spec['name']}")
                value = found[spec["name"]]
                result = verdict(spec, value)
                if result == "missed":
                    missed.append(f"{spec['name']} at {case}")
                lines += [f"   * - {block}", f"     - {bench}", f"     - {case}", f"     - {spec['name']}",
                          f"     - {value:.4g} {spec.get('unit', '')}".rstrip(), f"     - {limit_text(spec)}",
                          f"     - {result}"]
    lines += ["", "Figures that the architecture bounds and no row of the specification reads are listed below,",
              "at the crossings and at the four sign-off corners.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - bench", "     - case", "     - figure", "     - value", "     - bound", "     - result"]
    for bench, figures in PRINTED.items():
        for case in [*CASES, *CORNERS]:
            for name, (text, bound) in figures.items():
                value = printed(bench, case, name)
                result = "met" if value <= bound else "missed"
                if result == "missed":
                    missed.append(f"{name} at {case}")
                lines += [f"   * - {bench}", f"     - {case}", f"     - {text} (%)", f"     - {value:.3g}",
                          f"     - ≤ {bound:g}", f"     - {result}"]
    OUTPUT.write_text("\n".join(lines) + "\n")
    print(f"wrote {OUTPUT.relative_to(ROOT)}; missed: {', '.join(missed) or 'none'}")


if __name__ == "__main__":
    try:
        main()
    except (FileNotFoundError, KeyError, ValueError) as error:
        sys.exit(f"error: {error}")
