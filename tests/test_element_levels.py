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
NOISE_V = 0.2e-6
# a share of the I1 step of the clock two before that each step carries
MEMORY = 1e-4


def equal_elements():
    return {"p_f": [62.5e-15] * blocks.ELEMENTS, "n_f": [62.5e-15] * blocks.ELEMENTS}


def binary_dac2():
    return {"p_f": [2 ** bit * 15.5e-15 for bit in range(4)], "n_f": [2 ** bit * 15.5e-15 for bit in range(4)]}


def loop_table(difference_v=DIFFERENCE_V, gain=GAIN, noise_v=NOISE_V, seed=3, missing=None, offset_v=OFFSET_V,
               rest_v=0.0, memory=0.0, levels=None, kick=None):
    """I1 and I2 at the end of every phase 2 of a loop filter run, written as wrdata writes them.

    Each I1 step is the input less the elements at LEVEL_V +- difference_v / 2, plus the edge of the
    input that steps in its phase 2, what the clock before left when it was a level clock, memory
    times the I1 step of the clock two before, and noise. A pair of level clocks also steps I1 by
    -rest_v, whatever the number of its elements. The element missing, where given, gives nothing
    at +1 and -1 in the level clocks. levels replaces the level clocks of the run, and kick, a
    (clock, volts) pair, adds a step to one clock."""
    schedule = loop_filter.loop_schedule()
    clocks = schedule + (loop_filter.level_schedule() if levels is None else levels)
    inputs = [clock[0] for clock in clocks] + [loop_filter.LEVEL_BASE_V]
    plus, minus = LEVEL_V + difference_v / 2, LEVEL_V - difference_v / 2
    rng = np.random.default_rng(seed)
    first, second = [0.0], [0.0]
    for clock in range(1, len(clocks)):
        given, codes, dac2 = clocks[clock]
        counted = [code for element, code in enumerate(codes) if element != missing or clock < len(schedule)]
        step = gain * given + offset_v - plus * counted.count(1) + minus * counted.count(-1)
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
    """Numerical uncertainty of one order's difference: two groups of 8 and 4 elements, each sum
    uncertain by LEVEL_NUMERICAL_V, give sqrt(2) / 4 of it."""
    return np.sqrt(2) * loop_filter.LEVEL_NUMERICAL_V / 4


def test_known_difference_recovered():
    print(f"measuring a synthetic run with a +1 less -1 level of {DIFFERENCE_V * 1e6:+.1f} uV")
    difference, uncertainty, loop = measured(*loop_table())
    orders = loop["element_difference_orders_v"]
    print(f"  measured {difference * 1e6:+.3f} uV ({orders[0] * 1e6:+.3f} and {orders[1] * 1e6:+.3f} uV in the "
          f"two orders), uncertainty {uncertainty * 1e6:.3f} uV")
    assert difference == pytest.approx(np.mean(orders), rel=1e-12)
    assert loop["element_difference_spread_v"] == pytest.approx(abs(orders[0] - orders[1]) / 2, rel=1e-9)
    assert uncertainty == pytest.approx(np.hypot(numerical(), loop["element_difference_spread_v"]), rel=1e-9)
    # the noise of four steps in each of two groups, over the four elements between them, in each order
    for value in orders:
        assert abs(value - DIFFERENCE_V) < 3 * np.sqrt(2) * 2 * NOISE_V / 4
    assert loop["element_level_v"] == pytest.approx(LEVEL_V, rel=1e-3)


def test_exact_run_recovers_the_difference_exactly():
    print("measuring a synthetic run without noise at two input gains")
    for gain in (GAIN, GAIN * 1.004):
        difference, uncertainty, _ = measured(*loop_table(gain=gain, noise_v=0.0))
        print(f"  input gain {gain:.3f}: {difference * 1e6:+.5f} uV, uncertainty {uncertainty * 1e6:.5f} uV")
        assert difference == pytest.approx(DIFFERENCE_V, abs=1e-12)
        assert uncertainty == pytest.approx(numerical(), rel=1e-6)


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
    assert abs(difference - factor * DIFFERENCE_V) < 3 * np.sqrt(2) * 2 * NOISE_V / 4
    assert abs(difference - DIFFERENCE_V) > 1e-6


def test_step_that_does_not_scale_with_the_elements_is_not_a_difference():
    print("measuring synthetic runs whose level clocks step I1 by 4 uV a pair whatever their elements")
    difference, _, loop = measured(*loop_table(difference_v=0.0, noise_v=0.0, rest_v=4e-6))
    print(f"  measured {difference * 1e6:+.4f} uV an element, rest {loop['level_clock_rest_v'] * 1e6:+.4f} uV")
    assert difference == pytest.approx(0.0, abs=1e-12)
    assert loop["level_clock_rest_v"] == pytest.approx(4e-6, rel=1e-9)
    # with the rest and a difference, each is found apart; the group of eight alone would read
    # the rest as half a microvolt an element
    difference, _, loop = measured(*loop_table(noise_v=0.0, rest_v=-4e-6))
    assert difference == pytest.approx(DIFFERENCE_V, abs=1e-12)
    assert loop["level_clock_rest_v"] == pytest.approx(-4e-6, rel=1e-9)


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


def test_disturbance_of_one_order_is_held_in_the_uncertainty():
    print("measuring synthetic runs whose reference clock of one group steps 8 uV more")
    schedule = loop_filter.loop_schedule()
    first_group = len(schedule) + loop_filter.LEVEL_SEPARATION
    group_length = 6
    for group, sign in ((0, 1), (3, -1)):
        kick = (first_group + group * group_length, sign * 8e-6)
        difference, uncertainty, loop = measured(*loop_table(noise_v=0.0, kick=kick))
        orders = loop["element_difference_orders_v"]
        print(f"  group {group}: {difference * 1e6:+.4f} uV ({orders[0] * 1e6:+.4f} and {orders[1] * 1e6:+.4f} uV), "
              f"uncertainty {uncertainty * 1e6:.4f} uV")
        # 8 uV in the sum of a group of eight moves its order by 2 uV an element and the mean by 1 uV
        moved = orders[group // 2] - DIFFERENCE_V
        assert moved == pytest.approx(sign * 2e-6, rel=1e-6)
        assert orders[1 - group // 2] == pytest.approx(DIFFERENCE_V, abs=1e-12)
        assert difference == pytest.approx(DIFFERENCE_V + moved / 2, rel=1e-6)
        assert uncertainty == pytest.approx(np.hypot(numerical(), 1e-6), rel=1e-6)


def block_record(difference_v, uncertainty_v):
    record = test_model.block_record()
    for name in ("element_plus_v", "element_minus_v"):
        record["loop"].pop(name, None)
    record["loop"] |= {"element_level_v": LEVEL_V, "element_difference_v": difference_v,
                       "element_difference_uncertainty_v": uncertainty_v}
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


@pytest.mark.parametrize("change", [{"element_difference_uncertainty_v": None},
                                    {"element_difference_uncertainty_v": float("nan")},
                                    {"element_difference_uncertainty_v": -1e-7},
                                    {"element_difference_v": float("inf")},
                                    {"element_level_v": 0.0}])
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
    for given in (0.8, -0.8, 0.4, -0.4):
        assert min(abs(level - 0.6 - (loop_filter.LEVEL_BASE_V + given) / 2) for level in levels) < 1e-5
    line = next(line for line in sources.splitlines() if line.startswith("vp0 "))
    values = line.split("pwl(")[1].rstrip(")").split()[1::2]
    element = [values[0]] + values[2::2]
    assert len(element) == clocks
    # four zero clocks, the groups of eight, four, four and eight, and the last group ends on its -1 clock
    group = ["{0}", "{vdd}", "{0}", "{0}", "{0}", "{0}"]
    assert element[len(schedule):] == ["{0}"] * 4 + group * 3 + group[:-1]
    # element 1 is in the groups of eight only
    line = next(line for line in sources.splitlines() if line.startswith("vn1 "))
    values = line.split("pwl(")[1].rstrip(")").split()[1::2]
    element = [values[0]] + values[2::2]
    group = ["{0}", "{0}", "{0}", "{0}", "{vdd}", "{0}"]
    assert element[len(schedule):] == ["{0}"] * 4 + group + ["{0}"] * 12 + group[:-1]


def test_schedule_must_end_on_the_zero_clocks_that_open_the_level_clocks():
    print("fitting a loop filter table whose schedule does not end on two zero clocks")
    table, schedule = loop_table()
    changed = schedule[:-1] + [(loop_filter.LEVEL_BASE_V, [0] * blocks.ELEMENTS, 8)]
    with pytest.raises(blocks.BlockError, match="does not end on the two zero clocks"):
        loop_filter.loop_parameters(table, changed, equal_elements(), binary_dac2())
