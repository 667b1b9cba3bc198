"""First-integrator settling at the trim code that the part ships with."""

import os
import subprocess
import sys
from pathlib import Path

from kokmod import measure, trim

ROOT = Path(__file__).resolve().parent.parent


def write_deck(folder, header, netlist, trimcode):
    title, body = (ROOT / "benches" / "settle.sp").read_text().split("\n", 1)
    body = trim.at_code(body, trimcode)
    deck = folder / "settle_run.sp"
    deck.write_text(f"* {title}\n.include {header}\n.include {netlist}\n" + body)
    return deck


def chosen_code(environment, production):
    """A code given as a parameter wins; otherwise the production trim's choice for this corner."""
    given = environment.get("SIGNOFF_TRIMCODE")
    if given is None:
        return production()
    code = float(given)
    if code != int(code) or int(code) not in trim.CODES:
        raise ValueError(f"trim code {given} is not one of {trim.CODES}")
    return int(code)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    code = chosen_code(os.environ, lambda: trim.production_code(header, netlist, folder))

    deck = write_deck(folder, header, netlist, code)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "settle_run.log").write_text(log)
    if done.returncode != 0 or trim.RUN_FAILED.search(log):
        raise RuntimeError(f"ngspice failed; see {folder / 'settle_run.log'}")

    figures = measure.settle_figures(folder)
    print(f"trimcode = {code}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, ValueError, RuntimeError, OSError) as error:
        print(f"settle failed: {error}", file=sys.stderr)
        sys.exit(1)
