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
