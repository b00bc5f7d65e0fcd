"""Known-answer tests of the flash staircase."""

import json

import numpy as np
import pytest

from model.blocks import flash_staircase, flash_trip, ngspice

THRESHOLDS = (np.arange(15) - 7) * flash_trip.TRIP_SPACING_V
LOOP = {"offset2_v": 0.37, "interstage_gain": 1.25, "dac2_weights_v": [0.05, 0.1, 0.2, 0.4]}


def staircase_record(levels, up_trips, down_trips):
    """A staircase record: I2 held at each clock's level from 20 ns before its rise, and comparators
    that go high above their up trip point and stay high down to their down trip point."""
    levels = [0.0] * flash_trip.TRIP_WARM_UP + list(levels)
    time = np.arange(0.0, ngspice.FIRST_RISE_S + len(levels) * ngspice.CLOCK_S + 50e-9, 0.5e-9)
    clock = np.clip(np.floor((time - ngspice.FIRST_RISE_S + 20e-9) / ngspice.CLOCK_S).astype(int), 0, len(levels) - 1)
    second = np.array(levels)[clock]
    state, decided = np.zeros(15, dtype=bool), []
    for level in levels:
        state = (level > np.asarray(up_trips)) | (state & (level > np.asarray(down_trips)))
        decided.append(state.copy())
    # a decision stands from 10 ns after its rise to 10 ns after the next
    since = np.clip(np.floor((time - ngspice.FIRST_RISE_S - 10e-9) / ngspice.CLOCK_S).astype(int), 0, len(levels) - 1)
    values = {"i2": second, "i2_common": np.full_like(time, 0.6), "taps_common": np.full_like(time, 0.6),
              "v(vdd)": np.full_like(time, 1.2)}
    for comparator in range(15):
        values[f"reference{comparator}"] = np.full_like(time, THRESHOLDS[comparator])
        values[f"v(therm{comparator})"] = np.where(np.array(decided)[since, comparator], 1.2, 0.0)
    return np.column_stack([column for name in flash_staircase.STAIRCASE_COLUMNS for column in (time, values[name])])


def read(table, levels):
    readings = flash_staircase.staircase_readings(table, flash_trip.TRIP_WARM_UP + len(levels))
    return readings, flash_staircase.staircase_trips(readings["i2"][:, 0], readings["decided"])


@pytest.mark.parametrize("gain", [0.871, 1.066, 1.0])
def test_known_staircase_gives_known_trip_points_and_gain(gain):
    print(f"reading a synthetic staircase record of trip points at {gain} of their thresholds, 3 mV of hysteresis")
    middles = gain * THRESHOLDS + 1e-3 + np.random.default_rng(2).normal(0.0, 2e-3, 15)
    up, down = middles + 1.5e-3, middles - 1.5e-3
    levels = flash_staircase.staircase_levels()
    readings, trips = read(staircase_record(levels, up, down), levels)
    assert np.max(np.abs(np.subtract(trips["up"], up))) <= flash_staircase.STAIRCASE_STEP_V / 2 + 1e-9
    assert np.max(np.abs(np.subtract(trips["down"], down))) <= flash_staircase.STAIRCASE_STEP_V / 2 + 1e-9
    figures = flash_staircase.report(readings, trips, searched=list(middles))
    expected, _ = np.polyfit(THRESHOLDS, middles, 1)
    print(f"gain of the middles {figures['both']['gain']:.4f} against {expected:.4f}")
    assert figures["both"]["gain"] == pytest.approx(expected, abs=0.01)
    assert figures["up"]["gain"] == pytest.approx(expected, abs=0.01)
    assert figures["search"]["gain"] == pytest.approx(expected, abs=1e-9)
    # going up reads the hysteresis above going down
    assert all(1e-3 <= high - low <= 5e-3 for high, low in zip(trips["up"], trips["down"]))


def test_readings_around_the_rise():
    print("reading I2 and the common modes 1 ns before and 2 and 5 ns after each rise")
    levels = flash_staircase.staircase_levels((-0.01, 0.01))
    table = staircase_record(levels, THRESHOLDS, THRESHOLDS)
    # the taps' common mode falls 15 mV at each rise and is back 4 ns later
    time = table[:, 0]
    rise = ngspice.FIRST_RISE_S + np.round((time - ngspice.FIRST_RISE_S) / ngspice.CLOCK_S) * ngspice.CLOCK_S
    column = 2 * flash_staircase.STAIRCASE_COLUMNS.index("taps_common") + 1
    table[:, column] -= np.where((time >= rise) & (time < rise + 4e-9), 0.015, 0.0)
    readings = flash_staircase.staircase_readings(table, flash_trip.TRIP_WARM_UP + len(levels))
    assert readings["i2"][:, 0] == pytest.approx(levels)
    assert readings["taps_common"][3] == pytest.approx([0.6, 0.585, 0.6])
    assert readings["references"].shape == (len(levels), 15, 3)


def test_truncated_record_fails():
    levels = flash_staircase.staircase_levels((-0.21, 0.21))
    table = staircase_record(levels, THRESHOLDS, THRESHOLDS)
    with pytest.raises(ngspice.BlockError, match="record ends at"):
        flash_staircase.staircase_readings(table[: len(table) // 2], flash_trip.TRIP_WARM_UP + len(levels))
    with pytest.raises(ngspice.BlockError, match="holds 60 columns"):
        flash_staircase.staircase_readings(table[:, :60], flash_trip.TRIP_WARM_UP + len(levels))


def test_staircase_short_of_a_trip_point_fails():
    levels = flash_staircase.staircase_levels((-0.1, 0.21))
    with pytest.raises(ngspice.BlockError, match="comparator 0 was not crossed going up"):
        read(staircase_record(levels, THRESHOLDS - 0.04, THRESHOLDS - 0.04), levels)


def test_comparator_that_changes_its_mind_fails():
    levels = flash_staircase.staircase_levels((0.21,))
    table = staircase_record(levels, THRESHOLDS, THRESHOLDS)
    # comparator 9 falls back low 3 and 4 mV above its trip point going up
    readings = flash_staircase.staircase_readings(table, flash_trip.TRIP_WARM_UP + len(levels))
    decided = readings["decided"].copy()
    above = np.nonzero(readings["i2"][:, 0] > THRESHOLDS[9] + 2.5e-3)[0][:2]
    decided[above, 9] = False
    with pytest.raises(ngspice.BlockError, match="comparator 9"):
        flash_staircase.staircase_trips(readings["i2"][:, 0], decided)


def test_missing_record_fails(tmp_path, capsys):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    (tmp_path / "blocks").mkdir()
    (tmp_path / "blocks" / "blocks.json").write_text(json.dumps({"loop": LOOP, "trips_v": list(THRESHOLDS)}))
    assert flash_staircase.main([str(tmp_path), "--record"]) == 1
    assert "staircase.txt is missing" in capsys.readouterr().err
    (tmp_path / "blocks" / "blocks.json").unlink()
    assert flash_staircase.main([str(tmp_path), "--record"]) == 1
    assert "blocks.json is missing" in capsys.readouterr().err


def test_record_of_a_run_is_read_again(tmp_path):
    print("reading a staircase record left by an earlier run")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    (tmp_path / "blocks").mkdir()
    (tmp_path / "blocks" / "blocks.json").write_text(json.dumps({"loop": LOOP, "trips_v": list(0.9 * THRESHOLDS)}))
    (tmp_path / "flash_staircase").mkdir()
    levels = flash_staircase.staircase_levels()
    np.savetxt(tmp_path / "flash_staircase" / "staircase.txt",
               staircase_record(levels, 0.9 * THRESHOLDS + 0.5e-3, 0.9 * THRESHOLDS - 0.5e-3))
    assert flash_staircase.main([str(tmp_path), "--record"]) == 0
    figures = json.loads((tmp_path / "flash_staircase" / "staircase.json").read_text())
    assert figures["both"]["gain"] == pytest.approx(0.9, abs=0.01)
    assert figures["search"]["gain"] == pytest.approx(0.9, abs=1e-9)


def test_plan_steps_through_the_staircase():
    print("stepping ideal comparators through a short staircase after the warm-up")
    levels = flash_staircase.staircase_levels((-0.02, 0.02))
    plan = flash_staircase.StaircasePlan(LOOP, levels)
    source, second = plan.start(), 0.0
    for clock in range(flash_trip.TRIP_WARM_UP + len(levels) + 2):
        decided = second > THRESHOLDS
        following = second + source * LOOP["interstage_gain"] + LOOP["offset2_v"] - LOOP["dac2_weights_v"][3] + 0.5e-3
        source = plan.next(second, following, decided)
        second = following
        if source is None:
            break
    assert source is None and len(plan.tests) == len(levels)
    # the mean landing error is taken out from the fourth clock, so the late levels land on their aims
    tested = np.array([test[0] for test in plan.tests])
    assert np.max(np.abs(tested[5:] - levels[5:])) < 1e-6
    assert plan.reached[flash_trip.TRIP_SETTLE_CLOCK + 1] == pytest.approx(flash_trip.TRIP_SETTLE_STEP_V, abs=1e-3)


def test_staircase_longer_than_its_bound_fails(tmp_path):
    levels = flash_staircase.staircase_levels((-0.6, 0.6))
    with pytest.raises(ngspice.BlockError, match="longer than 500 clocks"):
        flash_staircase.staircase_run("staircase", "title", ("", "tran 0.1n ", 0.0), tmp_path, "header", "netlist", None,
                                      LOOP, levels)
