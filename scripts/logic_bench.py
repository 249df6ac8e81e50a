#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_bench.py  ·  Icarus runs of the search logic benches
# ------------------------------------------------------------------------------

import argparse
import json
import os
import random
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
        "sources": ["rtl/furl_search.sv", "tb/plant.sv", "tb/model_plant.sv", "tb/furl_search_tb.sv"],
        "figure":  "failures",
    },
    "reset": {
        "top":     "furl_search_reset_tb",
        "sources": ["rtl/furl_search.sv", "tb/furl_search_reset_tb.sv"],
        "figure":  "unknown_outputs",
    },
}

REPLAY = {
    "top":     "replay_tb",
    "sources": ["rtl/furl_search.sv", "tb/model_plant.sv", "tb/replay_tb.sv"],
}

CASE_DIR     = "tests/cases"
CASE_PATTERN = "plant_*.json"
CYCLE_LIMIT  = 2048

CODES     = 256
NOISE_MIN = 1024

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=")
FINISH_LINE = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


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


def parse_replay(text):
    """Read the replay's code trace and four figures; anything missing, extra or garbled raises."""
    names = ("cap", "dac", "cycles", "strobes")
    figures = {}
    trace = []
    for line in text.splitlines():
        if FINISH_LINE.match(line):
            continue
        words = line.split()
        if words and words[0] == "code":
            match = re.fullmatch(r"code (\d+) (\d+) (\d+)", line)
            if not match:
                raise BenchError(f"garbled code line: {line!r}")
            trace.append(tuple(int(group) for group in match.groups()))
            continue
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            figures[match.group(1)] = figures.get(match.group(1), []) + [line]
            continue
        raise BenchError(f"unexpected replay line: {line!r}")

    result = {}
    for name in names:
        result[name] = parse_figure("\n".join(figures.get(name, [])), name)
    result["trace"] = trace

    for cycle, cap, dac in trace:
        if cap >= CODES or dac >= CODES:
            raise BenchError(f"code out of range in the trace: {cycle} {cap} {dac}")
    cycles = [cycle for cycle, _, _ in trace]
    if cycles != sorted(set(cycles)):
        raise BenchError("trace cycles do not rise")
    if trace and (cycles[-1] > result["cycles"] or trace[-1][1:] != (result["cap"], result["dac"])):
        raise BenchError(f"trace ends at {trace[-1]}, figures give "
                         f"{result['cap']}/{result['dac']} at cycle {result['cycles']}")
    return result


# ------------------------------------------------------------------------------
# Plant folders
# ------------------------------------------------------------------------------

PLANT_KEYS = ("offset_nv", "pedestal_nv", "droop_nv_per_cycle", "memory_rise_ppm", "memory_fall_ppm")

BOWL_KEYS = ("cap_null", "dac_null", "cap_curvature_nv", "dac_curvature_nv", "coupling",
             "floor_nv", "compression_nv", "noise_rms_nv", "noise_seed", "noise_lines") + PLANT_KEYS


def write_plant_folder(folder, detector, noise, constants):
    """Write detector (65536 nV values, index CAP*256 + DAC), noise (nV per strobe) and the constants."""
    folder = Path(folder)
    if len(detector) != CODES * CODES:
        raise BenchError(f"detector table has {len(detector)} entries, not {CODES * CODES}")
    if len(noise) < NOISE_MIN:
        raise BenchError(f"{len(noise)} noise values, fewer than {NOISE_MIN}")
    if any(not 0 <= value < 2**32 for value in detector):
        raise BenchError("a detector value is outside 0 to 2^32 - 1 nV")
    if any(not -2**31 <= value < 2**31 for value in noise):
        raise BenchError("a noise value is outside the signed 32-bit range")
    if sorted(constants) != sorted(PLANT_KEYS):
        raise BenchError(f"plant constants {sorted(constants)} are not {sorted(PLANT_KEYS)}")
    for key in ("memory_rise_ppm", "memory_fall_ppm"):
        if not 0 <= constants[key] < 1_000_000:
            raise BenchError(f"{key} = {constants[key]} is outside 0 to 999999")

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "detector.hex").write_text("".join(f"{value:08x}\n" for value in detector))
    (folder / "noise.hex").write_text("".join(f"{value & 0xffffffff:08x}\n" for value in noise))
    (folder / "plant.txt").write_text("".join(f"{key} {int(constants[key])}\n" for key in PLANT_KEYS))


def bowl_detector(bowl):
    """Detector table of a compressed quadratic bowl whose least value is at (cap_null, dac_null)."""
    table = []
    for cap in range(CODES):
        for dac in range(CODES):
            dac_error = dac - bowl["dac_null"]
            cap_error = cap - bowl["cap_null"] + bowl["coupling"] * dac_error
            rise = bowl["cap_curvature_nv"] * cap_error ** 2 + bowl["dac_curvature_nv"] * dac_error ** 2
            table.append(round(bowl["floor_nv"] + rise / (1.0 + rise / bowl["compression_nv"])))
    return table


def bowl_noise(bowl):
    draw = random.Random(bowl["noise_seed"])
    return [round(draw.gauss(0.0, bowl["noise_rms_nv"])) for _ in range(bowl["noise_lines"])]


def write_bowl(bowl, folder):
    missing = [key for key in BOWL_KEYS if key not in bowl]
    extra = [key for key in bowl if key not in BOWL_KEYS]
    if missing or extra:
        raise BenchError(f"bowl parameters: missing {missing}, unknown {extra}")
    if bowl["compression_nv"] <= 0 or bowl["cap_curvature_nv"] <= 0 or bowl["dac_curvature_nv"] <= 0:
        raise BenchError("bowl curvatures and compression must be positive")
    write_plant_folder(folder, bowl_detector(bowl), bowl_noise(bowl),
                       {key: bowl[key] for key in PLANT_KEYS})


def read_case(path):
    """Load a plant case and check its expected end; a case may tighten the cycle limit, never ease it."""
    try:
        case = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from error

    kind = case.get("kind") if isinstance(case, dict) else None
    if kind not in ("bowl", "model") or not isinstance(case.get(kind), dict):
        raise BenchError(f"{path}: kind must be 'bowl' or 'model', with its parameters under that key")
    extra = sorted(set(case) - {"kind", kind, "expect", "note"})
    if extra:
        raise BenchError(f"{path}: unknown keys {extra}")

    expect = case.get("expect")
    if not isinstance(expect, dict) or sorted(expect) != ["cap", "cycles_max", "dac"]:
        raise BenchError(f"{path}: expect must hold cap, dac and cycles_max")
    for name in ("cap", "dac"):
        band = expect[name]
        if (not isinstance(band, list) or len(band) != 2 or not all(isinstance(code, int) for code in band)
                or not 0 <= band[0] <= band[1] < CODES):
            raise BenchError(f"{path}: expect.{name} must be [low, high] codes")
    if not isinstance(expect["cycles_max"], int) or not 0 < expect["cycles_max"] <= CYCLE_LIMIT:
        raise BenchError(f"{path}: expect.cycles_max must be 1 to {CYCLE_LIMIT}")
    return case


def write_plant(case, folder, root=ROOT):
    if case["kind"] == "bowl":
        write_bowl(case["bowl"], folder)
        return

    # the model writes its own plant folder for a case of kind "model"
    sys.path.insert(0, str(Path(root) / "model"))
    try:
        import furl_model
    except ImportError as error:
        raise BenchError(f"a 'model' plant case needs model/furl_model.py: {error}") from error
    try:
        furl_model.plant_folder(case, folder)
    except furl_model.ModelError as error:
        raise BenchError(f"model case: {error}") from None


def write_cases(workdir, root=ROOT):
    """Write a plant folder for every tests/cases/plant_*.json and the list that the bench reads."""
    paths = sorted((Path(root) / CASE_DIR).glob(CASE_PATTERN))
    if not paths:
        raise BenchError(f"no {CASE_DIR}/{CASE_PATTERN} plant case")

    lines = []
    for path in paths:
        case = read_case(path)
        folder = (Path(workdir) / "plants" / path.stem).resolve()
        if re.search(r"\s", str(folder)):
            raise BenchError(f"the plant folder {folder} holds white space")
        write_plant(case, folder, root)
        expect = case["expect"]
        lines.append(f"{path.stem} {folder} {expect['cap'][0]} {expect['cap'][1]} "
                     f"{expect['dac'][0]} {expect['dac'][1]} {expect['cycles_max']}\n")

    listing = (Path(workdir) / "plant_cases.txt").resolve()
    listing.write_text("".join(lines))
    return listing


# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------

def compile_image(top, sources, image, root=ROOT):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")

    sources = [Path(root) / source for source in sources]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing source {source}")

    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", top, *map(str, sources)],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")


def simulate(image, workdir, log, plusargs=()):
    simulated = subprocess.run(["vvp", "-n", str(image), *plusargs],
                               capture_output=True, text=True, cwd=workdir)
    Path(log).write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with {simulated.returncode}:\n{simulated.stdout[-2000:]}{simulated.stderr}")
    if "$finish called" not in simulated.stdout + simulated.stderr:
        raise BenchError("simulation ended without $finish")
    return simulated.stdout


def run_bench(kind, workdir, root=ROOT):
    bench = BENCHES[kind]
    workdir = Path(workdir).resolve()
    image = workdir / f"{bench['top']}.vvp"
    compile_image(bench["top"], bench["sources"], image, root)

    plusargs = []
    if kind == "bench":
        plusargs.append(f"+cases={write_cases(workdir, root)}")

    text = simulate(image, workdir, workdir / f"{kind}.log", plusargs)
    value = parse_figure(text, bench["figure"])
    return value, log_lines(text)


def replay(plant_folder, workdir, root=ROOT):
    """Run one calibration of the RTL against a plant folder; returns cap, dac, cycles, strobes, trace."""
    folder = Path(plant_folder).resolve()
    workdir = Path(workdir).resolve()
    if not folder.is_dir():
        raise BenchError(f"no plant folder {folder}")
    if re.search(r"\s", str(folder)):
        raise BenchError(f"the plant folder {folder} holds white space")
    workdir.mkdir(parents=True, exist_ok=True)

    # compiled once a workdir, again when a source is newer than the image
    image = workdir / f"{REPLAY['top']}.vvp"
    newest = max(((Path(root) / source).stat().st_mtime
                  for source in REPLAY["sources"] if (Path(root) / source).is_file()), default=0.0)
    if not image.is_file() or image.stat().st_mtime < newest:
        compile_image(REPLAY["top"], REPLAY["sources"], image, root)

    text = simulate(image, workdir, workdir / "replay.log", [f"+plant={folder}"])
    return parse_replay(text)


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
