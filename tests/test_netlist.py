import pytest

from kokmod import netlist

CELL = """.subckt inv A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.5 as=0.5 pd=3 ps=3
.ends"""


def test_width_is_read_in_micrometres():
    assert netlist.width_um("650000u") == pytest.approx(0.65)
    assert netlist.width_um("1e+06u") == pytest.approx(1.0)
    assert netlist.width_um("2") == pytest.approx(2.0)


def test_garbled_width_fails():
    with pytest.raises(ValueError):
        netlist.width_um("wide")


def test_junctions_added_where_missing_only():
    lines = netlist.with_junctions(CELL).splitlines()
    assert lines[1].endswith("ad=0.1885 as=0.1885 pd=1.88 ps=1.88")
    assert lines[2].count("ad=") == 1 and lines[2].endswith("ps=3")
    assert lines[0] == CELL.splitlines()[0]
