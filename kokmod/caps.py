import os
import re
import subprocess
import sys
from pathlib import Path

MIM = "sky130_fd_pr__cap_mim_m3_1"
VALUE = re.compile(r"^@c\.(\w+)\.(\w+)\.c1\[capacitance\]\s*=\s*(\S+)\s*$", re.M)
FAILED = re.compile(r"^\s*error\b|simulation interrupted|no such vector|unknown subckt|too few parameters", re.I | re.M)

# RATIOS
# Each ratio is a sum of capacitor paths over a capacitor group, a group being the capacitors between
# two nets of one cell. A path of three or more nets is a chain of groups in series.
# Path A of a side integrates onto the feedback capacitor of the opposite output. In the first
# integrator each sampling capacitor carries a half unit as a series pair.
RATIOS = {
    **{f"cs1_cf1_{side}": ("kokmod_int1", ((f"r{side}", f"l{side}"), (f"r{side}", f"h{side}", f"l{side}")), feedback)
       for side, feedback in (("ap", ("xn", "v1p")), ("an", ("xp", "v1n")), ("bp", ("xn", "v1p")), ("bn", ("xp", "v1n")))},
    **{f"cs2_cf2_{side}": ("kokmod_int2", ((f"r{side}", f"l{side}"),), feedback)
       for side, feedback in (("ap", ("xn", "v2p")), ("an", ("xp", "v2n")), ("bp", ("xn", "v2p")), ("bn", ("xp", "v2n")))},
}

# DAC UNITS
# The spread of the floating units is printed as each unit against the mean of its DAC, in percent.
DACS = {
    "cu1": ("kokmod_int1", [(f"d{half}r{unit}", f"d{half}l{unit}") for half in "ab" for unit in range(1, 5)]),
    "cu2": ("kokmod_int2", [(f"d{half}r{unit}", f"d{half}l{unit}") for half in "ab" for unit in range(1, 5)]),
}


# NETLIST

def subcircuits(text):
    """{name: (ports, instance lines)} with continuation lines joined and inline comments dropped."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b", text, re.M | re.S | re.I):
        ports = [word for word in match.group(2).split() if "=" not in word]
        lines = [line.split(" $ ")[0].strip() for line in match.group(3).splitlines()]
        found[match.group(1).lower()] = (ports, [line for line in lines if line and line[0] not in "*."])
    return found


def mim_instances(lines):
    """(name, first net, second net) of every MIM capacitor instance."""
    instances = []
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "xX" and words[3] == MIM:
            instances.append((words[0].lower(), words[1].lower(), words[2].lower()))
    return instances


# DECK

def deck(header, netlist, cells):
    """Every cell with its ports at ground; the operating point evaluates each capacitor's mismatch draw."""
    lines = ["* kokmod capacitor draws", f'.include "{header}"', f'.include "{netlist}"']
    probes = []
    for index, (cell, (ports, instances)) in enumerate(cells.items()):
        lines.append(f"xc{index} {' '.join(['0'] * len(ports))} {cell}")
        probes += [f"@c.xc{index}.{name}.c1[capacitance]" for name, _, _ in instances]
    lines += [".control", "set noaskquit", "op"]
    lines += [f"print {probe}" for probe in probes]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_values(text, cells):
    """{cell: {instance: farads}} from the deck's printout; every instance must be there."""
    names = list(cells)
    values = {cell: {} for cell in names}
    for match in VALUE.finditer(text):
        cell = names[int(match.group(1)[2:])]
        values[cell][match.group(2)] = float(match.group(3))
    for cell, (_, instances) in cells.items():
        missing = [name for name, _, _ in instances if name not in values[cell]]
        if missing:
            raise ValueError(f"{cell}: no value for {missing[:5]}")
    return values


# FIGURES

def groups(instances, values):
    """Capacitance between each unordered pair of nets."""
    total = {}
    for name, first, second in instances:
        key = frozenset((first, second))
        total[key] = total.get(key, 0.0) + values[name]
    return total


def group(totals, nets):
    key = frozenset(nets)
    if key not in totals:
        raise ValueError(f"no capacitor between {nets[0]} and {nets[1]}")
    return totals[key]


def path(totals, nets):
    """One group, or the groups along a chain of nets in series."""
    return 1.0 / sum(1.0 / group(totals, pair) for pair in zip(nets, nets[1:]))


def figures(cells, values, ratios=RATIOS, dacs=DACS):
    totals = {cell: groups(cells[cell][1], values[cell]) for cell in cells}
    result = {}
    for name, (cell, numerator, denominator) in ratios.items():
        if cell in totals:
            result[name] = sum(path(totals[cell], nets) for nets in numerator) / path(totals[cell], denominator)
    for name, (cell, units) in dacs.items():
        if cell not in totals:
            continue
        sizes = [group(totals[cell], nets) for nets in units]
        mean = sum(sizes) / len(sizes)
        for nets, size in zip(units, sizes):
            result[f"{name}_{nets[0][1]}{nets[0][3:]}_pct"] = 100.0 * (size / mean - 1.0)
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    found = subcircuits(text)
    cells = {cell: (found[cell][0], mim_instances(found[cell][1])) for cell in ("kokmod_int1", "kokmod_int2") if cell in found}
    if len(cells) != 2:
        raise ValueError("the netlist lacks kokmod_int1 or kokmod_int2")
    path = folder / "caps.sp"
    path.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], cells))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "caps.log").write_text(log)
    if done.returncode != 0 or FAILED.search(log):
        raise RuntimeError(f"ngspice failed; see {folder / 'caps.log'}")
    for name, value in figures(cells, parse_values(log, cells)).items():
        print(f"{name} = {value:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, RuntimeError, OSError) as error:
        print(f"caps failed: {error}", file=sys.stderr)
        sys.exit(1)
