#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim.py  ·  transistor-level trim search of the balance codes
# ------------------------------------------------------------------------------

import math
import sys

import furl_front as front

DECK_CARRIER = 915e6
START_POINTS = ((96, 112), (160, 112), (96, 144))
REACHES = (16, 4, 1)
HOLD_CHECK_CODES = ((157, 136), (123, 144), (0, 0), (255, 255), (96, 200))


def rejection_db(vr, vemf=1.0):
    """Rejection of the hybrid, with TX from 100 ohm at an EMF of vemf."""
    if not vr > 0:
        raise front.SimulationError(f"RX amplitude {vr!r} is not a positive number")
    return 20 * math.log10((vemf / 2) / vr)


class Trim:
    """AC residual at R of (cap, dac) codes at the carriers, all in one ngspice session."""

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

    def phasor(self, point, carrier, frequency=None):
        """V(R) for a 1 V EMF at the codes, with the winding of carrier, at frequency (the carrier unless given)."""
        cap, dac = point
        frequency = frequency or carrier
        self.tune_winding(carrier)
        control = [*front.alter_codes(cap, dac, self.vdd), f"ac lin 1 {frequency:.6f} {frequency:.6f}",
                   "let re = real(v(R))", "let im = imag(v(R))", 'echo "point 0 $&re $&im"', "destroy all"]
        rows = front.read_rows(self.session.command(control), "point", 2)
        if list(rows) != [0]:
            self.session.fail(f"trim point cap {cap} dac {dac} at {frequency:.0f} Hz gave no result")
        return complex(*rows[0])

    def __call__(self, points, carriers):
        """{point: {carrier: V(R)}} as complex phasors for a 1 V EMF."""
        found = {point: {} for point in points}
        for carrier in carriers:
            for point in points:
                found[point][carrier] = self.phasor(point, carrier)
        return found

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.session.close()


def clamp(code):
    return min(255, max(0, int(round(code))))


def beside(point, reach):
    """The point and one step of reach along each code, turned back at the ends."""
    cap, dac = point
    return [point, (cap + reach if cap + reach <= 255 else cap - reach, dac),
            (cap, dac + reach if dac + reach <= 255 else dac - reach)]


def null_of(points, values):
    """Codes where the plane through three (code, V(R)) points crosses zero.

    V(R) = v0 + b*dcap + c*ddac, with b and c complex, so the one complex equation
    gives both real code offsets. None when the three points give no plane.
    """
    (x0, y0), (x1, y1), (x2, y2) = points
    v0, v1, v2 = values
    det = (x1 - x0) * (y2 - y0) - (x2 - x0) * (y1 - y0)
    if det == 0:
        return None
    b = ((v1 - v0) * (y2 - y0) - (v2 - v0) * (y1 - y0)) / det
    c = ((v2 - v0) * (x1 - x0) - (v1 - v0) * (x2 - x0)) / det
    # b*dx + c*dy = -v0, in real and imaginary parts
    grid = b.real * c.imag - c.real * b.imag
    if grid == 0:
        return None
    dx = (-v0.real * c.imag + c.real * v0.imag) / grid
    dy = (-b.real * v0.imag + v0.real * b.imag) / grid
    return clamp(x0 + dx), clamp(y0 + dy)


def search(evaluate, carriers):
    """Best (cap, dac, rejection) for each carrier.

    V(R) is close to a plane over the two codes, so three points predict the null. The
    prediction is remade from three points around it at steps of 16, 4 and 1, and the
    search then walks from the least point to its least neighbour until none is lower.
    """
    best = {}
    for carrier in carriers:
        seen = {}

        def measure(points):
            wanted = [point for point in dict.fromkeys(points) if point not in seen]
            if wanted:
                for point, values in evaluate(wanted, (carrier,)).items():
                    seen[point] = values[carrier]
            return [seen[point] for point in points]

        def least():
            return min(seen, key=lambda point: abs(seen[point]))

        guess = null_of(START_POINTS, measure(START_POINTS)) or least()
        for reach in REACHES:
            points = beside(guess, reach)
            guess = null_of(points, measure(points)) or least()
        measure([guess])

        centre = least()
        while True:
            around = [(clamp(centre[0] + i), clamp(centre[1] + j)) for i in (-1, 0, 1) for j in (-1, 0, 1)]
            measure(around)
            lowest = min(around, key=lambda point: abs(seen[point]))
            if lowest == centre:
                break
            centre = lowest
        best[carrier] = (*centre, rejection_db(abs(seen[centre])))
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
        with_holds = {point: {carrier: rejection_db(abs(vr)) for carrier, vr in values.items()}
                      for point, values in held(HOLD_CHECK_CODES, front.CARRIERS).items()}
        without = {point: {carrier: rejection_db(abs(vr)) for carrier, vr in values.items()}
                   for point, values in free(HOLD_CHECK_CODES, front.CARRIERS).items()}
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
