"""Tests of the floating-net scan of extracted netlists"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import floating_nets  # noqa: E402

NETLIST = """* extracted
.subckt cell A B VDD VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X1 mid A VDD VDD sky130_fd_pr__pfet_01v8
+ w=2 l=1
C0 mid VSS 1f
C1 A well_dw 2f
C2 well_dw VSS 40f
.ends
"""


def run(tmp_path, text, cell="cell"):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "scripts/floating_nets.py"), str(path), "--cell", cell],
                          capture_output=True, text=True)


def test_finds_the_well_node():
    assert floating_nets.floating_nets(NETLIST, "cell") == ["well_dw"]


def test_tied_well_passes(tmp_path):
    tied = NETLIST.replace(".ends", "X2 well_dw VDD sky130_fd_pr__res_high_po l=1\n.ends")
    result = run(tmp_path, tied)
    assert result.returncode == 0
    assert "0 floating nets" in result.stdout


def test_floating_fails(tmp_path):
    result = run(tmp_path, NETLIST)
    assert result.returncode == 1
    assert "floating net well_dw" in result.stdout


def test_port_on_capacitors_only_is_not_floating():
    text = NETLIST.replace("C2 well_dw VSS 40f", "C2 well_dw VSS 40f\nC3 B VSS 1f")
    assert floating_nets.floating_nets(text, "cell") == ["well_dw"]


@pytest.mark.parametrize("text, cell", [
    (NETLIST, "other"),
    ("+ w=1\n" + NETLIST, "cell"),
    (NETLIST.replace("C0 mid VSS 1f", "C0 mid"), "cell"),
], ids=["missing cell", "leading continuation", "short capacitor card"])
def test_garbled_input_fails(tmp_path, text, cell):
    assert run(tmp_path, text, cell).returncode == 2


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts/floating_nets.py"), str(tmp_path / "none.spice"),
                             "--cell", "cell"], capture_output=True, text=True)
    assert result.returncode == 2
