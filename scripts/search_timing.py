#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# search_timing.py  ·  timed runs of the whole-canceller transient
# ------------------------------------------------------------------------------

import argparse
import os
import re
import resource

import furl_front as front

TRAN = re.compile(r"(?m)^tran\s+(\S+)\s+(\S+)\s+0\s+(\S+)\s*$")


def search_text():
    return (front.ROOT / "benches" / "search.sp").read_text()


def bench_step(text):
    """The maximum step of the search deck's one tran line."""
    lines = TRAN.findall(text)
    if len(lines) != 1:
        raise ValueError(f"the search deck has {len(lines)} tran lines, expected one")
    return lines[0][2]


def timed_deck(text, step=None, stop=None):
    """The search deck at its own operating point with another step or stop time.

    A slice (stop given) keeps only the run, because its measures need the fourth strobe.
    """
    step = step or bench_step(text)
    text = text.replace("$ROOT", str(front.ROOT)).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    head, control = text.split(".control", 1)
    head = re.sub(r"(?m)^\.include (netlist|benches)/", rf".include {front.ROOT}/\1/", head)
    title, body = head.split("\n", 1)
    lines = [
        f'.include "{front.signoff_file("SIGNOFF_HEADER")}"',
        f'.include "{front.signoff_file("SIGNOFF_NETLIST")}"',
    ]
    if stop:
        run = ["", "set num_threads=1", f"tran {step} {stop} 0 {step}", 'echo "run_done = 1"', ".endc", ".end"]
        control = "\n".join(run)
    else:
        control = TRAN.sub(lambda match: f"tran {step} {match.group(2)} 0 {step}", control)
        control = control.replace(".endc", 'echo "run_done = 1"\n.endc', 1)
    return "\n".join([title, *lines, body, ".control" + control]) + "\n"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def figure(text, name):
    values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
    if len(values) != 1:
        raise front.SimulationError(f"'{name}' printed {len(values)} times by the search run")
    return float(values[0])


def main():
    parser = argparse.ArgumentParser(description="Time the whole-canceller transient.")
    parser.add_argument("mode", choices=["slice", "step"])
    parser.add_argument("--step", help="maximum step, for example 25p (default: the bench's own)")
    args = parser.parse_args()

    text = search_text()
    step = args.step or bench_step(text)
    deck = timed_deck(text, step=step, stop="100n" if args.mode == "slice" else None)

    before = cpu_seconds()
    log = front.run(deck, args.mode)
    seconds = cpu_seconds() - before
    if "run_done = 1" not in log:
        raise front.SimulationError("the run did not reach its end")

    print(f"step_ps = {float(step.rstrip('p')):g}")
    if args.mode == "step":
        print(f"detector_fall_mv = {figure(log, 'detector_fall_mv'):.2f}")
        print(f"steps = {figure(log, 'steps'):g}")
    print(f"{args.mode}_cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    front.guarded(main)
