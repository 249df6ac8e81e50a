# ------------------------------------------------------------------------------
# test_rejection.py  ·  carrier amplitude, rejection and null centre
# ------------------------------------------------------------------------------

import cmath
import math

import numpy as np
import pytest

import gain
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


# balance change and rejection change, each residual against its own source phasor
def test_depth_of_a_known_change():
    assert linearity.depth_db(1e-4j) == pytest.approx(80.0)
    assert linearity.depth_db(-2e-4) == pytest.approx(73.979, abs=1e-3)


def test_depth_needs_a_residual():
    with pytest.raises(ValueError):
        linearity.depth_db(0)


def test_level_change_reads_a_fall_as_negative():
    assert linearity.level_change_db(70, 60) == pytest.approx(-10)
    assert linearity.level_change_db(60, 70) == pytest.approx(10)


@pytest.mark.parametrize("change, expected", [(0.5e-3, -3.52), (-0.5e-3, 6.02), (0.5e-3j, -0.97)])
def test_rejection_change_carries_phase(change, expected):
    assert linearity.rejection_change_db(1e-3, change) == pytest.approx(expected, abs=0.005)


def test_window_and_ac_residuals_share_a_reference():
    # an ideal hybrid whose residual is 2e-3 at -15 degrees, in AC and in a window
    residual = 2e-3 * cmath.exp(-0.2618j)
    vemf = linearity.emf(-6)
    time = np.linspace(0, 20e-9, 8001)
    value = abs(residual) * vemf / 2 * np.sin(2 * math.pi * CARRIER * time + cmath.phase(residual))
    found = linearity.window_residual(rejection.carrier_phasor(time, value, CARRIER, 8), vemf)
    assert abs(found - residual) < 1e-3 * abs(residual)
    assert linearity.ac_residual(residual / 2) == residual


def test_window_residual_needs_an_emf():
    with pytest.raises(ValueError):
        linearity.window_residual(1e-3, 0)


def test_warped_frequency_of_the_trapezoidal_step():
    # f' = tan(pi*f*h)/(pi*h), 915 MHz at 5 ps reads 63 kHz high
    assert linearity.warped(915e6, 5e-12) == pytest.approx(915.063e6, abs=2e3)
    assert linearity.warped(915e6, 2.5e-12) - 915e6 == pytest.approx((915.063e6 - 915e6) / 4, rel=0.05)


# antenna-to-RX gain against Vemf/2
def test_gain_of_half_the_emf_is_zero_db():
    assert gain.ant_rx_gain_db(0.5) == pytest.approx(0.0)
    assert gain.ant_rx_gain_db(0.5, vemf=2.0) == pytest.approx(-6.0206, abs=1e-3)
    assert gain.ant_rx_gain_db(1.0) == pytest.approx(6.0206, abs=1e-3)


def test_gain_needs_an_amplitude():
    with pytest.raises(ValueError):
        gain.ant_rx_gain_db(0.0)


def test_window_step_in_picoseconds():
    assert linearity.step_seconds("2.5p") == pytest.approx(2.5e-12)
    with pytest.raises(ValueError):
        linearity.step_seconds("2.5e-12")
