"""Whole modulator on transistors at one DC input: mean code, error and supply power."""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from kokmod import blocks, measure, model, trim

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 100e-9
RESET_END = 497.5e-9
SETTLING_CODES = 32
CODES = 256
UNITS = 4
CLK_RISE = 20e-9       # into p1, as the bench drives clk
REGISTER_READ = 10e-9  # after the clk rise
BITS = 4


def sample_times(first_phase=0, count=SETTLING_CODES + CODES):
    """Middle of each phase after reset: code k is the select applied in phase k."""
    start = np.ceil((RESET_END - 22.5e-9) / (PERIOD / 2))
    phases = start + first_phase + np.arange(count)
    return phases * PERIOD / 2 + 22.5e-9


def decode_codes(time, ups, downs, times, threshold):
    """Unit selects at the given times to codes from -4 to +4."""
    ups = np.atleast_2d(ups)
    downs = np.atleast_2d(downs)
    if ups.shape[0] != UNITS or downs.shape[0] != UNITS:
        raise ValueError("need four up and four down selects")
    if times[0] < time[0] or times[-1] > time[-1]:
        raise ValueError("sample times outside the simulated span")
    codes = np.zeros(len(times), dtype=int)
    for up, down in zip(ups, downs):
        up_at = np.interp(times, time, up) > threshold
        down_at = np.interp(times, time, down) > threshold
        if np.any(up_at & down_at):
            raise ValueError("a unit is selected up and down at once")
        codes += up_at.astype(int) - down_at.astype(int)
    return codes


def error_pct(codes, dcin):
    """Mean code against the input, in % of full scale (code 4 is full scale)."""
    codes = np.asarray(codes, dtype=float)
    if codes.size == 0:
        raise ValueError("no codes")
    return 100.0 * (codes.mean() / UNITS - dcin)


def signed(bits):
    """Two's complement value of bit levels, least significant first."""
    value = sum(int(bit) << index for index, bit in enumerate(bits))
    return value - (1 << len(bits)) if bits[-1] else value


def register_codes(table, rises, threshold):
    """code_a and code_b read at each clk rise plus REGISTER_READ."""
    found = {}
    for name in ("code_a", "code_b"):
        columns = [table.get(f"v({name}{bit})") for bit in range(BITS)]
        if any(column is None for column in columns):
            raise ValueError(f"the table lacks the bits of {name}")
        levels = np.array([np.interp(rises + REGISTER_READ, table["time"], column) > threshold for column in columns])
        found[name] = np.array([signed(levels[:, k]) for k in range(len(rises))])
    return found["code_a"], found["code_b"]


def output_errors(table, codes, first, threshold):
    """Clk rises at which code_b differs from the selects of its p1 phase or code_a from the p2 phase before.

    Code k of sample_times() is the select applied in phase k; only p1 phases from the first kept
    code on are judged, each with the p2 phase before it.
    """
    times = sample_times(count=len(codes))
    phase = np.rint((times - 22.5e-9) / (PERIOD / 2)).astype(int)
    judged = [k for k in range(max(first, 1), len(codes)) if phase[k] % 2 == 0]
    if not judged:
        raise ValueError("no clk rise to judge")
    rises = np.array([times[k] - 22.5e-9 + CLK_RISE for k in judged])
    code_a, code_b = register_codes(table, rises, threshold)
    wanted_b = np.array([codes[k] for k in judged])
    wanted_a = np.array([codes[k - 1] for k in judged])
    return int(np.count_nonzero(code_a != wanted_a) + np.count_nonzero(code_b != wanted_b))


def agree_pct(model_codes, transistor_mean):
    """Mean code of the model against the transistors', in % of full scale."""
    model_codes = np.asarray(model_codes, dtype=float)
    if model_codes.size == 0:
        raise ValueError("no model codes")
    return 100.0 * abs(model_codes.mean() - transistor_mean)


def average_power_mw(time, current, vdd, start, stop):
    """Mean supply power over [start, stop]; current is the supply source's, negative when sourcing."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ValueError("no supply samples in the window")
    t = time[inside]
    charge = np.trapezoid(current[inside], t)
    return -1e3 * vdd * charge / (t[-1] - t[0])


def read_table(path):
    return measure.read_columns(path)


def table_codes(table, times, threshold):
    """Codes of the dc bench's saved unit selects at the given times."""
    ups = [table[f"v(xdut.up{j})"] for j in range(1, UNITS + 1)]
    downs = [table[f"v(xdut.dn{j})"] for j in range(1, UNITS + 1)]
    return decode_codes(table["time"], ups, downs, times, threshold)


def outputs_cosim(binary=ROOT / "build" / "cosim" / "kokmod_outputs"):
    """The output registers' co-simulation subcircuit, naming the compiled RTL."""
    if not Path(binary).exists():
        raise FileNotFoundError(f"{binary} is missing; build it with make logic")
    text = (ROOT / "benches" / "kokmod_outputs_cosim.inc").read_text()
    if "COSIM_BINARY" not in text:
        raise ValueError("the co-simulation subcircuit no longer names COSIM_BINARY")
    return text.replace("COSIM_BINARY", str(binary))


def write_deck(folder, header, netlist, trimcode):
    body = trim.at_code((ROOT / "benches" / "dc.sp").read_text().split("\n", 1)[1], trimcode)
    deck = folder / "dc_run.sp"
    deck.write_text(
        "* kokmod dc run\n"
        f".include {header}\n"
        f".include {netlist}\n"
        f"{outputs_cosim()}\n"
        f".include {ROOT / 'spice' / 'kokmod.spice'}\n" + body
    )
    return deck


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    dcin = float(os.environ["SIGNOFF_DCIN"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    # The part runs at the code that the production trim selects for its process corner.
    code = trim.production_code(header, netlist, folder)
    print(f"trimcode = {code}")
    deck = write_deck(folder, header, netlist, trimcode=code)
    # ngspice writes its progress straight to the log, so a long run can be followed
    log_path = folder / "dc_run.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    log_text = log_path.read_text(errors="replace")
    if result.returncode != 0 or trim.RUN_FAILED.search(log_text) or not (folder / "dc.dat").exists():
        print(log_text[-3000:], file=sys.stderr)
        raise SystemExit("dc: ngspice failed")
    table = read_table(folder / "dc.dat")
    time = table["time"]
    times = sample_times()
    codes = table_codes(table, times, vdd / 2)
    kept = codes[SETTLING_CODES:]
    power = average_power_mw(time, table["i(vsup)"], vdd, times[SETTLING_CODES] - 22.5e-9, times[-1] + 22.5e-9)
    np.savetxt(folder / "codes.txt", codes, fmt="%d")
    print(f"mean_code = {kept.mean() / UNITS:.5f}")
    error = error_pct(kept, dcin)
    print(f"error_signed_pct = {error:.4f}")
    print(f"error_pct = {abs(error):.4f}")
    print(f"power_mw = {power:.4f}")
    print(f"output_errors = {output_errors(table, codes, SETTLING_CODES, vdd / 2)}")
    print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")

    # The model at this corner, its parameters from the same block runs as the sndr bench's.
    parameters, _ = blocks.parameters(header, netlist, folder, float(os.environ["SIGNOFF_TEMP"]),
                                      blocks.environment_seed(), code)
    modelled, _, _ = model.simulate(parameters, folder, "model_dc", samples=CODES, settle=SETTLING_CODES, dc=dcin)
    print(f"model_mean_code = {modelled.mean():.5f}")
    print(f"agree_pct = {agree_pct(modelled, kept.mean() / UNITS):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
