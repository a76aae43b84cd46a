import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).parents[1] / "scripts/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

NETLIST = """* extracted
.subckt pair A B G S VSS
X0 A G S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=4 w=5 l=0.15
X1 S G A VSS sky130_fd_pr__nfet_01v8 ad=2 pd=4 as=1 ps=3 w=5 l=0.15
X2 B G S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=4 w=5 l=0.15
X3 A B sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 A B 1e-15
.ends pair
"""


def test_fingers_of_one_device_merge_with_their_areas():
    text, before, after = merge_fingers.merge(NETLIST.splitlines(keepends=True))
    assert (before, after) == (3, 2)
    merged = [line for line in text if line.startswith("X0 ")][0]
    # X1 is drawn the other way round, so its drain area counts on the source side
    assert "w=10 l=0.15 nf=2 ad=2 as=4 pd=6 ps=8" in merged
    assert any(line.startswith("X2 B G S VSS") and "nf=1" in line for line in text)
    assert "X3 A B sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n" in text and "C0 A B 1e-15\n" in text


def test_a_garbled_line_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 A G S VSS sky130_fd_pr__nfet_01v8 w=five l=0.15\n"])


def test_a_missing_file_fails(tmp_path):
    assert merge_fingers.main(["merge_fingers", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
