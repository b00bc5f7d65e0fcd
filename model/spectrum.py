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


def tone(amplitude_v, bin_number, length):
    return amplitude_v * np.sin(2 * np.pi * bin_number * np.arange(length) / length)


def band_power(levels_v):
    """Hann-windowed power of every bin up to the band edge."""
    length = len(levels_v)
    window = np.hanning(length)
    spectrum = np.fft.rfft((levels_v - np.mean(levels_v)) * window)
    power = np.abs(spectrum) ** 2
    last = int(BAND_HZ * length / CLOCK_HZ)
    return power[: last + 1]


def sndr_db(levels_v, bin_number):
    """Signal against every other in-band bin, harmonics included, in dB."""
    power = band_power(levels_v)
    if not DC_BINS + SIGNAL_BINS <= bin_number < len(power) - SIGNAL_BINS:
        raise ValueError(f"tone bin {bin_number} is not inside the band of {len(power) - 1} bins")
    signal = power[bin_number - SIGNAL_BINS: bin_number + SIGNAL_BINS + 1].sum()
    rest = power[DC_BINS:].sum() - signal
    if rest <= 0:
        raise ValueError("the record has no in-band noise or distortion")
    return 10 * np.log10(signal / rest)


def in_band_rms(values_v):
    """Root of the in-band power of a sequence, DC bins left out, in the units of the sequence."""
    length = len(values_v)
    window = np.hanning(length)
    power = band_power(values_v)[DC_BINS:].sum()
    return float(np.sqrt(2 * power / np.sum(window ** 2) / length))
