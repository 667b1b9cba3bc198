import pytest

from kokmod import caps

NETLIST = """* two cells
.subckt kokmod_int1 a b vss
xcfp xn v1p sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=4 mult=4 $ feedback
xcsap rap lap sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xcsap2 lap rap sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xcsaph rap hap sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xcsaph2 hap lap sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.3 as=0.3 pd=2.6 ps=2.6
.ends
.subckt other x y
xc x y sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends
"""

RATIO = {"cs1_cf1_ap": caps.RATIOS["cs1_cf1_ap"]}

PRINTOUT = """@c.xc0.xcfp.c1[capacitance] = 4.000000e-13
@c.xc0.xcsap.c1[capacitance] = 6.000000e-14
@c.xc0.xcsap2.c1[capacitance] = 4.000000e-14
@c.xc0.xcsaph.c1[capacitance] = 1.000000e-13
@c.xc0.xcsaph2.c1[capacitance] = 3.000000e-13
"""


def cells():
    found = caps.subcircuits(NETLIST)
    return {"kokmod_int1": (found["kokmod_int1"][0], caps.mim_instances(found["kokmod_int1"][1]))}


def test_only_capacitors_are_taken_and_ports_kept():
    found = cells()
    assert found["kokmod_int1"][0] == ["a", "b", "vss"]
    assert [name for name, _, _ in found["kokmod_int1"][1]] == ["xcfp", "xcsap", "xcsap2", "xcsaph", "xcsaph2"]


def test_parallel_units_add_whatever_their_orientation():
    values = caps.parse_values(PRINTOUT, cells())
    assert caps.figures(cells(), values, RATIO, {})["cs1_cf1_ap"] == pytest.approx((100 + 75) / 400)


def test_series_pair_adds_its_series_value():
    printout = PRINTOUT.replace("3.000000e-13", "1.000000e-13")
    values = caps.parse_values(printout, cells())
    assert caps.figures(cells(), values, RATIO, {})["cs1_cf1_ap"] == pytest.approx((100 + 50) / 400)


def test_ratio_is_not_inverted():
    printout = PRINTOUT.replace("4.000000e-13", "1.000000e-13")
    values = caps.parse_values(printout, cells())
    assert caps.figures(cells(), values, RATIO, {})["cs1_cf1_ap"] == pytest.approx(1.75)


def test_dac_spread_is_against_the_mean():
    units = [(f"d{half}r{unit}", f"d{half}l{unit}") for half in "ab" for unit in range(1, 5)]
    instances = [(f"x{index}", *nets) for index, nets in enumerate(units)]
    values = {f"x{index}": 1.0 for index in range(8)}
    values["x2"], values["x5"] = 1.02, 0.98
    found = {"kokmod_int2": (["a"], instances)}
    result = caps.figures(found, {"kokmod_int2": values}, ratios={})
    assert result["cu2_a3_pct"] == pytest.approx(2.0)
    assert result["cu2_b2_pct"] == pytest.approx(-2.0)
    assert result["cu2_a1_pct"] == pytest.approx(0.0)


def test_missing_value_fails():
    with pytest.raises(ValueError):
        caps.parse_values(PRINTOUT.splitlines()[0], cells())


def test_missing_group_fails():
    found = cells()
    found["kokmod_int1"] = (found["kokmod_int1"][0], found["kokmod_int1"][1][:1])
    values = caps.parse_values(PRINTOUT, cells())
    with pytest.raises(ValueError):
        caps.figures(found, values, RATIO, {})


def test_deck_probes_every_capacitor():
    text = caps.deck("h.spice", "n.spice", cells())
    assert "xc0 0 0 0 kokmod_int1" in text
    assert text.count("print @c.xc0.") == 5
