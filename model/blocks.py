"""Block runs for the behavioural model."""

import contextlib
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
# After the fitted clocks the loop filter run sets a group of elements to +1 and then to -1,
# each time with the input that the group gives back (0.05 V above the DAC1 level, which
# the half element adds), so that I1 steps by 200 uV at most. Less the zero clocks, the
# two steps of all eight elements differed by -0.46 uV an element, of two and four by -2.1
# and -0.9 uV an element (scratch runs at tt on the netlist of commit 221109d, extracted
# DAC1), so the summed difference of about 4 uV did not scale with the elements. A group of
# eight and a group of four (every other element) therefore run, and the difference of an
# element is the part that grows with the elements in the group; the rest, a step of the
# level clocks that does not come from the elements, is reported beside it.
LEVEL_BASE_V = 0.05
LEVEL_STEP_V_PER_ELEMENT = 0.1
LEVEL_GROUPS = ([1] * ELEMENTS, [1, 0] * (ELEMENTS // 2))
# The run repeats itself exactly, so two groups alike gave the same steps within 0.04 uV,
# and the uncertainty is numerical instead: with the input ramped, the element difference
# of the group of eight moved by 0.09 uV an element at tt and 0.014 uV at ss_cold between
# reltol 1e-3 and 1e-4 (scratch runs on the netlist of commit 221109d), so the sum of a
# group's four steps is taken as uncertain by 0.75 uV.
LEVEL_NUMERICAL_V = 0.75e-6
# Every level clock must step I1 within LEVEL_STEP_V of the zero clock it is compared with,
# and I1 must stay within LEVEL_HOLD_V of zero, a fifth of its -3 dBFS swing. A clock that
# lacks one element steps it by 20 mV more. The OTA offset is not cancelled, and in the
# sign-off run of commit cca374d it stepped I1 by 0.35 mV a clock in the zero clocks of tt
# mismatch sample 1, whose fitted clocks left I1 at 8.4 mV (loop filter block run,
# extracted DAC1).
LEVEL_STEP_V = 1e-3
LEVEL_HOLD_V = 50e-3
# OTA1's offset in the loop is read in clocks whose I1 is this near zero, and its spread
# over them must stay under the bound. Up to clock 8 of the loop filter run at tt sample 2
# the reading still moved by 40 uV as the common mode settled from start-up (scratch run
# on the netlist of the sign-off configuration at commit 8ecc9a6), so it starts at clock 10.
LOOP_OFFSET_FIRST_CLOCK = 10
LOOP_OFFSET_I1_V = 20e-3
LOOP_OFFSET_CLOCKS = 4
LOOP_OFFSET_SPREAD_V = 0.2e-3
TRIP_SPACING_V = 0.025
# A trip point is the middle of a bracket no wider than TRIP_RESOLUTION_V. A 5 mV bracket
# left up to 2.5 mV of search error in every trip point, which the model drew as a real
# trip error.
TRIP_RESOLUTION_V = 0.5e-3
# The silent model of the DC and sine benches compares mean codes and a decimated sine with
# the transistors, which trip errors of 1 mV move by less than their rows resolve, so their
# searches end at 2 mV brackets, in about 35 fewer clocks at a mismatch sample.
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
# so the search waits eight clocks, with I2 held at zero, before its first test. It starts
# at the middle comparator, whose threshold is zero, so I2 does not jump from zero to a far
# level (which moved that trip point 3.6 mV at tt while the common mode settled).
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
# therefore run again with every level this much higher, but inside its bracket, besides
# the short first step that a stop in the supply ramp needs. With levels 0.3 mV higher and
# not held inside, a scratch search at tt tested above the bracket of comparators 6 to 8
# clock after clock and was not resolved in TRIP_TESTS clocks. In the clean-clone run of
# 7af6513 the search at tt sample 2 stopped 1.5 ns after the rise of warm-up clock 6 on
# its first two tries at the same time point, since the shift left the warm-up alone, so
# the warm-up's levels move too.
TRIP_SHIFT_V = 0.1e-3
# Bound on the clocks that one search tests levels in, ten levels a comparator. A search
# on trip points 6 mV off a line tests about 80 (tests/test_blocks.py).
TRIP_TESTS = 150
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
    """Input, element codes and DAC2 code of every fitted clock of the loop filter run."""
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


def level_schedule():
    """Clocks of the element level measure that follow the fitted ones: each group gives its elements +1 and
    then -1, each with the input that they give back, between zero clocks.

    In a group the +1 clock and the zero clock two after it both end on a falling input edge, and the
    -1 clock and the zero clock that opens the group on a rising one, and each of the two zero clocks
    follows a zero clock, so each pair of compared clocks holds the same edge and the same clock
    before it whatever the group's size. The last fitted clock, a zero clock after a zero clock at
    the same input, opens the first group, and the last group ends on its -1 clock, since nothing
    is compared with a zero clock after it."""
    zero = [0] * ELEMENTS
    clocks = []
    for group in LEVEL_GROUPS:
        given = LEVEL_STEP_V_PER_ELEMENT * sum(group)
        clocks += [(LEVEL_BASE_V, zero, 7), (LEVEL_BASE_V + given, list(group), 8), (LEVEL_BASE_V, zero, 7),
                   (LEVEL_BASE_V, zero, 8), (LEVEL_BASE_V - given, [-code for code in group], 7),
                   (LEVEL_BASE_V, zero, 8)]
    return clocks[1:-1]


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
    """PWL sources of the loop filter run, the clocks of schedule and then the element level clocks: controls
    change 20 ns after each phase 1 rise, and the input from 85 to 95 ns after it for the next clock."""
    edge = 0.1e-9
    clocks = schedule + level_schedule()
    names = [f"{kind}{element}" for kind in "pnz" for element in range(ELEMENTS)] + [f"bin{bit}" for bit in range(4)]
    levels = {name: [] for name in names}
    for inputs, codes, dac2 in clocks:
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

    # ramp the input over 10 ns in phase 2, and in the last one as if the level clocks went on
    # With 0.1 ns edges the I1 step of a phase 2 that held an edge was 10 to 20 uV off the
    # others at reltol 1e-3 and off the other way at reltol 1e-4 (runs at tt and ss_cold on
    # the netlist of commit 221109d), so the error was numerical. The 10 ns ramp took it
    # under 3 uV and the fit1 residual at tt from 12.3 to 8.4 uV. The switches that sample
    # the input are open in phase 2, so the ramp changes no charge.
    following = LEVEL_BASE_V
    points = steps([inputs for inputs, _, _ in clocks] + [following], FIRST_RISE_S + 85e-9, 10e-9)
    lines += differential(("vinp_src inp_s 0", "vinn_src inn_s 0"), points, 5)
    stop = FIRST_RISE_S + len(clocks) * CLOCK_S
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
    """Least-squares fit of both integrators to the end-of-phase-2 values of every fitted clock, and the
    element levels from the level clocks after them."""
    if schedule[-2:] != [(LEVEL_BASE_V, [0] * ELEMENTS, 8), (LEVEL_BASE_V, [0] * ELEMENTS, 7)]:
        raise BlockError("the loop filter schedule does not end on the two zero clocks that the element level "
                         "clocks follow")
    time = table[:, 0]
    count = len(schedule) + len(level_schedule())
    if not np.isfinite(table).all() or time[-1] < phase2_ends(count)[-1]:
        raise BlockError(f"the loop filter table is not finite or ends at {time[-1] * 1e9:.1f} ns, "
                         f"before the last phase 2 of {count} clocks")
    first = np.interp(phase2_ends(count), time, table[:, 1])
    second = np.interp(phase2_ends(count), time, table[:, 3])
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
    levels = level_measure(first[len(schedule) - 2:], weights)
    say(f"loop filter fit: +1 less -1 element level {(fit1[2] - fit1[3]) * 1e6:+.2f} uV, fit1 residual "
        f"{spread1 * 1e6:.1f} uV; element level clocks: {levels['element_difference_v'] * 1e6:+.3f} uV an element, "
        f"uncertainty {levels['element_difference_uncertainty_v'] * 1e6:.3f} uV, and "
        f"{levels['level_clock_rest_v'] * 1e6:+.3f} uV a pair of level clocks that the elements do not give")

    # settle the full-scale DAC1 step; the second integrator settles into the flash in the flash trip run
    tau1, slope1 = phase2_settling(time, table[:, 1], len(schedule) - 4)
    return {
        "input_gain": fit1[0], "offset1_v": fit1[1], "fit1_plus_v": fit1[2], "fit1_minus_v": fit1[3],
        "element_level_v": (fit1[2] + fit1[3]) / 2, **levels,
        "fit1_residual_v": spread1, "interstage_gain": fit2[0], "offset2_v": fit2[1],
        "dac2_weights_v": list(fit2[2:]), "fit2_residual_v": spread2,
        "tau1_s": tau1, "slew1_v_per_s": slope1,
    }


def level_measure(first, weights):
    """Difference of the +1 and -1 element levels (+1 less -1, per element of mean weight), its uncertainty,
    and the part of the level clocks' steps that does not come from the elements.

    first holds I1 at the end of phase 2 of the last two fitted clocks and of every level clock. For each
    group, the sum of the steps at +1 and at -1, less those of two zero clocks, is the difference
    times the group's summed weights plus a part that the group's size does not change, free of the
    input gain because the two inputs lie symmetric about the zero clocks' input. The two groups
    give both.
    """
    clocks = level_schedule()
    first = np.asarray(first, dtype=float)
    if first.shape != (len(clocks) + 2,) or not np.isfinite(first).all():
        raise BlockError(f"the element level measure needs I1 at {len(clocks) + 2} phase 2 ends, "
                         f"got {first.shape[0] if first.ndim == 1 else first.shape} values")

    # compare each level clock with the zero clock of the same input edge
    # In a scratch run at tt a zero clock right after a +1 clock stepped I1 4.2 uV above one
    # after a zero clock, and one after a -1 clock 1.4 uV below it, and the input ramp moved
    # the zero clock that held it by up to 2.8 uV.
    steps = np.append(np.diff(first), np.nan).reshape(len(LEVEL_GROUPS), (len(clocks) + 2) // len(LEVEL_GROUPS))
    rising, plus, falling, minus = steps[:, 0], steps[:, 1], steps[:, 3], steps[:, 4]
    cancelled = max(np.max(np.abs(plus - falling)), np.max(np.abs(minus - rising)))
    if not cancelled <= LEVEL_STEP_V or not np.max(np.abs(first)) <= LEVEL_HOLD_V:
        raise BlockError(f"an element level clock stepped I1 {cancelled * 1e3:.2f} mV off its zero clock and I1 "
                         f"reached {np.max(np.abs(first)) * 1e3:.2f} mV, beyond {LEVEL_STEP_V * 1e3:.0f} and "
                         f"{LEVEL_HOLD_V * 1e3:.0f} mV, so the input and the elements did not cancel")

    # solve each group's sum for the elements' part and the rest
    sums = -(plus + minus - falling - rising)
    summed = np.array([np.dot(weights, group) for group in LEVEL_GROUPS])
    rows = np.column_stack([summed, np.ones(len(LEVEL_GROUPS))])
    (difference, rest), *_ = np.linalg.lstsq(rows, sums, rcond=None)
    spread = LEVEL_NUMERICAL_V * np.sqrt(np.linalg.inv(rows.T @ rows)[0, 0])
    return {"element_difference_v": float(difference), "element_difference_uncertainty_v": float(spread),
            "level_clock_rest_v": float(rest)}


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
    """OTA1's input offset at its zero crossing and the capacitance outside its input quad on one virtual ground.

    The OTA's gates inside the quad keep their charge across a toggle and must not be in the figure, so one
    above 100 fF is refused.
    """
    values = {}
    for name in ("offset1_v", "ota1_outside_f"):
        found = re.findall(rf"(?m)^{name} = (\S+)", log)
        if len(found) != 1:
            raise BlockError(f"ota_transfer printed {len(found)} values of {name}, expected one")
        values[name] = float(found[0])
    if not 0 < values["ota1_outside_f"] < 100e-15 or not abs(values["offset1_v"]) < 9.9e-3:
        raise BlockError(f"ota_transfer gave a capacitance outside the input quad of {values['ota1_outside_f']:.3g} F "
                         f"and an offset of {values['offset1_v']:.3g} V, outside the bisection and a switch "
                         f"junction's range")
    return {"offset_v": values["offset1_v"], "outside_f": values["ota1_outside_f"]}


def loop_offset(inputs, table, count):
    """OTA1's input offset as the switched loop holds it: its input between the choppers at the end of phase 1.

    In phase 1 the OTA holds I1 through CI1 alone, so once settled its input is its
    offset plus I1 over its gain. Clocks with I1 within LOOP_OFFSET_I1_V of zero are
    taken from clock LOOP_OFFSET_FIRST_CLOCK on, which leaves the gain's part under a
    few uV. inputs is the run's table of that input and table its integrator table.
    At the first
    mismatch samples this offset stood 1.3 to 2.1 mV from the static one of the OTA
    transfer run, while the chopper's step of I1 in the whole circuit followed it
    within 0.1 %, so the model takes this one.
    """
    ends = [FIRST_RISE_S + clock * CLOCK_S + 59.5e-9 for clock in range(LOOP_OFFSET_FIRST_CLOCK, count)]
    if inputs[-1, 0] < ends[-1] or table[-1, 0] < ends[-1]:
        raise BlockError("the loop filter run ends before the last phase 1 that its OTA1 input is read at")
    held = np.interp(ends, inputs[:, 0], inputs[:, 1])
    first = np.interp(ends, table[:, 0], table[:, 1])
    quiet = np.abs(first) < LOOP_OFFSET_I1_V
    if quiet.sum() < LOOP_OFFSET_CLOCKS or not np.isfinite(held[quiet]).all():
        raise BlockError(f"the loop filter run has {int(quiet.sum())} clocks with I1 within "
                         f"{LOOP_OFFSET_I1_V * 1e3:.0f} mV of zero to read OTA1's offset in, "
                         f"at least {LOOP_OFFSET_CLOCKS} are needed")
    spread = float(np.std(held[quiet]))
    if spread > LOOP_OFFSET_SPREAD_V:
        raise BlockError(f"OTA1's input at the end of phase 1 spreads by {spread * 1e6:.1f} uV over the quiet clocks, "
                         f"above {LOOP_OFFSET_SPREAD_V * 1e6:.0f} uV, so it is not one offset")
    offset = float(np.mean(held[quiet]))
    say(f"OTA1 offset in the loop filter run: {offset * 1e3:+.4f} mV over {int(quiet.sum())} clocks, "
        f"spread {spread * 1e6:.1f} uV")
    return {"loop_offset_v": offset, "loop_offset_spread_v": spread}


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
    """Whether a bracket is as narrow as the search's resolution, to the last digit of a float."""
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

    def next(self, before, now, decided):
        """I1 source level of the next clock, or None once every bracket is narrow enough."""
        clock = len(self.reached)
        self.reached.append(float(before))
        if clock >= TRIP_WARM_UP:
            self.tests.append((self.reached[clock], np.array(decided, dtype=bool)))
        self.fit_landing(clock)
        if clock + 2 < TRIP_WARM_UP:
            self.aimed.append(None)
            return self.source((TRIP_SETTLE_STEP_V if clock + 2 == TRIP_SETTLE_CLOCK + 1 else 0.0) + self.shift_v, now)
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
                        f"wrdata flash_trip.txt {' '.join(TRIP_COLUMNS)}\nrusage time")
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


@contextlib.contextmanager
def trip_resolution(resolution_v):
    """Hold TRIP_RESOLUTION_V, which the search's functions read, at resolution_v for one search."""
    global TRIP_RESOLUTION_V
    kept, TRIP_RESOLUTION_V = TRIP_RESOLUTION_V, resolution_v
    try:
        yield
    finally:
        TRIP_RESOLUTION_V = kept


def trip_search(folder, header, netlist, loop, resolution_v=TRIP_RESOLUTION_V):
    """Bracket every trip point to resolution_v in one flash trip run, each level aimed by the decisions before it.

    Returns the trip points, and the time constant and slew rate of the second
    integrator as the loop filter fit names them.

    A run that stops on a time step is run again with its first step a tenth as long
    and every level TRIP_SHIFT_V higher, and if that stops too, with gear integration."""
    title, _, body = (DECKS / "flash_trip.sp").read_text().partition("\n")
    name = "block flash_trip"
    tries = [(name, (body, FIRST_STEP, 0.0), folder),
             (f"{name} with a short first step and shifted levels", (body, SHORT_FIRST_STEP, TRIP_SHIFT_V), folder),
             (f"{name} with gear integration", (body + GEAR, FIRST_STEP, 0.0), folder)]
    with trip_resolution(resolution_v):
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

    With noise False the noise estimate is not run, the trip points are bracketed to
    SILENT_TRIP_RESOLUTION_V, and the record serves a silent model.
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
    ota1 |= loop_offset(read_columns(folder / "loop_filter" / "ota1_input.txt", 2), table,
                        len(schedule) + len(level_schedule()))
    ota2 = ota_transfer(read_columns(folder / "ota_transfer" / "ota2_transfer.txt", 2))

    trips, settling2 = trip_search(folder / "flash_trip", header, netlist, loop,
                                   TRIP_RESOLUTION_V if noise else SILENT_TRIP_RESOLUTION_V)
    loop |= settling2

    record = {"elements": capacitances, "loop": loop, "ota1": ota1, "ota2": ota2, "trips_v": trips}
    if noise:
        record["noise"] = noise_estimate(noise_folder)
    return record
