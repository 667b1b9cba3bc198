"""SNDR of the model for a -2 dBFS tone, with its parameters from block runs at the corner and sample."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from kokmod import blocks, model, settle, spectrum, trim

DC_INPUTS = (-0.6, 0.0, 0.6)
DC_SETTLING, DC_CODES = 32, 256   # as the dc bench reads the transistors


def dc_error_pct(mean_code, dcin):
    """Mean output against the DC input, in % of full scale."""
    return 100.0 * (mean_code - dcin)


def run_model(parameters, folder):
    """SNDR and SFDR for the tone, and the mean code at each DC input."""
    d, _, _ = model.simulate(parameters, folder, "tone", amplitude=model.AMPLITUDE, cycles=model.CYCLES)
    figures = {"sndr_db": spectrum.sndr_db(d, model.CYCLES), "sfdr_db": spectrum.sfdr_db(d, model.CYCLES)}
    errors = []
    for dcin in DC_INPUTS:
        d, _, _ = model.simulate(parameters, folder, f"dc_{dcin:+.1f}", samples=DC_CODES, settle=DC_SETTLING, dc=dcin)
        errors.append(dc_error_pct(float(np.mean(d)), dcin))
    figures["dc_error_pct"] = max(abs(error) for error in errors)
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    code = settle.chosen_code(os.environ, lambda: trim.production_code(header, netlist, folder))
    parameters, report = blocks.parameters(header, netlist, folder, float(os.environ["SIGNOFF_TEMP"]),
                                           blocks.environment_seed(), code)
    figures = run_model(parameters, folder)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"trimcode = {code}")
    for name, value in (figures | report).items():
        print(f"{name} = {value:.4f}")
    print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, ValueError, RuntimeError, OSError) as error:
        print(f"sndr failed: {error}", file=sys.stderr)
        sys.exit(1)
