# ------------------------------------------------------------------------------
# rejection.py  ·  carrier amplitude and rejection from a transient
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path):
    """Time and value columns of an ngspice wrdata file with one vector."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    if data.shape[1] != 2 or len(data) < 16:
        raise WaveformError(f"{path}: expected two columns and at least 16 rows, found shape {data.shape}")
    return data[:, 0], data[:, 1]


def carrier_phasor(time, value, frequency, cycles):
    """Carrier phasor P over the last whole cycles, value = Re(P*exp(j*w*t)), by a least-squares fit with a DC term."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not np.all(np.isfinite(value)) or not np.all(np.diff(time) > 0):
        raise WaveformError("waveform has non-finite values or time that does not rise")
    start = time[-1] - cycles / frequency
    if start < time[0]:
        raise WaveformError(f"waveform is shorter than {cycles} carrier cycles")

    # uniform resampling, 64 points a cycle
    grid = np.linspace(start, time[-1], int(64 * cycles), endpoint=False)
    samples = np.interp(grid, time, value)
    phase = 2 * math.pi * frequency * grid
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(grid)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return complex(cosine, -sine)


def rejection_db(vemf, amplitude):
    """20*log10((Vemf/2)/|VR|), with the peak EMF of TX behind 100 ohm."""
    if not amplitude > 0 or not vemf > 0:
        raise WaveformError(f"EMF {vemf!r} and amplitude {amplitude!r} must be positive")
    return 20 * math.log10((vemf / 2) / amplitude)
