"""Tests of the control logic SPICE writer"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path("tests/cases")


def convert(name, tmp_path):
    output = tmp_path / "pf_ctrl.spice"
    result = subprocess.run(
        [sys.executable, "scripts/ctrl_spice.py", str(CASES / name), str(output)],
        cwd=ROOT, capture_output=True, text=True,
    )
    print(result.stdout, result.stderr)
    return result, output


def test_known_netlist(tmp_path):
    result, output = convert("ctrl_small.v", tmp_path)
    assert result.returncode == 0

    # Compare the subcircuit with the expected one
    text = output.read_text()
    own, kit = text.split("* Cells of the sky130_fd_sc_hd library")
    assert own.strip() == (ROOT / CASES / "ctrl_small.spice").read_text().strip()

    # Check that exactly the kit cells in use follow it
    headers = [line.split()[1] for line in kit.splitlines() if line.startswith(".subckt")]
    assert headers == [
        "sky130_fd_sc_hd__and2_1",
        "sky130_fd_sc_hd__buf_4",
        "sky130_fd_sc_hd__clkinv_4",
        "sky130_fd_sc_hd__inv_1",
        "sky130_fd_sc_hd__nand2_1",
    ]
    assert kit.count("\n.ends") == len(headers)


def test_garbled_line(tmp_path):
    result, output = convert("ctrl_garbled.v", tmp_path)
    assert result.returncode != 0
    assert "line 27: cannot read connection '.X(D[0]'" in result.stderr
    assert not output.exists()


def test_unknown_cell(tmp_path):
    result, output = convert("ctrl_unknown_cell.v", tmp_path)
    assert result.returncode != 0
    assert "unknown cell sky130_fd_sc_hd__and2_7" in result.stderr
    assert not output.exists()


def test_missing_netlist(tmp_path):
    result, output = convert("absent.v", tmp_path)
    assert result.returncode != 0
    assert "absent.v not found" in result.stderr
    assert not output.exists()
