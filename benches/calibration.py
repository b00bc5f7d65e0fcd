"""Element recovery from model records at one corner."""

import copy
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import blocks, corner, procedure  # noqa: E402
from model.modulator import ModelError, simulate  # noqa: E402

CLOCKS = 16384
INPUT_V = 0.15
LARGEST_PCT = 0.5
RANDOM_SEEDS = (11, 12)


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


def main():
    folder = Path(corner.environment("SIGNOFF_DIR")) / "records"
    parameters = corner.parameters()

    worst = 0.0
    for name, errors in injected_sets().items():
        model = with_errors(parameters, errors)
        elements = np.asarray(model.element_plus_v)
        expected = 100 * (elements / elements.mean() - 1)

        # one record at each frozen position, freeze held through reset
        paths = []
        for position in range(8):
            run = simulate(model, np.full(CLOCKS, INPUT_V), frozen=position, seed=100 + position)
            path = folder / name.replace(" ", "_") / f"position{position}.txt"
            path.parent.mkdir(parents=True, exist_ok=True)
            paths.append(procedure.write_record(path, INPUT_V, run.codes, run.pointers,
                                                comment=f"model record at {parameters.label}, ptr_set {position}"))
        recovery = procedure.recover([procedure.read_record(path) for path in paths])
        miss = float(np.abs(recovery.errors_pct - expected).max())
        worst = max(worst, miss)
        print(f"{name}: injected {np.round(errors, 4).tolist()} %")
        print(f"  model elements against their mean {np.round(expected, 4).tolist()} %")
        print(f"  recovered {np.round(recovery.errors_pct, 4).tolist()} %, offset {recovery.offset_mv:+.4f} mV, "
              f"smallest singular value {recovery.singular_values.min():.3f}, worst miss {miss:.4f} %", flush=True)

    print(f"error_pct = {worst:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, blocks.BlockError, procedure.RecordError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        sys.exit(1)
