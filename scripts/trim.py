#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim.py  ·  transistor-level trim search of the balance codes
# ------------------------------------------------------------------------------

import math

import furl_front as front


def rejection_db(vr, vemf=1.0):
    """Rejection of the hybrid, with TX from 100 ohm at an EMF of vemf."""
    if not vr > 0:
        raise front.SimulationError(f"RX amplitude {vr!r} is not a positive number")
    return 20 * math.log10((vemf / 2) / vr)


def ac_rejection(points, carriers):
    """AC rejection at each carrier for a list of (cap, dac) codes, one ngspice run a carrier."""
    vdd = front.supply()
    found = {point: {} for point in points}
    for carrier in carriers:
        control = []
        for index, (cap, dac) in enumerate(points):
            control += front.alter_codes(cap, dac, vdd)
            control += [f"ac lin 1 {carrier:.0f} {carrier:.0f}", "let m = mag(v(R))", f'echo "point {index} $&m"', "destroy all"]
        stimulus = ["Vtx  TXE 0 dc 0 ac 1", "Rtx  TXE T 100", "Rant A 0 50"]
        deck = front.canceller("* trim search step", stimulus, control, fq=carrier)
        rows = front.read_rows(front.run(deck, f"trim_{round(carrier / 1e6)}"), "point", 1)
        if sorted(rows) != list(range(len(points))):
            raise front.SimulationError(f"{len(points) - len(rows)} of {len(points)} trim points gave no result")
        for index, point in enumerate(points):
            found[point][carrier] = rejection_db(rows[index][0])
    return found


def around(centre, reach, step=1):
    return [code for code in range(centre - reach, centre + reach + 1, step) if 0 <= code <= 255]


def span(step):
    return sorted(set(range(0, 256, step)) | {255})


def search(evaluate, carriers):
    """Best (cap, dac, rejection) for each carrier: cap, then DAC, each coarse to fine, then both once more.

    Every operating point of the canceller costs seconds, so each code is searched on a
    grid of 16, then 4, then 1 around the best so far. The null is single in each code.
    """
    best = {carrier: (0, 128, -math.inf) for carrier in carriers}
    seen = {}

    def step(candidates):
        wanted = sorted({point for points in candidates.values() for point in points} - set(seen))
        if wanted:
            seen.update(evaluate(wanted, carriers))
        for carrier, points in candidates.items():
            for point in points:
                if seen[point][carrier] > best[carrier][2]:
                    best[carrier] = (*point, seen[point][carrier])

    step({carrier: [(cap, 128) for cap in span(16)] for carrier in carriers})
    for reach, grain in ((12, 4), (3, 1)):
        step({carrier: [(cap, best[carrier][1]) for cap in around(best[carrier][0], reach, grain)] for carrier in carriers})
    step({carrier: [(best[carrier][0], dac) for dac in span(16)] for carrier in carriers})
    for reach, grain in ((12, 4), (3, 1)):
        step({carrier: [(best[carrier][0], dac) for dac in around(best[carrier][1], reach, grain)] for carrier in carriers})
    step({carrier: [(cap, best[carrier][1]) for cap in around(best[carrier][0], 2)] for carrier in carriers})
    step({carrier: [(best[carrier][0], dac) for dac in around(best[carrier][1], 2)] for carrier in carriers})
    return best


def trimmed(carrier):
    """Codes of the trim search at one carrier, printed with the rejection that they reach."""
    cap, dac, rejection = search(ac_rejection, (carrier,))[carrier]
    print(f"cap = {cap}")
    print(f"dac = {dac}")
    print(f"trim_rejection_db = {rejection:.3f}")
    return cap, dac


def main():
    best = search(ac_rejection, front.CARRIERS)
    for carrier, (cap, dac, rejection) in sorted(best.items()):
        mhz = round(carrier / 1e6)
        print(f"best_{mhz}_db = {rejection:.3f}")
        print(f"cap_{mhz} = {cap}")
        print(f"dac_{mhz} = {dac}")
    print(f"best_rejection_db = {min(entry[2] for entry in best.values()):.3f}")


if __name__ == "__main__":
    front.guarded(main)
