#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim.py  ·  transistor-level trim search of the balance codes
# ------------------------------------------------------------------------------

import math
import sys

import furl_front as front

DECK_CARRIER = 915e6
HOLD_CHECK_CODES = ((157, 136), (123, 144), (0, 0), (255, 255), (96, 200))


def rejection_db(vr, vemf=1.0):
    """Rejection of the hybrid, with TX from 100 ohm at an EMF of vemf."""
    if not vr > 0:
        raise front.SimulationError(f"RX amplitude {vr!r} is not a positive number")
    return 20 * math.log10((vemf / 2) / vr)


class Trim:
    """AC rejection of (cap, dac) codes at the carriers, all in one ngspice session."""

    def __init__(self, name="trim", holds=True):
        self.vdd = front.supply()
        stimulus = ["Vtx  TXE 0 dc 0 ac 1", "Rtx  TXE T 100", "Rant A 0 50"]
        # Plain Newton never reaches the canceller's operating point from cold, so its
        # 100 iterations a point are skipped and gmin stepping starts at once.
        deck = front.canceller("* trim search", stimulus, ["option noopiter"], fq=DECK_CARRIER, holds=holds)
        self.session = front.Session(deck, name)
        self.carrier = DECK_CARRIER

        # winding loss at the deck's carrier
        text = self.session.command(["let rw = @r.xxf.rw[resistance]", 'echo "winding 0 $&rw"'])
        self.winding = front.read_rows(text, "winding", 1).get(0, [math.nan])[0]
        if not self.winding > 0:
            self.session.fail(f"winding loss {self.winding!r} is not a positive resistance")

        if holds:
            self.session.command(front.hold_control())

    def tune_winding(self, carrier):
        # The loss is Q*w*L, so it scales with the carrier from the deck's value.
        if carrier != self.carrier:
            self.session.command([f"alter r.xxf.rw = {self.winding * carrier / DECK_CARRIER:.12g}"])
            self.carrier = carrier

    def __call__(self, points, carriers):
        found = {point: {} for point in points}
        for carrier in carriers:
            self.tune_winding(carrier)
            for cap, dac in points:
                control = [*front.alter_codes(cap, dac, self.vdd),
                           f"ac lin 1 {carrier:.0f} {carrier:.0f}", "let m = mag(v(R))", 'echo "point 0 $&m"', "destroy all"]
                rows = front.read_rows(self.session.command(control), "point", 1)
                if list(rows) != [0]:
                    self.session.fail(f"trim point cap {cap} dac {dac} at {carrier:.0f} Hz gave no result")
                found[(cap, dac)][carrier] = rejection_db(rows[0][0])
        return found

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.session.close()


def around(centre, reach, step=1):
    return [code for code in range(centre - reach, centre + reach + 1, step) if 0 <= code <= 255]


def span(step):
    return sorted(set(range(0, 256, step)) | {255})


def search(evaluate, carriers):
    """Best (cap, dac, rejection) for each carrier: cap, then DAC, each coarse to fine, then both once more.

    Each code is searched on a grid of 16, then 4, then 1 around the best so far, and a
    point is simulated only at the carriers that ask for it. The null is single in each code.
    """
    best = {carrier: (0, 128, -math.inf) for carrier in carriers}
    seen = {carrier: {} for carrier in carriers}

    def step(candidates):
        for carrier, points in candidates.items():
            wanted = sorted(set(points) - set(seen[carrier]))
            if wanted:
                for point, values in evaluate(wanted, (carrier,)).items():
                    seen[carrier][point] = values[carrier]
            for point in points:
                if seen[carrier][point] > best[carrier][2]:
                    best[carrier] = (*point, seen[carrier][point])

    step({carrier: [(cap, 128) for cap in span(16)] for carrier in carriers})
    for reach, grain in ((12, 4), (3, 1)):
        step({carrier: [(cap, best[carrier][1]) for cap in around(best[carrier][0], reach, grain)] for carrier in carriers})
    step({carrier: [(best[carrier][0], dac) for dac in span(16)] for carrier in carriers})
    for reach, grain in ((12, 4), (3, 1)):
        step({carrier: [(best[carrier][0], dac) for dac in around(best[carrier][1], reach, grain)] for carrier in carriers})
    step({carrier: [(cap, best[carrier][1]) for cap in around(best[carrier][0], 2)] for carrier in carriers})
    step({carrier: [(best[carrier][0], dac) for dac in around(best[carrier][1], 2)] for carrier in carriers})
    return best


def search_codes(carriers):
    with Trim() as evaluate:
        return search(evaluate, carriers)


def trimmed(carrier):
    """Codes of the trim search at one carrier, printed with the rejection that they reach."""
    cap, dac, rejection = search_codes((carrier,))[carrier]
    print(f"cap = {cap}")
    print(f"dac = {dac}")
    print(f"trim_rejection_db = {rejection:.3f}")
    return cap, dac


def check_holds():
    """Rejection at a few codes with and without the operating point holds."""
    with Trim("trim_held") as held, Trim("trim_free", holds=False) as free:
        with_holds = held(HOLD_CHECK_CODES, front.CARRIERS)
        without = free(HOLD_CHECK_CODES, front.CARRIERS)
    worst = 0.0
    for point in HOLD_CHECK_CODES:
        for carrier in front.CARRIERS:
            change = with_holds[point][carrier] - without[point][carrier]
            worst = max(worst, abs(change))
            print(f"cap {point[0]:3d}  dac {point[1]:3d}  {carrier / 1e6:.0f} MHz  "
                  f"held {with_holds[point][carrier]:8.4f}  free {without[point][carrier]:8.4f}  change {change:+.5f} dB")
    print(f"hold_change_db = {worst:.5f}")


def main():
    best = search_codes(front.CARRIERS)
    for carrier, (cap, dac, rejection) in sorted(best.items()):
        mhz = round(carrier / 1e6)
        print(f"best_{mhz}_db = {rejection:.3f}")
        print(f"cap_{mhz} = {cap}")
        print(f"dac_{mhz} = {dac}")
    print(f"best_rejection_db = {min(entry[2] for entry in best.values()):.3f}")


if __name__ == "__main__":
    front.guarded(check_holds if sys.argv[1:] == ["holds"] else main)
