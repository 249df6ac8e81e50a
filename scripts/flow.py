#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py  ·  stock OpenROAD flow of the search logic
# ------------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"

PLATFORM = "ihp-sg13g2"
DESIGN = "furl_search"
VARIANT = "base"
CORNERS = ("slow", "fast")
KIT_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORNER_NAMES = {
    "slow": "slow (1.08 V, 125 C)",
    "fast": "fast (1.32 V, -40 C)",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def stage_dirs(work):
    return {kind: Path(work) / kind / PLATFORM / DESIGN / VARIANT
            for kind in ("logs", "objects", "reports", "results")}


# ------------------------------------------------------------------------------
# Report reading
# ------------------------------------------------------------------------------

def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing flow metrics {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable flow metrics {path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"flow metrics {path} hold no table")
    return metrics


def metric(metrics, key, source):
    if key not in metrics:
        raise FlowError(f"no '{key}' in {source}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"'{key}' in {source} is not a number: {value!r}")
    return float(value)


def count(metrics, key, source):
    value = metric(metrics, key, source)
    if value < 0 or value != int(value):
        raise FlowError(f"'{key}' in {source} is not a count: {value!r}")
    return int(value)


def corner_slacks(metrics, source, corners=CORNERS):
    """{corner: (setup, hold)} in ns from the final metrics, checked against the stock worst slack."""
    slacks = {}
    for corner in corners:
        slacks[corner] = (metric(metrics, f"finish__timing__setup__ws__corner:{corner}", source),
                          metric(metrics, f"finish__timing__hold__ws__corner:{corner}", source))

    # the corners' figures must give back the flow's own worst over all corners
    for index, key in enumerate(("finish__timing__setup__ws", "finish__timing__hold__ws")):
        worst = metric(metrics, key, source)
        lowest = min(pair[index] for pair in slacks.values())
        if abs(worst - lowest) > 1e-4:
            raise FlowError(f"'{key}' in {source} is {worst}, but the corners' least is {lowest}")
    return slacks


def route_violations(metrics, source):
    """Detailed router DRC errors plus nets that break the antenna rule."""
    return (count(metrics, "detailedroute__route__drc_errors", source)
            + count(metrics, "detailedroute__antenna__violating__nets", source))


def power_section(text, source):
    """Lines of the final report's report_power section, because path reports name corners too."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.fullmatch(r"\S+ report_power\s*", line)]
    if len(starts) != 1:
        raise FlowError(f"{len(starts)} report_power sections in {source}, expected one")
    section = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("====="):
            break
        section.append(line)
    return section


def corner_power(text, source, corners=CORNERS):
    """{corner: total power in W} from the 'Corner:' tables of the final report's power section."""
    powers = {}
    corner = None
    for line in power_section(text, source):
        heading = re.fullmatch(r"\s*Corner:\s*(\S+)\s*", line)
        if heading:
            corner = heading.group(1)
            if corner in powers:
                raise FlowError(f"corner {corner} has two power tables in {source}")
            continue
        if corner and re.match(r"\s*Total\s", line):
            total = re.fullmatch(rf"\s*Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*", line)
            if not total:
                raise FlowError(f"garbled power total of corner {corner} in {source}: {line.strip()!r}")
            internal, switching, leakage, value = (float(part) for part in total.groups())
            if value < 0 or abs(internal + switching + leakage - value) > 0.01 * value + 1e-9:
                raise FlowError(f"power total of corner {corner} in {source} does not add up: {line.strip()!r}")
            powers[corner] = value
            corner = None

    missing = [name for name in corners if name not in powers]
    if missing:
        raise FlowError(f"no power total for corner {', '.join(missing)} in {source}")
    return {name: powers[name] for name in corners}


def worst_power(powers):
    """The corner of highest power and its figure; the first named wins a tie."""
    corner = max(powers, key=lambda name: powers[name])
    return corner, powers[corner]


def read_figures(work):
    dirs = stage_dirs(work)
    final = dirs["logs"] / "6_report.json"
    route = dirs["logs"] / "5_2_route.json"
    report = dirs["reports"] / "6_finish.rpt"
    drc = dirs["reports"] / "5_route_drc.rpt"

    if not drc.is_file():
        raise FlowError(f"missing router DRC report {drc}")
    if not report.is_file():
        raise FlowError(f"missing final report {report}")

    slacks = corner_slacks(read_metrics(final), final)
    violations = route_violations(read_metrics(route), route)
    power_corner, power = worst_power(corner_power(report.read_text(), report))
    return slacks, violations, power_corner, power


# ------------------------------------------------------------------------------
# Flow run
# ------------------------------------------------------------------------------

def check_setup(flow_home):
    if not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"no ORFS flow at {flow_home} (set FLOW_HOME)")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    for name in KIT_LIBERTY.values():
        liberty = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / name
        if not liberty.is_file():
            raise FlowError(f"missing kit Liberty {liberty}")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found")


def run_flow(flow_home, work):
    work = Path(work).resolve()
    for folder in stage_dirs(work).values():
        shutil.rmtree(folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    target = stage_dirs(work)["logs"] / "6_report.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=1", str(target)]
    log = work / "flow.log"

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=ROOT)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    user = after.ru_utime - before.ru_utime
    system = after.ru_stime - before.ru_stime
    if result.returncode != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-30:])
        raise FlowError(f"flow exited with {result.returncode}, log {log}:\n{tail}")
    return user, system, wall


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the stock ORFS flow on the search logic and print its figures.")
    parser.add_argument("--work", default=str(WORK), help="ORFS work folder (default build/flow)")
    parser.add_argument("--read", action="store_true", help="read the reports of the last run without running the flow")
    args = parser.parse_args(argv)

    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    try:
        if not args.read:
            check_setup(flow_home)
            user, system, wall = run_flow(flow_home, args.work)
            print(f"# flow CPU {user + system:.1f} s (user {user:.1f}, system {system:.1f}), wall {wall:.1f} s")
        slacks, violations, power_corner, power = read_figures(args.work)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner][1]:.4f}")
    print(f"route_violations = {violations}")
    print(f"# logic power of the routed layout at 10 MHz, {CORNER_NAMES[power_corner]} corner, "
          "the higher of the two, at the timer's default switching activity")
    print(f"logic_power_uw = {power * 1e6:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
