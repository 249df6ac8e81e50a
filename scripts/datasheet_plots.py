#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_plots.py  ·  datasheet curves from sign-off run folders
# ------------------------------------------------------------------------------

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import conductance_step

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
NULL_LINE = re.compile(r"^null_code_(\d+)_mhz\s*=\s*(\S+)\s*$")
SIZE = (4.8, 3.2)
DPI = 110


class PlotError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def null_sweep(log):
    """(codes, MHz) of the null sweep's printed lines, by rising code."""
    log = Path(log)
    if not log.is_file():
        raise PlotError(f"no null sweep log {log}")
    found = {}
    for line in log.read_text().splitlines():
        match = NULL_LINE.match(line.strip())
        if match:
            try:
                found[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise PlotError(f"{log}: garbled line {line!r}") from None
    if len(found) < 3:
        raise PlotError(f"{log} holds {len(found)} null centres, and a curve needs three or more")
    codes = sorted(found)
    return np.array(codes), np.array([found[code] for code in codes])


def tuning_codes(path):
    """(codes, ohms) from the tuning bench's table of conductance against DAC code."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no tuning table {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape != (256, 2) or not np.all(data[:, 1] > 0):
        raise PlotError(f"{path}: expected 256 codes of positive conductance, found shape {data.shape}")
    return data[:, 0], 1 / data[:, 1]


def columns(path, names):
    """Named float columns of a CSV file that a bench wrote."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no file {path}")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(name not in rows[0] for name in names):
        raise PlotError(f"{path} has no rows or lacks one of {names}")
    try:
        return [np.array([float(row[name]) for row in rows]) for name in names]
    except ValueError:
        raise PlotError(f"{path} holds a value that is not a number") from None


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def figure(xlabel, ylabel):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return fig, axes


def save(fig, name):
    fig.tight_layout()
    path = ROOT / "doc" / name
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path.relative_to(ROOT)}")


def plot_null(null_runs):
    fig, axes = figure("cap code", "null centre (MHz)")
    for corner, folder in null_runs.items():
        codes, mhz = null_sweep(Path(folder) / "spec" / "null_sweep" / corner / "run.log")
        axes.plot(codes, mhz, marker="o", markersize=3, label=corner)
    for carrier in (866, 915):
        axes.axhline(carrier, color="grey", linewidth=0.6, linestyle="--")
    axes.axhspan(825, 985, color="grey", alpha=0.08)
    axes.legend(fontsize=8)
    save(fig, "plot_null.png")


def plot_tuning(run):
    fig, axes = figure("DAC code", "tuning resistance (ohm)")
    for corner in CORNERS:
        codes, ohms = tuning_codes(Path(run) / "spec" / "tuning" / corner / "tuning_codes.txt")
        axes.plot(codes, ohms, linewidth=1, label=corner)
    axes.axhspan(conductance_step.WINDOW_LOW_OHM, conductance_step.WINDOW_HIGH_OHM, color="grey", alpha=0.08)
    axes.legend(fontsize=8)
    save(fig, "plot_tuning.png")


def calibration_folder(run, corner, sample):
    """Run folder of one mismatch sample of the calibration bench."""
    return Path(run) / "spec" / "calibration" / f"{corner}_sample_{sample}"


def plot_detector(run, sample):
    fig, axes = figure("drain amplitude (mV peak)", "detector rise (mV)")
    for corner in CORNERS:
        amplitude, output = columns(calibration_folder(run, corner, sample) / "detector_curve.csv",
                                    ("amplitude_v", "output_v"))
        axes.plot(amplitude * 1e3, (output - output[0]) * 1e3, marker="o", markersize=3, label=corner)
    axes.legend(fontsize=8)
    save(fig, "plot_detector.png")


def plot_calibration(run, corner, sample, carrier):
    cycle, cap, dac, rejection = columns(calibration_folder(run, corner, sample) / f"calibration_{carrier}.csv",
                                         ("cycle", "cap", "dac", "rejection_db"))
    fig, (codes, model) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.5), dpi=DPI, sharex=True)
    codes.step(cycle, cap, where="post", label="CAP")
    codes.step(cycle, dac, where="post", label="DAC")
    codes.set_ylabel("code")
    codes.legend(fontsize=8)
    codes.grid(True, linewidth=0.4, alpha=0.5)
    model.step(cycle, rejection, where="post", color="black")
    model.axhline(40, color="grey", linewidth=0.6, linestyle="--")
    model.set_xlabel("cycles from START")
    model.set_ylabel(f"model rejection at {carrier} MHz (dB)")
    model.grid(True, linewidth=0.4, alpha=0.5)
    save(fig, "plot_calibration.png")


def main(arguments):
    parser = argparse.ArgumentParser(description="Datasheet plots from sign-off run folders.")
    parser.add_argument("run", help="folder of a signoff run or sim of the main configuration (holds spec/)")
    parser.add_argument("--null", nargs="+", required=True, metavar="CORNER=FOLDER",
                        help="folders of the null_sweep design run, one a corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--sample", type=int, default=1, help="mismatch sample of the calibration bench")
    parser.add_argument("--carrier", type=int, default=915)
    options = parser.parse_args(arguments)
    null_runs = dict(item.split("=", 1) for item in options.null)
    plot_null(null_runs)
    plot_tuning(options.run)
    plot_detector(options.run, options.sample)
    plot_calibration(options.run, options.corner, options.sample, options.carrier)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PlotError as error:
        sys.exit(f"error: {error}")
