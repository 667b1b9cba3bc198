import pytest

from kokmod import datasheet

SNDR = {"name": "sndr", "figure": "sndr.sndr_db", "min": 62, "unit": "dB"}
POWER = {"name": "power", "figure": "dc.power_mw", "max": 3.6, "unit": "mW"}
TRIM = {"name": "trim", "figure": "trim.error_pct", "min": -6, "max": 6, "unit": "%"}


def test_worst_known_answer_both_orders():
    assert datasheet.worst(SNDR, [65.0, 61.0]) == (61.0, -1.0)
    assert datasheet.worst(SNDR, [61.0, 65.0]) == (61.0, -1.0)
    assert datasheet.worst(POWER, [1.2, 1.5]) == (1.5, pytest.approx(2.1))
    assert datasheet.worst(POWER, [1.5, 1.2]) == (1.5, pytest.approx(2.1))
    assert datasheet.worst(TRIM, [-4.4, 3.9]) == (-4.4, pytest.approx(1.6))
    assert datasheet.worst(TRIM, [3.9, -4.4]) == (-4.4, pytest.approx(1.6))


def test_table_names_corner_worst_and_source(tmp_path):
    csv = tmp_path / "values.csv"
    csv.write_text("row,where,value,unit,netlist\n"
                   "sndr,tt_27C_1v80 sample 1,63.8,dB,schematic\n"
                   "sndr,tt_27C_1v80 sample 2,54.7,dB,schematic\n"
                   "sndr,ss_m40C_1v62 sample 1,64.0,dB,schematic\n"
                   "power,tt_27C_1v80 dcin=0.6,1.18,mW,schematic\n")
    text = datasheet.table([SNDR, POWER, TRIM], datasheet.read_values(csv), "a test run")
    sndr_line = next(line for line in text.splitlines() if line.startswith("| sndr "))
    assert "54.7 (worst of 2)" in sndr_line and "| 64 |" in sndr_line
    assert "-7.3 (missed)" in sndr_line and sndr_line.endswith("| model |")
    power_line = next(line for line in text.splitlines() if line.startswith("| power "))
    assert "+2.42" in power_line and "schematic" in power_line
    assert datasheet.source({"figure": "settle.time_ns"}, [("ss_m40C_1v62", 26.1, "layout")]) == "extracted"
    assert "no figure" in next(line for line in text.splitlines() if line.startswith("| trim "))
    assert "a test run" in text


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(OSError):
        datasheet.read_values(tmp_path / "none.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit,netlist\nsndr,tt_27C_1v80,sixty,dB,schematic\n")
    with pytest.raises(ValueError):
        datasheet.read_values(bad)
    header = tmp_path / "header.csv"
    header.write_text("row,value\nsndr,60\n")
    with pytest.raises(ValueError):
        datasheet.read_values(header)


def test_markers_are_needed():
    begin = datasheet.begin("signoff/x.toml")
    assert datasheet.replace_table(f"a\n{begin}\nold\n{datasheet.END}\nb", "new", "signoff/x.toml") == \
        f"a\n{begin}\nnew\n{datasheet.END}\nb"
    with pytest.raises(ValueError):
        datasheet.replace_table(f"a\n{begin}\nold\n{datasheet.END}\nb", "new", "signoff/y.toml")


def test_rows_of_the_configuration_include_the_locked_limits():
    names = [row["name"] for row in datasheet.rows_of("signoff/kokmod.toml")]
    assert "sndr" in names and "dc" in names and "model_dc" in names
