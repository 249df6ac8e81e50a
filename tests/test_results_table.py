# ------------------------------------------------------------------------------
# test_results_table.py  ·  worst corner of a results row
# ------------------------------------------------------------------------------

import pytest

import results_table


def test_worst_of_a_min_row_in_both_orders():
    row = {"min": 4}
    assert results_table.worst(row, [("tt", 6.1, "dB"), ("fast_cold", 5.0, "dB")])[0] == "fast_cold"
    assert results_table.worst(row, [("fast_cold", 5.0, "dB"), ("tt", 6.1, "dB")])[0] == "fast_cold"


def test_worst_of_a_max_row_in_both_orders():
    row = {"max": 4.5}
    assert results_table.worst(row, [("tt", 3.1, "dB"), ("slow_hot", 3.9, "dB")])[0] == "slow_hot"
    assert results_table.worst(row, [("slow_hot", 3.9, "dB"), ("tt", 3.1, "dB")])[0] == "slow_hot"


def test_rows_from_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,6.1,dB,schematic\ngain,slow_hot,5.2,dB,schematic\n")
    assert results_table.rows(path) == {"gain": [("tt", 6.1, "dB"), ("slow_hot", 5.2, "dB")]}


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,banana,dB,schematic\n")
    with pytest.raises(ValueError):
        results_table.rows(path)


def test_row_with_a_bench_and_no_values_is_listed_as_missed(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,6.1,dB,schematic\n")
    table = {cells[0]: cells for cells in results_table.table(path)}
    assert table["search_fall (mV)"][6:] == ("no figure", "≥ 1", "missed")
    assert table["gain (dB)"][8] == "met"
    assert table["rejection_866 (dB)"][6:] == ("no figure", "≥ 40", "missed")


def test_samples_give_least_and_greatest(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    'cal_rejection,tt sample 1,47.5,dB,schematic\n'
                    'cal_rejection,slow_hot sample 2,41.2,dB,schematic\n'
                    'cal_rejection,slow_hot sample 1,52.0,dB,schematic\n')
    table = {cells[0]: cells for cells in results_table.table(path)}
    assert table["cal_rejection (dB)"][2:] == ("model", "41.2", "47.5", "52", "41.2 (slow_hot sample 2)", "≥ 40",
                                               "met")


def test_typical_is_the_median_of_the_tt_samples():
    values = [("tt sample 1", 50.0, "dB"), ("tt sample 2", 47.0, "dB"), ("slow_hot sample 1", 41.0, "dB")]
    assert results_table.typical(values) == "48.5"
    assert results_table.typical([("tt", 6.1, "dB"), ("slow_hot", 5.2, "dB")]) == "6.1"
    assert results_table.typical([("slow_hot", 5.2, "dB")]) == ""


def test_tuning_step_row_names_its_window(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ntuning_step,slow_cold,0.7149,%,schematic\n")
    names = [cells[0] for cells in results_table.table(path)]
    assert "tuning_step (%), largest step between adjacent codes inside 258.75 to 431.25 ohm" in names
    assert "gain (dB)" in names
