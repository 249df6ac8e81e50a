#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# null_centre.py  ·  null centre of an AC sweep of |VR/VT|
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from rejection import WaveformError, read_wrdata


def null_centre(frequency, ratio):
    """Frequency of the least ratio, refined by a parabola through the least point and its neighbours."""
    frequency, ratio = np.asarray(frequency, float), np.asarray(ratio, float)
    if len(frequency) < 3 or not np.all(np.isfinite(ratio)) or not np.all(np.diff(frequency) > 0):
        raise WaveformError("a sweep needs three or more finite points at rising frequency")
    least = int(np.argmin(ratio))
    if least in (0, len(ratio) - 1):
        raise WaveformError(f"the least ratio lies at the sweep's edge, {frequency[least] / 1e6:.1f} MHz")

    # the squared ratio is a parabola near the null, because the balance susceptance is linear in frequency there
    level = ratio[least - 1:least + 2] ** 2
    step = frequency[least + 1] - frequency[least]
    curve = level[0] - 2 * level[1] + level[2]
    if not curve > 0:
        return frequency[least]
    return frequency[least] + step * (level[0] - level[2]) / (2 * curve)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name in ("null_low", "null_high"):
        frequency, ratio = read_wrdata(folder / f"{name}.txt")
        print(f"{name}_mhz = {null_centre(frequency, ratio) / 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"error: {error}")
