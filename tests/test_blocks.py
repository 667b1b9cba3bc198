import math

import numpy as np
import pytest

from kokmod import blocks, sndr


def search_rows(thresholds, periods=20, span=0.5, rounds=5, network=0):
    """Rows of the comparator bench's search for ideal comparators at the given thresholds."""
    rows = []
    levels = np.linspace(-span, span, periods)
    for number, level in enumerate(thresholds, start=1):
        for ramp_level in levels:
            rows.append((0, network, number, ramp_level, int(ramp_level > level), 0.0))
        low, high = level - 0.1, level + 0.1
        for round_ in range(1, rounds + 1):
            middle = 0.5 * (low + high)
            decision = int(middle > level)
            rows.append((round_, network, number, middle, decision, 0.0))
            low, high = (low, middle) if decision else (middle, high)
    return np.array(rows)


def both_networks(thresholds_a, thresholds_b, **options):
    return np.vstack([search_rows(thresholds_a, network=0, **options), search_rows(thresholds_b, network=1, **options)])


LADDER = [(i - 4.5) * 0.083 for i in range(1, 9)]


def test_thresholds_known_answer():
    shifted = [level + 0.01 for level in LADDER]
    found = blocks.thresholds(both_networks(LADDER, shifted))
    assert np.allclose(found["a"], LADDER, atol=0.2 / 32)
    assert np.allclose(found["b"], shifted, atol=0.2 / 32)
    assert found["b"][0] - found["a"][0] == pytest.approx(0.01, abs=0.2 / 16)


def test_unbracketed_threshold_fails():
    rows = both_networks(LADDER, LADDER)
    rows = rows[~((rows[:, 0] > 0) & (rows[:, 1] == 0) & (rows[:, 2] == 3) & (rows[:, 4] == 0))]
    with pytest.raises(ValueError, match="threshold 3 of network A"):
        blocks.thresholds(rows)


def test_thresholds_out_of_order_are_kept_and_counted():
    swapped = LADDER[:2] + [LADDER[3], LADDER[2]] + LADDER[4:]
    found = blocks.thresholds(both_networks(swapped, LADDER))
    assert found["a"][2] > found["a"][3]
    assert blocks.crossed(found) == 1
    assert blocks.crossed({"a": LADDER, "b": LADDER}) == 0


def test_non_monotonic_bisection_fails():
    own = np.array([(1, 0, 1, 0.0, 1, 0.0), (2, 0, 1, 0.05, 0, 0.0)])
    with pytest.raises(ValueError, match="not monotonic"):
        blocks.bisected(own)


def test_cut_and_edits_fail_on_a_changed_bench():
    with pytest.raises(ValueError):
        blocks.cut("a\n* ONE\nb\n* TWO\nc", "* ONE", "* THREE")
    assert blocks.cut("a\n* ONE\nb\n* TWO\nc", "* ONE", "* TWO") == "a\n* TWO\nc"
    with pytest.raises(ValueError, match="no longer sets"):
        blocks.search_body("nothing here")


def capacitors():
    unit = 13e-15
    c = {"cf1": 140 * unit, "cs1_a": 15.5 * unit, "cs1_b": 15.5 * unit, "cg": 1.5 * unit,
         "cf2": 25 * unit, "cs2_a": 37 * unit, "cs2_b": 37 * unit}
    for k in range(1, 5):
        c[f"cu1_{k}"] = 6 * unit
        c[f"cu2_{k}"] = 4 * unit
        for network in "ab":
            for side in "pn":
                c[f"cb_{network}{side}{k}"] = 4 * unit
    for network in "ab":
        for side in "pn":
            c[f"cv_{network}{side}"] = 42 * unit
    return c


def parameters(offset_mv=0.0, gain_db=70.0):
    ota1 = {"gain_db": gain_db, "offset_mv": offset_mv, "onoise_v": 100e-6, "unity_hz": 100e6}
    ota2 = {"gain_db": gain_db, "offset_mv": 0.0, "unity_hz": 100e6}
    levels = {"a": LADDER, "b": LADDER}
    return blocks.model_parameters(capacitors(), ota1, ota2, levels, 27.0, 3)


def test_coefficients_known_answer():
    p, _ = parameters()
    assert p["a1_a"] == pytest.approx(2 * 15.5 / 140)
    assert p["g"] == pytest.approx(1.5 / 140)
    assert p["c1_b"] == pytest.approx(37 / 25)
    assert 4 * p["b1_1"] == pytest.approx(2.5 * 6 / 140)
    assert p["kd_a_2"] == pytest.approx(0.5 * 4 / 42)
    assert p["th_b_8"] == pytest.approx(LADDER[7])


def test_offset_sign_and_scale():
    # +1 mV at OTA1 lowers the mean code by about 0.325 % FS on the transistors
    up, _ = parameters(offset_mv=1.0)
    down, _ = parameters(offset_mv=-1.0)
    assert up["offset1"] == pytest.approx(-down["offset1"])
    assert -0.0040 < up["offset1"] < -0.0025


def test_finite_gain_leaks():
    low, _ = parameters(gain_db=60.0)
    high, _ = parameters(gain_db=80.0)
    assert low["p1"] < high["p1"] < 1.0
    assert 1 - low["p1"] == pytest.approx(10 * (1 - high["p1"]), rel=1e-6)


def test_noise_estimate_known_answer():
    # the input branch alone gives 4kT/C of its 31 units; the DAC units add about 1.5 times that
    p, estimates = parameters()
    input_c = 31 * 13e-15
    kt = blocks.BOLTZMANN * 300.15
    assert estimates["noise_ktc_uv"] == pytest.approx(1e6 * math.sqrt(4 * kt / input_c * (1 + 192 / 124 + 12 / 124)))
    assert p["noise1"] > estimates["noise_ktc_uv"] * 1e-6 / 0.8


def test_dc_error_known_answer_and_sign():
    assert sndr.dc_error_pct(0.61, 0.6) == pytest.approx(1.0)
    assert sndr.dc_error_pct(-0.61, -0.6) == pytest.approx(-1.0)


def test_noise_run_goes_first_and_the_ac_plots_follow():
    body = (blocks.ROOT / "benches" / "ota1.sp").read_text().split("\n", 1)[1]
    edited = blocks.ota_body(body, 5, noise=True)
    assert edited.index("noise v(outp,outn)") < edited.index("\nop\n")
    assert "ac1" not in edited and "ac2.tv" in edited
    assert ".param trimcode=5" in edited and "dc vdiff" not in edited
    plain = blocks.ota_body(body, 3, noise=False)
    assert "noise v(" not in plain and "ac1.tv" in plain
    with pytest.raises(ValueError, match="operating point"):
        blocks.ota_body(body.replace("* OPERATING POINT\nop\n", "op\n"), 3, noise=True)
