import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "kokmod_logic.sv"
MODEL = ROOT / "model" / "kokmod_model.sv"
BENCH = ROOT / "tests" / "logic" / "kokmod_logic_bench.sv"
RESET_BENCH = ROOT / "tests" / "logic" / "kokmod_logic_reset.sv"
FOLDER = ROOT / "build" / "logic_bench"
DELTAS = (10, 20, 40)   # ns from p1 rising to clk rising, both ends of the window and its middle
SAMPLES = 4000


def figure(text, name):
    """The single line `name = N` of a bench's output, N a whole number."""
    lines = [line.strip() for line in text.splitlines() if line.split("=")[0].strip() == name]
    if len(lines) != 1:
        raise ValueError(f"{name}: {len(lines)} lines in the bench output, one expected")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise ValueError(f"{name}: cannot read the line '{lines[0]}'")
    return int(match.group(1))


def run(command, log):
    """Run one tool, keep its output in log, and fail on a non-zero exit."""
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise RuntimeError(f"{Path(command[0]).name} exited {result.returncode}, see {log}\n{text[-2000:]}")
    return result.stdout


def build_bench(rtl, folder):
    objects = folder / "obj_bench"
    run(["verilator", "--binary", "--timing", "--sched-zero-delay", "-O2", "--build-jobs", "1",
         "--timescale", "1ns/100ps", "--top-module", "kokmod_logic_bench", "-Mdir", objects,
         "-o", "kokmod_logic_bench", BENCH, MODEL, rtl], folder / "verilator.log")
    return objects / "kokmod_logic_bench"


def bench_figures(rtl=RTL, folder=FOLDER, deltas=DELTAS):
    """Failed and run checks of the Verilator bench, summed over the clk positions."""
    folder.mkdir(parents=True, exist_ok=True)
    binary = build_bench(Path(rtl).resolve(), folder)
    failures = checks = 0
    for delta in deltas:
        text = run([binary, f"+delta={delta}", f"+samples={SAMPLES}"], folder / f"bench_delta{delta}.log")
        ran = figure(text, "checks")
        if ran == 0:
            raise RuntimeError(f"the bench ran no check at delta = {delta} ns")
        checks += ran
        failures += figure(text, "failures")
    return failures, checks


def reset_figures(rtl=RTL, folder=FOLDER, bench=RESET_BENCH):
    """Unknown output bits counted by the Icarus reset test."""
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / f"{Path(bench).stem}.vvp"
    run(["iverilog", "-g2012", "-o", compiled, Path(bench).resolve(), Path(rtl).resolve()], folder / "iverilog.log")
    text = run(["vvp", "-n", compiled], folder / f"{Path(bench).stem}.log")
    if figure(text, "reset_samples") == 0:
        raise RuntimeError("the reset test took no sample")
    return figure(text, "reset_unknowns")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Verilator bench and Icarus reset test of kokmod_logic")
    parser.add_argument("--rtl", type=Path, default=RTL, help="logic source (default rtl/kokmod_logic.sv)")
    args = parser.parse_args(argv)
    try:
        failures, _ = bench_figures(args.rtl)
        unknowns = reset_figures(args.rtl)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
