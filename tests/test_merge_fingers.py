"""Tests of the finger merge of extracted netlists"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

NETLIST = """* extracted
.subckt cell D G S VDD VSS
X0 D G S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=1
X1 S G D VSS sky130_fd_pr__nfet_01v8 ad=3 pd=4 as=1 ps=2 w=5 l=1
X2 D G S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4
+ w=5 l=1
X3 D G S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=2
X4 S S S S sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=9 ps=9 w=5 l=1
X5 D S VSS sky130_fd_pr__res_high_po l=10
C0 D VSS 1f
.ends
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def parameters(line):
    return dict(field.split("=") for field in line.split() if "=" in field)


def test_fingers_merge_with_areas_on_their_own_nets():
    text, fingers, merged = merge_fingers.merge(NETLIST)
    found = devices(text)
    assert (fingers, merged) == (4, 2)
    assert sorted(found) == ["X0", "X3", "X4", "X5"]
    values = parameters(found["X0"])
    assert found["X0"].split()[1:5] == ["D", "G", "S", "VSS"]
    assert float(values["w"]) == 15 and values["nf"] == "3" and values["l"] == "1"
    assert float(values["ad"]) == 3 and float(values["as"]) == 9
    assert float(values["pd"]) == 6 and float(values["ps"]) == 12
    assert parameters(found["X3"])["nf"] == "1"
    assert "C0 D VSS 1f" in text


def test_shorted_device_and_resistor_stay():
    text, _, _ = merge_fingers.merge(NETLIST)
    found = devices(text)
    assert "nf=" not in found["X4"] and "nf=" not in found["X5"]


def test_garbled_card_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST.replace("ad=1 pd=2 as=3 ps=4 w=5 l=2", "ad= pd=2 as=3 ps=4 w=5 l=2"))
    result = subprocess.run([sys.executable, str(ROOT / "scripts/merge_fingers.py"), str(path),
                             "--out", str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 2
    assert not (tmp_path / "out.spice").exists()


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts/merge_fingers.py"), str(tmp_path / "none.spice"),
                             "--out", str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 2


@pytest.mark.parametrize("card", ["X9 D G", "X9 D G S VSS ad=1"])
def test_device_without_model_fails(card):
    with pytest.raises(ValueError):
        merge_fingers.merge(NETLIST.replace(".ends", card + "\n.ends"))
