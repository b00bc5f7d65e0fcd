"""Seeded white and flicker noise sequences"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import noise  # noqa: E402

CLOCK_HZ = 8e6
K_V2 = 1.9e-10
CLOCKS = 1 << 18
SEEDS = range(8)
SLOPE_TOLERANCE = 0.1
LEVEL_TOLERANCE = 0.2


def mean_density(k_v2):
    """One-sided density in V^2/Hz, Hann periodograms averaged over the seeds."""
    window = np.hanning(CLOCKS)
    total = 0
    for seed in SEEDS:
        spectrum = np.fft.rfft(noise.flicker(k_v2, CLOCKS, seed) * window)
        total = total + 2 * np.abs(spectrum) ** 2 / (CLOCK_HZ * np.sum(window ** 2))
    frequencies = np.arange(len(total)) * CLOCK_HZ / CLOCKS
    return frequencies, total / len(SEEDS)


def band_levels(frequencies, density, edges):
    """Centre frequency, mean density and mean f S of each band."""
    bands = []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (frequencies >= low) & (frequencies < high)
        bands.append((np.sqrt(low * high), density[inside].mean(),
                      (density[inside] * frequencies[inside]).mean()))
    return bands


@pytest.fixture(scope="module")
def spectrum():
    print(f"averaging {len(SEEDS)} periodograms of {CLOCKS} clocks")
    return mean_density(K_V2)


def test_flicker_slope(spectrum):
    bands = band_levels(*spectrum, np.logspace(2, 6, 13))
    slope = np.polyfit(np.log10([band[0] for band in bands]), np.log10([band[1] for band in bands]), 1)[0]
    print(f"slope from 100 Hz to 1 MHz: {slope:.3f}")
    assert abs(slope + 1) <= SLOPE_TOLERANCE


def test_flicker_level(spectrum):
    for centre, _, level in band_levels(*spectrum, np.logspace(2, 6, 5)):
        print(f"decade around {centre:.0f} Hz: K recovered as {level / K_V2:.3f} of its value")
        assert abs(level / K_V2 - 1) <= LEVEL_TOLERANCE


def test_doubled_flicker_is_caught():
    print("recovering K from a sequence drawn with 2 K")
    for centre, _, level in band_levels(*mean_density(2 * K_V2), np.logspace(2, 6, 5)):
        print(f"decade around {centre:.0f} Hz: {level / K_V2:.3f} of K")
        assert abs(level / K_V2 - 1) > LEVEL_TOLERANCE
        assert abs(level / (2 * K_V2) - 1) <= LEVEL_TOLERANCE


def test_lowest_frequency():
    print("shaped period of 200000 clocks, and of 1 Hz")
    assert noise.flicker_length(200000) == 1 << 20
    assert CLOCK_HZ / noise.flicker_length(200000) < 10
    assert noise.flicker_length(1000, lowest_hz=1) >= CLOCK_HZ


def test_seeds():
    print("same and different seeds")
    first = noise.flicker(K_V2, 4096, 7)
    assert np.array_equal(first, noise.flicker(K_V2, 4096, 7))
    assert not np.allclose(first, noise.flicker(K_V2, 4096, 8))
    assert np.array_equal(noise.white(1e-4, 4096, 7), noise.white(1e-4, 4096, 7))
    assert not np.allclose(noise.white(1e-4, 4096, 7), noise.white(1e-4, 4096, 8))


def test_white_rms():
    print("white noise of 215 uV a clock")
    sequence = noise.white(215e-6, 100000, 3)
    assert np.std(sequence) == pytest.approx(215e-6, rel=0.02)
    assert np.std(noise.white(430e-6, 100000, 3)) > 1.9 * np.std(sequence)


def test_records_share_one_sequence():
    print("three records of 1000 clocks with gaps of 500")
    sequence = noise.flicker(K_V2, 3 * 1000 + 2 * 500, 5)
    cut = noise.records(sequence, 1000, 500)
    assert len(cut) == 3
    assert np.array_equal(cut[2], sequence[3000:4000])


@pytest.mark.parametrize("call", [
    lambda: noise.flicker(-1e-10, 1000, 1),
    lambda: noise.flicker(K_V2, 0, 1),
    lambda: noise.flicker(K_V2, 1000, -1),
    lambda: noise.flicker(float("nan"), 1000, 1),
    lambda: noise.flicker(K_V2, 1000, 1, lowest_hz=0),
    lambda: noise.white(-1e-6, 1000, 1),
    lambda: noise.white(1e-6, 0, 1),
    lambda: noise.white(1e-6, 10.5, 1),
    lambda: noise.records(np.zeros(100), 1000, 0),
])
def test_bad_input_raises(call):
    with pytest.raises(ValueError):
        call()


@pytest.mark.parametrize("k_v2, clocks, seed, lowest_hz", [(1.6e-10, 4096, 5, None), (4.85e-11, 187000, 1001, 1.0),
                                                           (3e-11, 1088, 7, None)])
def test_bins_formed_in_place_equal_the_complex_formula(k_v2, clocks, seed, lowest_hz):
    """flicker forms each bin part by part; the plain complex formula must give the same sequence to the last bit."""
    length = noise.flicker_length(clocks, noise.CLOCK_HZ, lowest_hz)
    rng = np.random.default_rng(seed)
    frequencies = np.arange(1, length // 2 + 1) * noise.CLOCK_HZ / length
    scale = np.sqrt(k_v2 / frequencies * noise.CLOCK_HZ * length / 2)
    bins = np.zeros(length // 2 + 1, dtype=complex)
    bins[1:] = scale * (rng.standard_normal(length // 2) + 1j * rng.standard_normal(length // 2)) / np.sqrt(2)
    bins[-1] = 2 * bins[-1].real
    expected = np.fft.irfft(bins, n=length)[:clocks]
    assert np.array_equal(noise.flicker(k_v2, clocks, seed, noise.CLOCK_HZ, lowest_hz), expected)
