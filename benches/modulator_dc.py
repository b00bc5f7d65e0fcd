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
from model.modulator import ModelError, simulate  # noqa: E402

DECK = ROOT / "benches" / "modulator_dc.sp"
SETTLE_CLOCKS = 24
CLOCKS = 120
INPUT_V = 0.25
FIGURES = ["dc_error_mv", "power_mw", "code_errors", "pointer_errors", "element_errors"]


def transistor_run(folder):
    """Run the DC deck after this corner's header and netlist. Returns its printed figures and codes."""
    log, values, _ = corner.transistor_run(DECK, folder, FIGURES + ["start_i1_v", "start_i2_v", "mean_code"])
    codes = re.search(r'clock codes: "?([-\d. ]+)"?', log)
    if not codes:
        raise ModelError("the transistor run printed no clock codes")
    codes = [float(word) for word in codes[1].split()]
    if len(codes) != CLOCKS:
        raise ModelError(f"the transistor run printed {len(codes)} codes, not {CLOCKS}")
    return values, codes


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    # The agreement row is judged at the corners, so a mismatch sample runs the
    # transistors alone. At a corner the model's block runs need nothing of the
    # whole-circuit run, so they go beside it, each ngspice run in its own folder.
    # The model runs silent, as the transistors do, so the noise estimate is left out.
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    with ThreadPoolExecutor(1) as pool:
        block_runs = None if sample else pool.submit(corner.parameters, folder / "blocks", noise=False)
        values, codes = transistor_run(folder / "transistors")
        parameters = None if sample else block_runs.result()
    for name in FIGURES:
        print(f"{name} = {values[name]}", flush=True)
    if sample:
        print("mismatch sample: the model is run at the corners only")
        return

    # model from the transistor run's own states at clock 24, silent as the transistors are
    start = (float(values["start_i1_v"]), float(values["start_i2_v"]))
    model = simulate(parameters, np.full(CLOCKS - SETTLE_CLOCKS, INPUT_V), noise=False,
                     start=start, first_clock=SETTLE_CLOCKS)
    transistor_mean = float(np.mean(codes[SETTLE_CLOCKS:]))
    model_mean = float(np.mean(model.codes))
    print(f"model codes: {' '.join(str(code) for code in model.codes)}")
    print(f"mean code over clocks {SETTLE_CLOCKS} to {CLOCKS - 1}: transistors {transistor_mean:.4f}, "
          f"model {model_mean:.4f}")
    print(f"agreement_mv = {abs(model_mean - transistor_mean) * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, blocks.BlockError) as error:
        print(f"modulator_dc: {error}", file=sys.stderr)
        sys.exit(1)
