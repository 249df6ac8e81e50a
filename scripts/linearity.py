#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# linearity.py  ·  rejection change from -20 to -6 dBm carrier
# ------------------------------------------------------------------------------

import math
import sys

import furl_front as front
import rejection
import trim

WINDOW_STEP = 5e-12
TIE_OHMS = 100e3
UNIT_FARADS = 15e-15      # a unit with its share of the switch junction
LEAST_SETTLE_NS = 100
SETTLE_STEP = "100p"
WINDOW_SETTLE_NS = 24
WINDOW_CYCLES = 8
AVERAGE_CYCLES = 8

# The slow nodes, whose DC the carrier moves: the bank's switch nodes behind their
# 100 kohm ties, the common-gate bias on its 2 pF, and the tuning gates behind the
# DAC's tap resistance and their 50 kohm bootstrap resistors.
SLOW_NODES = ([f"xfurl.xbank.n{bit}" for bit in range(8)]
              + ["xfurl.xrx.vcg", "xfurl.vg", "xfurl.xtune.g1", "xfurl.xtune.g2"])


def emf(level_dbm):
    """Peak EMF behind 100 ohm that makes level_dbm available."""
    return front.VEMF_6DBM * 10 ** ((level_dbm + 6) / 20)


def stimulus(carrier, vemf):
    return [f"Vtx TXE 0 dc 0 sin(0 {vemf:.6g} {carrier:.0f})", "Rtx TXE T 100", "Rant A 0 50"]


def settle_ns(cap):
    """Five time constants of the slowest off bit's switch-node tie (bit 7 gives about 1 us)."""
    off = [bit for bit in range(8) if not (cap >> bit) & 1]
    if not off:
        return LEAST_SETTLE_NS
    return max(LEAST_SETTLE_NS, round(5 * TIE_OHMS * UNIT_FARADS * 2 ** max(off) * 1e9))


def warped(frequency, step):
    """Frequency whose linear response a trapezoidal run at a fixed step reproduces at frequency."""
    return math.tan(math.pi * frequency * step) / (math.pi * step)


# ------------------------------------------------------------------------------
# Residuals, each normalised by its own source phasor
# ------------------------------------------------------------------------------

def ac_residual(vr):
    """VR/(Vemf/2) from AC, whose source is 1 at 0 degrees."""
    return vr / 0.5


def window_residual(phasor, vemf):
    """VR/(Vemf/2) from a window's cosine fit, in which the sine source reads -j*Vemf."""
    if not vemf > 0:
        raise ValueError(f"EMF {vemf!r} must be positive")
    return phasor / (-0.5j * vemf)


def depth_db(residual):
    """How far below TX a residual lies: the null depth N of r, the balance change B of d."""
    if not abs(residual) > 0:
        raise ValueError("a residual of zero has no depth")
    return -20 * math.log10(abs(residual))


def level_change_db(small_db, large_db):
    """Rejection at the large carrier less that at the small one, so a fall reads negative."""
    return large_db - small_db


def rejection_change_db(residual, change):
    """Change of rejection when the level-dependent change d adds to the small-signal residual r."""
    return level_change_db(depth_db(residual), depth_db(residual + change))


def lower_change(changes):
    """The lower of the carriers' rejection changes (a fall reads negative)."""
    if not changes:
        raise ValueError("no carrier was measured")
    return min(changes.values())


# ------------------------------------------------------------------------------
# Settled windows
# ------------------------------------------------------------------------------

def node_label(node):
    return node.removeprefix("xfurl.").replace(".", "_")


def settled_levels(carrier, vemf, cap, dac, tag):
    """DC of the slow nodes at the start and after five tie time constants of carrier, averaged over whole cycles."""
    stop = settle_ns(cap)
    start = stop * 1e-9 - AVERAGE_CYCLES / carrier
    control = ["option method=gear", f"save {' '.join(f'v({node})' for node in SLOW_NODES)}",
               f"tran {SETTLE_STEP} {stop}n 0 {SETTLE_STEP}"]
    for index, node in enumerate(SLOW_NODES):
        control += [f"meas tran first{index} find v({node}) at=0",
                    f"meas tran level{index} avg v({node}) from={start:.6g} to={stop}n",
                    f'echo "level {index} $&first{index} $&level{index}"']
    text = front.run(front.canceller(f"* settling at {tag}", stimulus(carrier, vemf), control, cap, dac,
                                     fq=carrier), f"{tag}_settle")
    levels = front.read_rows(text, "level", 2)
    if sorted(levels) != list(range(len(SLOW_NODES))):
        raise front.SimulationError(f"the settling run {tag} gave {len(levels)} of {len(SLOW_NODES)} node levels")
    return {node: tuple(levels[index]) for index, node in enumerate(SLOW_NODES)}


def window(carrier, level_dbm, cap, dac, tag, step, settle=True, levels=None):
    """Residual in a trapezoidal window at a fixed step that starts from the slow nodes' settled DC.

    The window run holds the slow nodes at their settled levels for its operating point
    and releases them at t = 0, so the fast nodes settle in WINDOW_SETTLE_NS. Without
    settle the window starts from the carrier-free operating point. Levels from an
    earlier settle of the same carrier and codes may be passed in.
    """
    vemf = emf(level_dbm)
    if levels is None:
        levels = settled_levels(carrier, vemf, cap, dac, tag) if settle else {}
    stop_ns = WINDOW_SETTLE_NS + WINDOW_CYCLES / carrier * 1e9
    initial = [".ic " + " ".join(f"v({node})={settled:.9g}" for node, (_, settled) in levels.items())] if levels else []
    control = ["option method=trap", f"tran {step:g} {stop_ns:.4f}n 0 {step:g}", "set wr_singlescale",
               "option numdgt=10", f"wrdata {tag}.txt v(R)"]
    front.run(front.canceller(f"* window at {level_dbm} dBm", [*stimulus(carrier, vemf), *initial], control,
                              cap, dac, fq=carrier), tag)
    time, value = rejection.read_wrdata(front.output_folder() / f"{tag}.txt")
    return window_residual(rejection.carrier_phasor(time, value, carrier, WINDOW_CYCLES), vemf), levels


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def step_seconds(text):
    """A window step given in picoseconds, as '2.5p'."""
    if not text.endswith("p"):
        raise ValueError(f"a window step is given in picoseconds, as 2.5p, not {text!r}")
    return float(text.removesuffix("p")) * 1e-12


def main(arguments):
    """Rejection change at the trimmed codes of the AC search.

    The small-signal residual r is AC at the carrier. The level-dependent change d is the
    -6 dBm window less AC at the warped frequency, which the window's fixed step turns into
    the same linear circuit, so the step's error cancels. With --windows the -20 dBm window
    is run too, and d from the two windows is printed beside it.
    """
    step = step_seconds(arguments[arguments.index("--step") + 1]) if "--step" in arguments else WINDOW_STEP
    with trim.Trim() as evaluate:
        best = trim.search(evaluate, front.CARRIERS)
        small = {carrier: ac_residual(evaluate.phasor(best[carrier][:2], carrier)) for carrier in best}
        linear = {carrier: ac_residual(evaluate.phasor(best[carrier][:2], carrier, warped(carrier, step)))
                  for carrier in best}

    changes = {}
    for carrier, (cap, dac, _) in sorted(best.items()):
        mhz = round(carrier / 1e6)
        spent = front.child_cpu_s()
        loud, levels = window(carrier, -6, cap, dac, f"tran_{mhz}_6dbm", step)
        spent = front.child_cpu_s() - spent
        change = loud - linear[carrier]
        changes[carrier] = rejection_change_db(small[carrier], change)
        print(f"cap_{mhz} = {cap}")
        print(f"dac_{mhz} = {dac}")
        for node, (first, settled) in levels.items():
            print(f"shift_{mhz}_{node_label(node)}_mv = {(settled - first) * 1e3:.3f}")
        print(f"null_depth_{mhz}_db = {depth_db(small[carrier]):.3f}")
        print(f"balance_change_{mhz}_db = {depth_db(change):.3f}")
        print(f"rejection_{mhz}_6dbm_db = {depth_db(small[carrier] + change):.3f}")
        print(f"rejection_change_{mhz}_db = {changes[carrier]:.3f}")
        print(f"window_cpu_{mhz}_s = {spent:.1f}")
        if "--windows" in arguments:
            quiet, _ = window(carrier, -20, cap, dac, f"tran_{mhz}_20dbm", step)
            print(f"window_20dbm_against_ac_{mhz}_db = {depth_db(quiet - linear[carrier]):.3f}")
            print(f"balance_change_windows_{mhz}_db = {depth_db(loud - quiet):.3f}")
    print(f"rejection_change_db = {lower_change(changes):.3f}")


if __name__ == "__main__":
    front.guarded(lambda: main(sys.argv[1:]))
