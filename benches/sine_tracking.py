#!/usr/bin/env python3
"""Sine tracking of the modulator's code record."""

import math
import os
import sys

import numpy as np

DECIMATION = 8
LEVEL_STEP_V = 0.1
MID_CODE = 7.5
STF_DELAY_CLOCKS = 2
GAIN_TOLERANCE_DB = 1.0
PHASE_TOLERANCE_DEG = 20.0
AGREEMENT_CAP_DB = 200.0
STIMULUS_KEYS = ("frequency_hz", "amplitude_v", "clock_s", "first_clock_s",
                 "sample_offset_s", "phase_rad", "settle_clocks", "record_clocks")


class RecordError(Exception):
    pass


def read_codes(path):
    """Read the wrdata record of clock index and code, one pair a line."""
    if not os.path.isfile(path):
        raise RecordError(f"code record {path} is missing")
    clocks, codes = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise RecordError(f"{path}:{number}: expected clock and code, got {line.strip()!r}")
            try:
                clock, code = float(fields[0]), float(fields[1])
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if clock != round(clock) or code != round(code) or not 0 <= code <= 15:
                raise RecordError(f"{path}:{number}: clock {clock} code {code} is not a 4-bit code")
            clocks.append(int(round(clock)))
            codes.append(int(round(code)))
    if clocks != list(range(len(clocks))):
        raise RecordError(f"{path}: clock indices are not 0, 1, 2, ...")
    return np.array(codes)


def read_stimulus(path):
    """Read the key and value lines that the deck writes about its input sine."""
    if not os.path.isfile(path):
        raise RecordError(f"stimulus file {path} is missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 or fields[0] not in STIMULUS_KEYS:
                raise RecordError(f"{path}:{number}: unexpected line {line.strip()!r}")
            try:
                values[fields[0]] = float(fields[1])
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    missing = [key for key in STIMULUS_KEYS if key not in values]
    if missing:
        raise RecordError(f"{path}: missing {', '.join(missing)}")
    return values


def sinc3_kernel(decimation=DECIMATION):
    box = np.ones(decimation) / decimation
    return np.convolve(np.convolve(box, box), box)


def sinc3_gain(omega, decimation=DECIMATION):
    """Magnitude of the sinc3 filter at omega radians per clock."""
    if omega == 0:
        return 1.0
    return abs(math.sin(decimation * omega / 2) / (decimation * math.sin(omega / 2))) ** 3


def fit_sine(samples, omega, start_index):
    """Least-squares fit of a cos + b sin + offset at a known frequency."""
    index = start_index + np.arange(len(samples))
    basis = np.column_stack([np.cos(omega * index), np.sin(omega * index), np.ones(len(samples))])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return coefficients, basis @ coefficients


def track(levels, stimulus, first_clock):
    """Filter the input-referred levels and compare them with the known sine.

    levels[k] belongs to clock first_clock + k. The input sampled at clock n
    reaches the code of clock n + 2.
    """
    clock = stimulus["clock_s"]
    omega = 2 * math.pi * stimulus["frequency_hz"] * clock
    kernel = sinc3_kernel()
    delay = (len(kernel) - 1) / 2
    filtered = decimate(levels)
    if len(filtered) < 2 * math.pi / omega:
        raise RecordError("record shorter than one period after filtering")

    # fit on the clock index of each filtered sample's centre
    start = first_clock + (len(kernel) - 1) - delay
    coefficients, fitted = fit_sine(filtered, omega, start)
    residual = filtered - fitted
    amplitude = math.hypot(coefficients[0], coefficients[1])
    residual_rms = math.sqrt(float(np.mean(residual ** 2)))
    tracking_db = 20 * math.log10((amplitude / math.sqrt(2)) / max(residual_rms, 1e-15))

    # expected sine at the same clock index, through the loop delay and the filter
    sample_time0 = stimulus["first_clock_s"] + stimulus["sample_offset_s"] - STF_DELAY_CLOCKS * clock
    expected_amplitude = stimulus["amplitude_v"] * sinc3_gain(omega)
    phase0 = 2 * math.pi * stimulus["frequency_hz"] * sample_time0 + stimulus["phase_rad"]
    fitted_phase = math.atan2(coefficients[0], coefficients[1])
    phase_error = math.degrees(math.remainder(fitted_phase - phase0, 2 * math.pi))
    gain_error_db = 20 * math.log10(max(amplitude, 1e-15) / expected_amplitude)
    return {
        "tracking_db": tracking_db,
        "gain_error_db": gain_error_db,
        "phase_error_deg": phase_error,
        "fitted_amplitude_v": amplitude,
    }


def decimate(levels):
    """Sinc3 output at every clock, over the clocks that fill the whole kernel."""
    return np.convolve(levels, sinc3_kernel(), mode="valid")


def agreement_db(levels, other_levels, amplitude_v, omega):
    """Rms of the difference of two decimated records, in dB below the decimated input sine.

    Both records hold one input-referred level a clock over the same clocks.
    Identical records give AGREEMENT_CAP_DB.
    """
    first = np.asarray(levels, dtype=float)
    second = np.asarray(other_levels, dtype=float)
    if first.ndim != 1 or second.ndim != 1 or len(first) != len(second):
        raise RecordError(f"records of {first.size} and {second.size} clocks cannot be compared")
    if len(first) <= len(sinc3_kernel()):
        raise RecordError(f"a record of {len(first)} clocks is shorter than the filter")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise RecordError("a record holds a value that is not a number")
    if not amplitude_v > 0:
        raise RecordError(f"input amplitude {amplitude_v} is not positive")
    signal_rms = amplitude_v * sinc3_gain(omega) / math.sqrt(2)
    difference_rms = math.sqrt(float(np.mean((decimate(first) - decimate(second)) ** 2)))
    if difference_rms == 0:
        return AGREEMENT_CAP_DB
    return min(20 * math.log10(signal_rms / difference_rms), AGREEMENT_CAP_DB)


def check_codes(codes, count, name):
    """Codes of one record as levels, refused unless they are count 4-bit codes."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or len(codes) != count:
        raise RecordError(f"the {name} record holds {codes.size} codes, {count} expected")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)) or np.any((codes < 0) | (codes > 15)):
        raise RecordError(f"the {name} record holds a value that is not a 4-bit code")
    return LEVEL_STEP_V * (codes.astype(float) - MID_CODE)


def check(result):
    if abs(result["gain_error_db"]) > GAIN_TOLERANCE_DB:
        raise RecordError(f"fitted amplitude is {result['gain_error_db']:.2f} dB from the input sine")
    if abs(result["phase_error_deg"]) > PHASE_TOLERANCE_DEG:
        raise RecordError(f"fitted phase is {result['phase_error_deg']:.1f} deg from the input sine")


def analyse(folder):
    stimulus = read_stimulus(os.path.join(folder, "stimulus.txt"))
    codes = read_codes(os.path.join(folder, "codes.txt"))
    settle = int(stimulus["settle_clocks"])
    count = int(stimulus["record_clocks"])
    if len(codes) < settle + count:
        raise RecordError(f"code record holds {len(codes)} clocks, {settle + count} expected")
    result = track(check_codes(codes[settle:settle + count], count, "code"), stimulus, settle)
    check(result)
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"sine tracking: reading the record in {folder}")
    try:
        result = analyse(folder)
    except RecordError as error:
        print(f"sine tracking failed: {error}")
        return 1
    for name in ("gain_error_db", "phase_error_deg", "fitted_amplitude_v"):
        print(f"{name} = {result[name]:.6g}")
    print(f"tracking_db = {result['tracking_db']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
