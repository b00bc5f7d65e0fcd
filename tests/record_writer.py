"""Frozen-pointer test records of an ideal loop"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.allocation import Pointer  # noqa: E402

ELEMENTS = 8
UNIT_VOLTS = 0.1
HALF_ELEMENT_VOLTS = 0.05
A1 = 0.2
A2 = 1.25
B2 = 0.5
THRESHOLDS = [j * 0.025 for j in range(-7, 8)]

# Spread the 38 uV in-band kT/C budget over every clock at OSR 32
NOISE_V = 0.215e-3


def intermediate_codes(code):
    """B_1..B_8 of one output code."""
    if code >= 9:
        return [1 if m <= code - 8 else 0 for m in range(1, 9)]
    return [-1 if m <= 8 - code else 0 for m in range(1, 9)]


def dac1_level(code, pointer, errors):
    """Element e takes B_m with m - 1 = (e + pointer) mod 8."""
    codes = intermediate_codes(code)
    total = sum(codes[(element + pointer) % ELEMENTS] * (1.0 + errors[element]) for element in range(ELEMENTS))
    return HALF_ELEMENT_VOLTS + UNIT_VOLTS * total


def pointer_sequence(clocks, ptr_set, freeze_clock=1, ptr_set_changes=None):
    """ptr of clocks 1 to clocks after the release, with freeze high from the clock that first samples it.

    The pointer is the allocation model's, so the records follow the logic's release sequence.
    """
    changes = dict(ptr_set_changes or {})
    pointer = Pointer()
    pointer.assert_reset()
    for _ in range(3):
        pointer.rise(int(freeze_clock <= 1), ptr_set)
    pointer.release_reset()
    pointers = []
    value = ptr_set
    for clock in range(1, clocks + 1):
        value = changes.get(clock, value)
        pointers.append(pointer.rise(int(clock >= freeze_clock), value))
    return pointers


def simulate(input_v, errors, pointers, offset_v=0.0, noise_v=NOISE_V, seed=1):
    """Codes of the loop for one ptr sequence, errors as fractions of a unit element."""
    errors = np.asarray(errors, dtype=float)
    rng = np.random.default_rng(seed)
    noise = rng.normal(0.0, noise_v, len(pointers))

    # Tabulate DAC1 level by code and pointer
    levels = [[dac1_level(code, pointer, errors) for pointer in range(ELEMENTS)] for code in range(16)]

    # Sample the input on the eight elements, as DAC1 does
    gain = 1.0 + errors.mean()

    i1 = i2 = 0.0
    codes = []
    for clock, pointer in enumerate(pointers):
        code = sum(1 for threshold in THRESHOLDS if i2 > threshold)
        dac2 = UNIT_VOLTS * (code - 7.5)
        i2 = i2 + A2 * i1 - B2 * dac2
        i1 = i1 + A1 * (gain * (input_v + offset_v + noise[clock]) - levels[code][pointer])
        codes.append(code)
    return codes


def write_record(path, input_v, codes, pointers, comment="DAC1 frozen-pointer record"):
    lines = [f"# {comment}", f"input_v {input_v}", f"clocks {len(codes)}", "clock code ptr"]
    lines += [f"{clock} {code} {pointer}" for clock, (code, pointer) in enumerate(zip(codes, pointers), 1)]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_set(folder, errors, input_v=0.175, clocks=16384, offset_v=0.0, seed=1, noise_v=NOISE_V):
    """One record at each frozen position, with freeze held through reset."""
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for position in range(ELEMENTS):
        pointers = pointer_sequence(clocks, position)
        codes = simulate(input_v, errors, pointers, offset_v, noise_v, seed + position)
        path = folder / f"position{position}.txt"
        paths.append(write_record(path, input_v, codes, pointers, comment=f"ideal loop, ptr_set {position}"))
    return paths
