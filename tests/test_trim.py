# ------------------------------------------------------------------------------
# test_trim.py  ·  trim search and insertion loss
# ------------------------------------------------------------------------------

import math

import pytest

import furl_front
import trim
import txloss


def plane(centres, bend=0.0):
    """V(R) near a plane over the codes with a null at centres[carrier], 60 dB deep.

    bend adds a square term in the cap code, as the bank's binary steps do.
    """
    calls = []

    def evaluate(points, carriers):
        calls.append(len(points))
        found = {}
        for point in points:
            found[point] = {}
            for carrier in carriers:
                dx, dy = point[0] - centres[carrier][0], point[1] - centres[carrier][1]
                line = 1e-3 * (dx * (1 + 0.3j) + 0.1 * dy * (0.2 - 1j) + bend * dx * dx)
                # a 0.5 mV floor in quadrature sets the 60 dB depth
                found[point][carrier] = line / abs(line) * math.hypot(abs(line), 0.5e-3) if line else 0.5e-3
        return found

    return evaluate, calls


def test_search_finds_each_carrier_null():
    centres = {866e6: (171, 97), 915e6: (118, 140)}
    evaluate, calls = plane(centres)
    best = trim.search(evaluate, tuple(centres))
    assert best[866e6] == (171, 97, pytest.approx(60))
    assert best[915e6] == (118, 140, pytest.approx(60))
    assert sum(calls) < 80


def test_search_follows_a_bent_surface():
    centres = {915e6: (150, 60)}
    evaluate, _ = plane(centres, bend=0.004)
    assert trim.search(evaluate, tuple(centres))[915e6][:2] == (150, 60)


def test_search_near_the_clamps():
    centres = {866e6: (254, 3), 915e6: (1, 252)}
    evaluate, _ = plane(centres)
    best = trim.search(evaluate, tuple(centres))
    assert best[866e6][:2] == (254, 3)
    assert best[915e6][:2] == (1, 252)


def test_null_of_a_plane():
    points = ((10, 20), (30, 20), (10, 60))
    values = [complex(1, 2) * (x - 17) + complex(0.5, -1) * (y - 41) for x, y in points]
    assert trim.null_of(points, values) == (17, 41)


def test_null_of_a_line_is_none():
    points = ((10, 20), (30, 20), (50, 20))
    assert trim.null_of(points, [1, 2, 3]) is None


def test_rejection_of_a_known_amplitude():
    assert trim.rejection_db(0.005) == pytest.approx(40.0)
    assert trim.rejection_db(0.5e-3, vemf=2.0) == pytest.approx(20 * math.log10(2000))


def test_zero_amplitude_fails():
    with pytest.raises(furl_front.SimulationError):
        trim.rejection_db(0.0)


def test_code_bits():
    assert furl_front.bits(128) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert furl_front.bits(1) == [0, 0, 0, 0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        furl_front.bits(256)


def test_rows_from_ngspice_text():
    text = "point 0 1.0e-3 2.0e-3\nDoing analysis\npoint 1 3e-3 4e-3\n"
    assert furl_front.read_rows(text, "point", 2) == {0: [1e-3, 2e-3], 1: [3e-3, 4e-3]}


def test_garbled_row_fails():
    with pytest.raises(furl_front.SimulationError):
        furl_front.read_rows("point 0 1.0e-3\n", "point", 2)
    with pytest.raises(furl_front.SimulationError):
        furl_front.read_rows("point 0 nope 2e-3\n", "point", 2)


def test_insertion_loss_of_a_lossless_match():
    # 1 V EMF behind 100 ohm is 1.25 mW available; 0.5 V peak across 50 ohm is 2.5 mW
    assert txloss.insertion_loss_db(math.sqrt(0.125)) == pytest.approx(0.0, abs=1e-9)
    assert txloss.insertion_loss_db(math.sqrt(0.125) / 2) == pytest.approx(6.0206, abs=1e-4)


def test_missing_header_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(furl_front.SimulationError):
        furl_front.signoff_file("SIGNOFF_HEADER")
