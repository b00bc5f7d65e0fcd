"""Block runs for the behavioural model."""

import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "blocks"
CLOCK_S = 125e-9
FIRST_RISE_S = 5e-9
PHASE2_S = 60e-9
ELEMENTS = 8
# Fit residual bounds, at about four and two times the largest residuals of the loop filter
# run at tt, ss_hot, ss_cold and ff_cold (26 uV and 411 uV, both at ss_cold, where OTA2
# leaves its largest steps short of settled). A misread DAC2 bit alone leaves a step error
# of 50 mV.
FIT1_BOUND_V = 100e-6
FIT2_BOUND_V = 1e-3
TRIP_SPACING_V = 0.025
TRIP_STEP_V = 5e-3
TRIP_PROBE_V = 4e-3
# The first two levels of a comparator lie this far below and above the line, just under
# half a step, so that a trip point on the line is bracketed to one step by two levels.
# A level this near a bracket's side adds nothing to it.
TRIP_AIM_V = 2.4e-3
TRIP_CLEAR_V = 0.5e-3
TRIP_REACH_V = 0.045
TRIP_OVERLAP_V = 1e-3
# The CMFB of the second integrator halves its error each clock from start-up, and the
# trip points follow the common mode of I2, so the search waits eight clocks, with I2 held
# at zero, before its first test. It starts at the middle comparator, whose threshold is
# zero, so I2 does not jump from zero to a far level (which moved that trip point 3.6 mV
# at tt while the common mode settled).
TRIP_WARM_UP = 8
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
# before the rise is read at the pause from the last time point before then, where phase
# 2 has ended 2.5 ns earlier and I2 holds; the record's reading of it must agree.
TRIP_PAUSE_S = 115e-9
TRIP_READ_V = 0.2e-3
# The run at ss_hot on the records of cca374d stopped on "timestep too small" 2.4 ns after
# rise 44, with I2 within 0.5 mV of comparator 14's trip point, and stopped at the same time
# point again with a short first step, since the levels were the same. A run that stops is
# therefore run again with every level this much higher, besides the short first step
# that a stop in the supply ramp needs.
TRIP_SHIFT_V = 0.3e-3
# Bound on the clocks that one search tests levels in, eight levels a comparator. A
# search on trip points 6 mV off a line tests about 50 (tests/test_blocks.py).
TRIP_TESTS = 120
ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|"
                        r"interrupted due to error|Timestep too small|no such vector|Unable to open", re.M)


FIRST_STEP = "tran 0.1n "
SHORT_FIRST_STEP = "tran 0.01n "
GEAR = ".option method=gear\n"


class BlockError(Exception):
    pass


_SAY = threading.Lock()


def say(line):
    """Print one whole line, also when block runs go side by side in threads."""
    with _SAY:
        sys.stdout.write(line + "\n")
        sys.stdout.flush()


def write_run(name, title, body, folder, header, netlist, files=None):
    """Write run.sp, a deck body after the corner's header and netlist, and the files beside it, in its own
    folder. Returns the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for file_name, text in (files or {}).items():
        (folder / file_name).write_text(text)
    (folder / "run.sp").write_text(f"* {title}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    say(f"{name} run in {folder}")
    return folder


def stop_on_errors(name, lines, folder, returncode=0):
    """BlockError naming the first error lines of a run's output, or its exit code, where there is one."""
    errors = [line.strip() for line in lines if ERROR_LINE.search(line)]
    if returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit code {returncode}"
        raise BlockError(f"{name} run failed: {shown} (see {Path(folder) / 'run.log'})")


def run_text(name, title, body, folder, header, netlist, files=None):
    """Run a deck body after the corner's header and netlist in its own folder. Returns the log text."""
    folder = write_run(name, title, body, folder, header, netlist, files)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    stop_on_errors(name, log.splitlines(), folder, done.returncode)
    return log


def run_deck(deck, folder, header, netlist, files=None):
    """Run one deck file after the corner's header and netlist. Returns the log text.

    A transient that stops on a time step is run again in the same folder with its
    first step a tenth as long, and if that stops too, with gear integration. The
    log of each stopped run is kept as stopped1.log, stopped2.log.
    """
    deck = Path(deck)
    if not deck.is_file():
        raise BlockError(f"deck {deck} is missing")
    title, _, body = deck.read_text().partition("\n")
    name = f"block {deck.stem}"
    tries = [(name, body, folder)]
    if body.count(FIRST_STEP) == 1 and body.count(".control") == 1:
        tries += [(f"{name} with a short first step", body.replace(FIRST_STEP, SHORT_FIRST_STEP), folder),
                  (f"{name} with gear integration", body.replace(".control", GEAR + ".control"), folder)]
    log, _ = run_tries(tries, title, header, netlist, files)
    return log


def run_tries(tries, title, header, netlist, files=None, run=None):
    """Run (name, body, folder) tries in turn, each next one only after a time-step stop.

    Each try is run_text(name, title, body, folder, header, netlist, files), or run
    with the same arguments where it is given. Returns what the first try that
    reaches its end returns, and its folder. A stopped run's log is kept as
    stoppedN.log where the next try reuses its folder.
    """
    for number, (name, body, folder) in enumerate(tries):
        try:
            return (run or run_text)(name, title, body, folder, header, netlist, files), Path(folder)
        except BlockError as error:
            if "Timestep too small" not in str(error) or number == len(tries) - 1:
                raise
            log = Path(folder) / "run.log"
            if Path(tries[number + 1][2]) == Path(folder):
                log = log.replace(Path(folder) / f"stopped{number + 1}.log")
            # Name the stop without ngspice's own words, which would void the bench's output
            say(f"{name} run ended before its last clock (see {log}); "
                f"running it again as the {tries[number + 1][0]} run")


def read_columns(path, columns):
    """Numeric table written by wrdata, with at least the given number of columns."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BlockError(f"{path} is not a numeric table: {error}") from None
    if table.shape[0] < 2 or table.shape[1] < columns:
        raise BlockError(f"{path} holds {table.shape} values, expected at least {columns} columns")
    return table


# DAC1 elements

def element_capacitances(log):
    """Bottom to top capacitance of every element's p and n unit, baseline removed."""
    pattern = re.compile(r"^(baseline|element (\d)) (cp|cn)_f = (\S+)", re.M)
    found = {}
    for match in pattern.finditer(log):
        key = "baseline" if match[1] == "baseline" else int(match[2])
        found.setdefault(key, {})[match[3]] = float(match[4])
    found = {key: (sides["cp"], sides["cn"]) for key, sides in found.items() if len(sides) == 2}
    missing = [key for key in ["baseline", *range(ELEMENTS)] if key not in found]
    if missing:
        raise BlockError(f"dac1_elements printed no capacitance for {missing}")
    base_p, base_n = found["baseline"]
    positive = [found[element][0] - base_p for element in range(ELEMENTS)]
    negative = [found[element][1] - base_n for element in range(ELEMENTS)]
    if min(positive + negative) <= 0:
        raise BlockError(f"dac1_elements gave a unit of no capacitance: {positive} {negative}")
    return {"p_f": positive, "n_f": negative, "baseline_p_f": base_p, "baseline_n_f": base_n}


# Loop filter

def loop_schedule():
    """Input, element codes and DAC2 code of every clock of the loop filter run."""
    zero = [0] * ELEMENTS
    clocks = [(0.05, zero, 8), (0.05, zero, 7)] * 2
    for element in (0, 5):
        plus = zero.copy()
        plus[element] = 1
        minus = zero.copy()
        minus[element] = -1
        clocks += [(0.05, plus, 8), (0.05, minus, 7)]
    clocks += [(0.45, zero, 8), (-0.35, zero, 7)]
    for bits in (4, 2, 6, 1):
        clocks += [(0.05, zero, bits), (0.05, zero, 15 - bits)]
    clocks += [(0.05, [1] * ELEMENTS, 8), (0.05, [-1] * ELEMENTS, 4), (0.05, zero, 8), (0.05, zero, 7)]
    return clocks


def steps(levels, first_edge_s, edge_s):
    """PWL points of a level that changes once a clock, first at first_edge_s, each change edge_s long."""
    points = [(0.0, levels[0])]
    for clock in range(1, len(levels)):
        time = first_edge_s + (clock - 1) * CLOCK_S
        points += [(time, levels[clock - 1]), (time + edge_s, levels[clock])]
    return points


def differential(names, points, digits):
    """Sources of a differential level around 0.6 V, one for each name in (positive, negative)."""
    lines = []
    for name, sign in zip(names, (1, -1)):
        text = " ".join(f"{time:.4e} {0.6 + sign * level / 2:.{digits}f}" for time, level in points)
        lines.append(f"{name} pwl({text})")
    return lines


def loop_sources(schedule):
    """PWL sources of the loop filter run: controls change 20 ns after each phase 1 rise."""
    edge = 0.1e-9
    names = [f"{kind}{element}" for kind in "pnz" for element in range(ELEMENTS)] + [f"bin{bit}" for bit in range(4)]
    levels = {name: [] for name in names}
    for inputs, codes, dac2 in schedule:
        for element, code in enumerate(codes):
            levels[f"p{element}"].append(code == 1)
            levels[f"n{element}"].append(code == -1)
            levels[f"z{element}"].append(code == 0)
        for bit in range(4):
            levels[f"bin{bit}"].append(bool(dac2 >> bit & 1))
    lines = ["* generated by model/blocks.py for one loop filter run"]
    for name in names:
        points = steps(levels[name], FIRST_RISE_S + CLOCK_S + 20e-9, edge)
        text = " ".join(f"{time:.4e} {{{'vdd' if level else 0}}}" for time, level in points)
        lines += [f"v{name} {name}_s 0 pwl({text})", f"r{name} {name}_s {name} 2k"]
    points = steps([inputs for inputs, _, _ in schedule], FIRST_RISE_S + 90e-9, edge)
    lines += differential(("vinp_src inp_s 0", "vinn_src inn_s 0"), points, 5)
    stop = FIRST_RISE_S + len(schedule) * CLOCK_S
    lines.append(f".csparam stop_time={stop:.4e}")
    return "\n".join(lines) + "\n"


def phase2_ends(count):
    return [FIRST_RISE_S + clock * CLOCK_S + 62.5e-9 + 59.5e-9 for clock in range(count)]


def phase2_settling(time, values, clock):
    """Time constant and peak slope of the step in phase 2 of a clock."""
    start = FIRST_RISE_S + clock * CLOCK_S + 62.5e-9
    return settling(time, values, start, start + 59.5e-9)


def settling(time, values, start, stop):
    """Time constant and peak slope of one phase 2 step between start and stop."""
    window = (time >= start) & (time <= stop)
    t, v = time[window], values[window]
    final = v[-1]
    error = np.abs(v - final)
    step = abs(final - v[0])
    if step <= 0:
        raise BlockError("a settling step of zero size")
    slope = np.max(np.abs(np.diff(v) / np.diff(t)))

    # fit the linear tail between 1 % and 0.1 % of the step
    # A ringing step can fall through both levels in one time step, so each crossing is
    # placed on the logarithm of the error between the two points around it.
    crossings = []
    for level in (step * 1e-2, step * 1e-3):
        above = np.nonzero(error > level)[0]
        if len(above) == 0 or above[-1] == len(t) - 1:
            raise BlockError("the settling step never fell through 1 % and 0.1 %")
        point = above[-1]
        share = math.log(error[point] / level) / math.log(error[point] / max(error[point + 1], level * 1e-6))
        crossings.append(t[point] + share * (t[point + 1] - t[point]))
    if crossings[1] <= crossings[0]:
        raise BlockError("the settling tail is not monotonic")
    return (crossings[1] - crossings[0]) / math.log(10), slope


def loop_parameters(table, schedule, capacitances):
    """Least-squares fit of both integrators to the end-of-phase-2 values of every clock."""
    time = table[:, 0]
    if not np.isfinite(table).all() or time[-1] < phase2_ends(len(schedule))[-1]:
        raise BlockError(f"the loop filter table is not finite or ends at {time[-1] * 1e9:.1f} ns, "
                         f"before the last phase 2 of {len(schedule)} clocks")
    first = np.interp(phase2_ends(len(schedule)), time, table[:, 1])
    second = np.interp(phase2_ends(len(schedule)), time, table[:, 3])
    weights = np.add(capacitances["p_f"], capacitances["n_f"])
    weights = weights / weights.mean()
    rows1, rows2, steps1, steps2 = [], [], [], []
    for clock in range(2, len(schedule)):
        inputs, codes, dac2 = schedule[clock]
        plus = sum(weights[e] for e, code in enumerate(codes) if code == 1)
        minus = sum(weights[e] for e, code in enumerate(codes) if code == -1)
        rows1.append([inputs, 1.0, -plus, minus])
        steps1.append(first[clock] - first[clock - 1])
        bits = [float(dac2 >> bit & 1) for bit in range(4)]
        rows2.append([first[clock - 1], 1.0, *[-bit for bit in bits]])
        steps2.append(second[clock] - second[clock - 1])
    fit1, residual1, _, _ = np.linalg.lstsq(np.array(rows1), np.array(steps1), rcond=None)
    fit2, residual2, _, _ = np.linalg.lstsq(np.array(rows2), np.array(steps2), rcond=None)
    spread1 = float(np.std(np.array(rows1) @ fit1 - steps1))
    spread2 = float(np.std(np.array(rows2) @ fit2 - steps2))
    for name, spread, bound in (("fit1", spread1, FIT1_BOUND_V), ("fit2", spread2, FIT2_BOUND_V)):
        if not spread <= bound:
            raise BlockError(f"loop filter {name} leaves a residual of {spread * 1e6:.1f} uV, "
                             f"above its bound of {bound * 1e6:.0f} uV")

    # settle the full-scale DAC1 step; the second integrator settles into the flash in the flash trip run
    tau1, slope1 = phase2_settling(time, table[:, 1], len(schedule) - 4)
    return {
        "input_gain": fit1[0], "offset1_v": fit1[1], "element_plus_v": fit1[2], "element_minus_v": fit1[3],
        "fit1_residual_v": spread1, "interstage_gain": fit2[0], "offset2_v": fit2[1],
        "dac2_weights_v": list(fit2[2:]), "fit2_residual_v": spread2,
        "tau1_s": tau1, "slew1_v_per_s": slope1,
    }


# OTA transfer

def ota_transfer(table):
    """Gain at output levels across the swing, and the clipping range."""
    inputs, outputs = table[:, 0], table[:, 1]
    gain = np.gradient(outputs, inputs)
    low, high = float(outputs.min()), float(outputs.max())
    levels = np.linspace(0.9 * low, 0.9 * high, 19)
    order = np.argsort(outputs)
    gains = np.interp(levels, outputs[order], gain[order])
    if np.min(gains) <= 1:
        raise BlockError(f"the OTA transfer shows no gain across its swing ({np.min(gains):.3g})")
    return {"levels_v": list(levels), "gains": list(gains), "clip_v": [low, high]}


def ota1_input(log):
    """OTA1's input offset at its zero crossing and the capacitance of one input, chopper included."""
    values = {}
    for name in ("offset1_v", "ota1_input_f"):
        found = re.findall(rf"(?m)^{name} = (\S+)", log)
        if len(found) != 1:
            raise BlockError(f"ota_transfer printed {len(found)} values of {name}, expected one")
        values[name] = float(found[0])
    if not 0 < values["ota1_input_f"] < 10e-12 or not abs(values["offset1_v"]) < 9.9e-3:
        raise BlockError(f"ota_transfer gave an input capacitance of {values['ota1_input_f']:.3g} F and an "
                         f"offset of {values['offset1_v']:.3g} V, outside the bisection and a gate's range")
    return {"offset_v": values["offset1_v"], "input_f": values["ota1_input_f"]}


# Flash trip points

def trip_decisions(table, count):
    """I2 read 1 ns before every phase 1 rise after the warm-up, and the decision of each comparator on it."""
    time, second = table[:, 0], table[:, 1]
    if time[-1] < FIRST_RISE_S + (count - 1) * CLOCK_S + 40e-9:
        raise BlockError(f"the flash trip table ends at {time[-1] * 1e9:.1f} ns, before its last decision")
    supply = table[-1, -1]
    common = np.interp([FIRST_RISE_S + clock * CLOCK_S - 1e-9 for clock in (TRIP_WARM_UP - 1, TRIP_WARM_UP)],
                       time, table[:, 2 + 2 * 15 + 1])
    if abs(common[1] - common[0]) > TRIP_SETTLED_V:
        raise BlockError(f"the common mode of I2 still moved {abs(common[1] - common[0]) * 1e3:.1f} mV in the "
                         f"last warm-up clock, more than {TRIP_SETTLED_V * 1e3:.0f} mV")
    rises = [FIRST_RISE_S + clock * CLOCK_S for clock in range(TRIP_WARM_UP, count)]
    before = np.interp([rise - 1e-9 for rise in rises], time, second)
    decided = np.array([np.interp([rise + 40e-9 for rise in rises], time, table[:, 2 + 2 * comparator + 1])
                        for comparator in range(15)]).T > supply / 2
    return before, decided


def trip_brackets(tests):
    """Highest level decided low and lowest decided high of every comparator, from (level, decisions) pairs.

    Only levels within TRIP_REACH_V of a comparator's threshold count for it, because a
    comparator input driven far out of its range can decide either way."""
    brackets = []
    for comparator in range(15):
        threshold = (comparator - 7) * TRIP_SPACING_V
        near = [(level, high[comparator]) for level, high in tests if abs(level - threshold) <= TRIP_REACH_V]
        lows = [level for level, high in near if not high]
        highs = [level for level, high in near if high]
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


def trip_targets(brackets, origins=None):
    """Next I2 level to test for every comparator whose bracket is still wider than TRIP_STEP_V.

    Each comparator is tested first just below the line through the other brackets and then
    just above it, TRIP_AIM_V from it, which brackets a trip point within TRIP_AIM_V of the
    line to one step. Once the bracket holds neither level, the search steps out from the
    side nearer the line by a probe step and then by the distance from that side to the
    comparator's first two levels (origins holds the lower one, the line less TRIP_AIM_V
    where not given), so twice as far each time, but never past the middle of the bracket,
    and a bracket up to two steps wide is halved."""
    origins = origins or {}
    targets = {}
    for comparator, ((low, high), line) in enumerate(zip(brackets, trip_centres(brackets))):
        threshold = (comparator - 7) * TRIP_SPACING_V
        bottom = -np.inf if low is None else low
        top = np.inf if high is None else high
        middle = (bottom + top) / 2
        origin = origins.get(comparator, line - TRIP_AIM_V)
        aims = [aim for aim in (line - TRIP_AIM_V, line + TRIP_AIM_V)
                if bottom + TRIP_CLEAR_V < aim < top - TRIP_CLEAR_V]
        if top - bottom <= TRIP_STEP_V:
            continue
        if top - bottom <= 2 * TRIP_STEP_V:
            target = middle
        elif aims:
            target = aims[0]
        elif line - bottom <= top - line:
            target = min(bottom + max(TRIP_PROBE_V, bottom - origin - 2 * TRIP_AIM_V), middle)
        else:
            target = max(top - max(TRIP_PROBE_V, origin - top), middle)
        # Levels stay two clearances inside the reach, so that one that lands a clearance off
        # still counts, and a side within three clearances of the edge leaves the trip point
        # out of reach.
        edge = TRIP_REACH_V - 3 * TRIP_CLEAR_V
        if bottom >= threshold + edge or top <= threshold - edge:
            raise BlockError(f"comparator {comparator} did not trip within {TRIP_REACH_V * 1e3:.0f} mV of its "
                             f"threshold ({brackets[comparator]})")
        inner = TRIP_REACH_V - 2 * TRIP_CLEAR_V
        targets[comparator] = min(max(target, threshold - inner), threshold + inner)
    return targets


def trip_points(brackets):
    """Trip point of each comparator in I2 volts, kickback included, midway in its bracket."""
    trips = []
    for comparator, (low, high) in enumerate(brackets):
        if low is None or high is None:
            raise BlockError(f"comparator {comparator} was not bracketed ({low}, {high})")
        if high - low > TRIP_STEP_V:
            raise BlockError(f"comparator {comparator} is bracketed only to {(high - low) * 1e3:.1f} mV, "
                             f"coarser than {TRIP_STEP_V * 1e3:.0f} mV")
        trips.append((low + high) / 2)
    return trips


class TripPlan:
    """Levels of a trip search that runs in one transient, chosen a clock at a time.

    At the pause in phase 2 of clock c the plan is given I2 1 ns before rise c, I2 at
    the pause, and the decisions of rise c, and returns the I1 source level of clock
    c + 1, whose phase 2 moves I2 to the level that rise c + 2 tests. So a decision is
    known one clock before the level it aims, and the next level goes to the innermost
    comparator whose bracket is still too wide, other than the one in flight, so that
    two comparators take turns until each is bracketed, and the inner trip points set
    the line that aims the outer ones. The warm-up holds I2 at zero for TRIP_WARM_UP
    clocks, but for one clock at TRIP_SETTLE_STEP_V. Every tested level lies shift_v above
    its aim. Each step is aimed from I2 at the pause, where phase 2 has run 47.5 ns,
    and corrected by the mean landing error of the clocks after the first two."""

    def __init__(self, loop, shift_v=0.0):
        self.loop = loop
        self.shift_v = shift_v
        self.reached = []
        self.planned = [0.0]
        self.used = []
        self.aimed = [None]
        self.tests = []
        self.origins = {}
        self.correction = 0.0

    def source(self, level, base):
        """I1 source level that steps I2 from base to level in one phase 2, DAC2 at code 8."""
        self.planned.append(level)
        self.used.append(self.correction)
        return (level - base - self.correction - self.loop["offset2_v"] + self.loop["dac2_weights_v"][3]) \
            / self.loop["interstage_gain"]

    def start(self):
        """I1 source level of clock 0."""
        self.aimed.append(None)
        return self.source(0.0, 0.0)

    def next(self, before, now, decided):
        """I1 source level of the next clock, or None once every bracket is narrow enough."""
        clock = len(self.reached)
        self.reached.append(float(before))
        if clock >= TRIP_WARM_UP:
            self.tests.append((self.reached[clock], np.array(decided, dtype=bool)))
        landings = [self.reached[k] - self.planned[k] + self.used[k - 1] for k in range(3, clock + 1)]
        if landings:
            self.correction = float(np.mean(landings))
        if clock + 2 < TRIP_WARM_UP:
            self.aimed.append(None)
            return self.source(TRIP_SETTLE_STEP_V if clock + 2 == TRIP_SETTLE_CLOCK + 1 else 0.0, now)
        if clock + 2 - TRIP_WARM_UP >= TRIP_TESTS:
            raise BlockError(f"the trip points were not bracketed to {TRIP_STEP_V * 1e3:.0f} mV "
                             f"in {TRIP_TESTS} test clocks")
        targets = trip_targets(trip_brackets(self.tests), self.origins)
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
        self.origins.setdefault(comparator, targets[comparator])
        return self.source(targets[comparator] + self.shift_v, now)


class Session:
    """One ngspice in pipe mode on one deck in its own folder, given a command at a time.

    Every command and its output go to the folder's run.log. An output line that
    names an error, or an ngspice that ends, stops the session with a BlockError."""

    MARK = "@@ready"

    def __init__(self, name, title, body, folder, header, netlist):
        self.name = name
        self.folder = write_run(name, title, body, folder, header, netlist)
        self.log = open(self.folder / "run.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "run.sp"], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    def command(self, text):
        """Give the commands of text and return what ngspice printed."""
        lines = []
        try:
            self.process.stdin.write(f"{text}\necho {self.MARK}\n")
            self.process.stdin.flush()
            for line in self.process.stdout:
                if line.strip() == self.MARK:
                    break
                lines.append(line)
            else:
                raise BlockError(f"{self.name} run: ngspice ended during '{text.splitlines()[0]}'")
        except BrokenPipeError:
            raise BlockError(f"{self.name} run: ngspice ended before '{text.splitlines()[0]}'") from None
        finally:
            self.log.write("".join(lines))
            self.log.flush()
        stop_on_errors(self.name, lines, self.folder)
        return "".join(lines)

    def values(self, expressions):
        """Values of scalar expressions, in their order; 'last' in them is the index of the last time point."""
        names = [f"probe{number}" for number in range(len(expressions))]
        lets = "let last = length(time) - 1\n" + "\n".join(
            f"let {name} = {expression}" for name, expression in zip(names, expressions))
        output = self.command(f"{lets}\nprint {' '.join(names)}")
        found = dict(re.findall(r"(?m)^(probe\d+) = (\S+)$", output))
        if missing := [name for name in names if name not in found]:
            raise BlockError(f"{self.name} run printed no value of {missing[0]}: {output[-300:]}")
        return [float(found[name]) for name in names]

    def close(self):
        try:
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()


TRIP_COLUMNS = ["i2"] + [f"v(therm{comparator})" for comparator in range(15)] + ["i2_common", "v(vdd)"]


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
            rise = FIRST_RISE_S + clock * CLOCK_S
            pause = rise + TRIP_PAUSE_S
            output = session.command(f"alter vi1p dc = {0.6 + level / 2:.9f}\nalter vi1n dc = {0.6 - level / 2:.9f}\n"
                                     f"delete all\nstop when time > {pause:.6e}\n{command}")
            if "simulation interrupted" not in output:
                raise BlockError(f"{name} run did not pause in phase 2 of clock {clock}")
            # I2 1 ns before the rise is the last time point before then, where I2 holds
            session.command(f"let before = floor(mean(time le {rise - 1e-9:.6e}) * length(time) + 0.5) - 1")
            now, before, second, *decided = session.values(
                ["time[last]", "v(i2p)[before] - v(i2n)[before]", "v(i2p)[last] - v(i2n)[last]"]
                + [f"v(therm{comparator})[last] - v(vdd)[last] / 2" for comparator in range(15)])
            if not pause < now <= pause + 5e-9:
                raise BlockError(f"{name} run paused at {now * 1e9:.3f} ns, not in the 5 ns after "
                                 f"{pause * 1e9:.1f} ns")
            level = plan.next(before, second, [value > 0 for value in decided])
            if level is None:
                break
            command = "resume"
        session.command("let i2 = v(i2p) - v(i2n)\nlet i2_common = (v(i2p) + v(i2n)) / 2\n"
                        f"wrdata flash_trip.txt {' '.join(TRIP_COLUMNS)}")
    finally:
        session.close()

    # the record, read 1 ns before and 40 ns after each rise, must hold what steered the search
    table = read_columns(Path(folder) / "flash_trip.txt", 2 * len(TRIP_COLUMNS))
    before, decided = trip_decisions(table, len(plan.reached))
    live = plan.tests
    if len(live) != len(before) or any((row != high).any() for row, (_, high) in zip(decided, live)):
        raise BlockError(f"{name} run: the record's decisions differ from those read while it ran")
    if len(live) and np.max(np.abs(before - [level for level, _ in live])) > TRIP_READ_V:
        raise BlockError(f"{name} run: the record's I2 levels differ by more than {TRIP_READ_V * 1e3:.1f} mV "
                         f"from those read while it ran")
    tau, slope = phase2_settling(table[:, 0], table[:, 1], TRIP_SETTLE_CLOCK)
    say(f"flash trip search: {len(live)} levels tested after {TRIP_WARM_UP} warm-up clocks, "
        f"I2 steps corrected by {plan.correction * 1e3:+.2f} mV")
    return trip_points(trip_brackets(list(zip(before, decided)))), {"tau2_s": tau, "slew2_v_per_s": slope}


def trip_search(folder, header, netlist, loop):
    """Bracket every trip point in one flash trip run, each level aimed by the decisions before it.

    Returns the trip points, and the time constant and slew rate of the second
    integrator as the loop filter fit names them.

    A run that stops on a time step is run again with its first step a tenth as long
    and every level TRIP_SHIFT_V higher, and if that stops too, with gear integration."""
    title, _, body = (DECKS / "flash_trip.sp").read_text().partition("\n")
    name = "block flash_trip"
    tries = [(name, (body, FIRST_STEP, 0.0), folder),
             (f"{name} with a short first step and shifted levels", (body, SHORT_FIRST_STEP, TRIP_SHIFT_V), folder),
             (f"{name} with gear integration", (body + GEAR, FIRST_STEP, 0.0), folder)]
    found, _ = run_tries(tries, title, header, netlist,
                         run=lambda *arguments: trip_run(*arguments, loop=loop))
    return found


# Noise estimate

NOISE_FIGURES = ("noise_uv", "ota_noise_uv", "ota_white_uv", "ota_flicker_k")


def noise_estimate(folder):
    done = subprocess.run(["python3", str(ROOT / "benches" / "int1_noise.py")], cwd=folder,
                          capture_output=True, text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)})
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)", done.stdout))
    missing = [name for name in NOISE_FIGURES if name not in values]
    if done.returncode != 0 or missing:
        raise BlockError(f"int1_noise.py gave no {', '.join(missing) or 'result'}: "
                         f"{done.stdout[-400:]} {done.stderr[-400:]}")
    return {name: float(values[name]) for name in NOISE_FIGURES}


# All blocks at one corner

def measure(header, netlist, folder, noise=True):
    """Run every block deck and return the model's parameters at this corner.

    With noise False the noise estimate is not run, and the record serves a silent model.
    """
    folder = Path(folder)
    schedule = loop_schedule()
    noise_folder = folder / "int1_noise"
    # The runs that need no other run's figures go side by side, each its
    # own ngspice in its own folder; the flash trip search needs the loop fit.
    with ThreadPoolExecutor(4) as pool:
        runs = [pool.submit(run_deck, DECKS / "dac1_elements.sp", folder / "dac1_elements", header, netlist),
                pool.submit(run_deck, DECKS / "loop_filter.sp", folder / "loop_filter", header, netlist,
                            {"codes.spice": loop_sources(schedule)}),
                pool.submit(run_deck, DECKS / "ota_transfer.sp", folder / "ota_transfer", header, netlist)]
        if noise:
            runs.append(pool.submit(run_deck, ROOT / "benches" / "int1_noise.sp", noise_folder, header, netlist))
        elements_log, _, transfer_log = [run.result() for run in runs][:3]
    capacitances = element_capacitances(elements_log)

    table = read_columns(folder / "loop_filter" / "integrators.txt", 4)
    loop = loop_parameters(table, schedule, capacitances)

    ota1 = ota_transfer(read_columns(folder / "ota_transfer" / "ota1_transfer.txt", 2)) | ota1_input(transfer_log)
    ota2 = ota_transfer(read_columns(folder / "ota_transfer" / "ota2_transfer.txt", 2))

    trips, settling2 = trip_search(folder / "flash_trip", header, netlist, loop)
    loop |= settling2

    record = {"elements": capacitances, "loop": loop, "ota1": ota1, "ota2": ota2, "trips_v": trips}
    if noise:
        record["noise"] = noise_estimate(noise_folder)
    return record
