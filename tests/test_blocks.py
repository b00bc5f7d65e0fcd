"""Known-answer tests of the loop filter fit and the flash trip search."""

import numpy as np
import pytest

from model import blocks

GAINS = {"input_gain": 0.2, "offset1_v": -0.01, "element_plus_v": 0.02, "element_minus_v": 0.021,
         "interstage_gain": 1.25, "offset2_v": 0.37, "dac2_weights_v": [0.05, 0.1, 0.2, 0.4]}
TAU_S = (1.5e-9, 3e-9)


def clock_levels(schedule, first_step_error=None, second_step_error=None):
    """I1 and I2 at the end of every phase 2 from the difference equations, one step disturbed if asked."""
    first, second = [0.0], [0.0]
    for clock in range(1, len(schedule)):
        inputs, codes, dac2 = schedule[clock]
        plus = sum(1 for code in codes if code == 1)
        minus = sum(1 for code in codes if code == -1)
        step1 = (GAINS["input_gain"] * inputs + GAINS["offset1_v"] - GAINS["element_plus_v"] * plus
                 + GAINS["element_minus_v"] * minus)
        bits = [dac2 >> bit & 1 for bit in range(4)]
        step2 = (GAINS["interstage_gain"] * first[-1] + GAINS["offset2_v"]
                 - sum(weight * bit for weight, bit in zip(GAINS["dac2_weights_v"], bits)))
        if first_step_error and clock == first_step_error[0]:
            step1 += first_step_error[1]
        if second_step_error and clock == second_step_error[0]:
            step2 += second_step_error[1]
        first.append(first[-1] + step1)
        second.append(second[-1] + step2)
    return first, second


def integrator_table(schedule, **errors):
    """Table as wrdata writes it: each level settles exponentially from the start of its phase 2."""
    levels = clock_levels(schedule, **errors)
    time = np.arange(0.0, blocks.FIRST_RISE_S + len(schedule) * blocks.CLOCK_S, 0.1e-9)
    columns = []
    for values, tau in zip(levels, TAU_S):
        trace = np.full_like(time, values[0])
        for clock in range(1, len(schedule)):
            start = blocks.FIRST_RISE_S + clock * blocks.CLOCK_S + 62.5e-9
            later = time >= start
            trace[later] = values[clock] + (values[clock - 1] - values[clock]) * np.exp(-(time[later] - start) / tau)
        columns += [time, trace]
    return np.column_stack(columns)


def equal_elements():
    return {"p_f": [62.5e-15] * blocks.ELEMENTS, "n_f": [62.5e-15] * blocks.ELEMENTS}


def test_fit_recovers_known_integrators():
    print("fitting a synthetic loop filter table of known gains")
    schedule = blocks.loop_schedule()
    loop = blocks.loop_parameters(integrator_table(schedule), schedule, equal_elements())
    for name, value in GAINS.items():
        assert np.allclose(loop[name], value, rtol=1e-6, atol=1e-9), name
    assert loop["fit1_residual_v"] < 1e-9 and loop["fit2_residual_v"] < 1e-9
    assert loop["tau1_s"] == pytest.approx(TAU_S[0], rel=0.02)
    assert loop["tau2_s"] == pytest.approx(TAU_S[1], rel=0.02)


@pytest.mark.parametrize("fit, error", [("fit1", {"first_step_error": (9, 10 * blocks.FIT1_BOUND_V)}),
                                        ("fit2", {"second_step_error": (15, -10 * blocks.FIT2_BOUND_V)})])
def test_disturbed_step_fails_its_bound(fit, error):
    print(f"disturbing one clock's step of {fit}")
    schedule = blocks.loop_schedule()
    with pytest.raises(blocks.BlockError, match=f"{fit} leaves a residual of .* above its bound"):
        blocks.loop_parameters(integrator_table(schedule, **error), schedule, equal_elements())


def test_small_disturbance_stays_inside_the_bound():
    print("disturbing one clock's step of fit1 by a tenth of its bound")
    schedule = blocks.loop_schedule()
    table = integrator_table(schedule, first_step_error=(9, 0.1 * blocks.FIT1_BOUND_V))
    loop = blocks.loop_parameters(table, schedule, equal_elements())
    assert 0 < loop["fit1_residual_v"] < blocks.FIT1_BOUND_V


def test_short_or_garbled_table_fails(tmp_path):
    print("reading a missing, a garbled and a short loop filter table")
    with pytest.raises(blocks.BlockError, match="missing"):
        blocks.read_columns(tmp_path / "integrators.txt", 4)
    (tmp_path / "integrators.txt").write_text("0 0.1 0 0.2\n1e-9 garbled 1e-9 0.3\n")
    with pytest.raises(blocks.BlockError, match="not a numeric table"):
        blocks.read_columns(tmp_path / "integrators.txt", 4)
    schedule = blocks.loop_schedule()
    table = integrator_table(schedule)
    with pytest.raises(blocks.BlockError, match="ends at"):
        blocks.loop_parameters(table[: len(table) // 2], schedule, equal_elements())
    table[100, 3] = np.nan
    with pytest.raises(blocks.BlockError, match="not finite"):
        blocks.loop_parameters(table, schedule, equal_elements())


def flash_decisions(trips, levels):
    return [(level, np.array([level > trip for trip in trips])) for level in levels]


def run_search(trips):
    """Trip search on ideal comparators at the given trip points. Returns the result and the levels tried."""
    tests, tried = [], 0
    for _ in range(blocks.TRIP_ROUNDS):
        targets = blocks.trip_targets(blocks.trip_brackets(tests))
        if not targets:
            break
        tried += len(targets)
        # land 0.3 mV beside every target, as a loop parameter error would
        tests += flash_decisions(trips, [level + 3e-4 for level in targets.values()])
    return blocks.trip_points(blocks.trip_brackets(tests)), tried


def test_search_finds_known_trip_points():
    print("searching fifteen known trip points with offsets up to 20 mV")
    offsets = np.random.default_rng(3).normal(0.0, 6e-3, 15)
    offsets[[2, 11]] = [20e-3, -19e-3]
    trips = (np.arange(15) - 7) * blocks.TRIP_SPACING_V + offsets
    found, tried = run_search(trips)
    assert np.max(np.abs(np.subtract(found, trips))) <= blocks.TRIP_STEP_V / 2
    assert tried < 70
    print(f"{tried} levels tried")


def test_search_on_small_offsets_takes_two_rounds():
    trips = (np.arange(15) - 7) * blocks.TRIP_SPACING_V + 1.5e-3
    found, tried = run_search(trips)
    assert tried == 30
    assert np.max(np.abs(np.subtract(found, trips))) <= blocks.TRIP_STEP_V / 2


def test_search_fails_beyond_its_reach():
    trips = (np.arange(15) - 7) * blocks.TRIP_SPACING_V
    trips[4] += 0.06
    with pytest.raises(blocks.BlockError, match="comparator 4 did not trip within"):
        run_search(trips)


def test_coarse_or_open_bracket_fails():
    with pytest.raises(blocks.BlockError, match="coarser than"):
        blocks.trip_points([(0.0, 0.004)] * 14 + [(0.170, 0.1761)])
    with pytest.raises(blocks.BlockError, match="not bracketed"):
        blocks.trip_points([(0.0, 0.004)] * 14 + [(0.170, None)])


def test_inconsistent_decisions_fail():
    tests = flash_decisions((np.arange(15) - 7) * blocks.TRIP_SPACING_V, [0.001, 0.003])
    tests[0][1][7] = True
    tests[1][1][7] = False
    with pytest.raises(blocks.BlockError, match="comparator 7 decided high at 1.0 mV and low at 3.0 mV"):
        blocks.trip_brackets(tests)


def test_small_overlap_brackets_the_trip_point():
    tests = flash_decisions((np.arange(15) - 7) * blocks.TRIP_SPACING_V, [0.0010, 0.0011])
    tests[0][1][7] = True
    tests[1][1][7] = False
    low, high = blocks.trip_brackets(tests)[7]
    assert (low, high) == pytest.approx((0.0010, 0.0011))


def test_decisions_read_from_a_trip_table():
    print("reading decisions from a synthetic flash trip table")
    levels = blocks.trip_schedule([0.01, -0.02, 0.03])
    time = np.arange(0.0, blocks.FIRST_RISE_S + len(levels) * blocks.CLOCK_S, 0.5e-9)
    clock = np.clip(np.floor((time - blocks.FIRST_RISE_S + 2e-9) / blocks.CLOCK_S).astype(int), 0, len(levels) - 1)
    second = np.array(levels)[clock]
    rise = blocks.FIRST_RISE_S + clock * blocks.CLOCK_S
    columns = [time, second]
    for comparator in range(15):
        threshold = (comparator - 7) * blocks.TRIP_SPACING_V
        high = (second > threshold) & (time > rise + 10e-9)
        columns += [time, np.where(high, 1.2, 0.0)]
    table = np.column_stack(columns + [time, np.full_like(time, 0.6), time, np.full_like(time, 1.2)])
    before, decided = blocks.trip_decisions(table, len(levels))
    assert np.allclose(before, [-0.02, 0.01, 0.03])
    assert decided.shape == (3, 15)
    assert [list(np.nonzero(row)[0]) for row in decided] == [list(range(7)), list(range(8)), list(range(9))]


def test_unsettled_common_mode_fails():
    print("reading a flash trip table whose common mode still moves")
    levels = blocks.trip_schedule([0.01])
    time = np.arange(0.0, blocks.FIRST_RISE_S + len(levels) * blocks.CLOCK_S, 0.5e-9)
    columns = [time, np.zeros_like(time)]
    for _ in range(15):
        columns += [time, np.zeros_like(time)]
    columns += [time, 0.6 - 0.1 * np.exp(-time / 500e-9), time, np.full_like(time, 1.2)]
    with pytest.raises(blocks.BlockError, match="common mode of I2 still moved"):
        blocks.trip_decisions(np.column_stack(columns), len(levels))


def test_target_stays_inside_a_wide_bracket():
    print("aiming at a comparator bracketed between 23 and 33 mV above its threshold")
    thresholds = (np.arange(15) - 7) * blocks.TRIP_SPACING_V
    brackets = [(threshold - 1e-3, threshold + 1e-3) for threshold in thresholds]
    brackets[0] = (thresholds[0] + 0.0228, thresholds[0] + 0.0332)
    assert blocks.trip_targets(brackets) == {0: pytest.approx(thresholds[0] + 0.028)}


def test_settling_on_coarse_time_points():
    print("settling a step whose error falls through 1 % and 0.1 % in one time step")
    time = np.concatenate([np.arange(0.0, 8e-9, 0.2e-9), np.arange(8e-9, 60e-9, 8e-9)])
    values = 0.2 * (1 - np.exp(-time / 2e-9))
    tau, slope = blocks.settling(time, values, 0.0, 60e-9)
    assert tau == pytest.approx(2e-9, rel=1e-3)
    assert slope == pytest.approx(0.1 / 1e-9, rel=0.06)


def test_search_rounds_aim_past_the_bench_errors(tmp_path, monkeypatch):
    print("searching on a synthetic bench whose steps and start-up miss the plan")
    thresholds = (np.arange(15) - 7) * blocks.TRIP_SPACING_V
    trips = 0.87 * thresholds + np.random.default_rng(5).normal(0.0, 3e-3, 15)
    planned = {}

    def sources(levels, transfer):
        planned["levels"], planned["offset"] = np.array(levels), transfer["offset2_v"]
        return ""

    def bench(deck, folder, header, netlist, files=None):
        # steps 0.8 mV a clock above the plan, and 2 mV left by the start-up from clock 2 on
        levels = planned["levels"]
        clocks = np.arange(len(levels))
        reached = levels - levels[0] + (0.3708 - planned["offset"]) * clocks + 2e-3 * (clocks >= 2)
        time = np.arange(0.0, blocks.FIRST_RISE_S + len(levels) * blocks.CLOCK_S, 1e-9)
        clock = np.clip(np.floor((time - blocks.FIRST_RISE_S + 60e-9) / blocks.CLOCK_S).astype(int), 0, len(levels) - 1)
        columns = [time, reached[clock]]
        for trip in trips:
            columns += [time, np.where(reached[clock] > trip, 1.2, 0.0)]
        columns += [time, np.full_like(time, 0.6), time, np.full_like(time, 1.2)]
        folder.mkdir(parents=True)
        np.savetxt(folder / "flash_trip.txt", np.column_stack(columns))
        planned["rounds"] = planned.get("rounds", 0) + 1

    monkeypatch.setattr(blocks, "trip_sources", sources)
    monkeypatch.setattr(blocks, "run_deck", bench)
    found = blocks.trip_search(tmp_path, "header", "netlist", {"offset2_v": 0.37})
    assert np.max(np.abs(np.subtract(found, trips))) <= blocks.TRIP_STEP_V / 2
    assert planned["rounds"] <= 4
    print(f"{planned['rounds']} rounds")


def test_ota1_input_read_from_the_transfer_log():
    log = "offset1_v = -1.25e-03\noffset2_v = 4.0e-04\nota1_input_f = 2.94e-13\n"
    found = blocks.ota1_input(log)
    print(f"OTA1 offset {found['offset_v']} V, input {found['input_f']} F")
    assert found == {"offset_v": -1.25e-3, "input_f": 2.94e-13}


@pytest.mark.parametrize("log", [
    "offset1_v = 1e-3\n",
    "offset1_v = 1e-3\nota1_input_f = 3e-13\nota1_input_f = 3e-13\n",
    "offset1_v = 1e-3\nota1_input_f = nan\n",
    "offset1_v = 0.00999\nota1_input_f = 3e-13\n",
    "offset1_v = garbled\nota1_input_f = 3e-13\n",
])
def test_missing_or_garbled_ota1_input_fails(log):
    with pytest.raises((blocks.BlockError, ValueError)):
        blocks.ota1_input(log)


STOP = "block deck run failed: doAnalyses: TRAN:  Timestep too small; time = 2.8e-08"


def stopping_runs(monkeypatch, stops):
    """Fake block runs: the first stops end on a time step, the next one returns 'done'."""
    calls = []

    def run_text(name, title, body, folder, header, netlist, files=None):
        calls.append(body)
        (folder / "run.log").write_text("log")
        if len(calls) <= stops:
            raise blocks.BlockError(STOP)
        return "done"

    monkeypatch.setattr(blocks, "run_text", run_text)
    return calls


def test_a_block_run_that_stops_on_a_time_step_runs_again_with_a_short_first_step(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("block deck\n.control\ntran 0.1n 1u 0 5n uic\n.endc\n")
    calls = stopping_runs(monkeypatch, 1)
    tmp_path.joinpath("run").mkdir()
    assert blocks.run_deck(deck, tmp_path / "run", "h", "n") == "done"
    print(f"second body: {calls[1].strip()}")
    assert "tran 0.01n 1u" in calls[1] and (tmp_path / "run" / "stopped1.log").is_file()

    # another failure is not run again
    monkeypatch.setattr(blocks, "run_text", lambda *args, **kwargs: (_ for _ in ()).throw(blocks.BlockError("no vector")))
    with pytest.raises(blocks.BlockError, match="no vector"):
        blocks.run_deck(deck, tmp_path / "run", "h", "n")


def test_a_second_stop_runs_again_with_gear_and_a_third_fails(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("block deck\n.option reltol=1e-3\n.control\ntran 0.1n 1u 0 5n uic\n.endc\n")
    calls = stopping_runs(monkeypatch, 2)
    tmp_path.joinpath("run").mkdir()
    assert blocks.run_deck(deck, tmp_path / "run", "h", "n") == "done"
    print(f"third body: {calls[2].strip()}")
    assert ".option method=gear\n.control" in calls[2] and "tran 0.1n 1u" in calls[2]
    assert (tmp_path / "run" / "stopped2.log").is_file()
    stopping_runs(monkeypatch, 3)
    with pytest.raises(blocks.BlockError, match="Timestep too small"):
        blocks.run_deck(deck, tmp_path / "run", "h", "n")


@pytest.mark.parametrize("noise", [True, False])
def test_noise_estimate_runs_only_when_asked(tmp_path, monkeypatch, noise):
    print(f"measuring with the noise estimate {'on' if noise else 'off'}")
    decks = []

    def deck_run(deck, folder, header, netlist, files=None):
        decks.append(deck.stem)
        return f"{deck.stem} log"

    monkeypatch.setattr(blocks, "run_deck", deck_run)
    monkeypatch.setattr(blocks, "element_capacitances", lambda log: {"p_f": [1.0] * 8, "n_f": [1.0] * 8})
    monkeypatch.setattr(blocks, "read_columns", lambda path, columns: path.name)
    monkeypatch.setattr(blocks, "loop_parameters", lambda table, schedule, capacitances: {"fit": table})
    monkeypatch.setattr(blocks, "ota_transfer", lambda table: {"table": table})
    monkeypatch.setattr(blocks, "ota1_input", lambda log: {"log": log})
    monkeypatch.setattr(blocks, "trip_search", lambda folder, header, netlist, loop: [0.0] * 15)
    monkeypatch.setattr(blocks, "noise_estimate", lambda folder: {"ota_white_uv": 30.0, "folder": folder.name})
    record = blocks.measure("header", "netlist", tmp_path, noise)
    assert sorted(decks) == sorted(["dac1_elements", "loop_filter", "ota_transfer"] + ["int1_noise"] * noise)
    assert record["ota1"]["log"] == "ota_transfer log"
    assert record["loop"] == {"fit": "integrators.txt"}
    assert ("noise" in record) == noise
