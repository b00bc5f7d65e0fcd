"""Spectrum figures of a code record."""

import numpy as np

CLOCK_HZ = 8e6
BAND_HZ = 125e3
SIGNAL_BINS = 3
DC_BINS = 3


def coherent_bin(frequency_hz, length):
    """Odd bin nearest a frequency, so that the tone is coherent in the record."""
    bin_number = int(round(frequency_hz * length / CLOCK_HZ))
    return bin_number if bin_number % 2 else bin_number + 1


def tone(amplitude_v, bin_number, length, phase=0.0):
    return amplitude_v * np.sin(2 * np.pi * bin_number * np.arange(length) / length + phase)


def band_power(levels_v):
    """Hann-windowed power of every bin up to the band edge."""
    length = len(levels_v)
    window = np.hanning(length)
    spectrum = np.fft.rfft((levels_v - np.mean(levels_v)) * window)
    power = np.abs(spectrum) ** 2
    last = int(BAND_HZ * length / CLOCK_HZ)
    return power[: last + 1]


def signal_bins(bin_number, bins):
    """Bins of a tone that count as signal, among the bins of a band."""
    if not DC_BINS + SIGNAL_BINS <= bin_number < bins - SIGNAL_BINS:
        raise ValueError(f"tone bin {bin_number} is not inside the band of {bins - 1} bins")
    return slice(bin_number - SIGNAL_BINS, bin_number + SIGNAL_BINS + 1)


def sndr_db(levels_v, bin_number):
    """Signal against every other in-band bin, harmonics included, in dB."""
    power = band_power(levels_v)
    signal = power[signal_bins(bin_number, len(power))].sum()
    rest = power[DC_BINS:].sum() - signal
    if rest <= 0:
        raise ValueError("the record has no in-band noise or distortion")
    return 10 * np.log10(signal / rest)


def in_band_rms(values_v, bin_number=None):
    """Root of the in-band power of a sequence, in the units of the sequence.

    The DC bins are left out, and with bin_number the bins that sndr_db counts as
    the signal of that tone, so that a record gives its noise and distortion.
    """
    length = len(values_v)
    window = np.hanning(length)
    power = band_power(values_v)
    kept = np.zeros(len(power), dtype=bool)
    kept[DC_BINS:] = True
    if bin_number is not None:
        kept[signal_bins(bin_number, len(power))] = False
    return float(np.sqrt(2 * power[kept].sum() / np.sum(window ** 2) / length))
