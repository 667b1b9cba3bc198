import math
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from kokmod import spectrum

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "kokmod_model_bench"
RUN_DIR = ROOT / "build" / "model"

# TONE RUN
SAMPLES = 65536
SETTLE = 1024
CYCLES = 491  # 149.8 kHz, odd and coherent
AMPLITUDE = 10 ** (-2 / 20)  # -2 dBFS, full scale peak = 1

# IDEAL LOOP
# The four products that the NTF fixes are exact, and a1 gives a DC gain of one.
C1 = 1.5
C2 = 2.2
A1 = 49 / 64 / (C1 * C2)
B1 = 381 / 1028 / (C1 * C2)
G = 1 / 64 / C1
B2 = 483 / 514 / C2
B3 = 144 / 257
VFS = 0.8


def ideal(vfs=VFS):
    """Every model parameter at its ideal value, in the units of the parameter file."""
    values = {"a1_a": A1, "a1_b": A1}
    values.update({f"b1_{j}": B1 / 4 for j in range(1, 5)})
    values["g"] = G
    values.update({"c1_a": C1, "c1_b": C1})
    values.update({f"b2_{j}": B2 / 4 for j in range(1, 5)})
    values.update({"p1": 1.0, "p2": 1.0, "s1": 1.0, "s2": 1.0, "vfs": vfs})
    for network in "ab":
        values.update({f"th_{network}_{i}": (i - 4.5) * 0.25 * vfs / C2 for i in range(1, 9)})
        values.update({f"kd_{network}_{j}": B3 / C2 * vfs / 4 for j in range(1, 5)})
    values.update({"offset1": 0.0, "noise1": 0.0, "noise2": 0.0, "seed": 1, "linear": 0})
    return values


NAMES = tuple(ideal())


# PARAMETER FILE

def write_params(path, values):
    unknown = sorted(set(values) - set(NAMES))
    if unknown:
        raise ValueError(f"unknown model parameters: {', '.join(unknown)}")
    lines = ["# kokmod model parameters, written by kokmod.model"]
    for name, value in values.items():
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"{name} = {value} is not a finite number")
        if name in ("seed", "linear"):
            if value != int(value) or (name == "linear" and value not in (0, 1)):
                raise ValueError(f"{name} = {value} is not allowed")
            lines.append(f"{name} {int(value)}")
        else:
            lines.append(f"{name} {value!r}")
    Path(path).write_text("\n".join(lines) + "\n")


# BENCH RUN

def read_output(path, samples):
    """d, v1 and v2 of every recorded sample; the file must hold exactly that many finite rows."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no model output")
    text = path.read_text()
    if not text.strip():
        raise ValueError(f"{path}: empty model output")
    try:
        table = np.loadtxt(text.splitlines(), ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable model output ({error})") from None
    if table.shape != (samples, 3):
        raise ValueError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, expected {samples} of 3")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: values that are not numbers")
    return table[:, 0], table[:, 1], table[:, 2]


def run_bench(params_path, out_path, samples=SAMPLES, settle=SETTLE, amplitude=0.0, cycles=0, dc=0.0,
              impulse=False, step=False, binary=None):
    binary = Path(binary or BINARY)
    if not binary.exists():
        raise FileNotFoundError(f"{binary} is missing; build it with make model")
    out_path = Path(out_path)
    out_path.unlink(missing_ok=True)
    arguments = [str(binary), f"+params={params_path}", f"+samples={samples}", f"+settle={settle}",
                 f"+amplitude={float(amplitude)!r}", f"+cycles={cycles}", f"+dc={float(dc)!r}", f"+out={out_path}",
                 f"+impulse={int(impulse)}", f"+step={int(step)}"]
    done = subprocess.run(arguments, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"model bench failed (exit {done.returncode}):\n{(done.stdout + done.stderr)[-2000:]}")
    return read_output(out_path, samples)


def simulate(values=None, folder=RUN_DIR, name="run", **options):
    """Write the parameter file, run the bench in folder, and return d, v1, v2."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / f"{name}.params"
    write_params(params_path, values or {})
    return run_bench(params_path, folder / f"{name}.txt", **options)


def main():
    start = time.perf_counter()
    d, v1, v2 = simulate(name="tone", amplitude=AMPLITUDE, cycles=CYCLES)
    seconds = time.perf_counter() - start
    print(f"tone = {CYCLES * spectrum.FS_HZ / SAMPLES / 1e3:.2f} kHz at {20 * math.log10(AMPLITUDE):.1f} dBFS, "
          f"{SAMPLES} samples after {SETTLE}")
    print(f"sndr_db = {spectrum.sndr_db(d, CYCLES):.2f}")
    print(f"sfdr_db = {spectrum.sfdr_db(d, CYCLES):.2f}")
    print(f"v1_peak = {np.max(np.abs(v1)):.3f}")
    print(f"v2_peak = {np.max(np.abs(v2)):.3f}")
    print(f"run_s = {seconds:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, RuntimeError, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
