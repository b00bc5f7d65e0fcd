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
# noise of a step, small enough that the solve, which takes sqrt(119) / 4 of a step's noise into
# an element's difference, resolves DIFFERENCE_V to a fifth
NOISE_V = 0.04e-6
# a share of the I1 step of the clock two before that each step carries
MEMORY = 1e-4
# cubic input term of HD3 -100 dBc at -3 dBFS of the 0.8 V full scale: x + c3 x^3 turns a sine of
# amplitude A into a third harmonic of c3 A^3 / 4 beside a fundamental of about A, so
# HD3 = c3 A^2 / 4 and c3 = 4 HD3 / A^2, about 1.25e-4 / V^2
AMPLITUDE_V = 0.8 * 10 ** (-3 / 20)
CUBIC_PER_V2 = 4 * 10 ** (-100 / 20) / AMPLITUDE_V ** 2
# fifth-order input term of HD5 -110 dBc at -3 dBFS: x + c5 x^5 gives a fifth harmonic of c5 A^5 / 16
FIFTH_PER_V4 = 16 * 10 ** (-110 / 20) / AMPLITUDE_V ** 4
# Each order solves the partition sums S8, S4 and S2 of its sizes (equal elements, k = 8 / n groups of
# n) for 8 d + k r + k n^2 s: d = (-S8 + 5 S4 / 2 - S2) / 4, s = S8 / 24 - S4 / 16 + S2 / 48 and
# r = S8 / 3 - S4 + 2 S2 / 3, the shares below
DIFFERENCE_SHARES = {8: -1 / 4, 4: 5 / 8, 2: -1 / 4}
SQUARE_SHARES = {8: 1 / 24, 4: -1 / 16, 2: 1 / 48}
REST_SHARES = {8: 1 / 3, 4: -1.0, 2: 2 / 3}
PAIRS = ((0, 7), (1, 6), (2, 5), (3, 4))


def capacitances(weights=None):
    unit = 62.5e-15 * (np.ones(blocks.ELEMENTS) if weights is None else np.asarray(weights))
    return {"p_f": list(unit), "n_f": list(unit)}


def binary_dac2():
    return {"p_f": [2 ** bit * 15.5e-15 for bit in range(4)], "n_f": [2 ** bit * 15.5e-15 for bit in range(4)]}


def loop_table(difference_v=DIFFERENCE_V, gain=GAIN, noise_v=NOISE_V, seed=3, missing=None, offset_v=OFFSET_V,
               rest_v=0.0, memory=0.0, kick=None, cubic=0.0, fifth=0.0, weights=None, levels=True):
    """I1 and I2 at the end of every phase 2 of a loop filter run, written as wrdata writes them.

    Each I1 step is the input less the elements at (LEVEL_V +- difference_v / 2) times their weights,
    plus the edge of the input that steps in its phase 2, what the clock before left when it was a
    level clock, memory times the I1 step of the clock two before, and noise. difference_v is one
    difference for every element or one an element. A pair of level clocks also steps I1 by -rest_v,
    whatever the number of its elements. The element missing, where given, gives nothing at +1 and -1
    in the level clocks. kick, a (clock, volts) pair, adds a step to one clock, and cubic (per V^2) and
    fifth (per V^4) bend every clock's input as the first integrator samples it,
    gain (x + cubic x^3 + fifth x^5). With levels False the run is a silent set's, which runs its zero clocks
    in place of the level clocks."""
    schedule = loop_filter.loop_schedule()
    clocks = schedule + loop_filter.level_schedule(levels)
    inputs = [clock[0] for clock in clocks] + [loop_filter.LEVEL_BASE_V]
    weights = np.ones(blocks.ELEMENTS) if weights is None else np.asarray(weights)
    differences = np.broadcast_to(np.asarray(difference_v, dtype=float), (blocks.ELEMENTS,))
    plus, minus = (LEVEL_V + differences / 2) * weights, (LEVEL_V - differences / 2) * weights
    rng = np.random.default_rng(seed)
    first, second = [0.0], [0.0]
    for clock in range(1, len(clocks)):
        given, codes, dac2 = clocks[clock]
        codes = np.array(codes)
        if clock >= len(schedule) and missing is not None:
            codes[missing] = 0
        step = gain * (given + cubic * given ** 3 + fifth * given ** 5) + offset_v
        step += -plus[codes == 1].sum() + minus[codes == -1].sum()
        edge = inputs[clock + 1] - given
        step += edge * EDGE_V_PER_V[0 if edge > 0 else 1] + rng.normal(0.0, noise_v)
        if clock >= len(schedule) and any(codes):
            step -= rest_v / 2
        before = clocks[clock - 1][1]
        if any(before):
            step += AFTER_V[max(before) or min(before)]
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


def measured(table, schedule, weights=None):
    loop = loop_filter.loop_parameters(table, schedule, capacitances(weights), binary_dac2())
    return loop["element_difference_v"], loop["element_difference_uncertainty_v"], loop


def numerical():
    """Numerical uncertainty of one order's difference. A partition sum of k groups takes 2 k level steps
    and k times each of two reference steps, each step uncertain by LEVEL_NUMERICAL_V / 2, so its
    variance is 2 k (1 + k) of a step's, and the shares give sqrt(119) / 4 of a step's uncertainty."""
    variance = sum(share ** 2 * 2 * (8 // n) * (1 + 8 // n) for n, share in DIFFERENCE_SHARES.items())
    assert variance == pytest.approx(119 / 16)
    return np.sqrt(variance) * loop_filter.LEVEL_NUMERICAL_V / 2


def square_numerical():
    """Numerical uncertainty of one order's square part, sqrt(41) / 24 of a step's."""
    variance = sum(share ** 2 * 2 * (8 // n) * (1 + 8 // n) for n, share in SQUARE_SHARES.items())
    assert variance == pytest.approx(41 / 576)
    return np.sqrt(variance) * loop_filter.LEVEL_NUMERICAL_V / 2


def scatter_share(shares):
    """What a group sum's own error leaves in a part through a partition sum of k = 8 / n groups."""
    return np.sqrt(sum(share ** 2 * (8 // n) for n, share in shares.items()))


def noise_bound(shares, noise_v=NOISE_V):
    """Three times the noise that steps of noise_v leave in a part through the given shares."""
    return 3 * np.sqrt(sum(share ** 2 * 2 * (8 // n) * (1 + 8 // n) for n, share in shares.items())) * noise_v


def part_of(shares, sums):
    """A part through the shares from the sum of a group of each size, every group of a size alike."""
    return sum(share * (8 // size) * sums[size] for size, share in shares.items())


def test_schedule_compares_clocks_of_the_same_edge_and_the_same_clock_before():
    print("checking every level clock against its reference clock in the level schedule")
    schedule = loop_filter.loop_schedule()
    clocks = loop_filter.level_clocks()
    print(f"  {len(schedule)} fitted clocks, {loop_filter.LEVEL_SEPARATION} separation clocks and "
          f"{len(clocks) - loop_filter.LEVEL_SEPARATION} level clocks")
    assert len(clocks) - loop_filter.LEVEL_SEPARATION == 67
    following = [clock[0] for clock in clocks[1:]] + [loop_filter.LEVEL_BASE_V]
    before = [schedule[-1][:3]] + [clock[:3] for clock in clocks[:-1]]
    parts = {clock[3]: index for index, clock in enumerate(clocks) if clock[3]}
    compared = 0
    for part, index in parts.items():
        if part[0] not in ("plus", "minus"):
            continue
        reference = parts[("falling" if part[0] == "plus" else "rising",) + part[1:3]]
        assert following[index] - clocks[index][0] == pytest.approx(following[reference] - clocks[reference][0])
        assert clocks[index][2] == clocks[reference][2]
        for clock in (index, reference):
            assert not any(before[clock][1])
        assert before[index][2] == before[reference][2]
        assert not any(clocks[reference][1])
        compared += 1
    assert compared == 28

    # every element is at +1 and at -1 once in each size of each order, with the input that it gives back
    for element in range(blocks.ELEMENTS):
        given = sorted(clock[0] - loop_filter.LEVEL_BASE_V for clock in clocks if clock[1][element] == 1)
        assert given == pytest.approx([0.2, 0.2, 0.4, 0.4, 0.8, 0.8])
        taken = sorted(clock[0] - loop_filter.LEVEL_BASE_V for clock in clocks if clock[1][element] == -1)
        assert taken == pytest.approx([-0.8, -0.8, -0.4, -0.4, -0.2, -0.2])

    # the pairs mirror each other about the half tile, and the second order runs the first backwards
    first, second = loop_filter.LEVEL_ORDERS
    assert first[2] == PAIRS and sorted(map(sorted, first[1])) == [[0, 1, 6, 7], [2, 3, 4, 5]]
    assert second == tuple(groups[::-1] for groups in first[::-1])


def test_known_difference_recovered():
    print(f"measuring a synthetic run with a +1 less -1 level of {DIFFERENCE_V * 1e6:+.1f} uV")
    difference, uncertainty, loop = measured(*loop_table())
    orders = loop["element_difference_orders_v"]
    print(f"  measured {difference * 1e6:+.3f} uV ({orders[0] * 1e6:+.3f} and {orders[1] * 1e6:+.3f} uV in the "
          f"two orders), uncertainty {uncertainty * 1e6:.3f} uV, residual {loop['level_residual_v'] * 1e6:.3f} uV")
    assert difference == pytest.approx(np.mean(orders), rel=1e-12)
    assert loop["element_difference_spread_v"] == pytest.approx(abs(orders[0] - orders[1]) / 2, rel=1e-9)
    scatter = loop["level_residual_v"] * scatter_share(DIFFERENCE_SHARES)
    assert uncertainty == pytest.approx(np.sqrt(numerical() ** 2 + scatter ** 2
                                                + loop["element_difference_spread_v"] ** 2), rel=1e-9)
    squares = loop["level_square_orders_v"]
    assert loop["level_square_v"] == pytest.approx(np.mean(squares), rel=1e-12)
    assert loop["level_square_spread_v"] == pytest.approx(abs(squares[0] - squares[1]) / 2, rel=1e-9)
    square_scatter = loop["level_residual_v"] * scatter_share(SQUARE_SHARES)
    assert loop["level_square_uncertainty_v"] == pytest.approx(
        np.sqrt(square_numerical() ** 2 + square_scatter ** 2 + loop["level_square_spread_v"] ** 2), rel=1e-9)
    # the noise of the steps through the solve's shares, in each order
    for value in orders:
        assert abs(value - DIFFERENCE_V) < noise_bound(DIFFERENCE_SHARES)
    for value in squares:
        assert abs(value) < noise_bound(SQUARE_SHARES)
    assert 0 < loop["level_residual_v"] < 4 * NOISE_V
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
        assert loop["level_residual_v"] == pytest.approx(0.0, abs=1e-12)


def test_unequal_capacitances_are_taken_through_each_group_own_weights():
    weights = np.array([1.02, 0.99, 1.0, 0.97, 1.03, 1.0, 0.98, 1.01])
    print(f"measuring a synthetic run whose elements weigh {weights} of their mean, the difference with them")
    difference, uncertainty, loop = measured(*loop_table(noise_v=0.0, weights=weights), weights=weights)
    print(f"  measured {difference * 1e6:+.5f} uV, residual {loop['level_residual_v'] * 1e6:.5f} uV")
    assert difference == pytest.approx(DIFFERENCE_V, abs=1e-12)
    assert loop["level_residual_v"] == pytest.approx(0.0, abs=1e-12)


UNEQUAL = {
    "2 and 6 at 1 uV": np.array([0, 0, 1, 0, 0, 0, 1, 0]) * 1e-6,
    "0 and 4 at 4 uV": np.array([4, 0, 0, 0, 4, 0, 0, 0]) * 1e-6,
    "even against odd": np.array([1.26, -1.26] * 4) * 1e-6,
    "linear drift": (1.0 + 0.5 * (np.arange(8) - 3.5)) * 1e-6,
}


@pytest.mark.parametrize("name", list(UNEQUAL))
def test_unequal_elements_read_their_mean(name):
    differences = UNEQUAL[name]
    mean = differences.mean()
    print(f"measuring synthetic runs with element differences {differences * 1e6} uV ({name}), mean "
          f"{mean * 1e6:+.3f} uV")
    difference, uncertainty, loop = measured(*loop_table(differences, noise_v=0.0))
    print(f"  without noise {difference * 1e6:+.4f} uV, uncertainty {uncertainty * 1e6:.3f} uV, square part "
          f"{loop['level_square_v'] * 1e6:+.5f} uV, residual {loop['level_residual_v'] * 1e6:.4f} uV")
    assert difference == pytest.approx(mean, abs=1e-12)
    assert loop["level_square_v"] == pytest.approx(0.0, abs=1e-13)
    assert loop["level_clock_rest_v"] == pytest.approx(0.0, abs=1e-12)

    # each pair's sum is its elements' differences, so the pairs scatter about the mean pair
    pairs = np.array([differences[list(pair)].sum() for pair in PAIRS])
    fours = np.array([pairs[[0, 1]].sum(), pairs[[2, 3]].sum()])
    residuals = np.concatenate([pairs - 2 * mean, fours - 4 * mean])
    expected = np.sqrt(2 * np.sum(residuals ** 2) / 8)
    assert loop["level_residual_v"] == pytest.approx(expected, abs=1e-12)
    if name in ("even against odd", "linear drift"):
        assert loop["level_residual_v"] == pytest.approx(0.0, abs=1e-12)
    else:
        assert loop["level_residual_v"] > 0.4e-6
    assert uncertainty == pytest.approx(np.hypot(numerical(), expected * scatter_share(DIFFERENCE_SHARES)), rel=1e-6)

    # with noise the mean stands within the uncertainty
    for seed in (7, 8):
        noisy, noisy_uncertainty, _ = measured(*loop_table(differences, seed=seed, noise_v=0.1e-6))
        print(f"  seed {seed}: {noisy * 1e6:+.4f} uV, uncertainty {noisy_uncertainty * 1e6:.3f} uV")
        assert abs(noisy - mean) < noisy_uncertainty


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
    difference, uncertainty, loop = measured(*loop_table(difference_v=0.0, noise_v=0.0, cubic=cubic))
    square = known_square_v(cubic=cubic)
    print(f"  difference {difference * 1e6:+.5f} uV, uncertainty {uncertainty * 1e6:.3f} uV; square part "
          f"{loop['level_square_v'] * 1e6:+.5f} uV against {square * 1e6:+.5f} uV, uncertainty "
          f"{loop['level_square_uncertainty_v'] * 1e6:.4f} uV")
    assert difference == pytest.approx(0.0, abs=1e-12)
    assert loop["element_difference_orders_v"] == pytest.approx([0.0, 0.0], abs=1e-12)
    assert loop["level_square_v"] == pytest.approx(square, rel=1e-6)
    assert loop["level_square_orders_v"] == pytest.approx([square, square], rel=1e-6)
    assert loop["level_clock_rest_v"] == pytest.approx(0.0, abs=1e-12)
    assert loop["level_residual_v"] == pytest.approx(0.0, abs=1e-12)
    # the fitted input gain takes up the input edges, 0.01 % off GAIN
    assert loop_filter.input_cubic(loop["level_square_v"], loop["input_gain"]) == pytest.approx(cubic, rel=1e-3)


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


@pytest.mark.parametrize("fifth", [FIFTH_PER_V4, -FIFTH_PER_V4], ids=["hd5_110", "reversed"])
def test_fifth_order_input_term_leaks_into_the_difference(fifth):
    print(f"measuring a synthetic run with a fifth-order input term of {fifth:+.4g} / V^4 (HD5 -110 dBc at -3 dBFS) "
          f"and no element difference")
    difference, uncertainty, loop = measured(*loop_table(difference_v=0.0, noise_v=0.0, fifth=fifth))

    # a group of n takes b + a and b - a (b = LEVEL_BASE_V, a = 0.1 V n), whose fifth powers less two
    # of b give 20 b^3 a^2 + 10 b a^4, which the shares take from every group of each size
    base = loop_filter.LEVEL_BASE_V
    sums = {n: -GAIN * fifth * (20 * base ** 3 * (0.1 * n) ** 2 + 10 * base * (0.1 * n) ** 4) for n in (2, 4, 8)}
    leak, square = part_of(DIFFERENCE_SHARES, sums), part_of(SQUARE_SHARES, sums)
    as_cubic = loop_filter.input_cubic(square, GAIN)
    print(f"  difference {difference * 1e6:+.4f} uV (due {leak * 1e6:+.4f} uV), uncertainty "
          f"{uncertainty * 1e6:.3f} uV; square part {loop['level_square_v'] * 1e6:+.5f} uV (due "
          f"{square * 1e6:+.5f} uV); the difference is {difference / loop['level_square_v']:+.3f} times the square "
          f"part, which read as a cubic is HD3 {20 * np.log10(abs(as_cubic) * AMPLITUDE_V ** 2 / 4):.1f} dBc")
    assert difference == pytest.approx(leak, rel=1e-6)
    assert loop["level_square_v"] == pytest.approx(square, rel=1e-6)
    assert loop["level_clock_rest_v"] == pytest.approx(part_of(REST_SHARES, sums), rel=1e-6)
    assert loop_filter.fifth_order_leak() == pytest.approx(leak / square, rel=1e-9)
    assert loop_filter.fifth_order_leak() == pytest.approx(-5.1246, abs=1e-4)
    # the leak stands well beyond the difference's uncertainty, opposite in sign to the square part
    assert abs(difference) > 3 * uncertainty and np.sign(difference) == -np.sign(square)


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


def level_clock(part):
    """Index in the loop filter run of the level clock of the given part."""
    schedule = loop_filter.loop_schedule()
    return len(schedule) + next(index for index, clock in enumerate(loop_filter.level_clocks()) if clock[3] == part)


@pytest.mark.parametrize("part, sign", [(("rising", 0, 0), 1), (("falling", 1, 0), -1), (("rising", 0, 1), 1)],
                         ids=["eight", "pairs", "fours"])
def test_disturbance_of_one_reference_is_held_in_the_uncertainty(part, sign):
    size = (8, 4, 2)[part[2]] if part[1] == 0 else (2, 4, 8)[part[2]]
    print(f"measuring a synthetic run whose {part[0]} reference clock of the groups of {size} in order {part[1]} "
          f"steps {sign * 8:+d} uV more")
    difference, uncertainty, loop = measured(*loop_table(noise_v=0.0, kick=(level_clock(part), sign * 8e-6)))
    orders, squares = loop["element_difference_orders_v"], loop["level_square_orders_v"]
    print(f"  {difference * 1e6:+.4f} uV ({orders[0] * 1e6:+.4f} and {orders[1] * 1e6:+.4f} uV), uncertainty "
          f"{uncertainty * 1e6:.4f} uV; square part {squares[0] * 1e6:+.4f} and {squares[1] * 1e6:+.4f} uV")

    # the reference enters each of the size's 8 / n groups, so its partition sum moves by 8 / n times the kick
    disturbed = part[1]
    moved = sign * 8e-6 * (8 // size) * DIFFERENCE_SHARES[size]
    assert orders[disturbed] - DIFFERENCE_V == pytest.approx(moved, rel=1e-6)
    assert orders[1 - disturbed] == pytest.approx(DIFFERENCE_V, abs=1e-12)
    assert difference == pytest.approx(DIFFERENCE_V + moved / 2, rel=1e-6)
    assert loop["level_residual_v"] == pytest.approx(0.0, abs=1e-12)
    assert uncertainty == pytest.approx(np.hypot(numerical(), abs(moved) / 2), rel=1e-6)
    square = sign * 8e-6 * (8 // size) * SQUARE_SHARES[size]
    assert squares[disturbed] == pytest.approx(square, rel=1e-6)
    assert squares[1 - disturbed] == pytest.approx(0.0, abs=1e-14)


def test_disturbance_of_one_group_is_the_residual():
    print("measuring a synthetic run whose +1 clock of the pair (2, 5) in the first order steps 3 uV more")
    difference, uncertainty, loop = measured(*loop_table(noise_v=0.0, kick=(level_clock(("plus", 0, 2, 2)), 3e-6)))
    print(f"  {difference * 1e6:+.4f} uV, uncertainty {uncertainty * 1e6:.4f} uV, residual "
          f"{loop['level_residual_v'] * 1e6:.4f} uV")
    # the pair's sum drops by 3 uV, a quarter of which each of the four pairs takes in the solve
    residuals = np.array([0.75, -0.25, -0.25, -0.25]) * 3e-6
    residual = np.sqrt(np.sum(residuals ** 2) / 8)
    assert loop["level_residual_v"] == pytest.approx(residual, rel=1e-6)
    moved = -3e-6 * DIFFERENCE_SHARES[2]
    assert loop["element_difference_orders_v"] == pytest.approx([DIFFERENCE_V + moved, DIFFERENCE_V], rel=1e-6)
    assert uncertainty == pytest.approx(np.sqrt(numerical() ** 2 + (residual * scatter_share(DIFFERENCE_SHARES)) ** 2
                                                + (moved / 2) ** 2), rel=1e-6)

    # one group far off its size fails the run
    with pytest.raises(blocks.BlockError, match="residual of"):
        measured(*loop_table(noise_v=0.0, kick=(level_clock(("plus", 0, 2, 2)), 30e-6)))


def block_record(difference_v, uncertainty_v, square_v=0.0, square_uncertainty_v=0.1e-6):
    record = test_model.block_record()
    for name in ("element_plus_v", "element_minus_v"):
        record["loop"].pop(name, None)
    record["loop"] |= {"element_level_v": LEVEL_V, "element_difference_v": difference_v,
                       "element_difference_uncertainty_v": uncertainty_v, "level_square_v": square_v,
                       "level_square_uncertainty_v": square_uncertainty_v}
    return record


def taken_difference(parameters):
    return float(np.mean(np.subtract(parameters.element_plus_v, parameters.element_minus_v)))


@pytest.mark.parametrize("sign", [1, -1])
def test_model_takes_a_difference_only_beyond_its_uncertainties(sign):
    print(f"model levels from a difference of {sign * 2:+d} uV against uncertainties of 0.5 and 1 uV")
    taken = Parameters.from_blocks(block_record(sign * 2e-6, 0.5e-6), 27.0, "tt")
    assert np.allclose(np.subtract(taken.element_plus_v, taken.element_minus_v), sign * 2e-6, rtol=1e-9, atol=0)
    assert np.allclose(np.add(taken.element_plus_v, taken.element_minus_v), 2 * LEVEL_V, rtol=1e-12, atol=0)
    assert taken.first.input_cubic_per_v2 == 0.0
    left = Parameters.from_blocks(block_record(sign * 2e-6, 1e-6), 27.0, "tt")
    assert left.element_plus_v == left.element_minus_v
    assert np.allclose(left.element_plus_v, LEVEL_V, rtol=1e-12, atol=0)
    assert left.first.input_cubic_per_v2 == 0.0


@pytest.mark.parametrize("sign", [1, -1])
def test_model_takes_a_square_part_beyond_its_uncertainties_as_a_cubic(sign, capsys):
    print(f"model levels from a difference of +0.2 uV (uncertainty 0.5 uV) and square parts of {sign * 0.25:+.2f} "
          f"and {sign * 0.35:+.2f} uV against an uncertainty of 0.1 uV")
    left = Parameters.from_blocks(block_record(0.2e-6, 0.5e-6, sign * 0.25e-6, 0.1e-6), 27.0, "tt")
    assert left.first.input_cubic_per_v2 == 0.0 and left.element_plus_v == left.element_minus_v
    assert "square part is within 3 uncertainties and left out" in capsys.readouterr().out
    taken = Parameters.from_blocks(block_record(0.2e-6, 0.5e-6, sign * 0.35e-6, 0.1e-6), 27.0, "tt")
    # the sum of a group of n takes -6 x 0.05 V x (0.1 V n)^2 x c3 x input gain
    cubic = -sign * 0.35e-6 / (6 * 0.05 * 0.1 ** 2 * 0.2)
    print(f"  cubic input term {taken.first.input_cubic_per_v2:+.5g} / V^2 against {cubic:+.5g} / V^2")
    assert taken.first.input_cubic_per_v2 == pytest.approx(cubic, rel=1e-12)
    # the fifth-order reading, 0.2 uV less -5.12 times the square part, is within 3 of its uncertainties too
    assert taken.element_plus_v == taken.element_minus_v
    said = capsys.readouterr().out
    assert "taken as a cubic input term" in said and "difference is within 3 uncertainties" in said


def test_model_takes_the_difference_at_its_larger_reading_beside_the_cubic(capsys):
    leak = loop_filter.fifth_order_leak()
    print(f"model levels where both parts stand out; a fifth-order term leaves {leak:+.3f} times its square part in "
          f"the difference")
    # opposite signs, as at ss_cold: the cubic reading is the larger, and the fifth-order one still stands out
    taken = Parameters.from_blocks(block_record(-6e-6, 1e-6, 0.4e-6, 0.1e-6), 27.0, "ss_cold")
    print(f"  -6 uV beside +0.4 uV: difference {taken_difference(taken) * 1e6:+.4f} uV, cubic "
          f"{taken.first.input_cubic_per_v2:+.4g} / V^2")
    assert taken_difference(taken) == pytest.approx(-6e-6, rel=1e-9)
    assert taken.first.input_cubic_per_v2 == pytest.approx(-0.4e-6 / (6 * 0.05 * 0.01 * 0.2), rel=1e-12)
    assert "taken at its cubic reading" in capsys.readouterr().out

    # the same signs: the fifth-order reading is the larger and is taken
    taken = Parameters.from_blocks(block_record(2e-6, 1e-6, 0.4e-6, 0.1e-6), 27.0, "tt")
    print(f"  +2 uV beside +0.4 uV: difference {taken_difference(taken) * 1e6:+.4f} uV")
    assert taken_difference(taken) == pytest.approx(2e-6 - leak * 0.4e-6, rel=1e-9)
    assert "taken at its fifth-order reading" in capsys.readouterr().out

    # a square part alone can carry a fifth-order difference beyond its uncertainties
    taken = Parameters.from_blocks(block_record(0.0, 0.5e-6, -1e-6, 0.05e-6), 27.0, "tt")
    assert taken_difference(taken) == pytest.approx(leak * 1e-6, rel=1e-9)
    # and a difference whose readings both stay within their uncertainties is left out
    taken = Parameters.from_blocks(block_record(-3e-6, 1.2e-6, 0.4e-6, 0.1e-6), 27.0, "tt")
    assert taken.element_plus_v == taken.element_minus_v and taken.first.input_cubic_per_v2 != 0.0


def test_model_takes_the_cubic_of_a_synthetic_run_at_its_sign_and_size():
    print(f"model from a synthetic loop filter run with a cubic input term of {-10 * CUBIC_PER_V2:+.4g} / V^2 "
          f"(HD3 -80 dBc at -3 dBFS)")
    table, schedule = loop_table(noise_v=0.0, cubic=-10 * CUBIC_PER_V2, difference_v=-6e-6)
    _, _, loop = measured(table, schedule)
    record = test_model.block_record()
    record["loop"] |= {name: loop[name] for name in ("input_gain", "element_level_v", "element_difference_v",
                                                      "element_difference_uncertainty_v", "level_square_v",
                                                      "level_square_uncertainty_v")}
    taken = Parameters.from_blocks(record, 27.0, "tt")
    print(f"  input gain {loop['input_gain']:.6f}, cubic {taken.first.input_cubic_per_v2:+.5g} / V^2, difference "
          f"{taken_difference(taken) * 1e6:+.4f} uV")
    assert taken.first.input_cubic_per_v2 == pytest.approx(-10 * CUBIC_PER_V2, rel=1e-3)
    assert taken_difference(taken) == pytest.approx(-6e-6, rel=1e-4)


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
        loop_filter.loop_parameters(table[table[:, 0] < last - 5e-9], schedule, capacitances(), binary_dac2())
    garbled = table.copy()
    garbled[-3, 1] = np.nan
    with pytest.raises(blocks.BlockError, match="not finite"):
        loop_filter.loop_parameters(garbled, schedule, capacitances(), binary_dac2())
    with pytest.raises(blocks.BlockError, match="did not cancel"):
        loop_filter.loop_parameters(*loop_table(missing=3), capacitances(), binary_dac2())
    with pytest.raises(blocks.BlockError, match="did not cancel"):
        loop_filter.loop_parameters(*loop_table(offset_v=OFFSET_V + 2e-3), capacitances(), binary_dac2())
    count = len(loop_filter.level_schedule()) + 1
    with pytest.raises(blocks.BlockError, match="needs I1 at"):
        loop_filter.level_measure(np.zeros(count - 1), np.ones(blocks.ELEMENTS))
    first = np.zeros(count)
    first[5] = np.nan
    with pytest.raises(blocks.BlockError, match="needs I1 at"):
        loop_filter.level_measure(first, np.ones(blocks.ELEMENTS))
    for weights in (np.ones(blocks.ELEMENTS - 1), np.array([1.0] * 7 + [np.nan]), np.array([1.0] * 7 + [0.0])):
        with pytest.raises(blocks.BlockError, match="positive weight"):
            loop_filter.level_measure(np.zeros(count), weights)


def test_level_clocks_follow_the_fitted_ones_in_the_sources():
    print("reading the input and element sources of the loop filter run")
    schedule = loop_filter.loop_schedule()
    sources = loop_filter.loop_sources(schedule)
    levels = loop_filter.level_schedule()
    clocks = len(schedule) + len(levels)
    stop = float(sources.split("stop_time=")[1])
    assert stop == pytest.approx(blocks.FIRST_RISE_S + clocks * blocks.CLOCK_S, rel=1e-4)
    line = next(line for line in sources.splitlines() if line.startswith("vinp_src"))
    values = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
    times, inputs = values[0::2], values[1::2]
    # the last edge, in the last phase 2, goes back to the zero clocks' input
    assert times[-1] == pytest.approx(blocks.FIRST_RISE_S + (clocks - 1) * blocks.CLOCK_S + 95e-9, rel=1e-4)
    assert inputs[-1] == pytest.approx(0.6 + loop_filter.LEVEL_BASE_V / 2, abs=1e-5)
    for given in (0.8, -0.8, 0.4, -0.4, 0.2, -0.2):
        assert min(abs(level - 0.6 - (loop_filter.LEVEL_BASE_V + given) / 2) for level in inputs) < 1e-5

    def element_levels(name):
        line = next(line for line in sources.splitlines() if line.startswith(f"{name} "))
        values = line.split("pwl(")[1].rstrip(")").split()[1::2]
        return [values[0]] + values[2::2]

    # every element source follows its codes in the level clocks
    for element in range(blocks.ELEMENTS):
        for kind, code in (("p", 1), ("n", -1), ("z", 0)):
            source = element_levels(f"v{kind}{element}")
            assert len(source) == clocks
            assert source[len(schedule):] == ["{vdd}" if codes[element] == code else "{0}" for _, codes, _ in levels]
    # element 0 is at +1 in its groups of eight, four and two, and then two, four and eight
    plus = [index for index, (_, codes, _) in enumerate(levels) if codes[0] == 1]
    assert plus == [5, 11, 21, 51, 61, 67]


def test_schedule_must_end_on_the_zero_clocks_that_open_the_level_clocks():
    print("fitting a loop filter table whose schedule does not end on two zero clocks")
    table, schedule = loop_table()
    changed = schedule[:-1] + [(loop_filter.LEVEL_BASE_V, [0] * blocks.ELEMENTS, 8)]
    with pytest.raises(blocks.BlockError, match="does not end on the two zero clocks"):
        loop_filter.loop_parameters(table, changed, capacitances(), binary_dac2())


def test_ideal_loop_and_the_other_parts_have_no_cubic_input_term():
    from benches import modulator as bench
    from model import ideal

    parameters = Parameters.from_blocks(block_record(0.0, 0.5e-6, 0.5e-6, 0.1e-6), 27.0, "tt")
    cubic = parameters.first.input_cubic_per_v2
    print(f"error parts of a model with a cubic input term of {cubic:+.4g} / V^2")
    assert cubic < 0
    assert ideal.ideal(parameters).first.input_cubic_per_v2 == 0.0
    for name, (_, model, _) in bench.error_parts(parameters).items():
        assert model.first.input_cubic_per_v2 == (cubic if name == "input_cubic" else 0.0), name
    assert bench.error_parts(parameters)["ota_gain_settling"][1].first.gain(0.0) == parameters.first.gain(0.0)


def test_error_table_shows_the_cubic_input_term(monkeypatch):
    from benches import modulator as bench
    from model import ideal, spectrum

    monkeypatch.setattr(bench, "LENGTH", 16384)
    monkeypatch.setattr(bench, "TABLE_PHASES", 2)
    cubic = 4e-3
    parameters = test_model.ideal_parameters()
    parameters.first, parameters.second = ideal.perfect(parameters.first), ideal.perfect(parameters.second)
    parameters.first.input_cubic_per_v2 = cubic
    bin_number = spectrum.coherent_bin(bench.SUPPRESSION_TONE_HZ, bench.LENGTH)
    table, _, _, _ = bench.error_table(parameters, bin_number, None)

    # x + c3 x^3 puts a third harmonic of c3 A^3 / 4 in band, A / sqrt(2) rms
    due = cubic * bench.AMPLITUDE_V ** 3 / 4 / np.sqrt(2)
    part = np.sqrt(table["input_cubic"][0])
    print(f"cubic input term of {cubic:g} / V^2: error table part {part * 1e6:.2f} uV against {due * 1e6:.2f} uV")
    assert part == pytest.approx(due, rel=0.03)
    for name in ("ktc", "ota_white", "ota_offset_flicker", "level_difference", "ota_gain_settling", "chop_step"):
        assert np.sqrt(table[name][0]) < 0.02 * due, name



def silent(difference_v, noise_v, seed=3):
    table, schedule = loop_table(difference_v=difference_v, noise_v=noise_v, seed=seed, levels=False)
    return loop_filter.loop_parameters(table, schedule, capacitances(), binary_dac2(), levels=False)


def test_silent_set_takes_the_fits_difference():
    """A silent set runs zero clocks in place of the level clocks: its difference is the fit's own, doubled, removed and reversed with
    the planted one, and its record holds no square part."""
    print("silent set, fitted clocks and 24 zero clocks")
    for planted in (40e-6, 80e-6, 0.0, -40e-6):
        loop = silent(planted, NOISE_V)
        print(f"  planted {planted * 1e6:+.1f} uV an element: measured {loop['element_difference_v'] * 1e6:+.3f} uV, "
              f"standard error {loop['element_difference_uncertainty_v'] * 1e6:.3f} uV")
        # the fitted clocks' edges and after-steps, which the fit does not model, leave a few uV
        assert loop["element_difference_v"] == pytest.approx(planted, abs=4e-6)
        assert not loop["level_clocks"] and "level_square_v" not in loop
    assert loop_filter.run_clocks(loop_filter.loop_schedule(), False) == len(loop_filter.loop_schedule()) + 24


def test_silent_standard_error_follows_the_scatter():
    """Over fixed seeds the fit's standard error matches the scatter of its difference, to catch a factor of 2."""
    noise_v = 20e-6
    readings = [silent(0.0, noise_v, seed) for seed in range(60)]
    differences = np.array([loop["element_difference_v"] for loop in readings])
    errors = np.array([loop["element_difference_uncertainty_v"] for loop in readings])
    print(f"  scatter {differences.std() * 1e6:.2f} uV, mean standard error {errors.mean() * 1e6:.2f} uV")
    assert errors.mean() == pytest.approx(differences.std(), rel=0.3)


def test_silent_model_draws_no_square_part():
    """Silent parameters from a record without the square part take the fit's difference and no cubic term;
    noisy parameters refuse it."""
    record = test_model.block_record()
    record["loop"].pop("level_square_v")
    record["loop"].pop("level_square_uncertainty_v")
    record["loop"].update(element_difference_v=0.5e-3, element_difference_uncertainty_v=0.01e-3, level_clocks=False)
    model = Parameters.from_blocks(record, 27.0, "silent", noise=False)
    assert model.first.input_cubic_per_v2 == 0.0
    assert np.array(model.element_plus_v) - np.array(model.element_minus_v) == pytest.approx(0.5e-3)
    with pytest.raises(ModelError, match="level_square_v"):
        Parameters.from_blocks(record, 27.0, "full", noise=True)
