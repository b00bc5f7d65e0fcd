"""Comparator decision noise: the block run's figures and the model's draws."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.blocks import comparator_noise  # noqa: E402
from model.blocks.ngspice import BlockError  # noqa: E402
from model.modulator import Parameters, simulate  # noqa: E402
import test_model  # noqa: E402

FIGURES = {"stage_gain": 0.75, "latch_gain": 8.0, "stage_node_f": 50e-15, "latch_node_f": 36e-15,
           "stage_noise_v2": 2.0e-5}
LOG = "".join(f"{name} = {value}\n" for name, value in FIGURES.items())
KT_27C = comparator_noise.BOLTZMANN * 300.15


def test_figures_read_from_the_log():
    print("reading the five comparator_noise figures from a log")
    assert comparator_noise.noise_figures("other line\n" + LOG) == FIGURES


@pytest.mark.parametrize("log, message", [
    (LOG.replace("latch_gain = 8.0\n", ""), "0 values of latch_gain"),
    (LOG + "stage_gain = 0.7\n", "2 values of stage_gain"),
    (LOG.replace("= 2e-05", "= nan"), "stage_noise_v2 = nan"),
    (LOG.replace("= 2e-05", "= garbled"), "no number for stage_noise_v2"),
    (LOG.replace("stage_gain = 0.75", "stage_gain = 1.5"), "capacitive divider"),
])
def test_missing_or_garbled_figures_fail(log, message):
    print(f"reading a comparator_noise log that should fail with '{message}'")
    with pytest.raises(BlockError, match=message):
        comparator_noise.noise_figures(log)


def test_decision_noise_adds_its_three_parts():
    print("decision noise at 27 C from the three parts worked by hand")
    stage = 2 * KT_27C / 50e-15 / 0.75 ** 2
    stored = 2 * 2.0e-5 / 8.0 ** 2
    latch = 2 * KT_27C / 36e-15 / 8.0 ** 2
    expected = math.sqrt(stage + stored + latch)
    print(f"  stage kT/C {math.sqrt(stage) * 1e3:.3f} mV, stored stage noise {math.sqrt(stored) * 1e3:.3f} mV, "
          f"latch kT/C {math.sqrt(latch) * 1e3:.3f} mV, total {expected * 1e3:.3f} mV")
    assert comparator_noise.decision_noise(FIGURES, 27.0) == pytest.approx(expected, rel=1e-12)

    # each part doubled in power, or removed, moves the total by its own share
    doubled = comparator_noise.decision_noise(FIGURES | {"stage_noise_v2": 4.0e-5}, 27.0)
    assert doubled ** 2 == pytest.approx(expected ** 2 + stored, rel=1e-9)
    quiet = comparator_noise.decision_noise(FIGURES | {"stage_noise_v2": 1e-30}, 27.0)
    assert quiet ** 2 == pytest.approx(stage + latch, rel=1e-9)
    assert comparator_noise.decision_noise(FIGURES | {"stage_node_f": 25e-15}, 27.0) ** 2 == pytest.approx(
        expected ** 2 + stage, rel=1e-9)

    # a higher gain refers less of the stages' noise to I2, and a hotter die more kT/C
    assert comparator_noise.decision_noise(FIGURES | {"latch_gain": 16.0}, 27.0) < expected
    assert comparator_noise.decision_noise(FIGURES, 125.0) > expected


def parameters_with(decision_noise_v):
    parameters = Parameters.from_blocks(test_model.block_record(), 27.0)
    parameters.decision_noise_v = decision_noise_v
    parameters.ktc_noise_v = parameters.ota_white_v = parameters.ota_flicker_k = 0.0
    return parameters


def test_parameters_take_the_block_runs_decision_noise():
    print("model parameters from a block record with the comparator figures")
    parameters = Parameters.from_blocks(test_model.block_record(), 27.0)
    assert parameters.decision_noise_v == pytest.approx(
        comparator_noise.decision_noise(test_model.block_record()["comparator"], 27.0))
    assert 0.5e-3 < parameters.decision_noise_v < 1.5e-3
    silent = Parameters.from_blocks({key: value for key, value in test_model.block_record().items()
                                     if key not in ("noise", "comparator")}, 27.0, noise=False)
    assert silent.decision_noise_v == 0.0


def test_decision_noise_turns_the_comparator_at_its_trip_point_half_the_time():
    print("the model's decision noise on I2 held near a trip point by its own start")
    clocks = 4000
    for noise_v, offset_v, share in [(1e-3, 0.0, 0.5), (1e-3, 1e-3, 0.841), (2e-3, 1e-3, 0.691),
                                     (1e-3, -1e-3, 0.159)]:
        parameters = parameters_with(noise_v)
        # one clock from I2 at 12.5 mV off the middle trip point, with no input or DAC steps, decides once
        highs = 0
        for seed in range(clocks):
            record = simulate(parameters, np.zeros(1), seed=seed, start=(0.0, parameters.trips_v[7] + offset_v))
            highs += record.codes[0] >= 8
        print(f"  {noise_v * 1e3:.0f} mV of decision noise, I2 {offset_v * 1e3:+.0f} mV off: "
              f"{highs / clocks:.3f} decided high, expected {share:.3f}")
        assert highs / clocks == pytest.approx(share, abs=0.03)
    silent = parameters_with(1e-3)
    record = simulate(silent, np.zeros(1), noise=False, start=(0.0, silent.trips_v[7] + 0.2e-3))
    assert record.codes[0] == 8


def test_records_run_together_draw_the_decision_noise_too():
    print("records run together, each from I2 at zero on the middle trip point")
    from model.modulator import simulate_many
    parameters = parameters_with(1e-3)
    assert parameters.trips_v[7] == 0.0
    records = simulate_many([parameters] * 2000, np.zeros(1))
    share = np.mean([record.codes[0] for record in records]) - 7
    print(f"  {share:.3f} decided high, expected 0.5")
    assert share == pytest.approx(0.5, abs=0.04)
    quiet = simulate_many([parameters_with(0.0)] * 20, np.zeros(1))
    assert {int(record.codes[0]) for record in quiet} == {7}
