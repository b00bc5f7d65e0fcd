"""Seeded white and flicker noise sequences"""

import numbers

import numpy as np

CLOCK_HZ = 8e6
SPAN = 4


def _check(level, clocks, seed, name):
    if isinstance(clocks, bool) or not isinstance(clocks, numbers.Integral) or clocks < 1:
        raise ValueError(f"clocks must be a positive integer, got {clocks!r}")
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral) or seed < 0:
        raise ValueError(f"seed must be a non-negative integer, got {seed!r}")
    if not np.isfinite(level) or level < 0:
        raise ValueError(f"{name} must be finite and not negative, got {level!r}")


def flicker_length(clocks, clock_hz=CLOCK_HZ, lowest_hz=None):
    """Length of the shaped period, a power of two of at least SPAN times clocks."""
    length = SPAN * clocks
    if lowest_hz is not None:
        if not lowest_hz > 0:
            raise ValueError(f"lowest_hz must be positive, got {lowest_hz!r}")
        length = max(length, int(np.ceil(clock_hz / lowest_hz)))
    return 1 << (length - 1).bit_length()


def flicker(k_v2, clocks, seed, clock_hz=CLOCK_HZ, lowest_hz=None):
    """Sequence in volts, one sample a clock, whose one-sided density is k_v2/f in V^2/Hz.

    The density holds from clock_hz / flicker_length() to clock_hz / 2, and is
    zero below. Records that must share one flicker drift are cut from one call.
    """
    _check(k_v2, clocks, seed, "k_v2")
    if not clock_hz > 0:
        raise ValueError(f"clock_hz must be positive, got {clock_hz!r}")
    length = flicker_length(clocks, clock_hz, lowest_hz)
    rng = np.random.default_rng(seed)

    # shape white Gaussian bins to K/f
    # A bin of the one-sided density S carries a mean |X|^2 of S fs N / 2 with
    # numpy's unscaled transform, and the Nyquist bin, which is real, S fs N.
    # Each bin is scale (a + jb) / sqrt(2) of two standard normals a and b, here formed
    # part by part in place: numpy divides a complex array by a real number as a product
    # with its reciprocal, so the bins are the same to the last bit
    # (tests/test_noise.py), and a period of 2^23 clocks takes about a tenth less time.
    frequencies = np.arange(1, length // 2 + 1) * clock_hz / length
    scale = np.sqrt(k_v2 / frequencies * clock_hz * length / 2)
    root = 1.0 / np.sqrt(2)
    bins = np.zeros(length // 2 + 1, dtype=complex)
    real = rng.standard_normal(length // 2)
    real *= scale
    real *= root
    imag = rng.standard_normal(length // 2)
    imag *= scale
    imag *= root
    bins.real[1:] = real
    bins.imag[1:] = imag
    bins[-1] = 2 * bins[-1].real

    # return the start of the period
    return np.fft.irfft(bins, n=length)[:clocks]


def white(rms_v, clocks, seed):
    """Gaussian sequence in volts of the given rms a clock."""
    _check(rms_v, clocks, seed, "rms_v")
    return rms_v * np.random.default_rng(seed).standard_normal(clocks)


def records(sequence, record_clocks, gap_clocks):
    """Records of record_clocks cut from one sequence, each followed by gap_clocks."""
    if record_clocks < 1 or gap_clocks < 0:
        raise ValueError(f"record of {record_clocks} and gap of {gap_clocks} clocks")
    step = record_clocks + gap_clocks
    count = (len(sequence) + gap_clocks) // step
    if count < 1:
        raise ValueError(f"a sequence of {len(sequence)} clocks holds no record of {record_clocks}")
    return [sequence[index * step:index * step + record_clocks] for index in range(count)]
