#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# linearity.py  ·  rejection change from -20 to -6 dBm carrier
# ------------------------------------------------------------------------------

import math

import furl_front as front
import rejection
import trim

LEVELS_DBM = (-20, -6)
TIE_OHMS = 100e3
UNIT_FARADS = 15e-15      # a unit with its share of the switch junction
LEAST_SETTLE_NS = 100
SETTLE_STEP = "100p"
WINDOW_SETTLE_NS = 24
WINDOW_CYCLES = 8
AVERAGE_CYCLES = 8

# The slow nodes, whose DC the carrier moves: the bank's switch nodes behind their
# 100 kohm ties, and the common-gate bias on its 2 pF.
SLOW_NODES = [f"xfurl.xbank.n{bit}" for bit in range(8)] + ["xfurl.xrx.vcg"]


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


def settled_levels(carrier, vemf, cap, dac, tag):
    """DC of the slow nodes after the carrier has run for five tie time constants, averaged over whole cycles."""
    stop = settle_ns(cap)
    start = stop * 1e-9 - AVERAGE_CYCLES / carrier
    control = ["option method=gear", f"save {' '.join(f'v({node})' for node in SLOW_NODES)}",
               f"tran {SETTLE_STEP} {stop}n 0 {SETTLE_STEP}"]
    for index, node in enumerate(SLOW_NODES):
        control += [f"meas tran level{index} avg v({node}) from={start:.6g} to={stop}n",
                    f'echo "level {index} $&level{index}"']
    text = front.run(front.canceller(f"* settling at {tag}", stimulus(carrier, vemf), control, cap, dac,
                                     fq=carrier), f"{tag}_settle")
    levels = front.read_rows(text, "level", 1)
    if sorted(levels) != list(range(len(SLOW_NODES))):
        raise front.SimulationError(f"the settling run {tag} gave {len(levels)} of {len(SLOW_NODES)} node levels")
    return {node: levels[index][0] for index, node in enumerate(SLOW_NODES)}


def transient_rejection(carrier, level_dbm, cap, dac, tag):
    """Rejection in a 5 ps window that starts from the slow nodes' settled DC.

    The window run holds the slow nodes at their settled levels for its operating point
    and releases them at t = 0, so the fast nodes settle in WINDOW_SETTLE_NS.
    """
    vemf = emf(level_dbm)
    levels = settled_levels(carrier, vemf, cap, dac, tag)
    stop_ns = WINDOW_SETTLE_NS + WINDOW_CYCLES / carrier * 1e9
    initial = ".ic " + " ".join(f"v({node})={value:.9g}" for node, value in levels.items())
    # trapezoidal at 5 ps, because a coarser step moves the null by a cap step
    control = ["option method=trap", f"tran 5p {stop_ns:.4f}n 0 5p", "set wr_singlescale", "option numdgt=10",
               f"wrdata {tag}.txt v(R)"]
    front.run(front.canceller(f"* rejection at {level_dbm} dBm", [*stimulus(carrier, vemf), initial], control,
                              cap, dac, fq=carrier), tag)
    time, value = rejection.read_wrdata(front.output_folder() / f"{tag}.txt")
    phasor = rejection.carrier_phasor(time, value, carrier, WINDOW_CYCLES)
    return rejection.rejection_db(vemf, abs(phasor)), levels, phasor / (vemf / 2)


def balance_change_db(residual_small, residual_large):
    """How far below TX the balance moves between the levels, from the residuals VR/(Vemf/2) at fixed codes.

    Unlike the rejection change, this does not depend on how deep the small-signal null happens to be.
    """
    change = abs(residual_large - residual_small)
    if not change > 0:
        raise ValueError("the residuals at the two levels are equal")
    return -20 * math.log10(change)


def lower_change(changes):
    """The lower of the carriers' rejection changes (a fall reads negative)."""
    if not changes:
        raise ValueError("no carrier was measured")
    return min(changes.values())


def main():
    best = trim.search_codes(front.CARRIERS)
    changes = {}
    for carrier, (cap, dac, _) in sorted(best.items()):
        mhz = round(carrier / 1e6)
        (small, quiet, residual_small), (large, loud, residual_large) = (
            transient_rejection(carrier, level, cap, dac, f"tran_{mhz}_{-level}dbm") for level in LEVELS_DBM)
        changes[carrier] = large - small
        for node in SLOW_NODES:
            print(f"shift_{mhz}_{node.split('.')[-2][1:]}_{node.split('.')[-1]}_mv = {(loud[node] - quiet[node]) * 1e3:.3f}")
        print(f"rejection_{mhz}_20dbm_db = {small:.3f}")
        print(f"rejection_{mhz}_6dbm_db = {large:.3f}")
        print(f"balance_change_{mhz}_db = {balance_change_db(residual_small, residual_large):.3f}")
    print(f"rejection_change_db = {lower_change(changes):.3f}")


if __name__ == "__main__":
    front.guarded(main)
