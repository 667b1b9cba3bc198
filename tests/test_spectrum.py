import numpy as np
import pytest

from kokmod import spectrum

COUNT = 65536
CYCLES = 491
AMPLITUDE = 0.5


def tone(amplitude=AMPLITUDE, cycles=CYCLES, phase=0.0):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(COUNT) / COUNT + phase)


@pytest.mark.parametrize("snr_db", [40.0, 60.0, 80.0])
def test_tone_in_white_noise_gives_the_expected_snr(snr_db):
    # White noise of variance sigma^2 puts sigma^2 / 16 in a 625 kHz band at 20 MS/s.
    sigma = np.sqrt(AMPLITUDE ** 2 / 2 * 16 / 10 ** (snr_db / 10))
    noise = sigma * np.random.default_rng(7).standard_normal(COUNT)
    assert spectrum.sndr_db(tone() + noise, CYCLES) == pytest.approx(snr_db, abs=0.5)


def test_doubled_noise_costs_6_db():
    noise = 1e-3 * np.random.default_rng(3).standard_normal(COUNT)
    once = spectrum.sndr_db(tone() + noise, CYCLES)
    twice = spectrum.sndr_db(tone() + 2 * noise, CYCLES)
    assert once - twice == pytest.approx(6.02, abs=0.1)


def test_noise_outside_the_band_is_not_counted():
    rng = np.random.default_rng(5)
    high = np.fft.rfft(rng.standard_normal(COUNT))
    high[: 3 * 2048] = 0
    noise = 0.1 * np.fft.irfft(high, COUNT)
    small = 1e-4 * rng.standard_normal(COUNT)
    assert spectrum.sndr_db(tone() + small + noise, CYCLES) == pytest.approx(spectrum.sndr_db(tone() + small, CYCLES),
                                                                             abs=0.1)


def test_dc_is_not_counted():
    noise = 1e-4 * np.random.default_rng(9).standard_normal(COUNT)
    assert spectrum.sndr_db(tone() + noise + 0.1, CYCLES) == pytest.approx(spectrum.sndr_db(tone() + noise, CYCLES),
                                                                           abs=0.05)


def test_harmonic_sets_the_sfdr():
    # third harmonic in band at -70 dBc, fifth out of band at -40 dBc
    codes = tone() + tone(AMPLITUDE * 10 ** (-70 / 20), 3 * CYCLES, 0.3) + tone(AMPLITUDE * 0.01, 5 * CYCLES)
    assert spectrum.sfdr_db(codes, CYCLES) == pytest.approx(70.0, abs=0.05)
    assert spectrum.sndr_db(codes, CYCLES) == pytest.approx(70.0, abs=0.05)


def test_stronger_harmonic_lowers_the_sfdr():
    codes = tone() + tone(AMPLITUDE * 10 ** (-50 / 20), 2 * CYCLES)
    assert spectrum.sfdr_db(codes, CYCLES) == pytest.approx(50.0, abs=0.05)


def test_window_scales_a_tone_to_its_power():
    power = spectrum.power_spectrum(tone())
    assert power[CYCLES - 4:CYCLES + 5].sum() == pytest.approx(AMPLITUDE ** 2 / 2, rel=1e-6)


@pytest.mark.parametrize("codes", [[], np.full(COUNT, np.nan), np.ones((2, COUNT))])
def test_garbled_record_fails(codes):
    with pytest.raises(ValueError):
        spectrum.sndr_db(codes, CYCLES)


def test_one_nan_fails():
    codes = tone()
    codes[100] = np.nan
    with pytest.raises(ValueError):
        spectrum.sfdr_db(codes, CYCLES)


@pytest.mark.parametrize("cycles", [300, 491.5, 2, 3000])
def test_wrong_cycles_fail(cycles):
    with pytest.raises(ValueError):
        spectrum.sndr_db(tone() + 1e-4 * np.random.default_rng(1).standard_normal(COUNT), cycles)
