# ------------------------------------------------------------------------------
# test_model.py  ·  known answers of the calibration model
# ------------------------------------------------------------------------------

import json
import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import furl_model as model


# ------------------------------------------------------------------------------
# Ideal blocks
# ------------------------------------------------------------------------------

def two_port(series, shunt_t=0, shunt_r=0):
    return np.array([[series + shunt_t, -series], [-series, series + shunt_r]], dtype=complex)


LSB_F = 12.5e-15
TUNING_BASE_S = 1 / 431.25
TUNING_STEP = 0.004


@dataclass
class Blocks:
    """Ideal blocks: an exact binary bank, a tuning conductance in steps of 0.4 %."""
    bank_zero: dict = field(default_factory=dict)
    bank_bits: dict = field(default_factory=dict)
    bank_pairs: dict = field(default_factory=dict)
    tuning: dict = field(default_factory=dict)
    amplifier_input: dict = field(default_factory=dict)
    amplifier_gain: dict = field(default_factory=dict)
    detector_amplitude_v: np.ndarray = field(default_factory=lambda: np.array([0, 0.01, 0.02, 0.05, 0.1, 0.3]))
    detector_output_v: np.ndarray = None
    hold_pedestal_v: float = 50e-6
    hold_droop_v_per_s: float = -20.0
    hold_memory_rise: float = 0.1
    hold_memory_fall: float = 0.05
    comparator_offset_v: float = -30e-6
    comparator_noise_v: float = 70e-6
    detector_noise_v: float = 45e-6
    hold_noise_v: float = 43e-6

    def __post_init__(self):
        if self.detector_output_v is None:
            self.detector_output_v = 0.3 + 5.0 * self.detector_amplitude_v ** 2
        if self.bank_zero:
            return
        for carrier in model.CARRIERS_HZ:
            w = 2 * math.pi * carrier
            self.bank_zero[carrier] = two_port(1j * w * 1.7e-12, shunt_r=1j * w * 0.3e-12)
            self.bank_bits[carrier] = np.array([two_port(1j * w * LSB_F * 2 ** bit) for bit in range(8)])
            self.bank_pairs[carrier] = np.zeros((8, 8, 2, 2), dtype=complex)
            conductance = TUNING_BASE_S * (1 + TUNING_STEP) ** np.arange(256)
            self.tuning[carrier] = np.array([two_port(g, shunt_r=1 / 20e3) for g in conductance])
            self.amplifier_input[carrier] = 0.01 + 0j
            self.amplifier_gain[carrier] = 3.0 + 0j


NO_LOADS = {"T": 0.0, "R": 0.0, "TR": 0.0}


# ------------------------------------------------------------------------------
# Hybrid
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("delta", [0.04, -0.02, 0.01j, 0.003 - 0.002j])
def test_ideal_hybrid_gives_four_over_delta(delta):
    # YR + Yb = 3*Y0, so VR = VT*delta/4, and a T shunt that makes VT exactly Vemf/2
    balance = model.Y0_S * (1 + delta)
    rx = 3 * model.Y0_S - balance
    ratio = model.rx_ratio(balance, rx)
    tx = model.TX_SOURCE_S - model.Y0_S * (1 + ratio) - (1 - ratio) * balance
    residual = model.residual(balance, rx, tx)
    assert model.rejection_db(residual) == pytest.approx(20 * math.log10(4 / abs(delta)), abs=1e-9)


def test_near_balance_matches_four_over_delta():
    # with no T shunt VT departs from Vemf/2 only to second order in delta
    delta = 0.01
    balance = model.Y0_S * (1 + delta)
    rejection = model.rejection_db(model.residual(balance, 2 * model.Y0_S, 0.0))
    assert rejection == pytest.approx(20 * math.log10(4 / delta), abs=0.05)


def test_residual_matches_a_nodal_solution():
    # nodes T and R, winding as an ideal 1:1 autotransformer with its magnetising admittance
    frequency = 915e6
    balance = model.winding_admittance(frequency) + 2.1e-3 + 1j * 2 * math.pi * frequency * 3.3e-12
    rx, tx = 0.011 + 0.002j, 0.0004j
    magnetising = 1 / (1j * 2 * math.pi * frequency * model.WINDING_H)
    other = balance - magnetising
    # unknowns V_T, V_R, i1 (T to A), i2 (R to A); Vemf = 1
    matrix = np.array([
        [model.TX_SOURCE_S + other + tx, -other, 1, 0],
        [-other, other + rx, 0, 1],
        [-2 * magnetising, 2 * magnetising, 1, -1],
        [-model.ANTENNA_S / 2, -model.ANTENNA_S / 2, 1, 1],
    ])
    vt, vr, _, _ = np.linalg.solve(matrix, np.array([model.TX_SOURCE_S, 0, 0, 0]))
    assert model.residual(balance, rx, tx) == pytest.approx(vr / 0.5, rel=1e-9)


def test_rejection_of_zero_residual_fails():
    with pytest.raises(model.ModelError):
        model.rejection_db(np.array([1e-3, 0.0]))


def test_split_two_port_recovers_series_and_shunts():
    series, shunt_t, shunt_r = model.split_two_port(two_port(2e-3 + 1e-3j, 1e-5j, 3e-4))
    assert (series, shunt_t, shunt_r) == (pytest.approx(2e-3 + 1e-3j), pytest.approx(1e-5j), pytest.approx(3e-4))


# ------------------------------------------------------------------------------
# Canceller of ideal blocks
# ------------------------------------------------------------------------------

def ideal_null(carrier):
    """Cap and DAC codes that balance the ideal blocks, as real numbers."""
    w = 2 * math.pi * carrier
    winding = model.winding_admittance(carrier)
    capacitance = -winding.imag / w - 1.7e-12
    conductance = model.Y0_S - winding.real
    return capacitance / LSB_F, math.log(conductance / TUNING_BASE_S) / math.log(1 + TUNING_STEP)


@pytest.mark.parametrize("carrier", model.CARRIERS_HZ)
def test_best_codes_sit_at_the_ideal_null(carrier):
    canceller = model.Canceller(Blocks(), NO_LOADS)
    cap, dac = ideal_null(carrier)
    best = canceller.best_codes(carrier)
    assert abs(best[0] - cap) <= 0.5 and abs(best[1] - dac) <= 0.5


def test_tr_wire_load_moves_the_null_by_its_capacitance():
    carrier = 915e6
    clean = model.Canceller(Blocks(), NO_LOADS).best_codes(carrier)
    loaded = model.Canceller(Blocks(), {"T": 0.0, "R": 0.0, "TR": 4 * LSB_F}).best_codes(carrier)
    assert clean[0] - loaded[0] == 4


def test_shunts_at_r_scale_but_never_move_the_null():
    carrier = 866e6
    blocks = Blocks()
    heavy = Blocks()
    heavy.amplifier_input = {c: 0.03 + 0.01j for c in model.CARRIERS_HZ}
    assert model.Canceller(blocks, NO_LOADS).best_codes(carrier) == model.Canceller(heavy, NO_LOADS).best_codes(carrier)


def test_detector_table_follows_the_square_law():
    carrier = 915e6
    canceller = model.Canceller(Blocks(), NO_LOADS)
    amplitude = canceller.drain_amplitude(carrier)
    assert canceller.detector(carrier) == pytest.approx(0.3 + 5.0 * amplitude ** 2, rel=1e-9)


@pytest.mark.parametrize("wrong", [lambda a: 0.3 + 10.0 * a ** 2, lambda a: 0.3 - 5.0 * a ** 2,
                                   lambda a: 0.3 + 5.0 * a])
def test_detector_law_errors_are_caught(wrong):
    amplitude = np.array([0, 0.005, 0.01, 0.02, 0.04, 0.3])
    right = model.detector_output(0.03, amplitude, 0.3 + 5.0 * amplitude ** 2)
    assert right == pytest.approx(0.3 + 5.0 * 0.03 ** 2, rel=1e-3)
    assert abs(wrong(0.03) - right) > 1e-3 * right
    offset, coefficient = model.square_law(amplitude, 0.3 + 5.0 * amplitude ** 2)
    assert (offset, coefficient) == (pytest.approx(0.3), pytest.approx(5.0))


def test_drain_amplitude_is_gain_times_vr():
    carrier = 866e6
    canceller = model.Canceller(Blocks(), NO_LOADS)
    residual = canceller.residual(carrier)
    assert canceller.drain_amplitude(carrier) == pytest.approx(np.abs(residual) * 0.224 * 3.0, rel=1e-9)


def test_decision_noise_counts_the_detector_on_both_sides():
    canceller = model.Canceller(Blocks(), NO_LOADS)
    assert canceller.decision_noise_v() == pytest.approx(math.sqrt(70e-6 ** 2 + 2 * 45e-6 ** 2 + 43e-6 ** 2))


def test_bank_pairs_add_where_both_bits_are_set():
    carrier = 915e6
    w = 2 * math.pi * carrier
    blocks = Blocks()
    blocks.bank_pairs[carrier][6, 7] = two_port(1j * w * 2 * LSB_F)
    blocks.bank_pairs[carrier][7, 6] = two_port(1j * w * 50 * LSB_F)   # below the diagonal, never used
    series = model.split_two_port(model.Canceller(blocks, NO_LOADS).bank(carrier))[0].imag / w
    steps = np.rint((series - series[0]) / LSB_F).astype(int)
    assert steps[0b10000000] == 128 and steps[0b01000000] == 64
    assert steps[0b11000000] == 194 and steps[0b11000001] == 195


def test_ideal_tuning_step_and_cap_spread():
    canceller = model.Canceller(Blocks(), NO_LOADS)
    assert canceller.conductance_step_pct(915e6) == pytest.approx(100 * TUNING_STEP / (1 + TUNING_STEP), rel=1e-6)
    assert canceller.cap_spread_lsb(915e6) == pytest.approx(0, abs=1e-6)


# ------------------------------------------------------------------------------
# Missing or garbled characterisation
# ------------------------------------------------------------------------------

def without(table, carrier):
    return {key: value for key, value in table.items() if key != carrier}


@pytest.mark.parametrize("spoil", [
    lambda b: replace(b, tuning=without(b.tuning, 866e6)),
    lambda b: replace(b, bank_bits={c: v[:7] for c, v in b.bank_bits.items()}),
    lambda b: replace(b, bank_pairs={c: v[:7] for c, v in b.bank_pairs.items()}),
    lambda b: replace(b, amplifier_gain={c: complex("nan") for c in b.amplifier_gain}),
    lambda b: replace(b, detector_output_v=b.detector_output_v[:-1].copy()),
    lambda b: replace(b, detector_amplitude_v=b.detector_amplitude_v[1:], detector_output_v=b.detector_output_v[1:]),
    lambda b: replace(b, hold_memory_rise=1.4),
    lambda b: replace(b, comparator_offset_v=float("nan")),
])
def test_garbled_characterisation_fails(spoil):
    with pytest.raises(model.ModelError):
        model.Canceller(spoil(Blocks()), NO_LOADS)


def test_flat_detector_is_a_measurement_not_an_error():
    # a detector that has lost its gain must still give a table, so that the search can be replayed on it
    blocks = Blocks()
    blocks.detector_output_v = np.full_like(blocks.detector_amplitude_v, 0.4)
    table = model.Canceller(blocks, NO_LOADS).detector(915e6)
    assert np.all(table == pytest.approx(0.4))


def test_wire_loads_read_from_the_canceller():
    loads = model.wire_loads()
    assert loads == {"T": pytest.approx(66e-15), "R": pytest.approx(66e-15), "TR": pytest.approx(2e-15)}


def test_missing_or_garbled_wire_loads_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.wire_loads(tmp_path / "none.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("C_t T VSS sixty\n")
    with pytest.raises(model.ModelError):
        model.wire_loads(garbled)


# ------------------------------------------------------------------------------
# Plant folder
# ------------------------------------------------------------------------------

def test_plant_folder_holds_the_table_noise_and_errors(tmp_path):
    carrier = 915e6
    canceller = model.Canceller(Blocks(), NO_LOADS)
    folder = canceller.plant_folder(carrier, tmp_path / "plant", seed=3)
    table = [int(line, 16) for line in (folder / "detector.hex").read_text().split()]
    assert len(table) == 65536
    assert table[130 * 256 + 77] == round(canceller.detector(carrier)[130, 77] * 1e9)

    noise = [int(line, 16) for line in (folder / "noise.hex").read_text().split()]
    noise = np.array([value - (1 << 32) if value >= 1 << 31 else value for value in noise]) * 1e-9
    assert len(noise) == model.NOISE_STROBES
    assert noise.std() == pytest.approx(canceller.decision_noise_v(), rel=0.1)

    errors = dict(line.split() for line in (folder / "plant.txt").read_text().splitlines())
    assert errors == {"offset_nv": "-30000", "pedestal_nv": "50000", "droop_nv_per_cycle": "-2000",
                      "memory_rise_ppm": "100000", "memory_fall_ppm": "50000"}


def test_noise_sequence_is_fixed_by_its_seed(tmp_path):
    canceller = model.Canceller(Blocks(), NO_LOADS)
    first = canceller.plant_folder(866e6, tmp_path / "a", seed=5)
    again = canceller.plant_folder(866e6, tmp_path / "b", seed=5)
    other = canceller.plant_folder(866e6, tmp_path / "c", seed=6)
    assert (first / "noise.hex").read_text() == (again / "noise.hex").read_text()
    assert (first / "noise.hex").read_text() != (other / "noise.hex").read_text()


# ------------------------------------------------------------------------------
# Fixed cases
# ------------------------------------------------------------------------------

def test_case_round_trip_gives_the_same_plant(tmp_path):
    blocks = Blocks()
    case = {"kind": "model", "model": {"carrier_hz": 866e6, "seed": 2, "wire_loads_f": NO_LOADS,
                                       "blocks": model.blocks_to_case(blocks)}}
    case = json.loads(json.dumps(case))
    direct = model.Canceller(blocks, NO_LOADS).plant_folder(866e6, tmp_path / "direct", 2)
    read = model.plant_folder(case, tmp_path / "case")
    for name in ("detector.hex", "noise.hex", "plant.txt"):
        assert (direct / name).read_text() == (read / name).read_text()


@pytest.mark.parametrize("spoil", [
    lambda case: case["model"]["blocks"].pop("tuning"),
    lambda case: case["model"]["blocks"]["bank_zero"].pop("915000000"),
    lambda case: case["model"]["blocks"].__setitem__("hold_noise_v", "loud"),
    lambda case: case["model"].pop("carrier_hz"),
    lambda case: case["model"].__setitem__("carrier_hz", 900e6),
    lambda case: case["model"]["wire_loads_f"].pop("TR"),
])
def test_garbled_case_fails(tmp_path, spoil):
    case = {"kind": "model", "model": {"carrier_hz": 915e6, "seed": 1, "wire_loads_f": NO_LOADS,
                                       "blocks": model.blocks_to_case(Blocks())}}
    case = json.loads(json.dumps(case))
    spoil(case)
    with pytest.raises(model.ModelError):
        model.plant_folder(case, tmp_path / "plant")
