#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# slice_time.py  ·  CPU time of a 100 ns slice of the whole transient
# ------------------------------------------------------------------------------

import os
import re
import resource

import furl_front as front

SLICE_NS = 100


def slice_deck(text):
    """The search deck cut to its first slice, from the same operating point, with its measures taken out."""
    text = text.replace("$ROOT", str(front.ROOT)).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    head, control = text.split(".control", 1)
    lines = [
        f'.include "{front.signoff_file("SIGNOFF_HEADER")}"',
        f'.include "{front.signoff_file("SIGNOFF_NETLIST")}"',
    ]
    head = re.sub(r"(?m)^\.include (netlist|benches)/", rf".include {front.ROOT}/\1/", head)
    title, body = head.split("\n", 1)
    run = [f"tran 25p {SLICE_NS}n 0 25p", 'echo "slice_done = 1"']
    return "\n".join([title, *lines, body, ".control", "set num_threads=1", *run, ".endc", ".end"]) + "\n"


def main():
    deck = slice_deck((front.ROOT / "benches" / "search.sp").read_text())
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = front.run(deck, "slice")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if "slice_done = 1" not in text:
        raise front.SimulationError("the slice did not finish")
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"slice_ns = {SLICE_NS}")
    print(f"slice_cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    front.guarded(main)
