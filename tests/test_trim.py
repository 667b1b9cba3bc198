from pathlib import Path

import pytest

from kokmod import trim

CASES = Path(__file__).parent / "cases"

# 15 uA at code 0, 9 % steps: 10 x itest is 150.0, 163.5, ... 274.2 uA
GEOMETRIC = {code: 15.0 * 1.09 ** code for code in trim.CODES}


def table(itest, tail):
    return {code: (itest[code], tail[code]) for code in trim.CODES}


# SELECTION

def test_nearest_code_known_answer():
    assert trim.nearest_code(GEOMETRIC) == 3


def test_nearest_code_uses_the_mirror_ratio():
    # 20 uA at code 5 is the target only through the 1/10 mirror; a 1/20 ratio would pick code 0
    itest = {code: 20.0 * 1.09 ** (code - 5) for code in trim.CODES}
    assert trim.nearest_code(itest) == 5


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_nearest_code_in_both_orders(order):
    values = [16.0, 17.4, 18.6, 19.7, 20.8, 22.4, 24.0, 26.2]
    if order == "falling":
        values.reverse()
    itest = dict(zip(trim.CODES, values))
    assert trim.nearest_code(itest) == (3 if order == "rising" else 4)


def test_nearest_code_tie_takes_the_lower_code():
    itest = dict(zip(trim.CODES, [16.0, 21.0, 22.0, 19.0, 24.0, 26.0, 28.0, 30.0]))   # 210 and 190 uA
    assert trim.nearest_code(itest) == 1


def test_nearest_code_missing_code_raises():
    partial = dict(GEOMETRIC)
    del partial[6]
    with pytest.raises(ValueError):
        trim.nearest_code(partial)


def test_error_pct_sign_and_scale():
    assert trim.error_pct(212.0) == pytest.approx(6.0)
    assert trim.error_pct(188.0) == pytest.approx(-6.0)
    assert trim.error_pct(200.0) == pytest.approx(0.0)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_steps_in_both_orders(order):
    tail = {code: 100.0 * 1.09 ** (code if order == "rising" else -code) for code in trim.CODES}
    steps = trim.steps_pct(tail)
    assert sorted(steps) == [1, 2, 3, 4, 5, 6, 7]
    expected = 9.0 if order == "rising" else 100.0 * (1 / 1.09 - 1)
    assert all(value == pytest.approx(expected) for value in steps.values())


def test_steps_unequal_known_answer():
    tail = {0: 150.0, 1: 165.0, 2: 178.2, 3: 194.25, 4: 213.675, 5: 232.89, 6: 253.85, 7: 276.69}
    steps = trim.steps_pct(tail)
    assert steps[1] == pytest.approx(10.0)
    assert steps[2] == pytest.approx(8.0)
    assert steps[4] == pytest.approx(10.0)


# NGSPICE OUTPUT

def test_parse_rows_from_log():
    rows = trim.parse_rows((CASES / "trim_sweep.log").read_text())
    assert list(rows) == [27.0]
    assert sorted(rows[27.0]) == list(trim.CODES)
    itest, tail = rows[27.0][3]
    assert itest == pytest.approx(19.4254)
    assert tail == pytest.approx(195.6)


def test_parse_rows_garbled_raises():
    with pytest.raises(ValueError):
        trim.parse_rows((CASES / "trim_sweep_garbled.log").read_text())


def test_parse_rows_repeated_raises():
    line = "trim_row temp=27.0 code=2 itest=1.78E-05 tail=0.000179\n"
    with pytest.raises(ValueError):
        trim.parse_rows(line + line)


def test_parse_rows_code_out_of_range_raises():
    with pytest.raises(ValueError):
        trim.parse_rows("trim_row temp=27.0 code=8 itest=1.78E-05 tail=0.000179\n")


def test_missing_code_fails_the_figures():
    sweep = trim.parse_rows((CASES / "trim_sweep_missing.log").read_text())
    drift = {-40.0: {3: (9.0, 180.0)}, 85.0: {3: (11.0, 220.0)}}
    with pytest.raises(ValueError):
        trim.figures(sweep, drift, 27.0)


def test_check_log_rejects_errors():
    with pytest.raises(RuntimeError):
        trim.check_log((CASES / "trim_drift_error.log").read_text())
    trim.check_log((CASES / "trim_sweep.log").read_text())


# FIGURES

def test_figures_known_answer():
    sweep = trim.parse_rows((CASES / "trim_sweep.log").read_text())
    drift = {-40.0: {3: (8.0, 170.0)}, 85.0: {3: (12.0, 236.0)}}
    result = trim.figures(sweep, drift, 27.0)
    assert result["code"] == 3
    assert result["error_pct"] == pytest.approx(-2.2)
    assert result["untrimmed_pct"] == pytest.approx(-2.2)
    assert result["step_pct_1"] == pytest.approx(100 * (164.6 / 151.0 - 1))
    assert result["drift_pct_m40"] == pytest.approx(-15.0)
    assert result["drift_pct_85"] == pytest.approx(18.0)


def test_figures_judge_the_tail_at_the_chosen_code():
    # The pin picks code 5, where the tail is 4 % high although 10 x itest is on target.
    itest = {code: 20.0 * 1.09 ** (code - 5) for code in trim.CODES}
    tail = {code: 208.0 * 1.09 ** (code - 5) for code in trim.CODES}
    drift = {-40.0: {5: (0.0, 176.0)}, 85.0: {5: (0.0, 230.0)}}
    result = trim.figures({27.0: table(itest, tail)}, drift, 27.0)
    assert result["code"] == 5
    assert result["error_pct"] == pytest.approx(4.0)
    assert result["untrimmed_pct"] == pytest.approx(100 * (208.0 / 1.09 ** 2 / 200.0 - 1))
    assert result["drift_pct_m40"] == pytest.approx(-12.0)


def test_figures_missing_drift_raises():
    sweep = trim.parse_rows((CASES / "trim_sweep.log").read_text())
    with pytest.raises(ValueError):
        trim.figures(sweep, {-40.0: {3: (8.0, 170.0)}}, 27.0)


def test_production_sweep_sets_its_temperature_after_every_reset():
    lines = trim.sweep_deck("header.spice", "cells.spice", 27, production=True).splitlines()
    resets = [k for k, line in enumerate(lines) if line == "reset"]
    assert len(resets) == len(trim.CODES)
    for k in resets:
        assert lines[k + 1] == f"option temp={trim.PRODUCTION_TEMP}"
    assert f"vtrim={{{trim.PRODUCTION_VDD}}}" in "\n".join(lines)


# BENCHES AT A CODE

def test_bench_takes_the_code():
    bench = "x\n.param trimcode=3\nvt0 t0 0 {trimcode}\n"
    assert trim.at_code(bench, 6) == "x\n.param trimcode=6\nvt0 t0 0 {trimcode}\n"


def test_bench_without_its_code_line_fails():
    with pytest.raises(ValueError):
        trim.at_code("x\n.param trimcode = 3\n", 6)


def test_run_failure_lines():
    assert trim.RUN_FAILED.search("doAnalyses: TRAN:  Timestep too small; time = 1e-7")
    assert trim.RUN_FAILED.search("Error: no such vector v(x)")
    assert not trim.RUN_FAILED.search("Warning: Dynamic gmin stepping failed\nNote: Transient op started")
