# ------------------------------------------------------------------------------
# test_crossings_report.py  ·  figures read from a crossing run's log
# ------------------------------------------------------------------------------

import pytest

import crossings_report


def write_log(root, text, bench="hold", case="slow_bcs"):
    folder = root / "build" / "crossings" / f"{bench}-{case}" / "spec" / bench / case
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_printed_figure_is_read(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings_report, "ROOT", tmp_path)
    write_log(tmp_path, "memory_step_rise_mv = 2.94\nmemory_rise_pct = 4.32\nmemory_fall_pct = 6.63\n")
    assert crossings_report.printed("hold", "slow_bcs", "memory_rise_pct") == pytest.approx(4.32)
    assert crossings_report.printed("hold", "slow_bcs", "memory_fall_pct") == pytest.approx(6.63)


@pytest.mark.parametrize("text", ["detector step under 1 mV, no memory figure\n",
                                  "memory_rise_pct = 4.32\nmemory_rise_pct = 9.1\n",
                                  "memory_rise_pct = nan%\n"])
def test_missing_repeated_or_garbled_figure_fails(tmp_path, monkeypatch, text):
    monkeypatch.setattr(crossings_report, "ROOT", tmp_path)
    write_log(tmp_path, text)
    with pytest.raises(ValueError):
        crossings_report.printed("hold", "slow_bcs", "memory_rise_pct")


def test_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings_report, "ROOT", tmp_path)
    with pytest.raises(FileNotFoundError):
        crossings_report.printed("hold", "fast_wcs", "memory_rise_pct")
