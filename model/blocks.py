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
TRIP_REACH_V = 0.045
TRIP_OVERLAP_V = 1e-3
# The CMFB of the second integrator halves its error each clock from start-up, and the
# trip points follow the common mode of I2, so every round waits eight clocks. With I2
# jumping from zero to the first level of a round, that trip point came out 3.6 mV high
# at tt, so the warm-up ramps there.
TRIP_WARM_UP = 8
TRIP_SETTLED_V = 2e-3
# The tt mismatch samples took up to seven rounds
TRIP_ROUNDS = 10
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


def run_text(name, title, body, folder, header, netlist, files=None):
    """Run a deck body after the corner's header and netlist in its own folder. Returns the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for file_name, text in (files or {}).items():
        (folder / file_name).write_text(text)
    (folder / "run.sp").write_text(f"* {title}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    say(f"{name} run in {folder}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit code {done.returncode}"
        raise BlockError(f"{name} run failed: {shown} (see {folder / 'run.log'})")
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


def run_tries(tries, title, header, netlist, files=None):
    """Run (name, body, folder) tries in turn, each next one only after a time-step stop.

    Returns the log of the first run that reaches its end and its folder. A stopped
    run's log is kept as stoppedN.log where the next try reuses its folder.
    """
    for number, (name, body, folder) in enumerate(tries):
        try:
            return run_text(name, title, body, folder, header, netlist, files), Path(folder)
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

    # settle the full-scale DAC1 step and the largest DAC2 step
    full = len(schedule) - 4
    start = FIRST_RISE_S + full * CLOCK_S + 62.5e-9
    tau1, slope1 = settling(time, table[:, 1], start, start + 59.5e-9)
    largest = next(clock for clock, (_, _, dac2) in enumerate(schedule) if dac2 == 2)
    start = FIRST_RISE_S + largest * CLOCK_S + 62.5e-9
    tau2, slope2 = settling(time, table[:, 3], start, start + 59.5e-9)
    return {
        "input_gain": fit1[0], "offset1_v": fit1[1], "element_plus_v": fit1[2], "element_minus_v": fit1[3],
        "fit1_residual_v": spread1, "interstage_gain": fit2[0], "offset2_v": fit2[1],
        "dac2_weights_v": list(fit2[2:]), "fit2_residual_v": spread2,
        "tau1_s": tau1, "slew1_v_per_s": slope1, "tau2_s": tau2, "slew2_v_per_s": slope2,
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

def trip_schedule(targets):
    """I2 levels of one trip round: a ramp from zero to the lowest target while the bench starts, then
    every target once, lowest first."""
    targets = sorted(targets)
    return [targets[0] * clock / (TRIP_WARM_UP - 1) for clock in range(TRIP_WARM_UP)] + targets


def trip_sources(levels, loop):
    """I1 source levels that step I2 through the levels, one step in each phase 2, DAC2 at code 8."""
    edge = 2e-9
    steps_v = [(levels[clock + 1] if clock + 1 < len(levels) else levels[clock]) - levels[clock]
               for clock in range(len(levels))]
    first = [(step - loop["offset2_v"] + loop["dac2_weights_v"][3]) / loop["interstage_gain"] for step in steps_v]
    lines = ["* generated by model/blocks.py for one flash trip run"]
    lines += differential(("vi1p i1p_s 0", "vi1n i1n_s 0"), steps(first, FIRST_RISE_S + 90e-9, edge), 6)
    stop = FIRST_RISE_S + len(levels) * CLOCK_S
    lines.append(f".csparam stop_time={stop:.4e}")
    return "\n".join(lines) + "\n"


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
    inside their thresholds), so every bracket helps to aim the others. Of the lines that
    pass through the most brackets, the one nearest the thresholds is taken."""
    thresholds = (np.arange(15) - 7) * TRIP_SPACING_V
    lows = np.array([-np.inf if low is None else low for low, _ in brackets])
    highs = np.array([np.inf if high is None else high for _, high in brackets])
    slopes, offsets = np.meshgrid(np.linspace(0.7, 1.3, 121), np.linspace(-0.03, 0.03, 121), indexing="ij")
    lines = slopes[..., None] * thresholds + offsets[..., None]
    inside = ((lines > lows) & (lines < highs)).sum(axis=-1)
    distance = np.hypot((slopes - 1) * thresholds[-1], offsets)
    best = np.argmin(np.where(inside == inside.max(), distance, np.inf))
    return list(slopes.flat[best] * thresholds + offsets.flat[best])


def trip_targets(brackets):
    """Next I2 level to try for every comparator whose bracket is still wider than TRIP_STEP_V."""
    targets = {}
    for comparator, ((low, high), line) in enumerate(zip(brackets, trip_centres(brackets))):
        threshold = (comparator - 7) * TRIP_SPACING_V
        centre = min(max(line, -np.inf if low is None else low), np.inf if high is None else high)
        if low is None and high is None:
            targets[comparator] = threshold
        elif low is not None and high is not None and high - low <= TRIP_STEP_V:
            continue
        elif low is not None and high is not None and high - low <= 2 * TRIP_STEP_V:
            targets[comparator] = (low + high) / 2
        elif low is not None and low >= centre - TRIP_PROBE_V / 2:
            # step out from a side at the centre, further each round, but never past the middle
            target = low + max(TRIP_PROBE_V, low - line)
            targets[comparator] = target if high is None else min(target, (low + high) / 2)
        elif high is not None and high <= centre + TRIP_PROBE_V / 2:
            target = high - max(TRIP_PROBE_V, line - high)
            targets[comparator] = target if low is None else max(target, (low + high) / 2)
        else:
            targets[comparator] = centre
        if comparator in targets and abs(targets[comparator] - threshold) > TRIP_REACH_V:
            raise BlockError(f"comparator {comparator} did not trip within {TRIP_REACH_V * 1e3:.0f} mV of its "
                             f"threshold ({brackets[comparator]})")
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


def trip_search(folder, header, netlist, loop):
    """Bracket every trip point in rounds of flash trip runs, each round aimed by the ones before."""
    tests = []
    transfer = dict(loop)
    aim = 0.0
    for round_number in range(TRIP_ROUNDS + 1):
        brackets = trip_brackets(tests)
        targets = trip_targets(brackets)
        if not targets:
            return trip_points(brackets)
        if round_number == TRIP_ROUNDS:
            raise BlockError(f"comparators {sorted(targets)} were not bracketed to {TRIP_STEP_V * 1e3:.0f} mV "
                             f"in {TRIP_ROUNDS} rounds")

        # run one round with every target once
        levels = trip_schedule([target - aim for target in targets.values()])
        round_folder = Path(folder) / f"round{round_number}"
        run_deck(DECKS / "flash_trip.sp", round_folder, header, netlist,
                 {"staircase.spice": trip_sources(levels, transfer)})
        table = read_columns(round_folder / "flash_trip.txt", 36)
        before, decided = trip_decisions(table, len(levels))
        tests += list(zip(before, decided))

        # The bench's own step offset differed from the loop filter's fit by 0.7 to 1.5 mV a
        # clock at ss_cold, which adds up over a round, so later rounds aim with the mean
        # step error of this one, leaving out its first two clocks of start-up. What the
        # start-up leaves (2.1 mV at ss_cold) moves every later target.
        reached = np.interp([FIRST_RISE_S + clock * CLOCK_S - 1e-9 for clock in range(len(levels))],
                            table[:, 0], table[:, 1])
        step_error = float(np.mean(np.diff(reached)[2:] - np.diff(levels)[2:]))
        transfer["offset2_v"] += step_error
        landing = reached - levels - step_error * np.arange(len(levels))
        aim = float(np.mean(landing[TRIP_WARM_UP:]))
        say(f"flash trip round {round_number}: {len(targets)} levels for comparators {sorted(targets)}, "
            f"I2 steps off by {step_error * 1e3:+.2f} mV, levels by {np.mean(landing[TRIP_WARM_UP:]) * 1e3:+.2f} mV")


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

    trips = trip_search(folder / "flash_trip", header, netlist, loop)

    record = {"elements": capacitances, "loop": loop, "ota1": ota1, "ota2": ota2, "trips_v": trips}
    if noise:
        record["noise"] = noise_estimate(noise_folder)
    return record
