# ------------------------------------------------------------------------------
# test_log_check.py  ·  transient operating point fall-back fails a run
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

import furl_front
import log_check

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "log_check.py"
FALLBACK_LOG = """\
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
c_min_pf = 1.7848
"""
CLEAN_LOG = """\
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
c_min_pf = 1.7848
"""


def run_check(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def test_fallback_line_fails_the_post(tmp_path):
    (tmp_path / "run.log").write_text(FALLBACK_LOG)
    done = run_check(tmp_path)
    assert done.returncode != 0
    assert "fell back to a transient" in done.stderr


def test_clean_log_passes(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    done = run_check(tmp_path)
    assert done.returncode == 0, done.stderr


def test_missing_log_fails(tmp_path):
    done = run_check(tmp_path)
    assert done.returncode != 0
    assert "no log" in done.stderr


def test_check_text_names_the_line():
    with pytest.raises(log_check.LogError, match="Transient op started"):
        log_check.check_text(FALLBACK_LOG, "run.log")
    log_check.check_text(CLEAN_LOG, "run.log")


def fake_ngspice(folder, printed):
    """An ngspice on PATH that prints a fixed log, in batch and in pipe mode."""
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    lines = "\n".join(f"echo '{line}'" for line in printed.splitlines())
    tool.write_text(f"#!/bin/sh\n{lines}\n"
                    'if [ "$1" = "-p" ]; then while read -r line; do\n'
                    '  case "$line" in echo*) eval "$line" ;; quit) exit 0 ;; esac\n'
                    "done; fi\n")
    tool.chmod(0o755)
    return tool.parent


def test_command_bench_run_fails_on_fallback(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, FALLBACK_LOG)}:/usr/bin:/bin")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(furl_front.SimulationError, match="Transient op started"):
        furl_front.run("* deck\n.end\n", "fallback")


def test_command_bench_session_fails_on_fallback(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, FALLBACK_LOG)}:/usr/bin:/bin")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(furl_front.SimulationError, match="Transient op started"):
        furl_front.Session("* deck\n.end\n", "fallback")


def test_command_bench_run_passes_a_clean_log(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, CLEAN_LOG)}:/usr/bin:/bin")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert "c_min_pf" in furl_front.run("* deck\n.end\n", "clean")
