"""Model parameters from short block runs at the corner and mismatch sample."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from kokmod import caps, comparator, measure, trim

ROOT = Path(__file__).resolve().parent.parent
FULL_SCALE_V = 0.8          # differential input full scale
DAC_SPAN_V = 0.5            # vrefp - vrefn
BOLTZMANN = 1.380649e-23
SETTLE_WINDOW_S = 43.7e-9   # early phase high time, after which the sampled charge is frozen
COMPARATORS = 8
UNITS = 4

# The comparator bench's search, cut to a 20-period ramp over +-0.5 V and five bisection rounds,
# which resolves each threshold to about 3 mV at v2 in two thirds of the bench's time.
SEARCH_EDITS = {".param ramp=0 span=0.6 periods=40": ".param ramp=0 span=0.5 periods=20",
                "let periods = 40": "let periods = 20", "let rounds = 6": "let rounds = 5",
                "let span = 0.6": "let span = 0.5"}
DECISION_RUN = "* DECISION FOR 1 MV ON COMPARATOR 5"

# The OTA benches without their output-range sweep and common-mode loops, with a noise run added.
# The noise run goes first: its own operating point then starts as the bench's does and lands on the
# same state, where after the other analyses it failed or found another one at some seeds. It takes
# the first operating-point and AC plot names, so the bench's first AC plot becomes ac2.
OTA_CUTS = (("* OUTPUT RANGE", "* DIFFERENTIAL LOOP, VOLTAGE INJECTION"),
            ("* CM LOOP, CONTROL NODE FORCED", "* DC GAIN"))
FIRST_ANALYSIS = "* OPERATING POINT\nop\n"
NOISE_RUN = ["* OUTPUT NOISE ABOVE THE HOLDERS' CORNER",
             "alter @vdiff[acmag] = 1",
             "save all",
             "noise v(outp,outn) vdiff dec 10 10k 10g",
             "let onoise_v = onoise_total",
             'echo "onoise_v = $&onoise_v"',
             "setplot const"]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


# DECKS

def plain_deck(bench, header, netlist, body_edit=None):
    """A bench deck with the corner header and cells ahead of its body."""
    title, body = (ROOT / "benches" / bench).read_text().split("\n", 1)
    if body_edit is not None:
        body = body_edit(body)
    return f"* {title}\n.include {header}\n.include {netlist}\n{body}"


def cut(text, start, stop):
    """Text without the lines from the one starting with start up to the one starting with stop."""
    begin = text.find("\n" + start)
    end = text.find("\n" + stop, begin + 1)
    if begin < 0 or end < 0:
        raise ValueError(f"the bench no longer has the sections '{start}' and '{stop}'")
    return text[:begin] + text[end:]


def search_body(body):
    for old, new in SEARCH_EDITS.items():
        if old not in body:
            raise ValueError(f"the comparator bench no longer sets '{old}'")
        body = body.replace(old, new)
    return cut(body, DECISION_RUN, ".endc")


def ota_body(body, code, noise):
    body = trim.at_code(body, code)
    for start, stop in OTA_CUTS:
        body = cut(body, start, stop)
    if noise:
        if FIRST_ANALYSIS not in body:
            raise ValueError("the OTA bench no longer starts with its operating point")
        if "ac2" in body or "ac1" not in body:
            raise ValueError("the OTA bench no longer names its first AC plot ac1 alone")
        body = body.replace("ac1", "ac2")
        body = body.replace(FIRST_ANALYSIS, "\n".join(NOISE_RUN) + "\n" + FIRST_ANALYSIS, 1)
    return body


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or trim.RUN_FAILED.search(log):
        raise RuntimeError(f"ngspice failed; see {folder / (name + '.log')}")
    return log


def printed(log, names):
    values = {name: float(value) for name, value in FIGURE.findall(log)}
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise ValueError(f"the run printed no {', '.join(missing)}")
    return values


# CAPACITORS

def capacitor_groups(header, netlist, folder):
    """Capacitance between each pair of nets in the integrators and the quantizer, drawn for this sample."""
    found = caps.subcircuits(Path(netlist).read_text())
    names = ("kokmod_int1", "kokmod_int2", "kokmod_quantizer")
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"the netlist lacks {', '.join(missing)}")
    cells = {name: (found[name][0], caps.mim_instances(found[name][1])) for name in names}
    log = simulate(folder, "model_caps", caps.deck(header, netlist, cells))
    values = caps.parse_values(log, cells)
    return {name: caps.groups(cells[name][1], values[name]) for name in names}


def side_mean(totals, pairs):
    return float(np.mean([caps.path(totals, nets) for nets in pairs]))


def loop_capacitors(groups):
    """Integrator and passive-sum capacitors, each the mean of its two sides, in farads."""
    int1, int2, quant = groups["kokmod_int1"], groups["kokmod_int2"], groups["kokmod_quantizer"]
    result = {
        "cf1": side_mean(int1, [("xn", "v1p"), ("xp", "v1n")]),
        "cs1_a": side_mean(int1, [("rap", "lap"), ("ran", "lan")]) + side_mean(int1, [("rap", "hap", "lap"), ("ran", "han", "lan")]),
        "cs1_b": side_mean(int1, [("rbp", "lbp"), ("rbn", "lbn")]) + side_mean(int1, [("rbp", "hbp", "lbp"), ("rbn", "hbn", "lbn")]),
        "cg": side_mean(int1, [("grap", "gap"), ("gran", "gan")]) + side_mean(int1, [("grap", "gmap", "gap"), ("gran", "gman", "gan")]),
        "cf2": side_mean(int2, [("xn", "v2p"), ("xp", "v2n")]),
        "cs2_a": side_mean(int2, [("rap", "lap"), ("ran", "lan")]),
        "cs2_b": side_mean(int2, [("rbp", "lbp"), ("rbn", "lbn")]),
    }
    for cell, name in ((int1, "cu1"), (int2, "cu2")):
        for unit in range(1, UNITS + 1):
            pair = (caps.group(cell, (f"dar{unit}", f"dal{unit}")), caps.group(cell, (f"dbr{unit}", f"dbl{unit}")))
            result[f"{name}_{unit}"] = float(np.mean(pair))
    for network in "ab":
        for side in "pn":
            result[f"cv_{network}{side}"] = caps.group(quant, (f"s{side}{network}", f"t{side}{network}"))
            for unit in range(1, UNITS + 1):
                result[f"cb_{network}{side}{unit}"] = caps.group(quant, (f"s{side}{network}", f"b{side}{network}{unit}"))
    return result


def switched_over_feedback(c, stage):
    """Capacitance that the OTA's input error moves each phase, over the feedback capacitor.

    The input plates and the floating DAC units cross between the summing nodes, so each
    moves twice its own charge.
    """
    if stage == 1:
        units = sum(c[f"cu1_{unit}"] for unit in range(1, UNITS + 1))
        return (2 * (0.5 * (c["cs1_a"] + c["cs1_b"]) + units) + c["cg"]) / c["cf1"]
    units = sum(c[f"cu2_{unit}"] for unit in range(1, UNITS + 1))
    return (2 * units + 0.5 * (c["cs2_a"] + c["cs2_b"])) / c["cf2"]


# OTAS

def ota_run(header, netlist, folder, stage, code):
    noise = stage == 1
    deck = plain_deck(f"ota{stage}.sp", header, netlist, lambda body: ota_body(body, code, noise))
    log = simulate(folder, f"model_ota{stage}", deck)
    values = printed(log, ["gain_db", "offset_mv"] + (["onoise_v"] if noise else []))
    unity, _ = measure.phase_margin(*measure.complex_sweep(folder / "loop.dat"))
    values["unity_hz"] = unity
    return values


# COMPARATOR THRESHOLDS

def bisected(own):
    """Threshold of one comparator on one network from its bisection rows, at v2.

    The ramp only places the bracket. At the slow corner it disagrees with the static levels by
    more than the comparator bench allows, and the static levels are the ones the model needs.
    """
    fine = own[own[:, 0] > 0]
    if fine.size == 0:
        raise ValueError("no bisection decisions")
    low, high = fine[fine[:, 4] == 0, 3], fine[fine[:, 4] == 1, 3]
    if low.size == 0 or high.size == 0:
        raise ValueError("the bisection never brackets the threshold")
    if low.max() > high.min():
        raise ValueError("the bisection decisions are not monotonic in the level")
    return 0.5 * (low.max() + high.min())


def thresholds(rows):
    """{network: [8 thresholds at v2]} from the search rows.

    Offsets can put a threshold above the next one. The encoder counts the decisions, so the
    model takes them in whatever order they come.
    """
    found = {}
    for n, name in enumerate(comparator.NETWORKS):
        found[name] = []
        for number in range(1, COMPARATORS + 1):
            own = rows[(rows[:, 1] == n) & (rows[:, 2] == number)]
            try:
                found[name].append(bisected(own))
            except ValueError as error:
                raise ValueError(f"threshold {number} of network {name.upper()}: {error}") from None
    return found


def crossed(levels):
    """Pairs of neighbouring thresholds, over both networks, that are out of order."""
    return sum(int(np.count_nonzero(np.diff(levels[name]) <= 0)) for name in levels)


def comparator_run(header, netlist, folder):
    simulate(folder, "model_comparator", plain_deck("comparator.sp", header, netlist, search_body))
    setup = comparator.read_setup(folder / "comparator_setup.dat")
    rows = comparator.read_search(folder / "comparator_search.dat")
    comparator.check_complete(rows, setup["periods"], setup["rounds"])
    return thresholds(rows)


# PARAMETERS

def model_parameters(c, ota1, ota2, levels, temp_c, seed):
    """The model's parameter set from the capacitors, the OTA runs and the thresholds."""
    kt = BOLTZMANN * (temp_c + 273.15)
    dac = DAC_SPAN_V / FULL_SCALE_V
    p = {"vfs": FULL_SCALE_V, "seed": seed,
         "a1_a": 2 * c["cs1_a"] / c["cf1"], "a1_b": 2 * c["cs1_b"] / c["cf1"],
         "g": c["cg"] / c["cf1"],
         "c1_a": c["cs2_a"] / c["cf2"], "c1_b": c["cs2_b"] / c["cf2"]}
    for unit in range(1, UNITS + 1):
        p[f"b1_{unit}"] = dac * c[f"cu1_{unit}"] / c["cf1"]
        p[f"b2_{unit}"] = dac * c[f"cu2_{unit}"] / c["cf2"]

    # finite gain and settling
    for stage, ota in ((1, ota1), (2, ota2)):
        gain = 10 ** (ota["gain_db"] / 20)
        moved = switched_over_feedback(c, stage)
        p[f"p{stage}"] = 1 - moved / gain
        p[f"s{stage}"] = (1 - (1 + moved) / gain) * (1 - math.exp(-2 * math.pi * ota["unity_hz"] * SETTLE_WINDOW_S))

    # OTA1 offset, moved twice by the crossing plates as the finite gain is
    a1 = 0.5 * (p["a1_a"] + p["a1_b"])
    p["offset1"] = -1e-3 * ota1["offset_mv"] * switched_over_feedback(c, 1) / (a1 * FULL_SCALE_V)

    # thresholds and the passive sum's DAC units, at v2
    for network in "ab":
        for number, level in enumerate(levels[network], start=1):
            p[f"th_{network}_{number}"] = level
        for unit in range(1, UNITS + 1):
            ratio = np.mean([c[f"cb_{network}{side}{unit}"] / c[f"cv_{network}{side}"] for side in "pn"])
            p[f"kd_{network}_{unit}"] = DAC_SPAN_V * ratio

    # noise estimates: kT/C of the sampled charges and OTA1's sampled output noise
    # An input plate moves twice its charge, so the input capacitor is twice cs1. The DAC units and
    # the resonator deliver each frozen charge twice, which doubles their share.
    input_c = c["cs1_a"] + c["cs1_b"]
    units = sum(c[f"cu1_{unit}"] for unit in range(1, UNITS + 1))
    ktc = (4 * kt * input_c + 8 * kt * units + 8 * kt * c["cg"]) / input_c ** 2
    ota_input = ota1["onoise_v"] / (1 + switched_over_feedback(c, 1))
    ota = (ota_input * switched_over_feedback(c, 1) / a1) ** 2
    p["noise1"] = math.sqrt(ktc + ota) / FULL_SCALE_V
    cs2 = 0.5 * (c["cs2_a"] + c["cs2_b"])
    p["noise2"] = math.sqrt(4 * kt / cs2) * cs2 / c["cf2"] / FULL_SCALE_V
    estimates = {"noise_ktc_uv": 1e6 * math.sqrt(ktc), "noise_ota1_uv": 1e6 * math.sqrt(ota)}
    return p, estimates


def parameters(header, netlist, folder, temp_c, seed, code):
    """Every block run of one sample, and the model parameters that they give."""
    folder = Path(folder)
    c = loop_capacitors(capacitor_groups(header, netlist, folder))
    ota1 = ota_run(header, netlist, folder, 1, code)
    ota2 = ota_run(header, netlist, folder, 2, code)
    levels = comparator_run(header, netlist, folder)
    p, estimates = model_parameters(c, ota1, ota2, levels, temp_c, seed)
    report = estimates | {"ota1_gain_db": ota1["gain_db"], "ota2_gain_db": ota2["gain_db"],
                          "ota1_offset_mv": ota1["offset_mv"], "crossed_thresholds": crossed(levels)}
    return p, report


def environment_seed():
    """The mismatch sample's seed, or 1 for a run without mismatch."""
    return int(float(os.environ.get("SIGNOFF_SEED") or 1))
