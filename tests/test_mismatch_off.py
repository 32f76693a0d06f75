# Tests of the mismatch switch edits and figure reading

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "review"))
import mismatch_off  # noqa: E402

CELLS = (CASES / "mismatch_cells.spice").read_text()
DECK = """* deck
.include cells.spice
x1 inp inn outp outn vb vdd 0 pf_unit
.control
tran 2n 3u
let vq = @m.x1.xota.xq1.msky130_fd_pr__nfet_01v8_lvt[vgs]
let vf = @m.x1.xvb.xf1.msky130_fd_pr__nfet_01v8[vgs]
wrdata spread.txt vq
.endc
.end
"""


def sample(folder):
    folder.mkdir()
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text(DECK)
    (folder / "run.log.cmd").write_text(f"cd {folder} && ngspice -b {folder}/run.sp\n")
    (folder / "run.log").write_text("cm1_mv = 1\n")
    (folder / "spread.txt").write_text("time vq\n")
    return folder


def test_wrapped_device_points_at_wrapper():
    group = mismatch_off.Group("fold_sources", devices=[("pf_ota", "XF1")])
    text, found, wrappers = mismatch_off.switch_off(CELLS, group)
    before, after = CELLS.splitlines(), text.splitlines()

    # Check that only the XF1 card of pf_ota changed
    assert len(before) == len(after)
    changed = [index for index, (old, new) in enumerate(zip(before, after)) if old != new]
    assert len(changed) == 1
    assert before[changed[0]].startswith("XF1 OUTN VB VDD VDD sky130_fd_pr__pfet_01v8")
    assert after[changed[0]] == "XF1 OUTN VB VDD VDD mismatch_off_pf_ota_xf1"
    assert found == {("pf_ota", "xf1")}

    # Check that the wrapper switches the mismatch off and carries the card's own sizes
    assert wrappers == [
        ".subckt mismatch_off_pf_ota_xf1 d g s b\n"
        ".param MC_MM_SWITCH=0\n"
        "xdevice d g s b sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=23 as=23 pd=170 ps=170\n"
        ".ends mismatch_off_pf_ota_xf1\n"]


def test_control_wrapper_keeps_mismatch():
    group = mismatch_off.Group("wrapped_control", devices=[("pf_ota", "XR1"), ("pf_ota", "XC1")], keep=True)
    text, found, wrappers = mismatch_off.switch_off(CELLS, group)
    assert "XR1 OUTP VSS VSS mismatch_on_pf_ota_xr1" in text.splitlines()
    assert "XC1 OUTP VSS mismatch_on_pf_ota_xc1" in text.splitlines()
    assert wrappers == [
        ".subckt mismatch_on_pf_ota_xr1 r0 r1 b\n"
        "xdevice r0 r1 b sky130_fd_pr__res_high_po w=1 l=17.8\n"
        ".ends mismatch_on_pf_ota_xr1\n",
        ".subckt mismatch_on_pf_ota_xc1 c0 c1\n"
        "xdevice c0 c1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n"
        ".ends mismatch_on_pf_ota_xc1\n"]


def test_size_given_as_expression_fails():
    cells = CELLS.replace("XF2 OUTP VB VDD VDD sky130_fd_pr__pfet_01v8 w=80", "XF2 OUTP VB VDD VDD sky130_fd_pr__pfet_01v8 w={wf}")
    group = mismatch_off.Group("fold_sources", devices=[("pf_ota", "XF2")])
    with pytest.raises(mismatch_off.MismatchError, match="w={wf}"):
        mismatch_off.switch_off(cells, group)


def test_whole_cell_gets_switch_first():
    group = mismatch_off.Group("vb", cells=["pf_vb"])
    text, found, wrappers = mismatch_off.switch_off(CELLS, group)
    before, after = CELLS.splitlines(), text.splitlines()

    # Check that the switch follows the .subckt card and its continuation, and nothing else moved
    start = before.index("+ PD")
    assert after[start + 1] == ".param MC_MM_SWITCH=0"
    assert after[:start + 1] + after[start + 2:] == before
    assert found == {"pf_vb"}
    assert wrappers == []


def test_deck_reading_follows_wrapper():
    group = mismatch_off.Group("quads", devices=[("pf_ota", "XQ1"), ("pf_ota", "XF1")])
    deck = mismatch_off.reroute(DECK, mismatch_off.instances([CELLS, DECK]), group)
    assert "@m.x1.xota.xq1.xdevice.msky130_fd_pr__nfet_01v8_lvt[vgs]" in deck
    assert "@m.x1.xvb.xf1.msky130_fd_pr__nfet_01v8[vgs]" in deck


def test_copy_drops_logs_and_tables(tmp_path):
    folder = sample(tmp_path / "ss_cold_sample_1")
    spiceinit = tmp_path / ".spiceinit"
    spiceinit.write_text("set num_threads=1\n")
    target = tmp_path / "scratch"
    group = mismatch_off.Group("quads", devices=[("pf_ota", "XQ1")])
    mismatch_off.prepare(folder, target, group, spiceinit)
    assert sorted(path.name for path in target.iterdir()) == [".spiceinit", "cells.spice", "run.log.cmd", "run.sp"]
    assert "xdevice d g s b sky130_fd_pr__nfet_01v8_lvt w=5.13" in (target / "cells.spice").read_text()
    assert "xq1.xdevice.m" in (target / "run.sp").read_text()


def test_missing_device_fails(tmp_path):
    folder = sample(tmp_path / "ss_cold_sample_1")
    spiceinit = tmp_path / ".spiceinit"
    spiceinit.write_text("set num_threads=1\n")
    group = mismatch_off.Group("fold_sources", devices=[("pf_ota", "XF1"), ("pf_ota", "XF3")])
    with pytest.raises(mismatch_off.MismatchError, match="pf_ota:xf3 not found"):
        mismatch_off.prepare(folder, tmp_path / "scratch", group, spiceinit)


def test_subcircuit_instance_cannot_be_wrapped():
    group = mismatch_off.Group("ota", devices=[("pf_unit", "XOTA")])
    with pytest.raises(mismatch_off.MismatchError, match="no wrapper"):
        mismatch_off.switch_off(CELLS, group)


def test_garbled_figure_fails(tmp_path):
    shutil.copy(CASES / "mismatch_run_garbled.log", tmp_path / "run.log")
    assert mismatch_off.read_figures(tmp_path, ["cm1_mv", "cm3_mv"]) == {"cm1_mv": 14.914, "cm3_mv": -9.00165}
    with pytest.raises(mismatch_off.MismatchError, match="unreadable figure"):
        mismatch_off.read_figures(tmp_path, ["cm4_mv"])


def test_missing_figure_fails(tmp_path):
    shutil.copy(CASES / "mismatch_run_garbled.log", tmp_path / "run.log")
    with pytest.raises(mismatch_off.MismatchError, match="no thd_dbc"):
        mismatch_off.read_figures(tmp_path, ["thd_dbc"])


def test_missing_sample_folder_fails(tmp_path):
    with pytest.raises(mismatch_off.MismatchError, match="no bench folder"):
        mismatch_off.sample_folders(tmp_path / "spec" / "spread", "ss_cold")
