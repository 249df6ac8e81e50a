# ------------------------------------------------------------------------------
# test_conductance_step.py  ·  tuning range and largest code step
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

import conductance_step

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "conductance_step.py"


def write_table(folder, conductance):
    path = folder / conductance_step.TABLE_NAME
    path.write_text("".join(f" {code:.8e} {siemens:.8e}\n" for code, siemens in enumerate(conductance)))
    return path


def linear_table(start=2.0e-3, step=12e-6):
    return [start + n * step for n in range(256)]


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


# known answer
def test_linear_table(tmp_path):
    table = linear_table()
    result = conductance_step.figures(conductance_step.read_table(write_table(tmp_path, table)))

    # first code inside the window: 2.0 mS + 27 x 12 uS = 2.324 mS, 430.29 ohm
    assert result["r_max_ohm"] == pytest.approx(500.0, rel=1e-6)
    assert result["r_min_ohm"] == pytest.approx(1 / (2.0e-3 + 255 * 12e-6), rel=1e-6)
    assert result["step_max_pct"] == pytest.approx(12e-6 / 2.324e-3 * 100, rel=1e-4)


def test_falling_table_gives_a_positive_step(tmp_path):
    table = linear_table()[::-1]
    result = conductance_step.figures(conductance_step.read_table(write_table(tmp_path, table)))
    # falling, the step is taken against the lower code: 12 uS on 2.336 mS
    assert result["step_max_pct"] == pytest.approx(12e-6 / 2.336e-3 * 100, rel=1e-4)
    assert result["r_max_ohm"] == pytest.approx(500.0, rel=1e-6)


# unequal steps, largest first and largest last
@pytest.mark.parametrize("big_code", [40, 140])
def test_largest_step_is_found(tmp_path, big_code):
    table = linear_table()
    for n in range(big_code + 1, 256):
        table[n] += 30e-6
    result = conductance_step.figures(conductance_step.read_table(write_table(tmp_path, table)))
    expected = 42e-6 / table[big_code] * 100
    assert result["step_max_pct"] == pytest.approx(expected, rel=1e-4)


def test_two_large_steps_in_both_orders(tmp_path):
    early, late = linear_table(), linear_table()
    for n in range(61, 256):
        early[n] += 30e-6
    for n in range(141, 256):
        early[n] += 10e-6
    for n in range(61, 256):
        late[n] += 10e-6
    for n in range(141, 256):
        late[n] += 30e-6
    early_step = conductance_step.figures(early)["step_max_pct"]
    late_step = conductance_step.figures(late)["step_max_pct"]
    assert early_step == pytest.approx(42e-6 / early[60] * 100, rel=1e-4)
    assert late_step == pytest.approx(42e-6 / late[140] * 100, rel=1e-4)


# window limits
def test_steps_outside_the_window_are_ignored(tmp_path):
    table = linear_table(start=1.6e-3)
    for n in range(11, 256):
        table[n] += 300e-6          # codes 10 and 11 both above 431.25 ohm
    result = conductance_step.figures(table)
    first_inside = next(n for n in range(256) if 1 / table[n] <= 431.25)
    assert 1 / table[11] > 431.25
    assert result["step_max_pct"] == pytest.approx(12e-6 / table[first_inside] * 100, rel=1e-4)


def test_step_across_the_window_edge_is_ignored():
    table = linear_table()
    for n in range(27, 256):
        table[n] += 100e-6          # code 26 outside, code 27 inside
    assert 1 / table[26] > 431.25 >= 1 / table[27]
    result = conductance_step.figures(table)
    assert result["step_max_pct"] == pytest.approx(12e-6 / table[27] * 100, rel=1e-4)


def test_table_entirely_outside_the_window_fails():
    with pytest.raises(conductance_step.TableError):
        conductance_step.figures([1e-3 + n * 1e-7 for n in range(256)])


# command line
def test_script_prints_the_figures(tmp_path):
    write_table(tmp_path, linear_table())
    result = run_script(tmp_path)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["r_max_ohm"]) == pytest.approx(500.0, rel=1e-5)
    assert float(lines["step_max_pct"]) == pytest.approx(12e-6 / 2.324e-3 * 100, rel=1e-4)


def test_missing_table_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


@pytest.mark.parametrize("text", [
    "",
    "garbage\n",
    " 0 1.0e-3\n" * 256,
    "".join(f" {n} 2.0e-3\n" for n in range(255)),
    "".join(f" {n} {'nan' if n == 40 else '2.0e-3'}\n" for n in range(256)),
    "".join(f" {n} {'-2.0e-3' if n == 40 else '2.0e-3'}\n" for n in range(256)),
    "".join(f" {n} 2.0e-3 7\n" for n in range(256)),
])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / conductance_step.TABLE_NAME).write_text(text)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout
