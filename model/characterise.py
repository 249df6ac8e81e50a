#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# characterise.py  ·  block figures for the calibration model
# ------------------------------------------------------------------------------

import os
import sys
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import furl_front as front  # noqa: E402
from furl_front import SimulationError  # noqa: E402
from furl_model import bank_admittance  # noqa: E402

STDCELL  = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CLOCK    = 100e-9
DAC_HELD = front.HELD["xfurl.xdac"]

# bank
BANK_DRIVERS    = ("sg13g2_buf_4", "sg13g2_buf_4", "sg13g2_buf_2", "sg13g2_buf_2",
                   "sg13g2_buf_1", "sg13g2_buf_1", "sg13g2_buf_1", "sg13g2_buf_1")   # bits 7 to 0
BANK_CHECK_CODES = (0b10110101, 0b11111111)
BANK_PAIRS = [(low, high) for high in range(8) for low in range(high)]

# tuning resistor
TUNING_ANCHORS     = (0, 16, 32, 64, 96, 160, 255)
TUNING_CHECK_CODES = (5, 77, 131, 250)

# detector curve and hold memory
DETECTOR_AMPLITUDES     = (0, 0.004, 0.008, 0.014, 0.024, 0.04, 0.07, 0.12, 0.2, 0.34)
HOLD_MEMORY_PAIR        = (0.04, 0.07)
DETECTOR_FIRST_STEP     = 200e-9
DETECTOR_STEP           = 200e-9
DETECTOR_STEP_LONG      = 300e-9
DETECTOR_LARGE          = 0.1
DETECTOR_OPEN           = 120e-9
DETECTOR_WINDOW_PERIODS = 18
DETECTOR_FLATNESS       = 0.015
DETECTOR_FLAT_FLOOR     = 2e-6
DETECTOR_MAX_STEP       = 200e-12
DETECTOR_CHECK_STEP     = 50e-12
DETECTOR_OPTIONS        = "reltol=1e-5 trtol=7000"
AZ_RELEASE              = 5e-9

# hold pedestal and droop
HOLD_TRACK          = 150e-9
HOLD_SPAN           = 1.2e-6
HOLD_PEDESTAL_DELAY = 20e-9
HOLD_FIT_DELAY      = 100e-9
HOLD_MAX_STEP       = 5e-9
HOLD_OPTIONS        = "reltol=1e-5"

# comparator offset
OFFSET_IDLE       = 600e-9
OFFSET_SLOT       = 7          # cycles
OFFSET_COUNT      = 13
OFFSET_RANGE      = 5.2e-3     # probe, about 4 mV at the input, so that a hold pedestal of a few mV is read
OFFSET_PROBE      = 105e-9
OFFSET_RETURN     = 85e-9
OFFSET_RESOLUTION = 10e-6
OFFSET_MAX_STEP   = 50e-9
OFFSET_OPTIONS    = "method=gear reltol=1e-4 rshunt=1e12"

# noise
NOISE_BAND = "dec 20 1e5 1e10"


@dataclass
class Characterisation:
    corner: str
    seed: object
    cpu_s: dict
    bank_zero: dict
    bank_bits: dict
    bank_pairs: dict
    tuning: dict
    amplifier_input: dict
    amplifier_gain: dict
    detector_amplitude_v: np.ndarray
    detector_output_v: np.ndarray
    hold_pedestal_v: float
    hold_droop_v_per_s: float
    hold_memory_rise: float
    hold_memory_fall: float
    comparator_offset_v: float
    comparator_noise_v: float
    detector_noise_v: float
    hold_noise_v: float


# ------------------------------------------------------------------------------
# Decks and output
# ------------------------------------------------------------------------------

def deck(title, body, control, bias=True):
    """A block deck on the corner's models, with supplies and, if asked, furl_bias from IREF."""
    vdd = front.supply()
    lines = [
        title,
        f'.include "{front.signoff_file("SIGNOFF_HEADER")}"',
        f'.include "{front.signoff_file("SIGNOFF_NETLIST")}"',
        f'.include "{os.path.expandvars(STDCELL)}"',
        "",
        "* supplies",
        f"Vdd  VDD 0 {vdd:g}",
        "Vss  VSS 0 0",
    ]
    if bias:
        lines += [
            "",
            "* reference mirrors from IREF",
            "Iref 0 IREF 10u",
            "Rref IREF 0 10Meg",
            "Xbias IREF IB_RX IB_DAC IB_DET IB_PRE VDD VSS furl_bias",
        ]
    lines += ["", *body, "", ".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_table(path, columns):
    """Numbers that wrdata wrote, as an array of rows; a missing or short file fails."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path.name}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"garbled {path.name}: {error}") from None
    if table.shape[0] == 0 or table.shape[1] != columns:
        raise SimulationError(f"{path.name} holds {table.shape} values, not rows of {columns}")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path.name} holds a value that is not a number")
    return table


def read_measures(text, names):
    """Values of '.meas' or 'print' lines 'name = value'; a missing or failed one fails."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=" and words[0].lower() in names:
            try:
                values[words[0].lower()] = float(words[2].rstrip(","))
            except ValueError:
                raise SimulationError(f"garbled measure: {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    failed = [line.strip() for line in text.splitlines() if "failed!" in line]
    if missing or failed:
        raise SimulationError(f"measure missing or failed: {', '.join(missing) or failed[0]}")
    return values


def ac_sweep(carriers):
    """One ac command whose points include every carrier, and the index of each carrier."""
    carriers = sorted(float(f) for f in carriers)
    if len(carriers) == 1:
        return f"ac lin 1 {carriers[0]:.6g} {carriers[0]:.6g}", [0]
    # ngspice 45 returns one point for 'ac lin 2', so two carriers take three points
    if len(carriers) == 2:
        return f"ac lin 3 {carriers[0]:.6g} {carriers[1]:.6g}", [0, 2]
    raise ValueError("at most two carriers are characterised at once")


def check_frequencies(found, carriers):
    carriers = sorted(carriers)
    if len(found) != len(carriers) or not np.allclose(found, carriers, rtol=1e-9):
        raise SimulationError(f"ac ran at {list(found)} Hz, not at the carriers {carriers}")


# ------------------------------------------------------------------------------
# Cap bank
# ------------------------------------------------------------------------------

def code_lines(prefix, code, vdd):
    return [f"alter v{prefix}{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(8)]


def two_port(t_drive, r_drive):
    """Y from the currents into T and R (columns i_t, i_r) with 1 V on T, then on R."""
    return np.array([[t_drive[0], r_drive[0]], [t_drive[1], r_drive[1]]], dtype=complex)


def read_two_ports(folder, name, code, index, carriers):
    """Y at each carrier from the files of a T drive and an R drive (frequency, re, im per vector)."""
    drives = []
    for port in "tr":
        table = read_table(folder / f"{name}_{code}_{port}.txt", 6)
        check_frequencies(table[index, 0], carriers)
        drives.append(table[:, 1] + 1j * table[:, 2])
        drives.append(table[:, 4] + 1j * table[:, 5])
    return [two_port((drives[0][i], drives[1][i]), (drives[2][i], drives[3][i])) for i in index]


def superposition_error(zero, bits, pairs, direct, code):
    """Relative error in -Y21 of code built from code 0, its set bits and their pairs, against direct."""
    summed = bank_admittance(zero, bits, pairs)[code]
    return abs(summed[1, 0] - direct[1, 0]) / abs(direct[1, 0])


def bank(carriers=front.CARRIERS):
    """Y of furl_capbank at code 0, with each bit alone and each pair of bits, and the check codes.

    The drawn bank's switch nodes couple to each other by a few fF, so an off bit's node
    moves with its neighbour's and single-bit steps add up to about 2 LSB more than code
    255. The pairs' interactions take that up.
    """
    vdd = front.supply()
    body = ["* ports, currents into the bank", "Vt T 0 dc 0 ac 1", "Vr R 0 dc 0 ac 0", "",
            "* code sources and gate drivers as in the canceller"]
    for bit, cell in zip(range(7, -1, -1), BANK_DRIVERS):
        body += [f"Vc{bit} C{bit} 0 dc 0", f"Xd{bit} B{bit} C{bit} VDD VSS {cell}"]
    body += ["", "Xbank T R B7 B6 B5 B4 B3 B2 B1 B0 VSS furl_capbank"]
    sweep, index = ac_sweep(carriers)

    codes = [0, *(1 << bit for bit in range(8)), *((1 << low) | (1 << high) for low, high in BANK_PAIRS),
             *BANK_CHECK_CODES]
    control = []
    for number, code in enumerate(codes):
        control += code_lines("c", code, vdd)
        for port, (t_mag, r_mag) in (("t", (1, 0)), ("r", (0, 1))):
            control += [f"alter vt acmag = {t_mag}", f"alter vr acmag = {r_mag}", sweep,
                        "let it = -i(vt)", "let ir = -i(vr)",
                        f"wrdata bank_{number}_{port}.txt it ir"]
    front.run(deck("* cap-bank two-port by code", body, control, bias=False), "bank")

    folder = front.output_folder()
    admittance = {code: read_two_ports(folder, "bank", number, index, carriers)
                  for number, code in enumerate(codes)}

    bank_zero, bank_bits, bank_pairs, worst = {}, {}, {}, 0.0
    for position, carrier in enumerate(sorted(carriers)):
        zero = admittance[0][position]
        bits = np.array([admittance[1 << bit][position] - zero for bit in range(8)])
        pairs = np.zeros((8, 8, 2, 2), dtype=complex)
        for low, high in BANK_PAIRS:
            pairs[low, high] = admittance[(1 << low) | (1 << high)][position] - zero - bits[low] - bits[high]
        for code in BANK_CHECK_CODES:
            error = superposition_error(zero, bits, pairs, admittance[code][position], code)
            worst = max(worst, error)
            if error > 1e-3:
                raise SimulationError(f"the bank's bits and pairs do not add up at code {code}, "
                                      f"{carrier / 1e6:.0f} MHz: -Y21 off by {error:.2e}")
        bank_zero[carrier] = zero
        bank_bits[carrier] = bits
        bank_pairs[carrier] = pairs
    return bank_zero, bank_bits, bank_pairs, worst


# ------------------------------------------------------------------------------
# Tuning resistor and DAC
# ------------------------------------------------------------------------------

def gray_order():
    return [code ^ (code >> 1) for code in range(256)]


def dac_holds(prefix="xdac"):
    lines = []
    for index, node in enumerate(DAC_HELD):
        lines += [f"Rhold{index} {prefix}.{node} hold{index} 1e15", f"Vhold{index} hold{index} 0 0"]
    return lines


def dac_hold_control():
    """Pin each servo node at its own operating-point voltage through 1 milliohm."""
    lines = ["op"]
    for index, node in enumerate(DAC_HELD):
        lines += [f"let held = v(xdac.{node})", 'set held_value = "$&held"',
                  f"alter vhold{index} dc = $held_value", f"alter rhold{index} = 1m"]
    return lines + ["destroy all"]


def tuning_deck(copies=2, holds=True):
    """furl_dac on the tuning gates, with a second furl_tuning so that one ac gives both
    columns. Without holds it is the plain deck that the design check compares with."""
    vdd = front.supply()
    body = ["* ports, currents into the tuning resistor; T carries 100 uV for the DC conductance",
            "Vt  T  0 dc 100u ac 1",
            "Vr  R  0 dc 0 ac 0",
            "",
            "* code bits from the sweep index in Gray order, through drivers as in the canceller",
            ".func bit(x, p) {floor(x/p + 1e-3) - 2*floor(x/(2*p) + 1e-3)}",
            ".func gray(x, p) {bit(x, p) + bit(x, 2*p) - 2*bit(x, p)*bit(x, 2*p)}",
            "Vindex INDEX 0 0"]
    for bit in range(7, -1, -1):
        body += [f"Be{bit} E{bit} 0 v = {vdd:g}*gray(v(INDEX), {1 << bit})",
                 f"Xe{bit} D{bit} E{bit} VDD VSS sg13g2_buf_1"]
    body += ["", "Xdac  D7 D6 D5 D4 D3 D2 D1 D0 VG IB_DAC VDD VSS furl_dac",
             "Xtune T R VG VSS furl_tuning",
             "C_vg  VG VSS 10f"]
    if copies == 2:
        body += ["", "* second copy, driven from R", "Vt2 T2 0 dc 0 ac 0", "Vr2 R2 0 dc 0 ac 1",
                 "Xtune2 T2 R2 VG VSS furl_tuning"]

    # Each code's Newton iterations start from the last code's solution, and a driver or an
    # inverter that flips takes several of them. The sweep holds the code lines and their
    # complements at their levels through 1 milliohm, which leaves the DC solution as it is.
    if holds:
        body += ["", "* code line holds for the sweep, opened for the ac points"]
        for bit in range(8):
            body += [f"Rhd{bit} D{bit} HD{bit} 1m",
                     f"Bhd{bit} HD{bit} 0 v = {vdd:g}*gray(v(INDEX), {1 << bit})",
                     f"Rhb{bit} xdac.d{bit}b HB{bit} 1m",
                     f"Bhb{bit} HB{bit} 0 v = {vdd:g}*(1 - gray(v(INDEX), {1 << bit}))"]

        # The servo nodes do not move with the code. Once the first operating point has
        # pinned them, the servo loop needs no more gmin stepping.
        body += ["", "* servo holds, open until the first operating point", *dac_holds()]
    body += ["", "* adjacent codes differ by about 1.5 mV at the gates, and the sweep must resolve",
             "* the steps to well under 1 %, so every operating point is solved to reltol 1e-5",
             ".option reltol=1e-5 noopiter"]
    return deck("* tuning resistor two-port by DAC code", body, [])


def tuning(carriers=front.CARRIERS, anchors=TUNING_ANCHORS):
    """Y of furl_tuning across T and R with furl_dac driving its gates, at every DAC code.

    The DC sweep gives the T-to-R conductance g at every code, and ac gives Y at a few
    anchor codes. Between anchors, -Y21/g, -Y12/g and the shunts Y11 + Y12 and Y22 + Y21
    are interpolated against the gate voltage, on which they depend smoothly.
    """
    sweep, index = ac_sweep(carriers)
    gray = gray_order()
    folder = front.output_folder()
    with front.Session(tuning_deck(), "tuning") as session:
        session.command(dac_hold_control())
        session.command(["dc vindex 0 255 1", "let g = i(vr)/v(t)", "let gate = v(vg)",
                         "wrdata tuning_dc.txt g gate", "destroy all"])
        release = [f"alter {name}{bit} = 1e15" for bit in range(8) for name in ("rhd", "rhb")]
        session.command(release)
        for code in anchors:
            session.command([f"alter vindex dc = {gray.index(code)}", sweep,
                             "let it = -i(vt)", "let ir = -i(vr)", "let it2 = -i(vt2)", "let ir2 = -i(vr2)",
                             f"wrdata tuning_{code}.txt it ir it2 ir2", "destroy all"])

    sweep_table = read_table(folder / "tuning_dc.txt", 4)
    if sweep_table.shape[0] != 256 or not np.allclose(sweep_table[:, 0], np.arange(256)):
        raise SimulationError("the DC sweep of the DAC codes did not reach every code")
    conductance, gate = np.zeros(256), np.zeros(256)
    conductance[gray] = sweep_table[:, 1]
    gate[gray] = sweep_table[:, 3]
    if not np.all(conductance > 0) or not np.all(np.diff(gate) > 0):
        raise SimulationError("the tuning gate voltage does not rise with every DAC code")
    if len(anchors) < 2 or anchors[0] != 0 or anchors[-1] != 255:
        raise ValueError("the tuning anchors must start at code 0 and end at code 255")

    result = {}
    points = {code: read_table(folder / f"tuning_{code}.txt", 12) for code in anchors}
    for carrier, row in zip(sorted(carriers), index):
        ratio_21, ratio_12, shunt_t, shunt_r = [], [], [], []
        for code in anchors:
            table = points[code]
            check_frequencies(table[index, 0], carriers)
            y = two_port((table[row, 1] + 1j * table[row, 2], table[row, 4] + 1j * table[row, 5]),
                         (table[row, 7] + 1j * table[row, 8], table[row, 10] + 1j * table[row, 11]))
            ratio_21.append(-y[1, 0] / conductance[code])
            ratio_12.append(-y[0, 1] / conductance[code])
            shunt_t.append(y[0, 0] + y[0, 1])
            shunt_r.append(y[1, 1] + y[1, 0])
        result[carrier] = tuning_table(conductance, gate, gate[list(anchors)],
                                       ratio_21, ratio_12, shunt_t, shunt_r)
    return result


def interpolate(x, anchors, values):
    values = np.asarray(values)
    return np.interp(x, anchors, values.real) + 1j * np.interp(x, anchors, values.imag)


def tuning_table(conductance, gate, anchor_gate, ratio_21, ratio_12, shunt_t, shunt_r):
    """Y at every code from the DC conductance and the anchors' ratios and shunts."""
    y21 = -conductance * interpolate(gate, anchor_gate, ratio_21)
    y12 = -conductance * interpolate(gate, anchor_gate, ratio_12)
    table = np.empty((len(conductance), 2, 2), dtype=complex)
    table[:, 0, 0] = interpolate(gate, anchor_gate, shunt_t) - y12
    table[:, 0, 1] = y12
    table[:, 1, 0] = y21
    table[:, 1, 1] = interpolate(gate, anchor_gate, shunt_r) - y21
    return table


# ------------------------------------------------------------------------------
# Receive path: amplifier, detector, hold, comparator
# ------------------------------------------------------------------------------

def phase_drivers(sample, az, strobe=None):
    """Logic levels into the canceller's own phase drivers, each from a source behind 1 kohm."""
    lines = []
    for name, value in (("SAMPLE", sample), ("AZ", az), ("STROBE", strobe)):
        if value is not None:
            lines += [f"V{name} {name}S 0 {value}", f"R{name} {name}S {name} 1k"]
    lines += ["XBS  SMP   SAMPLE VDD VSS sg13g2_buf_1",
              "XIS  SMP_B SAMPLE VDD VSS sg13g2_inv_1",
              "XBA  AZI   AZ     VDD VSS sg13g2_buf_1",
              "XIA  AZI_B AZ     VDD VSS sg13g2_inv_1"]
    if strobe is not None:
        lines += ["XBT  STB   STROBE VDD VSS sg13g2_buf_2", "XBO  DOUT  DQ     VDD VSS sg13g2_buf_1"]
    return lines


def receive_path(drive, sample, az, strobe=None, amplifier=True):
    """The canceller's receive path from R to the comparator, with its wire loads.

    drive feeds R (with the amplifier) or the drain RFOUT (without it), sample, az and
    strobe are the logic's source values (a level or a pwl), and the latch is left out
    when strobe is None.
    """
    lines = [*drive, ""]
    if amplifier:
        lines += ["* RX amplifier, enabled by a tie cell, its output current sensed",
                  "Xen  EN VDD VSS sg13g2_tiehi",
                  "Xrx  R RFA EN IB_RX VDD VSS furl_rxamp",
                  "Vrfa RFA RFOUT 0"]
    lines += ["", "* drain loads",
              f'.include "{front.ROOT}/benches/frontend.inc"',
              "Xmix RFOUT furl_mixer",
              "C_rfout RFOUT VSS 30f",
              "C_rxout RFOUT VSS 25f",
              "", "* decision path",
              "Xdet  RFOUT DET IB_DET VDD VSS furl_detector",
              "Xhold DET HELD SMP SMP_B VDD VSS furl_hold",
              "Xpre  DET HELD PRE_P PRE_N AZI AZI_B IB_PRE VDD VSS furl_preamp"]
    if strobe is not None:
        lines += ["Xlat  PRE_P PRE_N STB DQ VDD VSS furl_latch"]
    lines += ["", "* phase drivers", *phase_drivers(sample, az, strobe)]
    return lines


@dataclass
class Drain:
    """The amplifier seen from its drain at one carrier, for decks that leave it out."""
    level: float          # DC of RFOUT
    source: complex       # admittance into the amplifier's output, R behind 100 ohm
    total: complex        # admittance of RFOUT to ground, everything on it


def amplifier(carriers=front.CARRIERS):
    """Admittance from R into the amplifier and its gain from R to the drain, logic idle.

    R is driven from 100 ohm, so a second ac with that source quiet and 1 A into RFOUT
    gives the drain's own admittances for the decks that replace the amplifier.
    """
    vdd = front.supply()
    sweep, index = ac_sweep(carriers)
    drive = ["* R from 100 ohm, and a current into the drain for the second ac",
             "Vr RS 0 dc 0 ac 1", "Rr RS R 100", "Iout 0 RFOUT dc 0 ac 0"]
    body = receive_path(drive, sample=f"{vdd:g}", az=f"{vdd:g}")
    control = [sweep, "let yr = (v(rs) - v(r))/(100*v(r))", "let gain = v(rfout)/v(r)",
               "wrdata amplifier.txt yr gain",
               "alter vr acmag = 0", "alter iout acmag = 1", sweep,
               "let ysource = -i(vrfa)/v(rfout)", "let ytotal = 1/v(rfout)",
               "wrdata amplifier_drain.txt ysource ytotal",
               "op", "print v(rfout) v(det)"]
    text = front.run(deck("* RX amplifier input, gain and drain", body, control), "amplifier")
    level = read_measures(text, ["v(rfout)", "v(det)"])["v(rfout)"]
    folder = front.output_folder()
    gains = read_table(folder / "amplifier.txt", 6)
    drains = read_table(folder / "amplifier_drain.txt", 6)
    for table in (gains, drains):
        check_frequencies(table[index, 0], carriers)
    admittance, gain, drain = {}, {}, {}
    for carrier, i in zip(sorted(carriers), index):
        admittance[carrier] = complex(gains[i, 1], gains[i, 2])
        gain[carrier] = complex(gains[i, 4], gains[i, 5])
        drain[carrier] = Drain(level, complex(drains[i, 1], drains[i, 2]), complex(drains[i, 4], drains[i, 5]))
    return admittance, gain, drain


def phasor_fit(time, values, frequency):
    """Mean and complex amplitude of one carrier, by least squares over the samples given."""
    phase = 2 * np.pi * frequency * time
    basis = np.stack([np.ones_like(time), np.cos(phase), np.sin(phase)], axis=1)
    (mean, cosine, sine), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return mean, complex(cosine, -sine)


def window_mean(time, values, start, stop):
    """Time average of a sampled waveform between two instants, by the trapezoidal rule."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    level = np.interp(grid, time, values)
    return np.trapezoid(level, grid) / (stop - start)


def drain_drive(drain, carrier, envelope):
    """The drain as the amplifier leaves it: its DC behind the amplifier's own output
    admittance, with a carrier current whose envelope (in volts at the drain) is a pwl."""
    omega = 2 * np.pi * carrier
    if drain.source.real <= 0 or drain.source.imag <= 0:
        raise SimulationError(f"the amplifier's output admittance {drain.source} is not an RC")
    return ["* drain DC behind the amplifier's output admittance, carrier as a current",
            f"Vdrain DRAIN 0 {drain.level:.9g}",
            f"Rdrain DRAIN RFOUT {1 / drain.source.real:.9g}",
            f"Cdrain RFOUT 0 {drain.source.imag / omega:.9g}",
            f"Venv ENV 0 dc 0 {envelope}",
            f"Bcarrier 0 RFOUT i = {abs(drain.total):.9g}*v(ENV)*sin({omega:.10g}*time)"]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def schedule(amplitudes, memory):
    """Segments (name, amplitude, sample, duration) of the detector run.

    Every curve step tracks with the hold. At the first amplitude of the memory pair the
    hold first stays open while DET settles, then takes a one-cycle sample; the pair's
    lower amplitude follows the same way, and the curve then goes on upward. A step that
    starts from further below, or at a large amplitude, where the follower's gate takes
    longer to settle when hot, lasts longer.
    """
    low, high = memory
    segments = [("curve", amplitudes[0], True, DETECTOR_FIRST_STEP)]
    for amplitude in amplitudes[1:]:
        if amplitude == high:
            segments += [("open", high, False, DETECTOR_OPEN), ("rise", high, True, CLOCK)]
        long = amplitude >= DETECTOR_LARGE or segments[-1][0] == "fall"
        settle = DETECTOR_STEP_LONG if long else DETECTOR_STEP
        segments.append(("curve", amplitude, True, settle))
        if amplitude == high:
            segments += [("open", low, False, DETECTOR_OPEN), ("fall", low, True, CLOCK)]
    return segments


def detector_sources(segments, vdd, rise=1e-9):
    """The envelope and SAMPLE pwl of a schedule, each changing at a segment's start."""
    envelope, sample = [(0.0, segments[0][1])], [(0.0, vdd * segments[0][2])]
    start = 0.0
    for previous, segment in zip(segments, segments[1:]):
        start += previous[3]
        if segment[1] != previous[1]:
            envelope += [(start, previous[1]), (start + rise, segment[1])]
        if segment[2] != previous[2]:
            sample += [(start, vdd * previous[2]), (start + rise, vdd * segment[2])]
    stop = start + segments[-1][3]
    return pwl(envelope + [(stop, segments[-1][1])]), pwl(sample + [(stop, vdd * segments[-1][2])]), stop


def az_release(vdd, stop):
    """AZ high for the operating point, where it gives the preamplifier's storage nodes
    their only DC path, and low from a few nanoseconds on."""
    return pwl([(0, vdd), (AZ_RELEASE, vdd), (AZ_RELEASE + 1e-9, 0), (stop, 0)])


def detector_curve(drain, amplitudes=DETECTOR_AMPLITUDES, memory=HOLD_MEMORY_PAIR,
                   max_step=DETECTOR_MAX_STEP, carrier=915e6, name="detector"):
    """DC of DET against the carrier amplitude at the drain, and the hold's one-cycle memory.

    One stepped transient gives both. The amplifier is replaced by its drain DC and output
    admittance (drain), because its drawn devices cost four times the rest of the deck,
    and its DC shift with the carrier reaches DET only through the detector's 5 pF input
    capacitor, so it is no part of the DC curve. Each step's amplitude is read from the
    run. AZ is low after the operating point, as in a sample cycle, so the preamplifier's
    live gate sits on DET.
    """
    vdd = front.supply()
    segments = schedule(list(amplitudes), memory)
    envelope, sample, stop = detector_sources(segments, vdd)
    body = receive_path(drain_drive(drain, carrier, envelope), sample=sample, az=az_release(vdd, stop),
                        amplifier=False) + [
        "", "* the follower's gate floats behind 200 kohm, and Newton errors at the default",
        "* tolerance pile up there as a drift of several uV per 100 ns. The time step is",
        "* held at its maximum, which reads the curve closer to a fine step than a step",
        "* that the truncation error moves about.",
        f".option {DETECTOR_OPTIONS}"]
    control = ["save v(rfout) v(det) v(held)", f"tran 10p {stop:.9g} 0 {max_step:.6g}",
               f"wrdata {name}.txt v(rfout) v(det) v(held)"]
    front.run(deck("* detector curve and hold memory", body, control), name)
    table = read_table(front.output_folder() / f"{name}.txt", 6)
    if table[-1, 0] < stop * (1 - 1e-6):
        raise SimulationError(f"the detector run stopped at {table[-1, 0]:.4g} s of {stop:.4g} s")
    return read_detector_run(table[:, 0], table[:, 1], table[:, 3], table[:, 5], segments, carrier)


def read_detector_run(time, drain, detector, held, segments, carrier):
    """Curve points, memories and their settling checks from the detector run's waveforms."""
    window = DETECTOR_WINDOW_PERIODS / carrier
    amplitude, output = [], []
    before = target = None
    memory, worst = {}, 0.0
    end = 0.0
    for number, (name, level, _, duration) in enumerate(segments):
        start, end = end, end + duration
        if name in ("curve", "open"):
            inside = (time > end - window) & (time < end)
            if np.count_nonzero(inside) < 4 * DETECTOR_WINDOW_PERIODS:
                raise SimulationError(f"segment {number} of the detector run has too few points")
            last = window_mean(time, detector, end - window, end)
            drift = last - window_mean(time, detector, end - 2 * window, end - window)
            reference = output[-1] if name == "curve" and output else np.interp(start, time, held)
            allowed = DETECTOR_FLATNESS * abs(last - reference) + DETECTOR_FLAT_FLOOR
            worst = max(worst, abs(drift) / allowed)
            if abs(drift) > allowed:
                raise SimulationError(f"DET still moves at the end of detector segment {number} "
                                      f"({name}, {level * 1e3:.1f} mV): {drift * 1e6:.2f} uV in the last "
                                      f"{window * 1e9:.1f} ns against a step of {(last - reference) * 1e6:.1f} uV")
            if name == "curve":
                amplitude.append(abs(phasor_fit(time[inside], drain[inside], carrier)[1]))
                output.append(last)
            else:
                before, target = np.interp(end, time, held), last
        else:
            final = np.interp(end - 0.5e-9, time, held)
            memory[name] = hold_memory(before, final, target)
    if set(memory) != {"rise", "fall"}:
        raise SimulationError("the detector run gave no hold memory")
    return np.array(amplitude), np.array(output), memory["rise"], memory["fall"], worst


def hold_memory(before, final, target):
    """Fraction of a step that the hold still misses after a sample: 0 when it is complete."""
    step = target - before
    if abs(step) < 1e-3:
        raise SimulationError(f"the hold's step of {step * 1e3:.3f} mV is too small to read its memory")
    return (target - final) / step


def hold(drain, carrier=915e6, name="hold"):
    """Pedestal of HELD as SAMPLE falls, and its slope while held, carrier off, AZ low.

    With no carrier DET sits at its floor, the level that it keeps within a millivolt
    near the null, where the fine searches decide.
    """
    vdd = front.supply()
    fall = HOLD_TRACK
    stop = fall + HOLD_SPAN
    sample = pwl([(0, vdd), (fall, vdd), (fall + 1e-9, 0), (stop, 0)])
    body = receive_path(drain_drive(drain, carrier, "pwl(0 0 1 0)"), sample=sample,
                        az=az_release(vdd, stop), amplifier=False) + [
        "", "* the held node floats, and Newton errors at the default tolerance add up there",
        f".option {HOLD_OPTIONS}"]
    control = ["save v(held)", f"tran 1n {stop:.9g} 0 {HOLD_MAX_STEP:.6g}", f"wrdata {name}.txt v(held)"]
    front.run(deck("* hold pedestal and droop", body, control), name)
    table = read_table(front.output_folder() / f"{name}.txt", 2)
    if table[-1, 0] < stop * (1 - 1e-6):
        raise SimulationError(f"the hold run stopped at {table[-1, 0]:.4g} s of {stop:.4g} s")
    return pedestal_and_droop(table[:, 0], table[:, 1], fall)


def pedestal_and_droop(time, held, fall):
    """Step of HELD across the SAMPLE edge at fall, and the slope of a line fitted after it."""
    before = np.interp(fall - 1e-9, time, held)
    after = np.interp(fall + HOLD_PEDESTAL_DELAY, time, held)
    fitted = time >= fall + HOLD_FIT_DELAY
    if np.count_nonzero(fitted) < 10 or time[-1] - (fall + HOLD_FIT_DELAY) < 0.5e-6:
        raise SimulationError("the hold run is too short to fit its droop")
    slope, _ = np.polyfit(time[fitted] - time[fitted][0], held[fitted], 1)
    return after - before, slope


# ------------------------------------------------------------------------------
# Comparator offset
# ------------------------------------------------------------------------------

def offset_slots(count):
    """Start times of the decision slots: sample, a free cycle, AZ for three, amplify, strobe."""
    return [OFFSET_IDLE + OFFSET_SLOT * CLOCK * slot for slot in range(count)]


def offset_sources(vdd, count):
    """pwl of SAMPLE, AZ, STROBE and the probe controls of each slot."""
    starts = offset_slots(count)
    stop = starts[-1] + OFFSET_SLOT * CLOCK
    edge = 1e-9

    def pulses(intervals, level):
        points = [] if intervals[0][0] <= 0 else [(0.0, 0.0)]
        for begin, end in intervals:
            points += [(0.0, level)] if begin <= 0 else [(begin, 0.0), (begin + edge, level)]
            points += [(end, level), (end + edge, 0.0)]
        return pwl(points + [(stop, 0.0)])

    # Before the first slot the hold tracks with AZ high for the operating point, then
    # AZ rises once more with the hold open, so that the first sample, like every later
    # one, starts from a held value that carries the charge of an auto-zero.
    sample = pulses([(0.0, 1.5 * CLOCK)] + [(t, t + CLOCK) for t in starts], vdd)
    az = pulses([(0.0, CLOCK), (2 * CLOCK, 5 * CLOCK)] + [(t + 2 * CLOCK, t + 5 * CLOCK) for t in starts], vdd)
    strobe = pulses([(t + 6 * CLOCK, t + 7 * CLOCK) for t in starts], vdd)
    # Each probe is followed, while the hold is open, by one of the opposite sign and equal
    # area, because the detector's 5 pF input and 200 kohm bias turn a lone probe into a
    # tail on its gate, about a tenth of the probe, that lasts about 1 us.
    shape = [(0.0, 0.0)]
    for t in starts:
        shape += [(t, 0.0), (t + edge, 1.0), (t + OFFSET_PROBE, 1.0),
                  (t + OFFSET_PROBE + edge, -OFFSET_PROBE / OFFSET_RETURN),
                  (t + OFFSET_PROBE + OFFSET_RETURN, -OFFSET_PROBE / OFFSET_RETURN),
                  (t + OFFSET_PROBE + OFFSET_RETURN + edge, 0.0)]
    shape = pwl(shape + [(stop, 0.0)])
    window = pulses([(t + 6 * CLOCK + 40e-9, t + 6 * CLOCK + 90e-9) for t in starts[:-2]], 1.0)

    # The approximation starts from zero and halves its step at each decision. The last
    # two probes put the input near +1 mV and then -1 mV; they come last so that their
    # tails reach no decision that counts.
    fixed = [(0.0, 0.0), (starts[-2] - 50e-9, 0.0), (starts[-2] - 40e-9, -OFFSET_RANGE),
             (starts[-1] - 50e-9, -OFFSET_RANGE), (starts[-1] - 40e-9, OFFSET_RANGE), (stop, OFFSET_RANGE)]
    steps = [(0.0, 0.0)]
    for slot, start in enumerate(starts[:-2]):
        size = OFFSET_RANGE / 2 ** (slot + 1)
        steps += [(start + 5 * CLOCK, steps[-1][1]), (start + 5 * CLOCK + edge, size)]
    return dict(sample=sample, az=az, strobe=strobe, shape=shape, window=window,
                fixed=pwl(fixed), steps=pwl(steps + [(stop, steps[-1][1])]),
                search=pwl([(0.0, 1.0), (starts[-2] - 50e-9, 1.0), (starts[-2] - 40e-9, 0.0), (stop, 0.0)]),
                stop=stop)


def comparator_offset(drain, carrier=915e6, count=OFFSET_COUNT, name="offset"):
    """Residual offset of furl_preamp and furl_latch after auto-zero, from one transient.

    Sign: the latch decides CMP = 1 when V(DET) - V(HELD) + offset > 0.

    Each slot runs as the logic's: the hold samples DET, the preamplifier auto-zeroes for
    three cycles and amplifies for one, and the latch is strobed. DET is raised by the probe
    while the hold samples, so the input at the strobe is about -0.8 times the probe. A
    successive approximation in the same run (the bench integrates DOUT at each strobe)
    sets each probe, and the last two sit at the ends of the range. The input of
    a slot is DET just before the strobe less HELD just before AZ rises, so the charge that
    the preamplifier's switches put on the hold counts as offset (the droop over those
    400 ns, a few uV, counts too).
    """
    vdd = front.supply()
    sources = offset_sources(vdd, count)
    omega = 2 * np.pi * carrier
    drive = ["* drain DC behind the amplifier's output admittance, raised by the probe",
             f"Bdrain DRAIN 0 v = {drain.level:.9g} + (v(FIXED) + v(ACC)*v(SEARCH))*v(SHAPE)",
             f"Rdrain DRAIN RFOUT {1 / drain.source.real:.9g}",
             f"Cdrain RFOUT 0 {drain.source.imag / omega:.9g}",
             "", "* successive approximation: each strobe adds the slot's step to ACC, up when DOUT is high",
             f"Vshape SHAPE 0 {sources['shape']}",
             f"Vfixed FIXED 0 {sources['fixed']}",
             f"Vwindow WINDOW 0 {sources['window']}",
             f"Vsteps STEPS 0 {sources['steps']}",
             f"Vsearch SEARCH 0 {sources['search']}",
             f"Bacc 0 ACC i = v(WINDOW)*v(STEPS)*(v(DOUT) > {vdd / 2:g} ? 1 : -1)/50n",
             "Cacc ACC 0 1",
             "Racc ACC 0 1e15"]
    body = receive_path(drive, sample=sources["sample"], az=sources["az"], strobe=sources["strobe"],
                        amplifier=False) + [
        "", "* as in the offset bench: Gear and a tighter tolerance, because the time step",
        "* collapses as the latch resolves an input near its threshold",
        f".option {OFFSET_OPTIONS}"]
    control = ["save v(det) v(held) v(dout) v(acc)",
               f"tran 1n {sources['stop']:.9g} 0 {OFFSET_MAX_STEP:.6g}",
               f"wrdata {name}.txt v(det) v(held) v(dout)"]
    front.run(deck("* comparator offset by successive approximation", body, control), name)
    table = read_table(front.output_folder() / f"{name}.txt", 6)
    if table[-1, 0] < sources["stop"] * (1 - 1e-6):
        raise SimulationError(f"the offset run stopped at {table[-1, 0]:.4g} s of {sources['stop']:.4g} s")
    time, detector, held, output = table[:, 0], table[:, 1], table[:, 3], table[:, 5]
    inputs, decisions = [], []
    for start in offset_slots(count):
        live = np.interp(start + 6 * CLOCK - 1e-9, time, detector)
        stored = np.interp(start + 2 * CLOCK - 1e-9, time, held)
        inputs.append(live - stored)
        decisions.append(np.interp(start + 7 * CLOCK - 5e-9, time, output) > vdd / 2)
    return threshold(inputs, decisions)


def threshold(inputs, decisions):
    """Offset (sign as in comparator_offset) and resolution from inputs and the decisions.

    The last two inputs, at the ends of the range, must lie above and then below the
    threshold, and every input decided high must lie above every input decided low.
    """
    inputs, decisions = np.asarray(inputs, float), np.asarray(decisions, bool)
    if len(inputs) < 3 or len(inputs) != len(decisions):
        raise SimulationError("too few decisions to place the comparator's threshold")
    if not decisions[-2] or decisions[-1] or inputs[-2] <= inputs[-1]:
        raise SimulationError("the threshold lies outside the probed range, or DOUT is inverted")
    highest_low, lowest_high = inputs[~decisions].max(), inputs[decisions].min()
    if highest_low >= lowest_high:
        raise SimulationError(f"the decisions change more than once: an input of {highest_low * 1e6:.2f} uV "
                              f"decided low and one of {lowest_high * 1e6:.2f} uV high")
    resolution = lowest_high - highest_low
    if resolution > OFFSET_RESOLUTION:
        raise SimulationError(f"the threshold is placed within {resolution * 1e6:.1f} uV only")
    return -(highest_low + lowest_high) / 2, resolution


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def noise_deck(drain, carrier=915e6):
    omega = 2 * np.pi * carrier
    body = ["* the detector and the preamplifier each on a furl_bias of its own, so that the",
            "* detector's mirror noise is counted with the detector",
            "Irfd 0 IRFD 10u", "Rrfd IRFD 0 10Meg",
            "Xbid IRFD NC_D1 NC_D2 IB_DET NC_D3 VDD VSS furl_bias",
            "Irfp 0 IRFP 10u", "Rrfp IRFP 0 10Meg",
            "Xbip IRFP NC_P1 NC_P2 NC_P3 IB_PRE VDD VSS furl_bias",
            "", "* drain DC behind the amplifier's output admittance",
            f"Vdrain DRAIN 0 dc {drain.level:.9g} ac 1",
            f"Rdrain DRAIN RFOUT {1 / drain.source.real:.9g}",
            f"Cdrain RFOUT 0 {drain.source.imag / omega:.9g}"]
    body = receive_path(body, sample="0", az="0", strobe="0", amplifier=False)
    body += ["", "* anchors for the nodes that float while the preamplifier amplifies, noiseless and",
             "* without signal above 100 kHz; the hold follows a copy of DET through 1 kH",
             "Ecopy DCOPY 0 DET 0 1",
             "Lanchor DCOPY HELD 1k",
             "Ranc2 xpre.x2a xpre.vb2 1G noisy=0",
             "Ranc3 xpre.x2b xpre.vb2 1G noisy=0",
             "Ranc4 PRE_P xpre.vb3 1G noisy=0",
             "Ranc5 PRE_N xpre.vb3 1G noisy=0",
             "", "* rppd noise check: one cmim charged through rppd and through a plain resistor",
             "Vcheck CHECK 0 dc 0.3 ac 1",
             "Xrcheck CHECK CHP 0 rppd w=0.5u l=50u b=0",
             "Xccheck CHP 0 cap_cmim w=20u l=20u",
             "Rcheck CHECK CHR 25k",
             "Xcplain CHR 0 cap_cmim w=20u l=20u"]
    return deck("* comparator, detector and hold noise from .noise", body, [], bias=False)



def noise(drain, carrier=915e6, name="noise"):
    """Input-referred rms noise of the comparator, the detector and the hold, from .noise.

    As in the comparator bench, the comparator's figure sums the amplify phase and the
    two storage phases. The amplify phase's output noise is split by where each source
    sits: the detector, its mirror and the drain's source resistance make the detector's
    share, and everything else but the hold the comparator's. The hold's share is its
    two devices' noise on HELD while it tracks.
    """
    vdd = front.supply()
    with front.Session(noise_deck(drain, carrier), name) as session:
        band = NOISE_BAND.replace("1e5", "1e3")
        charged = [read_measures(session.command([f"noise v({node}) vcheck {band}", "print onoise_total"]),
                                 ["onoise_total"])["onoise_total"] for node in ("chp", "chr")]
        ratio = charged[0] / charged[1]
        if not 0.8 < ratio < 1.25:
            raise SimulationError(f"rppd shows {ratio:.3f} of its thermal noise in .noise")

        text = session.command(["ac lin 1 1e5 1e5",
                                "let input = v(det) - v(held)",
                                "let gain_out = mag((v(pre_p) - v(pre_n))/input)",
                                "let gain_d1 = mag((v(xpre.d1a) - v(xpre.d1b))/input)",
                                "let gain_d2 = mag((v(xpre.d2a) - v(xpre.d2b))/input)",
                                "print gain_out gain_d1 gain_d2"])
        gains = read_measures(text, ["gain_out", "gain_d1", "gain_d2"])
        if gains["gain_out"] < 100:
            raise SimulationError(f"the preamplifier's gain is only {gains['gain_out']:.1f}")

        text = session.command([f"noise v(pre_p,pre_n) vdrain {NOISE_BAND} 1", "print all"])
        parts = noise_parts(text)

        # the hold's switch is open while the preamplifier amplifies, so its share is the
        # noise that it leaves on HELD while it tracks, which a sample then freezes
        text = session.command([f"alter vsample dc = {vdd:g}",
                                f"noise v(held) vdrain {NOISE_BAND} 1", "print all",
                                "alter vsample dc = 0"])
        held = noise_parts(text)

        session.command([f"alter vaz dc = {vdd:g}"])
        storage = {}
        for label, nodes in (("ab", "xpre.d1a,xpre.x2a"), ("cd", "xpre.d1b,xpre.x2b"),
                             ("ad", "xpre.d1a,xpre.x2b"), ("bc", "xpre.x2a,xpre.d1b"),
                             ("ac", "xpre.d1a,xpre.d1b"), ("xx", "xpre.x2a,xpre.x2b"),
                             ("d2", "xpre.d2a,xpre.d2b"), ("out", "pre_p,pre_n")):
            text = session.command([f"noise v({nodes}) vdrain {NOISE_BAND}", "print onoise_total"])
            storage[label] = read_measures(text, ["onoise_total"])["onoise_total"]

    # the storage nodes' noise across both capacitors, as the comparator bench takes it
    stage_1 = (storage["ab"] ** 2 + storage["cd"] ** 2 - storage["ad"] ** 2 - storage["bc"] ** 2
               + storage["ac"] ** 2 + storage["xx"] ** 2) / gains["gain_d1"] ** 2
    stage_2 = (storage["d2"] ** 2 + storage["out"] ** 2) / gains["gain_d2"] ** 2
    amplify = parts["comparator"] / gains["gain_out"] ** 2
    if min(stage_1, stage_2, amplify) < 0:
        raise SimulationError("a noise power came out negative")
    comparator = np.sqrt(amplify + stage_1 + stage_2)
    return comparator, np.sqrt(parts["detector"]) / gains["gain_out"], np.sqrt(held["hold"])


NOISE_GROUPS = (("detector", ("n.xdet.", "n.xbid.", "rdrain", "rrfd", "xdet.", "xbid.")),
                ("hold", ("n.xhold.", "xhold.")))


def noise_parts(text):
    """Integrated output noise power of each group of sources, from 'print all' of a noise plot.

    A device prints a total and then each of its parts under the total's name and a
    suffix. The totals of the kit's compiled models are not the sum of their parts, so
    only names that no other name continues are summed, and the sum is held to the
    analysis' own total.
    """
    total, values = None, []
    for line in text.splitlines():
        name, equals, value = line.strip().partition(" = ")
        if not equals or not name.startswith("onoise_total"):
            continue
        try:
            value = float(value)
        except ValueError:
            raise SimulationError(f"garbled noise line: {line.strip()!r}") from None
        if name == "onoise_total":
            total = value
        else:
            values.append((name[len("onoise_total_"):], value))
    names = {name for name, _ in values}
    parents = {name.rsplit("_", 1)[0] for name in names if "_" in name} & names
    powers = {"comparator": 0.0, "detector": 0.0, "hold": 0.0}
    for source, value in values:
        if source in parents:
            continue
        group = next((name for name, prefixes in NOISE_GROUPS if source.startswith(prefixes)), "comparator")
        powers[group] += value ** 2
    if total is None or powers["detector"] == 0 or powers["hold"] == 0:
        raise SimulationError("the noise analysis printed no total or no detector or hold sources")
    if not np.isclose(sum(powers.values()), total ** 2, rtol=1e-3):
        raise SimulationError(f"the noise sources add up to {np.sqrt(sum(powers.values())):.4g} V, "
                              f"not the total {total:.4g} V")
    return powers


# ------------------------------------------------------------------------------
# Whole characterisation
# ------------------------------------------------------------------------------

ITEMS = ("bank", "tuning", "amplifier", "detector", "hold", "offset", "noise")


def sample_seed():
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    return int(seed) if seed else None


def characterise(carriers=front.CARRIERS, report=None, failures=None):
    """Every block figure that the model takes, at this corner and mismatch sample.

    report, if given, is called as report(name, value) with figures that the model does
    not take (the bank's superposition error, the offset's resolution). With a failures
    dict, an item that fails is recorded there under its name, the items that need it are
    skipped, and their fields are left None; without one, the first failure is raised.
    """
    report = report or (lambda name, value: None)
    cpu, results = {}, {}
    detector_carrier = max(carriers)

    def timed(item, function, *arguments):
        start = front.child_cpu_s()
        try:
            results[item] = function(*arguments)
        except (SimulationError, ValueError, OSError) as error:
            if failures is None:
                raise
            failures[item] = str(error)
        finally:
            cpu[item] = front.child_cpu_s() - start

    timed("bank", bank, carriers)
    timed("tuning", tuning, carriers)
    timed("amplifier", amplifier, carriers)
    if "amplifier" in results:
        drain = results["amplifier"][2][detector_carrier]
        timed("detector", detector_curve, drain, DETECTOR_AMPLITUDES, HOLD_MEMORY_PAIR,
              DETECTOR_MAX_STEP, detector_carrier)
        timed("hold", hold, drain, detector_carrier)
        timed("offset", comparator_offset, drain, detector_carrier)
        timed("noise", noise, drain, detector_carrier)
    else:
        failures.update({item: "skipped, the amplifier gave no drain" for item in ITEMS[3:]})

    def part(item, index=None):
        value = results.get(item)
        return value if value is None or index is None else value[index]

    if "bank" in results:
        report("bank_superposition_error", results["bank"][3])
    if "detector" in results:
        report("detector_drift_of_allowed", results["detector"][4])
    if "offset" in results:
        report("comparator_offset_resolution_v", results["offset"][1])
    return Characterisation(
        corner=os.environ.get("SIGNOFF_CORNER", ""), seed=sample_seed(), cpu_s=cpu,
        bank_zero=part("bank", 0), bank_bits=part("bank", 1), bank_pairs=part("bank", 2),
        tuning=part("tuning"),
        amplifier_input=part("amplifier", 0), amplifier_gain=part("amplifier", 1),
        detector_amplitude_v=part("detector", 0), detector_output_v=part("detector", 1),
        hold_memory_rise=part("detector", 2), hold_memory_fall=part("detector", 3),
        hold_pedestal_v=part("hold", 0), hold_droop_v_per_s=part("hold", 1),
        comparator_offset_v=part("offset", 0), comparator_noise_v=part("noise", 0),
        detector_noise_v=part("noise", 1), hold_noise_v=part("noise", 2))


# ------------------------------------------------------------------------------
# Figures for a trial run
# ------------------------------------------------------------------------------

def figures(result, carrier=915e6):
    """Reduced figures of a characterisation, as name and value, for printing."""
    omega = 2 * np.pi * carrier
    rows = []
    if result.bank_zero is not None:
        zero = result.bank_zero[carrier]
        full = bank_admittance(zero, result.bank_bits[carrier], result.bank_pairs[carrier])[255]
        rows += [("bank_c_min_pf", (-zero[1, 0] / (1j * omega)).real * 1e12),
                 ("bank_c_max_pf", (-full[1, 0] / (1j * omega)).real * 1e12),
                 ("bank_lsb_ff", (-result.bank_bits[carrier][0, 1, 0] / (1j * omega)).real * 1e15),
                 ("bank_g_max_us", -full[1, 0].real * 1e6)]
    if result.tuning is not None:
        conductance = -result.tuning[carrier][:, 1, 0].real
        rows += [("tuning_r_max_ohm", 1 / conductance.min()),
                 ("tuning_r_min_ohm", 1 / conductance.max()),
                 ("tuning_step_max_us", np.diff(conductance).max() * 1e6)]
    if result.amplifier_input is not None:
        admittance = result.amplifier_input[carrier]
        rows += [("amplifier_input_re_ms", admittance.real * 1e3),
                 ("amplifier_input_im_ms", admittance.imag * 1e3),
                 ("amplifier_gain_db", 20 * np.log10(abs(result.amplifier_gain[carrier])))]
    if result.detector_output_v is not None:
        rise = result.detector_output_v - result.detector_output_v[0]
        square = [r / a ** 2 for a, r in zip(result.detector_amplitude_v, rise) if 1e-4 < a < 0.02]
        rows += [("detector_floor_v", result.detector_output_v[0]),
                 ("detector_square_law_per_v2", float(np.mean(square))),
                 ("detector_top_mv", result.detector_amplitude_v[-1] * 1e3)]
        rows += [(f"detector_amplitude_{number}_mv", value * 1e3)
                 for number, value in enumerate(result.detector_amplitude_v)]
        rows += [(f"detector_rise_{number}_mv", value * 1e3) for number, value in enumerate(rise)]
        rows += [("hold_memory_rise_pct", result.hold_memory_rise * 100),
                 ("hold_memory_fall_pct", result.hold_memory_fall * 100)]
    if result.hold_pedestal_v is not None:
        rows += [("hold_pedestal_uv", result.hold_pedestal_v * 1e6),
                 ("hold_droop_uv_per_us", result.hold_droop_v_per_s)]
    if result.comparator_offset_v is not None:
        rows.append(("comparator_offset_uv", result.comparator_offset_v * 1e6))
    if result.comparator_noise_v is not None:
        rows += [("comparator_noise_uv", result.comparator_noise_v * 1e6),
                 ("detector_noise_uv", result.detector_noise_v * 1e6),
                 ("hold_noise_uv", result.hold_noise_v * 1e6)]
    rows += [(f"cpu_{item}_s", seconds) for item, seconds in result.cpu_s.items()]
    rows.append(("cpu_total_s", sum(result.cpu_s.values())))
    return rows


# ------------------------------------------------------------------------------
# Design check of the shortcuts, outside CI
# ------------------------------------------------------------------------------

def tuning_direct(codes, carriers=front.CARRIERS):
    """Y of the tuning resistor at a few codes the plain way: one copy, no holds, and a
    fresh operating point for each code and each port."""
    sweep, index = ac_sweep(carriers)
    gray = gray_order()
    with front.Session(tuning_deck(copies=1, holds=False), "tuning_direct") as session:
        for code in codes:
            lines = [f"alter vindex dc = {gray.index(code)}"]
            for port, (t_mag, r_mag) in (("t", (1, 0)), ("r", (0, 1))):
                lines += [f"alter vt acmag = {t_mag}", f"alter vr acmag = {r_mag}", sweep,
                          "let it = -i(vt)", "let ir = -i(vr)", f"wrdata direct_{code}_{port}.txt it ir",
                          "destroy all"]
            session.command(lines)
    folder = front.output_folder()
    return {code: dict(zip(sorted(carriers), read_two_ports(folder, "direct", code, index, carriers)))
            for code in codes}


def square_law_error(amplitude, rise, reference_amplitude, reference_rise):
    """Relative error of rise/amplitude^2 against a reference curve, interpolated in log amplitude."""
    keep = reference_amplitude > 1e-4
    coefficient = reference_rise[keep] / reference_amplitude[keep] ** 2
    points = amplitude > 1e-4
    expected = np.interp(np.log(amplitude[points]), np.log(reference_amplitude[keep]), coefficient)
    return rise[points] / amplitude[points] ** 2 / expected - 1


def check(codes=TUNING_CHECK_CODES, fine_step=DETECTOR_CHECK_STEP):
    """The tuning table against the plain deck, and the detector run against a finer step."""
    table = tuning()
    direct = tuning_direct(codes)
    for carrier in front.CARRIERS:
        for code in codes:
            difference = table[carrier][code] - direct[code][carrier]
            relative = abs(difference[1, 0]) / abs(direct[code][carrier][1, 0])
            print(f"tuning at {carrier / 1e6:.0f} MHz, code {code}: largest |dY| "
                  f"{abs(difference).max() * 1e6:.3f} uS, -Y21 off by {relative * 100:.4f} %")
    drain = amplifier()[2][915e6]
    coarse = detector_curve(drain, name="detector_coarse")
    fine = detector_curve(drain, max_step=fine_step, name="detector_fine")
    errors = square_law_error(coarse[0], coarse[1] - coarse[1][0], fine[0], fine[1] - fine[1][0])
    for amplitude, error in zip(coarse[0][coarse[0] > 1e-4], errors):
        print(f"detector at {amplitude * 1e3:.2f} mV: rise/amplitude^2 off by {error * 100:+.3f} % "
              f"against {fine_step * 1e12:.0f} ps")
    print(f"hold memory: rise {coarse[2] * 100:.3f} % and fall {coarse[3] * 100:.3f} %, against "
          f"{fine[2] * 100:.3f} % and {fine[3] * 100:.3f} % at {fine_step * 1e12:.0f} ps")


def main():
    """Print every figure that the items give, and fail if any item failed."""
    extras, failures = [], {}
    result = characterise(report=lambda name, value: extras.append((name, value)), failures=failures)
    for name, value in figures(result):
        print(f"{name} = {value:.6g}")
    for name, value in extras:
        if name.endswith("_v"):
            name, value = name[:-2] + "_uv", value * 1e6
        elif name in ("bank_superposition_error", "detector_drift_of_allowed"):
            name, value = name + "_pct", value * 100
        print(f"{name} = {value:.6g}")
    if failures:
        raise SimulationError("; ".join(f"{item}: {reason}" for item, reason in failures.items()))


if __name__ == "__main__":
    front.guarded(check if sys.argv[1:] == ["--check"] else main)
