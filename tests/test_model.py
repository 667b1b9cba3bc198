import math
import subprocess

import numpy as np
import pytest

from kokmod import model, spectrum

# LOOP FROM THE NTF
C1 = 1.5
C2 = 2.2
A1 = 49 / 64 / (C1 * C2)
B1 = 381 / 1028 / (C1 * C2)
G = 1 / 64 / C1
B2 = 483 / 514 / C2
B3 = 144 / 257
VFS = 0.8
LSB_V = 0.25 * VFS / C2  # quantizer step at v2
NTF_ZEROS = (1 + 1j / 8, 1 - 1j / 8)
NTF_POLES = (0.25 + 1j * math.sqrt(13) / 8, 0.25 - 1j * math.sqrt(13) / 8)

SAMPLES = 65536
SETTLE = 1024
CYCLES = 491
AMPLITUDE = 10 ** (-2 / 20)


@pytest.fixture(scope="module")
def bench():
    done = subprocess.run(["make", "model"], cwd=model.ROOT, capture_output=True, text=True)
    assert done.returncode == 0, f"make model failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}"
    assert model.BINARY.exists()
    return model.BINARY


def run(folder, values=None, **options):
    return model.simulate(values or {}, folder=folder, **options)


def tone_sndr(folder, values=None):
    d, _, _ = run(folder, values, amplitude=AMPLITUDE, cycles=CYCLES)
    return spectrum.sndr_db(d, CYCLES)


def worst_root_error(found, wanted):
    return max(min(abs(w - f) for f in found) for w in wanted)


def prony(h, order):
    """Least-squares rational fit: past the numerator, h[n] is a sum of the order samples before it."""
    rows = np.column_stack([h[order - 1 - i:len(h) - 1 - i] for i in range(order)])[1:]
    feedback, *_ = np.linalg.lstsq(rows, h[order + 1:], rcond=None)
    denominator = np.concatenate([[1.0], -feedback])
    return np.convolve(h, denominator)[:order + 1], denominator


def stf_dc_gain(a1, b1, g, c2, b3):
    return a1 * c2 / (2 * b1 * c2 + g * (1 + b3))


# REFERENCE LOOP

def reference_codes(inputs):
    """The four loop equations sample by sample, with Q9 as the passive sum in volts at v2."""
    # The loop is chaotic: one rounding apart, two runs part after a few thousand samples and their SQNR
    # moves by up to 0.8 dB. This loop therefore keeps the model's order of operations.
    b1, b2 = B1 / 4, B2 / 4
    kd = B3 / C2 * VFS / 4
    thresholds = [(i - 4.5) * 0.25 * VFS / C2 for i in range(1, 9)]
    v1 = v2 = held = 0.0
    last = older = [0.0] * 4
    codes = np.empty(len(inputs))
    for k, u in enumerate(inputs):
        dac1 = dac2 = feedback = 0.0
        for j in range(4):
            dac1 += b1 * (last[j] + older[j])
            dac2 += b2 * (last[j] + older[j])
            feedback += kd * last[j]
        v1, v2 = v1 + (A1 * held - dac1 - G * v2), v2 + (C1 * v1 - dac2)
        level = v2 * VFS - feedback
        fired = [level > threshold for threshold in thresholds]
        older, last, held = last, [fired[j + 4] + fired[j] - 1.0 for j in range(4)], u
        codes[k] = sum(last) / 4
    return codes


def test_ideal_sqnr_matches_the_reference_loop(bench, tmp_path):
    d, _, _ = run(tmp_path, amplitude=AMPLITUDE, cycles=CYCLES)
    inputs = [AMPLITUDE * math.sin(6.283185307179586 * (CYCLES * k % SAMPLES) / SAMPLES)
              for k in range(-SETTLE, SAMPLES)]
    reference = reference_codes(inputs)[SETTLE:]
    model_db = spectrum.sndr_db(d, CYCLES)
    reference_db = spectrum.sndr_db(reference, CYCLES)
    assert 64.5 <= reference_db <= 67.0
    assert 64.5 <= model_db <= 67.0
    assert model_db == pytest.approx(reference_db, abs=0.2)
    assert np.array_equal(d, reference), f"codes part at sample {np.argmax(d != reference)}"


# LINEAR MODE

def test_ntf_from_the_impulse_response(bench, tmp_path):
    h, _, _ = run(tmp_path, samples=64, settle=16, impulse=True)
    assert h[0] == pytest.approx(1.0)
    numerator, denominator = prony(h, 2)
    assert worst_root_error(np.roots(numerator), NTF_ZEROS) < 0.01
    assert worst_root_error(np.roots(denominator), NTF_POLES) < 0.01


def test_ntf_follows_the_resonator(bench, tmp_path):
    # Off the ideal set the pole at the origin no longer cancels, so the fit is of order three.
    h, _, _ = run(tmp_path, {"g": 4 * G}, samples=64, settle=16, impulse=True)
    numerator, _ = prony(h, 3)
    assert worst_root_error(np.roots(numerator), (1 + 0.25j, 1 - 0.25j)) < 0.01


def test_stf_dc_gain_from_the_step_response(bench, tmp_path):
    d, _, _ = run(tmp_path, samples=512, settle=16, step=True)
    assert np.mean(d[-64:]) == pytest.approx(stf_dc_gain(A1, B1, G, C2, B3), rel=0.01)
    assert stf_dc_gain(A1, B1, G, C2, B3) == pytest.approx(1.0, abs=1e-9)


def test_stf_dc_gain_of_a_skewed_loop(bench, tmp_path):
    a1, b1, g = 1.2 * A1, 0.9 * B1, 3 * G
    values = {"a1_a": a1, "a1_b": a1, "g": g, **{f"b1_{j}": b1 / 4 for j in range(1, 5)}}
    d, _, _ = run(tmp_path, values, samples=1024, settle=16, step=True)
    expected = stf_dc_gain(a1, b1, g, C2, B3)
    assert expected == pytest.approx(1.241, abs=0.001)
    assert np.mean(d[-64:]) == pytest.approx(expected, rel=0.01)


def test_path_a_takes_the_first_sample_after_reset(bench, tmp_path):
    _, v1, _ = run(tmp_path, {"a1_a": 2 * A1, "a1_b": 0.0}, samples=4, settle=0, step=True)
    assert v1[0] == 0.0
    assert v1[1] == pytest.approx(2 * A1)
    _, v1, _ = run(tmp_path, {"a1_a": 0.0, "a1_b": 2 * A1}, samples=4, settle=0, step=True)
    assert v1[1] == pytest.approx(0.0)


def test_leakage_and_settling_enter_each_update(bench, tmp_path):
    p1, p2, s1, s2 = 0.9, 0.8, 0.7, 0.6
    _, v1, v2 = run(tmp_path, {"p1": p1, "p2": p2, "s1": s1, "s2": s2}, samples=4, settle=0, step=True)
    d2 = C2 * v2[2]  # linear mode, the decisions before are zero
    assert v1[1] == pytest.approx(s1 * A1)
    assert v1[2] == pytest.approx(s1 * A1 * (1 + p1))
    assert v2[2] == pytest.approx(s2 * C1 * s1 * A1)
    assert v2[3] == pytest.approx(p2 * v2[2] + s2 * (C1 * v1[2] - B2 * d2))


def test_network_a_decides_the_first_sample_after_reset(bench, tmp_path):
    silent = {f"th_a_{i}": 10.0 for i in range(1, 9)}
    d, _, _ = run(tmp_path, silent, samples=16, settle=0, amplitude=AMPLITUDE, cycles=CYCLES)
    assert np.all(d[0::2] == -1.0)
    assert np.all(d[1::2] > -1.0)


# PARAMETER EFFECTS

@pytest.mark.parametrize("shift", [+0.5, -0.5])
def test_comparator_offset_lowers_the_sndr(bench, tmp_path, shift):
    ideal = model.ideal()
    values = {name: ideal[name] + shift * LSB_V for name in ("th_a_5", "th_b_5")}
    assert tone_sndr(tmp_path, values) < tone_sndr(tmp_path) - 1.5


@pytest.mark.parametrize("unit", ["b1_1", "b2_3"])
def test_dac_unit_error_lowers_the_sndr(bench, tmp_path, unit):
    assert tone_sndr(tmp_path, {unit: 1.02 * model.ideal()[unit]}) < tone_sndr(tmp_path) - 1.5


@pytest.mark.parametrize("offset", [0.01, -0.01])
def test_input_offset_moves_the_mean(bench, tmp_path, offset):
    d, _, _ = run(tmp_path, {"offset1": offset})
    assert np.mean(d) == pytest.approx(offset, abs=0.001)


@pytest.mark.parametrize("level", [0.6, -0.6])
def test_dc_input_gives_its_mean(bench, tmp_path, level):
    # NTF(1) = 1/49 passes at most 0.26 % FS of quantization error into the mean
    d, _, _ = run(tmp_path, samples=4096, settle=64, dc=level)
    assert np.mean(d) == pytest.approx(level, abs=0.003)


def test_input_noise_sets_the_snr(bench, tmp_path):
    # 0.01 rms a sample puts 0.01^2 / 16 in band, 47.0 dB below the -2 dBFS tone
    assert tone_sndr(tmp_path, {"noise1": 0.01, "seed": 3}) == pytest.approx(47.0, abs=0.5)


def test_same_seed_same_output(bench, tmp_path):
    first = run(tmp_path / "first", {"noise1": 1e-3, "noise2": 1e-3, "seed": 11}, amplitude=AMPLITUDE, cycles=CYCLES)
    again = run(tmp_path / "again", {"noise1": 1e-3, "noise2": 1e-3, "seed": 11}, amplitude=AMPLITUDE, cycles=CYCLES)
    other = run(tmp_path / "other", {"noise1": 1e-3, "noise2": 1e-3, "seed": 12}, amplitude=AMPLITUDE, cycles=CYCLES)
    assert all(np.array_equal(a, b) for a, b in zip(first, again))
    assert not np.array_equal(first[1], other[1])


# PARAMETER FILES AND OUTPUT

def test_unknown_name_is_refused_before_the_run(tmp_path):
    with pytest.raises(ValueError, match="bogus"):
        model.write_params(tmp_path / "bad.params", {"bogus": 1.0})
    with pytest.raises(ValueError):
        model.write_params(tmp_path / "bad.params", {"a1_a": float("nan")})
    with pytest.raises(ValueError):
        model.write_params(tmp_path / "bad.params", {"seed": 1.5})


@pytest.mark.parametrize("line", ["bogus 1", "th_a_9 0.1", "a1_a 0.2x", "a1_a", "a1_a 0.1 0.2", "a1_a nan",
                                  "a1_a 0.1\na1_a 0.2", "seed 2.5"])
def test_garbled_parameter_file_stops_the_run(bench, tmp_path, line):
    params = tmp_path / "bad.params"
    params.write_text(f"# test\n{line}\n")
    with pytest.raises(RuntimeError):
        model.run_bench(params, tmp_path / "out.txt", samples=8, settle=0)


def test_comments_and_blank_lines_are_read(bench, tmp_path):
    params = tmp_path / "good.params"
    params.write_text("# comment\n\n  offset1   0.5   # trailing comment\n")
    d, _, _ = model.run_bench(params, tmp_path / "out.txt", samples=4096, settle=64)
    assert np.mean(d) == pytest.approx(0.5, abs=0.005)


def test_missing_parameter_file_stops_the_run(bench, tmp_path):
    with pytest.raises(RuntimeError):
        model.run_bench(tmp_path / "none.params", tmp_path / "out.txt", samples=8, settle=0)


@pytest.mark.parametrize("text", ["", "0 0.1 0.2\n0 0.1\n", "0 0.1 x\n0 0.1 0.2\n", "0 nan 0.2\n0 0.1 0.2\n",
                                  "0 0.1 0.2\n"])
def test_garbled_output_fails(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        model.read_output(path, 2)


def test_missing_output_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.read_output(tmp_path / "none.txt", 2)
