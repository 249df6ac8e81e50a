#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# furl_model.py  ·  calibration model of the hybrid canceller
# ------------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Front end of the specification
# ------------------------------------------------------------------------------

ANTENNA_S      = 1 / 50          # antenna on the centre tap
Y0_S           = ANTENNA_S / 4   # balance point, 1/200 S
TX_SOURCE_S    = 1 / 100         # TX port
WINDING_H      = 8.5e-9
WINDING_Q      = 10.0
WINDING_F      = 300e-15
VEMF_6DBM_V    = 0.448           # peak EMF behind 100 ohm for -6 dBm
CARRIERS_HZ    = (866e6, 915e6)
CLOCK_S        = 100e-9
CODES          = 256
NOISE_STROBES  = 1024

WIRE_LOADS = ROOT / "netlist" / "furl_canceller.spice"


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Winding and wire loads
# ------------------------------------------------------------------------------

def winding_admittance(frequency):
    """Magnetising inductance, loss Q*w*L and capacitance of the whole winding, across T and R."""
    w = 2 * math.pi * frequency
    return 1 / (1j * w * WINDING_H) + 1 / (WINDING_Q * w * WINDING_H) + 1j * w * WINDING_F


def farads(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    match = re.fullmatch(r"([0-9.]+)([fpn])", text.lower())
    if not match:
        raise ModelError(f"capacitance {text!r} is not written as a number and f, p or n")
    return float(match.group(1)) * scale[match.group(2)]


def wire_loads(path=WIRE_LOADS):
    """Capacitance of the canceller's wire-load estimate from T to VSS, R to VSS and T to R."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no netlist {path}")
    loads = {"T": 0.0, "R": 0.0, "TR": 0.0}
    found = 0
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C_"):
            continue
        ends = {words[1], words[2]}
        value = farads(words[3])
        found += 1
        if ends == {"T", "R"}:
            loads["TR"] += value
        elif ends == {"T", "VSS"}:
            loads["T"] += value
        elif ends == {"R", "VSS"}:
            loads["R"] += value
    if not found or not loads["T"] or not loads["R"]:
        raise ModelError(f"{path} has no wire-load estimate on T and R")
    return loads


# ------------------------------------------------------------------------------
# Hybrid
# ------------------------------------------------------------------------------

def split_two_port(y):
    """Series admittance across the ports and the shunts at port 1 and port 2 of reciprocal Y matrices."""
    y = np.asarray(y)
    series = -0.5 * (y[..., 0, 1] + y[..., 1, 0])
    return series, y[..., 0, 0] - series, y[..., 1, 1] - series


def rx_ratio(balance, rx_admittance):
    """VR/VT = (Yb - Y0)/(YR + Y0 + Yb)."""
    return (balance - Y0_S) / (rx_admittance + Y0_S + balance)


def tx_ratio(balance, rx_admittance, tx_admittance):
    """VT/Vemf with TX from 100 ohm, the antenna's current through the winding and the shunts at T."""
    ratio = rx_ratio(balance, rx_admittance)
    return TX_SOURCE_S / (TX_SOURCE_S + Y0_S * (1 + ratio) + (1 - ratio) * balance + tx_admittance)


def residual(balance, rx_admittance, tx_admittance):
    """VR/(Vemf/2), whose inverse magnitude is the rejection."""
    return 2 * rx_ratio(balance, rx_admittance) * tx_ratio(balance, rx_admittance, tx_admittance)


def rejection_db(value):
    """20*log10((Vemf/2)/|VR|) from VR/(Vemf/2)."""
    magnitude = np.abs(value)
    if np.any(~(magnitude > 0)):
        raise ModelError("a residual of zero or NaN has no rejection")
    return -20 * np.log10(magnitude)


# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------

def detector_output(amplitude, curve_amplitude, curve_output):
    """DET for a drain amplitude, linear in the square of the amplitude between the curve's points.

    The curve starts at zero amplitude, so DET = offset + coefficient*A^2 at small A, and
    above the last point it goes on along the last segment.
    """
    squared = np.asarray(curve_amplitude, float) ** 2
    output = np.asarray(curve_output, float)
    value = np.asarray(amplitude, float) ** 2
    inside = np.interp(value, squared, output)
    slope = (output[-1] - output[-2]) / (squared[-1] - squared[-2])
    return np.where(value > squared[-1], output[-1] + slope * (value - squared[-1]), inside)


def square_law(curve_amplitude, curve_output, reach=0.05):
    """Offset (V) and coefficient (V^-1) of DET = offset + coefficient*A^2, fitted up to reach volts of A."""
    amplitude = np.asarray(curve_amplitude, float)
    output = np.asarray(curve_output, float)
    small = amplitude <= reach
    if small.sum() < 3:
        raise ModelError(f"the detector curve has fewer than three points up to {reach} V")
    coefficient, offset = np.polyfit(amplitude[small] ** 2, output[small], 1)
    return offset, coefficient


# ------------------------------------------------------------------------------
# Canceller from its characterisation
# ------------------------------------------------------------------------------

def cap_bits(codes):
    codes = np.asarray(codes)
    return (codes[..., None] >> np.arange(8)) & 1


def finite(name, value, shape=None):
    value = np.asarray(value)
    if shape is not None and value.shape != shape:
        raise ModelError(f"{name} has shape {value.shape}, not {shape}")
    if not np.all(np.isfinite(value)):
        raise ModelError(f"{name} holds a value that is not finite")
    return value


def bank_admittance(zero, bits, pairs):
    """Y of the bank at every code: code 0, each set bit's step and each set pair's interaction."""
    set_bits = cap_bits(np.arange(CODES))
    both = set_bits[:, :, None] * set_bits[:, None, :]
    return zero + np.einsum("cb,bij->cij", set_bits, bits) + np.einsum("clh,lhij->cij", both, np.triu(
        np.ones((8, 8)), 1)[:, :, None, None] * pairs)


class Canceller:
    """Rejection, drain amplitude and detector output of every code pair, from one characterisation."""

    def __init__(self, blocks, loads=None):
        self.blocks = blocks
        self.loads = loads or wire_loads()
        for carrier in CARRIERS_HZ:
            for name, table, shape in (("bank_zero", blocks.bank_zero, (2, 2)),
                                       ("bank_bits", blocks.bank_bits, (8, 2, 2)),
                                       ("bank_pairs", blocks.bank_pairs, (8, 8, 2, 2)),
                                       ("tuning", blocks.tuning, (CODES, 2, 2))):
                if carrier not in table:
                    raise ModelError(f"{name} has no entry at {carrier / 1e6:.0f} MHz")
                finite(f"{name} at {carrier / 1e6:.0f} MHz", table[carrier], shape)
            for name, table in (("amplifier_input", blocks.amplifier_input), ("amplifier_gain", blocks.amplifier_gain)):
                if carrier not in table:
                    raise ModelError(f"{name} has no entry at {carrier / 1e6:.0f} MHz")
                finite(f"{name} at {carrier / 1e6:.0f} MHz", table[carrier])
        amplitude = finite("detector amplitude", blocks.detector_amplitude_v)
        output = finite("detector output", blocks.detector_output_v)
        if amplitude.ndim != 1 or amplitude.shape != output.shape or len(amplitude) < 4:
            raise ModelError("the detector curve needs four or more (amplitude, output) pairs")
        if not 0 <= amplitude[0] <= 1e-4 or not np.all(np.diff(amplitude) > 0):
            raise ModelError("the detector curve must start within 0.1 mV of zero amplitude and rise")
        for name in ("hold_pedestal_v", "hold_droop_v_per_s", "hold_memory_rise", "hold_memory_fall",
                     "comparator_offset_v", "comparator_noise_v", "detector_noise_v", "hold_noise_v"):
            finite(name, getattr(blocks, name))
        for name in ("hold_memory_rise", "hold_memory_fall"):
            if not 0 <= getattr(blocks, name) < 1:
                raise ModelError(f"{name} of {getattr(blocks, name)!r} is not a fraction")

    def bank(self, carrier):
        blocks = self.blocks
        return bank_admittance(blocks.bank_zero[carrier], blocks.bank_bits[carrier], blocks.bank_pairs[carrier])

    # admittances for every (cap, dac), shape (256, 256)
    def admittances(self, carrier):
        w = 2 * math.pi * carrier
        bank_series, bank_t, bank_r = split_two_port(self.bank(carrier))
        tune_series, tune_t, tune_r = split_two_port(self.blocks.tuning[carrier])

        balance = (winding_admittance(carrier) + 1j * w * self.loads["TR"]
                   + bank_series[:, None] + tune_series[None, :])
        rx = (self.blocks.amplifier_input[carrier] + 1j * w * self.loads["R"]
              + bank_r[:, None] + tune_r[None, :])
        tx = 1j * w * self.loads["T"] + bank_t[:, None] + tune_t[None, :]
        return balance, rx, tx

    def residual(self, carrier):
        """VR/(Vemf/2) for every code pair."""
        return residual(*self.admittances(carrier))

    def rejection_db(self, carrier):
        return rejection_db(self.residual(carrier))

    def drain_amplitude(self, carrier, vemf=VEMF_6DBM_V):
        """Peak carrier at the amplifier drain for every code pair."""
        return np.abs(self.residual(carrier)) * (vemf / 2) * abs(self.blocks.amplifier_gain[carrier])

    def detector(self, carrier, vemf=VEMF_6DBM_V):
        """DET for every code pair."""
        return detector_output(self.drain_amplitude(carrier, vemf),
                               self.blocks.detector_amplitude_v, self.blocks.detector_output_v)

    def decision_noise_v(self):
        """Comparator, the detector node on both sides and the hold, summed in power."""
        blocks = self.blocks
        return math.sqrt(blocks.comparator_noise_v ** 2 + 2 * blocks.detector_noise_v ** 2
                         + blocks.hold_noise_v ** 2)

    def best_codes(self, carrier):
        """Code pair of the least residual."""
        table = np.abs(self.residual(carrier))
        return tuple(int(code) for code in np.unravel_index(np.argmin(table), table.shape))

    def conductance_step_pct(self, carrier):
        """Largest step of the tuning resistor's conductance between adjacent DAC codes."""
        conductance = split_two_port(self.blocks.tuning[carrier])[0].real
        return float(np.max(np.abs(np.diff(conductance)) / conductance[1:]) * 100)

    def cap_spread_lsb(self, carrier):
        """Largest departure of the bank's capacitance from a straight line through codes 0 and 255, in LSB."""
        w = 2 * math.pi * carrier
        capacitance = split_two_port(self.bank(carrier))[0].imag / w
        line = np.linspace(capacitance[0], capacitance[-1], CODES)
        lsb = (capacitance[-1] - capacitance[0]) / (CODES - 1)
        return float(np.max(np.abs(capacitance - line)) / lsb)

    # ------------------------------------------------------------------------------
    # Plant folder for the replay
    # ------------------------------------------------------------------------------

    def plant_folder(self, carrier, folder, seed):
        """Detector table, decision noise sequence and hold and comparator errors for tb/model_plant.sv."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        blocks = self.blocks

        table = np.rint(self.detector(carrier).reshape(-1) * 1e9).astype(np.int64)
        if table.min() < 0 or table.max() >= 2 ** 32:
            raise ModelError("the detector table does not fit 32 bits of nanovolts")
        (folder / "detector.hex").write_text("".join(f"{value:08x}\n" for value in table))

        draws = np.random.default_rng([int(seed), int(round(carrier / 1e6))]).standard_normal(NOISE_STROBES)
        noise = np.rint(draws * self.decision_noise_v() * 1e9).astype(np.int64)
        (folder / "noise.hex").write_text("".join(f"{value & 0xffffffff:08x}\n" for value in noise))

        errors = {
            "offset_nv":          blocks.comparator_offset_v * 1e9,
            "pedestal_nv":        blocks.hold_pedestal_v * 1e9,
            "droop_nv_per_cycle": blocks.hold_droop_v_per_s * CLOCK_S * 1e9,
            "memory_rise_ppm":    blocks.hold_memory_rise * 1e6,
            "memory_fall_ppm":    blocks.hold_memory_fall * 1e6,
        }
        (folder / "plant.txt").write_text("".join(f"{name} {round(value)}\n" for name, value in errors.items()))
        return folder


# ------------------------------------------------------------------------------
# Fixed cases for the logic bench
# ------------------------------------------------------------------------------

TABLES = ("bank_zero", "bank_bits", "bank_pairs", "tuning", "amplifier_input", "amplifier_gain")
CURVES = ("detector_amplitude_v", "detector_output_v")
ERRORS = ("hold_pedestal_v", "hold_droop_v_per_s", "hold_memory_rise", "hold_memory_fall",
          "comparator_offset_v", "comparator_noise_v", "detector_noise_v", "hold_noise_v")


def blocks_to_case(blocks):
    """A characterisation as plain lists, complex values as [real, imaginary] pairs."""
    def pairs(value):
        value = np.asarray(value, complex)
        return np.stack([value.real, value.imag], axis=-1).tolist()
    case = {name: {f"{carrier:.0f}": pairs(table[carrier]) for carrier in CARRIERS_HZ}
            for name in TABLES for table in [getattr(blocks, name)]}
    case.update({name: np.asarray(getattr(blocks, name), float).tolist() for name in CURVES})
    case.update({name: float(getattr(blocks, name)) for name in ERRORS})
    return case


class CaseBlocks:
    """A characterisation read back from a fixed case."""

    def __init__(self, case):
        try:
            for name in TABLES:
                tables = {}
                for carrier in CARRIERS_HZ:
                    value = np.asarray(case[name][f"{carrier:.0f}"], float)
                    if value.shape[-1:] != (2,):
                        raise ModelError(f"{name} at {carrier / 1e6:.0f} MHz is not a list of [real, imaginary] pairs")
                    tables[carrier] = value[..., 0] + 1j * value[..., 1]
                    if tables[carrier].ndim == 0:
                        tables[carrier] = complex(tables[carrier])
                setattr(self, name, tables)
            for name in CURVES:
                setattr(self, name, np.asarray(case[name], float))
            for name in ERRORS:
                setattr(self, name, float(case[name]))
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"the case's characterisation is missing or garbled: {error!r}") from None
        self.cpu_s = {}


def plant_folder(case, folder):
    """Plant folder of a logic bench case of kind 'model': its characterisation, carrier and noise seed."""
    parameters = case["model"]
    try:
        carrier, seed = float(parameters["carrier_hz"]), int(parameters["seed"])
        loads = {name: float(parameters["wire_loads_f"][name]) for name in ("T", "R", "TR")}
    except (KeyError, TypeError, ValueError):
        raise ModelError("a model case needs carrier_hz, seed and wire_loads_f of T, R and TR") from None
    if carrier not in CARRIERS_HZ:
        raise ModelError(f"carrier {carrier!r} is not one of the model's carriers")
    return Canceller(CaseBlocks(parameters["blocks"]), loads).plant_folder(carrier, folder, seed)


def seed_of(text):
    """Mismatch sample number from $SIGNOFF_SEED, 0 for the nominal run."""
    if text in (None, "", "none"):
        return 0
    try:
        return int(text)
    except ValueError:
        raise ModelError(f"seed {text!r} is not a whole number") from None


if __name__ == "__main__":
    sys.exit("furl_model.py is a library; the calibration bench is model/calibration.py")
