"""Quantizer thresholds, offsets, decision time and current from what the comparator bench wrote."""

import sys
from pathlib import Path

import numpy as np

from kokmod import measure

COMPARATORS = 8
NETWORKS = ("a", "b")
SEARCH_COLUMNS = ("round", "network", "comparator", "level", "decision", "bus")
RAMP_LAG_V = 5e-3  # allowed disagreement between a ramp decision and a static one, at v2

# Phase edges after which t5 must cross, from the deck's decision run: (phase, edge, t5 direction)
DECISION_EVENTS = (("v(c2)", 195e-9, "rise"), ("v(c2)", 295e-9, "fall"),
                   ("v(c1)", 345e-9, "rise"), ("v(c1)", 445e-9, "fall"))
DECISION_WINDOW = 5e-9  # the gap between phases
CURRENT_FROM = 200e-9


# READING

def read_setup(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}: expected 'name value', found {line!r}")
        values[fields[0]] = float(fields[1])
    for name in ("ladder_step", "periods", "rounds"):
        if name not in values or not values[name] > 0:
            raise ValueError(f"{path}: no positive {name}")
    return values


def read_search(path):
    lines = Path(path).read_text().splitlines()
    if not lines or tuple(lines[0].split()) != SEARCH_COLUMNS:
        raise ValueError(f"{path}: header is not {' '.join(SEARCH_COLUMNS)}")
    if len(lines) < 2:
        raise ValueError(f"{path}: no rows")
    rows = np.loadtxt(lines[1:], ndmin=2)
    if rows.shape[1] != len(SEARCH_COLUMNS):
        raise ValueError(f"{path}: {rows.shape[1]} columns, expected {len(SEARCH_COLUMNS)}")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: values that are not numbers")
    if not np.all(np.isin(rows[:, 1], (0, 1))) or not np.all(np.isin(rows[:, 2], range(1, COMPARATORS + 1))):
        raise ValueError(f"{path}: network or comparator out of range")
    if not np.all(np.isin(rows[:, 4], (0, 1))):
        raise ValueError(f"{path}: a decision that is neither 0 nor 1")
    return rows


# THRESHOLDS

def threshold(coarse, fine):
    """Threshold and half-width of its bracket from (level, decision) pairs of the ramp and of the bisection.

    The decisions of each set must rise once with the level, and the two sets must agree to
    within the ramp's lag. Anything else fails.
    """
    coarse = np.asarray(coarse, dtype=float).reshape(-1, 2)
    fine = np.asarray(fine, dtype=float).reshape(-1, 2)
    for name, pairs in (("ramp", coarse), ("bisection", fine)):
        if pairs.shape[0] == 0:
            raise ValueError(f"no {name} decisions")
        ordered = pairs[np.argsort(pairs[:, 0], kind="stable"), 1]
        if np.any(np.diff(ordered) < 0):
            raise ValueError(f"the {name} decisions are not monotonic in the level")
        if ordered[0] != 0 or ordered[-1] != 1:
            raise ValueError(f"no crossing inside the {name} span")
    below = fine[fine[:, 1] == 0, 0].max()
    above = fine[fine[:, 1] == 1, 0].min()
    ramp_low = coarse[coarse[:, 1] == 1, 0].min()
    ramp_high = coarse[coarse[:, 1] == 0, 0].max()
    if ramp_low < below - RAMP_LAG_V or ramp_high > above + RAMP_LAG_V:
        raise ValueError("the ramp and the bisection disagree on the threshold")
    return (below + above) / 2, (above - below) / 2


def gain(levels, bus):
    """Slope of the bus voltage against the v2 level."""
    levels = np.asarray(levels, dtype=float)
    bus = np.asarray(bus, dtype=float)
    if levels.size < 10 or np.ptp(levels) <= 0:
        raise ValueError("too few ramp levels for the gain")
    slope = np.polyfit(levels, bus, 1)[0]
    if not slope > 0:
        raise ValueError(f"the bus does not follow v2 (slope {slope:.3g})")
    return slope


def fitted_step(thresholds):
    """Least-squares step of thresholds 1 to 8 about the middle of the ladder."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.size != COMPARATORS:
        raise ValueError(f"expected {COMPARATORS} thresholds, found {thresholds.size}")
    index = np.arange(COMPARATORS) - (COMPARATORS - 1) / 2
    step = np.dot(thresholds, index) / np.dot(index, index)
    if not step > 0:
        raise ValueError("the thresholds do not rise with the comparator")
    return step, thresholds - step * index


def check_complete(rows, periods, rounds):
    """Every threshold must have one ramp decision a period and one decision a round of the bisection."""
    for n in range(len(NETWORKS)):
        for comparator in range(1, COMPARATORS + 1):
            own = rows[(rows[:, 1] == n) & (rows[:, 2] == comparator)]
            ramp = np.count_nonzero(own[:, 0] == 0)
            found = sorted(own[own[:, 0] > 0, 0].astype(int))
            if ramp != periods or found != list(range(1, int(rounds) + 1)):
                raise ValueError(f"threshold {comparator} of network {NETWORKS[n].upper()}: "
                                 f"{ramp} ramp and {len(found)} bisection decisions, expected {periods:g} and {rounds:g}")


def search_figures(rows, ladder_step):
    """Thresholds at the comparator input (the bus), each network's own step, and offsets from it.

    The step is fitted per network, so the offsets leave out the quantizer gain, which the
    threshold gain reports: the ladder step over the v2 step.
    """
    figures = {}
    offsets = []
    resolution = 0.0
    steps = []
    for n, name in enumerate(NETWORKS):
        network = rows[rows[:, 1] == n]
        ramp = network[(network[:, 0] == 0) & (network[:, 2] == 1)]
        slope = gain(ramp[:, 3], ramp[:, 5])
        figures[f"gain_{name}"] = slope
        found = []
        for comparator in range(1, COMPARATORS + 1):
            own = network[network[:, 2] == comparator]
            try:
                level, half = threshold(own[own[:, 0] == 0][:, [3, 4]], own[own[:, 0] > 0][:, [3, 4]])
            except ValueError as error:
                raise ValueError(f"threshold {comparator} of network {name.upper()}: {error}") from None
            found.append(slope * level)
            resolution = max(resolution, slope * half)
        try:
            step, offset = fitted_step(found)
        except ValueError as error:
            raise ValueError(f"network {name.upper()}: {error}") from None
        for comparator in range(1, COMPARATORS + 1):
            figures[f"offset_{name}_mv_{comparator}"] = 1e3 * offset[comparator - 1]
        figures[f"threshold_gain_{name}"] = ladder_step * slope / step
        offsets.extend(offset)
        steps.append(step)
    offsets = np.array(offsets)
    figures["offset_max_mv"] = 1e3 * np.abs(offsets).max()
    figures["offset_rms_mv"] = 1e3 * np.sqrt(np.mean(offsets ** 2))
    figures["resolution_mv"] = 1e3 * resolution
    figures["step_mv"] = 1e3 * min(steps)
    return figures


# DECISION TIME

def crossing(time, value, level, direction, after):
    """First time after 'after' at which value crosses level in the given direction, or None."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value > level
    if direction == "rise":
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"unknown direction {direction!r}")
    edges = edges[time[edges + 1] > after]
    if edges.size == 0:
        return None
    k = edges[0]
    share = (level - value[k]) / (value[k + 1] - value[k])
    return time[k] + share * (time[k + 1] - time[k])


def decision_time(table, events=DECISION_EVENTS):
    """Longest delay from a phase's falling edge to the latch output crossing half supply."""
    time = table["time"]
    half = max(table["v(c1)"].max(), table["v(c2)"].max()) / 2
    if not half > 0:
        raise ValueError("no phase swing in the decision run")
    worst = 0.0
    for phase, edge, direction in events:
        start = crossing(time, table[phase], half, "fall", edge - 2e-9)
        if start is None or start > edge + 2e-9:
            raise ValueError(f"no falling edge of {phase} near {edge * 1e9:.0f} ns")
        before = np.interp(start, time, table["v(t5)"])
        if (before > half) == (direction == "rise"):
            raise ValueError(f"t5 already settled before the edge at {edge * 1e9:.0f} ns")
        end = crossing(time, table["v(t5)"], half, direction, start)
        if end is None or end - start > DECISION_WINDOW:
            raise ValueError(f"t5 did not {direction} within the gap after {edge * 1e9:.0f} ns")
        worst = max(worst, end - start)
    return worst


# CURRENT

def average_current(time, current, start=CURRENT_FROM):
    """Mean current drawn from the supply source after start (the source's current is negative)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = time >= start
    if inside.sum() < 2:
        raise ValueError("no supply samples after the warm-up")
    t = time[inside]
    mean = -np.trapezoid(current[inside], t) / (t[-1] - t[0])
    if not mean > 0:
        raise ValueError(f"the supply delivers no current ({mean:.3g} A)")
    return mean


# BENCH SCRIPT

def table(path):
    return measure.read_columns(path)


def figures(folder):
    folder = Path(folder)
    setup = read_setup(folder / "comparator_setup.dat")
    rows = read_search(folder / "comparator_search.dat")
    check_complete(rows, setup["periods"], setup["rounds"])
    result = search_figures(rows, setup["ladder_step"])
    decision = table(folder / "comparator_decision.dat")
    for name in ("time", "v(c1)", "v(c2)", "v(t5)"):
        if name not in decision:
            raise ValueError(f"comparator_decision.dat: no {name}")
    result["decision_ns"] = 1e9 * decision_time(decision)
    current = table(folder / "comparator_current.dat")
    if "i(vdda)" not in current:
        raise ValueError("comparator_current.dat: no i(vdda)")
    result["quant_ua"] = 1e6 * average_current(current["time"], current["i(vdda)"])
    return result


def main():
    return measure.report("comparator", figures)


if __name__ == "__main__":
    sys.exit(main())
