import numpy as np

FS_HZ = 20e6
BAND_HZ = 625e3
SIGNAL_BINS = 4  # each side of the tone, the main lobe of the window
DC_BINS = 4  # bins 0 to 3 carry the window's image of the mean


def blackman_harris(count):
    phase = 2 * np.pi * np.arange(count) / count
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def power_spectrum(codes):
    """One-sided power in each bin, scaled so that a tone of amplitude A sums to A^2 / 2 over its main lobe."""
    window = blackman_harris(len(codes))
    spectrum = np.abs(np.fft.rfft(codes * window)) ** 2
    return spectrum * 2 / (len(codes) * np.sum(window ** 2))


def band_spectrum(codes, cycles, fs=FS_HZ, band=BAND_HZ):
    """In-band power from the first bin after DC on, and the slice of the tone's bins within it."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 256:
        raise ValueError(f"need one record of at least 256 codes, got shape {codes.shape}")
    if not np.all(np.isfinite(codes)):
        raise ValueError("the record holds values that are not numbers")
    if int(cycles) != cycles:
        raise ValueError(f"cycles must be a whole number for a coherent tone, got {cycles}")
    cycles = int(cycles)
    last = int(codes.size * band / fs)
    if not DC_BINS + SIGNAL_BINS <= cycles <= last - SIGNAL_BINS:
        raise ValueError(f"a tone of {cycles} cycles is not inside the band (bins {DC_BINS} to {last})")

    power = power_spectrum(codes)[DC_BINS:last + 1]
    tone = slice(cycles - SIGNAL_BINS - DC_BINS, cycles + SIGNAL_BINS + 1 - DC_BINS)
    peak = DC_BINS + int(np.argmax(power))
    if abs(peak - cycles) > 1:
        raise ValueError(f"the largest in-band bin is {peak}, not the tone at {cycles}")
    return power, tone


def sndr_db(codes, cycles, fs=FS_HZ, band=BAND_HZ):
    power, tone = band_spectrum(codes, cycles, fs, band)
    signal = power[tone].sum()
    rest = power.sum() - signal
    if rest <= 0:
        raise ValueError("no noise or distortion in band")
    return 10 * np.log10(signal / rest)


def sfdr_db(codes, cycles, fs=FS_HZ, band=BAND_HZ):
    """Tone against the largest other in-band bin, both as single bins."""
    power, tone = band_spectrum(codes, cycles, fs, band)
    spur = np.delete(power, np.arange(tone.start, tone.stop)).max()
    if spur <= 0:
        raise ValueError("no spur in band")
    return 10 * np.log10(power[cycles - DC_BINS] / spur)
