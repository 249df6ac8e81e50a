#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_bench.py  ·  Icarus runs of the search logic benches
# ------------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BENCHES = {
    "bench": {
        "top":     "furl_search_tb",
        "sources": ["rtl/furl_search.sv", "tb/plant.sv", "tb/furl_search_tb.sv"],
        "figure":  "failures",
    },
    "reset": {
        "top":     "furl_search_reset_tb",
        "sources": ["rtl/furl_search.sv", "tb/furl_search_reset_tb.sv"],
        "figure":  "unknown_outputs",
    },
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Figure parsing
# ------------------------------------------------------------------------------

def parse_figure(text, name):
    """Return the count printed as 'name = N'; a missing, repeated or garbled line raises."""
    values = []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) != name:
            continue
        value = re.fullmatch(r"\s*\w+\s*=\s*(\d+)\s*", line)
        if not value:
            raise BenchError(f"garbled figure line: {line.strip()!r}")
        values.append(int(value.group(1)))
    if not values:
        raise BenchError(f"no '{name} = N' line in the simulation log")
    if len(values) > 1:
        raise BenchError(f"'{name}' printed {len(values)} times: {values}")
    return values[0]


def log_lines(text):
    """Simulation output without figure-like lines, so only the checked figure is judged."""
    return [line for line in text.splitlines() if not FIGURE_LINE.match(line)]


# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------

def run_bench(kind, workdir, root=ROOT):
    bench = BENCHES[kind]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")

    sources = [root / source for source in bench["sources"]]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing source {source}")

    image = Path(workdir) / f"{bench['top']}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", bench["top"], *map(str, sources)],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=workdir)
    (Path(workdir) / f"{kind}.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with {simulated.returncode}:\n{simulated.stderr}")
    if "$finish called" not in simulated.stdout + simulated.stderr:
        raise BenchError("simulation ended without $finish")

    value = parse_figure(simulated.stdout, bench["figure"])
    return value, log_lines(simulated.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a search logic bench under Icarus.")
    parser.add_argument("kind", choices=sorted(BENCHES))
    args = parser.parse_args(argv)

    if os.environ.get("SIGNOFF_DIR"):
        workdir = Path(os.environ["SIGNOFF_DIR"])
        workdir.mkdir(parents=True, exist_ok=True)
    else:
        workdir = Path(tempfile.mkdtemp(prefix="furl_logic_"))

    try:
        value, lines = run_bench(args.kind, workdir)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    print(f"{BENCHES[args.kind]['figure']} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
