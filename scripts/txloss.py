#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# txloss.py  ·  TX-to-antenna insertion loss at the trimmed codes
# ------------------------------------------------------------------------------

import math

import furl_front as front
import trim

CARRIER = 915e6


def insertion_loss_db(v_antenna, vemf=1.0, r_source=100.0, r_antenna=50.0):
    """-10*log10(P_ant/P_avail) for a peak EMF behind r_source and a peak antenna voltage."""
    if not v_antenna > 0:
        raise front.SimulationError(f"antenna amplitude {v_antenna!r} is not positive")
    available = vemf ** 2 / (8 * r_source)
    delivered = v_antenna ** 2 / (2 * r_antenna)
    return -10 * math.log10(delivered / available)


def main():
    cap, dac = trim.trimmed(CARRIER)

    stimulus = ["Vtx TXE 0 dc 0 ac 1", "Rtx TXE T 100", "Rant A 0 50"]
    control = [f"ac lin 1 {CARRIER:.0f} {CARRIER:.0f}", "let va = mag(v(A))", 'echo "antenna 0 $&va"']
    text = front.run(front.canceller("* TX-to-antenna loss", stimulus, control, cap, dac), "txloss")
    v_antenna = front.read_rows(text, "antenna", 1)[0][0]

    print(f"insertion_loss_db = {insertion_loss_db(v_antenna):.3f}")


if __name__ == "__main__":
    front.guarded(main)
