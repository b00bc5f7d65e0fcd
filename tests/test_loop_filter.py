"""Known-answer tests of the loop filter fit and of OTA1's offset in the loop filter run."""

import numpy as np
import pytest

from model.blocks import loop_filter, ngspice



GAINS = {"input_gain": 0.2, "offset1_v": -0.01, "fit1_plus_v": 0.02, "fit1_minus_v": 0.02005,
         "interstage_gain": 1.25, "offset2_v": 0.37, "dac2_weights_v": [0.05, 0.1, 0.2, 0.4]}
TAU_S = (1.5e-9, 3e-9)
# DAC2 bits of 15.5, 31, 62 and 124 fF a side, the LSB 0.3 % above binary of the array's mean unit
DAC2_UNIT_F = 15.5e-15
DAC2_BITS_F = [1.003 * DAC2_UNIT_F, 2 * DAC2_UNIT_F, 4 * DAC2_UNIT_F, 8 * DAC2_UNIT_F]


def binary_dac2():
    return {"p_f": [2 ** bit * DAC2_UNIT_F for bit in range(4)], "n_f": [2 ** bit * DAC2_UNIT_F for bit in range(4)]}


def clock_levels(schedule, first_step_error=None, second_step_error=None, dac2_weights_v=GAINS["dac2_weights_v"],
                 interstage_gain=GAINS["interstage_gain"], offset2_v=GAINS["offset2_v"]):
    """I1 and I2 at the end of every phase 2 from the difference equations, one step disturbed if asked.

    The element level clocks of the run follow the fitted clocks of schedule."""
    clocks = schedule + loop_filter.level_schedule()
    first, second = [0.0], [0.0]
    for clock in range(1, len(clocks)):
        inputs, codes, dac2 = clocks[clock]
        plus = sum(1 for code in codes if code == 1)
        minus = sum(1 for code in codes if code == -1)
        step1 = (GAINS["input_gain"] * inputs + GAINS["offset1_v"] - GAINS["fit1_plus_v"] * plus
                 + GAINS["fit1_minus_v"] * minus)
        bits = [dac2 >> bit & 1 for bit in range(4)]
        step2 = interstage_gain * first[-1] + offset2_v - sum(weight * bit for weight, bit in zip(dac2_weights_v, bits))
        if first_step_error and clock == first_step_error[0]:
            step1 += first_step_error[1]
        if second_step_error and clock == second_step_error[0]:
            step2 += second_step_error[1]
        first.append(first[-1] + step1)
        second.append(second[-1] + step2)
    return first, second


def integrator_table(schedule, **changes):
    """Table as wrdata writes it: each level settles exponentially from the start of its phase 2."""
    levels = clock_levels(schedule, **changes)
    count = len(levels[0])
    time = np.arange(0.0, ngspice.FIRST_RISE_S + count * ngspice.CLOCK_S, 0.1e-9)
    columns = []
    for values, tau in zip(levels, TAU_S):
        trace = np.full_like(time, values[0])
        for clock in range(1, count):
            start = ngspice.FIRST_RISE_S + clock * ngspice.CLOCK_S + 62.5e-9
            later = time >= start
            trace[later] = values[clock] + (values[clock - 1] - values[clock]) * np.exp(-(time[later] - start) / tau)
        columns += [time, trace]
    return np.column_stack(columns)


def equal_elements():
    return {"p_f": [62.5e-15] * ngspice.ELEMENTS, "n_f": [62.5e-15] * ngspice.ELEMENTS}


def test_fit_recovers_known_integrators():
    print("fitting a synthetic loop filter table of known gains")
    schedule = loop_filter.loop_schedule()
    loop = loop_filter.loop_parameters(integrator_table(schedule), schedule, equal_elements(), binary_dac2())
    for name, value in GAINS.items():
        assert np.allclose(loop[name], value, rtol=1e-6, atol=1e-9), name
    assert loop["dac2_scale_v"] == pytest.approx(0.75, rel=1e-6)
    assert loop["fit1_residual_v"] < 1e-9 and loop["fit2_residual_v"] < 1e-9
    assert loop["element_level_v"] == pytest.approx(0.020025, rel=1e-6)
    assert loop["element_difference_v"] == pytest.approx(-50e-6, rel=1e-4)
    assert loop["tau1_s"] == pytest.approx(TAU_S[0], rel=0.02)
    # the second integrator settles into the flash in the flash trip run
    assert "tau2_s" not in loop and "slew2_v_per_s" not in loop


def measured_dac2(bits_f=DAC2_BITS_F):
    return {"p_f": list(bits_f), "n_f": list(bits_f)}


@pytest.mark.parametrize("scale_v, gain, offset_v", [(0.75, 1.25, 0.37), (0.7, 1.3, -0.02)])
def test_fit_takes_dac2_proportions_and_finds_their_scale(scale_v, gain, offset_v):
    print(f"fitting DAC2 bits of measured proportions at a scale of {scale_v} V, interstage gain {gain}")
    schedule = loop_filter.loop_schedule()
    proportions = np.array(DAC2_BITS_F) / sum(DAC2_BITS_F)
    table = integrator_table(schedule, dac2_weights_v=list(scale_v * proportions), interstage_gain=gain,
                             offset2_v=offset_v)
    loop = loop_filter.loop_parameters(table, schedule, equal_elements(), measured_dac2())
    print(f"  scale {loop['dac2_scale_v']:.6f} V, weights {np.round(loop['dac2_weights_v'], 6)}")
    assert loop["dac2_scale_v"] == pytest.approx(scale_v, rel=1e-6)
    assert np.allclose(np.array(loop["dac2_weights_v"]) / loop["dac2_scale_v"], proportions, rtol=1e-12, atol=0)
    assert loop["interstage_gain"] == pytest.approx(gain, rel=1e-6)
    assert loop["offset2_v"] == pytest.approx(offset_v, abs=1e-8)
    assert loop["fit2_residual_v"] < 1e-9


def test_fit_keeps_the_given_proportions_against_the_steps():
    print("fitting binary DAC2 steps with the LSB measured 0.3 % above binary")
    schedule = loop_filter.loop_schedule()
    loop = loop_filter.loop_parameters(integrator_table(schedule), schedule, equal_elements(), measured_dac2())
    proportions = np.array(DAC2_BITS_F) / sum(DAC2_BITS_F)
    weights = np.array(loop["dac2_weights_v"])
    print(f"  LSB {weights[0] / (weights.sum() / 15) - 1:+.4%} off binary of the fitted total, "
          f"fit2 residual {loop['fit2_residual_v'] * 1e6:.1f} uV")
    assert np.allclose(weights / weights.sum(), proportions, rtol=1e-12, atol=0)
    assert weights[0] / (weights.sum() / 15) - 1 == pytest.approx(1.003 * 15 / 15.003 - 1, rel=1e-6)
    # the LSB's 0.3 % of 50 mV stays in the fit's residual
    assert 10e-6 < loop["fit2_residual_v"] < loop_filter.FIT2_BOUND_V


@pytest.mark.parametrize("dac2", [{"p_f": DAC2_BITS_F[:3], "n_f": DAC2_BITS_F[:3]},
                                  {"p_f": [0.0] + DAC2_BITS_F[1:], "n_f": DAC2_BITS_F}])
def test_fit_without_dac2_capacitances_fails(dac2):
    schedule = loop_filter.loop_schedule()
    with pytest.raises(ngspice.BlockError, match="each of DAC2's four bits"):
        loop_filter.loop_parameters(integrator_table(schedule), schedule, equal_elements(), dac2)


@pytest.mark.parametrize("fit, error", [("fit1", {"first_step_error": (9, 10 * loop_filter.FIT1_BOUND_V)}),
                                        ("fit2", {"second_step_error": (15, -10 * loop_filter.FIT2_BOUND_V)})])
def test_disturbed_step_fails_its_bound(fit, error):
    print(f"disturbing one clock's step of {fit}")
    schedule = loop_filter.loop_schedule()
    with pytest.raises(ngspice.BlockError, match=f"{fit} leaves a residual of .* above its bound"):
        loop_filter.loop_parameters(integrator_table(schedule, **error), schedule, equal_elements(),
                                     binary_dac2())


def test_small_disturbance_stays_inside_the_bound():
    print("disturbing one clock's step of fit1 by a tenth of its bound")
    schedule = loop_filter.loop_schedule()
    table = integrator_table(schedule, first_step_error=(9, 0.1 * loop_filter.FIT1_BOUND_V))
    loop = loop_filter.loop_parameters(table, schedule, equal_elements(), binary_dac2())
    assert 0 < loop["fit1_residual_v"] < loop_filter.FIT1_BOUND_V


def test_short_or_garbled_table_fails(tmp_path):
    print("reading a missing, a garbled and a short loop filter table")
    with pytest.raises(ngspice.BlockError, match="missing"):
        ngspice.read_columns(tmp_path / "integrators.txt", 4)
    (tmp_path / "integrators.txt").write_text("0 0.1 0 0.2\n1e-9 garbled 1e-9 0.3\n")
    with pytest.raises(ngspice.BlockError, match="not a numeric table"):
        ngspice.read_columns(tmp_path / "integrators.txt", 4)
    schedule = loop_filter.loop_schedule()
    table = integrator_table(schedule)
    with pytest.raises(ngspice.BlockError, match="ends at"):
        loop_filter.loop_parameters(table[: len(table) // 2], schedule, equal_elements(), binary_dac2())
    table[100, 3] = np.nan
    with pytest.raises(ngspice.BlockError, match="not finite"):
        loop_filter.loop_parameters(table, schedule, equal_elements(), binary_dac2())


def loop_offset_tables(offset_v=1.2e-3, gain=2000.0, spread_v=0.0, count=60, swing_v=0.1):
    """OTA1 input and integrator tables of a loop filter run: I1 swings, the input holds offset plus I1 over gain."""
    time = np.linspace(0.0, ngspice.FIRST_RISE_S + count * ngspice.CLOCK_S, 40 * count)
    first = swing_v * np.sin(2 * np.pi * time / (7 * ngspice.CLOCK_S))
    wobble = spread_v * np.sign(np.sin(2 * np.pi * time / (2 * ngspice.CLOCK_S)))
    inputs = np.column_stack([time, offset_v + first / gain + wobble])
    table = np.column_stack([time, first, time, first])
    return inputs, table


def test_loop_offset_reads_the_held_input_where_i1_is_near_zero():
    for offset in (1.2e-3, -0.35e-3):
        found = loop_filter.loop_offset(*loop_offset_tables(offset), 60)
        print(f"offset {offset * 1e3:+.3f} mV read as {found['loop_offset_v'] * 1e3:+.4f} mV, "
              f"spread {found['loop_offset_spread_v'] * 1e6:.2f} uV")
        # I1 within 20 mV over a gain of 2000 leaves at most 10 uV
        assert found["loop_offset_v"] == pytest.approx(offset, abs=10e-6)
    doubled = loop_filter.loop_offset(*loop_offset_tables(2.4e-3), 60)
    assert doubled["loop_offset_v"] == pytest.approx(2.4e-3, abs=10e-6)


def test_loop_offset_fails_on_a_spread_few_clocks_or_a_short_run():
    with pytest.raises(ngspice.BlockError, match="spreads"):
        loop_filter.loop_offset(*loop_offset_tables(spread_v=0.5e-3), 60)
    with pytest.raises(ngspice.BlockError, match="within 20 mV"):
        loop_filter.loop_offset(*loop_offset_tables(swing_v=2.0), 60)
    with pytest.raises(ngspice.BlockError, match="ends before"):
        loop_filter.loop_offset(*loop_offset_tables(count=40), 60)


def test_offset_reading_starts_after_the_fitted_clocks():
    assert loop_filter.LOOP_OFFSET_FIRST_CLOCK == len(loop_filter.loop_schedule())
