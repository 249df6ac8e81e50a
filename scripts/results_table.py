#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results_table.py  ·  results rows from a sign-off run's values
# ------------------------------------------------------------------------------

import csv
import statistics
import sys
import tomllib
from pathlib import Path

import conductance_step

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "furl.toml"


# benches whose figures are not plain transistor runs
SOURCES = {
    "calibration": "model",
    "rejection":   "extracted core at the model's codes",
    "agreement":   "model against extracted core",
    "flow":        "flow (routed logic)",
}

# what a row holds, where its name does not say it: the tuning step is read inside the band only
NOTES = {
    "tuning_step": f"largest step between adjacent codes inside {conductance_step.WINDOW_LOW_OHM:g} "
                   f"to {conductance_step.WINDOW_HIGH_OHM:g} ohm",
}


def label(name, unit):
    """The row cell: name, unit, and what the row holds where NOTES says it."""
    return f"{name} ({unit})" + (f", {NOTES[name]}" if name in NOTES else "")


def sources():
    """{bench: source} from the main configuration: the drawn blocks that a bench simulates."""
    config = tomllib.loads(CONFIG.read_text())
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    found = {}
    for bench in config["bench"]:
        if bench["name"] in SOURCES:
            found[bench["name"]] = SOURCES[bench["name"]]
            continue
        if "no_corners" in bench:
            found[bench["name"]] = "RTL"
            continue
        text = " ".join(bench.get("cell", [])) if "command" in bench else (ROOT / bench["deck"]).read_text()
        if "command" in bench and "cell" not in bench:
            raise ValueError(f"command bench {bench['name']} lists no cells")
        if "deck" in bench and "furl_canceller" in text:
            text += " " + " ".join(drawn)
        found[bench["name"]] = "extracted core" if any(name in text for name in drawn) else "schematic"
    return found


def cornerless():
    """Benches that run at no analog corner, whose figures signoff files under tt."""
    config = tomllib.loads(CONFIG.read_text())
    return {bench["name"] for bench in config["bench"] if "no_corners" in bench}


def rows(values_csv):
    """{row: [(where, value, unit)]} of a values.csv that signoff wrote, one entry a corner or sample."""
    found = {}
    for entry in csv.DictReader(Path(values_csv).open()):
        found.setdefault(entry["row"], []).append((entry["where"].strip(), float(entry["value"]), entry["unit"]))
    return found


def worst(row, values):
    """The entry nearest the limit."""
    bound = row["min"] if "min" in row else row["max"]
    sign = 1 if "min" in row else -1
    return min(values, key=lambda entry: sign * (entry[1] - bound))


def typical(values):
    """The figure at tt, or the median of the tt samples for a row with mismatch samples."""
    figures = [value for where, value, _ in values if where.split()[0].rstrip(",") == "tt"]
    return f"{statistics.median(figures):.4g}" if figures else ""


def table(values_csv):
    """(row, bench, source, least, typical, greatest, worst, limit, status) for every row that has a bench.

    A row whose bench ran but left no line in the run's values, as when one corner gave no
    figure, is listed as missed with no figure rather than left out.
    """
    limits = tomllib.loads((ROOT / "signoff" / "furl.limits.toml").read_text())["spec"]
    measured = rows(values_csv)
    source_of = sources()
    no_corner = cornerless()
    for row in limits:
        values = measured.get(row["name"])
        bench = row["figure"].split(".")[0]
        if bench not in source_of:
            continue
        limit = f"≥ {row['min']:g}" if "min" in row else f"≤ {row['max']:g}"
        if not values:
            yield label(row["name"], row["unit"]), bench, source_of[bench], "", "", "", "no figure", limit, "missed"
            continue
        where, value, unit = worst(row, values)
        figures = [entry[1] for entry in values]
        met = (value >= row["min"]) if "min" in row else (value <= row["max"])
        status = ("met" if met else "missed") + (" (stretch)" if row.get("stretch") else "")
        place = "" if bench in no_corner else f" ({where})"
        yield (label(row["name"], unit), bench, source_of[bench], f"{min(figures):.4g}", typical(values),
               f"{max(figures):.4g}", f"{value:.4g}{place}", limit, status)


def main(values_csv, form):
    if form == "md":
        for cells in table(values_csv):
            print("| " + " | ".join(cells[:3] + cells[4:5] + cells[6:]) + " |")
        return
    for cells in table(values_csv):
        print(f"   * - {cells[0]}")
        for cell in cells[1:]:
            print(f"     - {cell}")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3) or sys.argv[2:] not in ([], ["--rst"]):
        sys.exit("usage: results_table.py build/signoff/furl/spec/values.csv [--rst]")
    main(sys.argv[1], "rst" if sys.argv[2:] else "md")
