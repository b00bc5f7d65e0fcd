"""Flash trip points from a fixed I2 staircase."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from model.blocks import aligned
from model.blocks.flash_trip import (TRIP_REACH_V, TRIP_SPACING_V, TRIP_WARM_UP, TripPlan, check_warm_up,
                                     paused_clock, threshold_gain, trip_brackets, trip_tries)
from model.blocks.ngspice import (CLOCK_S, DECKS, FIRST_RISE_S, BlockError, Session, read_columns,
                                   run_tries, say)

# The staircase runs the flash trip deck with the search's warm-up, then steps I2 by
# STAIRCASE_STEP_V a clock through its turning levels, so every trip point is crossed
# from below and from above at a slow, even pace. The last turn lies below comparator
# 7's trip point, so it is crossed going down after the long climb as the others are.
STAIRCASE_STEP_V = 2e-3
STAIRCASE_TURNS_V = (-0.21, 0.21, -0.03)
STAIRCASE_CLOCKS = 500
# A step lands within a fraction of a millivolt of its aim, so a bracket wider than one and
# a half steps means a comparator that changed its decision more than once near its trip point.
STAIRCASE_BRACKET_V = 1.5 * STAIRCASE_STEP_V
# Readings around each phase 1 rise, and the decisions 40 ns after it as in the search's record
STAIRCASE_READS_S = (-1e-9, 2e-9, 5e-9)
DECISION_S = 40e-9
TAPS = [f"v(tp{tap})" for tap in range(1, 8)] + [f"v(tn{tap})" for tap in range(1, 8)]


def references():
    """Each comparator's reference, as ngspice expressions of the ladder taps: (k - 7) x 25 mV ideally."""
    expressions = []
    for comparator in range(15):
        tap = abs(comparator - 7)
        if tap == 0:
            expressions.append("v(vcm) - v(vcm)")
        elif comparator > 7:
            expressions.append(f"v(tp{tap}) - v(tn{tap})")
        else:
            expressions.append(f"v(tn{tap}) - v(tp{tap})")
    return expressions


STAIRCASE_COLUMNS = (["i2", "i2_common", "taps_common"] + [f"reference{comparator}" for comparator in range(15)]
                     + [f"v(therm{comparator})" for comparator in range(15)] + ["v(vdd)"])


def staircase_levels(turns=STAIRCASE_TURNS_V, step=STAIRCASE_STEP_V, start=0.0):
    """I2 levels from start through every turning level in steps of step, start itself left out."""
    levels, level = [], start
    for turn in turns:
        count = int(round(abs(turn - level) / step))
        direction = 1.0 if turn > level else -1.0
        levels += [round(level + direction * step * (number + 1), 9) for number in range(count)]
        level = levels[-1] if count else level
    return levels


class StaircasePlan(TripPlan):
    """The trip search's warm-up and landing correction, with the levels of a fixed staircase in place
    of the search's."""

    def __init__(self, loop, levels, shift_v=0.0):
        super().__init__(loop, shift_v)
        self.levels = list(levels)

    def next(self, before, now, decided, late=None):
        """I1 source level of the next clock, or None once the last level's decisions are in."""
        clock = self.take(before, decided, late)
        if clock + 2 < TRIP_WARM_UP:
            return self.warm_up(clock, now)
        step = clock + 2 - TRIP_WARM_UP
        if step < len(self.levels):
            return self.source(self.levels[step] + self.shift_v, now)
        if clock < TRIP_WARM_UP + len(self.levels) - 1:
            return self.source(self.planned[-1], now)
        return None


def staircase_run(name, title, body, folder, header, netlist, files, loop, levels):
    """One staircase in one transient, paused in every phase 2. Returns the number of clocks run."""
    text, first_step, shift = body
    if len(levels) > STAIRCASE_CLOCKS:
        raise BlockError(f"a staircase of {len(levels)} levels is longer than {STAIRCASE_CLOCKS} clocks")
    plan = StaircasePlan(loop, levels, shift)
    session = Session(name, title, text, folder, header, netlist)
    try:
        session.command("set numdgt=10\nsave v(i2p) v(i2n) v(vdd) v(vcm) " + " ".join(TAPS) + " "
                        + " ".join(f"v(therm{comparator})" for comparator in range(15)))
        level = plan.start()
        clocks = TRIP_WARM_UP + len(levels)
        stop = FIRST_RISE_S + (clocks + 2) * CLOCK_S
        command = f"{first_step}{stop:.4e} 0 5n uic"
        for clock in range(clocks + 1):
            before, second, decided, late = paused_clock(session, name, clock, level, command)
            level = plan.next(before, second, decided, late)
            if clock % 50 == 0:
                say(f"staircase at clock {clock} of {clocks}, I2 {before * 1e3:+.2f} mV")
            if level is None:
                break
            command = "resume"
        lets = ["let i2 = v(i2p) - v(i2n)", "let i2_common = (v(i2p) + v(i2n)) / 2",
                f"let taps_common = ({' + '.join(TAPS)}) / {len(TAPS)}"]
        lets += [f"let reference{comparator} = {expression}" for comparator, expression in enumerate(references())]
        session.command("\n".join(lets) + f"\nwrdata staircase.txt {' '.join(STAIRCASE_COLUMNS)}\n"
                        "rusage time totiter traniter tranpoints")
    finally:
        session.close()

    # check the record's decisions against those read at the pauses
    readings = staircase_readings(read_columns(Path(folder) / "staircase.txt", 2 * len(STAIRCASE_COLUMNS)),
                                  len(plan.reached))
    if len(readings["decided"]) != len(plan.tests) or any(
            (row != test[1]).any() for row, test in zip(readings["decided"], plan.tests)):
        raise BlockError(f"{name} run: the record's decisions differ from those read while it ran")
    return len(plan.reached)


def staircase_readings(table, count):
    """Readings of every clock after the warm-up from a staircase record of count clocks.

    Returns I2, its common mode and the taps' common mode (clocks x STAIRCASE_READS_S), the
    comparators' references (clocks x 15 x STAIRCASE_READS_S), and the decisions 40 ns after each rise."""
    if table.shape[1] < 2 * len(STAIRCASE_COLUMNS):
        raise BlockError(f"the staircase record holds {table.shape[1]} columns, not {2 * len(STAIRCASE_COLUMNS)}")
    if count <= TRIP_WARM_UP:
        raise BlockError(f"a staircase of {count} clocks has none after its {TRIP_WARM_UP} warm-up clocks")
    time = table[:, 0]
    if time[-1] < FIRST_RISE_S + (count - 1) * CLOCK_S + DECISION_S:
        raise BlockError(f"the staircase record ends at {time[-1] * 1e9:.1f} ns, before the decisions of its "
                         f"clock {count - 1}")

    def column(name):
        return table[:, 2 * STAIRCASE_COLUMNS.index(name) + 1]

    # the warm-up must leave the common mode settled, as in the search
    check_warm_up(time, column("i2_common"))

    rises = FIRST_RISE_S + np.arange(TRIP_WARM_UP, count) * CLOCK_S
    instants = rises[:, None] + np.array(STAIRCASE_READS_S)[None, :]
    readings = {name: np.interp(instants, time, column(name)) for name in ("i2", "i2_common", "taps_common")}
    readings["references"] = np.stack([np.interp(instants, time, column(f"reference{comparator}"))
                                       for comparator in range(15)], axis=1)
    supply = column("v(vdd)")[-1]
    readings["decided"] = np.array([np.interp(rises + DECISION_S, time, column(f"v(therm{comparator})"))
                                    for comparator in range(15)]).T > supply / 2
    return readings


def staircase_trips(levels, decided):
    """Trip point of every comparator crossed from below (up) and from above (down), from the I2 level
    before each rise and the decisions of the rise. A direction no comparator crosses is left out."""
    levels = np.asarray(levels, dtype=float)
    steps = np.diff(levels, prepend=np.nan)
    trips = {}
    for direction, sign in (("up", 1.0), ("down", -1.0)):
        tests = [(level, high) for level, high, step in zip(levels, decided, steps) if step * sign > 0]
        brackets = trip_brackets(tests)
        if all(low is None or high is None for low, high in brackets):
            continue
        found = []
        for comparator, (low, high) in enumerate(brackets):
            if low is None or high is None:
                raise BlockError(f"comparator {comparator} was not crossed going {direction} ({low}, {high})")
            if high - low > STAIRCASE_BRACKET_V:
                raise BlockError(f"comparator {comparator} is bracketed only to {(high - low) * 1e3:.2f} mV going "
                                 f"{direction}, coarser than {STAIRCASE_BRACKET_V * 1e3:.1f} mV")
            found.append((low + high) / 2)
        trips[direction] = found
    if not trips:
        raise BlockError("the staircase crossed no trip point")
    return trips




def report(readings, trips, searched=None):
    """Print every clock's readings, the trip points of each direction and their threshold gains."""
    say("clock  I2 mV at -1, +2, +5 ns        I2 common mV              taps common mV            decisions")
    for clock, (second, common, taps, decided) in enumerate(zip(readings["i2"], readings["i2_common"],
                                                                 readings["taps_common"], readings["decided"])):
        say(f"{clock + TRIP_WARM_UP:5d}  " + " ".join(f"{value * 1e3:+9.3f}" for value in second) + "  "
            + " ".join(f"{value * 1e3:8.2f}" for value in common) + "  "
            + " ".join(f"{value * 1e3:8.2f}" for value in taps) + "  "
            + "".join("1" if high else "0" for high in decided))
    thresholds = (np.arange(15) - 7) * TRIP_SPACING_V
    figures = {}
    for direction, found in trips.items():
        gain, offset = threshold_gain(found)
        figures[direction] = {"trips_v": found, "gain": gain, "offset_v": offset}
        say(f"trip points going {direction} (mV from threshold): "
            + " ".join(f"{(trip - threshold) * 1e3:+.1f}" for trip, threshold in zip(found, thresholds)))
        say(f"threshold gain going {direction}: {gain:.4f}, offset {offset * 1e3:+.2f} mV")
    if len(trips) == 2:
        middles = [(up + down) / 2 for up, down in zip(trips["up"], trips["down"])]
        gain, offset = threshold_gain(middles)
        figures["both"] = {"trips_v": middles, "gain": gain, "offset_v": offset}
        say("hysteresis (up less down, mV): "
            + " ".join(f"{(up - down) * 1e3:+.1f}" for up, down in zip(trips["up"], trips["down"])))
        say(f"threshold gain of the middles: {gain:.4f}, offset {offset * 1e3:+.2f} mV")
    if searched is not None:
        gain, offset = threshold_gain(searched)
        figures["search"] = {"trips_v": list(searched), "gain": gain, "offset_v": offset}
        say("search's trip points (mV from threshold): "
            + " ".join(f"{(trip - threshold) * 1e3:+.1f}" for trip, threshold in zip(searched, thresholds)))
        say(f"search's threshold gain: {gain:.4f}, offset {offset * 1e3:+.2f} mV")
    return figures


def kick_table(readings, trips):
    """Each comparator's reference and I2 around the rise of the clock where it tripped going up."""
    if "up" not in trips:
        return
    say("comparator  trip clock  I2 mV at -1, +2, +5 ns         reference mV at -1, +2, +5 ns")
    levels = readings["i2"][:, 0]
    steps = np.diff(levels, prepend=np.nan)
    for comparator, trip in enumerate(trips["up"]):
        clocks = [clock for clock in range(len(levels)) if steps[clock] > 0 and levels[clock] > trip
                  and readings["decided"][clock, comparator]]
        if not clocks:
            continue
        clock = clocks[0]
        say(f"{comparator:10d}  {clock + TRIP_WARM_UP:10d}  "
            + " ".join(f"{value * 1e3:+9.3f}" for value in readings["i2"][clock]) + "  "
            + " ".join(f"{value * 1e3:+9.3f}" for value in readings["references"][clock, comparator]))


def corner_files(folder):
    """Header, netlist, the loop fit and ngspice's start-up file of a model bench's folder that signoff
    sim left (OUT/spec/model/CORNER, beside OUT/spice/.spiceinit)."""
    folder = Path(folder).resolve()
    header, netlist, record = folder / "header.spice", folder / "cells.spice", folder / "blocks" / "blocks.json"
    start_up = folder.parents[2] / "spice" / ".spiceinit" if len(folder.parents) > 2 else folder / ".spiceinit"
    for path in (header, netlist, record):
        if not path.is_file():
            raise BlockError(f"{path} is missing")
    blocks = json.loads(record.read_text())
    if "loop" not in blocks:
        raise BlockError(f"{record} holds no loop fit")
    return header, netlist, blocks, start_up


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Flash trip points and threshold gain from a fixed I2 staircase.")
    parser.add_argument("folder", help="a model bench's folder from signoff sim (header.spice, cells.spice, "
                                       "blocks/blocks.json)")
    parser.add_argument("--turns", default=",".join(f"{turn:g}" for turn in STAIRCASE_TURNS_V),
                        help="turning levels of I2 in volts, comma-separated")
    parser.add_argument("--record", action="store_true", help="read the staircase record of an earlier run only")
    parser.add_argument("--try", dest="first_try", type=int, choices=(1, 2, 3), default=1,
                        help="the try to start from, where an earlier run stopped on the first ones")
    options = parser.parse_args(arguments)

    try:
        header, netlist, blocks, start_up = corner_files(options.folder)
        levels = staircase_levels([float(turn) for turn in options.turns.split(",")])
        folder = Path(options.folder) / "flash_staircase"
        count = TRIP_WARM_UP + len(levels)
        if not options.record:
            # ngspice finds the kit's models and the project's include files through this file
            if not start_up.is_file():
                raise BlockError(f"{start_up} is missing")
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text(start_up.read_text())
            title, body = aligned.deck(DECKS / "flash_trip.sp", netlist, aligned.PLACES["flash_trip"])
            # retry as the trip search does, since a stop recurs on the same levels
            tries = trip_tries("block flash_staircase", body, folder)
            (count, _) = run_tries(tries[options.first_try - 1:], title, header, netlist,
                                   run=lambda *run: staircase_run(*run, loop=blocks["loop"], levels=levels))
        say(f"staircase of {len(levels)} levels in steps of {STAIRCASE_STEP_V * 1e3:.0f} mV after "
            f"{TRIP_WARM_UP} warm-up clocks, reach {TRIP_REACH_V * 1e3:.0f} mV")
        readings = staircase_readings(read_columns(folder / "staircase.txt", 2 * len(STAIRCASE_COLUMNS)), count)
        trips = staircase_trips(readings["i2"][:, 0], readings["decided"])
        figures = report(readings, trips, blocks.get("trips_v"))
        kick_table(readings, trips)
        (folder / "staircase.json").write_text(json.dumps(figures, indent=1))
    except BlockError as error:
        print(f"flash staircase: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
