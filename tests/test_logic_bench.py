# ------------------------------------------------------------------------------
# test_logic_bench.py  ·  tests of the logic bench runner
# ------------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import logic_bench  # noqa: E402


# ------------------------------------------------------------------------------
# Figure parsing
# ------------------------------------------------------------------------------

def test_known_line():
    log = "mid  codes 120/129\nworst case: 1270 cycles\nfailures = 3\n$finish called\n"
    assert logic_bench.parse_figure(log, "failures") == 3


def test_other_figure_ignored():
    log = "unknown_outputs = 7\nfailures = 0\n"
    assert logic_bench.parse_figure(log, "failures") == 0
    assert logic_bench.parse_figure(log, "unknown_outputs") == 7


def test_missing_line_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_figure("worst case: 1270 cycles\n", "failures")


@pytest.mark.parametrize("line", ["failures = x", "failures =", "failures = -1",
                                  "failures = 2.5", "failures = 1 2", "failures = nan"])
def test_garbled_line_fails(line):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_figure(f"{line}\n", "failures")


@pytest.mark.parametrize("log", ["failures = 0\nfailures = 4\n", "failures = 4\nfailures = 0\n"])
def test_repeated_line_fails(log):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_figure(log, "failures")


def test_log_keeps_one_figure():
    lines = logic_bench.log_lines("case a\nfailures = 2\nworst case: 9 cycles\n")
    assert lines == ["case a", "worst case: 9 cycles"]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus not installed")


@needs_icarus
def test_missing_source_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run_bench("reset", tmp_path, root=tmp_path)


@needs_icarus
def test_compile_error_fails(tmp_path):
    for source in logic_bench.BENCHES["reset"]["sources"]:
        (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / source).write_text("module broken(;\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run_bench("reset", tmp_path, root=tmp_path)


@needs_icarus
def test_reset_bench_runs(tmp_path):
    value, lines = logic_bench.run_bench("reset", tmp_path)
    assert value == 0
    assert not any(line.startswith("unknown_outputs") for line in lines)


@needs_icarus
def test_logic_bench_runs(tmp_path):
    value, lines = logic_bench.run_bench("bench", tmp_path)
    assert value == 0
    assert any(line.startswith("START at the floor 0") for line in lines)
