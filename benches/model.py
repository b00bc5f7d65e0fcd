"""Model figures at one corner or sample from its own block runs."""

import copy
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import blocks, corner, procedure, spectrum  # noqa: E402
from model.modulator import CLOCK_HZ, ModelError, simulate  # noqa: E402
from model.noise import flicker, records, white  # noqa: E402

# SNDR records
LENGTH = 65536
WARM_UP = 512
AMPLITUDE_V = 0.8 * 10 ** (-3 / 20)
TONES_HZ = (20e3, 120e3)
TRIP_SIGMA_V = 6e-3
TRIP_SIGMA_NEXT_V = 3e-3
TRIP_DRAWS = 4

# Overload check
# The chopped offset steps I1 at every toggle and reaches I2 and the flash at
# 4 MHz, so the -3 dBFS tone runs with three times the ota1_offset bound.
OFFSET_SIGMA_V = 1.5e-3

# Element test
# +0.175 V lies between the code 9 and code 10 levels (0.15 V and 0.25 V), so the
# input sets the mix of the two codes. On a level the loop's limit cycles, which
# move with the device's offset and noise, would set it.
RECORD_CLOCKS = 16384
RECORD_INPUT_V = 0.175
RECORD_GAP_CLOCKS = 8000
LARGEST_PCT = 0.5
RANDOM_SEEDS = tuple(range(11, 18))


def tone_sndr(parameters, bin_number, trip_errors, frozen=None, seed=None, chop=True):
    inputs = np.concatenate([np.zeros(WARM_UP), spectrum.tone(AMPLITUDE_V, bin_number, LENGTH)])
    record = simulate(parameters, inputs, trip_errors, frozen=frozen, seed=bin_number if seed is None else seed,
                      chop=chop)
    return spectrum.sndr_db(record.levels_v[WARM_UP:], bin_number), record


def at_sample():
    return bool(os.environ.get("SIGNOFF_SEED"))


def trip_draws(sigma_v=TRIP_SIGMA_V):
    """Trip-point errors added at a corner, which has no mismatch of its own; none at a sample."""
    if at_sample():
        return {"the sample's own trip points": None}
    return {f"draw {draw} at {sigma_v * 1e3:.0f} mV": np.random.default_rng(draw).normal(0.0, sigma_v, 15)
            for draw in range(1, TRIP_DRAWS + 1)}


def worst_sndr(parameters, sigma_v=TRIP_SIGMA_V, chop=True):
    worst = None
    for name, errors in trip_draws(sigma_v).items():
        for frequency in TONES_HZ:
            bin_number = spectrum.coherent_bin(frequency, LENGTH)
            sndr, _ = tone_sndr(parameters, bin_number, errors, chop=chop)
            print(f"chopper {'on' if chop else 'off'}, {name}, tone {bin_number * CLOCK_HZ / LENGTH / 1e3:.2f} kHz: "
                  f"SNDR {sndr:.2f} dB", flush=True)
            worst = sndr if worst is None else min(worst, sndr)
    return worst


def overload_margin(parameters):
    """I2 against the flash's overload edges and the SNDR on the -3 dBFS tone, offset at plus and minus 3 sigma.

    The edges lie half a mean trip spacing beyond the outer trip points, where the
    quantization error leaves its half step. Returns the least margin, negative where
    I2 passes an edge, and the lower SNDR.
    """
    trips = np.sort(parameters.trips_v)
    half_step = (trips[-1] - trips[0]) / (len(trips) - 1) / 2
    bin_number = spectrum.coherent_bin(TONES_HZ[0], LENGTH)
    margins, sndrs = [], []
    for sign in (1, -1):
        shifted = copy.deepcopy(parameters)
        shifted.ota_offset_v = parameters.ota_offset_v + sign * 3 * OFFSET_SIGMA_V
        sndr, record = tone_sndr(shifted, bin_number, None)
        states = record.second[WARM_UP:]
        margin = min(trips[-1] + half_step - states.max(), states.min() - (trips[0] - half_step))
        print(f"OTA offset {shifted.ota_offset_v * 1e3:+.2f} mV: I2 from {states.min():+.4f} to {states.max():+.4f} V, "
              f"overload edges {trips[0] - half_step:+.4f} and {trips[-1] + half_step:+.4f} V, "
              f"margin {margin * 1e3:.1f} mV, SNDR {sndr:.2f} dB", flush=True)
        margins.append(margin)
        sndrs.append(sndr)
    return min(margins), min(sndrs)


def mismatch_suppression(parameters):
    """In-band element error with the pointer frozen at 0 against rotation, in dB."""
    bin_number = spectrum.coherent_bin(TONES_HZ[0], LENGTH)
    _, rotating = tone_sndr(parameters, bin_number, None)
    _, frozen = tone_sndr(parameters, bin_number, None, frozen=0)
    rotating_rms = spectrum.in_band_rms(rotating.element_error_v[WARM_UP:])
    frozen_rms = spectrum.in_band_rms(frozen.element_error_v[WARM_UP:])
    if rotating_rms <= 0 or frozen_rms <= 0:
        raise ModelError("the element errors give no in-band power")
    print(f"element error in band: {rotating_rms * 1e6:.3f} uV rotating, {frozen_rms * 1e6:.3f} uV frozen")
    return 20 * np.log10(frozen_rms / rotating_rms)


def injected_sets():
    """A known alternating set and fixed-seed random sets, each summing to zero, largest 0.5 %."""
    sets = {"alternating": np.array([LARGEST_PCT, -LARGEST_PCT] * 4)}
    for seed in RANDOM_SEEDS:
        errors = np.random.default_rng(seed).uniform(-1.0, 1.0, 8)
        errors -= errors.mean()
        sets[f"random seed {seed}"] = errors * LARGEST_PCT / np.abs(errors).max()
    return sets


def with_errors(parameters, errors_pct):
    changed = copy.deepcopy(parameters)
    scale = 1 + np.asarray(errors_pct) / 100
    changed.element_plus_v = list(np.multiply(parameters.element_plus_v, scale))
    changed.element_minus_v = list(np.multiply(parameters.element_minus_v, scale))
    return changed


def test_noise(parameters, seed):
    """Input noise of the eight records of one device, the flicker part continuous across them.

    A tester leaves RECORD_GAP_CLOCKS (1 ms) between two records to set ptr_set, pulse rst_n and
    start the next capture, and the OTA's 1/f noise runs on through the gap. The flicker part
    holds K/f down to 1 Hz, the lower edge of the band that int1_noise integrates.
    """
    span = 8 * RECORD_CLOCKS + 7 * RECORD_GAP_CLOCKS
    slow = flicker(parameters.ota_flicker_k, span, seed + 1, CLOCK_HZ, lowest_hz=1.0)
    return [(white(parameters.white_noise_v, RECORD_CLOCKS, seed + 10 + position), drift)
            for position, drift in enumerate(records(slow, RECORD_CLOCKS, RECORD_GAP_CLOCKS))]


def element_recovery(parameters, folder, chop=True):
    """Worst recovered element error over every injected set, each with its own noise seeds.

    Returns None when the procedure refuses any set, since the device then has no recovery at this level.
    """
    worst = 0.0
    refused = []
    sets = injected_sets()
    for number, (name, errors) in enumerate(sets.items()):
        model = with_errors(parameters, errors)
        elements = np.asarray(model.element_plus_v)
        expected = 100 * (elements / elements.mean() - 1)
        noises = test_noise(model, 1000 * (number + 1))

        # one record at each frozen position, freeze held through reset
        paths = []
        for position in range(8):
            white_v, ota_v = noises[position]
            run = simulate(model, np.full(RECORD_CLOCKS, RECORD_INPUT_V), frozen=position, noise_v=white_v,
                           ota_v=ota_v, chop=chop)
            path = folder / name.replace(" ", "_") / f"position{position}.txt"
            path.parent.mkdir(parents=True, exist_ok=True)
            paths.append(procedure.write_record(path, RECORD_INPUT_V, run.codes, run.pointers,
                                                comment=f"model record at {parameters.label}, ptr_set {position}"))
        print(f"chopper {'on' if chop else 'off'}, {name}: injected {np.round(errors, 4).tolist()} %")
        print(f"  model elements against their mean {np.round(expected, 4).tolist()} %")
        try:
            recovery = procedure.recover([procedure.read_record(path) for path in paths])
        except procedure.RecordError as error:
            print(f"  refused: {error}", flush=True)
            refused.append(name)
            continue
        miss = float(np.abs(recovery.errors_pct - expected).max())
        worst = max(worst, miss)
        print(f"  recovered {np.round(recovery.errors_pct, 4).tolist()} %, offset {recovery.offset_mv:+.4f} mV, "
              f"smallest singular value {recovery.singular_values.min():.3f}, worst miss {miss:.4f} %", flush=True)
    if refused:
        print(f"element recovery refused for {len(refused)} of {len(sets)} sets ({', '.join(refused)}), "
              f"so this device has no error_pct")
        return None
    return worst


def main():
    folder = Path(corner.environment("SIGNOFF_DIR"))
    parameters = corner.parameters(folder / "blocks")
    print(f"model at {parameters.label}: white input noise {parameters.white_noise_v * 1e6:.1f} uV rms a clock "
          f"(kT/C {parameters.ktc_noise_v * 1e6:.1f} uV, OTA {parameters.ota_white_v * 1e6:.1f} uV), "
          f"OTA flicker {parameters.ota_flicker_k:.3g} V^2 / f", flush=True)

    print(f"OTA1 offset {parameters.ota_offset_v * 1e3:+.3f} mV, I1 step {parameters.chop_step_gain:.3f} times "
          f"each change of it at a chopper toggle", flush=True)

    sndr = worst_sndr(parameters)
    sndr_unchopped = worst_sndr(parameters, chop=False)
    sndr_next = None if at_sample() else worst_sndr(parameters, TRIP_SIGMA_NEXT_V)
    suppression = mismatch_suppression(parameters)
    margin, offset_sndr = overload_margin(parameters)
    error = element_recovery(parameters, folder / "records")
    error_unchopped = None if at_sample() else element_recovery(parameters, folder / "records_unchopped", chop=False)

    print("SNDR and element recovery are estimates: their noise includes the OTA noise estimate from .noise")
    print(f"sndr_db = {sndr:.3f}")
    print(f"mismatch_suppression_db = {suppression:.3f}")
    if error is not None:
        print(f"error_pct = {error:.5f}")
    print("reported: the chopper off, the trip points drawn at the comparator's next bound, and I2's margin and the "
          "SNDR with the OTA offset at 3 sigma")
    print(f"sndr_unchopped_db = {sndr_unchopped:.3f}")
    if sndr_next is not None:
        print(f"sndr_3mv_db = {sndr_next:.3f}")
    print(f"overload_margin_mv = {margin * 1e3:.2f}")
    print(f"offset_sndr_db = {offset_sndr:.3f}")
    if error_unchopped is not None:
        print(f"error_unchopped_pct = {error_unchopped:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, blocks.BlockError, procedure.RecordError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
