import numpy as np
import pytest

from kokmod import captable

SPECIFIED = {"a1": 0.2320, "b1": 0.1123, "g": 0.01042, "c1": 1.5, "b2": 0.4271, "c2": 2.2, "b3": 0.5603}


def test_specified_set_gives_specified_ntf():
    zeros, poles = captable.ntf(SPECIFIED)
    assert captable.root_error(zeros, captable.NTF_ZEROS) < 1e-3
    assert captable.root_error(poles, captable.NTF_POLES) < 1e-3


def test_as_built_set_within_0p01_of_the_ntf():
    zeros, poles = captable.ntf(captable.coefficients())
    assert captable.root_error(zeros, captable.NTF_ZEROS) < 0.01
    assert captable.root_error(poles, captable.NTF_POLES) < 0.01


@pytest.mark.parametrize("corner", ["nominal", "high", "low"])
def test_dc_gain_at_each_capacitor_corner(corner):
    assert captable.dc_gain(captable.coefficients(corner=corner)) == pytest.approx(1.0, abs=1e-3)


def test_dc_gain_known_answer():
    assert captable.dc_gain(SPECIFIED) == pytest.approx(1.0, abs=2e-3)
    doubled = dict(SPECIFIED, a1=2 * SPECIFIED["a1"])
    assert captable.dc_gain(doubled) == pytest.approx(2.0, abs=4e-3)


def test_swapped_dac_sign_moves_the_poles():
    flipped = dict(captable.coefficients(), b3=-captable.coefficients()["b3"])
    _, poles = captable.ntf(flipped)
    assert captable.root_error(poles, captable.NTF_POLES) > 0.05


def test_unit_cell_follows_the_mim_corners():
    assert captable.unit_farads("high") > captable.unit_farads("nominal") > captable.unit_farads("low")
    assert captable.unit_farads("nominal") == pytest.approx(13.0e-15, rel=0.01)


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        captable.unit_farads("typical")


def test_root_error_picks_the_worst_in_both_orders():
    assert captable.root_error([0.0, 1.0], [0.1, 1.3]) == pytest.approx(0.3)
    assert captable.root_error([1.0, 0.0], [1.3, 0.1]) == pytest.approx(0.3)
    assert np.isclose(captable.root_error([1j], [1j]), 0.0)


def test_quantizer_gain_known_answer():
    counts = dict(captable.COUNTS, cv=30, cb3=5)
    unit = captable.unit_farads()
    # 30 units against 30 + 20 units and a parasitic of 10 units: 30 / 60
    assert captable.bus_gain(counts, parasitic=10 * unit) == pytest.approx(0.5)
    assert captable.bus_gain(counts, parasitic=0.0) == pytest.approx(0.6)
    assert captable.quantizer_gain(counts, parasitic=10 * unit, scale=0.8) == pytest.approx(0.4)


def test_quantizer_gain_follows_the_mim_corner_against_a_fixed_parasitic():
    high, nominal, low = (captable.quantizer_gain(corner=corner) for corner in ("high", "nominal", "low"))
    assert high > nominal > low


def test_measured_parasitic_sets_c2_and_b3():
    # c2 is FS Cv / (Ctot Vq), so doubling the parasitic lowers both c2 and b3 by the same ratio
    base = captable.coefficients()
    heavy = captable.coefficients(parasitic=2 * captable.SUM_PARASITIC_F)
    ratio = heavy["c2"] / base["c2"]
    assert ratio < 1
    assert heavy["b3"] / base["b3"] == pytest.approx(ratio)
    # c2 is the quantizer gain times full scale over the ladder's Vq
    assert base["c2"] == pytest.approx(0.8 * captable.quantizer_gain() / (4 * captable.LADDER_STEP_V), rel=1e-9)
