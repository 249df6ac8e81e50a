# ------------------------------------------------------------------------------
# furl_front.py  ·  canceller decks for the Python command benches
# ------------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

from log_check import fallback_lines

ROOT = Path(__file__).resolve().parent.parent
CARRIERS = (866e6, 915e6)
VEMF_6DBM = 0.448   # -6 dBm available from 100 ohm, peak

# Code-independent nodes whose AC does not reach R
HELD = {
    "xfurl.xdac": ("vtop", "vbot", "x", "y", "a", "b", "tail", "pb", "gr",
                   "n1", "n2", "n3", "n4", "n5", "n6", "n7", "xc"),
    "xfurl.xpre": ("pb", "t1", "t2", "vb3", "vb2", "gp", "d1a", "d1b",
                   "x2a", "x2b", "d2a", "d2b", "cm2"),
    "xfurl.xlat": ("tail", "da", "db", "on", "op", "ns", "nr", "qb"),
}
ERROR_LINE = re.compile(r"\s*(Error|.*[Tt]imestep too small|.*simulation\(s\) aborted)")

class SimulationError(RuntimeError):
    pass


def signoff_file(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise SimulationError(f"${name} is not set to a file; run this bench through signoff")
    return value


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SimulationError("$SIGNOFF_VDD is not set to a number") from None


def bits(code):
    if not 0 <= code <= 255 or int(code) != code:
        raise ValueError(f"code {code} outside 0 to 255")
    return [(int(code) >> bit) & 1 for bit in range(7, -1, -1)]


def code_sources(cap, dac, vdd):
    lines = [f"Vc{7 - n} C{7 - n} 0 dc {vdd * b:g}" for n, b in enumerate(bits(cap))]
    lines += [f"Vd{7 - n} D{7 - n} 0 dc {vdd * b:g}" for n, b in enumerate(bits(dac))]
    return lines


def alter_codes(cap, dac, vdd):
    lines = [f"alter vc{7 - n} dc = {vdd * b:g}" for n, b in enumerate(bits(cap))]
    lines += [f"alter vd{7 - n} dc = {vdd * b:g}" for n, b in enumerate(bits(dac))]
    return lines


def held_nodes():
    return [f"{block}.{node}" for block, nodes in HELD.items() for node in nodes]


def hold_elements():
    """A source behind 1e15 ohm on each held node, inert until hold_control closes it."""
    lines = []
    for index, node in enumerate(held_nodes()):
        lines += [f"Rhold{index} {node} hold{index} 1e15", f"Vhold{index} hold{index} 0 0"]
    return lines


def hold_control():
    """Solve the operating point, then hold each held node at its own voltage through 1 milliohm.

    Every ac solves the operating point from cold, and the canceller takes about 300
    Newton iterations of gmin stepping to get there. The held nodes do not move with the
    codes, so once they are pinned an operating point takes a few iterations.
    """
    lines = ["op"]
    for index, node in enumerate(held_nodes()):
        lines += [f"let held = v({node})", 'set held_value = "$&held"',
                  f"alter vhold{index} dc = $held_value", f"alter rhold{index} = 1m"]
    return lines + ["destroy all"]


def canceller(title, stimulus, control, cap=0, dac=128, fq=915e6, holds=False, logic=None):
    """A deck of the whole canceller in its front end, logic held idle unless logic gives its sources."""
    vdd = supply()
    logic = logic or ["Vsa SA 0 0", f"Vaz AZ 0 {vdd:g}", "Vst ST 0 0"]
    stdcell = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    lines = [
        title,
        f'.include "{signoff_file("SIGNOFF_HEADER")}"',
        f'.include "{signoff_file("SIGNOFF_NETLIST")}"',
        f'.include "{stdcell}"',
        f'.include "{ROOT}/netlist/furl_canceller.spice"',
        f'.include "{ROOT}/benches/frontend.inc"',
        "",
        "* supplies and reference",
        f"Vdd  VDD 0 {vdd:g}",
        "Vss  VSS 0 0",
        "Iref 0 IREF 10u",
        "Rref IREF 0 10Meg",
        "",
        "* front end",
        f"Xxf  T A R furl_xfmr fq={fq:g}",
        "Xmix RFOUT furl_mixer",
        *stimulus,
        "",
        "* codes and logic",
        *code_sources(cap, dac, vdd),
        *logic,
        "Xfurl T R RFOUT IREF C7 C6 C5 C4 C3 C2 C1 C0 D7 D6 D5 D4 D3 D2 D1 D0 SA AZ ST DOUT VDD VSS furl_canceller",
        "",
        *(["* operating point holds", *hold_elements(), ""] if holds else []),
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def output_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        folder = os.environ["SIGNOFF_DIR"] = tempfile.mkdtemp(prefix="furl_")
    return Path(folder)


def run(deck, name):
    """Run one deck in the bench's folder and return what ngspice printed."""
    folder = output_folder()
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if ERROR_LINE.match(line)]
    errors += fallback_lines(done.stdout + done.stderr)
    if done.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed on {path}: {errors[0] if errors else 'exit ' + str(done.returncode)}")
    return done.stdout


class Session:
    """One ngspice in pipe mode that keeps a parsed deck between batches of commands."""

    def __init__(self, deck, name):
        folder = output_folder()
        self.path = folder / f"{name}.sp"
        self.log = folder / f"{name}.log"
        self.path.write_text(deck)
        self.text = []
        self.batches = 0
        self.process = subprocess.Popen(["ngspice", "-p", str(self.path)], cwd=folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command([])

    def command(self, lines):
        """Run control lines and return what ngspice printed for them."""
        self.batches += 1
        marker = f"batch {self.batches} done"
        try:
            self.process.stdin.write("\n".join([*lines, f'echo "{marker}"']) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            self.fail("ngspice left before the batch")
        printed = []
        for line in self.process.stdout:
            if line.strip() == marker:
                break
            printed.append(line)
        else:
            self.fail("ngspice left in the middle of a batch")
        self.text += printed
        errors = [line.strip() for line in printed if ERROR_LINE.match(line)]
        errors += fallback_lines("".join(printed))
        if errors:
            self.fail(errors[0])
        return "".join(printed)

    def fail(self, reason):
        self.close()
        raise SimulationError(f"ngspice failed on {self.path}: {reason}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.text.append(self.process.stdout.read())
            self.process.wait()
        self.log.write_text("".join(self.text))

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def read_rows(text, tag, width):
    """Rows 'tag index v1 v2 ...' that a deck echoed, as a dict of index to values."""
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != [tag]:
            continue
        if len(words) != width + 2:
            raise SimulationError(f"garbled row: {line!r}")
        try:
            rows[int(words[1])] = [float(word) for word in words[2:]]
        except ValueError:
            raise SimulationError(f"garbled row: {line!r}") from None
    return rows


def child_cpu_s():
    """CPU seconds of every child process so far (ngspice, Icarus), user and system."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def guarded(main):
    """Run a bench's main, and turn a failed simulation or a bad input into a non-zero exit."""
    try:
        main()
    except (SimulationError, ValueError, KeyError, OSError) as error:
        sys.exit(f"error: {error}")
