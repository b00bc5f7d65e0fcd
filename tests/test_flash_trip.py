"""Known-answer tests of the flash trip search."""

import numpy as np
import pytest

from model.blocks import flash_trip, ngspice


def flash_decisions(trips, levels):
    return [(level, np.array([level > trip for trip in trips])) for level in levels]


LOOP = {"offset2_v": 0.37, "interstage_gain": 1.25, "dac2_weights_v": [0.05, 0.1, 0.2, 0.4]}


def run_plan(trips, step_error_v=0.0, startup_v=0.0, landing=None, shift_v=0.0):
    """Trip plan on ideal comparators at the given trip points. Returns the result and the levels tested.

    Every step lands step_error_v above the one asked for, and landing(step, level) more where
    given, and the start-up leaves startup_v from clock 2 on, as a bench that misses the loop
    fit would."""
    plan = flash_trip.TripPlan(LOOP, shift_v)
    source = plan.start()
    second = 0.0
    for clock in range(flash_trip.TRIP_WARM_UP + flash_trip.TRIP_TESTS + 1):
        # the comparators decide on this rise, and phase 2 integrates the I1 source level before the pause
        decided = np.array([second > trip for trip in trips])
        step = source * LOOP["interstage_gain"] + LOOP["offset2_v"] - LOOP["dac2_weights_v"][3] + step_error_v
        if landing is not None:
            step += landing(step, second + step)
        following = second + step + (startup_v if clock == 1 else 0.0)
        source = plan.next(second, following, decided)
        second = following
        if source is None:
            break
    return flash_trip.trip_points(flash_trip.trip_brackets(plan.tests)), len(plan.tests), plan


def test_search_finds_known_trip_points():
    print("searching fifteen known trip points with offsets up to 20 mV")
    offsets = np.random.default_rng(3).normal(0.0, 6e-3, 15)
    offsets[[2, 11]] = [20e-3, -19e-3]
    trips = (np.arange(15) - 7) * flash_trip.TRIP_SPACING_V + offsets
    found, tested, _ = run_plan(trips)
    print(f"{tested} levels tested, worst miss {np.max(np.abs(np.subtract(found, trips))) * 1e3:.3f} mV")
    assert np.max(np.abs(np.subtract(found, trips))) <= flash_trip.TRIP_RESOLUTION_V / 2
    assert tested < 125


def test_search_to_a_coarser_resolution_ends_sooner():
    trips = (np.arange(15) - 7) * flash_trip.TRIP_SPACING_V + np.random.default_rng(4).normal(0.0, 4.5e-3, 15)
    fine, fine_tested, _ = run_plan(trips)
    with flash_trip.trip_resolution(flash_trip.SILENT_TRIP_RESOLUTION_V):
        coarse, coarse_tested, _ = run_plan(trips)
    print(f"{fine_tested} levels to {flash_trip.TRIP_RESOLUTION_V * 1e3} mV, {coarse_tested} to "
          f"{flash_trip.SILENT_TRIP_RESOLUTION_V * 1e3} mV")
    assert flash_trip.TRIP_RESOLUTION_V == 0.5e-3
    assert np.max(np.abs(np.subtract(coarse, trips))) <= flash_trip.SILENT_TRIP_RESOLUTION_V / 2
    assert np.max(np.abs(np.subtract(fine, trips))) <= flash_trip.TRIP_RESOLUTION_V / 2
    assert coarse_tested < fine_tested - 20


def test_search_on_small_offsets_takes_few_levels_a_comparator():
    trips = (np.arange(15) - 7) * flash_trip.TRIP_SPACING_V + 1.5e-3
    found, tested, _ = run_plan(trips)
    print(f"{tested} levels tested")
    assert tested <= 45
    assert np.max(np.abs(np.subtract(found, trips))) <= flash_trip.TRIP_RESOLUTION_V / 2


def test_search_aims_past_the_bench_errors():
    print("searching on trip points at 0.87 of their thresholds, steps 0.8 mV long and 2 mV left by the start-up")
    thresholds = (np.arange(15) - 7) * flash_trip.TRIP_SPACING_V
    trips = 0.87 * thresholds + np.random.default_rng(5).normal(0.0, 3e-3, 15)
    found, tested, _ = run_plan(trips, step_error_v=0.8e-3, startup_v=2e-3)
    print(f"{tested} levels tested")
    assert np.max(np.abs(np.subtract(found, trips))) <= flash_trip.TRIP_RESOLUTION_V / 2
    assert tested <= 100


def test_landing_fit_takes_the_step_and_level_parts():
    print("searching with every step landing 1 % of itself short and 20 mV/V^2 off with the level squared")
    thresholds = (np.arange(15) - 7) * flash_trip.TRIP_SPACING_V
    trips = thresholds + np.random.default_rng(7).normal(0.0, 1e-3, 15)

    def landing(step, level):
        return -0.01 * step + 0.02 * level ** 2

    found, tested, plan = run_plan(trips, landing=landing)
    assert np.max(np.abs(np.subtract(found, trips))) <= flash_trip.TRIP_RESOLUTION_V / 2
    # the late clocks land within a fifth of the resolution of their aims (with the mean
    # landing error alone, a scratch run of this case was not bracketed in TRIP_TESTS clocks)
    late = [abs(plan.reached[clock] - plan.planned[clock]) for clock in range(30, len(plan.reached))]
    print(f"{tested} levels tested, late landings within {max(late) * 1e3:.4f} mV")
    assert max(late) < 0.1e-3


def test_search_fails_beyond_its_reach():
    trips = (np.arange(15) - 7) * flash_trip.TRIP_SPACING_V
    trips[4] += 0.06
    with pytest.raises(ngspice.BlockError, match="comparator 4 did not trip within"):
        run_plan(trips)


def test_search_that_never_narrows_fails_after_its_test_clocks(monkeypatch):
    monkeypatch.setattr(flash_trip, "TRIP_TESTS", 12)
    trips = (np.arange(15) - 7) * flash_trip.TRIP_SPACING_V + 1.5e-3
    with pytest.raises(ngspice.BlockError, match="not bracketed to 0.5 mV in 12 test clocks"):
        run_plan(trips)


def test_shifted_plan_tests_every_level_above_its_aim():
    plan = flash_trip.TripPlan(LOOP, shift_v=0.3e-3)
    plan.start()
    for _ in range(flash_trip.TRIP_WARM_UP - 1):
        plan.next(0.0, 0.0, np.zeros(15, dtype=bool))
    # the first tested level is comparator 7's, on the line through the thresholds
    assert len(plan.planned) == flash_trip.TRIP_WARM_UP + 1 and plan.aimed[-1] == 7
    assert plan.planned[-1] == pytest.approx(0.3e-3)


def test_shifted_search_resolves_every_trip_point():
    print("searching with every level shifted up by the retry's shift, as a run again after a stop does")
    trips = (np.arange(15) - 7) * flash_trip.TRIP_SPACING_V + np.random.default_rng(9).normal(0.0, 1e-3, 15)
    found, tested, _ = run_plan(trips, shift_v=flash_trip.TRIP_SHIFT_V)
    found_unshifted, tested_unshifted, _ = run_plan(trips)
    print(f"{tested} levels tested, {tested_unshifted} unshifted")
    assert np.max(np.abs(np.subtract(found, trips))) <= flash_trip.TRIP_RESOLUTION_V / 2
    assert tested <= 1.3 * tested_unshifted


def test_the_next_level_is_not_for_the_comparator_in_flight():
    print("planning with every comparator but 7 bracketed and 7's level in flight")
    trips = (np.arange(15) - 7) * flash_trip.TRIP_SPACING_V + 1.5e-3
    plan = flash_trip.TripPlan(LOOP)
    plan.start()
    for _ in range(flash_trip.TRIP_WARM_UP - 1):
        plan.next(0.0, 0.0, np.zeros(15, dtype=bool))
    plan.tests = [(level, high) for level, high in flash_decisions(trips, [trip + offset for trip in trips
                                                                       for offset in (-0.2e-3, 0.2e-3)])
                  if abs(level - trips[7]) > 3e-3]
    plan.aimed[-1] = 7
    plan.next(0.0, 0.0, np.zeros(15, dtype=bool))
    # I2 holds the level in flight until comparator 7's decision is in
    assert plan.aimed[-1] is None and plan.planned[-1] == plan.planned[-2]


def test_coarse_or_open_bracket_fails():
    with pytest.raises(ngspice.BlockError, match="coarser than 0.5 mV"):
        flash_trip.trip_points([(0.0, 0.0004)] * 14 + [(0.170, 0.1706)])
    with pytest.raises(ngspice.BlockError, match="not bracketed"):
        flash_trip.trip_points([(0.0, 0.0004)] * 14 + [(0.170, None)])
    assert flash_trip.trip_points([(0.0, 0.0004)] * 14 + [(0.170, 0.1705)])[-1] == pytest.approx(0.17025)


def test_inconsistent_decisions_fail():
    tests = flash_decisions((np.arange(15) - 7) * flash_trip.TRIP_SPACING_V, [0.001, 0.003])
    tests[0][1][7] = True
    tests[1][1][7] = False
    with pytest.raises(ngspice.BlockError, match="comparator 7 decided high at 1.0 mV and low at 3.0 mV"):
        flash_trip.trip_brackets(tests)


def test_small_overlap_brackets_the_trip_point():
    tests = flash_decisions((np.arange(15) - 7) * flash_trip.TRIP_SPACING_V, [0.0010, 0.0011])
    tests[0][1][7] = True
    tests[1][1][7] = False
    low, high = flash_trip.trip_brackets(tests)[7]
    assert (low, high) == pytest.approx((0.0010, 0.0011))


def test_decisions_read_from_a_trip_table():
    print("reading decisions from a synthetic flash trip table")
    levels = [0.0] * flash_trip.TRIP_WARM_UP + [-0.02, 0.01, 0.03]
    time = np.arange(0.0, ngspice.FIRST_RISE_S + len(levels) * ngspice.CLOCK_S, 0.5e-9)
    clock = np.clip(np.floor((time - ngspice.FIRST_RISE_S + 2e-9) / ngspice.CLOCK_S).astype(int), 0, len(levels) - 1)
    second = np.array(levels)[clock]
    rise = ngspice.FIRST_RISE_S + clock * ngspice.CLOCK_S
    columns = [time, second]
    for comparator in range(15):
        threshold = (comparator - 7) * flash_trip.TRIP_SPACING_V
        high = (second > threshold) & (time > rise + (9e-9 if comparator == 8 else 2e-9))
        columns += [time, np.where(high, 1.2, 0.0)]
    table = np.column_stack(columns + [time, np.full_like(time, 0.6), time, np.full_like(time, 1.2)])
    before, decided, early = flash_trip.trip_decisions(table, len(levels))
    assert np.allclose(before, [-0.02, 0.01, 0.03])
    assert decided.shape == early.shape == (3, 15)
    assert [list(np.nonzero(row)[0]) for row in decided] == [list(range(7)), list(range(8)), list(range(9))]
    # comparator 8 sets its output 9 ns after the rise, after the decision instant
    assert [list(np.nonzero(row != first)[0]) for row, first in zip(decided, early)] == [[], [], [8]]


def test_a_late_decision_closes_its_bracket():
    print("bracketing a comparator whose decision at 1.2 mV came after the decision instant")
    levels = [0.0005, 0.0012, 0.0030]
    tests = flash_decisions((np.arange(15) - 7) * flash_trip.TRIP_SPACING_V + 0.002, levels)
    late = np.zeros(15, dtype=bool)
    late[7] = True
    tests = [(level, high, late if level == 0.0012 else np.zeros(15, dtype=bool)) for level, high in tests]
    assert flash_trip.trip_brackets(tests)[7] == (0.0012, 0.0012)
    assert flash_trip.resolved(*flash_trip.trip_brackets(tests)[7])
    # without the late flag the same levels leave the bracket open between 1.2 and 3.0 mV
    plain = [(level, high) for level, high, _ in tests]
    assert flash_trip.trip_brackets(plain)[7] == (0.0012, 0.0030)


def test_threshold_gain_is_the_slope_through_the_trip_points():
    print("fitting the threshold gain of trip points at 1.01 of their thresholds and 2 mV off")
    thresholds = (np.arange(15) - 7) * flash_trip.TRIP_SPACING_V
    gain, offset = flash_trip.threshold_gain(1.01 * thresholds + 0.002)
    assert (gain, offset) == pytest.approx((1.01, 0.002), abs=1e-12)
    assert flash_trip.threshold_gain(2.02 * thresholds)[0] == pytest.approx(2.02)
    assert flash_trip.threshold_gain((1.01 * thresholds)[::-1])[0] == pytest.approx(-1.01)


def pull_table(pull_v, tests):
    """A trip table whose I2 moves by pull_v from each rise to the 3 ns crossing of comparator 14's output."""
    time = np.arange(0.0, ngspice.FIRST_RISE_S + (flash_trip.TRIP_WARM_UP + len(tests)) * ngspice.CLOCK_S, 0.1e-9)
    clock = np.clip(np.floor((time - ngspice.FIRST_RISE_S) / ngspice.CLOCK_S).astype(int), 0, None)
    since = time - (ngspice.FIRST_RISE_S + clock * ngspice.CLOCK_S)
    second = 0.175 + pull_v * np.clip(since / 3e-9, 0, 1)
    decided = [False] * flash_trip.TRIP_WARM_UP + [bool(test[1][14]) for test in tests]
    high = np.array([decided[min(index, len(decided) - 1)] for index in clock])
    earlier = np.array([decided[max(min(index, len(decided) - 1) - 1, 0)] for index in clock])
    output = np.where(since < 3e-9, np.where(earlier, 1.2, 0.0), np.where(high, 1.2, 0.0))
    columns = [time, second] + [column for _ in range(14) for column in (time, np.zeros_like(time))]
    columns += [time, output, time, np.full_like(time, 0.6), time, np.full_like(time, 1.2)]
    return np.column_stack(columns)


@pytest.mark.parametrize("pull_v", [30e-6, 60e-6, -30e-6])
def test_strobe_pull_reads_i2_at_the_output_crossing(pull_v):
    print(f"reading the pull of a synthetic trip table whose I2 moves {pull_v * 1e6:+.0f} uV to the crossing")
    highs = [True, False, False, True]
    tests = [(0.175, np.array([False] * 14 + [high]), np.zeros(15, dtype=bool)) for high in highs]
    mean, largest = flash_trip.strobe_pull(pull_table(pull_v, tests), tests, flash_trip.TRIP_WARM_UP + len(tests))
    assert mean == pytest.approx(pull_v, rel=0.05)
    assert largest == pytest.approx(pull_v, rel=0.05)
    steady = [(0.175, np.array([False] * 15), np.zeros(15, dtype=bool))] * 4
    assert flash_trip.strobe_pull(pull_table(pull_v, steady), steady, flash_trip.TRIP_WARM_UP + 4) is None


def test_unsettled_common_mode_fails():
    print("reading a flash trip table whose common mode still moves")
    levels = [0.0] * flash_trip.TRIP_WARM_UP + [0.01]
    time = np.arange(0.0, ngspice.FIRST_RISE_S + len(levels) * ngspice.CLOCK_S, 0.5e-9)
    columns = [time, np.zeros_like(time)]
    for _ in range(15):
        columns += [time, np.zeros_like(time)]
    columns += [time, 0.6 - 0.1 * np.exp(-time / 500e-9), time, np.full_like(time, 1.2)]
    with pytest.raises(ngspice.BlockError, match="common mode of I2 still moved"):
        flash_trip.trip_decisions(np.column_stack(columns), len(levels))


def test_levels_start_on_the_line_and_halve_what_is_left():
    print("aiming comparator 7 with the others resolved 1 mV above their thresholds")
    thresholds = (np.arange(15) - 7) * flash_trip.TRIP_SPACING_V
    brackets = [(threshold + 0.8e-3, threshold + 1.2e-3) for threshold in thresholds]
    line = 1e-3
    brackets[7] = (None, None)
    assert flash_trip.trip_targets(brackets)[7] == pytest.approx(line, abs=5e-6)
    # the others lie on the line, so the scatter is the resolution: the next level is just
    # inside the resolution above the line, where a trip point between the two is found
    brackets[7] = (line, None)
    assert flash_trip.trip_targets(brackets)[7] == pytest.approx(line + flash_trip.TRIP_SNAP * flash_trip.TRIP_RESOLUTION_V)
    brackets[7] = (None, line)
    assert flash_trip.trip_targets(brackets)[7] == pytest.approx(line - flash_trip.TRIP_SNAP * flash_trip.TRIP_RESOLUTION_V)
    # a trip point far off the line is reached in steps that grow once past the scatter
    steps = []
    low = line
    for _ in range(4):
        brackets[7] = (low, None)
        target = flash_trip.trip_targets(brackets)[7]
        steps.append(target - low)
        low = target
    print(f"steps out {np.round(np.array(steps) * 1e3, 2).tolist()} mV")
    assert all(later >= earlier for earlier, later in zip(steps, steps[1:])) and steps[-1] > 20 * steps[0]
    # a narrow bracket is halved, and one of the resolution itself is done
    brackets[7] = (0.0020, 0.0029)
    assert flash_trip.trip_targets(brackets)[7] == pytest.approx(0.00245)
    brackets[7] = (0.0020, 0.0025)
    assert 7 not in flash_trip.trip_targets(brackets)
    brackets[7] = (0.0020, 0.0025 + 0.07e-6)
    assert flash_trip.trip_targets(brackets)[7] == pytest.approx(0.00225 + 0.035e-6, abs=1e-12)
    assert flash_trip.trip_points([(0.0020, 0.0025)] * 15)[7] == pytest.approx(0.00225)
    with pytest.raises(flash_trip.BlockError, match="coarser than"):
        flash_trip.trip_points([(0.0020, 0.0025 + 0.07e-6)] * 15)


def test_target_stays_inside_its_bracket():
    thresholds = (np.arange(15) - 7) * flash_trip.TRIP_SPACING_V
    brackets = [(threshold - 0.2e-3, threshold + 0.2e-3) for threshold in thresholds]
    brackets[0] = (thresholds[0] + 0.0228, thresholds[0] + 0.0332)
    target = flash_trip.trip_targets(brackets)[0]
    print(f"comparator 0 bracketed 22.8 to 33.2 mV above its threshold: next level at "
          f"{(target - thresholds[0]) * 1e3:.2f} mV")
    assert thresholds[0] + 0.0228 + flash_trip.TRIP_SNAP * flash_trip.TRIP_RESOLUTION_V <= target < thresholds[0] + 0.0332


def test_scatter_follows_the_resolved_trip_points():
    thresholds = (np.arange(15) - 7) * flash_trip.TRIP_SPACING_V
    offsets = np.array([3e-3, -3e-3] * 7 + [0.0])
    brackets = [(trip - 0.2e-3, trip + 0.2e-3) for trip in thresholds + offsets]
    assert flash_trip.trip_scatter(brackets) == pytest.approx(3e-3, rel=0.1)
    assert flash_trip.trip_scatter(brackets[:3] + [(None, None)] * 12) == flash_trip.TRIP_FIRST_SCATTER_V


def test_line_follows_the_brackets_and_leaves_out_an_outlier():
    thresholds = (np.arange(15) - 7) * flash_trip.TRIP_SPACING_V
    trips = 0.87 * thresholds - 2e-3
    trips[3] += 0.02
    brackets = [(trip - 1e-3, trip + 1e-3) for trip in trips]
    brackets[12] = (None, None)
    line = flash_trip.trip_centres(brackets)
    print(f"line at comparator 12: {line[12] * 1e3:.2f} mV against {trips[12] * 1e3:.2f} mV")
    assert line[12] == pytest.approx(trips[12], abs=0.3e-3)
    assert flash_trip.trip_centres([(None, None)] * 15) == pytest.approx(list(thresholds))


def test_settling_on_coarse_time_points():
    print("settling a step whose error falls through 1 % and 0.1 % in one time step")
    time = np.concatenate([np.arange(0.0, 8e-9, 0.2e-9), np.arange(8e-9, 60e-9, 8e-9)])
    values = 0.2 * (1 - np.exp(-time / 2e-9))
    tau, slope = ngspice.settling(time, values, 0.0, 60e-9)
    assert tau == pytest.approx(2e-9, rel=1e-3)
    assert slope == pytest.approx(0.1 / 1e-9, rel=0.06)


class TripBench:
    """A flash trip transient in place of ngspice: ideal comparators at TRIPS, I2 stepped by the I1
    source level of each clock through LOOP's gain and offset plus STEP_ERROR_V, and the record
    written by wrdata with I2 settling at TAU_S in each phase 2, the decisions of clock FLIP flipped
    there and I2 SHIFT_V off, where set.

    After phase 2 I2 drifts at DRIFT_V_PER_S, up in even clocks and down in odd ones, and the
    comparators decide on I2 1 ns before the rise. The time points lie TIME_STEP_S apart from
    TIME_OFFSET_S, so with an offset of 0.1 ns the last one before that instant reads I2 0.15 ns
    of drift away."""

    TRIPS = 0.87 * (np.arange(15) - 7) * flash_trip.TRIP_SPACING_V + np.random.default_rng(5).normal(0.0, 3e-3, 15)
    STEP_ERROR_V = 0.8e-3
    TAU_S = 3e-9
    FLIP = None
    SHIFT_V = 0.0
    DRIFT_V_PER_S = 0.0
    TIME_STEP_S = 0.25e-9
    TIME_OFFSET_S = 0.0

    def __init__(self, name, title, body, folder, header, netlist):
        self.folder = folder
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "run.log").write_text(body)
        self.source = {"vi1p": 0.6, "vi1n": 0.6}
        self.reached = [0.0]
        self.stop = self.now = 0.0

    def command(self, text):
        output = ""
        for line in text.splitlines():
            words = line.split()
            if words[0] == "alter":
                self.source[words[1]] = float(words[-1])
            elif words[:3] == ["stop", "when", "time"]:
                self.stop = float(words[-1])
            elif words[0] in ("tran", "resume"):
                # phase 2 of each clock up to the pause integrates the I1 source level
                while (ngspice.FIRST_RISE_S + (len(self.reached) - 1) * ngspice.CLOCK_S + flash_trip.TRIP_PAUSE_S
                       < self.stop + 0.5e-9):
                    level = self.source["vi1p"] - self.source["vi1n"]
                    self.reached.append(self.reached[-1] + level * LOOP["interstage_gain"] + LOOP["offset2_v"]
                                        - LOOP["dac2_weights_v"][3] + self.STEP_ERROR_V)
                self.now = self.stop + 0.5e-9
                output += "simulation interrupted\n"
            elif words[0] == "wrdata":
                self.write(self.folder / words[1])
        return output

    def times(self):
        return np.arange(self.TIME_OFFSET_S, self.now, self.TIME_STEP_S)

    def second(self, time):
        """I2 at the given times: each clock's level settling at TAU_S in its phase 2, then drifting."""
        time = np.asarray(time, dtype=float)
        clock = np.clip(np.floor((time - ngspice.FIRST_RISE_S) / ngspice.CLOCK_S).astype(int), 0, None)
        reached = np.array(self.reached)
        since = time - (ngspice.FIRST_RISE_S + clock * ngspice.CLOCK_S + 62.5e-9)
        settled = np.where(since > 0, 1 - np.exp(-np.clip(since, 0, None) / self.TAU_S), 0.0)
        drift = self.DRIFT_V_PER_S * np.where(clock % 2 == 0, 1.0, -1.0) * np.clip(since - 59.5e-9, 0, None)
        return reached[clock] + (reached[np.minimum(clock + 1, len(reached) - 1)] - reached[clock]) * settled + drift

    def decided(self, time, record=False):
        """Decisions of the last rise before time, on I2 1 ns before that rise."""
        clock = int(np.floor((time - ngspice.FIRST_RISE_S - 2e-9) / ngspice.CLOCK_S))
        high = self.second(ngspice.FIRST_RISE_S + clock * ngspice.CLOCK_S - 1e-9) > self.TRIPS
        if record and clock == self.FLIP:
            high = ~high
        return high

    def values(self, expressions):
        """The pause's readings: I2 before the rise interpolated where the expression takes the time point
        after the instant too, else that of the last time point before it."""
        clock = len(self.reached) - 2
        instant = ngspice.FIRST_RISE_S + clock * ngspice.CLOCK_S - 1e-9
        times = self.times()
        if "_next]" in expressions[1]:
            before = float(np.interp(instant, times, self.second(times)))
        else:
            before = float(self.second(times[times <= instant][-1]))
        early = self.decided(instant + 1e-9 + flash_trip.TRIP_DECIDE_S)
        return ([self.now, before, float(self.second(self.now))]
                + [0.6 if high else -0.6 for high in self.decided(self.now)]
                + [0.6 if high else -0.6 for high in early][:len(expressions) - 18])

    def write(self, path):
        """The record, I2 SHIFT_V off and the decisions of clock FLIP flipped, where set."""
        time = self.times()
        second = self.second(time) + self.SHIFT_V
        decided = np.array([self.decided(point, record=True) for point in time]).T
        columns = [time, second] + [column for high in decided for column in (time, np.where(high, 1.2, 0.0))]
        columns += [time, np.full_like(time, 0.6), time, np.full_like(time, 1.2)]
        np.savetxt(path, np.column_stack(columns))

    def close(self):
        pass


def test_search_runs_one_transient_and_reads_its_record(tmp_path, monkeypatch):
    print("searching on a synthetic flash trip transient whose steps miss the plan by 0.8 mV")
    monkeypatch.setattr(flash_trip, "Session", TripBench)
    found, settling = flash_trip.trip_search(tmp_path, "header", "netlist", LOOP)
    assert np.max(np.abs(np.subtract(found, TripBench.TRIPS))) <= flash_trip.TRIP_RESOLUTION_V / 2
    # the warm-up step of 275 mV (and the bench's 0.8 mV) settles at 3 ns, steepest at its start
    print(f"second integrator: {settling['tau2_s'] * 1e9:.3f} ns, {settling['slew2_v_per_s']:.4g} V/s")
    assert settling["tau2_s"] == pytest.approx(TripBench.TAU_S, rel=0.02)
    assert settling["slew2_v_per_s"] == pytest.approx(0.2758 / TripBench.TAU_S, rel=0.05)


def test_search_reads_i2_as_its_record_does(tmp_path, monkeypatch):
    print("searching on a synthetic transient whose last time point before each reading instant is 10 uV off")
    drifting = type("DriftingBench", (TripBench,), {"DRIFT_V_PER_S": 10e-6 / 0.15e-9, "TIME_OFFSET_S": 0.1e-9})
    monkeypatch.setattr(flash_trip, "Session", drifting)
    plans = []

    class Plan(flash_trip.TripPlan):
        def __init__(self, loop, shift_v=0.0):
            super().__init__(loop, shift_v)
            plans.append(self)

    monkeypatch.setattr(flash_trip, "TripPlan", Plan)
    found, _ = flash_trip.trip_search(tmp_path, "header", "netlist", LOOP)

    # the record's interpolated I2 stands 10 uV from its last time point before each instant,
    # and the search tested the interpolated levels
    table = np.loadtxt(tmp_path / "flash_trip.txt")
    instants = ngspice.FIRST_RISE_S + np.arange(flash_trip.TRIP_WARM_UP, len(plans[0].reached)) * ngspice.CLOCK_S - 1e-9
    interpolated = np.interp(instants, table[:, 0], table[:, 1])
    last = [table[table[:, 0] <= instant][-1, 1] for instant in instants]
    apart = np.abs(interpolated - last)
    tested = np.array([test[0] for test in plans[0].tests])
    print(f"interpolated against last time point: {apart.min() * 1e6:.2f} to {apart.max() * 1e6:.2f} uV; "
          f"tested levels within {np.max(np.abs(tested - interpolated)) * 1e9:.3f} nV of the record's; "
          f"worst miss {np.max(np.abs(np.subtract(found, TripBench.TRIPS))) * 1e3:.3f} mV")
    assert apart == pytest.approx(10e-6, rel=0.01)
    assert np.max(np.abs(tested - interpolated)) < 1e-9
    assert np.max(np.abs(np.subtract(found, TripBench.TRIPS))) <= flash_trip.TRIP_RESOLUTION_V / 2


@pytest.mark.parametrize("change, message", [
    ({"FLIP": flash_trip.TRIP_WARM_UP + 3}, "decisions differ"),
    ({"SHIFT_V": 1e-6}, "I2 levels differ by more than 0.1 uV"),
    ({"SHIFT_V": 1e-6, "DRIFT_V_PER_S": 10e-6 / 0.15e-9, "TIME_OFFSET_S": 0.1e-9}, "I2 levels differ by more"),
])
def test_a_record_that_differs_from_the_run_fails(tmp_path, monkeypatch, change, message):
    print(f"searching on a synthetic transient whose record differs from what it showed while it ran: {change}")
    monkeypatch.setattr(flash_trip, "Session", type("ChangedBench", (TripBench,), change))
    with pytest.raises(ngspice.BlockError, match=message):
        flash_trip.trip_search(tmp_path, "header", "netlist", LOOP)


def test_a_search_that_stops_on_a_time_step_runs_again(tmp_path, monkeypatch):
    print("searching on a synthetic transient that stops on a time step on its first two tries")
    starts = []

    shifts = []

    class StoppingBench(TripBench):
        def command(self, text):
            if " uic" in text:
                starts.append(next(line for line in text.splitlines() if line.startswith("tran")))
                if len(starts) < 3:
                    raise ngspice.BlockError("block flash_trip run failed: doAnalyses: TRAN: Timestep too small")
            return super().command(text)

    class Plan(flash_trip.TripPlan):
        def __init__(self, loop, shift_v=0.0):
            super().__init__(loop, shift_v)
            shifts.append(shift_v)

    monkeypatch.setattr(flash_trip, "TripPlan", Plan)

    monkeypatch.setattr(flash_trip, "Session", StoppingBench)
    found, _ = flash_trip.trip_search(tmp_path, "header", "netlist", LOOP)
    assert np.max(np.abs(np.subtract(found, TripBench.TRIPS))) <= flash_trip.TRIP_RESOLUTION_V / 2
    # the second try also moves every level, since a stop after the warm-up repeats on the same levels
    assert [start.split()[1] for start in starts] == ["0.1n", "0.01n", "0.1n"]
    assert shifts == [0.0, flash_trip.TRIP_SHIFT_V, 0.0]
    assert (tmp_path / "stopped1.log").is_file() and (tmp_path / "stopped2.log").is_file()
    assert ngspice.GEAR.strip() in (tmp_path / "run.log").read_text()
