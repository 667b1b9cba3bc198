"""Figures from the waveforms and sweeps that the block benches write."""

import os
import sys
from pathlib import Path

import numpy as np


# TABLES

def read_table(path):
    """An ngspice wrdata table with vector names; a complex vector gives a real and an imaginary column."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns under {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not numbers")
    return names, data


def read_columns(path):
    """The same table as {vector name: column}."""
    names, data = read_table(path)
    return {name: data[:, index] for index, name in enumerate(names)}


def complex_sweep(path):
    names, data = read_table(path)
    if len(names) != 3 or names[1] != names[2]:
        raise ValueError(f"{path}: expected one complex vector, found {names}")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def real_waveform(path):
    names, data = read_table(path)
    if len(names) != 2:
        raise ValueError(f"{path}: expected one real vector, found {names}")
    return data[:, 0], data[:, 1]


# LOOP GAIN

def phase_margin(freq, loop):
    """Unity-gain frequency and phase margin of a loop gain T (negative feedback, T positive at DC)."""
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must rise")
    gain_db = 20 * np.log10(np.abs(loop))
    above = gain_db > 0
    if not above[0]:
        raise ValueError("the loop gain is below 0 dB at the first frequency")
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise ValueError("the loop gain never falls through 0 dB")
    k = falls[0]
    share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    log_fu = np.log10(freq[k]) + share * (np.log10(freq[k + 1]) - np.log10(freq[k]))
    phase = np.unwrap(np.angle(loop))
    phase_u = phase[k] + share * (phase[k + 1] - phase[k])
    margin = 180.0 + np.degrees(phase_u)
    margin = (margin + 180.0) % 360.0 - 180.0
    return 10 ** log_fu, margin


# SETTLING

def settling_time(time, value, start, final_from, final_to, fraction=5e-4):
    """Time from start until the value stays within fraction of the step from its final value."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] < start < final_from < final_to <= time[-1]:
        raise ValueError("the start and the final window must lie inside the waveform, in order")
    window = (time >= final_from) & (time <= final_to)
    final = value[window].mean()
    initial = np.interp(start, time, value)
    step = final - initial
    if step == 0:
        raise ValueError("no step")
    tolerance = abs(step) * fraction
    outside = np.abs(value - final) > tolerance
    after = time > start
    late = np.nonzero(outside & after)[0]
    if late.size == 0:
        return 0.0, step
    k = late[-1]
    if k + 1 >= time.size:
        raise ValueError("the value has not settled by the end of the waveform")
    # interpolate the last exit from the band
    error_k, error_next = abs(value[k] - final), abs(value[k + 1] - final)
    share = (error_k - tolerance) / (error_k - error_next) if error_k != error_next else 0.0
    return time[k] + share * (time[k + 1] - time[k]) - start, step


# START-UP

def rise_time(time, value, final, level=0.95):
    """Last time the value rises through level x final; the value must end above it."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if final <= 0:
        raise ValueError("the final value must be positive")
    threshold = level * final
    if value[-1] < threshold:
        raise ValueError("the value ends below its threshold")
    below = np.nonzero(value < threshold)[0]
    if below.size == 0:
        return time[0]
    k = below[-1]
    share = (threshold - value[k]) / (value[k + 1] - value[k])
    return time[k] + share * (time[k + 1] - time[k])


# BENCH SCRIPTS

def loop_figures(folder):
    freq, loop = complex_sweep(folder / "loop.dat")
    fu, pm = phase_margin(freq, loop)
    freq, loop = complex_sweep(folder / "cmloop.dat")
    fuc, pmc = phase_margin(freq, loop)
    return {"ugf_mhz": fu / 1e6, "pm_deg": pm, "cm_ugf_mhz": fuc / 1e6, "cmfb_pm_deg": pmc}


def settle_figures(folder):
    time, value = real_waveform(folder / "settle.dat")
    start = float((folder / "settle.start").read_text())
    settled, step = settling_time(time, value, start, time[-1] - 20e-9, time[-1] - 5e-9)
    return {"step_v": step, "time_ns": settled * 1e9}


def startup_figures(folder):
    time, value = real_waveform(folder / "startup.dat")
    final = float((folder / "startup.final").read_text())
    return {"t95_us": rise_time(time, value, final) * 1e6}


FIGURES = {"loop": loop_figures, "settle": settle_figures, "startup": startup_figures}


def report(label, compute):
    """Print the figures that compute finds in the run folder, or fail with the reason."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = compute(folder)
    except (OSError, ValueError) as error:
        print(f"{label} failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    if len(argv) != 2 or argv[1] not in FIGURES:
        raise SystemExit(f"usage: python3 -m kokmod.measure {'|'.join(FIGURES)}")
    return report(f"measure {argv[1]}", FIGURES[argv[1]])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
