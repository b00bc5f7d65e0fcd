"""DAC2's in-band part over dies drawn at the kit's unit sigma."""

import copy
import sys
import time
from pathlib import Path

import numpy as np

from benches import modulator as bench
from model import dac2, spectrum
from model.modulator import ModelError, Parameters

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tests"))

from test_model import block_record  # noqa: E402

BUDGET_V = 20e-6
CELL = Path(__file__).resolve().parents[1] / "cells" / "dac2.spice"
DIES = 150
# The die seeds stay clear of the modulator bench's trip-point, DAC2 and sweep seeds.
DIE_SEED = 40000
# Bit share errors in % of the total, summing to zero
PATTERNS = {"alternating 0.0229 %": [-0.0229, 0.0229, -0.0229, 0.0229],
            "bit 0 alone 0.030 %": None}


def with_shares(parameters, shares):
    model = copy.deepcopy(parameters)
    model.dac2_weights_v = [float(weight) for weight in sum(parameters.dac2_weights_v) * np.asarray(shares)]
    return model


def pattern_shares(name):
    binary = 2.0 ** np.arange(dac2.BITS) / (2 ** dac2.BITS - 1)
    if PATTERNS[name] is None:
        return dac2.planted_shares(0, 0.030 / 100)
    return binary + np.asarray(PATTERNS[name]) / 100


def scaled_areas(areas, factor):
    return {side: [[area * factor for area in bit] for bit in bits] for side, bits in areas.items()}


def die_parts(parameters, record, areas, bases):
    """The worst tone's DAC2 part of every die, in V rms."""
    parts = []
    for die in range(DIES):
        drawn = dac2.drawn(record["dac2"], areas, DIE_SEED + die)
        model = copy.deepcopy(parameters)
        model.dac2_weights_v = dac2.weights(drawn, record["loop"]["dac2_scale_v"])
        parts.append(max(bench.dac2_parts(model, bases).values()))
    return np.array(parts)


def main():
    started = time.process_time()
    record = block_record()
    parameters = Parameters.from_blocks(record, 27.0, "tests/test_model.py block record")
    print(f"DAC2 part at -3 dBFS on the ideal loop of the block record of tests/test_model.py (input gain "
          f"{parameters.input_gain}, interstage gain {parameters.interstage_gain}, DAC2 scale "
          f"{sum(parameters.dac2_weights_v):.3f} V), {bench.LENGTH} clocks, {bench.TABLE_PHASES} tone phases, "
          f"the worst of {', '.join(bench.kilohertz(tone) for tone in bench.tone_bins())}", flush=True)
    bases = bench.dac2_bases(parameters)

    # known share patterns
    for name in PATTERNS:
        parts = bench.dac2_parts(with_shares(parameters, pattern_shares(name)), bases)
        print(f"{name}: " + ", ".join(f"{part * 1e6:.2f} uV at {number * spectrum.CLOCK_HZ / bench.LENGTH / 1e3:.2f} "
                                      f"kHz" for number, part in parts.items()), flush=True)

    # dies at the cell's units and at twice their area
    areas = dac2.unit_areas(CELL)
    for factor, title in ((1, "the units of cells/dac2.spice"), (2, "units of twice that area")):
        parts = die_parts(parameters, record, scaled_areas(areas, factor), bases)
        sigma = dac2.unit_sigma(areas["p"][0][0] * factor) * 100
        print(f"{DIES} dies at {title} ({sigma:.3f} % a unit), seeds {DIE_SEED} on: median "
              f"{np.median(parts) * 1e6:.2f} uV, 90th percentile {np.percentile(parts, 90) * 1e6:.2f} uV, "
              f"{int(np.sum(parts > BUDGET_V))} above {BUDGET_V * 1e6:.0f} uV", flush=True)
    print(f"study took {time.process_time() - started:.1f} s CPU")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"dac2_sizing: {error}", file=sys.stderr)
        sys.exit(1)
