# ------------------------------------------------------------------------------
# test_characterise.py  ·  reductions of the model's block characterisation
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import characterise as ch  # noqa: E402
from furl_front import SimulationError  # noqa: E402

CARRIER = 915e6


# ------------------------------------------------------------------------------
# Comparator threshold
# ------------------------------------------------------------------------------

def approximation(threshold_input, ends=(1e-3, -1e-3), start=0.0, step=0.5e-3, count=9):
    """Inputs and decisions of a successive approximation on a comparator with a known threshold."""
    inputs, decisions, probe = [], [], start
    for _ in range(count):
        high = probe > threshold_input
        inputs.append(probe)
        decisions.append(high)
        probe += -step if high else step
        step /= 2
    for end in ends:
        inputs.append(end)
        decisions.append(end > threshold_input)
    return inputs, decisions


@pytest.mark.parametrize("threshold_input", [37e-6, -52e-6])
def test_threshold_both_signs(threshold_input):
    offset, resolution = ch.threshold(*approximation(threshold_input))

    # CMP = 1 when input + offset > 0, so the offset is minus the threshold input
    assert offset == pytest.approx(-threshold_input, abs=resolution / 2)
    assert resolution <= 4.0e-6


def test_threshold_from_a_ramp():
    inputs = list(np.linspace(-100e-6, 100e-6, 21)) + [1e-3, -1e-3]
    decisions = [x > -23e-6 for x in inputs]
    offset, resolution = ch.threshold(inputs, decisions)
    assert offset == pytest.approx(25e-6)
    assert resolution == pytest.approx(10e-6)


def test_threshold_outside_the_range_fails():
    inputs, decisions = approximation(2e-3)
    with pytest.raises(SimulationError, match="outside"):
        ch.threshold(inputs, decisions)


def test_threshold_with_two_changes_fails():
    inputs = [0.0, 50e-6, 20e-6, 1e-3, -1e-3]
    decisions = [True, False, True, True, False]
    with pytest.raises(SimulationError, match="more than once"):
        ch.threshold(inputs, decisions)


def test_threshold_too_coarse_fails():
    inputs, decisions = [100e-6, -100e-6, 1e-3, -1e-3], [True, False, True, False]
    with pytest.raises(SimulationError, match="within"):
        ch.threshold(inputs, decisions)


# ------------------------------------------------------------------------------
# Hold pedestal, droop and memory
# ------------------------------------------------------------------------------

def test_pedestal_and_droop():
    fall, level, pedestal, droop = 150e-9, 0.42, -25e-6, 4.0
    time = np.linspace(0, 1.35e-6, 2701)
    held = np.where(time < fall, level, level + pedestal + droop * (time - fall))
    found_pedestal, found_droop = ch.pedestal_and_droop(time, held, fall)
    assert found_pedestal == pytest.approx(pedestal + droop * ch.HOLD_PEDESTAL_DELAY, rel=1e-6)
    assert found_droop == pytest.approx(droop, rel=1e-6)


def test_droop_needs_a_long_run():
    time = np.linspace(0, 400e-9, 401)
    with pytest.raises(SimulationError, match="too short"):
        ch.pedestal_and_droop(time, np.full_like(time, 0.4), 150e-9)


@pytest.mark.parametrize("before, target", [(0.430, 0.440), (0.440, 0.430)])
def test_memory_of_an_exponential(before, target):
    tau = 30e-9
    final = target - (target - before) * math.exp(-ch.CLOCK / tau)
    assert ch.hold_memory(before, final, target) == pytest.approx(math.exp(-ch.CLOCK / tau))


def test_memory_needs_a_step():
    with pytest.raises(SimulationError, match="too small"):
        ch.hold_memory(0.4300, 0.4302, 0.4303)


def synthetic_detector(segments, curve, tau, memory_tau=30e-9, step=0.1e-9):
    """Waveforms of a detector run whose DET settles exponentially to curve(amplitude)."""
    stop = sum(segment[3] for segment in segments)
    time = np.arange(0, stop + step / 2, step)
    drain, detector, held = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    level = held_level = curve(segments[0][1])
    start = 0.0
    for name, amplitude, sample, duration in segments:
        inside = (time >= start) & (time <= start + duration)
        local = time[inside] - start
        target = curve(amplitude)
        detector[inside] = target + (level - target) * np.exp(-local / tau)
        drain[inside] = amplitude * np.cos(2 * np.pi * CARRIER * time[inside])
        if sample:
            held[inside] = target + (held_level - target) * np.exp(-local / memory_tau)
        else:
            held[inside] = held_level
        level, held_level = detector[inside][-1], held[inside][-1]
        start += duration
    return time, drain, detector, held


def square(amplitude):
    return 0.42 + 5.0 * amplitude ** 2


def test_detector_run_known_answer():
    segments = ch.schedule(list(ch.DETECTOR_AMPLITUDES), ch.HOLD_MEMORY_PAIR)
    waveforms = synthetic_detector(segments, square, tau=10e-9)
    amplitude, output, rise, fall, worst = ch.read_detector_run(*waveforms, segments, CARRIER)
    assert amplitude == pytest.approx(np.array(ch.DETECTOR_AMPLITUDES), abs=1e-6)
    assert output == pytest.approx(square(np.array(ch.DETECTOR_AMPLITUDES)), abs=2e-6)
    assert rise == pytest.approx(math.exp(-ch.CLOCK / 30e-9), abs=2e-3)
    assert fall == pytest.approx(math.exp(-ch.CLOCK / 30e-9), abs=2e-3)
    assert worst < 1


def test_detector_run_not_settled_fails():
    segments = ch.schedule(list(ch.DETECTOR_AMPLITUDES), ch.HOLD_MEMORY_PAIR)
    waveforms = synthetic_detector(segments, square, tau=60e-9)
    with pytest.raises(SimulationError, match="still moves"):
        ch.read_detector_run(*waveforms, segments, CARRIER)


def test_schedule_holds_the_memory_pair():
    names = [segment[0] for segment in ch.schedule([0, 0.01, 0.04, 0.07, 0.2], (0.04, 0.07))]
    assert names == ["curve", "curve", "curve", "open", "rise", "curve", "open", "fall", "curve"]


def test_phasor_fit_and_window_mean():
    time = np.linspace(0, 40 / CARRIER, 4001)
    values = 0.8 + 0.01 * np.cos(2 * np.pi * CARRIER * time + 0.3)
    mean, phasor = ch.phasor_fit(time, values, CARRIER)
    assert mean == pytest.approx(0.8)
    assert phasor == pytest.approx(0.01 * np.exp(0.3j))
    assert ch.window_mean(time, values, time[100], time[100] + 18 / CARRIER) == pytest.approx(0.8, abs=1e-6)


# ------------------------------------------------------------------------------
# Two-ports, bank and tuning table
# ------------------------------------------------------------------------------

def test_two_port_from_known_admittances():
    y = np.array([[3e-3 + 1e-3j, -2e-3 - 5e-3j], [-2e-3 - 5e-3j, 4e-3 + 2e-3j]])
    # 1 V on T gives the first column as the currents into T and R, 1 V on R the second
    assert ch.two_port(y[:, 0], y[:, 1]) == pytest.approx(y)


def test_superposition_of_independent_bits():
    omega = 2 * np.pi * CARRIER
    zero = np.array([[1j * omega * 2.7e-12, -1j * omega * 1.7e-12],
                     [-1j * omega * 1.7e-12, 1j * omega * 2.2e-12]])
    bits = np.array([[[1j, -1j], [-1j, 1j]]]) * omega * 12.5e-15 * (2 ** np.arange(8))[:, None, None]
    pairs = np.zeros((8, 8, 2, 2), dtype=complex)
    pairs[3, 4] = np.array([[1j, -1j], [-1j, 1j]]) * omega * 5e-15
    code = 0b10110101
    direct = zero + sum(bits[bit] for bit in range(8) if code >> bit & 1)
    assert ch.superposition_error(zero, bits, pairs, direct, code) == pytest.approx(0, abs=1e-12)
    assert ch.superposition_error(zero, bits, pairs, direct * 1.002, code) == pytest.approx(0.002 / 1.002, rel=1e-6)

    # bits 3 and 4 both set: their interaction counts
    code = 0b00011001
    direct = zero + bits[0] + bits[3] + bits[4] + pairs[3, 4]
    assert ch.superposition_error(zero, bits, pairs, direct, code) == pytest.approx(0, abs=1e-12)
    assert ch.superposition_error(zero, bits, np.zeros_like(pairs), direct, code) > 1e-4


def test_tuning_table_known_answer():
    conductance = np.linspace(1.8e-3, 4.8e-3, 256)
    gate = np.linspace(0.37, 0.80, 256)
    anchors = [0, 128, 255]
    ratio = [1.0 + 0.01j, 0.99 + 0.02j, 0.98 + 0.03j]
    shunt = [50e-6 + 80e-6j] * 3
    table = ch.tuning_table(conductance, gate, gate[anchors], ratio, ratio, shunt, shunt)
    assert table[:, 1, 0] == pytest.approx(-conductance * np.interp(gate, gate[anchors], np.real(ratio))
                                           - 1j * conductance * np.interp(gate, gate[anchors], np.imag(ratio)))
    assert table[:, 1, 1] + table[:, 1, 0] == pytest.approx(np.full(256, shunt[0]))
    assert table[:, 0, 0] + table[:, 0, 1] == pytest.approx(np.full(256, shunt[0]))


def test_ac_sweep_takes_three_points_for_two_carriers():
    command, index = ch.ac_sweep((915e6, 866e6))
    assert command == "ac lin 3 8.66e+08 9.15e+08" and index == [0, 2]
    with pytest.raises(SimulationError):
        ch.check_frequencies(np.array([866e6, 890.5e6]), (866e6, 915e6))


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="wrote no"):
        ch.read_table(tmp_path / "absent.txt", 3)


@pytest.mark.parametrize("text", ["1.0 2.0 3.0\n4.0 five 6.0\n", "1.0 2.0\n", "1.0 nan 3.0\n", ""])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        ch.read_table(path, 3)


def test_measures_missing_or_failed():
    assert ch.read_measures("v(det) = 4.2e-01\n", ["v(det)"]) == {"v(det)": 0.42}
    with pytest.raises(SimulationError, match="missing"):
        ch.read_measures("v(det) = 4.2e-01\n", ["v(det)", "v(rfout)"])
    with pytest.raises(SimulationError, match="failed"):
        ch.read_measures("v(det) = 4.2e-01\n meas tran x find v(det) at=1u failed!\n", ["v(det)"])
    with pytest.raises(SimulationError, match="garbled"):
        ch.read_measures("v(det) = four\n", ["v(det)"])


NOISE_PRINT = """onoise_total = {total:.10e}
onoise_total_n.xdet.xmf1.nsg13_lv_nmos = 7.5e+00
onoise_total_n.xdet.xmf1.nsg13_lv_nmos_idid = 3.0e-03
onoise_total_n.xdet.xmf1.nsg13_lv_nmos_flicker = 0.0e+00
onoise_total_n.xdet.xmf1.nsg13_lv_nmos_flicker = 4.0e-03
onoise_total_n.xdet.xrb.nr1 = 1.1e+00
onoise_total_n.xdet.xrb.nr1_body thermal noise = 2.0e-03
onoise_total_n.xhold.xms.nsg13_lv_nmos_idid = 1.0e-03
onoise_total_n.xpre.xm1a.nsg13_lv_pmos_idid = 6.0e-03
onoise_total_rdrain = 1.0e-03
"""


def test_noise_parts_by_group():
    detector = 3e-3 ** 2 + 4e-3 ** 2 + 2e-3 ** 2 + 1e-3 ** 2
    total = math.sqrt(detector + 1e-3 ** 2 + 6e-3 ** 2)
    powers = ch.noise_parts(NOISE_PRINT.format(total=total))
    assert powers["detector"] == pytest.approx(detector)
    assert powers["hold"] == pytest.approx(1e-6)
    assert powers["comparator"] == pytest.approx(36e-6)


def test_noise_parts_that_miss_the_total_fail():
    with pytest.raises(SimulationError, match="add up"):
        ch.noise_parts(NOISE_PRINT.format(total=1e-2))
    with pytest.raises(SimulationError, match="no total"):
        ch.noise_parts("onoise_total_rdrain = 1.0e-03\n")
