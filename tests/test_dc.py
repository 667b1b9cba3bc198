import numpy as np
import pytest

from kokmod import dc


def square_selects(levels, times, high=1.8):
    """Unit selects that hold the given codes around each sample time."""
    time = np.sort(np.concatenate([times - 20e-9, times + 20e-9]))
    ups, downs = [], []
    for unit in range(4):
        up = np.array([high if code > unit else 0.0 for code in levels for _ in (0, 1)])
        down = np.array([high if -code > unit else 0.0 for code in levels for _ in (0, 1)])
        ups.append(up)
        downs.append(down)
    return time, ups, downs


def test_decode_known_codes():
    times = dc.sample_times(count=5)
    levels = [4, -4, 0, 3, -1]
    time, ups, downs = square_selects(levels, times)
    assert list(dc.decode_codes(time, ups, downs, times, 0.9)) == levels


def test_sample_times_follow_the_reset_and_phases():
    times = dc.sample_times(count=3)
    assert times[0] > dc.RESET_END
    assert np.allclose(np.diff(times), 50e-9)


def test_error_known_answer_and_sign():
    assert dc.error_pct([2] * 10, 0.5) == pytest.approx(0.0)
    assert dc.error_pct([3, 2], 0.6) == pytest.approx(2.5)
    assert dc.error_pct([-3, -2], -0.6) == pytest.approx(-2.5)


def test_error_of_no_codes_fails():
    with pytest.raises(ValueError):
        dc.error_pct([], 0.0)


def test_power_known_answer():
    time = np.linspace(0, 1e-6, 101)
    current = np.full_like(time, -1e-3)
    assert dc.average_power_mw(time, current, 1.8, 0, 1e-6) == pytest.approx(1.8)
    current[50:] = -3e-3
    assert dc.average_power_mw(time, current, 1.8, 0.5e-6, 1e-6) == pytest.approx(5.4, rel=0.02)


def test_power_outside_the_record_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        dc.average_power_mw(time, -np.ones(11), 1.8, 2e-6, 3e-6)


def test_unit_up_and_down_at_once_fails():
    times = dc.sample_times(count=2)
    time, ups, downs = square_selects([1, 1], times)
    downs[0] = ups[0]
    with pytest.raises(ValueError):
        dc.decode_codes(time, ups, downs, times, 0.9)


def test_missing_unit_fails():
    times = dc.sample_times(count=2)
    time, ups, downs = square_selects([1, 1], times)
    with pytest.raises(ValueError):
        dc.decode_codes(time, ups[:3], downs, times, 0.9)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "dc.dat"
    path.write_text("time i(vsup)\n0 1\n1e-9\n")
    with pytest.raises(ValueError):
        dc.read_table(path)


def test_deck_takes_the_code(tmp_path):
    deck = dc.write_deck(tmp_path, "header.spice", "cells.spice", 1).read_text()
    assert ".param trimcode=1" in deck
    assert ".param trimcode=3" not in deck
    assert deck.index(".include header.spice") < deck.index(".include cells.spice") < deck.index("xdut")


def test_signed_known_answer():
    assert dc.signed([0, 0, 1, 0]) == 4
    assert dc.signed([0, 0, 1, 1]) == -4
    assert dc.signed([1, 1, 1, 1]) == -1
    assert dc.signed([1, 0, 0, 0]) == 1


def register_table(codes, shift=0, swap=False):
    """Selects holding the codes in each phase, and code_a and code_b as the registers would drive them."""
    times = dc.sample_times(count=len(codes))
    time = np.arange(times[0] - 30e-9, times[-1] + 60e-9, 0.5e-9)
    table = {"time": time}
    phase_of = np.clip(np.searchsorted(times - 25e-9, time) - 1, 0, len(codes) - 1)
    for unit in range(4):
        table[f"v(xdut.up{unit + 1})"] = np.array([1.8 if codes[k] > unit else 0.0 for k in phase_of])
        table[f"v(xdut.dn{unit + 1})"] = np.array([1.8 if -codes[k] > unit else 0.0 for k in phase_of])
    code_a = np.zeros(len(time), dtype=int)
    code_b = np.zeros(len(time), dtype=int)
    phase = np.rint((times - 22.5e-9) / 50e-9).astype(int)
    for k in range(1, len(codes)):
        if phase[k] % 2 == 0:
            rise = times[k] - 22.5e-9 + dc.CLK_RISE
            later = time >= rise + 1e-9
            first, second = (codes[k], codes[k - 1 + shift]) if swap else (codes[k - 1 + shift], codes[k])
            code_a[later] = first
            code_b[later] = second
    for name, values in (("code_a", code_a), ("code_b", code_b)):
        for bit in range(4):
            table[f"v({name}{bit})"] = np.where((values & 15) >> bit & 1, 1.8, 0.0)
    return table


CODES = [0, 1, -2, 3, -4, 4, 2, -1, 0, -3, 1, 2]


def test_output_errors_none_when_the_registers_follow():
    assert dc.output_errors(register_table(CODES), dc.table_codes(register_table(CODES), dc.sample_times(count=len(CODES)), 0.9), 2, 0.9) == 0


def test_output_errors_catch_swapped_and_late_registers():
    for table in (register_table(CODES, swap=True), register_table(CODES, shift=-1)):
        codes = dc.table_codes(table, dc.sample_times(count=len(CODES)), 0.9)
        assert dc.output_errors(table, codes, 2, 0.9) > 0


def test_output_errors_need_the_pins():
    table = register_table(CODES)
    del table["v(code_b3)"]
    with pytest.raises(ValueError, match="code_b"):
        dc.output_errors(table, CODES, 2, 0.9)


def test_agree_known_answer_and_empty():
    assert dc.agree_pct([0.5, 0.75], 0.6) == pytest.approx(2.5)
    assert dc.agree_pct([0.5, 0.75], 0.65) == pytest.approx(2.5)
    with pytest.raises(ValueError):
        dc.agree_pct([], 0.6)
