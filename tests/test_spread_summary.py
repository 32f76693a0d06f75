# Tests of the spread bench summary

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "review"))
import spread_summary  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "spread"


def test_worst_figures_over_the_samples():
    runs = spread_summary.collect(CASES, "tt")
    assert [number for number, _ in runs] == [0, 1, 2]
    summary = spread_summary.summarise(runs, 15.0)
    assert summary["samples"] == 2
    assert summary["worst_cm_mv"] == pytest.approx(22.0)
    assert summary["cm_outside"] == 1
    assert summary["least_ov_mv"] == pytest.approx(12.0)
    assert summary["worst_thd_dbc"] == pytest.approx(-38.5)
    assert summary["thd_outside"] == 1


def test_worst_does_not_depend_on_sample_order():
    runs = spread_summary.collect(CASES, "tt")
    forward = spread_summary.summarise(runs, 15.0)
    backward = spread_summary.summarise(list(reversed(runs)), 15.0)
    assert forward == backward


def test_window_counts_only_samples_outside():
    runs = spread_summary.collect(CASES, "tt")
    assert spread_summary.summarise(runs, 25.0)["cm_outside"] == 0
    assert spread_summary.summarise(runs, 8.0)["cm_outside"] == 2


def test_garbled_figure_fails():
    with pytest.raises(spread_summary.SummaryError):
        spread_summary.collect(CASES, "ss_cold")


def test_missing_corner_fails():
    with pytest.raises(spread_summary.SummaryError):
        spread_summary.collect(CASES, "ff_hot")


def test_missing_log_fails(tmp_path):
    shutil.copytree(CASES / "tt", tmp_path / "tt")
    (tmp_path / "tt" / "post.log").unlink()
    with pytest.raises(spread_summary.SummaryError):
        spread_summary.collect(tmp_path, "tt")


def test_command_line_prints_table(capsys):
    assert spread_summary.main([str(CASES), "--corner", "tt"]) == 0
    out = capsys.readouterr().out
    assert "worst_cm_mv = 22.00" in out
    assert spread_summary.main([str(CASES), "--corner", "ss_cold"]) == 1
