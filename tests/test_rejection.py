# ------------------------------------------------------------------------------
# test_rejection.py  ·  carrier amplitude, rejection and null centre
# ------------------------------------------------------------------------------

import cmath
import math

import numpy as np
import pytest

import linearity
import null_centre
import rejection

CARRIER = 915e6


def waveform(amplitude, offset=0.0, cycles=40, points=3000, jitter=False):
    time = np.linspace(0, cycles / CARRIER, points)
    if jitter:
        time[1:-1] += np.random.default_rng(7).uniform(-0.2, 0.2, points - 2) * (time[1] - time[0])
    return time, offset + amplitude * np.sin(2 * math.pi * CARRIER * time + 0.4)


# carrier amplitude and phasor
def test_amplitude_of_a_known_sine():
    time, value = waveform(2.5e-3, offset=0.31, jitter=True)
    assert abs(rejection.carrier_phasor(time, value, CARRIER, 8)) == pytest.approx(2.5e-3, rel=1e-3)


def test_amplitude_ignores_a_second_harmonic():
    time, value = waveform(1e-3)
    value = value + 0.5e-3 * np.sin(4 * math.pi * CARRIER * time)
    assert abs(rejection.carrier_phasor(time, value, CARRIER, 8)) == pytest.approx(1e-3, rel=1e-3)


def test_amplitude_uses_the_last_cycles():
    time, value = waveform(1e-3)
    value = np.where(time < 20 / CARRIER, 4 * value, value)
    assert abs(rejection.carrier_phasor(time, value, CARRIER, 8)) == pytest.approx(1e-3, rel=1e-3)


def test_short_waveform_fails():
    time, value = waveform(1e-3, cycles=4, points=500)
    with pytest.raises(rejection.WaveformError):
        rejection.carrier_phasor(time, value, CARRIER, 8)


def test_non_finite_waveform_fails():
    time, value = waveform(1e-3)
    value[100] = np.nan
    with pytest.raises(rejection.WaveformError):
        rejection.carrier_phasor(time, value, CARRIER, 8)


# rejection
def test_rejection_of_a_known_ratio():
    assert rejection.rejection_db(0.448, 0.224e-2) == pytest.approx(40.0, abs=1e-9)


def test_rejection_sign():
    assert rejection.rejection_db(0.448, 0.224) == pytest.approx(0.0, abs=1e-9)
    assert rejection.rejection_db(0.448, 2.24) < 0


def test_zero_amplitude_fails():
    with pytest.raises(rejection.WaveformError):
        rejection.rejection_db(0.448, 0.0)


# waveform files
def test_read_wrdata(tmp_path):
    path = tmp_path / "v.txt"
    time, value = waveform(1e-3)
    np.savetxt(path, np.column_stack([time, value]))
    read_time, read_value = rejection.read_wrdata(path)
    assert np.allclose(read_value, value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(rejection.WaveformError):
        rejection.read_wrdata(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "v.txt"
    path.write_text("0 1\n1e-9 banana\n")
    with pytest.raises(rejection.WaveformError):
        rejection.read_wrdata(path)


# linearity, lower of the carriers
def test_emf_levels():
    assert linearity.emf(-6) == pytest.approx(0.448)
    assert linearity.emf(-20) == pytest.approx(0.448 / 5.0119, rel=1e-4)


def test_lower_change_in_both_orders():
    assert linearity.lower_change({866e6: -3.5, 915e6: -0.5}) == -3.5
    assert linearity.lower_change({866e6: -0.5, 915e6: -3.5}) == -3.5


def test_no_carrier_fails():
    with pytest.raises(ValueError):
        linearity.lower_change({})


# null centre
def sweep(centre, depth=1e-3):
    frequency = np.arange(600e6, 1400e6 + 1, 1e6)
    return frequency, np.hypot(depth, (frequency - centre) / 200e6)


def test_null_between_grid_points():
    frequency, ratio = sweep(812.4e6)
    assert null_centre.null_centre(frequency, ratio) == pytest.approx(812.4e6, abs=0.1e6)


def test_null_not_at_half_or_double():
    frequency, ratio = sweep(1010.7e6)
    found = null_centre.null_centre(frequency, ratio)
    assert found == pytest.approx(1010.7e6, abs=0.1e6)


def test_null_at_the_sweep_edge_fails():
    frequency, ratio = sweep(1500e6)
    with pytest.raises(rejection.WaveformError):
        null_centre.null_centre(frequency, ratio)


def test_null_of_a_garbled_sweep_fails():
    frequency, ratio = sweep(900e6)
    ratio[10] = np.nan
    with pytest.raises(rejection.WaveformError):
        null_centre.null_centre(frequency, ratio)


def test_settle_follows_the_slowest_off_bit():
    assert linearity.settle_ns(101) == 960      # bit 7 off
    assert linearity.settle_ns(131) == 480      # bit 6 the highest off
    assert linearity.settle_ns(255) == linearity.LEAST_SETTLE_NS


# carrier phasor
def test_phasor_of_a_known_sine():
    time, value = waveform(2.5e-3, offset=0.31, jitter=True)
    expected = 2.5e-3 * cmath.exp(1j * (0.4 - math.pi / 2))
    assert abs(rejection.carrier_phasor(time, value, CARRIER, 8) - expected) < 2.5e-6


# balance change between the levels
def test_balance_change_of_a_known_step():
    assert linearity.balance_change_db(1e-3, 1e-3 + 1e-4j) == pytest.approx(80.0)


def test_balance_change_needs_a_change():
    with pytest.raises(ValueError):
        linearity.balance_change_db(2e-4, 2e-4)
