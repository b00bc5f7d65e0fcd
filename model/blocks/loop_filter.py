"""Loop filter run: both integrators fitted on their clocks, the element levels and OTA1's offset in the loop."""

import numpy as np

from model.blocks.ngspice import CLOCK_S, ELEMENTS, FIRST_RISE_S, BlockError, phase2_ends, phase2_settling, say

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
# DAC1), so the summed difference of about 4 uV did not scale with the elements. The
# difference of an element is therefore the part that grows with the elements in a group,
# and the rest, a step of the level clocks that does not come from the elements, is
# reported beside it.
LEVEL_BASE_V = 0.05
LEVEL_STEP_V_PER_ELEMENT = 0.1
# A group's two inputs lie symmetric about LEVEL_BASE_V, not about zero, so a cubic input
# term adds 6 LEVEL_BASE_V (0.1 V n)^2 times its coefficient and the input gain to the sum
# of a group of n, a part that grows with the square of the group. With groups of eight and
# four alone, a cubic term of HD3 -100 dBc at -3 dBFS read -0.90 uV an element in a synthetic
# run (tests/test_element_levels.py). Groups of eight, four and two therefore run, and the
# solve separates the difference, the rest and this square part. At ss_cold every group of
# two (elements 0 and 4, 2 and 6, 1 and 5, 3 and 7) summed to 25.6 to 25.7 uV against 19.9
# to 20.6 uV for the groups of four and eight, so the square part there follows the size of
# a group and not its elements (scratch loop filter runs at tt and ss_cold on the tt netlist
# of `signoff sim` of modulator_dc at commit aa1d42a, extracted DAC1).
#
# The groups run in both orders, eight, four, two and then two, four, eight, and each order
# gives its own parts. With one group of eight right after the fitted clocks, whose
# full-scale clocks move I1 by about 170 mV, its reference clock followed them two clocks
# later while the other groups' followed level clocks, so any memory longer than a clock
# reached the difference. The zero clocks ahead of the first group keep the fitted clocks
# out of its reference clock, and what still differs between the orders shows up as their
# spread. In scratch runs on the same netlist the two orders read +2.57 and +3.30 uV an element with
# square parts of -0.258 and -0.323 uV at tt, and -5.02 and -5.23 uV with +0.418 and
# +0.429 uV at ss_cold, where the square part stands out and the model leaves the
# difference out.
LEVEL_SEPARATION = 4
EIGHT = [1] * ELEMENTS
FOUR = [1, 0] * (ELEMENTS // 2)
# Elements 0 and 4 form the group of two, every fourth element as the group of four holds
# every other one. Of all pairs they alone sit along DAC1's row of switch tiles so that a
# difference drifting linearly along the row leaves no square part, which would otherwise
# keep the difference out of the model.
TWO = [1, 0, 0, 0] * (ELEMENTS // 4)
LEVEL_GROUPS = (EIGHT, FOUR, TWO, TWO, FOUR, EIGHT)
LEVEL_ORDERS = ((0, 1, 2), (3, 4, 5))
# The numerical part of one order's uncertainty comes from a reltol change: with the input
# ramped, the element difference of the group of eight moved by 0.09 uV an element at tt
# and 0.014 uV at ss_cold between reltol 1e-3 and 1e-4 (scratch runs on the netlist of
# commit 221109d), so the sum of a group's four steps is taken as uncertain by 0.75 uV. In
# the scratch runs above the same group run twice gave sums 2.1 uV apart at tt and 0.02
# to 0.5 uV apart at ss_cold and ff_cold, which the spread of the two orders carries.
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
    """Clocks of the element level measure that follow the fitted ones: LEVEL_SEPARATION zero clocks, then
    each group of LEVEL_GROUPS gives its elements +1 and then -1, each with the input that they give back,
    between zero clocks.

    In a group the +1 clock and the zero clock two after it both end on a falling input edge, and the
    -1 clock and the zero clock that opens the group on a rising one, and each of the two zero clocks
    follows a zero clock, so each pair of compared clocks holds the same edge and the same clock
    before it whatever the group's size. The last group ends on its -1 clock, since nothing is
    compared with a zero clock after it."""
    zero = [0] * ELEMENTS
    clocks = [(LEVEL_BASE_V, zero, 8), (LEVEL_BASE_V, zero, 7)] * (LEVEL_SEPARATION // 2)
    for group in LEVEL_GROUPS:
        given = LEVEL_STEP_V_PER_ELEMENT * sum(group)
        clocks += [(LEVEL_BASE_V, zero, 7), (LEVEL_BASE_V + given, list(group), 8), (LEVEL_BASE_V, zero, 7),
                   (LEVEL_BASE_V, zero, 8), (LEVEL_BASE_V - given, [-code for code in group], 7),
                   (LEVEL_BASE_V, zero, 8)]
    return clocks[:-1]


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
    lines = ["* generated by model/blocks/loop_filter.py for one loop filter run"]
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



def loop_parameters(table, schedule, capacitances, dac2):
    """Least-squares fit of both integrators to the end-of-phase-2 values of every fitted clock, and the
    element levels from the level clocks after them.

    DAC2's bits take the proportions of their measured capacitances in dac2 (each bit's p and n units
    together), and the fit finds only their common scale in volts of I2, since the factor from DAC2's
    capacitance to I2 is not measured. Fitted one by one, the bits took up I2's unsettled tail: at
    ss_cold, against binary weights of their own total, the LSB and the second bit stood +0.27 % and
    -0.27 % off in the clean-clone run of 8bd0ac1, whose dac2_weights bench measured 0.0008 % at most."""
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
    sides = np.array([dac2["p_f"], dac2["n_f"]], dtype=float)
    if sides.shape != (2, 4) or not (sides > 0).all():
        raise BlockError(f"the loop filter fit needs the p and n capacitance of each of DAC2's four bits, got "
                         f"{dac2['p_f']} and {dac2['n_f']}")
    proportions = sides.sum(axis=0) / sides.sum()
    rows1, rows2, steps1, steps2 = [], [], [], []
    for clock in range(2, len(schedule)):
        inputs, codes, level = schedule[clock]
        plus = sum(weights[e] for e, code in enumerate(codes) if code == 1)
        minus = sum(weights[e] for e, code in enumerate(codes) if code == -1)
        rows1.append([inputs, 1.0, -plus, minus])
        steps1.append(first[clock] - first[clock - 1])
        bits = [float(level >> bit & 1) for bit in range(4)]
        rows2.append([first[clock - 1], 1.0, -np.dot(bits, proportions)])
        steps2.append(second[clock] - second[clock - 1])
    fit1, residual1, _, _ = np.linalg.lstsq(np.array(rows1), np.array(steps1), rcond=None)
    fit2, residual2, _, _ = np.linalg.lstsq(np.array(rows2), np.array(steps2), rcond=None)
    spread1 = float(np.std(np.array(rows1) @ fit1 - steps1))
    spread2 = float(np.std(np.array(rows2) @ fit2 - steps2))
    for name, spread, bound in (("fit1", spread1, FIT1_BOUND_V), ("fit2", spread2, FIT2_BOUND_V)):
        if not spread <= bound:
            raise BlockError(f"loop filter {name} leaves a residual of {spread * 1e6:.1f} uV, "
                             f"above its bound of {bound * 1e6:.0f} uV")
    levels = level_measure(first[len(schedule) - 1:], weights)
    say(f"loop filter fit: +1 less -1 element level {(fit1[2] - fit1[3]) * 1e6:+.2f} uV, fit1 residual "
        f"{spread1 * 1e6:.1f} uV; element level clocks: {levels['element_difference_v'] * 1e6:+.3f} uV an element "
        f"({', '.join(f'{value * 1e6:+.3f}' for value in levels['element_difference_orders_v'])} uV in the two "
        f"orders), uncertainty {levels['element_difference_uncertainty_v'] * 1e6:.3f} uV; square part "
        f"{levels['level_square_v'] * 1e6:+.4f} uV a pair of level clocks times the group's elements squared "
        f"({', '.join(f'{value * 1e6:+.4f}' for value in levels['level_square_orders_v'])} uV), uncertainty "
        f"{levels['level_square_uncertainty_v'] * 1e6:.4f} uV; and {levels['level_clock_rest_v'] * 1e6:+.3f} uV "
        f"a pair of level clocks that the elements do not give")

    # settle the full-scale DAC1 step; the second integrator settles into the flash in the flash trip run
    tau1, slope1 = phase2_settling(time, table[:, 1], len(schedule) - 4)
    return {
        "input_gain": fit1[0], "offset1_v": fit1[1], "fit1_plus_v": fit1[2], "fit1_minus_v": fit1[3],
        "element_level_v": (fit1[2] + fit1[3]) / 2, **levels,
        "fit1_residual_v": spread1, "interstage_gain": fit2[0], "offset2_v": fit2[1],
        "dac2_scale_v": float(fit2[2]), "dac2_weights_v": [float(weight) for weight in fit2[2] * proportions],
        "fit2_residual_v": spread2,
        "tau1_s": tau1, "slew1_v_per_s": slope1,
    }


def level_measure(first, weights):
    """Difference of the +1 and -1 element levels (+1 less -1, per element of mean weight) and the part of the
    level clocks' steps that grows with the square of a group's elements, each with its uncertainty, and the
    part that does not come from the elements.

    first holds I1 at the end of phase 2 of the last fitted clock and of every level clock. For each
    group, the sum of the steps at +1 and at -1, less those of two zero clocks, is the difference
    times the group's summed weights, plus what a static input nonlinearity leaves (a part that grows
    with the square of the group's elements, since its two inputs lie symmetric about the zero clocks'
    input and not about zero), plus a part that the group's size does not change. The linear input
    gain cancels in it. Each order of LEVEL_ORDERS gives all three parts from its three groups.
    """
    clocks = level_schedule()
    first = np.asarray(first, dtype=float)
    if first.shape != (len(clocks) + 1,) or not np.isfinite(first).all():
        raise BlockError(f"the element level measure needs I1 at {len(clocks) + 1} phase 2 ends, "
                         f"got {first.shape[0] if first.ndim == 1 else first.shape} values")

    # compare each level clock with the zero clock of the same input edge
    # In a scratch run at tt a zero clock right after a +1 clock stepped I1 4.2 uV above one
    # after a zero clock, and one after a -1 clock 1.4 uV below it, and the input ramp moved
    # the zero clock that held it by up to 2.8 uV.
    steps = np.append(np.diff(first)[LEVEL_SEPARATION:], np.nan).reshape(len(LEVEL_GROUPS), -1)
    rising, plus, falling, minus = steps[:, 0], steps[:, 1], steps[:, 3], steps[:, 4]
    cancelled = max(np.max(np.abs(plus - falling)), np.max(np.abs(minus - rising)))
    if not cancelled <= LEVEL_STEP_V or not np.max(np.abs(first)) <= LEVEL_HOLD_V:
        raise BlockError(f"an element level clock stepped I1 {cancelled * 1e3:.2f} mV off its zero clock and I1 "
                         f"reached {np.max(np.abs(first)) * 1e3:.2f} mV, beyond {LEVEL_STEP_V * 1e3:.0f} and "
                         f"{LEVEL_HOLD_V * 1e3:.0f} mV, so the input and the elements did not cancel")

    # solve each order's three sums for the elements' part, the rest and the square part
    sums = -(plus + minus - falling - rising)
    summed = np.array([np.dot(weights, group) for group in LEVEL_GROUPS])
    squares = np.array([sum(group) ** 2 for group in LEVEL_GROUPS], dtype=float)
    parts, numerical = [], []
    for order in LEVEL_ORDERS:
        order = list(order)
        rows = np.column_stack([summed[order], np.ones(len(order)), squares[order]])
        if not np.isfinite(rows).all() or np.linalg.matrix_rank(rows) < 3:
            raise BlockError(f"the element level groups of summed weights {summed[order]} do not separate the "
                             f"difference, the rest and the square part")
        solved, *_ = np.linalg.lstsq(rows, sums[order], rcond=None)
        parts.append(solved)
        numerical.append(LEVEL_NUMERICAL_V * np.sqrt(np.diag(np.linalg.inv(rows.T @ rows))))
    parts, numerical = np.array(parts), np.array(numerical)

    # combine the orders' spread with the numerical part
    # The two orders repeat the same clocks, so their numerical errors agree and the mean keeps
    # the numerical part of one order. Their spread, half their difference, comes from what the
    # clocks before each group leave, a separate cause, so the two add in root sum square.
    spreads = np.std(parts, axis=0)
    uncertainties = np.hypot(numerical.max(axis=0), spreads)
    means = parts.mean(axis=0)
    return {"element_difference_v": float(means[0]), "element_difference_uncertainty_v": float(uncertainties[0]),
            "element_difference_orders_v": [float(value) for value in parts[:, 0]],
            "element_difference_spread_v": float(spreads[0]),
            "level_clock_rest_v": float(means[1]),
            "level_square_v": float(means[2]), "level_square_uncertainty_v": float(uncertainties[2]),
            "level_square_orders_v": [float(value) for value in parts[:, 2]],
            "level_square_spread_v": float(spreads[2])}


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
