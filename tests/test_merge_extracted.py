import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import merge_extracted as merging  # noqa: E402
from merge_extracted import NetlistError  # noqa: E402

NETLIST = """* cell, extracted
.subckt cell pad g vddq vss
X0 pad mid vss sky130_fd_pr__res_high_po_0p35 l=7.06
X1 mid pad vss sky130_fd_pr__res_high_po_0p35 l=7.06
X2 vddq g mid vddq sky130_fd_pr__pfet_01v8 ad=0.8 pd=6 as=0.4 ps=3 w=2.75 l=0.15
X3 mid g vddq vddq sky130_fd_pr__pfet_01v8 ad=0.4 pd=3 as=0.8 ps=6 w=2.75 l=0.15
X4 vddq g mid vddq sky130_fd_pr__pfet_01v8 ad=0.8 pd=6 as=0.4 ps=3 w=2.75 l=0.15 m=2
X5 vss vss vss sky130_fd_pr__res_high_po_0p35 l=7.06
X6 vddq g mid vddq sky130_fd_pr__pfet_01v8 ad=0.8 pd=6 as=0.4 ps=3 w=1 l=0.15
C0 pad vss 1.5e-14
C1 mid vss 2e-15
.ends cell
"""


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_parallel_units_in_either_orientation_merge():
    text, summary = merging.merge(NETLIST)
    lines = devices(text)
    assert summary == {"devices": 7, "merged": 3, "dropped": 1, "capacitors": 2}
    # both resistor orientations, and the flipped transistor with its drain and source sizes swapped
    assert "X0 mid pad vss sky130_fd_pr__res_high_po w=0.35 l=7.06 mult=2 m=2" in lines
    assert "X2 mid g vddq vddq sky130_fd_pr__pfet_01v8 ad=0.4 pd=3 as=0.8 ps=6 w=2.75 l=0.15 mult=4 m=4" in lines
    # a different width stays apart, with no multiplier
    assert "X6 mid g vddq vddq sky130_fd_pr__pfet_01v8 ad=0.4 pd=3 as=0.8 ps=6 w=1 l=0.15" in lines
    assert "C0 pad vss 1.5e-14" in text and "C1 mid vss 2e-15" in text
    assert text.splitlines()[-1] == ".ends cell"


def test_continuation_lines_join():
    text, summary = merging.merge(NETLIST.replace(" w=1 l=0.15\n", "\n+ w=1 l=0.15\n"))
    assert summary["merged"] == 3


@pytest.mark.parametrize("broken", [
    NETLIST.replace(".subckt cell pad g vddq vss\n", ""),
    NETLIST.replace(".ends cell\n", ""),
    NETLIST.replace("X1 mid pad vss", "X1 mid pad"),
    NETLIST.replace("C1 mid vss 2e-15", "C1 mid 2e-15"),
    NETLIST.replace("C1 mid vss 2e-15", "L1 mid vss 1n"),
    NETLIST.replace("sky130_fd_pr__res_high_po_0p35 l=7.06\nX1", "sky130_fd_pr__cap_mim_m3_1 l=7.06\nX1"),
    NETLIST + ".subckt other a\n.ends other\n",
])
def test_garbled_netlists_fail(broken):
    with pytest.raises(NetlistError):
        merging.merge(broken)


def test_missing_file_fails(tmp_path):
    assert merging.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
