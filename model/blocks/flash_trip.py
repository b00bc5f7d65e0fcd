"""Flash trip search: every comparator's trip point on the second integrator, in one paused transient."""

import contextlib
import math
from pathlib import Path

import numpy as np

from model.blocks.ngspice import (CLOCK_S, DECKS, FIRST_RISE_S, FIRST_STEP, GEAR, SHORT_FIRST_STEP, BlockError, Session, phase2_settling,
                                   read_columns, run_tries, say)

TRIP_SPACING_V = 0.025
# A trip point is the middle of a bracket no wider than TRIP_RESOLUTION_V. A 5 mV bracket
# left up to 2.5 mV of search error in every trip point, which the model drew as a real
# trip error.
TRIP_RESOLUTION_V = 0.5e-3
# The silent model of the sine bench compares a decimated sine with the transistors, which
# trip errors of 1 mV move by less than its row resolves, so its search ends at 2 mV
# brackets, in about 35 fewer clocks at a mismatch sample.
SILENT_TRIP_RESOLUTION_V = 2e-3
# Brackets up to two of these wide set the line through the trip points, and a middle
# that misses it by more than two is an outlier.
TRIP_STEP_V = 5e-3
# A comparator's trip point is expected about the line through the others, with their
# scatter (TRIP_FIRST_SCATTER_V until TRIP_SCATTER_COUNT are resolved), or with odds
# TRIP_OUTLIER anywhere in its reach. On synthetic trip points these settings took about
# 51 levels with 0.5 mV of scatter and 105 with 4.5 mV. The other values tried (a first
# scatter of 1 to 3 mV, odds of 0.05 to 0.25, 3 to 6 resolved, TRIP_SNAP 0.7) changed
# those counts by 10 % or less.
TRIP_FIRST_SCATTER_V = 2e-3
TRIP_SCATTER_COUNT = 4
TRIP_OUTLIER = 0.1
TRIP_SNAP = 0.9
TRIP_CLEAR_V = 0.1e-3
TRIP_REACH_V = 0.045
TRIP_OVERLAP_V = 1e-3
# The CMFB of the second integrator leaves about 0.7 of its error each clock from start-up
# (a scratch integrator run at ss_cold), and the trip points follow the common mode of I2,
# so the search waits ten clocks, with I2 held at zero, before its first test. Eight were
# enough until the offset-storage flash, whose input capacitors switch 0.34 pF a side between
# I2 and the taps: with eight, I2's common mode at ss_hot still moved 2.1 mV in the last one
# (a scratch run of an earlier cut of the same cell). It starts
# at the middle comparator, whose threshold is zero, so I2 does not jump from zero to a far
# level (which moved that trip point 3.6 mV at tt while the common mode settled).
TRIP_WARM_UP = 10
# In the warm-up, phase 2 of clock TRIP_SETTLE_CLOCK steps I2 from zero by the largest
# step that the loop filter run settled before it left the flash out (DAC2 to code 2,
# 275 mV at tt), and the next clock steps it back. The time constant and slew rate of
# the second integrator, settling into the flash, come from that step.
TRIP_SETTLE_CLOCK = 5
TRIP_SETTLE_STEP_V = 0.275
TRIP_SETTLED_V = 2e-3
# The search pauses 115 ns after each phase 1 rise, late in phase 2 with the sampling
# switches of I1 open, and sets the I1 source there. At 90 ns a 250 mV step of I2 was
# still 2.8 mV short of its end, so levels aimed from there missed by that much. I2 1 ns
# before the rise is read at the pause, interpolated between the time points on either
# side of that instant as the record is read afterwards, and the trip points come from
# these readings alone. I2 still moves up to 0.85 mV/ns there at ss_cold, where the last
# time point before the instant read up to 68 uV off. The record holds the same time
# points written to ten digits, so its reading differs only by that rounding: 0.26 nV at
# most at ss_hot (scratch model run on the working tree of 0adb2b6, schematic), against
# the TRIP_READ_V that the record check allows.
TRIP_PAUSE_S = 115e-9
TRIP_READ_S = 1e-9
TRIP_READ_V = 0.1e-6
# A decision is read at the pause and again TRIP_DECIDE_S after the rise, where it must be
# final. A comparator whose SR latch changes after that instant decided within its noise of
# its trip point, so that test closes its bracket at the level itself, and the search says so.
TRIP_DECIDE_S = 8e-9
# The run at ss_hot on the records of cca374d stopped on "timestep too small" 2.4 ns after
# rise 44, with I2 within 0.5 mV of comparator 14's trip point, and stopped at the same time
# point again with a short first step, since the levels were the same. A run that stops is
# therefore run again with every level this much higher, but inside its bracket, besides
# the short first step that a stop in the supply ramp needs. With levels 0.3 mV higher and
# not held inside, a scratch search at tt tested above the bracket of comparators 6 to 8
# clock after clock and was not resolved in TRIP_TESTS clocks. In the clean-clone run of
# 7af6513 the search at tt sample 2 stopped 1.5 ns after the rise of warm-up clock 6 on
# its first two tries at the same time point, since the shift left the warm-up alone, so
# the warm-up's levels move too.
TRIP_SHIFT_V = 0.1e-3
# Bound on the clocks that one search tests levels in, ten levels a comparator. A search
# on trip points 6 mV off a line tests about 80 (tests/test_flash_trip.py).
TRIP_TESTS = 150


def check_warm_up(time, common):
    """Stop where I2's common mode, 1 ns before the rises of the last warm-up clock and the first test clock,
    moved more than TRIP_SETTLED_V."""
    moved = np.interp([FIRST_RISE_S + clock * CLOCK_S - 1e-9 for clock in (TRIP_WARM_UP - 1, TRIP_WARM_UP)],
                      time, common)
    if abs(moved[1] - moved[0]) > TRIP_SETTLED_V:
        raise BlockError(f"the common mode of I2 still moved {abs(moved[1] - moved[0]) * 1e3:.1f} mV in the "
                         f"last warm-up clock, more than {TRIP_SETTLED_V * 1e3:.0f} mV")


def trip_decisions(table, count):
    """I2 read 1 ns before every phase 1 rise after the warm-up, and the decision of each comparator on it, read
    40 ns after the rise and TRIP_DECIDE_S after it."""
    time, second = table[:, 0], table[:, 1]
    if time[-1] < FIRST_RISE_S + (count - 1) * CLOCK_S + 40e-9:
        raise BlockError(f"the flash trip table ends at {time[-1] * 1e9:.1f} ns, before its last decision")
    supply = table[-1, -1]
    check_warm_up(time, table[:, 2 + 2 * 15 + 1])
    rises = [FIRST_RISE_S + clock * CLOCK_S for clock in range(TRIP_WARM_UP, count)]
    before = np.interp([rise - TRIP_READ_S for rise in rises], time, second)

    def read(delay):
        return np.array([np.interp([rise + delay for rise in rises], time, table[:, 2 + 2 * comparator + 1])
                         for comparator in range(15)]).T > supply / 2

    return before, read(40e-9), read(TRIP_DECIDE_S)


def strobe_pull(table, tests, count):
    """How far I2 moved from the phase 1 rise to the crossing of comparator 14's output, in the test clocks whose
    decision turned that output, as (mean, largest) in V, or None where no test turned it.

    The input capacitors stay on I2 until the handover, so what is left at the strobe of
    their charge and of the comparators' kickback shows here."""
    time, second, output = table[:, 0], table[:, 1], table[:, 2 + 2 * 14 + 1]
    supply = table[-1, -1]
    pulls = []
    for clock, previous, test in zip(range(TRIP_WARM_UP + 1, count), tests, tests[1:]):
        if previous[1][14] == test[1][14]:
            continue
        rise = FIRST_RISE_S + clock * CLOCK_S
        window = (time >= rise) & (time <= rise + TRIP_DECIDE_S)
        above = output[window] > supply / 2
        turned = np.flatnonzero(above != above[0])
        if not turned.size:
            raise BlockError(f"comparator 14 turned at clock {clock} but its output did not cross within "
                             f"{TRIP_DECIDE_S * 1e9:.0f} ns of the rise")
        index = np.flatnonzero(window)[turned[0]]
        start, end = output[index - 1], output[index]
        crossing = time[index - 1] + (supply / 2 - start) / (end - start) * (time[index] - time[index - 1])
        pulls.append(float(np.interp(crossing, time, second) - np.interp(rise, time, second)))
    if not pulls:
        return None
    return float(np.mean(pulls)), max(pulls, key=abs)


def threshold_gain(trips):
    """Slope and offset of the least-squares line through fifteen trip points against their thresholds."""
    if len(trips) != 15:
        raise BlockError(f"{len(trips)} trip points, not 15")
    thresholds = (np.arange(15) - 7) * TRIP_SPACING_V
    gain, offset = np.polyfit(thresholds, np.asarray(trips, dtype=float), 1)
    return float(gain), float(offset)


def trip_brackets(tests):
    """Highest level decided low and lowest decided high of every comparator, from (level, decisions) pairs or
    (level, decisions, late) triples.

    Only levels within TRIP_REACH_V of a comparator's threshold count for it, because a
    comparator input driven far out of its range can decide either way. A late decision
    counts as both, which closes the bracket at its level."""
    brackets = []
    for comparator in range(15):
        threshold = (comparator - 7) * TRIP_SPACING_V
        near = [(test[0], test[1][comparator], len(test) > 2 and test[2][comparator]) for test in tests
                if abs(test[0] - threshold) <= TRIP_REACH_V]
        lows = [level for level, high, late in near if late or not high]
        highs = [level for level, high, late in near if late or high]
        low = max(lows) if lows else None
        high = min(highs) if highs else None

        # A comparator decided both ways within 0.1 mV at ss_cold, so an overlap up to
        # TRIP_OVERLAP_V brackets the trip point itself.
        if low is not None and high is not None and high <= low:
            if low - high > TRIP_OVERLAP_V:
                raise BlockError(f"comparator {comparator} decided high at {high * 1e3:.1f} mV and low at "
                                 f"{low * 1e3:.1f} mV, so its trip point is not unique")
            low, high = high, low
        brackets.append((low, high))
    return brackets


def trip_centres(brackets):
    """Expected trip point of every comparator on a line through the brackets found so far.

    The trip points of one corner share a gain and an offset (at ss_cold they sat up to 25 mV
    inside their thresholds), so every narrow bracket helps to aim the others. The line is
    fitted in least squares to the middles of the brackets no wider than two search steps,
    with a gain away from 1 counted as the miss of one more middle at a threshold spacing,
    so that two neighbouring brackets do not tilt it far. A middle that misses the line by
    more than two steps, as a comparator's own offset can, is left out and the line fitted
    again. With no narrow bracket the line is the thresholds. A wider or open bracket says
    little of the line: one found by the search beside its comparator's neighbour is 25 mV
    wide."""
    thresholds = (np.arange(15) - 7) * TRIP_SPACING_V
    used = np.array([low is not None and high is not None and high - low <= 2 * TRIP_STEP_V
                     for low, high in brackets])
    if not used.any():
        return list(thresholds)
    middles = np.array([(low + high) / 2 if near else 0.0 for (low, high), near in zip(brackets, used)])
    for _ in range(2):
        rows = np.vstack([np.column_stack([thresholds[used], np.ones(used.sum())]), [TRIP_SPACING_V, 0.0]])
        values = np.append(middles[used], TRIP_SPACING_V)
        (gain, offset), *_ = np.linalg.lstsq(rows, values, rcond=None)
        line = gain * thresholds + offset
        kept = used & (np.abs(middles - line) <= 2 * TRIP_STEP_V)
        if kept.sum() == used.sum() or not kept.any():
            break
        used = kept
    return list(line)


def trip_scatter(brackets, line=None):
    """Scatter of the resolved trip points about the line through the brackets, TRIP_FIRST_SCATTER_V
    until TRIP_SCATTER_COUNT are resolved, and no less than TRIP_RESOLUTION_V."""
    line = trip_centres(brackets) if line is None else line
    misses = [(low + high) / 2 - centre for (low, high), centre in zip(brackets, line)
              if low is not None and high is not None and resolved(low, high)]
    if len(misses) < TRIP_SCATTER_COUNT:
        return TRIP_FIRST_SCATTER_V
    return max(float(np.sqrt(np.mean(np.square(misses)))), TRIP_RESOLUTION_V)


def trip_targets(brackets, scatter=None):
    """Next I2 level to test for every comparator whose bracket is still wider than TRIP_RESOLUTION_V.

    Each level is the median of where the trip point is expected within its bracket: about
    the line through the other brackets, with their scatter, and with a part TRIP_OUTLIER
    spread evenly over the reach, as a comparator with its own large offset lies. A test
    there halves what is left, so a trip point near the line takes few tests and one far
    off it is still reached in steps that grow."""
    centres = trip_centres(brackets)
    scatter = trip_scatter(brackets, centres) if scatter is None else scatter
    targets = {}
    for comparator, ((low, high), line) in enumerate(zip(brackets, centres)):
        if low is not None and high is not None and resolved(low, high):
            continue
        threshold = (comparator - 7) * TRIP_SPACING_V
        bottom = -np.inf if low is None else low
        top = np.inf if high is None else high

        # Levels stay two clearances inside the reach, so that one that lands a clearance off
        # still counts, and a side within three clearances of the edge leaves the trip point
        # out of reach.
        edge = TRIP_REACH_V - 3 * TRIP_CLEAR_V
        if bottom >= threshold + edge or top <= threshold - edge:
            raise BlockError(f"comparator {comparator} did not trip within {TRIP_REACH_V * 1e3:.0f} mV of its "
                             f"threshold ({brackets[comparator]})")
        inner = TRIP_REACH_V - 2 * TRIP_CLEAR_V
        lowest, highest = max(bottom, threshold - inner), min(top, threshold + inner)

        def expected(level):
            """Odds that the trip point lies below level."""
            near = 0.5 * (1 + math.erf((level - line) / (scatter * math.sqrt(2))))
            anywhere = (level - threshold + TRIP_REACH_V) / (2 * TRIP_REACH_V)
            return (1 - TRIP_OUTLIER) * near + TRIP_OUTLIER * anywhere

        # halve the odds left in the bracket
        half = (expected(lowest) + expected(highest)) / 2
        below, above = lowest, highest
        for _ in range(60):
            middle = (below + above) / 2
            below, above = (middle, above) if expected(middle) < half else (below, middle)
        target = (below + above) / 2

        # A level nearer a side than the resolution is moved out to just inside it, since a
        # trip point between the two is then found, and a bracket within twice the resolution
        # is halved, which ends it
        if top - bottom > 2 * TRIP_RESOLUTION_V:
            target = min(max(target, bottom + TRIP_SNAP * TRIP_RESOLUTION_V), top - TRIP_SNAP * TRIP_RESOLUTION_V)
        else:
            target = (bottom + top) / 2
        targets[comparator] = min(max(target, bottom + TRIP_CLEAR_V, threshold - inner),
                                  top - TRIP_CLEAR_V, threshold + inner)
    return targets


def resolved(low, high):
    """Whether a bracket is no wider than the search's resolution, to the last digit of a float."""
    return high - low <= TRIP_RESOLUTION_V * (1 + 1e-9)


def trip_points(brackets):
    """Trip point of each comparator in I2 volts, kickback included, midway in its bracket."""
    trips = []
    for comparator, (low, high) in enumerate(brackets):
        if low is None or high is None:
            raise BlockError(f"comparator {comparator} was not bracketed ({low}, {high})")
        if not resolved(low, high):
            raise BlockError(f"comparator {comparator} is bracketed only to {(high - low) * 1e3:.2f} mV, "
                             f"coarser than {TRIP_RESOLUTION_V * 1e3:.1f} mV")
        trips.append((low + high) / 2)
    return trips


class TripPlan:
    """Levels of a trip search that runs in one transient, chosen a clock at a time.

    At the pause in phase 2 of clock c the plan is given I2 1 ns before rise c, I2 at
    the pause, and the decisions of rise c, and returns the I1 source level of clock
    c + 1, whose phase 2 moves I2 to the level that rise c + 2 tests. So a decision is
    known one clock before the level it aims, and the next level goes to the innermost
    comparator whose bracket is still wider than TRIP_RESOLUTION_V, other than the one
    in flight, so that two comparators take turns until each is resolved, and the inner
    trip points set the line that aims the outer ones. The warm-up holds I2 at zero for
    TRIP_WARM_UP clocks, but for one clock at TRIP_SETTLE_STEP_V. Every level, the
    warm-up's too, lies shift_v above its aim. Each step is aimed from I2 at the pause, where phase 2 has run
    47.5 ns, and corrected by the landing error that the clocks from the fourth on fit."""

    def __init__(self, loop, shift_v=0.0):
        self.loop = loop
        self.shift_v = shift_v
        self.reached = []
        self.planned = [0.0]
        self.used = []
        self.aimed = [None]
        self.tests = []
        self.landing = np.zeros(6)

    def terms(self, clock, level=None):
        """Landing terms of a clock: a constant, its planned step, its sign and the step before, and its
        level and the level's square. The level of the clock is given where it is new."""
        planned = self.planned + ([] if level is None else [level])
        step = planned[clock] - planned[clock - 1]
        return np.array([1.0, step, np.sign(step), planned[clock - 1] - planned[clock - 2],
                         planned[clock], planned[clock] ** 2])

    def fit_landing(self, clock):
        """Landing error of the clocks from 4 to clock, fitted on the terms of each.

        At the pause I2 is still about 1 % of its step short of its end at ss_cold, and
        OTA2's gain changes across the swing, so a clock lands off its aim by a part of its
        own step, of the step before and of its level. Replayed on the records of the
        clean-clone run of 9995a48, the fit leaves 0.02 mV rms at tt, ss_hot and tt
        sample 2 against 0.1 to 0.6 mV with the mean alone, and 0.4 mV at ss_cold against
        0.9 mV. At ss_cold a step up also lands about 0.35 mV higher than a step down (a
        scratch search on the same netlist, refitted clock by clock), and with the sign of
        the step the fit leaves 0.2 mV there. Until the steps and levels have varied
        enough, the mean alone is taken."""
        clocks = range(4, clock + 1)
        if not clocks:
            return
        errors = np.array([self.reached[k] - self.planned[k] + self.used[k - 1] for k in clocks])
        rows = np.array([self.terms(k) for k in clocks])
        self.landing = np.zeros(6)
        self.landing[0] = errors.mean()
        if len(errors) >= 12 and np.min(np.std(rows[:, [1, 3, 4]], axis=0)) > 5e-3:
            self.landing, *_ = np.linalg.lstsq(rows, errors, rcond=None)

    def source(self, level, base):
        """I1 source level that steps I2 from base to level in one phase 2, DAC2 at code 8."""
        correction = float(self.terms(len(self.planned), level) @ self.landing) if len(self.planned) >= 2 \
            else float(self.landing[0])
        self.planned.append(level)
        self.used.append(correction)
        return (level - base - correction - self.loop["offset2_v"] + self.loop["dac2_weights_v"][3]) \
            / self.loop["interstage_gain"]

    @property
    def correction(self):
        """Mean landing correction of the clocks after the first two."""
        return float(np.mean(self.used[3:])) if len(self.used) > 3 else 0.0

    def start(self):
        """I1 source level of clock 0."""
        self.aimed.append(None)
        return self.source(self.shift_v, 0.0)

    def take(self, before, decided, late=None):
        """Record a clock's I2 before its rise, its decisions and which of them came late, refit the landing, and
        return the clock."""
        clock = len(self.reached)
        self.reached.append(float(before))
        if clock >= TRIP_WARM_UP:
            late = np.zeros(15, dtype=bool) if late is None else np.array(late, dtype=bool)
            self.tests.append((self.reached[clock], np.array(decided, dtype=bool), late))
        self.fit_landing(clock)
        return clock

    def warm_up(self, clock, now):
        """I1 source level of a warm-up clock after clock, or None once the tests begin."""
        if clock + 2 >= TRIP_WARM_UP:
            return None
        return self.source((TRIP_SETTLE_STEP_V if clock + 2 == TRIP_SETTLE_CLOCK + 1 else 0.0) + self.shift_v, now)

    def next(self, before, now, decided, late=None):
        """I1 source level of the next clock, or None once every bracket is narrow enough."""
        clock = self.take(before, decided, late)
        if clock + 2 < TRIP_WARM_UP:
            self.aimed.append(None)
            return self.warm_up(clock, now)
        if clock + 2 - TRIP_WARM_UP >= TRIP_TESTS:
            raise BlockError(f"the trip points were not bracketed to {TRIP_RESOLUTION_V * 1e3:.1f} mV "
                             f"in {TRIP_TESTS} test clocks")
        targets = trip_targets(trip_brackets(self.tests))
        if not targets:
            return None
        targets.pop(self.aimed[-1], None)
        if not targets:
            # only the comparator in flight is left: hold I2 until its decision is in
            self.aimed.append(None)
            return self.source(self.planned[-1], now)
        # inner comparators first, which set the line that aims the outer ones, and of two
        # alike the nearer, so that I2 does not swing from one end to the other each clock
        comparator = min(targets, key=lambda comparator: abs(comparator - 7)
                         + abs(targets[comparator] - self.planned[-1]) / (2 * TRIP_SPACING_V))
        self.aimed.append(comparator)
        low, high = trip_brackets(self.tests)[comparator]
        level = targets[comparator] + self.shift_v
        if high is not None:
            level = min(level, high - TRIP_CLEAR_V)
        return self.source(level, now)



TRIP_COLUMNS = ["i2"] + [f"v(therm{comparator})" for comparator in range(15)] + ["i2_common", "v(vdd)"]


def pause_readings(session, rise):
    """Time of the pause, I2 TRIP_READ_S before the rise interpolated between the time points on either
    side of that instant, I2 at the pause, each comparator's decision at the pause, and whether it differs from
    the decision read TRIP_DECIDE_S after the rise."""
    lines = []
    for name, instant in (("before", rise - TRIP_READ_S), ("decide", rise + TRIP_DECIDE_S)):
        lines += [f"let {name} = floor(mean(time le {instant:.9e}) * length(time) + 0.5) - 1",
                  f"let {name}_next = {name} + 1",
                  f"let {name}_weight = ({instant:.9e} - time[{name}]) / (time[{name}_next] - time[{name}])"]
    session.command("\n".join(lines))

    def interpolated(vector, name):
        return f"{vector}[{name}] + ({vector}[{name}_next] - {vector}[{name}]) * {name}_weight"

    now, before, second, *outputs = session.values(
        ["time[last]", f"{interpolated('v(i2p)', 'before')} - ({interpolated('v(i2n)', 'before')})",
         "v(i2p)[last] - v(i2n)[last]"]
        + [f"v(therm{comparator})[last] - v(vdd)[last] / 2" for comparator in range(15)]
        + [f"{interpolated(f'v(therm{comparator})', 'decide')} - v(vdd)[last] / 2" for comparator in range(15)])
    decided = [value > 0 for value in outputs[:15]]
    late = [(early > 0) != final for early, final in zip(outputs[15:], decided)]
    return now, before, second, decided, late


def paused_clock(session, name, clock, level, command):
    """Set the I1 source to level, run or resume to the pause in phase 2 of clock, and return the readings
    of pause_readings there but the pause's time."""
    rise = FIRST_RISE_S + clock * CLOCK_S
    pause = rise + TRIP_PAUSE_S
    output = session.command(f"alter vi1p dc = {0.6 + level / 2:.9f}\nalter vi1n dc = {0.6 - level / 2:.9f}\n"
                             f"delete all\nstop when time > {pause:.6e}\n{command}")
    if "simulation interrupted" not in output:
        raise BlockError(f"{name} run did not pause in phase 2 of clock {clock}")
    now, before, second, decided, late = pause_readings(session, rise)
    if not pause < now <= pause + 5e-9:
        raise BlockError(f"{name} run paused at {now * 1e9:.3f} ns, not in the 5 ns after {pause * 1e9:.1f} ns")
    return before, second, decided, late


def trip_run(name, title, body, folder, header, netlist, files, loop):
    """One flash trip search in one transient, paused in every phase 2.

    Returns the trip points, and the time constant and slew rate of the second integrator."""
    text, first_step, shift = body
    plan = TripPlan(loop, shift)
    session = Session(name, title, text, folder, header, netlist)
    try:
        session.command("set numdgt=10\nsave v(i2p) v(i2n) v(vdd) "
                        + " ".join(f"v(therm{comparator})" for comparator in range(15)))
        level = plan.start()
        stop = FIRST_RISE_S + (TRIP_WARM_UP + TRIP_TESTS + 2) * CLOCK_S
        command = f"{first_step}{stop:.4e} 0 5n uic"
        for clock in range(TRIP_WARM_UP + TRIP_TESTS + 1):
            before, second, decided, late = paused_clock(session, name, clock, level, command)
            for comparator in np.flatnonzero(late) if clock >= TRIP_WARM_UP else []:
                say(f"flash trip run: comparator {comparator} changed its decision after "
                    f"{TRIP_DECIDE_S * 1e9:.0f} ns at clock {clock}, I2 {before * 1e3:+.4f} mV, which closes its "
                    f"bracket there")
            level = plan.next(before, second, decided, late)
            if level is None:
                break
            command = "resume"
        session.command("let i2 = v(i2p) - v(i2n)\nlet i2_common = (v(i2p) + v(i2n)) / 2\n"
                        f"wrdata flash_trip.txt {' '.join(TRIP_COLUMNS)}\n"
                        "rusage time totiter traniter tranpoints")
    finally:
        session.close()

    # check the record, read 1 ns before and 40 ns and TRIP_DECIDE_S after each rise, against the readings of the run
    table = read_columns(Path(folder) / "flash_trip.txt", 2 * len(TRIP_COLUMNS))
    before, decided, early = trip_decisions(table, len(plan.reached))
    live = plan.tests
    if len(live) != len(before) or any((row != high).any() or ((row != first) != late).any()
                                       for row, first, (_, high, late) in zip(decided, early, live)):
        raise BlockError(f"{name} run: the record's decisions differ from those read while it ran")
    if len(live) and np.max(np.abs(before - [test[0] for test in live])) > TRIP_READ_V:
        raise BlockError(f"{name} run: the record's I2 levels differ by more than {TRIP_READ_V * 1e6:.1f} uV "
                         f"from those read while it ran")
    tau, slope = phase2_settling(table[:, 0], table[:, 1], TRIP_SETTLE_CLOCK)
    late = sum(int(test[2].sum()) for test in live)
    say(f"flash trip search: {len(live)} levels tested after {TRIP_WARM_UP} warm-up clocks, "
        f"I2 steps corrected by {plan.correction * 1e3:+.2f} mV, record within "
        f"{np.max(np.abs(before - [test[0] for test in live]), initial=0.0) * 1e9:.2f} nV of the readings, "
        f"{late} decision{'' if late == 1 else 's'} changed after {TRIP_DECIDE_S * 1e9:.0f} ns")
    pull = strobe_pull(table, live, len(plan.reached))
    say("flash trip run: I2 moved by " + (f"{pull[0] * 1e6:+.1f} uV in the mean and {pull[1] * 1e6:+.1f} uV at "
        "most" if pull else "(no test turned comparator 14)") + " from the phase 1 rise to the crossing of "
        "comparator 14's output, in the tests that turned it")
    trips = trip_points(trip_brackets(live))
    gain, offset = threshold_gain(trips)
    say(f"flash trip run: threshold gain {gain:.4f}, offset {offset * 1e3:+.3f} mV")
    return trips, {"tau2_s": tau, "slew2_v_per_s": slope}


@contextlib.contextmanager
def trip_resolution(resolution_v):
    """Hold TRIP_RESOLUTION_V, which the search's functions read, at resolution_v for one search."""
    global TRIP_RESOLUTION_V
    kept, TRIP_RESOLUTION_V = TRIP_RESOLUTION_V, resolution_v
    try:
        yield
    finally:
        TRIP_RESOLUTION_V = kept


def trip_tries(name, body, folder):
    """The tries of a paused flash trip run: as it is, with its first step a tenth as long and every level
    TRIP_SHIFT_V higher, since a stop recurs on the same levels, and with gear integration."""
    return [(name, (body, FIRST_STEP, 0.0), folder),
            (f"{name} with a short first step and shifted levels", (body, SHORT_FIRST_STEP, TRIP_SHIFT_V), folder),
            (f"{name} with gear integration", (body + GEAR, FIRST_STEP, 0.0), folder)]


def trip_search(folder, header, netlist, loop, resolution_v=TRIP_RESOLUTION_V, text=None):
    """Bracket every trip point to resolution_v in one flash trip run, each level aimed by the decisions before it.

    Returns the trip points, and the time constant and slew rate of the second
    integrator as the loop filter fit names them. text, where given, is the (title, body)
    that the run takes in place of the deck file's own.

    A run that stops on a time step is run again with its first step a tenth as long
    and every level TRIP_SHIFT_V higher, and if that stops too, with gear integration."""
    title, body = text if text is not None else (DECKS / "flash_trip.sp").read_text().partition("\n")[::2]
    with trip_resolution(resolution_v):
        found, _ = run_tries(trip_tries("block flash_trip", body, folder), title, header, netlist,
                             run=lambda *arguments: trip_run(*arguments, loop=loop))
    return found
