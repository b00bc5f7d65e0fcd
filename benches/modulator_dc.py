"""Whole-circuit DC record on transistors, and the model's mean code from the same start."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, corner  # noqa: E402
from model.corner import environment  # noqa: E402
from model.modulator import ModelError, chop_states, simulate  # noqa: E402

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


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    # The model's block runs need nothing of the whole-circuit run, so they go
    # beside it, each ngspice run in its own folder. The model runs silent, as
    # the transistors do, so the noise estimate is left out. At a sample every
    # block deck draws the whole circuit's own devices, so the model's flash is
    # the circuit's there too.
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    with ThreadPoolExecutor(1) as pool:
        block_runs = pool.submit(corner.parameters, folder / "blocks", noise=False)
        values, codes, sampled, integrated = transistor_run(folder / "transistors")
        parameters = block_runs.result()
    for name in FIGURES:
        print(f"{name} = {values[name]}", flush=True)

    agreement_mv, (transistor_step, model_step, uncertainty) = compare(parameters, values, codes, sampled, integrated)
    if sample:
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
        print(f"agreement_mv = {agreement_mv:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, blocks.BlockError) as error:
        print(f"modulator_dc: {error}", file=sys.stderr)
        sys.exit(1)
