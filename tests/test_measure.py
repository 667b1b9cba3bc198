from pathlib import Path

import numpy as np
import pytest

from kokmod import measure

CASES = Path(__file__).parent / "cases"


def two_pole(freq, dc_gain, pole1, pole2):
    s = 1j * freq
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def exact_margin(dc_gain, pole1, pole2):
    fine = np.logspace(1, 10, 2_000_001)
    loop = two_pole(fine, dc_gain, pole1, pole2)
    k = np.argmin(np.abs(np.abs(loop) - 1))
    return fine[k], 180 + np.degrees(np.angle(loop[k]))


# LOOP GAIN

@pytest.mark.parametrize("pole2", [30e6, 100e6, 1e9])
def test_phase_margin_of_a_two_pole_loop(pole2):
    freq = np.logspace(1, 10, 181)                 # 20 points a decade, as the benches sweep
    fu, pm = measure.phase_margin(freq, two_pole(freq, 1000.0, 30e3, pole2))
    fu_exact, pm_exact = exact_margin(1000.0, 30e3, pole2)
    assert fu == pytest.approx(fu_exact, rel=0.02)
    assert pm == pytest.approx(pm_exact, abs=0.5)


def test_phase_margin_known_answer():
    # equal second pole and crossover: 45 degrees at about 30 MHz
    freq = np.logspace(1, 10, 181)
    fu, pm = measure.phase_margin(freq, two_pole(freq, 1000.0, 30e3, 30e6))
    assert 40 < pm < 55
    assert 15e6 < fu < 30e6


def test_phase_margin_takes_the_first_crossing():
    def loop(f):
        return two_pole(f, 100.0, 1e4, 1e12) * (1 + 1j * f / 3e6) ** 2 / (1 + 1j * f / 1e8) ** 2

    fine = np.logspace(3, 9, 600001)
    above = np.abs(loop(fine)) > 1
    edges = fine[1:][above[:-1] != above[1:]]
    assert len(edges) == 2                       # falls, then rises again
    freq = np.logspace(3, 9, 121)
    fu, _ = measure.phase_margin(freq, loop(freq))
    assert fu == pytest.approx(edges[0], rel=0.02)


def test_phase_margin_inverted_loop_is_negative():
    freq = np.logspace(1, 10, 181)
    _, pm = measure.phase_margin(freq, -two_pole(freq, 1000.0, 30e3, 1e9))
    assert pm == pytest.approx(-180 + exact_margin(1000.0, 30e3, 1e9)[1], abs=0.5)


@pytest.mark.parametrize("case", ["below_at_start", "never_falls", "falling_frequency"])
def test_phase_margin_bad_sweeps_fail(case):
    freq = np.logspace(1, 10, 181)
    loop = two_pole(freq, 1000.0, 30e3, 1e9)
    if case == "below_at_start":
        loop = loop / 1e4
    elif case == "never_falls":
        loop = np.full_like(loop, 10.0)
    else:
        freq = freq[::-1]
    with pytest.raises(ValueError):
        measure.phase_margin(freq, loop)


# SETTLING

def step_response(tau, height, start=100e-9, stop=400e-9):
    time = np.linspace(0, stop, 40001)
    value = np.where(time > start, height * (1 - np.exp(-(time - start) / tau)), 0.0)
    return time, value


@pytest.mark.parametrize("height", [0.5, -0.5])
def test_settling_time_of_one_pole(height):
    time, value = step_response(2e-9, height)
    settled, step = measure.settling_time(time, value, 100e-9, 380e-9, 395e-9)
    assert settled == pytest.approx(2e-9 * np.log(2000), rel=0.01)
    assert step == pytest.approx(height, rel=1e-3)


@pytest.mark.parametrize("order", ["early_then_late", "late_only"])
def test_settling_time_takes_the_last_exit(order):
    time, value = step_response(2e-9, 0.5)
    glitch = (time > 150e-9) & (time < 152e-9)
    value = value + np.where(glitch, 0.01, 0.0)
    if order == "early_then_late":
        value = value + np.where((time > 120e-9) & (time < 121e-9), 0.02, 0.0)
    settled, _ = measure.settling_time(time, value, 100e-9, 380e-9, 395e-9)
    assert settled == pytest.approx(52e-9, abs=0.1e-9)


def test_settling_time_unsettled_or_misplaced_fails():
    time, value = step_response(2e-9, 0.5)
    with pytest.raises(ValueError):
        measure.settling_time(time, value, 390e-9, 380e-9, 395e-9)
    time, value = step_response(200e-9, 0.5)
    value[-1] += 0.1
    with pytest.raises(ValueError):
        measure.settling_time(time, value, 100e-9, 380e-9, 400e-9)


# START-UP

def test_rise_time_of_one_pole():
    time = np.linspace(0, 30e-6, 3001)
    value = 10e-6 * (1 - np.exp(-time / 2e-6))
    assert measure.rise_time(time, value, 10e-6) == pytest.approx(2e-6 * np.log(20), rel=0.01)


@pytest.mark.parametrize("order", ["dip_late", "dip_early"])
def test_rise_time_takes_the_last_crossing(order):
    time = np.linspace(0, 30e-6, 3001)
    value = 10e-6 * (1 - np.exp(-time / 0.5e-6))
    dip = (5e-6, 6e-6) if order == "dip_early" else (12e-6, 13e-6)
    value[(time > dip[0]) & (time < dip[1])] = 5e-6
    assert measure.rise_time(time, value, 10e-6) == pytest.approx(dip[1], abs=0.02e-6)


def test_rise_time_dead_bias_fails():
    time = np.linspace(0, 30e-6, 3001)
    leakage = 1e-9 * time / 30e-6
    with pytest.raises(ValueError):
        measure.rise_time(time, leakage, 10e-6)
    with pytest.raises(ValueError):
        measure.rise_time(time, leakage, 0.0)


# FILES

def test_garbled_table_fails():
    with pytest.raises(ValueError):
        measure.read_table(CASES / "loop_garbled.dat")


def test_short_table_fails(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text(" frequency t t\n")
    with pytest.raises(ValueError):
        measure.complex_sweep(path)


def test_bench_script_fails_without_its_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "loop"]) == 1
    assert measure.main(["measure", "startup"]) == 1


def test_bench_script_reads_a_written_loop(tmp_path, monkeypatch, capsys):
    freq = np.logspace(1, 10, 181)
    loop = two_pole(freq, 1000.0, 30e3, 1e9)
    table = np.column_stack([freq, loop.real, loop.imag])
    for name in ("loop.dat", "cmloop.dat"):
        np.savetxt(tmp_path / name, table, header="frequency t t", comments=" ")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "loop"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_deg"]) == pytest.approx(exact_margin(1000.0, 30e3, 1e9)[1], abs=0.5)
