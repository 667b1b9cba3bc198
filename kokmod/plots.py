"""Plot a whole-modulator dc run: integrator outputs and the output codes."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from kokmod import dc  # noqa: E402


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of the dc bench, holding dc.dat")
    parser.add_argument("dcin", type=float)
    parser.add_argument("title")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    plot_dc_run(args.folder, args.dcin, args.title, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
