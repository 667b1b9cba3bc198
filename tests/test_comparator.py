import shutil
from pathlib import Path

import numpy as np
import pytest

from kokmod import comparator

CASES = Path(__file__).resolve().parent / "cases"

# Offsets at the comparator input written into the synthetic case, in mV
OFFSETS_A = [1, -2, 0, 3, -1, 2, 0, -4]
OFFSETS_B = [0, 1, -1, 0, 2, 0, 5, -2]


def case_folder(tmp_path, search="comparator_search.dat"):
    for name in ("comparator_setup.dat", "comparator_decision.dat", "comparator_current.dat"):
        shutil.copy(CASES / name, tmp_path / name)
    shutil.copy(CASES / search, tmp_path / "comparator_search.dat")
    return tmp_path


def test_known_offsets_gains_and_step():
    figures = comparator.figures(CASES)
    assert figures["gain_a"] == pytest.approx(0.5, rel=1e-3)
    assert figures["gain_b"] == pytest.approx(0.4, rel=1e-3)
    # offsets from each network's fitted step: the case's offsets less their own tilt
    index = np.arange(8) - 3.5
    for name, written in (("a", OFFSETS_A), ("b", OFFSETS_B)):
        expected = np.array(written) - np.dot(written, index) / 42 * index
        for i in range(8):
            assert figures[f"offset_{name}_mv_{i + 1}"] == pytest.approx(expected[i], abs=0.3)
    assert figures["offset_a_mv_8"] == pytest.approx(-3.04, abs=0.3)
    assert figures["offset_b_mv_7"] == pytest.approx(4.67, abs=0.3)
    assert figures["offset_max_mv"] == pytest.approx(4.67, abs=0.3)
    assert figures["resolution_mv"] < 0.3
    # network A tilts down by 11.5 / 42 mV a step, B up by 5.5 / 42
    assert figures["step_mv"] == pytest.approx(50 - 11.5 / 42, abs=0.03)


def test_threshold_gain_is_the_ladder_step_over_the_v2_step():
    figures = comparator.figures(CASES)
    assert figures["threshold_gain_a"] == pytest.approx(0.05 * 0.5 / (0.05 - 11.5e-3 / 42), rel=1e-3)
    assert figures["threshold_gain_b"] == pytest.approx(0.05 * 0.4 / (0.05 + 5.5e-3 / 42), rel=1e-3)


def test_fitted_step_known_answer_and_falling_thresholds():
    index = np.arange(8) - 3.5
    step, offsets = comparator.fitted_step(0.05 * index + 0.002)
    assert step == pytest.approx(0.05)
    assert offsets == pytest.approx(np.full(8, 0.002))
    with pytest.raises(ValueError):
        comparator.fitted_step(-0.05 * index)
    with pytest.raises(ValueError):
        comparator.fitted_step(0.05 * index[:7])


def test_decision_time_is_the_slowest_of_the_four_edges():
    assert comparator.figures(CASES)["decision_ns"] == pytest.approx(1.6, abs=0.1)


def test_average_current_skips_the_warm_up():
    assert comparator.figures(CASES)["quant_ua"] == pytest.approx(20.0, rel=1e-3)


def test_threshold_known_answer():
    levels = np.linspace(-0.1, 0.1, 21)
    coarse = np.column_stack([levels, levels > 0.023])
    fine = np.array([[0.02, 0], [0.03, 1], [0.025, 1], [0.0225, 0], [0.02375, 1]])
    level, half = comparator.threshold(coarse, fine)
    assert level == pytest.approx(0.023125)
    assert half == pytest.approx(0.000625)


def test_threshold_order_of_the_rows_does_not_matter():
    levels = np.linspace(-0.1, 0.1, 21)
    coarse = np.column_stack([levels, levels > -0.031])
    fine = np.array([[-0.035, 0], [-0.03, 1], [-0.0325, 0], [-0.03125, 0]])
    forward = comparator.threshold(coarse, fine)
    backward = comparator.threshold(coarse[::-1], fine[::-1])
    assert forward == pytest.approx(backward)
    assert forward[0] == pytest.approx(-0.030625)


def test_no_crossing_inside_the_span_fails():
    levels = np.linspace(-0.1, 0.1, 21)
    coarse = np.column_stack([levels, np.zeros(21)])
    fine = np.array([[0.09, 0], [0.1, 1]])
    with pytest.raises(ValueError, match="no crossing"):
        comparator.threshold(coarse, fine)
    coarse = np.column_stack([levels, levels > 0])
    with pytest.raises(ValueError, match="no crossing"):
        comparator.threshold(coarse, np.array([[0.01, 1], [0.02, 1]]))


def test_a_non_monotonic_decision_fails():
    levels = np.linspace(-0.1, 0.1, 21)
    decisions = (levels > 0).astype(float)
    decisions[3] = 1
    with pytest.raises(ValueError, match="not monotonic"):
        comparator.threshold(np.column_stack([levels, decisions]), np.array([[-0.01, 0], [0.01, 1]]))
    coarse = np.column_stack([levels, levels > 0])
    with pytest.raises(ValueError, match="not monotonic"):
        comparator.threshold(coarse, np.array([[-0.01, 0], [0.01, 1], [0.005, 0], [0.0, 1]]))


def test_ramp_and_bisection_must_agree():
    levels = np.linspace(-0.1, 0.1, 21)
    coarse = np.column_stack([levels, levels > 0.045])
    with pytest.raises(ValueError, match="disagree"):
        comparator.threshold(coarse, np.array([[0.01, 0], [0.012, 1]]))


def test_gain_needs_a_rising_bus():
    levels = np.linspace(-0.5, 0.5, 20)
    assert comparator.gain(levels, 0.55 * levels + 0.01) == pytest.approx(0.55)
    with pytest.raises(ValueError):
        comparator.gain(levels, -0.55 * levels)
    with pytest.raises(ValueError):
        comparator.gain(levels[:5], 0.55 * levels[:5])


def test_a_latch_that_never_crosses_fails():
    table = comparator.table(CASES / "comparator_decision.dat")
    table["v(t5)"] = np.zeros_like(table["v(t5)"])
    with pytest.raises(ValueError):
        comparator.decision_time(table)


def test_crossing_in_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert comparator.crossing(time, value, 0.5, "rise", -1) == pytest.approx(0.5)
    assert comparator.crossing(time, value, 0.5, "fall", -1) == pytest.approx(1.5)
    assert comparator.crossing(time, value, 0.5, "rise", 1.0) == pytest.approx(2.5)
    assert comparator.crossing(time, value, 0.5, "fall", 2.0) is None


def test_no_supply_current_fails():
    time = np.linspace(0, 1e-6, 11)
    assert comparator.average_current(time, -np.full(11, 3e-5)) == pytest.approx(3e-5)
    with pytest.raises(ValueError):
        comparator.average_current(time, np.full(11, 3e-5))


def test_garbled_search_fails(tmp_path):
    with pytest.raises(ValueError):
        comparator.figures(case_folder(tmp_path, "comparator_search_garbled.dat"))


def test_missing_file_fails(tmp_path):
    folder = case_folder(tmp_path)
    (folder / "comparator_decision.dat").unlink()
    with pytest.raises(OSError):
        comparator.figures(folder)


def test_main_exits_non_zero_on_a_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert comparator.main() == 1
    assert "= " not in capsys.readouterr().out


def test_slowest_edge_wins_in_either_order():
    table = comparator.table(CASES / "comparator_decision.dat")
    forward = comparator.decision_time(table, comparator.DECISION_EVENTS)
    backward = comparator.decision_time(table, comparator.DECISION_EVENTS[::-1])
    assert forward == backward == pytest.approx(1.6e-9, abs=0.1e-9)
    assert comparator.decision_time(table, comparator.DECISION_EVENTS[:2]) == pytest.approx(1.2e-9, abs=0.1e-9)


def test_a_search_cut_short_fails(tmp_path):
    with pytest.raises(ValueError, match="expected 40 and 6"):
        comparator.figures(case_folder(tmp_path, "comparator_search_short.dat"))
