import subprocess
import sys

import pytest

from kokmod import logic

FAULT = logic.ROOT / "tests" / "faults" / "logic_held_edge.patch"


# PARSER

def test_figure_reads_its_line():
    assert logic.figure("delta = 20.0\nchecks = 11994\nfailures = 3\n", "failures") == 3
    assert logic.figure("checks = 11994\nfailures = 3\n", "checks") == 11994


@pytest.mark.parametrize("text", [
    "checks = 12\nfailures = 1x\n",
    "checks = 12\nfailures = -1\n",
    "checks = 12\nfailures =\n",
    "checks = 12\nfailures: 0\n",
    "checks = 12\n",
    "failures = 0\nfailures = 0\n",
    "",
])
def test_garbled_or_missing_line_fails(text):
    with pytest.raises(ValueError):
        logic.figure(text, "failures")


# BENCHES ON THE RTL

def test_command_prints_both_figures_at_zero():
    result = subprocess.run([sys.executable, "-m", "kokmod.logic"], cwd=logic.ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "reset_unknowns = 0"]


def test_bench_runs_its_checks_on_the_rtl():
    failures, checks = logic.bench_figures()
    assert failures == 0
    # encoder and model at every sample, two registers at every clk rise, for each clk position
    assert checks > len(logic.DELTAS) * 2 * logic.SAMPLES


def test_missing_logic_source_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "kokmod.logic", "--rtl", str(tmp_path / "none.sv")],
                            cwd=logic.ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures" not in result.stdout


# PLANTED FAULT

def test_planted_fault_fails_the_bench(tmp_path):
    (tmp_path / "rtl").mkdir()
    original = logic.RTL.read_text()
    (tmp_path / "rtl" / "kokmod_logic.sv").write_text(original)
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(FAULT)], check=True)
    patched = tmp_path / "rtl" / "kokmod_logic.sv"
    assert patched.read_text() != original
    failures, checks = logic.bench_figures(patched, tmp_path / "build")
    assert checks > 0
    assert failures > logic.SAMPLES / 4


# RESET TEST OF THE RESET TEST

def test_reset_test_counts_unknowns_without_reset(tmp_path):
    text = logic.RESET_BENCH.read_text()
    assert text.count(".rst(rst)") == 1
    bench = tmp_path / "kokmod_logic_reset.sv"
    bench.write_text(text.replace(".rst(rst)", ".rst(1'b0)"))
    assert logic.reset_figures(folder=tmp_path, bench=bench) > 0
