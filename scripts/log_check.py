#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# log_check.py  ·  reject a run whose operating point fell back
# ------------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

# ngspice prints this when gmin and source stepping both fail and it takes the
# operating point from a transient instead, which leaves latches and floating
# nodes wherever the ramp happened to put them.
FALLBACK = re.compile(r"Transient op started", re.IGNORECASE)


class LogError(RuntimeError):
    pass


def fallback_lines(text):
    return [line.strip() for line in text.splitlines() if FALLBACK.search(line)]


def check_text(text, name):
    """Fail when a log shows a transient operating point."""
    found = fallback_lines(text)
    if found:
        raise LogError(f"{name}: the operating point fell back to a transient one ({found[0]!r})")


def check_file(path):
    path = Path(path)
    if not path.is_file():
        raise LogError(f"there is no log {path}")
    check_text(path.read_text(errors="replace"), path.name)


def main(arguments):
    paths = arguments or [Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"]
    for path in paths:
        check_file(path)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except LogError as error:
        sys.exit(f"error: {error}")
