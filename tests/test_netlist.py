from pathlib import Path

import pytest

from kokmod import netlist

CASES = Path(__file__).resolve().parent / "cases"

CELL = """.subckt inv A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.5 as=0.5 pd=3 ps=3
.ends"""

LIBRARY = """.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 VGND A X VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 VGND D Q VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends

.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
.ends
"""


def written():
    ports = netlist.rtl_ports((CASES / "netlist_ports.v").read_text(), "kokmod_logic")
    text = netlist.to_spice((CASES / "netlist_final.cdl").read_text(), ports, "kokmod_logic", LIBRARY)
    return ports, text.splitlines()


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


def test_ports_follow_the_rtl_least_bit_first():
    ports, _ = written()
    assert ports == [("clk", "input"), ("rst", "input"), ("d[0]", "input"), ("d[1]", "input"),
                     ("q[0]", "output"), ("q[1]", "output")]


def test_subcircuit_has_rtl_order_and_plain_nodes():
    _, lines = written()
    assert lines[0] == ".subckt kokmod_logic clk rst d0 d1 q0 q1 vdd vss"
    assert "X_2_ clk d0 outputs_rst_n vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1" in lines
    assert "X_3_ clk d1 outputs_rst_n vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1" in lines
    assert "XTAP_1 vss vdd sky130_fd_sc_hd__tapvpwrvgnd_1" in lines


def test_outputs_get_wire_loads_and_used_cells_only():
    _, lines = written()
    assert [line for line in lines if line.startswith("Cwire")] == ["Cwire_q0 q0 vss 5f", "Cwire_q1 q1 vss 5f"]
    cells = [line.split()[1] for line in lines if line.startswith(".subckt")][1:]
    assert cells == ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfrtp_1",
                     "sky130_fd_sc_hd__tapvpwrvgnd_1"]
    assert "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88" in lines


def test_pin_that_is_not_a_port_fails():
    ports, _ = written()
    cdl = (CASES / "netlist_final.cdl").read_text()
    with pytest.raises(ValueError, match="not the ports"):
        netlist.to_spice(cdl, ports[:-1], "kokmod_logic", LIBRARY)


def test_cell_missing_from_the_kit_fails():
    ports, _ = written()
    cdl = (CASES / "netlist_final.cdl").read_text().replace("inv_1", "inv_9")
    with pytest.raises(ValueError, match="inv_9"):
        netlist.to_spice(cdl, ports, "kokmod_logic", LIBRARY)


def test_nets_that_would_merge_fail():
    ports, _ = written()
    cdl = (CASES / "netlist_final.cdl").read_text().replace("net1 sky130_fd_sc_hd__buf_2", "d0 sky130_fd_sc_hd__buf_2")
    with pytest.raises(ValueError, match="share node d0"):
        netlist.to_spice(cdl, ports, "kokmod_logic", LIBRARY)


# ENCODER CONE

NOR = ".subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y\n.ends\n"
FLOP = ".subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n"
DIRECTIONS = {"sky130_fd_sc_hd__nor2_1": {"A": "I", "B": "I", "VGND": "I", "VNB": "I", "VPB": "I", "VPWR": "I", "Y": "O"},
              "sky130_fd_sc_hd__dfrtp_1": {"CLK": "I", "D": "I", "RESET_B": "I", "VGND": "I", "VNB": "I",
                                          "VPB": "I", "VPWR": "I", "Q": "O"}}


def logic_text(extra=""):
    lines = [".subckt kokmod_logic clk rst therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 up0 up1 up2 up3 dn0 dn1 dn2 dn3 vdd vss"]
    for bit in range(4):
        lines.append(f"Xup{bit} rst therm{bit + 4} vss vss vdd vdd up{bit} sky130_fd_sc_hd__nor2_1")
        lines.append(f"Xdn{bit} rst therm{bit} vss vss vdd vdd dn{bit} sky130_fd_sc_hd__nor2_1")
    lines.append("Xreg clk therm0 rst vss vss vdd vdd held sky130_fd_sc_hd__dfrtp_1")
    lines.append(extra)
    lines.append(".ends kokmod_logic")
    return "\n".join(lines)


def test_encoder_keeps_the_cone_of_the_selects():
    text = netlist.encoder(logic_text(), NOR + FLOP, DIRECTIONS)
    assert text.startswith(".subckt kokmod_encoder rst therm0")
    assert text.count("sky130_fd_sc_hd__nor2_1") == 8
    assert "dfrtp" not in text
    assert "Cwire_dn3 dn3 vss 5f" in text


def test_encoder_behind_a_register_fails():
    text = logic_text("Xmid clk therm0 rst vss vss vdd vdd mid sky130_fd_sc_hd__dfrtp_1")
    text = text.replace("Xdn0 rst therm0 ", "Xdn0 rst mid ")
    with pytest.raises(ValueError, match="register"):
        netlist.encoder(text, NOR + FLOP, DIRECTIONS)


def test_encoder_with_an_undriven_net_fails():
    text = logic_text().replace("Xup2 rst therm6 ", "Xup2 rst floating ")
    with pytest.raises(ValueError, match="floating"):
        netlist.encoder(text, NOR + FLOP, DIRECTIONS)


def test_pin_directions_from_the_kit_cdl():
    cdl = (".SUBCKT sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n"
           "*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O\n")
    assert netlist.pin_directions(cdl)["sky130_fd_sc_hd__inv_1"]["Y"] == "O"
    with pytest.raises(ValueError):
        netlist.pin_directions("no cells here")
