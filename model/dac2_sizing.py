"""DAC2 bit share bound from its error table part."""

import dataclasses
import math
import sys
import time
from pathlib import Path

from benches import model as bench
from model import dac2, ideal, spectrum
from model.modulator import ModelError, Parameters

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tests"))

from test_model import block_record  # noqa: E402

BUDGET_V = 20e-6
GRID_PCT = (0.02, 0.04, 0.08, 0.16)


def planted(parameters, bit, share):
    """The parameters with one DAC2 bit's share of the total moved by share, the others taking it up."""
    total = sum(parameters.dac2_weights_v)
    return dataclasses.replace(parameters, dac2_weights_v=[float(weight) for weight in
                                                           total * dac2.planted_shares(bit, share)])


def dac2_part_v(parameters, bin_number, base):
    """DAC2's part of the error table in V rms, its run's remainder less the ideal loop's remainders base."""
    floor = ideal.ideal(parameters)
    _, model, reference = bench.error_parts(parameters)["dac2"]
    if reference != "floor":
        raise ModelError(f"the error table takes DAC2 against {reference}, not the ideal loop")
    runs = bench.remainders(floor, bench.table_runs(model, bin_number))
    return math.sqrt(bench.in_band_powers((run - kept for run, kept in zip(runs, base)), bin_number).mean())


def worst_part(parameters, bases, share_pct):
    """DAC2's part at every tone, bit and sign for one share error, and the worst of them."""
    parts = {}
    for bin_number, base in bases.items():
        for bit in range(dac2.BITS):
            for sign in (1, -1):
                model = planted(parameters, bit, sign * share_pct / 100)
                if abs(dac2.mismatch_pct({"p_f": model.dac2_weights_v, "n_f": model.dac2_weights_v}) - share_pct) \
                        > 1e-9:
                    raise ModelError(f"a planted share error of {share_pct} % on bit {bit} does not read as its figure")
                parts[bin_number, bit, sign] = dac2_part_v(model, bin_number, base)
    return parts, max(parts.values())


def print_rows(share_pct, parts):
    for bin_number in sorted({key[0] for key in parts}):
        values = [parts[bin_number, bit, sign] * 1e6 for bit in range(dac2.BITS) for sign in (1, -1)]
        print(f"{share_pct:9.4f} %  {bin_number * spectrum.CLOCK_HZ / bench.LENGTH / 1e3:6.2f} kHz  "
              + "  ".join(f"{value:6.2f}" for value in values) + f"  {max(values):6.2f}", flush=True)


def main():
    started = time.process_time()
    parameters = Parameters.from_blocks(block_record(), 27.0, "tests/test_model.py block record")
    print(f"DAC2 part of the error table at -3 dBFS on the ideal loop of the block record of tests/test_model.py "
          f"(input gain {parameters.input_gain}, interstage gain {parameters.interstage_gain}, DAC2 scale "
          f"{sum(parameters.dac2_weights_v):.3f} V, trip points {(parameters.trips_v[1] - parameters.trips_v[0]) * 1e3:.0f} "
          f"mV apart), {bench.LENGTH} clocks, {bench.TABLE_PHASES} tone phases")
    print("a share error x is added to one bit's share of DAC2's total and taken from the other bits in proportion, "
          "so that the total is kept and the worst bit's figure dac2_mismatch_pct reads x")
    floor = ideal.ideal(parameters)
    bases = {}
    for frequency in bench.TONES_HZ:
        bin_number = spectrum.coherent_bin(frequency, bench.LENGTH)
        bases[bin_number] = bench.remainders(floor, bench.table_runs(floor, bin_number))

    # coarse grid
    print("part in uV rms in band, by bit and sign of the planted error")
    print("    share        tone  " + "  ".join(f"b{bit} {'+' if sign > 0 else '-'}  " for bit in range(dac2.BITS)
                                            for sign in (1, -1)) + "  worst")
    worst = {}
    for share_pct in GRID_PCT:
        parts, worst[share_pct] = worst_part(parameters, bases, share_pct)
        print_rows(share_pct, parts)
    passing = [share for share in GRID_PCT if worst[share] <= BUDGET_V]
    failing = [share for share in GRID_PCT if worst[share] > BUDGET_V]
    if not passing or not failing or max(passing) > min(failing):
        raise ModelError(f"the grid {GRID_PCT} % does not bracket {BUDGET_V * 1e6:.0f} uV once: "
                         f"{[round(worst[share] * 1e6, 2) for share in GRID_PCT]} uV")
    low, high = max(passing), min(failing)
    estimate = low + (BUDGET_V - worst[low]) * (high - low) / (worst[high] - worst[low])

    # walk the two-figure values to the largest that holds the budget
    exponent = math.floor(math.log10(estimate)) - 1
    mantissa = math.floor(estimate / 10 ** exponent + 1e-9)

    def share_of(mantissa, exponent):
        return round(mantissa * 10 ** exponent, 12)

    def tried(mantissa, exponent):
        share = share_of(mantissa, exponent)
        if share not in worst:
            parts, worst[share] = worst_part(parameters, bases, share)
            print_rows(share, parts)
        return worst[share]

    while tried(mantissa, exponent) > BUDGET_V:
        mantissa, exponent = (mantissa - 1, exponent) if mantissa > 10 else (99, exponent - 1)
    while tried(*((mantissa + 1, exponent) if mantissa < 99 else (10, exponent + 1))) <= BUDGET_V:
        mantissa, exponent = (mantissa + 1, exponent) if mantissa < 99 else (10, exponent + 1)
    bound = share_of(mantissa, exponent)
    above = share_of(*((mantissa + 1, exponent) if mantissa < 99 else (10, exponent + 1)))
    crossing = bound + (BUDGET_V - worst[bound]) * (above - bound) / (worst[above] - worst[bound])
    print(f"largest share error with the worst part at or under {BUDGET_V * 1e6:.0f} uV: about {crossing:.4f} % "
          f"between {bound} % ({worst[bound] * 1e6:.2f} uV) and {above} % ({worst[above] * 1e6:.2f} uV)")
    print(f"bound, rounded down to two significant figures: {bound} %")
    print(f"sizing took {time.process_time() - started:.1f} s CPU")
    return bound


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"dac2_sizing: {error}", file=sys.stderr)
        sys.exit(1)
