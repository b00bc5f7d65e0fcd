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
# term c3 adds -6 LEVEL_BASE_V (0.1 V n)^2 c3 times the input gain to the sum of a group of
# n, a part that grows with the square of the group. Each order therefore runs the group of
# eight, both groups of four and four pairs, each size a partition of the elements, and
# solves the three partition sums (the sums over a size's groups) for the difference, the
# rest and this square part. Every element is in exactly one group of each size, so the
# difference is the elements' mean whatever their spread, and the groups of one size, which
# take the same inputs, scatter only with their elements and the run's own errors.
#
# The pairs are the elements mirrored about the middle of DAC1's row of switch tiles (0 to 3,
# the half tile, 4 to 7), and each group of four holds two of them, so every group of a
# size has its mean at the row's middle and holds as many even elements as odd ones. A
# difference drifting linearly along the row, or one that alternates from element to
# element, then gives every group of a size the same sum and leaves no scatter. The second
# order runs the groups of the first backwards, pairs, fours and then eight, so that a drift
# over the level clocks cancels in the mean of the orders, and what still differs between
# the orders shows up as their spread. The zero clocks ahead of the first group keep the
# fitted clocks, whose full-scale clocks move I1 by about 170 mV, out of its reference
# clocks.
LEVEL_SEPARATION = 4
SILENT_ZERO_CLOCKS = 24
EIGHT = (tuple(range(ELEMENTS)),)
FOURS = ((0, 1, 6, 7), (2, 3, 4, 5))
PAIRS = ((0, 7), (1, 6), (2, 5), (3, 4))
LEVEL_ORDERS = ((EIGHT, FOURS, PAIRS), tuple(groups[::-1] for groups in (PAIRS, FOURS, EIGHT)))
# The numerical part of one order's uncertainty comes from a reltol change: with the input
# ramped, the element difference of the group of eight moved by 0.09 uV an element at tt
# and 0.014 uV at ss_cold between reltol 1e-3 and 1e-4 (scratch runs on the netlist of
# commit 221109d), so the sum of a group's four steps is taken as uncertain by 0.75 uV,
# each step by half of it. A size's two reference clocks enter the sum of each of its groups.
LEVEL_NUMERICAL_V = 0.75e-6
# The groups of a size must agree within this residual, the rms of every group's sum less
# what the solved parts give it with its own summed element weights, at about four times the
# largest of the loop filter runs at tt and ss_cold and their four samples (1.68 uV at tt
# sample 1, 0.94 to 1.68 uV at tt and 0.08 to 0.33 uV at ss_cold; scratch runs of `signoff
# sim` of the model bench on the working tree of 0adb2b6, extracted DAC1). An element whose
# difference stands 10 uV off the others leaves 5.6 uV.
LEVEL_RESIDUAL_V = 7e-6
# Every level clock must step I1 within LEVEL_STEP_V of the zero clock it is compared with,
# and I1 must stay within LEVEL_HOLD_V of zero, a fifth of its -3 dBFS swing. A clock that
# lacks one element steps it by 20 mV more. The OTA offset is not cancelled, and in the
# sign-off run of commit cca374d it stepped I1 by 0.35 mV a clock in the zero clocks of tt
# mismatch sample 1, whose fitted clocks left I1 at 8.4 mV (loop filter block run,
# extracted DAC1).
LEVEL_STEP_V = 1e-3
LEVEL_HOLD_V = 50e-3
# A silent set (the block runs of a bench whose model runs without noise, to compare codes
# with the transistors to millivolts) stops the run after the fitted clocks and the
# SILENT_ZERO_CLOCKS zero clocks that follow them, which hold OTA1's offset reading (about
# 0.9 uV of standard error at a spread of 4.3 uV), and takes the +1 less -1 difference from the
# fit's own element clocks, with the fit's standard error as its uncertainty. Its model draws
# no square part, which only the level clocks measure. At -3 dBFS the largest square part of
# the run of 1efbc95 (ss_cold) left 29.7 uV in band, about 0.015 mV at the modulator bench's 0.25 V
# input against the 4 mV of model_agreement, and the chopper step is read across phase 1,
# where no element integrates.
# OTA1's offset in the loop is read in clocks whose I1 is this near zero, and its spread
# over them must stay under the bound. Up to clock 8 of the loop filter run at tt sample 2
# the reading still moved by 40 uV as the common mode settled from start-up (scratch run
# on the netlist of the sign-off configuration at commit 8ecc9a6). In the fitted clocks,
# whose DAC2 bits and full-scale inputs step the OTA's input, the readings of clocks 10 to
# 25 at tt sample 2 scattered by 6.6 uV about -0.3504 mV, against 4.3 uV about -0.3469 mV
# over clocks 10 to 92 (clean-clone run of 6195e5b and a scratch run of its DC bench with
# a silent set of 26 clocks), so the reading starts at the first clock after the fitted
# ones, LOOP_OFFSET_FIRST_CLOCK, which a test holds to len(loop_schedule()).
LOOP_OFFSET_FIRST_CLOCK = 22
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


def level_clocks():
    """Clocks of the element level measure that follow the fitted ones, each with its part in the measure:
    LEVEL_SEPARATION zero clocks, then for each order of LEVEL_ORDERS and each size a rising reference clock,
    every group's elements at +1 and then at -1, each with the input that they give back and a zero clock after
    it, and the size's falling reference clock before the last -1 clock.

    A +1 clock and the falling reference both end on a falling input edge of the size, and a -1 clock and the
    rising reference on a rising one. Each of them follows a zero clock and holds the DAC2 code of the one
    compared with it, with the same code before it, so each compared pair holds the same edge and the same
    clock before it. A +1 clock's after clock then opens the -1 clock of its group, and a -1 clock's after
    clock the next +1 clock, so the groups of a size share their two reference clocks. The last group ends on
    its -1 clock, since nothing is compared with a zero clock after it. A part is None, ("rising", order,
    size), ("falling", order, size) or ("plus" or "minus", order, size, group)."""
    zero = [0] * ELEMENTS

    def idle(dac2, part=None):
        return LEVEL_BASE_V, zero, dac2, part

    clocks = [idle(7), idle(8)] * (LEVEL_SEPARATION // 2)
    for order, sizes in enumerate(LEVEL_ORDERS):
        for size, groups in enumerate(sizes):
            given = LEVEL_STEP_V_PER_ELEMENT * len(groups[0])
            clocks.append(idle(7, ("rising", order, size)))
            for group, elements in enumerate(groups):
                codes = [int(element in elements) for element in range(ELEMENTS)]
                last = group == len(groups) - 1
                clocks.append((LEVEL_BASE_V + given, codes, 8, ("plus", order, size, group)))
                clocks += [idle(7), idle(8, ("falling", order, size))] if last else [idle(8)]
                clocks.append((LEVEL_BASE_V - given, [-code for code in codes], 7, ("minus", order, size, group)))
                clocks.append(idle(8 if last else 7))
    return clocks[:-1]


def level_schedule(levels=True):
    """Input, element codes and DAC2 code of every element level clock, in the order of level_clocks, or with
    levels False the SILENT_ZERO_CLOCKS zero clocks that a silent set runs after the fitted ones, DAC2 at codes
    7 and 8 in turn as in the level clocks' leading zero clocks."""
    if not levels:
        return [(LEVEL_BASE_V, [0] * ELEMENTS, 7 if clock % 2 == 0 else 8) for clock in range(SILENT_ZERO_CLOCKS)]
    return [(inputs, codes, dac2) for inputs, codes, dac2, _ in level_clocks()]


def run_clocks(schedule, levels=True):
    """Number of clocks of a loop filter run of schedule, with or without the element level clocks."""
    return len(schedule) + len(level_schedule(levels))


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


def loop_sources(schedule, levels=True):
    """PWL sources of the loop filter run, the clocks of schedule and then the element level clocks (with
    levels False the silent set's zero clocks): controls change 20 ns after each phase 1 rise, and the input
    from 85 to 95 ns after it for the next clock."""
    edge = 0.1e-9
    clocks = schedule + level_schedule(levels)
    names = [f"{kind}{element}" for kind in "pnz" for element in range(ELEMENTS)] + [f"bin{bit}" for bit in range(4)]
    states = {name: [] for name in names}
    for inputs, codes, dac2 in clocks:
        for element, code in enumerate(codes):
            states[f"p{element}"].append(code == 1)
            states[f"n{element}"].append(code == -1)
            states[f"z{element}"].append(code == 0)
        for bit in range(4):
            states[f"bin{bit}"].append(bool(dac2 >> bit & 1))
    lines = ["* generated by model/blocks/loop_filter.py for one loop filter run"]
    for name in names:
        points = steps(states[name], FIRST_RISE_S + CLOCK_S + 20e-9, edge)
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



def loop_parameters(table, schedule, capacitances, dac2, levels=True):
    """Least-squares fit of both integrators to the end-of-phase-2 values of every fitted clock, and the
    element levels from the level clocks after them. With levels False (a silent set's run, which runs
    SILENT_ZERO_CLOCKS zero clocks in place of the level clocks) the +1 less -1 difference is the fit's own, with its
    standard error as the uncertainty, and no square part is measured.

    DAC2's bits take the proportions of their measured capacitances in dac2 (each bit's p and n units
    together), and the fit finds only their common scale in volts of I2, since the factor from DAC2's
    capacitance to I2 is not measured. Fitted one by one, the bits took up I2's unsettled tail: at
    ss_cold, against binary weights of their own total, the LSB and the second bit stood +0.27 % and
    -0.27 % off in the clean-clone run of 8bd0ac1, whose dac2_weights bench measured 0.0008 % at most."""
    if schedule[-2:] != [(LEVEL_BASE_V, [0] * ELEMENTS, 8), (LEVEL_BASE_V, [0] * ELEMENTS, 7)]:
        raise BlockError("the loop filter schedule does not end on the two zero clocks that the element level "
                         "clocks follow")
    time = table[:, 0]
    count = run_clocks(schedule, levels)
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
    if not levels:
        difference, uncertainty = fit_difference(np.array(rows1), np.array(steps1), fit1)
        measured = {"element_difference_v": difference, "element_difference_uncertainty_v": uncertainty,
                    "level_clocks": False}
        say(f"loop filter fit: +1 less -1 element level {difference * 1e6:+.2f} uV, standard error "
            f"{uncertainty * 1e6:.2f} uV, fit1 residual {spread1 * 1e6:.1f} uV; no element level clocks in this "
            f"silent set, so no square part")
    else:
        measured = level_measure(first[len(schedule) - 1:], weights)
        report_levels(fit1, spread1, measured)

    # settle the full-scale DAC1 step; the second integrator settles into the flash in the flash trip run
    tau1, slope1 = phase2_settling(time, table[:, 1], len(schedule) - 4)
    return {
        "input_gain": fit1[0], "offset1_v": fit1[1], "fit1_plus_v": fit1[2], "fit1_minus_v": fit1[3],
        "element_level_v": (fit1[2] + fit1[3]) / 2, **measured,
        "fit1_residual_v": spread1, "interstage_gain": fit2[0], "offset2_v": fit2[1],
        "dac2_scale_v": float(fit2[2]), "dac2_weights_v": [float(weight) for weight in fit2[2] * proportions],
        "fit2_residual_v": spread2,
        "tau1_s": tau1, "slew1_v_per_s": slope1,
    }


def fit_difference(rows, steps, fit):
    """The fit's +1 less -1 element level and its standard error, from the residual's variance over the
    fit's degrees of freedom and the inverse of the normal matrix."""
    freedom = len(steps) - len(fit)
    if freedom < 1:
        raise BlockError(f"the loop filter fit has {len(steps)} clocks for {len(fit)} figures, "
                         f"so its element levels have no standard error")
    variance = float(np.sum((rows @ fit - steps) ** 2)) / freedom
    contrast = np.zeros(len(fit))
    contrast[2], contrast[3] = 1.0, -1.0
    uncertainty = float(np.sqrt(variance * contrast @ np.linalg.inv(rows.T @ rows) @ contrast))
    return float(fit[2] - fit[3]), uncertainty


def report_levels(fit1, spread1, levels):
    """Print the fit's and the level clocks' element level figures."""
    say(f"loop filter fit: +1 less -1 element level {(fit1[2] - fit1[3]) * 1e6:+.2f} uV, fit1 residual "
        f"{spread1 * 1e6:.1f} uV; element level clocks: {levels['element_difference_v'] * 1e6:+.3f} uV an element "
        f"({', '.join(f'{value * 1e6:+.3f}' for value in levels['element_difference_orders_v'])} uV in the two "
        f"orders), uncertainty {levels['element_difference_uncertainty_v'] * 1e6:.3f} uV; square part "
        f"{levels['level_square_v'] * 1e6:+.4f} uV a pair of level clocks times the group's elements squared "
        f"({', '.join(f'{value * 1e6:+.4f}' for value in levels['level_square_orders_v'])} uV), uncertainty "
        f"{levels['level_square_uncertainty_v'] * 1e6:.4f} uV; {levels['level_clock_rest_v'] * 1e6:+.3f} uV "
        f"a pair of level clocks that the elements do not give; group residual {levels['level_residual_v'] * 1e6:.3f} "
        f"uV rms ({', '.join(f'{value * 1e6:+.2f}' for value in levels['level_group_residuals_v'])} uV in run order, "
        f"eight, fours and pairs, then pairs, fours and eight)")


def partition_rows(sizes, weights):
    """Rows of one order's solve, a size a row: its elements' summed weights, its count of groups (the rest's
    share), and its groups' sizes squared and summed (the square part's share)."""
    return np.array([[sum(weights[list(elements)].sum() for elements in groups), len(groups),
                      len(groups) * len(groups[0]) ** 2] for groups in sizes], dtype=float)


def level_measure(first, weights):
    """Difference of the +1 and -1 element levels (+1 less -1, per element of mean weight) and the part of the
    level clocks' steps that grows with the square of a group's elements, each with its uncertainty, the part
    that does not come from the elements, and the residual of the groups about them.

    first holds I1 at the end of phase 2 of the last fitted clock and of every level clock. For each
    group, the sum of the steps at +1 and at -1, less those of its size's two reference clocks, is
    its elements' differences times their weights, plus what a static input nonlinearity leaves (a
    part that grows with the square of the group's elements, since its two inputs lie symmetric about
    the zero clocks' input and not about zero), plus a part that the group's size does not change. The
    linear input gain cancels in it. Each order of LEVEL_ORDERS gives all three parts from its three
    partition sums.
    """
    clocks = level_clocks()
    first = np.asarray(first, dtype=float)
    weights = np.asarray(weights, dtype=float)
    if first.shape != (len(clocks) + 1,) or not np.isfinite(first).all():
        raise BlockError(f"the element level measure needs I1 at {len(clocks) + 1} phase 2 ends, "
                         f"got {first.shape[0] if first.ndim == 1 else first.shape} values")
    if weights.shape != (ELEMENTS,) or not np.isfinite(weights).all() or not (weights > 0).all():
        raise BlockError(f"the element level measure needs a positive weight for each of the {ELEMENTS} "
                         f"elements, got {weights}")

    # compare each level clock with the reference clock of the same input edge
    # In a scratch run at tt a zero clock right after a +1 clock stepped I1 4.2 uV above one
    # after a zero clock, and one after a -1 clock 1.4 uV below it, and the input ramp moved
    # the zero clock that held it by up to 2.8 uV.
    steps = np.diff(first)
    references = {part[:3]: index for index, (*_, part) in enumerate(clocks) if part and len(part) == 3}
    levels = {part: index for index, (*_, part) in enumerate(clocks) if part and len(part) == 4}
    compared = {"plus": "falling", "minus": "rising"}
    offsets = [steps[index] - steps[references[(compared[part[0]],) + part[1:3]]] for part, index in levels.items()]
    cancelled = float(np.max(np.abs(offsets)))
    if not cancelled <= LEVEL_STEP_V or not np.max(np.abs(first)) <= LEVEL_HOLD_V:
        raise BlockError(f"an element level clock stepped I1 {cancelled * 1e3:.2f} mV off its reference clock and "
                         f"I1 reached {np.max(np.abs(first)) * 1e3:.2f} mV, beyond {LEVEL_STEP_V * 1e3:.0f} and "
                         f"{LEVEL_HOLD_V * 1e3:.0f} mV, so the input and the elements did not cancel")

    # each group's sum, as a map from the steps of its clocks
    def sum_map(order, size, group):
        row = np.zeros(len(steps))
        for name in ("plus", "minus"):
            row[levels[(name, order, size, group)]] -= 1
        for name in ("rising", "falling"):
            row[references[(name, order, size)]] += 1
        return row

    # solve each order's partition sums for the elements' part, the rest and the square part
    parts, numerical, residuals, scatter_shares = [], [], [], []
    for order, sizes in enumerate(LEVEL_ORDERS):
        maps = [[sum_map(order, size, group) for group in range(len(groups))] for size, groups in enumerate(sizes)]
        rows = partition_rows(sizes, weights)
        if not np.isfinite(rows).all() or np.linalg.matrix_rank(rows) < 3:
            raise BlockError(f"the element level groups of summed weights {rows[:, 0]} do not separate the "
                             f"difference, the rest and the square part")
        solve = np.linalg.inv(rows)
        partition = np.array([np.sum(size_maps, axis=0) for size_maps in maps])
        solved = solve @ partition @ steps
        parts.append(solved)

        # the numerical part of every step through the solve, the references shared by a size's groups
        numerical.append(LEVEL_NUMERICAL_V / 2 * np.sqrt(np.sum((solve @ partition) ** 2, axis=1)))

        # each group against its own summed weights, and what a group's scatter leaves in each part
        for groups, size_maps in zip(sizes, maps):
            for elements, group_map in zip(groups, size_maps):
                given = solved @ [weights[list(elements)].sum(), 1.0, len(elements) ** 2]
                residuals.append(group_map @ steps - given)
        scatter_shares.append(np.sqrt(solve ** 2 @ rows[:, 1]))
    parts, numerical = np.array(parts), np.array(numerical)

    # take the groups' scatter about the solved parts as each group sum's own error
    freedom = len(residuals) - parts.size
    residual = float(np.sqrt(np.sum(np.square(residuals)) / freedom))
    if not residual <= LEVEL_RESIDUAL_V:
        raise BlockError(f"the element level groups leave a residual of {residual * 1e6:.2f} uV about their solved "
                         f"parts, above {LEVEL_RESIDUAL_V * 1e6:.0f} uV, so they do not share one difference")
    scatter = residual * np.max(scatter_shares, axis=0)

    # combine the orders' spread with the numerical part and the scatter
    # The two orders repeat the same clocks, so their numerical errors agree and the mean keeps
    # the numerical part of one order. Their spread, half their difference, comes from what the
    # clocks before each group leave, and the scatter from the groups within a size, so the
    # three add in root sum square.
    spreads = np.std(parts, axis=0)
    uncertainties = np.sqrt(numerical.max(axis=0) ** 2 + scatter ** 2 + spreads ** 2)
    means = parts.mean(axis=0)
    return {"element_difference_v": float(means[0]), "element_difference_uncertainty_v": float(uncertainties[0]),
            "element_difference_orders_v": [float(value) for value in parts[:, 0]],
            "element_difference_spread_v": float(spreads[0]),
            "level_clock_rest_v": float(means[1]),
            "level_square_v": float(means[2]), "level_square_uncertainty_v": float(uncertainties[2]),
            "level_square_orders_v": [float(value) for value in parts[:, 2]],
            "level_square_spread_v": float(spreads[2]), "level_residual_v": residual,
            "level_group_residuals_v": [float(value) for value in residuals]}


def input_cubic(square_v, input_gain):
    """Coefficient c3 (per V^2) of a cubic input term u + c3 u^3 that leaves the square part square_v.

    A group of n takes LEVEL_BASE_V + a and LEVEL_BASE_V - a with a = 0.1 V n, whose cubes less two
    of LEVEL_BASE_V add 6 LEVEL_BASE_V a^2 c3 to the +1 and -1 steps through the input gain, and a
    group's sum takes those steps with a minus sign."""
    return -square_v / (6 * LEVEL_BASE_V * LEVEL_STEP_V_PER_ELEMENT ** 2 * input_gain)


def input_power_parts(power):
    """Difference, rest and square part that an input term u^power of unit size and gain leaves in the solve
    of each order, for elements of equal weight."""
    parts = []
    for sizes in LEVEL_ORDERS:
        sums = []
        for groups in sizes:
            given = LEVEL_STEP_V_PER_ELEMENT * len(groups[0])
            bent = (LEVEL_BASE_V + given) ** power + (LEVEL_BASE_V - given) ** power - 2 * LEVEL_BASE_V ** power
            sums.append(-len(groups) * bent)
        parts.append(np.linalg.solve(partition_rows(sizes, np.ones(ELEMENTS)), sums))
    return np.mean(parts, axis=0)


def fifth_order_leak():
    """Difference that a fifth-order input term leaves for each volt of square part it leaves."""
    difference, _, square = input_power_parts(5)
    return float(difference / square)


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
