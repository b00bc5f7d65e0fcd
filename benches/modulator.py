"""Whole-circuit DC record on transistors, and the model from the same block runs."""

import copy
import dataclasses
import functools
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, corner, dac2, ideal, procedure, spectrum  # noqa: E402
from model.blocks import flash_trip  # noqa: E402
from model.modulator import (CLOCK_HZ, ELEMENTS, LEVEL_STEP_V, ModelError, chop_states, simulate,  # noqa: E402
                             simulate_many)
from model.noise import flicker, records, white  # noqa: E402

# DC record
DECK = ROOT / "benches" / "modulator_dc.sp"
SETTLE_CLOCKS = 24
CLOCKS = 120
INPUT_V = 0.25
FIGURES = ["dc_error_mv", "power_mw", "code_errors", "pointer_errors", "element_errors", "chopper_errors"]
NUMBERS = r'"?([-+\deE. ]+)"?'
LEVEL_CODE = 10
EXCURSION_CODES = 2
STEP_SHARE = 0.05
STEP_UNCERTAINTIES = 2

# SNDR records
LENGTH = 65536
WARM_UP = 512
AMPLITUDE_V = 0.8 * 10 ** (-3 / 20)
SPREAD_TONES_HZ = (10e3, 20e3, 31e3, 50e3, 83e3, 100e3, 120e3)
# The harmonic tones put their second, third or fifth harmonic in the band's top bins, where
# the first-order shaped DAC2 error and the second-order shaped trip-point errors are least
# suppressed, so each is the highest odd bin whose harmonic still lies in the band.
HARMONICS = (2, 3, 5)
# The suppression and overload records keep the tone of their rows.
SUPPRESSION_TONE_HZ = 20e3


def harmonic_bin(harmonic, length):
    """The highest odd bin of a record of length clocks whose harmonic lies in the band."""
    if not isinstance(harmonic, int) or harmonic < 2:
        raise ModelError(f"no harmonic tone for harmonic {harmonic!r}")
    top = int(spectrum.BAND_HZ * length / CLOCK_HZ) // harmonic
    return top if top % 2 else top - 1


TONES_HZ = tuple(sorted(SPREAD_TONES_HZ + tuple(harmonic_bin(harmonic, LENGTH) * CLOCK_HZ / LENGTH
                                                 for harmonic in HARMONICS)))
# the specification's SNDR, which the bench prints each condition's margin to
SNDR_ROW_DB = 70
TRIP_SIGMA_V = 1e-3
TRIP_SIGMA_NEXT_V = 0.5e-3
TRIP_DRAWS = 4
# Each trip-point draw at a corner draws DAC2's units from seed DAC2_SEED + draw
DAC2_SEED = 9000

# Overload check
# The chopped offset steps I1 at every toggle and reaches I2 and the flash at
# 4 MHz, so the -3 dBFS tone runs with three times the ota1_offset bound.
OFFSET_SIGMA_V = 1.5e-3

# Element test
# Every level of procedure.LEVELS_V lies halfway between two quantizer levels, so
# the input sets the mix of the two codes. On a level the loop's limit cycles,
# which move with the device's offset and noise, would set it. The search draws
# include the SNDR row's four (seeds 1 to 4) and seed 11, whose comparators 8
# and 9 (+0.75 and -1.85 mV at the 1 mV row, +4.5 and -11.1 mV at the 6 mV row
# before it) leave the code 9 bin narrowest at +0.175 V.
RECORD_CLOCKS = 16384
RECORD_GAP_CLOCKS = 8000
LARGEST_PCT = 0.5
RANDOM_SEEDS = tuple(range(11, 18))
SEARCH_DRAWS = 200
SHORT_CLOCKS = procedure.SETTLING_CLOCKS + procedure.MINIMUM_WINDOW_CLOCKS
SHORT_POSITION = 0
SHORT_SEED = 5000
# A refused device has no recovered errors, so it prints this, which fails the 0.02 % row.
REFUSED_PCT = 100.0

# Error table
TABLE_PHASES = 4
TABLE_SEED = 101

# DC sweep in both allocation modes
# Each input's record holds 16384 clocks after the warm-up, so the band is 256 bins of
# 488 Hz. The DC bin and its two leakage neighbours then take the lowest 1.5 kHz, where
# an idle tone of the first-order shaped element error has about a hundredth of the
# amplitude that it has at the band edge, and an input's figure is the power of the 254
# bins above them.
SWEEP_STEP_V = 0.0125
SWEEP_COARSE_V = tuple(round(step * SWEEP_STEP_V, 4) for step in range(-32, 33))
SWEEP_CLOCKS = 16384
SWEEP_FILE = "dc_sweep.txt"

# Fine steps beside the quantizer levels
# The ideal loop holds one code at each quantizer level, (n - 7.5) x 0.1 V, and repeats
# a pattern of 4, 8 or 16 clocks at every other point of the 12.5 mV grid
# (tests/test_dc_sweep.py), so the coarse grid puts every tone of the element error
# above the band. Just beside a level the pattern drifts slowly, and data-weighted
# rotation, which gives out few elements a clock there, leaves idle tones in band.
SWEEP_LEVELS_V = tuple(round((code - 7.5) * LEVEL_STEP_V, 4) for code in range(16)
                       if abs(code - 7.5) * LEVEL_STEP_V < SWEEP_COARSE_V[-1])
SWEEP_FINE_STEP_V = 0.001
SWEEP_WINDOW_STEPS = 4

# Element sets of the sweep
# Beside the block runs' own elements, each drawn set takes every element's p and n
# unit at the kit's capacitor sigma for the 6.4 um square unit of DAC1 (0.156 %).
SWEEP_UNIT_AREA_UM2 = 6.4 ** 2
SWEEP_ELEMENT_SEEDS = (7001, 7002)

# The sweep's noise seeds stay clear of those of the other records, each of which lies
# less than 9100 above a multiple of 100000.
SWEEP_SEED = 30000


def printed_vector(log, name, count):
    """A vector that the deck echoed as 'name: v0 v1 ...', one value a clock."""
    found = re.search(name + ": " + NUMBERS, log)
    if not found:
        raise ModelError(f"the transistor run printed no {name}")
    values = [float(word) for word in found[1].split()]
    if len(values) != count:
        raise ModelError(f"the transistor run printed {len(values)} values of {name}, not {count}")
    return np.array(values)


def transistor_run(folder):
    """Run the DC deck after this corner's header and netlist.

    Returns its printed figures, and its codes and I1 at the end of phase 1 and
    of phase 2, each indexed by clock number.
    """
    log, values, _ = corner.transistor_run(DECK, folder, FIGURES + ["start_i1_v", "start_i2_v", "mean_code"])
    codes = printed_vector(log, "clock codes", CLOCKS)
    sampled = printed_vector(log, "clock i1 sampled", CLOCKS)
    integrated = printed_vector(log, "clock i1 integrated", CLOCKS)
    return values, codes, sampled, integrated


def toggle_steps(sampled, integrated, start_v):
    """I1 step across each gap before phase 1: I1 at the end of phase 1 less I1 at the end of the phase 2 before it.

    CI1 keeps its charge in phase 1, so the step leaves out the loop's own
    integration and holds the toggle and what else the gap and phase 1 move the
    same way at every clock, which step_amplitude cancels. sampled and
    integrated hold one value a clock from the first clock on, and start_v is I1
    at the end of the phase 2 before the first clock.
    """
    before = np.concatenate([[start_v], integrated[:-1]])
    return np.asarray(sampled) - before


def step_amplitude(steps, directions):
    """Mean step per toggle, signed by the toggle's direction (+1 straight to crossed, -1 back, 0 none)."""
    directions = np.asarray(directions, dtype=float)
    toggles = np.abs(directions).sum()
    if len(steps) != len(directions) or toggles == 0:
        raise ModelError(f"{len(steps)} steps against {len(directions)} toggle directions, {toggles:.0f} toggles")
    return float(np.dot(steps, directions) / toggles)


def step_uncertainty(steps, directions):
    """Standard error of step_amplitude, from the scatter of the steps about the mean of their own direction.

    The scatter is taken about each direction's own mean because what moves I1 the
    same way at every toggle (the gap kick) cancels in step_amplitude over equal
    counts of both directions, and would otherwise count as scatter. The steps are
    taken as independent from toggle to toggle, though they follow the code of
    their clock. In a scratch run of this bench at tt samples 1 and 2 on the working
    tree of 0adb2b6 (transistors, extracted DAC1) the steps scattered by 51 to 70 uV,
    which gave 6.95 and 5.91 uV, and batch means of one to eight toggle pairs gave
    3.1 to 6.6 and 3.9 to 6.9 uV.
    """
    steps, directions = np.asarray(steps, dtype=float), np.asarray(directions, dtype=float)
    if steps.shape != directions.shape or steps.ndim != 1:
        raise ModelError(f"{steps.shape} steps against {directions.shape} toggle directions")
    if not np.isfinite(steps).all():
        raise ModelError("a toggle step is not a number")
    toggles = np.abs(directions).sum()
    variance = 0.0
    for direction in (1, -1):
        own = steps[directions == direction]
        if len(own) < 2:
            raise ModelError(f"{len(own)} toggles of direction {direction:+d}, so their scatter cannot be formed")
        variance += len(own) * own.var(ddof=1)
    return float(np.sqrt(variance) / toggles)


def step_deviation(model_step, transistor_step, uncertainty):
    """The model's step less the transistors' over the larger of 5 % of the transistors' step and two of its
    uncertainties.

    The scale takes the sign of the transistors' step, so a model step too large in size reads
    positive at either sign of OTA1's offset.
    """
    if uncertainty is None:
        raise ModelError("the transistors' I1 step has no uncertainty")
    if not all(np.isfinite(value) for value in (model_step, transistor_step, uncertainty)):
        raise ModelError(f"no model step ({model_step}), transistor step ({transistor_step}) or its uncertainty "
                         f"({uncertainty}) to compare")
    if uncertainty < 0:
        raise ModelError(f"the transistors' step uncertainty is negative ({uncertainty:.3g} V)")
    if transistor_step == 0:
        raise ModelError("the transistors' I1 step is zero, so the model's step has no scale to be judged on")
    scale = max(STEP_SHARE * abs(transistor_step), STEP_UNCERTAINTIES * uncertainty)
    return float((model_step - transistor_step) / (np.sign(transistor_step) * scale))


def toggle_directions(first_clock, clocks):
    """Direction of the chopper toggle in the gap before each clock: +1 straight to crossed, -1 back, 0 none."""
    signs = chop_states(first_clock - 1, clocks + 1)
    return (signs[:-1] - signs[1:]) / 2


def gap_kick(steps, directions):
    """Mean I1 step across the gap and phase 1 that does not follow the toggle's direction.

    steps are the steps of toggle_steps. The mean over each toggle direction is taken
    first, so OTA1's offset, whose step changes sign with the direction, cancels, and
    what is left moves I1 the same way at every toggle.
    """
    steps, directions = np.asarray(steps, dtype=float), np.asarray(directions, dtype=float)
    if len(steps) != len(directions):
        raise ModelError(f"{len(steps)} steps against {len(directions)} toggle directions")
    if not ((directions > 0).any() and (directions < 0).any()):
        raise ModelError("the record holds toggles of one direction only, so the offset's step cannot cancel")
    return float((steps[directions > 0].mean() + steps[directions < 0].mean()) / 2)


def level_step(codes, sampled, integrated):
    """Mean I1 step of phase 2 over the clocks whose code is the level code, code 10.

    I1 at the end of phase 2 less I1 at the end of phase 1 of the same clock, so the
    gap and phase 1 are left out. With the input exactly on the code's level, this
    step less the one across the gap sets how fast I1 and I2 creep, and so how soon
    the loop leaves the level.
    """
    codes, sampled, integrated = (np.asarray(values, dtype=float) for values in (codes, sampled, integrated))
    if not len(codes) == len(sampled) == len(integrated):
        raise ModelError(f"{len(codes)} codes against {len(sampled)} and {len(integrated)} I1 values")
    level = codes == LEVEL_CODE
    if not level.any():
        raise ModelError(f"no clock at code {LEVEL_CODE}, so there is no level step")
    return float(np.mean((integrated - sampled)[level]))


def excursions(codes):
    """Clocks whose code lies two or more codes from the +0.25 V level, code 10."""
    return int(np.sum(np.abs(np.asarray(codes) - LEVEL_CODE) >= EXCURSION_CODES))


def chopper_step(parameters, transistor_steps, model_steps, directions):
    """Mean step per toggle of the transistors and of the model, and the transistors' uncertainty, printed
    beside OTA1's offset. The uncertainty is None where it cannot be formed.
    """
    transistor_step = step_amplitude(transistor_steps, directions)
    model_step = step_amplitude(model_steps, directions)
    try:
        uncertainty = step_uncertainty(transistor_steps, directions)
        known = f"uncertainty {uncertainty * 1e6:.2f} uV"
    except ModelError as error:
        uncertainty, known = None, f"no uncertainty, {error}"
    print(f"I1 step at the chopper toggles, straight to crossed: transistors {transistor_step * 1e6:+.2f} uV "
          f"({known}), model {model_step * 1e6:+.2f} uV (OTA1 offset {parameters.ota_offset_v * 1e3:+.4f} mV in "
          f"the loop filter block run, {parameters.chop_step_gain:.4f} times each change of it)")
    return transistor_step, model_step, uncertainty


def compare(parameters, values, codes, sampled, integrated):
    """The model from the transistor run's states at clock 24, clock by clock on the codes and on I1."""
    start = (float(values["start_i1_v"]), float(values["start_i2_v"]))
    clocks = CLOCKS - SETTLE_CLOCKS
    model = simulate(parameters, np.full(clocks, INPUT_V), noise=False, start=start, first_clock=SETTLE_CLOCKS)
    window = slice(SETTLE_CLOCKS, CLOCKS)
    transistor_codes, transistor_sampled = codes[window], sampled[window]
    print(f"model codes: {' '.join(str(code) for code in model.codes)}")
    print("clock, code and I1 at the end of phase 1 (mV), transistors and model:")
    for clock in range(clocks):
        print(f"  {SETTLE_CLOCKS + clock:3d}  {transistor_codes[clock]:4.0f} {model.codes[clock]:3d}  "
              f"{transistor_sampled[clock] * 1e3:9.3f} {model.sampled[clock] * 1e3:9.3f}")
    equal = int(np.sum(transistor_codes == model.codes))
    difference = transistor_sampled - model.sampled
    print(f"codes equal in {equal} of {clocks} clocks; I1 at the end of phase 1 differs by "
          f"{np.sqrt(np.mean(difference ** 2)) * 1e3:.3f} mV rms, {np.abs(difference).max() * 1e3:.3f} mV at most")

    # chopper step of I1 at each toggle
    directions = toggle_directions(SETTLE_CLOCKS, clocks)
    transistor_steps = toggle_steps(transistor_sampled, integrated[window], start[0])
    model_steps = toggle_steps(model.sampled, model.first, start[0])
    step = chopper_step(parameters, transistor_steps, model_steps, directions)

    # clocks away from the level, and the creep at the level that leads there
    print(f"clocks of {SETTLE_CLOCKS} to {CLOCKS - 1} two or more codes from code {LEVEL_CODE}: "
          f"transistors {excursions(transistor_codes)}, model {excursions(model.codes)}")
    transistor_kick = gap_kick(transistor_steps, directions)
    model_kick = gap_kick(model_steps, directions)
    transistor_creep = level_step(transistor_codes, transistor_sampled, integrated[window])
    model_creep = level_step(model.codes, model.sampled, model.first)
    print(f"I1 across the gap and phase 1, mean of both toggle directions: transistors {transistor_kick * 1e6:+.1f} uV, "
          f"model {model_kick * 1e6:+.1f} uV; I1 in phase 2 of the clocks at code {LEVEL_CODE}: "
          f"transistors {transistor_creep * 1e6:+.1f} uV, model {model_creep * 1e6:+.1f} uV")

    transistor_mean = float(np.mean(transistor_codes))
    model_mean = float(np.mean(model.codes))
    print(f"mean code over clocks {SETTLE_CLOCKS} to {CLOCKS - 1}: transistors {transistor_mean:.4f}, "
          f"model {model_mean:.4f}")
    return abs(model_mean - transistor_mean) * 100, step


def tone_sndr(parameters, bin_number, trip_errors, frozen=None, seed=None, chop=True, weighted=False):
    inputs = np.concatenate([np.zeros(WARM_UP), spectrum.tone(AMPLITUDE_V, bin_number, LENGTH)])
    record = simulate(parameters, inputs, trip_errors, frozen=frozen, seed=bin_number if seed is None else seed,
                      chop=chop, weighted=weighted)
    return spectrum.sndr_db(record.levels_v[WARM_UP:], bin_number), record


def at_sample():
    return bool(os.environ.get("SIGNOFF_SEED"))


def block_record(folder):
    """The block figures that corner.parameters wrote for this bench in folder."""
    path = Path(folder) / "blocks.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"no block record to read at {path}: {error}") from None


def dac2_draw(parameters, record, areas, draw):
    """The parameters with DAC2's units drawn from the draw's seed, and the drawn bit capacitances."""
    drawn = dac2.drawn(record.get("dac2"), areas, DAC2_SEED + draw)
    weights = dac2.weights(drawn, record.get("loop", {}).get("dac2_scale_v"))
    return dataclasses.replace(parameters, dac2_weights_v=weights), drawn


def trip_draws(parameters, record, sigma_v=TRIP_SIGMA_V):
    """Trip-point errors and DAC2 units drawn at a corner, which has no mismatch of its own; none at a sample.

    Each draw gives its trip-point errors and the parameters with its drawn DAC2.
    The units and their areas are those of .subckt dac2 in the bench's netlist.
    """
    if at_sample():
        return {"the sample's own trip points and DAC2": (None, parameters)}
    areas = dac2.unit_areas(corner.environment("SIGNOFF_NETLIST"))
    sigmas = sorted({round(dac2.unit_sigma(area) * 100, 3) for side in areas.values() for bit in side for area in bit})
    units = f"{sigmas[0]:.3f}" if len(sigmas) == 1 else f"{sigmas[0]:.3f} to {sigmas[-1]:.3f}"
    draws = {}
    for draw in range(1, TRIP_DRAWS + 1):
        model, drawn = dac2_draw(parameters, record, areas, draw)
        name = f"draw {draw} (trip points at {sigma_v * 1e3:g} mV, DAC2 units at {units} %)"
        print(f"{name}: DAC2 from seed {DAC2_SEED + draw}, worst bit {dac2.mismatch_pct(drawn):.4f} % of the total "
              f"off its binary share")
        draws[name] = (draw_errors(draw, sigma_v), model)
    return draws


def tone_bins(tones_hz=None):
    """The coherent bin of every tone of the set, each once, in order."""
    bins = sorted({spectrum.coherent_bin(frequency, LENGTH) for frequency in (TONES_HZ if tones_hz is None
                                                                              else tones_hz)})
    if not bins:
        raise ModelError("the tone set is empty")
    return bins


def kilohertz(bin_number):
    return f"{bin_number * CLOCK_HZ / LENGTH / 1e3:.2f} kHz"


def worst_sndr(parameters, record, sigma_v=TRIP_SIGMA_V, chop=True, bins=None):
    """Least SNDR over the draws and the tone set, or the given bins.

    Prints each draw's SNDR at every tone and the tone that set the figure. Returns
    the SNDR, the draw's name, its trip errors, the tone's bin and the draw's parameters.
    """
    bins = tone_bins() if bins is None else bins
    worst = None
    for name, (errors, model) in trip_draws(parameters, record, sigma_v).items():
        sndrs = []
        for bin_number in bins:
            sndr, _ = tone_sndr(model, bin_number, errors, chop=chop)
            sndrs.append(sndr)
            if worst is None or sndr < worst[0]:
                worst = (sndr, name, errors, bin_number, model)
        print(f"chopper {'on' if chop else 'off'}, {name}, SNDR in dB at "
              + ", ".join(f"{kilohertz(bin_number)} {sndr:.2f}" for bin_number, sndr in zip(bins, sndrs)), flush=True)
    print(f"chopper {'on' if chop else 'off'}, trip points at {sigma_v * 1e3:g} mV: least SNDR {worst[0]:.3f} dB at "
          f"{kilohertz(worst[3])}, {worst[1]}", flush=True)
    return worst


def overload_margin(parameters):
    """I2 against the flash's overload edges and the SNDR on the -3 dBFS tone, offset at plus and minus 3 sigma.

    The edges lie half a mean trip spacing beyond the outer trip points, where the
    quantization error leaves its half step. Returns the least margin, negative where
    I2 passes an edge, and the lower SNDR.
    """
    trips = np.sort(parameters.trips_v)
    half_step = (trips[-1] - trips[0]) / (len(trips) - 1) / 2
    bin_number = spectrum.coherent_bin(SUPPRESSION_TONE_HZ, LENGTH)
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


@dataclasses.dataclass
class Suppression:
    """Mismatch suppression of both allocation modes against the frozen positions, in dB, with each rotating
    record's in-band element error and SNDR."""
    barrel_db: float
    weighted_db: float
    positions_db: np.ndarray
    barrel_rms: float
    weighted_rms: float
    barrel_sndr: float
    weighted_sndr: float


def mismatch_suppression(parameters):
    """In-band element error with the pointer frozen at each position against rotation, the signal bins left out.

    A frozen pointer turns much of the element error into a gain error, which
    lands in the tone's own bins and costs no SNDR, so those bins are left out
    of every record. Both modes share the frozen records, because freeze
    overrides the mode. Returns a Suppression: the power mean over the frozen
    positions against barrel shifting and against data-weighted rotation, and
    the barrel figure of each position.
    """
    bin_number = spectrum.coherent_bin(SUPPRESSION_TONE_HZ, LENGTH)
    barrel_sndr, rotating = tone_sndr(parameters, bin_number, None)
    rotating_rms = spectrum.in_band_rms(rotating.element_error_v[WARM_UP:], bin_number)
    if not rotating_rms > 0:
        raise ModelError("the rotating record's element error gives no in-band power")
    print(f"element error in band, signal bins left out: {rotating_rms * 1e6:.3f} uV rotating", flush=True)

    # one record at each frozen position
    frozen_rms = []
    for position in range(ELEMENTS):
        _, frozen = tone_sndr(parameters, bin_number, None, frozen=position)
        frozen_rms.append(spectrum.in_band_rms(frozen.element_error_v[WARM_UP:], bin_number))
        if not frozen_rms[-1] > 0:
            raise ModelError(f"the element error frozen at {position} gives no in-band power")
        print(f"  frozen at {position}: {frozen_rms[-1] * 1e6:.3f} uV, "
              f"{20 * np.log10(frozen_rms[-1] / rotating_rms):.2f} dB above rotation", flush=True)
    positions_db = 20 * np.log10(np.array(frozen_rms) / rotating_rms)
    frozen_power = np.mean(np.square(frozen_rms))
    mean_db = 10 * np.log10(frozen_power / rotating_rms ** 2)

    # one record in data-weighted rotation
    weighted_sndr, weighted = tone_sndr(parameters, bin_number, None, weighted=True)
    weighted_rms = spectrum.in_band_rms(weighted.element_error_v[WARM_UP:], bin_number)
    if not weighted_rms > 0:
        raise ModelError("the data-weighted record's element error gives no in-band power")
    weighted_db = 10 * np.log10(frozen_power / weighted_rms ** 2)
    print(f"element error in band, signal bins left out, data-weighted rotation: {weighted_rms * 1e6:.3f} uV, "
          f"{weighted_db:.2f} dB below the frozen positions' power mean and "
          f"{20 * np.log10(rotating_rms / weighted_rms):.2f} dB below barrel shifting", flush=True)
    return Suppression(float(mean_db), float(weighted_db), positions_db, rotating_rms, weighted_rms,
                       float(barrel_sndr), float(weighted_sndr))


def sweep_rms(element_error_v):
    """In-band rms of an element error sequence with the DC bin and its leakage neighbours left out."""
    try:
        values = np.asarray(element_error_v, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"the element error is not a sequence of numbers: {element_error_v!r:.60}") from None
    if values.ndim != 1 or int(spectrum.BAND_HZ * len(values) / CLOCK_HZ) <= spectrum.DC_BINS:
        raise ModelError(f"the element error of shape {values.shape} leaves no in-band bin beside DC")
    if not np.isfinite(values).all():
        raise ModelError(f"the element error holds {np.count_nonzero(~np.isfinite(values))} values that are "
                         f"not finite")
    return spectrum.in_band_rms(values)


def sweep_inputs(coarse_v, levels_v, step_v, steps):
    """The coarse grid with steps of step_v up to steps on both sides of every level, sorted, each input once."""
    try:
        coarse = np.asarray(coarse_v, dtype=float)
        levels = np.asarray(levels_v, dtype=float)
        step_v = float(step_v)
    except (TypeError, ValueError):
        raise ModelError(f"no sweep grid in {coarse_v!r:.60}, levels {levels_v!r:.60} and step {step_v!r}") from None
    if coarse.ndim != 1 or not len(coarse) or levels.ndim != 1 or not np.isfinite(coarse).all() \
            or not np.isfinite(levels).all() or not math.isfinite(step_v) or not step_v > 0 \
            or not isinstance(steps, int) or steps < 1:
        raise ModelError(f"no sweep grid of {coarse.shape} inputs, {levels.shape} levels, a step of {step_v} V and "
                         f"{steps} steps a side")
    outside = [level for level in levels if not coarse.min() <= level <= coarse.max()]
    if outside:
        raise ModelError(f"the levels {outside} lie outside the sweep from {coarse.min():+.4f} to {coarse.max():+.4f} V")
    offsets = step_v * np.arange(-steps, steps + 1)
    values = np.concatenate([coarse, (levels[:, None] + offsets).ravel()])
    return tuple(float(value) for value in np.unique(np.round(values, 6)))


SWEEP_INPUTS_V = sweep_inputs(SWEEP_COARSE_V, SWEEP_LEVELS_V, SWEEP_FINE_STEP_V, SWEEP_WINDOW_STEPS)


def drawn_elements(parameters, seed):
    """The parameters with DAC1's elements drawn from one seed, each element's p and n unit on its own at the kit's
    sigma, and the +1 and -1 levels' means kept."""
    sigma = dac2.unit_sigma(SWEEP_UNIT_AREA_UM2)
    units = 1 + sigma * np.random.default_rng(seed).standard_normal((2, ELEMENTS))
    weights = units.sum(axis=0) / units.sum(axis=0).mean()
    return dataclasses.replace(parameters, element_plus_v=list(np.mean(parameters.element_plus_v) * weights),
                               element_minus_v=list(np.mean(parameters.element_minus_v) * weights))


def element_sets(parameters):
    """The sweep's element sets by name: the block runs' own and one drawn set a seed of SWEEP_ELEMENT_SEEDS."""
    sets = {"the block runs' own elements": parameters}
    for seed in SWEEP_ELEMENT_SEEDS:
        sets[f"elements drawn from seed {seed}"] = drawn_elements(parameters, seed)
    return sets


def sweep_seeds(inputs_v):
    """The noise seed of each input: SWEEP_SEED + 2 n, n counting the coarse grid's points first in its order and
    then every other input in order, so that a coarse point keeps its noise whatever fine steps are added."""
    coarse = [round(value, 6) for value in SWEEP_COARSE_V]
    others = sorted({round(float(value), 6) for value in inputs_v} - set(coarse))
    numbers = {value: number for number, value in enumerate(coarse + others)}
    return [SWEEP_SEED + 2 * numbers[round(float(value), 6)] for value in inputs_v]


def sweep_noise(parameters, inputs_v):
    """The model's input noise at each sweep input from its own seed, as the white and the 1/f part."""
    return [parameters.input_noise(WARM_UP + SWEEP_CLOCKS, seed) for seed in sweep_seeds(inputs_v)]


def dc_sweep(parameters, inputs_v, noises=None):
    """In-band element error at every input in both modes, the model's noise drawn from fixed seeds that both
    modes share at an input.

    noises, where given, are sweep_noise of the same noise figures and inputs. Returns the
    rms of each mode at each input, in V.
    """
    clocks = WARM_UP + SWEEP_CLOCKS
    noises = sweep_noise(parameters, inputs_v) if noises is None else noises
    if len(noises) != len(inputs_v):
        raise ModelError(f"{len(noises)} sweep noises for {len(inputs_v)} inputs")
    inputs, white_v, ota_v, modes = [], [], [], []
    for value, (white, drift) in zip(inputs_v, noises):
        for weighted in (False, True):
            inputs.append(np.full(clocks, value))
            white_v.append(white)
            ota_v.append(drift)
            modes.append(weighted)
    runs = simulate_many([parameters] * len(modes), inputs, noise_v=white_v, ota_v=ota_v, weighted=modes)
    rms = np.array([sweep_rms(run.element_error_v[WARM_UP:]) for run in runs]).reshape(-1, 2)
    return rms[:, 0], rms[:, 1]


def worst_level(levels_v, rms_v):
    """The input of the largest rms and that rms, the first of several inputs that share it."""
    rms_v = np.asarray(rms_v, dtype=float)
    if len(rms_v) == 0 or len(rms_v) != len(levels_v) or not np.isfinite(rms_v).all():
        raise ModelError(f"{len(rms_v)} sweep figures for {len(levels_v)} inputs, or a figure that is not finite")
    index = int(np.argmax(rms_v))
    return float(levels_v[index]), float(rms_v[index])


def level_windows(inputs_v, rms_v, levels_v, half_width_v):
    """The largest rms within half_width_v of each level, and its input, by level.

    A level with no input in its window has no figure, so it stops the sweep.
    """
    inputs = np.asarray(inputs_v, dtype=float)
    rms = np.asarray(rms_v, dtype=float)
    if inputs.ndim != 1 or rms.shape != inputs.shape or not np.isfinite(inputs).all():
        raise ModelError(f"{rms.shape} sweep figures for {inputs.shape} inputs, or an input that is not finite")
    windows = {}
    for level in levels_v:
        inside = np.abs(inputs - level) <= half_width_v + 1e-9
        if not inside.any():
            raise ModelError(f"no sweep input within {half_width_v * 1e3:.1f} mV of the level {level:+.4f} V")
        windows[float(level)] = worst_level(inputs[inside], rms[inside])
    return windows


def mode_margins(barrel_v, weighted_v):
    """Barrel shifting's in-band element error less data-weighted rotation's at each input, in dB.

    An input where both modes read no element error has nothing to compare and reads NaN,
    and one where one mode alone reads none reads an infinite margin of that sign.
    """
    try:
        barrel = np.asarray(barrel_v, dtype=float)
        weighted = np.asarray(weighted_v, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"the sweep figures {barrel_v!r:.40} and {weighted_v!r:.40} are not numbers") from None
    if barrel.ndim != 1 or barrel.shape != weighted.shape or not len(barrel) or not np.isfinite(barrel).all() \
            or not np.isfinite(weighted).all() or (barrel < 0).any() or (weighted < 0).any():
        raise ModelError(f"no margin between {barrel.shape} and {weighted.shape} sweep figures, or a figure that is "
                         f"negative or not finite")
    with np.errstate(divide="ignore", invalid="ignore"):
        return 20 * np.log10(barrel / weighted)


def least_margin(inputs_v, barrel_v, weighted_v):
    """The input of the least margin of data-weighted rotation below barrel shifting and that margin in dB."""
    margins = mode_margins(barrel_v, weighted_v)
    if len(margins) != len(inputs_v):
        raise ModelError(f"{len(margins)} sweep margins for {len(inputs_v)} inputs")
    compared = ~np.isnan(margins)
    if not compared.any():
        raise ModelError("neither mode reads an element error at any sweep input, so they have no margin")
    index = int(np.flatnonzero(compared)[np.argmin(margins[compared])])
    return float(inputs_v[index]), float(margins[index])


def write_sweep(path, label, inputs_v, barrel_v, weighted_v):
    """Write the sweep as three columns under one header line that names the bench, the corner and the columns."""
    lines = [f"# benches/modulator.py at {label}, DC sweep of {SWEEP_CLOCKS} clocks an input after {WARM_UP} of warm-up, "
             f"the block runs' own elements: input_v (DC input in V, the {SWEEP_STEP_V * 1e3:.1f} mV grid and "
             f"{SWEEP_FINE_STEP_V * 1e3:.0f} mV steps within {SWEEP_WINDOW_STEPS * SWEEP_FINE_STEP_V * 1e3:.0f} mV of "
             f"each quantizer level), barrel_uv and dwa_uv (in-band element error in uV rms with barrel shifting and "
             f"with data-weighted rotation, the DC bin and its two neighbours left out)"]
    lines += [f"{value:+.4f} {barrel * 1e6:.4f} {weighted * 1e6:.4f}"
              for value, barrel, weighted in zip(inputs_v, barrel_v, weighted_v)]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


@dataclasses.dataclass
class Sweep:
    """The DC sweep's figures: the largest rms of each mode with the block runs' own elements and its input, and
    the least margin and its input with those elements and over the drawn sets."""
    barrel_worst: tuple
    weighted_worst: tuple
    own_margin: tuple
    drawn_margin: tuple


def print_sweep(parameters, folder):
    """Run the DC sweep for every element set, print its tables and write the own elements' file. Returns a Sweep."""
    started = time.process_time()
    inputs = SWEEP_INPUTS_V
    half_width = SWEEP_WINDOW_STEPS * SWEEP_FINE_STEP_V
    print(f"DC sweep from {inputs[0]:+.3f} to {inputs[-1]:+.3f} V, {len(inputs)} inputs: the {SWEEP_STEP_V * 1e3:.1f} mV "
          f"grid and {SWEEP_FINE_STEP_V * 1e3:.0f} mV steps within {half_width * 1e3:.0f} mV of each quantizer level, "
          f"{SWEEP_CLOCKS} clocks an input after {WARM_UP} of warm-up, noise seeds from {SWEEP_SEED} shared by both "
          f"modes and every element set at an input: in-band element error with the DC bins left out, in uV rms")
    print("  quantizer levels, where the ideal loop holds one code: "
          + ", ".join(f"{level:+.2f}" for level in SWEEP_LEVELS_V) + " V")
    margins = {}
    noises = sweep_noise(parameters, inputs)
    for number, (name, model) in enumerate(element_sets(parameters).items()):
        barrel, weighted = dc_sweep(model, inputs, noises)
        margins[name] = least_margin(inputs, barrel, weighted)
        elements = np.asarray(model.element_plus_v)
        print(f"{name}: {np.round((elements / elements.mean() - 1) * 100, 4).tolist()} % against their mean")
        if not number:
            own = barrel, weighted
            print("  input V   barrel  data-weighted  barrel less data-weighted dB")
            for value, one, other, margin in zip(inputs, barrel, weighted, mode_margins(barrel, weighted)):
                print(f"  {value:+.4f}  {one * 1e6:7.3f}  {other * 1e6:7.3f}  {margin:6.2f}"
                      + ("  level" if np.isclose(value, SWEEP_LEVELS_V, rtol=0.0, atol=1e-9).any() else ""))
        print(f"  largest within {half_width * 1e3:.0f} mV of each level:")
        barrel_windows = level_windows(inputs, barrel, SWEEP_LEVELS_V, half_width)
        weighted_windows = level_windows(inputs, weighted, SWEEP_LEVELS_V, half_width)
        for level in SWEEP_LEVELS_V:
            (at_barrel, most_barrel), (at_weighted, most_weighted) = barrel_windows[level], weighted_windows[level]
            print(f"  level {level:+.2f} V: barrel shifting {most_barrel * 1e6:.3f} uV at {at_barrel:+.4f} V, "
                  f"data-weighted rotation {most_weighted * 1e6:.3f} uV at {at_weighted:+.4f} V")
        print(f"  {worst_level(inputs, barrel)[1] * 1e6:.3f} uV at most with barrel shifting, "
              f"{worst_level(inputs, weighted)[1] * 1e6:.3f} uV at most with data-weighted rotation", flush=True)

    print(f"least margin of data-weighted rotation below barrel shifting over the {len(inputs)} inputs, by element set:")
    for name, (value, margin) in margins.items():
        print(f"  {name}: {margin:.2f} dB at {value:+.4f} V")
    barrel, weighted = own
    path = write_sweep(Path(folder) / SWEEP_FILE, parameters.label, inputs, barrel, weighted)
    print(f"  the block runs' own elements written to {path}, sweep {time.process_time() - started:.1f} s CPU",
          flush=True)
    own_name, *drawn = margins
    return Sweep(worst_level(inputs, barrel), worst_level(inputs, weighted), margins[own_name],
                 min((margins[name] for name in drawn), key=lambda item: item[1]))


def error_parts(parameters):
    """Each part of the error alone on the ideal loop, with the run whose remainder is taken from its own.

    The quantization run takes the row's trip points through error_table, and the
    element mismatch is its own run's element error, so neither has a reference.
    """
    floor = ideal.ideal(parameters)

    def alone(**changes):
        model = copy.deepcopy(floor)
        for name, value in changes.items():
            setattr(model, name, value)
        return model

    # mismatch within each sign around the common level, and the two levels' difference alone
    plus_v, minus_v = np.asarray(parameters.element_plus_v), np.asarray(parameters.element_minus_v)
    level_v = floor.element_plus_v[0]
    chopped = dict(ota_offset_v=parameters.ota_offset_v, ota_flicker_k=parameters.ota_flicker_k)
    return {
        "ktc": ("kT/C", alone(ktc_noise_v=parameters.ktc_noise_v), "floor"),
        "ota_white": ("OTA white", alone(ota_white_v=parameters.ota_white_v), "floor"),
        "ota_offset_flicker": ("chopped OTA offset and flicker", alone(**chopped), "floor"),
        "quantization": ("quantization with the row's trip points", alone(trips_v=list(parameters.trips_v)), None),
        "element_mismatch": ("element mismatch with rotation",
                             alone(element_plus_v=list(plus_v - plus_v.mean() + level_v),
                                   element_minus_v=list(minus_v - minus_v.mean() + level_v)), None),
        "level_difference": ("difference of the +1 and -1 levels",
                             alone(element_plus_v=[float(plus_v.mean())] * len(plus_v),
                                   element_minus_v=[float(minus_v.mean())] * len(minus_v)), "floor"),
        "input_cubic": ("cubic input term of the level clocks' square part",
                        alone(first=dataclasses.replace(floor.first,
                                                        input_cubic_per_v2=parameters.first.input_cubic_per_v2)),
                        "floor"),
        "ota_gain_settling": ("OTA gain across the swing and settling",
                              alone(first=dataclasses.replace(parameters.first, input_cubic_per_v2=0.0),
                                    second=parameters.second), "floor"),
        "chop_step": ("I1 step at the chopper toggles", alone(chop_step_gain=parameters.chop_step_gain, **chopped),
                      "ota_offset_flicker"),
        "decision": ("comparator decision noise", alone(decision_noise_v=parameters.decision_noise_v), "whole"),
        "dac2": ("DAC2 weights of the sample" if at_sample() else "DAC2 weights with the draw's units",
                 alone(dac2_weights_v=list(parameters.dac2_weights_v)), "floor"),
    }


def table_runs(model, bin_number, errors=None):
    """One record of model at each of the error table's tone phases and noise seeds."""
    phases = 2 * np.pi * np.arange(TABLE_PHASES) / TABLE_PHASES
    seeds = TABLE_SEED + 2 * np.arange(TABLE_PHASES)
    return [simulate(model, np.concatenate([np.zeros(WARM_UP), spectrum.tone(AMPLITUDE_V, bin_number, LENGTH, phase)]),
                     errors, seed=int(seed)) for phase, seed in zip(phases, seeds)]


def remainders(floor, records):
    """Each record's levels less the ideal loop's response to its own quantization error, after the warm-up."""
    return [(record.levels_v - ideal.quantization_levels(floor, record))[WARM_UP:] for record in records]


def in_band_powers(sequences, bin_number):
    return np.array([spectrum.in_band_rms(values, bin_number) ** 2 for values in sequences])


def error_table(parameters, bin_number, trip_errors):
    """In-band power of each part of the error and of the full model, signal bins left out, in V^2.

    Every run takes the same TABLE_PHASES tone phases and noise seeds, and its
    remainder is its levels less the ideal loop's response to the run's own
    quantization error, clock by clock. That takes out the quantization pattern
    of each run, which would hide a part of a few uV: over 16 tone phases of the
    ideal loop of the tt block runs of a clean-clone sign-off run of 9995a48 it
    moved by 26 uV^2 rms of 475 uV^2. A part with a reference is the in-band
    power of its run's remainder less the reference's at the same phase and
    seed. Subtract the signals, not their powers, because a difference of powers
    keeps twice the part's correlation with the shaped quantization error. In
    the model of the clean-clone run of 8bd0ac1 that term put the I1 step at tt
    at -0.41 uV and DAC2 at ff_cold at -0.21 uV.

    The quantization part and the element mismatch are each one sequence's whole
    power, with no difference of powers to correct. The quantization run's levels
    hold all its quantization and the tone's leakage, which the ideal loop's check
    below bounds, and the element mismatch is its run's input-referred element
    error, which the loop passes flat in band. Returns each part's mean and
    standard error, the ideal loop's power and what its remainder keeps, and the
    full model's total.
    """
    floor = ideal.ideal(parameters)

    def runs_of(model, errors=None):
        return table_runs(model, bin_number, errors)

    def powers(sequences):
        return in_band_powers(sequences, bin_number)

    # check that the ideal loop gives its own quantization pattern back
    # What it keeps is the tone's leakage past the signal bins, since np.hanning is
    # symmetric and so not exactly periodic in the record. Every run holds it alike,
    # so a part's difference of remainders takes it out.
    floor_records = runs_of(floor)
    floor_power = powers(record.levels_v[WARM_UP:] for record in floor_records).mean()
    kept = {"floor": remainders(floor, floor_records)}
    kept_power = powers(kept["floor"]).mean()
    if kept_power > 0.1 * floor_power:
        raise ModelError(f"the ideal loop keeps {kept_power * 1e12:.2f} of its {floor_power * 1e12:.2f} uV^2 "
                         f"after its own quantization error is taken out")

    # run each part alone
    table = {}
    for name, (_, model, reference) in error_parts(parameters).items():
        if name == "quantization":
            part = powers(record.levels_v[WARM_UP:] for record in runs_of(model, trip_errors))
        elif reference == "whole":
            # Decision noise moves the codes as quantization does, so the remainder takes it out with the
            # run's own quantization error. Its part is the whole power less the ideal loop's, phase by phase.
            part = powers(record.levels_v[WARM_UP:] for record in runs_of(model)) \
                - powers(record.levels_v[WARM_UP:] for record in floor_records)
        elif name == "element_mismatch":
            part = powers(record.element_error_v[WARM_UP:] for record in runs_of(model))
        else:
            kept[name] = remainders(floor, runs_of(model))
            part = powers(run - base for run, base in zip(kept[name], kept[reference]))
        table[name] = (float(part.mean()), float(part.std(ddof=1) / np.sqrt(len(part))))
    total = float(powers(record.levels_v[WARM_UP:] for record in runs_of(parameters, trip_errors)).mean())
    return table, float(floor_power), float(kept_power), total


def signed_root(power):
    """Root of a power that may be a difference of powers, with its sign."""
    return math.copysign(math.sqrt(abs(power)), power)


def print_error_table(parameters, case):
    """Print the error table from the model at the row's tone and trip points, and return its figure lines."""
    _, draw, trip_errors, bin_number = case
    started = time.process_time()
    table, floor, kept, total = error_table(parameters, bin_number, trip_errors)
    print(f"error table from the model at -3 dBFS, tone {bin_number * CLOCK_HZ / LENGTH / 1e3:.2f} kHz, {draw}: "
          f"in-band power with the signal bins left out, mean of {TABLE_PHASES} tone phases and noise seeds")
    print("  each part runs alone on the ideal loop of this corner's coefficients (no noise, no OTA offset, OTAs of "
          "unbounded gain that settle at once, equal elements, binary DAC2 weights, equally spaced trip points)")
    print(f"  the ideal loop: {floor * 1e12:.1f} uV^2, of which {kept * 1e12:.2f} uV^2 is left after its own "
          f"quantization error's response is taken out clock by clock")
    how = {"floor": "its run's remainder less the ideal loop's", None: "its run's whole power",
           "whole": "its run's whole power less the ideal loop's",
           "ota_offset_flicker": "its run's remainder less the chopped offset and flicker run's"}
    for name, (title, _, reference) in error_parts(parameters).items():
        power, error = table[name]
        taken = "its run's element error" if name == "element_mismatch" else how[reference]
        print(f"  {title}, taken as {taken}: {power * 1e12:.1f} uV^2, standard error {error * 1e12:.1f} uV^2, "
              f"{signed_root(power) * 1e6:.2f} uV", flush=True)
    print("  a run's remainder is its levels less the ideal loop's response to the run's own quantization error, "
          "and a part with a reference is the in-band power of its remainder less the reference's, so no such part "
          "is negative; the decision noise is a difference of whole powers, which scatter can leave below zero, and "
          "its uV carry the sign of its power")
    root_sum = math.sqrt(sum(power for power, _ in table.values()))
    print(f"  root sum {root_sum * 1e6:.2f} uV, full model {math.sqrt(total) * 1e6:.2f} uV at the same phases and "
          f"seeds, table {time.process_time() - started:.1f} s CPU", flush=True)
    lines = [f"error_{name}_uv = {signed_root(power) * 1e6:.3f}" for name, (power, _) in table.items()]
    lines += [f"error_root_sum_uv = {root_sum * 1e6:.3f}", f"error_total_uv = {math.sqrt(total) * 1e6:.3f}",
              f"ideal_floor_uv = {math.sqrt(floor) * 1e6:.3f}"]
    return lines


def dac2_bases(parameters):
    """The ideal loop's remainders at each tone, which every DAC2 part of the same coefficients is taken against."""
    floor = ideal.ideal(parameters)
    return {bin_number: remainders(floor, table_runs(floor, bin_number)) for bin_number in tone_bins()}


def dac2_parts(parameters, bases=None):
    """DAC2's in-band part at -3 dBFS in V rms at each tone, taken as the error table takes it.

    The parameters' DAC2 weights run alone on the ideal loop of their own
    coefficients, and the part is the in-band power of that run's remainder less
    the ideal loop's at the same tone phases and noise seeds, signal bins left out.
    At a sample the weights are the sample's measured p-plus-n bits. bases, where
    given, are dac2_bases of the same coefficients.
    """
    try:
        weights = np.asarray(parameters.dac2_weights_v, dtype=float)
    except (TypeError, ValueError):
        weights = None
    if weights is None or weights.shape != (dac2.BITS,) or not np.isfinite(weights).all() or not (weights > 0).all():
        raise ModelError(f"no DAC2 weights of {dac2.BITS} bits ({parameters.dac2_weights_v}) to take DAC2's part of")
    floor = ideal.ideal(parameters)
    _, model, reference = error_parts(parameters)["dac2"]
    if reference != "floor":
        raise ModelError(f"the error table takes DAC2 against {reference}, not the ideal loop")
    bases = dac2_bases(parameters) if bases is None else bases
    parts = {}
    for bin_number, base in bases.items():
        runs = remainders(floor, table_runs(model, bin_number))
        power = in_band_powers((run - kept for run, kept in zip(runs, base)), bin_number).mean()
        parts[bin_number] = math.sqrt(power)
    return parts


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
    return [(np.array(white_v), np.array(drift_v))
            for white_v, drift_v in noise_of_records(parameters.white_noise_v, parameters.ota_flicker_k, seed,
                                                     RECORD_CLOCKS, RECORD_GAP_CLOCKS)]


@functools.lru_cache(maxsize=64)
def noise_of_records(white_noise_v, flicker_k, seed, record_clocks, gap_clocks):
    """test_noise's sequences, kept for the next device with the same noise and seeds (the element test with the
    chopper off takes the first device's), each record its own copy, so that the long period each flicker
    sequence was cut from is not kept."""
    span = 8 * record_clocks + 7 * gap_clocks
    slow = flicker(flicker_k, span, seed + 1, CLOCK_HZ, lowest_hz=1.0)
    noises = [(white(white_noise_v, record_clocks, seed + 10 + position), drift.copy())
              for position, drift in enumerate(records(slow, record_clocks, gap_clocks))]
    for white_v, drift_v in noises:
        white_v.flags.writeable = drift_v.flags.writeable = False
    return tuple(noises)


def recovery_runs(parameters, level_v, trip_errors=None, seed=0):
    """Records of one device at one level: for every injected set, one at each frozen position, with the set's
    own noise seeds. Returns the sets' parameters and noises and, in set and position order, the arguments that
    simulate_many takes for the records."""
    sets = injected_sets()
    models = {name: with_errors(parameters, errors) for name, errors in sets.items()}
    noises = {name: test_noise(models[name], seed + 1000 * (number + 1)) for number, name in enumerate(sets)}
    order = [(name, position) for name in sets for position in range(8)]
    return {"models": [models[name] for name, _ in order], "trip_errors_v": [trip_errors] * len(order),
            "frozen": [position for _, position in order],
            "noise_v": [noises[name][position][0] for name, position in order],
            "ota_v": [noises[name][position][1] for name, position in order]}


def element_recovery(parameters, folder, level_v, trip_errors=None, chop=True, seed=0, runs=None):
    """Worst recovered element error over every injected set at one level, each set with its own noise seeds.

    runs, where given, holds the records that recovery_runs lists for the same device, run
    in its order; otherwise they are run here.
    Returns None when the procedure refuses any set, since the device then has no recovery at this level.
    """
    if runs is None:
        wanted = recovery_runs(parameters, level_v, trip_errors, seed)
        runs = simulate_many(wanted.pop("models"), np.full(RECORD_CLOCKS, level_v), chop=chop, **wanted)
    worst = 0.0
    refused = []
    sets = injected_sets()
    for number, (name, errors) in enumerate(sets.items()):
        elements = np.asarray(with_errors(parameters, errors).element_plus_v)
        expected = 100 * (elements / elements.mean() - 1)

        # one record at each frozen position, freeze held through reset
        paths = []
        for position in range(8):
            run = runs[8 * number + position]
            path = folder / name.replace(" ", "_") / f"position{position}.txt"
            path.parent.mkdir(parents=True, exist_ok=True)
            paths.append(procedure.write_record(path, level_v, run.codes, run.pointers,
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


def draw_errors(draw, sigma_v=None):
    """Fifteen trip-point errors of one fixed-seed draw, as trip_draws gives them, at the row's bound unless given."""
    return np.random.default_rng(draw).normal(0.0, TRIP_SIGMA_V if sigma_v is None else sigma_v, 15)


def short_record(parameters, trip_errors, level_v, seed):
    """One short model record at a level with the pointer frozen, as a tester takes it for the check."""
    run = simulate(parameters, np.full(SHORT_CLOCKS, level_v), trip_errors, frozen=SHORT_POSITION, seed=seed)
    return procedure.Record(Path(f"short record at {level_v:+.3f} V"), level_v, run.codes, run.pointers)


def level_search(parameters, trip_errors, seed):
    """The tester's level search on one device: the chosen level, or None, and each level tried."""
    def taken(level_v):
        return short_record(parameters, trip_errors, level_v, seed + procedure.LEVELS_V.index(level_v))
    return procedure.choose_level(taken)


def search_draws(parameters):
    """Level search over SEARCH_DRAWS fixed-seed trip-point draws at the row's bound.

    Prints the count refused at every level and the levels chosen. Returns the
    chosen level and its smallest singular value for each draw, None where no
    level passes.
    """
    chosen = {}
    refused_at = dict.fromkeys(procedure.LEVELS_V, 0)
    started = time.process_time()
    for draw in range(1, SEARCH_DRAWS + 1):
        level, tried = level_search(parameters, draw_errors(draw), SHORT_SEED + 10 * draw)
        for tried_level, _ in tried[:-1] if level is not None else tried:
            refused_at[tried_level] += 1
        chosen[draw] = (level, tried[-1][1]) if level is not None else None
        if draw in (1, 2, 3, 4, 11):
            print(f"  draw {draw}: " + ", ".join(f"{value:+.3f} V {smallest:.3f}" for value, smallest in tried)
                  + (f", chose {level:+.3f} V" if level is not None else ", refused at every level"))
    print(f"level search over {SEARCH_DRAWS} trip-point draws at {TRIP_SIGMA_V * 1e3:g} mV, short records of "
          f"{SHORT_CLOCKS} clocks at position {SHORT_POSITION}, check bound {procedure.CHECK_SINGULAR_VALUE}, "
          f"{time.process_time() - started:.1f} s CPU")
    for level in procedure.LEVELS_V:
        count = sum(1 for result in chosen.values() if result and result[0] == level)
        print(f"  {level:+.3f} V: refused {refused_at[level]}, chosen for {count}")
    return chosen


def device_cases(parameters):
    """The devices whose recovery error_pct takes: name, trip errors and the search's level (None if refused).

    At a corner these are the SNDR row's draws and the worst-conditioned accepted
    draw of the search; at a sample, the sample itself with its own trip points.
    Also returns the count of devices that no level accepts.
    """
    if at_sample():
        level, tried = level_search(parameters, None, SHORT_SEED)
        print("level search on the sample's own trip points: "
              + ", ".join(f"{value:+.3f} V {smallest:.3f}" for value, smallest in tried))
        return [("the sample's own trip points", None, level)], int(level is None)
    chosen = search_draws(parameters)
    refused = [draw for draw, result in chosen.items() if result is None]
    accepted = {draw: result for draw, result in chosen.items() if result is not None}
    cases = [(f"draw {draw} at {TRIP_SIGMA_V * 1e3:g} mV", draw_errors(draw), chosen[draw] and chosen[draw][0])
             for draw in range(1, TRIP_DRAWS + 1)]
    if accepted:
        worst = min(accepted, key=lambda draw: accepted[draw][1])
        print(f"worst-conditioned accepted draw: {worst}, {accepted[worst][0]:+.3f} V, smallest singular value "
              f"{accepted[worst][1]:.3f}")
        if worst > TRIP_DRAWS:
            cases.append((f"draw {worst} at {TRIP_SIGMA_V * 1e3:g} mV", draw_errors(worst), accepted[worst][0]))
    if refused:
        print(f"draws that every level refuses: {', '.join(str(draw) for draw in refused)}")
    return cases, len(refused)


def element_test(parameters, folder, cases, chop=True):
    """Worst recovered error over the devices of device_cases, each at the level its search chose.

    Returns the worst error in %, or REFUSED_PCT when the search or the recovery refuses any device.
    """
    worst = 0.0

    # every device's records at its level, run together where the devices share a level
    wanted = {number: recovery_runs(parameters, level, trip_errors, 100000 * number)
              for number, (_, trip_errors, level) in enumerate(cases) if level is not None}
    runs = {}
    for level in {level for _, _, level in cases if level is not None}:
        numbers = [number for number in wanted if cases[number][2] == level]
        together = simulate_many(sum((wanted[number]["models"] for number in numbers), []),
                                 np.full(RECORD_CLOCKS, level), chop=chop,
                                 **{key: sum((wanted[number][key] for number in numbers), [])
                                    for key in ("trip_errors_v", "frozen", "noise_v", "ota_v")})
        for number in numbers:
            count = len(wanted[number]["models"])
            runs[number], together = together[:count], together[count:]

    for number, (name, trip_errors, level) in enumerate(cases):
        if level is None:
            print(f"chopper {'on' if chop else 'off'}, {name}: every level refused, error_pct taken as {REFUSED_PCT} %")
            worst = REFUSED_PCT
            continue
        print(f"chopper {'on' if chop else 'off'}, {name}: records at {level:+.3f} V", flush=True)
        miss = element_recovery(parameters, folder / f"device{number}", level, trip_errors, chop, 100000 * number,
                                runs[number])
        if miss is None:
            print(f"  {name}: a set was refused at {level:+.3f} V, error_pct taken as {REFUSED_PCT} %")
            miss = REFUSED_PCT
        else:
            print(f"  {name}: worst miss {miss:.5f} % at {level:+.3f} V", flush=True)
        worst = max(worst, miss)
    return worst


def dc_figures(parameters, values, codes, sampled, integrated):
    """Print the transistor run's figures, and the model's agreement or chopper step from the same states."""
    for name in FIGURES:
        print(f"{name} = {values[name]}", flush=True)
    agreement_mv, (transistor_step, model_step, uncertainty) = compare(parameters, values, codes, sampled, integrated)
    if at_sample():
        # The agreement row is judged at the corners; at a sample the step is.
        print(f"mean code agreement at this sample (reported): {agreement_mv:.4f} mV")
        print(f"step_error_uv = {abs(model_step - transistor_step) * 1e6:.3f}")
        if transistor_step:
            print(f"step_ratio = {model_step / transistor_step:.5f}")
        try:
            deviation = step_deviation(model_step, transistor_step, uncertainty)
        except ModelError as error:
            print(f"no step_deviation: {error}")
        else:
            print(f"step_deviation = {deviation:.4f}")
    else:
        print(f"agreement_mv = {agreement_mv:.4f}", flush=True)


def model_figures(parameters, record, folder):
    """Print the model's figures with noise: the SNDR over the tone set, the suppression, the sweep, the error
    table, DAC2's part, the overload margin and the element test."""
    print(f"model at {parameters.label}: white input noise {parameters.white_noise_v * 1e6:.1f} uV rms a clock "
          f"(kT/C {parameters.ktc_noise_v * 1e6:.1f} uV, OTA {parameters.ota_white_v * 1e6:.1f} uV), "
          f"OTA flicker {parameters.ota_flicker_k:.3g} V^2 / f, comparator decision noise "
          f"{parameters.decision_noise_v * 1e3:.3f} mV rms of I2 each decision", flush=True)

    comparator = record["comparator"]
    print(f"comparator 14 held deciding: a gain of {comparator['latch_gain']:.2f} from I2 to the latch inputs and "
          f"{comparator['stage_gain']:.3f} to the first stage, {comparator['stage_node_f'] * 1e15:.1f} fF on each "
          f"stage input", flush=True)

    print(f"OTA1 offset {parameters.ota_offset_v * 1e3:+.3f} mV as the loop filter run holds it, I1 step "
          f"{parameters.chop_step_gain:.3f} times each change of it at a chopper toggle", flush=True)

    print("tone set at -3 dBFS: " + ", ".join(kilohertz(bin_number) for bin_number in tone_bins()) + ", the "
          + ", ".join(f"{kilohertz(harmonic_bin(harmonic, LENGTH))} tone's harmonic {harmonic} at "
                      f"{kilohertz(harmonic * harmonic_bin(harmonic, LENGTH))}" for harmonic in HARMONICS), flush=True)
    sndr, draw, trip_errors, bin_number, drawn = worst_sndr(parameters, record)

    # the chopper off and the next bound at the tone that set the row
    sndr_unchopped = worst_sndr(parameters, record, chop=False, bins=[bin_number])[0]
    sndr_next = None if at_sample() else worst_sndr(parameters, record, TRIP_SIGMA_NEXT_V, bins=[bin_number])[0]
    suppression = mismatch_suppression(parameters)
    sweep = print_sweep(parameters, folder)
    table = print_error_table(drawn, (sndr, draw, trip_errors, bin_number))
    dac2_part = dac2_parts(parameters)
    margin, offset_sndr = overload_margin(parameters)
    cases, refused = device_cases(parameters)
    error = element_test(parameters, folder / "records", cases=cases)
    error_unchopped = None if at_sample() else element_test(parameters, folder / "records_unchopped", chop=False,
                                                             cases=cases[:1])

    print("SNDR and element recovery are estimates: their noise includes the OTA noise estimate from .noise")
    print(f"the SNDR rows' tone: {kilohertz(bin_number)}, {draw}; {sndr - SNDR_ROW_DB:+.2f} dB from the "
          f"{SNDR_ROW_DB:.0f} dB of the model_sndr rows")
    print(f"sndr_db = {sndr:.3f}")
    print(f"mismatch_suppression_db = {suppression.barrel_db:.3f}")
    print(f"mismatch_suppression_dwa_db = {suppression.weighted_db:.3f}")
    print(f"element_test_refused = {refused}")
    print(f"error_pct = {error:.5f}")
    print("DAC2's part at -3 dBFS as its block run measured it, " + ("the sample's own units" if at_sample() else
          "the schematic's units with none drawn") + ", on the ideal loop of this run's coefficients: "
          + ", ".join(f"{part * 1e6:.3f} uV at {kilohertz(tone)}" for tone, part in dac2_part.items())
          + f", the worst taken, at {kilohertz(max(dac2_part, key=dac2_part.get))}")
    print(f"dac2_part_uv = {max(dac2_part.values()) * 1e6:.3f}")
    print("reported: the chopper off, the trip points drawn at the comparator's next bound, I2's margin and the "
          "SNDR with the OTA offset at 3 sigma, the mismatch suppression's range over the frozen positions, and the "
          "error table from the model in uV rms in band at -3 dBFS")
    print(f"sndr_unchopped_db = {sndr_unchopped:.3f}")
    if sndr_next is not None:
        print(f"sndr_next_db = {sndr_next:.3f}")
    print(f"overload_margin_mv = {margin * 1e3:.2f}")
    print(f"offset_sndr_db = {offset_sndr:.3f}")
    if error_unchopped is not None:
        print("the recovery with the chopper off runs on the first draw alone")
        print(f"error_unchopped_pct = {error_unchopped:.5f}")
    print(f"mismatch_suppression_lowest_db = {suppression.positions_db.min():.3f}")
    print(f"mismatch_suppression_highest_db = {suppression.positions_db.max():.3f}")
    for line in table:
        print(line)
    print("both allocation modes at -3 dBFS on the 20 kHz tone with the block runs' own trip points, elements and "
          "DAC2 (no draws), the largest in-band element error of each mode over the DC sweep's inputs with the block "
          "runs' own elements in uV rms, and the least margin of data-weighted rotation below barrel shifting over "
          "those inputs in dB, with the block runs' own elements and the lowest of the drawn element sets")
    print(f"sndr_barrel_db = {suppression.barrel_sndr:.3f}")
    print(f"sndr_dwa_db = {suppression.weighted_sndr:.3f}")
    print(f"dc_sweep_barrel_worst_uv = {sweep.barrel_worst[1] * 1e6:.3f}")
    print(f"dc_sweep_dwa_worst_uv = {sweep.weighted_worst[1] * 1e6:.3f}")
    print(f"dc_sweep_margin_db = {sweep.own_margin[1]:.3f}")
    print(f"dc_sweep_margin_drawn_db = {sweep.drawn_margin[1]:.3f}")


def main():
    folder = Path(corner.environment("SIGNOFF_DIR"))
    # One full set of block runs serves the comparison with the transistors and
    # the model rows. It needs nothing of the whole-circuit run, so it goes
    # beside it, each ngspice run in its own folder on one thread. At a sample
    # every block deck draws the whole circuit's own devices, so the model's
    # flash is the circuit's there too.
    with ThreadPoolExecutor(1) as pool:
        block_runs = pool.submit(corner.parameters, folder / "blocks")
        values, codes, sampled, integrated = transistor_run(folder / "transistors")
        parameters = block_runs.result()
    record = block_record(folder / "blocks")
    gain, offset = flash_trip.threshold_gain(parameters.trips_v)
    print(f"flash trip run: the line through the fifteen trip points has an offset of {offset * 1e3:+.3f} mV")
    print(f"threshold_gain = {gain:.5f}")
    dc_figures(parameters, values, codes, sampled, integrated)
    model_figures(parameters, record, folder)
    print(f"model Python CPU: {time.process_time():.1f} s, block runs' parsing and fits included")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, blocks.BlockError, procedure.RecordError, ValueError) as error:
        print(f"modulator: {error}", file=sys.stderr)
        sys.exit(1)
