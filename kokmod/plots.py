"""Plots of the datasheet and the README, each from the run folders of one sign-off run."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from kokmod import dc, model, spectrum  # noqa: E402

CORNERS = ("tt_27C_1v80", "ss_m40C_1v62", "ff_85C_1v98")
DC_INPUTS = (-0.6, 0.0, 0.6)
LEVELS_DBFS = (-60, -50, -40, -30, -20, -15, -10, -6, -4, -3, -2, -1)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def printed(path):
    """The figures that a bench command printed into its log."""
    text = Path(path).read_text()
    values = {name: float(value) for name, value in FIGURE.findall(text)}
    if not values:
        raise ValueError(f"{path}: no figures")
    return values


def plot_dc_run(folder, dcin, title, output):
    table = dc.read_table(Path(folder) / "dc.dat")
    time = table["time"]
    times = dc.sample_times()
    codes = dc.table_codes(table, times, 0.9)
    v1 = table["v(xdut.v1p)"] - table["v(xdut.v1n)"]
    v2 = table["v(xdut.v2p)"] - table["v(xdut.v2n)"]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True, dpi=100)
    # the outputs at the middle of each phase, where the codes are read too
    top.plot(times * 1e6, np.interp(times, time, v1), lw=0.7, label="v1")
    top.plot(times * 1e6, np.interp(times, time, v2), lw=0.7, label="v2")
    top.set_ylabel("mid-phase, differential (V)")
    top.legend(loc="upper right", fontsize=8)
    top.set_title(title, fontsize=9)
    bottom.step(times * 1e6, codes / dc.UNITS, where="mid", lw=0.8, label="code / 4")
    kept = codes[dc.SETTLING_CODES:]
    bottom.axhline(dcin, color="k", lw=0.6, ls="--", label=f"input {dcin:+.1f} FS")
    bottom.axvline(times[dc.SETTLING_CODES] * 1e6, color="grey", lw=0.6, ls=":")
    bottom.set_ylabel("output (FS)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="lower right", fontsize=8, title=f"mean of 256: {kept.mean() / dc.UNITS:+.4f}",
                  title_fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    return codes


def model_parameters(folder):
    """The parameter file that the sndr bench wrote for the model."""
    values = {}
    for line in (Path(folder) / "tone.params").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    return values


def plot_spectrum(folder, title, output):
    d, _, _ = model.read_output(Path(folder) / "tone.txt", model.SAMPLES)
    power = spectrum.power_spectrum(d)
    freq = np.arange(power.size) * spectrum.FS_HZ / d.size
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axes.semilogx(freq[1:] / 1e3, 10 * np.log10(power[1:] + 1e-20), lw=0.5)
    axes.axvline(spectrum.BAND_HZ / 1e3, color="grey", lw=0.6, ls=":")
    axes.set_xlim(freq[1] / 1e3, spectrum.FS_HZ / 2e3)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(title, fontsize=9)
    sndr = spectrum.sndr_db(d, model.CYCLES)
    axes.text(0.02, 0.05, f"SNDR {sndr:.1f} dB, SFDR {spectrum.sfdr_db(d, model.CYCLES):.1f} dB in 625 kHz",
              transform=axes.transAxes, fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    return sndr


def plot_levels(folder, title, output, work):
    parameters = model_parameters(folder)
    found = []
    for level in LEVELS_DBFS:
        d, _, _ = model.simulate(parameters, work, f"level_{-level}", amplitude=10 ** (level / 20), cycles=model.CYCLES)
        found.append(spectrum.sndr_db(d, model.CYCLES))
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(LEVELS_DBFS, found, "o-", ms=3, lw=0.8)
    axes.axhline(62, color="k", lw=0.6, ls="--", label="specified at -2 dBFS")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8, loc="upper left")
    axes.grid(lw=0.3)
    figure.tight_layout()
    figure.savefig(output)
    return dict(zip(LEVELS_DBFS, found))


def plot_transfer(spec, title, output):
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for corner in CORNERS:
        errors = [printed(Path(spec) / "dc" / f"{corner}_dcin_{dcin:.1f}" / "command.log")["error_signed_pct"]
                  for dcin in DC_INPUTS]
        axes.plot(DC_INPUTS, errors, "o-", ms=4, lw=0.8, label=corner)
    axes.axhspan(-1, 1, color="0.9", zorder=0, label="specified, 1 % FS")
    axes.set_xlabel("DC input (FS)")
    axes.set_ylabel("mean code - input (% FS)")
    axes.set_ylim(-1.2, 1.2)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def plot_trim(spec, title, output):
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for corner in CORNERS:
        values = printed(Path(spec) / "trim" / f"{corner}_temp_27_vdd_1.8" / "command.log")
        steps = [values[f"step_pct_{code}"] for code in range(1, 8)]
        axes.plot(range(1, 8), steps, "o-", ms=4, lw=0.8, label=f"{corner}, code {values['code']:.0f} chosen")
    axes.set_xlabel("trim code (step from the code below)")
    axes.set_ylabel("tail current step (%)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(lw=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="plot", required=True)
    run = commands.add_parser("dc-run", help="integrator outputs and codes of one dc run")
    run.add_argument("folder", help="run folder of the dc bench, holding dc.dat")
    run.add_argument("dcin", type=float)
    for name in ("spectrum", "levels"):
        command = commands.add_parser(name, help="model output of the sndr bench's run folder")
        command.add_argument("folder")
    for name in ("transfer", "trim"):
        command = commands.add_parser(name, help="from the spec folder of a sign-off run")
        command.add_argument("spec")
    for command in commands.choices.values():
        command.add_argument("title")
        command.add_argument("output")
    args = parser.parse_args(argv)
    if args.plot == "dc-run":
        plot_dc_run(args.folder, args.dcin, args.title, args.output)
    elif args.plot == "spectrum":
        print(f"sndr_db = {plot_spectrum(args.folder, args.title, args.output):.2f}")
    elif args.plot == "levels":
        for level, sndr in plot_levels(args.folder, args.title, args.output, Path("build") / "plots" / "levels").items():
            print(f"sndr_db at {level} dBFS = {sndr:.2f}")
    elif args.plot == "transfer":
        plot_transfer(args.spec, args.title, args.output)
    else:
        plot_trim(args.spec, args.title, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
