#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results_table.py  ·  results rows from a sign-off run's values
# ------------------------------------------------------------------------------

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def rows(values_csv):
    """{row: {corner: value}} of a values.csv that signoff wrote."""
    found = {}
    for entry in csv.DictReader(Path(values_csv).open()):
        corner = entry["where"].split(",")[0].strip()
        found.setdefault(entry["row"], {})[corner] = (float(entry["value"]), entry["unit"])
    return found


def worst(row, values):
    """The corner nearest the limit, and its value."""
    bound = row["min"] if "min" in row else row["max"]
    sign = 1 if "min" in row else -1
    return min(values.items(), key=lambda item: sign * (item[1][0] - bound))


def main(values_csv):
    limits = tomllib.loads((ROOT / "signoff" / "furl.limits.toml").read_text())["spec"]
    measured = rows(values_csv)
    for row in limits:
        values = measured.get(row["name"])
        if not values:
            continue
        bench = row["figure"].split(".")[0]
        limit = f"≥ {row['min']:g}" if "min" in row else f"≤ {row['max']:g}"
        typical = f"{values['tt'][0]:.4g}" if "tt" in values else ""
        corner, (value, unit) = worst(row, values)
        met = (value >= row["min"]) if "min" in row else (value <= row["max"])
        status = ("met" if met else "missed") + (" (stretch)" if row.get("stretch") else "")
        print(f"| {row['name']} ({unit}) | {bench} | {typical} | {value:.4g} ({corner}) | {limit} | {status} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: results_table.py build/signoff/furl/spec/values.csv")
    main(sys.argv[1])
