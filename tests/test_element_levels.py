"""Known-answer tests of the element level measure."""

import numpy as np
import pytest

from model import blocks
from model.blocks import loop_filter, ngspice
from model.modulator import ModelError, Parameters
import test_model

GAIN = 0.2
OFFSET_V = -0.01
LEVEL_V = 0.02
DIFFERENCE_V = 2e-6
# I1 steps of the input edge in phase 2 (rising and falling, a volt) and of the clock after a
# level clock, as a scratch loop filter run at tt gave them with 0.1 ns input edges
EDGE_V_PER_V = (-13.1e-6, -17.1e-6)
AFTER_V = {1: -6.5e-6, -1: -1.8e-6}
# noise of a step, small enough that the solve of three groups, which takes sqrt(42) / 4 of a
# group sum's noise into an element's difference, resolves DIFFERENCE_V to a fifth
NOISE_V = 0.04e-6
# a share of the I1 step of the clock two before that each step carries
MEMORY = 1e-4
# cubic input term of HD3 -100 dBc at -3 dBFS of the 0.8 V full scale: x + c3 x^3 turns a sine of
# amplitude A into a third harmonic of c3 A^3 / 4 beside a fundamental of about A, so
# HD3 = c3 A^2 / 4 and c3 = 4 HD3 / A^2, about 1.25e-4 / V^2
CUBIC_AMPLITUDE_V = 0.8 * 10 ** (-3 / 20)
CUBIC_PER_V2 = 4 * 10 ** (-100 / 20) / CUBIC_AMPLITUDE_V ** 2
# Each order solves the sums S8, S4 and S2 of its groups of eight, four and two (equal elements) for
# d n + r + s n^2: d = (-S8 + 5 S4 - 4 S2) / 4 and s = (S8 - 3 S4 + 2 S2) / 24, the shares below
DIFFERENCE_SHARES = {8: -1 / 4, 4: 5 / 4, 2: -1.0}
SQUARE_SHARES = {8: 1 / 24, 4: -3 / 24, 2: 2 / 24}


def equal_elements():
    return {"p_f": [62.5e-15] * blocks.ELEMENTS, "n_f": [62.5e-15] * blocks.ELEMENTS}


def binary_dac2():
    return {"p_f": [2 ** bit * 15.5e-15 for bit in range(4)], "n_f": [2 ** bit * 15.5e-15 for bit in range(4)]}


def loop_table(difference_v=DIFFERENCE_V, gain=GAIN, noise_v=NOISE_V, seed=3, missing=None, offset_v=OFFSET_V,
               rest_v=0.0, memory=0.0, levels=None, kick=None, cubic=0.0):
    """I1 and I2 at the end of every phase 2 of a loop filter run, written as wrdata writes them.

    Each I1 step is the input less the elements at LEVEL_V +- difference_v / 2, plus the edge of the
    input that steps in its phase 2, what the clock before left when it was a level clock, memory
    times the I1 step of the clock two before, and noise. A pair of level clocks also steps I1 by
    -rest_v, whatever the number of its elements. The element missing, where given, gives nothing
    at +1 and -1 in the level clocks. levels replaces the level clocks of the run, kick, a
    (clock, volts) pair, adds a step to one clock, and cubic (per V^2) bends every clock's input
    as the first integrator samples it, gain (x + cubic x^3)."""
    schedule = loop_filter.loop_schedule()
    clocks = schedule + (loop_filter.level_schedule() if levels is None else levels)
    inputs = [clock[0] for clock in clocks] + [loop_filter.LEVEL_BASE_V]
    plus, minus = LEVEL_V + difference_v / 2, LEVEL_V - difference_v / 2
    rng = np.random.default_rng(seed)
    first, second = [0.0], [0.0]
    for clock in range(1, len(clocks)):
        given, codes, dac2 = clocks[clock]
        counted = [code for element, code in enumerate(codes) if element != missing or clock < len(schedule)]
        step = gain * (given + cubic * given ** 3) + offset_v - plus * counted.count(1) + minus * counted.count(-1)
        edge = inputs[clock + 1] - given
        step += edge * EDGE_V_PER_V[0 if edge > 0 else 1] + rng.normal(0.0, noise_v)
        if clock >= len(schedule) and any(codes):
            step -= rest_v / 2
        before = set(clocks[clock - 1][1])
        if len(before) == 1 and before != {0}:
            step += AFTER_V[before.pop()]
        if clock >= 3:
            step += memory * (first[clock - 2] - first[clock - 3])
        if kick and clock == kick[0]:
            step += kick[1]
        bits = [dac2 >> bit & 1 for bit in range(4)]
        second.append(second[-1] + 1.25 * first[-1] + 0.375 - sum(0.05 * 2 ** bit * b for bit, b in enumerate(bits)))
        first.append(first[-1] + step)

    # settle each level from the start of its phase 2, as wrdata would write it
    time = np.arange(0.0, blocks.FIRST_RISE_S + len(clocks) * blocks.CLOCK_S, 0.1e-9)
    columns = []
    for values in (first, second):
        trace = np.full_like(time, values[0])
        for clock in range(1, len(clocks)):
            start = blocks.FIRST_RISE_S + clock * blocks.CLOCK_S + 62.5e-9
            later = time >= start
            trace[later] = values[clock] + (values[clock - 1] - values[clock]) * np.exp(-(time[later] - start) / 2e-9)
        columns += [time, trace]
    return np.column_stack(columns), schedule


def measured(table, schedule):
    loop = loop_filter.loop_parameters(table, schedule, equal_elements(), binary_dac2())
    return loop["element_difference_v"], loop["element_difference_uncertainty_v"], loop


def numerical():
    """Numerical uncertainty of one order's difference: three groups of 8, 4 and 2 elements, each sum
    uncertain by LEVEL_NUMERICAL_V, give the root sum square of the shares, sqrt(42) / 4 of it."""
    return np.sqrt(42) * loop_filter.LEVEL_NUMERICAL_V / 4


def square_numerical():
    """Numerical uncertainty of one order's square part, sqrt(14) / 24 of LEVEL_NUMERICAL_V."""
    return np.sqrt(14) * loop_filter.LEVEL_NUMERICAL_V / 24


def noise_bound(shares):
    """Three times the noise that four steps of NOISE_V in each group leave through the given shares."""
    return 3 * np.sqrt(sum(share ** 2 for share in shares.values())) * 2 * NOISE_V


def group_sums(table, schedule):
    """Sum of each level group's +1 and -1 steps less those of its two zero clocks, read off the table."""
    count = len(schedule) + len(loop_filter.level_schedule())
    first = np.interp(ngspice.phase2_ends(count), table[:, 0], table[:, 1])
    steps = np.diff(first[len(schedule) - 1:])[loop_filter.LEVEL_SEPARATION:]
    sums = []
    for group in range(len(loop_filter.LEVEL_GROUPS)):
        rising, plus, _, falling, minus = steps[6 * group:6 * group + 5]
        sums.append(rising + falling - plus - minus)
    return np.array(sums)


def test_known_difference_recovered():
    print(f"measuring a synthetic run with a +1 less -1 level of {DIFFERENCE_V * 1e6:+.1f} uV")
    difference, uncertainty, loop = measured(*loop_table())
    orders = loop["element_difference_orders_v"]
    print(f"  measured {difference * 1e6:+.3f} uV ({orders[0] * 1e6:+.3f} and {orders[1] * 1e6:+.3f} uV in the "
          f"two orders), uncertainty {uncertainty * 1e6:.3f} uV")
    assert difference == pytest.approx(np.mean(orders), rel=1e-12)
    assert loop["element_difference_spread_v"] == pytest.approx(abs(orders[0] - orders[1]) / 2, rel=1e-9)
    assert uncertainty == pytest.approx(np.hypot(numerical(), loop["element_difference_spread_v"]), rel=1e-9)
    squares = loop["level_square_orders_v"]
    assert loop["level_square_v"] == pytest.approx(np.mean(squares), rel=1e-12)
    assert loop["level_square_spread_v"] == pytest.approx(abs(squares[0] - squares[1]) / 2, rel=1e-9)
    assert loop["level_square_uncertainty_v"] == pytest.approx(
        np.hypot(square_numerical(), loop["level_square_spread_v"]), rel=1e-9)
    # the noise of four steps in each of three groups, through the solve's shares, in each order
    for value in orders:
        assert abs(value - DIFFERENCE_V) < noise_bound(DIFFERENCE_SHARES)
    for value in squares:
        assert abs(value) < noise_bound(SQUARE_SHARES)
    assert loop["element_level_v"] == pytest.approx(LEVEL_V, rel=1e-3)


def test_exact_run_recovers_the_difference_exactly():
    print("measuring a synthetic run without noise at two input gains")
    for gain in (GAIN, GAIN * 1.004):
        difference, uncertainty, loop = measured(*loop_table(gain=gain, noise_v=0.0))
        print(f"  input gain {gain:.3f}: {difference * 1e6:+.5f} uV, uncertainty {uncertainty * 1e6:.5f} uV")
        assert difference == pytest.approx(DIFFERENCE_V, abs=1e-12)
        assert uncertainty == pytest.approx(numerical(), rel=1e-6)
        assert loop["level_square_v"] == pytest.approx(0.0, abs=1e-14)
        assert loop["level_square_uncertainty_v"] == pytest.approx(square_numerical(), rel=1e-6)


def test_uncancelled_offset_leaves_the_difference():
    print("measuring a synthetic run whose offset steps I1 by 0.5 mV every clock")
    difference, uncertainty, _ = measured(*loop_table(noise_v=0.0, offset_v=OFFSET_V + 0.5e-3))
    print(f"  measured {difference * 1e6:+.5f} uV, uncertainty {uncertainty * 1e6:.5f} uV")
    assert difference == pytest.approx(DIFFERENCE_V, abs=1e-12)


@pytest.mark.parametrize("factor", [2.0, 0.0, -1.0], ids=["doubled", "removed", "reversed"])
def test_changed_difference_is_followed(factor):
    print(f"measuring a synthetic run with the difference times {factor:+.0f}")
    difference, uncertainty, _ = measured(*loop_table(factor * DIFFERENCE_V, seed=4))
    print(f"  measured {difference * 1e6:+.3f} uV, uncertainty {uncertainty * 1e6:.3f} uV")
    assert abs(difference - factor * DIFFERENCE_V) < noise_bound(DIFFERENCE_SHARES)
    assert abs(difference - DIFFERENCE_V) > 1e-6


def test_step_that_does_not_scale_with_the_elements_is_not_a_difference():
    print("measuring synthetic runs whose level clocks step I1 by 4 uV a pair whatever their elements")
    difference, _, loop = measured(*loop_table(difference_v=0.0, noise_v=0.0, rest_v=4e-6))
    print(f"  measured {difference * 1e6:+.4f} uV an element, rest {loop['level_clock_rest_v'] * 1e6:+.4f} uV")
    assert difference == pytest.approx(0.0, abs=1e-12)
    assert loop["level_clock_rest_v"] == pytest.approx(4e-6, rel=1e-9)
    assert loop["level_square_v"] == pytest.approx(0.0, abs=1e-14)
    # with the rest and a difference, each is found apart; the group of eight alone would read
    # the rest as half a microvolt an element
    difference, _, loop = measured(*loop_table(noise_v=0.0, rest_v=-4e-6))
    assert difference == pytest.approx(DIFFERENCE_V, abs=1e-12)
    assert loop["level_clock_rest_v"] == pytest.approx(-4e-6, rel=1e-9)
    assert loop["level_square_v"] == pytest.approx(0.0, abs=1e-14)


def known_square_v(gain=GAIN, cubic=CUBIC_PER_V2):
    """Square part of a cubic input term, per element squared: a group of n takes LEVEL_BASE_V + a and
    LEVEL_BASE_V - a with a = 0.1 V n, whose cubes less two of LEVEL_BASE_V add 6 LEVEL_BASE_V a^2 to
    the +1 and -1 steps, and the sum takes those steps with a minus sign."""
    return -gain * cubic * 6 * loop_filter.LEVEL_BASE_V * loop_filter.LEVEL_STEP_V_PER_ELEMENT ** 2


@pytest.mark.parametrize("cubic", [CUBIC_PER_V2, -2 * CUBIC_PER_V2], ids=["hd3_100", "doubled_reversed"])
def test_cubic_input_term_is_the_square_part_and_no_difference(cubic):
    print(f"measuring a synthetic run with a cubic input term of {cubic:+.4g} / V^2 (HD3 -100 dBc at -3 dBFS is "
          f"{CUBIC_PER_V2:.4g} / V^2) and no element difference")
    table, schedule = loop_table(difference_v=0.0, noise_v=0.0, cubic=cubic)
    difference, uncertainty, loop = measured(table, schedule)
    square = known_square_v(cubic=cubic)
    print(f"  difference {difference * 1e6:+.5f} uV, uncertainty {uncertainty * 1e6:.3f} uV; square part "
          f"{loop['level_square_v'] * 1e6:+.5f} uV against {square * 1e6:+.5f} uV, uncertainty "
          f"{loop['level_square_uncertainty_v'] * 1e6:.4f} uV")
    assert abs(difference) < uncertainty
    assert difference == pytest.approx(0.0, abs=1e-12)
    assert loop["element_difference_orders_v"] == pytest.approx([0.0, 0.0], abs=1e-12)
    assert loop["level_square_v"] == pytest.approx(square, rel=1e-6)
    assert loop["level_square_orders_v"] == pytest.approx([square, square], rel=1e-6)
    assert loop["level_clock_rest_v"] == pytest.approx(0.0, abs=1e-12)

    # the sums grow with the square of the groups, and the two groups of eight and four alone
    # read 12 square parts an element, -0.90 uV at HD3 -100 dBc, 3.4 of their own uncertainties
    sums = group_sums(table, schedule)
    sizes = [sum(group) for group in loop_filter.LEVEL_GROUPS]
    assert sums == pytest.approx([square * size ** 2 for size in sizes], rel=1e-6)
    old = [(sums[eight] - sums[four]) / 4 for eight, four in ((0, 1), (5, 4))]
    old_uncertainty = np.sqrt(2) * loop_filter.LEVEL_NUMERICAL_V / 4
    print(f"  groups of eight and four alone: {old[0] * 1e6:+.4f} and {old[1] * 1e6:+.4f} uV an element, "
          f"{abs(old[0]) / old_uncertainty:.1f} uncertainties")
    assert old == pytest.approx([12 * square, 12 * square], rel=1e-6)
    if cubic == CUBIC_PER_V2:
        assert old[0] == pytest.approx(-0.90e-6, abs=0.005e-6)
        assert abs(old[0]) > 3 * old_uncertainty


def test_cubic_input_term_and_difference_are_found_apart():
    print("measuring a synthetic run with a cubic input term of HD3 -100 dBc, a difference and a rest")
    for seed in (5, 6):
        difference, uncertainty, loop = measured(*loop_table(cubic=CUBIC_PER_V2, rest_v=-3e-6, seed=seed))
        orders, squares = loop["element_difference_orders_v"], loop["level_square_orders_v"]
        print(f"  seed {seed}: difference {difference * 1e6:+.4f} uV ({orders[0] * 1e6:+.4f} and "
              f"{orders[1] * 1e6:+.4f} uV), square part {loop['level_square_v'] * 1e6:+.5f} uV "
              f"({squares[0] * 1e6:+.5f} and {squares[1] * 1e6:+.5f} uV)")
        for value in orders:
            assert abs(value - DIFFERENCE_V) < noise_bound(DIFFERENCE_SHARES)
        for value in squares:
            assert abs(value - known_square_v()) < noise_bound(SQUARE_SHARES)
    difference, _, loop = measured(*loop_table(cubic=CUBIC_PER_V2, rest_v=-3e-6, noise_v=0.0))
    assert difference == pytest.approx(DIFFERENCE_V, abs=1e-12)
    assert loop["level_square_v"] == pytest.approx(known_square_v(), rel=1e-6)
    assert loop["level_clock_rest_v"] == pytest.approx(-3e-6, rel=1e-6)


def test_memory_of_two_clocks_gives_the_same_difference_in_both_orders():
    print(f"measuring a synthetic run whose steps carry {MEMORY:.0e} of the step two clocks before")
    difference, uncertainty, loop = measured(*loop_table(noise_v=0.0, memory=MEMORY))
    orders = loop["element_difference_orders_v"]
    print(f"  measured {difference * 1e6:+.4f} uV ({orders[0] * 1e6:+.4f} and {orders[1] * 1e6:+.4f} uV in the "
          f"two orders), uncertainty {uncertainty * 1e6:.4f} uV")
    # the fitted clocks' 160 mV steps would leave 16 uV in a group's sum, 4 uV an element
    assert orders[0] == pytest.approx(orders[1], abs=0.01e-6)
    assert difference == pytest.approx(DIFFERENCE_V, abs=0.01e-6)
    assert uncertainty == pytest.approx(numerical(), abs=0.01e-6)
    assert loop["level_square_v"] == pytest.approx(0.0, abs=0.001e-6)


def test_disturbance_of_one_order_is_held_in_the_uncertainty():
    print("measuring synthetic runs whose reference clock of one group steps 8 uV more")
    schedule = loop_filter.loop_schedule()
    first_group = len(schedule) + loop_filter.LEVEL_SEPARATION
    group_length = 6
    orders_count = len(loop_filter.LEVEL_ORDERS[0])
    for group, sign in ((0, 1), (5, -1), (2, 1)):
        kick = (first_group + group * group_length, sign * 8e-6)
        difference, uncertainty, loop = measured(*loop_table(noise_v=0.0, kick=kick))
        orders, squares = loop["element_difference_orders_v"], loop["level_square_orders_v"]
        size = sum(loop_filter.LEVEL_GROUPS[group])
        print(f"  group {group} of {size}: {difference * 1e6:+.4f} uV ({orders[0] * 1e6:+.4f} and "
              f"{orders[1] * 1e6:+.4f} uV), uncertainty {uncertainty * 1e6:.4f} uV; square part "
              f"{squares[0] * 1e6:+.4f} and {squares[1] * 1e6:+.4f} uV")
        # 8 uV in the sum of a group of eight moves its order by -2 uV an element (-8 uV for a group of
        # two) and the mean by half of it
        disturbed = group // orders_count
        moved = orders[disturbed] - DIFFERENCE_V
        assert moved == pytest.approx(sign * 8e-6 * DIFFERENCE_SHARES[size], rel=1e-6)
        assert orders[1 - disturbed] == pytest.approx(DIFFERENCE_V, abs=1e-12)
        assert difference == pytest.approx(DIFFERENCE_V + moved / 2, rel=1e-6)
        assert uncertainty == pytest.approx(np.hypot(numerical(), abs(moved) / 2), rel=1e-6)
        square = squares[disturbed]
        assert square == pytest.approx(sign * 8e-6 * SQUARE_SHARES[size], rel=1e-6)
        assert squares[1 - disturbed] == pytest.approx(0.0, abs=1e-14)
        assert loop["level_square_uncertainty_v"] == pytest.approx(np.hypot(square_numerical(), abs(square) / 2),
                                                                   rel=1e-6)


def block_record(difference_v, uncertainty_v, square_v=0.0, square_uncertainty_v=0.1e-6):
    record = test_model.block_record()
    for name in ("element_plus_v", "element_minus_v"):
        record["loop"].pop(name, None)
    record["loop"] |= {"element_level_v": LEVEL_V, "element_difference_v": difference_v,
                       "element_difference_uncertainty_v": uncertainty_v, "level_square_v": square_v,
                       "level_square_uncertainty_v": square_uncertainty_v}
    return record


@pytest.mark.parametrize("sign", [1, -1])
def test_model_takes_a_difference_only_beyond_its_uncertainties(sign):
    print(f"model levels from a difference of {sign * 2:+d} uV against uncertainties of 0.5 and 1 uV")
    taken = Parameters.from_blocks(block_record(sign * 2e-6, 0.5e-6), 27.0, "tt")
    assert np.allclose(np.subtract(taken.element_plus_v, taken.element_minus_v), sign * 2e-6, rtol=1e-9, atol=0)
    assert np.allclose(np.add(taken.element_plus_v, taken.element_minus_v), 2 * LEVEL_V, rtol=1e-12, atol=0)
    left = Parameters.from_blocks(block_record(sign * 2e-6, 1e-6), 27.0, "tt")
    assert left.element_plus_v == left.element_minus_v
    assert np.allclose(left.element_plus_v, LEVEL_V, rtol=1e-12, atol=0)


@pytest.mark.parametrize("sign", [1, -1])
def test_model_leaves_the_difference_out_where_the_square_part_stands_out(sign, capsys):
    print(f"model levels from a difference of +2 uV (uncertainty 0.5 uV) and square parts of {sign * 0.25:+.2f} "
          f"and {sign * 0.35:+.2f} uV against an uncertainty of 0.1 uV")
    taken = Parameters.from_blocks(block_record(2e-6, 0.5e-6, sign * 0.25e-6, 0.1e-6), 27.0, "tt")
    assert np.allclose(np.subtract(taken.element_plus_v, taken.element_minus_v), 2e-6, rtol=1e-9, atol=0)
    assert "taken by the model" in capsys.readouterr().out
    left = Parameters.from_blocks(block_record(2e-6, 0.5e-6, sign * 0.35e-6, 0.1e-6), 27.0, "tt")
    assert left.element_plus_v == left.element_minus_v
    assert np.allclose(left.element_plus_v, LEVEL_V, rtol=1e-12, atol=0)
    said = capsys.readouterr().out
    assert "square part, a static input nonlinearity, stands beyond 3" in said
    assert "difference is within" not in said
    # a difference within its uncertainties is named as the reason, the square part beside it
    Parameters.from_blocks(block_record(1e-6, 0.5e-6, sign * 0.35e-6, 0.1e-6), 27.0, "tt")
    said = capsys.readouterr().out
    assert "difference is within 3 uncertainties and the square part" in said
    Parameters.from_blocks(block_record(1e-6, 0.5e-6, sign * 0.25e-6, 0.1e-6), 27.0, "tt")
    said = capsys.readouterr().out
    assert "difference is within 3 uncertainties, so" in said and "square part, a static" not in said


@pytest.mark.parametrize("change", [{"element_difference_uncertainty_v": None},
                                    {"element_difference_uncertainty_v": float("nan")},
                                    {"element_difference_uncertainty_v": -1e-7},
                                    {"element_difference_v": float("inf")},
                                    {"element_level_v": 0.0},
                                    {"level_square_v": None},
                                    {"level_square_uncertainty_v": None},
                                    {"level_square_v": float("nan")},
                                    {"level_square_uncertainty_v": float("inf")},
                                    {"level_square_uncertainty_v": -1e-8}])
def test_missing_or_unusable_figures_stop_the_model(change):
    print(f"model levels from a record with {change}")
    record = block_record(2e-6, 0.5e-6)
    for name, value in change.items():
        if value is None:
            del record["loop"][name]
        else:
            record["loop"][name] = value
    with pytest.raises(ModelError, match="missing|no element level"):
        Parameters.from_blocks(record, 27.0, "tt")


def test_short_or_garbled_table_fails():
    print("measuring a short, a garbled and a non-cancelling loop filter table")
    table, schedule = loop_table()
    last = ngspice.phase2_ends(len(schedule) + len(loop_filter.level_schedule()))[-1]
    with pytest.raises(blocks.BlockError, match="ends at"):
        loop_filter.loop_parameters(table[table[:, 0] < last - 5e-9], schedule, equal_elements(), binary_dac2())
    garbled = table.copy()
    garbled[-3, 1] = np.nan
    with pytest.raises(blocks.BlockError, match="not finite"):
        loop_filter.loop_parameters(garbled, schedule, equal_elements(), binary_dac2())
    with pytest.raises(blocks.BlockError, match="did not cancel"):
        loop_filter.loop_parameters(*loop_table(missing=3), equal_elements(), binary_dac2())
    with pytest.raises(blocks.BlockError, match="did not cancel"):
        loop_filter.loop_parameters(*loop_table(offset_v=OFFSET_V + 2e-3), equal_elements(), binary_dac2())
    with pytest.raises(blocks.BlockError, match="needs I1 at"):
        loop_filter.level_measure(np.zeros(len(loop_filter.level_schedule())), np.ones(blocks.ELEMENTS))


def test_level_clocks_follow_the_fitted_ones_in_the_sources():
    print("reading the input and element sources of the loop filter run")
    schedule = loop_filter.loop_schedule()
    sources = loop_filter.loop_sources(schedule)
    clocks = len(schedule) + len(loop_filter.level_schedule())
    stop = float(sources.split("stop_time=")[1])
    assert stop == pytest.approx(blocks.FIRST_RISE_S + clocks * blocks.CLOCK_S, rel=1e-4)
    line = next(line for line in sources.splitlines() if line.startswith("vinp_src"))
    values = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    # the last edge, in the last phase 2, goes back to the zero clocks' input
    assert times[-1] == pytest.approx(blocks.FIRST_RISE_S + (clocks - 1) * blocks.CLOCK_S + 95e-9, rel=1e-4)
    assert levels[-1] == pytest.approx(0.6 + loop_filter.LEVEL_BASE_V / 2, abs=1e-5)
    for given in (0.8, -0.8, 0.4, -0.4, 0.2, -0.2):
        assert min(abs(level - 0.6 - (loop_filter.LEVEL_BASE_V + given) / 2) for level in levels) < 1e-5

    def element_levels(name):
        line = next(line for line in sources.splitlines() if line.startswith(f"{name} "))
        values = line.split("pwl(")[1].rstrip(")").split()[1::2]
        return [values[0]] + values[2::2]

    # four zero clocks, the groups of eight, four, two, two, four and eight, and the last group ends
    # on its -1 clock; elements 0 and 4 are in every group
    plus = ["{0}", "{vdd}", "{0}", "{0}", "{0}", "{0}"]
    for name in ("vp0", "vp4"):
        element = element_levels(name)
        assert len(element) == clocks
        assert element[len(schedule):] == ["{0}"] * 4 + plus * 5 + plus[:-1]
    # element 1 is in the groups of eight only, element 2 in those of eight and four
    minus = ["{0}", "{0}", "{0}", "{0}", "{vdd}", "{0}"]
    assert element_levels("vn1")[len(schedule):] == ["{0}"] * 4 + minus + ["{0}"] * 24 + minus[:-1]
    assert element_levels("vn2")[len(schedule):] == ["{0}"] * 4 + minus * 2 + ["{0}"] * 12 + minus + minus[:-1]


def test_schedule_must_end_on_the_zero_clocks_that_open_the_level_clocks():
    print("fitting a loop filter table whose schedule does not end on two zero clocks")
    table, schedule = loop_table()
    changed = schedule[:-1] + [(loop_filter.LEVEL_BASE_V, [0] * blocks.ELEMENTS, 8)]
    with pytest.raises(blocks.BlockError, match="does not end on the two zero clocks"):
        loop_filter.loop_parameters(table, changed, equal_elements(), binary_dac2())
