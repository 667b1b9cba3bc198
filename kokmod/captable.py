"""Unit counts of the ratioed capacitors and the loop they build."""

import sys

import numpy as np

UNIT_SIDE_UM = 2.4  # cap_mim_m3_1 w = l of the unit cell
FULL_SCALE_V = 0.8  # differential input full scale
DAC_SPAN_V = 0.5  # vrefp - vrefn
LADDER_STEP_V = 0.5 / 22  # tap spacing, 2 of the 44 ladder segments between vrefp and vrefn

# Both figures below are measured on the schematic by the comparator bench at tt_27C_1v80, with no
# mismatch. The bus gain g (bus voltage against v2 on the ramp) reads 0.6176, and the parasitic on
# each summing node with the bus joined is Cv / g - Cv - 4 Cb at nominal capacitors. The comparator
# scale is the threshold gain over the bus gain (0.2689 / 0.6176): the ladder step over the threshold
# step at the bus. It is below one because the signal pair conducts less than the reference pair
# during the decision. The gate capacitance does not follow the MIM corner, so the table holds the
# parasitic fixed across the capacitor corners.
SUM_PARASITIC_F = 130e-15
COMPARATOR_SCALE = 0.435

# kit MIM model: capacitance per area and edge growth of each side, by capacitor corner
MIM_CORNERS = {
    "nominal": (2.00e-15, 0.150),
    "high": (2.23e-15, 0.245),
    "low": (1.78e-15, 0.055),
}

# The first integrator's input plates take the other input in the phase after sampling, so each
# input capacitor moves twice its own charge.
COUNTS = {
    "cs1": 15.5,  # input sampling, each path
    "cf1": 140,  # first integrating capacitor
    "cu1": 6,  # first DAC, each of CA and CB
    "cg": 1.5,  # resonator: one unit and a series pair
    "cs2": 37,  # second integrator input
    "cf2": 25,  # second integrating capacitor
    "cu2": 4,  # second DAC
    "cv": 42,  # passive sum, v2 path
    "cb3": 4,  # passive sum, each DAC unit
}

NTF_ZEROS = (1 + 1j / 8, 1 - 1j / 8)
NTF_POLES = (0.25 + 1j * np.sqrt(13) / 8, 0.25 - 1j * np.sqrt(13) / 8, 0.0)


def unit_farads(corner="nominal"):
    area_per_um2, edge_um = MIM_CORNERS[corner]
    side = UNIT_SIDE_UM + edge_um
    return area_per_um2 * side * side


def quantizer_full_scale():
    """Differential comparator full scale Vq that the ladder gives: its thresholds sit at odd eighths of Vq / 2."""
    return 4 * LADDER_STEP_V


def bus_gain(counts=COUNTS, corner="nominal", parasitic=SUM_PARASITIC_F):
    """Gain from v2 to the comparator bus: Cv over everything on the summing node."""
    unit = unit_farads(corner)
    return counts["cv"] * unit / ((counts["cv"] + 4 * counts["cb3"]) * unit + parasitic)


def quantizer_gain(counts=COUNTS, corner="nominal", parasitic=SUM_PARASITIC_F, scale=COMPARATOR_SCALE):
    """Gain from v2 to the ladder, the one that sets c2: the bus gain times the comparator scale."""
    return scale * bus_gain(counts, corner, parasitic)


def coefficients(counts=COUNTS, corner="nominal", full_scale_q=None, parasitic=SUM_PARASITIC_F,
                 scale=COMPARATOR_SCALE):
    if full_scale_q is None:
        full_scale_q = quantizer_full_scale()
    dac = 4 * DAC_SPAN_V / FULL_SCALE_V
    sum_gain = scale * bus_gain(counts, corner, parasitic) / full_scale_q
    return {
        "a1": 2 * counts["cs1"] / counts["cf1"],
        "b1": dac * counts["cu1"] / counts["cf1"],
        "g": counts["cg"] / counts["cf1"],
        "c1": counts["cs2"] / counts["cf2"],
        "b2": dac * counts["cu2"] / counts["cf2"],
        "c2": FULL_SCALE_V * sum_gain,
        "b3": 4 * DAC_SPAN_V * sum_gain * counts["cb3"] / counts["cv"],
    }


def ntf(coeff):
    """Zeros and poles of the NTF of the loop with the floating bilinear DAC."""
    z = np.poly1d([1.0, 0.0])
    resonator = (z - 1) ** 2 + coeff["c1"] * coeff["g"]
    forward = -(z + 1) * (coeff["c1"] * coeff["b1"] + coeff["b2"] * (z - 1)) * coeff["c2"]
    loop = forward - coeff["b3"] * resonator
    denominator = z * resonator - loop
    return np.roots((z * resonator).coeffs), np.roots(denominator.coeffs)


def dc_gain(coeff):
    return coeff["a1"] * coeff["c2"] / (2 * coeff["b1"] * coeff["c2"] + coeff["g"] * (1 + coeff["b3"]))


def root_error(found, wanted):
    """Largest distance from a wanted root to the nearest found one."""
    return max(min(abs(w - f) for f in found) for w in wanted)


def main():
    unit = unit_farads()
    print(f"unit cell {UNIT_SIDE_UM} x {UNIT_SIDE_UM} um, {unit * 1e15:.2f} fF nominal")
    for name, count in COUNTS.items():
        print(f"{name:4s} {count:6g} units  {count * unit * 1e15:8.1f} fF")
    print(f"quantizer full scale {quantizer_full_scale() * 1e3:.1f} mV differential at the ladder, "
          f"summing-node parasitic {SUM_PARASITIC_F * 1e15:.0f} fF and comparator scale "
          f"{COMPARATOR_SCALE:.3f} (measured)")
    for corner in MIM_CORNERS:
        coeff = coefficients(corner=corner)
        zeros, poles = ntf(coeff)
        listed = "  ".join(f"{k} {v:.4f}" for k, v in coeff.items())
        print(f"\n{corner}: {listed}")
        print("  zeros " + "  ".join(f"{r:.4f}" for r in zeros) + f"  (off by {root_error(zeros, NTF_ZEROS):.4f})")
        print("  poles " + "  ".join(f"{r:.4f}" for r in poles) + f"  (off by {root_error(poles, NTF_POLES):.4f})")
        print(f"  dc gain {dc_gain(coeff):.5f}  bus gain {bus_gain(corner=corner):.4f}  "
              f"quantizer gain {quantizer_gain(corner=corner):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
