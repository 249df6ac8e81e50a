# ------------------------------------------------------------------------------
# test_datasheet_plots.py  ·  readers of the datasheet plots
# ------------------------------------------------------------------------------

import numpy as np
import pytest

import datasheet_plots as plots


def test_null_sweep_read_by_rising_code(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("null_code_64_mhz = 1017.8\nnoise\nnull_code_0_mhz = 1204\nnull_code_255_mhz = 748.25\n")
    codes, mhz = plots.null_sweep(log)
    assert codes.tolist() == [0, 64, 255]
    assert mhz.tolist() == [1204, 1017.8, 748.25]


@pytest.mark.parametrize("text", ["null_code_0_mhz = 1204\nnull_code_64_mhz = 1017.8\n",
                                  "null_code_0_mhz = 1204\nnull_code_64_mhz = lots\nnull_code_255_mhz = 748\n"])
def test_short_or_garbled_null_sweep_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.null_sweep(log)


def test_missing_null_sweep_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.null_sweep(tmp_path / "none.log")


def test_tuning_table_gives_resistance(tmp_path):
    path = tmp_path / "tuning_codes.txt"
    np.savetxt(path, np.column_stack([np.arange(256), np.linspace(2e-3, 4e-3, 256)]))
    codes, ohms = plots.tuning_codes(path)
    assert ohms[0] == pytest.approx(500) and ohms[-1] == pytest.approx(250)


def test_short_tuning_table_fails(tmp_path):
    path = tmp_path / "tuning_codes.txt"
    np.savetxt(path, np.column_stack([np.arange(100), np.full(100, 2e-3)]))
    with pytest.raises(plots.PlotError):
        plots.tuning_codes(path)


def test_csv_columns_and_a_garbled_value(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text("cycle,cap,dac,rejection_db\n0,0,128,12.5\n9,16,128,14.0\n")
    cycle, rejection = plots.columns(path, ("cycle", "rejection_db"))
    assert cycle.tolist() == [0, 9] and rejection.tolist() == [12.5, 14.0]
    path.write_text("cycle,cap,dac,rejection_db\n0,0,128,deep\n")
    with pytest.raises(plots.PlotError):
        plots.columns(path, ("cycle", "rejection_db"))
    with pytest.raises(plots.PlotError):
        plots.columns(path, ("cycle", "phase"))
