#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# linearity.py  ·  rejection change from -20 to -6 dBm carrier
# ------------------------------------------------------------------------------

import furl_front as front
import rejection
import trim

LEVELS_DBM = (-20, -6)
SETTLE_NS = 24
WINDOW_CYCLES = 8


def emf(level_dbm):
    """Peak EMF behind 100 ohm that makes level_dbm available."""
    return front.VEMF_6DBM * 10 ** ((level_dbm + 6) / 20)


def transient_rejection(carrier, level_dbm, cap, dac, tag):
    vemf = emf(level_dbm)
    stop_ns = SETTLE_NS + WINDOW_CYCLES / carrier * 1e9
    stimulus = [f"Vtx TXE 0 dc 0 sin(0 {vemf:.6g} {carrier:.0f})", "Rtx TXE T 100", "Rant A 0 50"]
    # trapezoidal at 5 ps, because a coarser step moves the null by a cap step
    control = ["option method=trap", f"tran 5p {stop_ns:.4f}n 0 5p", "set wr_singlescale", "option numdgt=10",
               f"wrdata {tag}.txt v(R)"]
    front.run(front.canceller(f"* rejection at {level_dbm} dBm", stimulus, control, cap, dac, fq=carrier), tag)
    time, value = rejection.read_wrdata(front.output_folder() / f"{tag}.txt")
    return rejection.rejection_db(vemf, rejection.carrier_amplitude(time, value, carrier, WINDOW_CYCLES))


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
        small, large = (transient_rejection(carrier, level, cap, dac, f"tran_{mhz}_{-level}dbm") for level in LEVELS_DBM)
        changes[carrier] = large - small
        print(f"rejection_{mhz}_20dbm_db = {small:.3f}")
        print(f"rejection_{mhz}_6dbm_db = {large:.3f}")
    print(f"rejection_change_db = {lower_change(changes):.3f}")


if __name__ == "__main__":
    front.guarded(main)
