"""Whole-circuit sine record on transistors, and the model on the same sine."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import sine_tracking  # noqa: E402
from model import blocks, corner  # noqa: E402
from model.corner import environment  # noqa: E402
from model.modulator import ModelError, simulate  # noqa: E402

DECK = ROOT / "benches" / "modulator_sine.sp"
NEEDED = ["code_errors", "pointer_errors", "element_errors", "chopper_errors", "start_i1_v", "start_i2_v",
          "points_per_clock"]


def sampled_inputs(stimulus, first_clock, count):
    """Differential input of each clock where DAC1 samples it, at the end of phase 1."""
    clocks = first_clock + np.arange(count)
    times = stimulus["first_clock_s"] + clocks * stimulus["clock_s"] + stimulus["sample_offset_s"]
    return stimulus["amplitude_v"] * np.sin(2 * math.pi * stimulus["frequency_hz"] * times + stimulus["phase_rad"])


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    # The model's block runs need nothing of the whole-circuit run, so they go
    # beside it, each ngspice run in its own folder. The model runs silent, so the
    # noise estimate is left out.
    with ThreadPoolExecutor(1) as pool:
        block_runs = pool.submit(corner.parameters, folder / "blocks", noise=False)
        # With a 1 ns first step the sine run stopped on a time step at 12.9 us
        # (clean-clone run of 1a89611), 21 CPU minutes in, and its second run with
        # the 0.1 ns first step reached its last clock, so the sine starts there.
        _, values, transistors = corner.transistor_run(DECK, folder / "transistors", NEEDED, short_start=True)
        parameters = block_runs.result()

    # track the transistor record
    tracking = sine_tracking.analyse(str(transistors))
    for name in ("gain_error_db", "phase_error_deg", "fitted_amplitude_v"):
        print(f"{name} = {tracking[name]:.6g}")
    print(f"tracking_db = {tracking['tracking_db']:.4f}")
    for name in ("code_errors", "pointer_errors", "element_errors", "chopper_errors"):
        print(f"{name} = {values[name]}", flush=True)

    # model from the transistor run's own states at clock 24, silent as the transistors are
    stimulus = sine_tracking.read_stimulus(str(transistors / "stimulus.txt"))
    settle = int(stimulus["settle_clocks"])
    count = int(stimulus["record_clocks"])
    start = (float(values["start_i1_v"]), float(values["start_i2_v"]))
    model = simulate(parameters, sampled_inputs(stimulus, settle, count), noise=False,
                     start=start, first_clock=settle)

    # The model's first code is decided on I2 at the end of clock 23, the state
    # the deck prints 1 ns before the rise of clock 24, so model code k belongs
    # to transistor clock 24 + k. Its first input is the one sampled in clock 24.
    # At tt the first 8 to 17 codes were equal at this alignment, and more of
    # the 96 agreed than with either record shifted by a clock.
    codes = sine_tracking.read_codes(str(transistors / "codes.txt"))[settle:settle + count]
    transistor_levels = sine_tracking.check_codes(codes, count, "transistor")
    model_levels = sine_tracking.check_codes(model.codes, count, "model")
    print(f"model codes: {' '.join(str(code) for code in model.codes)}")
    equal = codes == model.codes
    leading = int(np.argmin(equal)) if not equal.all() else count
    early = int(np.sum(codes[1:] == model.codes[:-1]))
    late = int(np.sum(codes[:-1] == model.codes[1:]))
    print(f"model codes equal to the transistors' from clock {settle}: the first {leading} in a row, "
          f"{int(equal.sum())} of {count} in all ({early} with the model a clock early, {late} a clock late)")

    # compare the two decimated records
    omega = 2 * math.pi * stimulus["frequency_hz"] * stimulus["clock_s"]
    agreement = sine_tracking.agreement_db(transistor_levels, model_levels, stimulus["amplitude_v"], omega)
    print(f"agreement_db = {agreement:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, blocks.BlockError, sine_tracking.RecordError) as error:
        print(f"modulator_sine: {error}", file=sys.stderr)
        sys.exit(1)
