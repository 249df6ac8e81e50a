#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gain.py  ·  antenna-to-RX gain at the trimmed codes
# ------------------------------------------------------------------------------

import math

import furl_front as front
import trim

CARRIER = 915e6


def ant_rx_gain_db(amplitude, vemf=1.0):
    """RFOUT against the Vemf/2 that the antenna makes available across a matched port."""
    if not amplitude > 0 or not vemf > 0:
        raise ValueError(f"amplitude {amplitude!r} and EMF {vemf!r} must be positive")
    return 20 * math.log10(amplitude / (vemf / 2))


def main():
    cap, dac = trim.trimmed(CARRIER)

    # antenna from 50 ohm, TX port in 100 ohm
    stimulus = ["Vant AE 0 dc 0 ac 1", "Rant AE A 50", "Rtx T 0 100"]
    control = [f"ac lin 1 {CARRIER:.0f} {CARRIER:.0f}", "let g = mag(v(RFOUT))", 'echo "gain 0 $&g"']
    text = front.run(front.canceller("* antenna-to-RX gain", stimulus, control, cap, dac), "gain")
    amplitude = front.read_rows(text, "gain", 1)[0][0]
    print(f"ant_rx_gain_db = {ant_rx_gain_db(amplitude):.3f}")


if __name__ == "__main__":
    front.guarded(main)
