"""Block runs for the behavioural model."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "blocks"
CLOCK_S = 125e-9
FIRST_RISE_S = 5e-9
PHASE2_S = 60e-9
ELEMENTS = 8
TRIP_SWEEP_V = 0.26
TRIP_STEP_V = 5e-3
TRIP_WARM_UP = 4
TRIP_STRAY_V = 0.02
ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|"
                        r"interrupted due to error|Timestep too small|no such vector|Unable to open", re.M)


class BlockError(Exception):
    pass


def run_text(name, title, body, folder, header, netlist, files=None):
    """Run a deck body after the corner's header and netlist in its own folder. Returns the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for file_name, text in (files or {}).items():
        (folder / file_name).write_text(text)
    (folder / "run.sp").write_text(f"* {title}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    print(f"{name} run in {folder}", flush=True)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit code {done.returncode}"
        raise BlockError(f"{name} run failed: {shown} (see {folder / 'run.log'})")
    return log


def run_deck(deck, folder, header, netlist, files=None):
    """Run one deck file after the corner's header and netlist. Returns the log text."""
    deck = Path(deck)
    if not deck.is_file():
        raise BlockError(f"deck {deck} is missing")
    title, _, body = deck.read_text().partition("\n")
    return run_text(f"block {deck.stem}", title, body, folder, header, netlist, files)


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
    outside = error > step * 1e-2
    inside = error > step * 1e-3
    if not outside.any() or not inside.any() or inside.all():
        raise BlockError("the settling step never fell through 1 % and 0.1 %")
    late = t[np.nonzero(outside)[0][-1]]
    later = t[np.nonzero(inside)[0][-1]]
    if later <= late:
        raise BlockError("the settling tail is not monotonic")
    return (later - late) / math.log(10), slope


def loop_parameters(table, schedule, capacitances):
    """Least-squares fit of both integrators to the end-of-phase-2 values of every clock."""
    time = table[:, 0]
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


# Flash trip points

def trip_schedule():
    """I2 levels of the trip run: zero, a ramp to the sweep start, then one sweep across every threshold."""
    steps = int(round(2 * TRIP_SWEEP_V / TRIP_STEP_V))
    ramp = [-TRIP_SWEEP_V * step / (TRIP_WARM_UP - 1) for step in range(TRIP_WARM_UP)]
    return ramp + [-TRIP_SWEEP_V + step * TRIP_STEP_V for step in range(steps + 1)]


def trip_sources(levels, loop):
    """I1 source levels that step I2 through the sweep, one step in each phase 2, DAC2 at code 8."""
    edge = 2e-9
    steps_v = [(levels[clock + 1] if clock + 1 < len(levels) else levels[clock]) - levels[clock]
               for clock in range(len(levels))]
    first = [(step - loop["offset2_v"] + loop["dac2_weights_v"][3]) / loop["interstage_gain"] for step in steps_v]
    lines = ["* generated by model/blocks.py for one flash trip run"]
    lines += differential(("vi1p i1p_s 0", "vi1n i1n_s 0"), steps(first, FIRST_RISE_S + 90e-9, edge), 6)
    stop = FIRST_RISE_S + len(levels) * CLOCK_S
    lines.append(f".csparam stop_time={stop:.4e}")
    return "\n".join(lines) + "\n"


def trip_points(table, levels):
    """Trip point of each comparator in I2 volts, kickback included."""
    time, second = table[:, 0], table[:, 1]
    supply = table[-1, -1]
    rises = [FIRST_RISE_S + clock * CLOCK_S for clock in range(len(levels))]
    before = np.interp([rise - 1e-9 for rise in rises], time, second)
    trips = []
    for comparator in range(15):
        decided = np.interp([rise + 40e-9 for rise in rises], time, table[:, 2 + 2 * comparator + 1]) > supply / 2
        sweep = decided[TRIP_WARM_UP:]
        lows = np.nonzero(~sweep)[0]
        if not sweep[-1] or len(lows) == 0:
            raise BlockError(f"comparator {comparator} did not trip inside the sweep "
                             f"({''.join(str(int(value)) for value in sweep)})")

        # The trip lies above the highest level decided low. A high decision far below it comes
        # from a comparator input driven out of its range at the end of the sweep.
        clock = TRIP_WARM_UP + lows[-1] + 1
        trip = float((before[clock] + before[clock - 1]) / 2)
        strays = [float(before[TRIP_WARM_UP + index]) for index in np.nonzero(sweep[:lows[-1]])[0]]
        if any(level > trip - TRIP_STRAY_V for level in strays):
            raise BlockError(f"comparator {comparator} decided high {TRIP_STRAY_V * 1e3:.0f} mV or less below its "
                             f"trip point of {trip * 1e3:.1f} mV ({''.join(str(int(value)) for value in sweep)})")
        if strays:
            print(f"comparator {comparator}: high decisions at {[round(level * 1e3, 1) for level in strays]} mV, "
                  f"far below its trip point of {trip * 1e3:.1f} mV, left out")
        trips.append(trip)
    return trips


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

def measure(header, netlist, folder):
    """Run every block deck and return the model's parameters at this corner."""
    folder = Path(folder)
    log = run_deck(DECKS / "dac1_elements.sp", folder / "dac1_elements", header, netlist)
    capacitances = element_capacitances(log)

    schedule = loop_schedule()
    run_deck(DECKS / "loop_filter.sp", folder / "loop_filter", header, netlist, {"codes.spice": loop_sources(schedule)})
    table = read_columns(folder / "loop_filter" / "integrators.txt", 4)
    loop = loop_parameters(table, schedule, capacitances)

    run_deck(DECKS / "ota_transfer.sp", folder / "ota_transfer", header, netlist)
    ota1 = ota_transfer(read_columns(folder / "ota_transfer" / "ota1_transfer.txt", 2))
    ota2 = ota_transfer(read_columns(folder / "ota_transfer" / "ota2_transfer.txt", 2))

    levels = trip_schedule()
    run_deck(DECKS / "flash_trip.sp", folder / "flash_trip", header, netlist, {"staircase.spice": trip_sources(levels, loop)})
    trips = trip_points(read_columns(folder / "flash_trip" / "flash_trip.txt", 34), levels)

    noise_folder = folder / "int1_noise"
    run_deck(ROOT / "benches" / "int1_noise.sp", noise_folder, header, netlist)
    noise = noise_estimate(noise_folder)

    return {"elements": capacitances, "loop": loop, "ota1": ota1, "ota2": ota2, "trips_v": trips, "noise": noise}

