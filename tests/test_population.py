# Tests of the mismatch population summary

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "review"))
import population  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "population"


def values(name):
    return CASES / name / "spec" / "values.csv"


def test_mean_sigma_and_counts_of_one_corner():
    corners = population.collect([values("draw_a"), values("draw_b")], "thd_mismatch", 2)
    tt = population.summarise(corners["tt"], -40.0, -43.0)
    assert tt["count"] == 4
    assert tt["mean"] == pytest.approx(-45.0)
    # samples -44, -46, -48, -42 about -45: squares 1, 1, 9, 9 over 3
    assert tt["sigma"] == pytest.approx((20 / 3) ** 0.5)
    assert tt["bound"] == pytest.approx(-45.0 + 3 * (20 / 3) ** 0.5)
    assert tt["outside"] == 0
    assert tt["near"] == 1
    assert tt["worst"] == pytest.approx(-42.0)
    assert tt["worst_sample"] == 20002


def test_worst_is_the_highest_whichever_draw_comes_first():
    forward = population.collect([values("draw_a"), values("draw_b")], "thd_mismatch", 2)
    backward = population.collect([values("draw_b"), values("draw_a")], "thd_mismatch", 2)
    for corners in (forward, backward):
        cold = population.summarise(corners["ss_cold"], -40.0, -43.0)
        assert cold["worst"] == pytest.approx(-39.0)
        assert cold["worst_sample"] == 1
        assert cold["outside"] == 1
        assert cold["near"] == 2


def test_least_value_row_takes_the_lowest_and_subtracts_the_spread():
    corners = population.collect([values("draw_a"), values("draw_b")], "passband_edge_mismatch", 2)
    cold = population.summarise(corners["ss_cold"], 1.0, 2.0, upper=False)
    assert cold["worst"] == pytest.approx(0.5)
    assert cold["bound"] < cold["mean"]
    assert cold["outside"] == 1
    upper = population.summarise(corners["ss_cold"], 3.0, 2.0)
    assert upper["worst"] == pytest.approx(3.5)
    assert upper["outside"] == 1
    assert upper["bound"] > upper["mean"]


def test_garbled_value_fails():
    with pytest.raises(population.PopulationError):
        population.read_values(values("garbled"), "thd_mismatch")


def test_missing_file_fails(tmp_path):
    with pytest.raises(population.PopulationError):
        population.read_values(tmp_path / "values.csv", "thd_mismatch")


def test_missing_row_fails():
    with pytest.raises(population.PopulationError):
        population.read_values(values("draw_a"), "noise_mismatch")


def test_short_draw_fails():
    with pytest.raises(population.PopulationError):
        population.collect([values("short")], "thd_mismatch", 2)


def test_draw_given_twice_fails():
    with pytest.raises(population.PopulationError):
        population.collect([values("draw_a"), values("draw_a")], "thd_mismatch", 2)


def test_bad_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nthd_mismatch,tt sample 1,-44.0\n")
    with pytest.raises(population.PopulationError):
        population.read_values(path, "thd_mismatch")


def test_command_line_prints_table_and_totals(capsys, tmp_path):
    for name in ("draw_a", "draw_b"):
        shutil.copytree(CASES / name, tmp_path / name)
    assert population.main([str(tmp_path / "draw_a"), str(tmp_path / "draw_b"), "--row", "thd_mismatch",
                            "--limit", "-40", "--near", "-43", "--per-draw", "2"]) == 0
    out = capsys.readouterr().out
    assert "samples = 8" in out
    assert "outside = 1" in out
    assert "near = 3" in out


def test_command_line_fails_on_a_missing_draw(tmp_path):
    assert population.main([str(tmp_path / "nothing"), "--row", "thd_mismatch",
                            "--limit", "-40", "--near", "-43"]) == 1
