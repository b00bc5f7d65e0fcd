"""Known-answer tests of the loop filter fit and of OTA1's offset in the loop filter run."""

import numpy as np
import pytest

from model.blocks import loop_filter, ngspice



GAINS = {"input_gain": 0.2, "offset1_v": -0.01, "fit1_plus_v": 0.02, "fit1_minus_v": 0.02005,
         "interstage_gain": 1.25, "offset2_v": 0.37, "dac2_weights_v": [0.05, 0.1, 0.2, 0.4]}
TAU_S = (1.5e-9, 3e-9)


def clock_levels(schedule, first_step_error=None, second_step_error=None):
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
        step2 = (GAINS["interstage_gain"] * first[-1] + GAINS["offset2_v"]
                 - sum(weight * bit for weight, bit in zip(GAINS["dac2_weights_v"], bits)))
        if first_step_error and clock == first_step_error[0]:
            step1 += first_step_error[1]
        if second_step_error and clock == second_step_error[0]:
            step2 += second_step_error[1]
        first.append(first[-1] + step1)
        second.append(second[-1] + step2)
    return first, second


def integrator_table(schedule, **errors):
    """Table as wrdata writes it: each level settles exponentially from the start of its phase 2."""
    levels = clock_levels(schedule, **errors)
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
    loop = loop_filter.loop_parameters(integrator_table(schedule), schedule, equal_elements())
    for name, value in GAINS.items():
        assert np.allclose(loop[name], value, rtol=1e-6, atol=1e-9), name
    assert loop["fit1_residual_v"] < 1e-9 and loop["fit2_residual_v"] < 1e-9
    assert loop["element_level_v"] == pytest.approx(0.020025, rel=1e-6)
    assert loop["element_difference_v"] == pytest.approx(-50e-6, rel=1e-4)
    assert loop["tau1_s"] == pytest.approx(TAU_S[0], rel=0.02)
    # the second integrator settles into the flash in the flash trip run
    assert "tau2_s" not in loop and "slew2_v_per_s" not in loop


@pytest.mark.parametrize("fit, error", [("fit1", {"first_step_error": (9, 10 * loop_filter.FIT1_BOUND_V)}),
                                        ("fit2", {"second_step_error": (15, -10 * loop_filter.FIT2_BOUND_V)})])
def test_disturbed_step_fails_its_bound(fit, error):
    print(f"disturbing one clock's step of {fit}")
    schedule = loop_filter.loop_schedule()
    with pytest.raises(ngspice.BlockError, match=f"{fit} leaves a residual of .* above its bound"):
        loop_filter.loop_parameters(integrator_table(schedule, **error), schedule, equal_elements())


def test_small_disturbance_stays_inside_the_bound():
    print("disturbing one clock's step of fit1 by a tenth of its bound")
    schedule = loop_filter.loop_schedule()
    table = integrator_table(schedule, first_step_error=(9, 0.1 * loop_filter.FIT1_BOUND_V))
    loop = loop_filter.loop_parameters(table, schedule, equal_elements())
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
        loop_filter.loop_parameters(table[: len(table) // 2], schedule, equal_elements())
    table[100, 3] = np.nan
    with pytest.raises(ngspice.BlockError, match="not finite"):
        loop_filter.loop_parameters(table, schedule, equal_elements())


def loop_offset_tables(offset_v=1.2e-3, gain=2000.0, spread_v=0.0, count=36, swing_v=0.1):
    """OTA1 input and integrator tables of a loop filter run: I1 swings, the input holds offset plus I1 over gain."""
    time = np.linspace(0.0, ngspice.FIRST_RISE_S + count * ngspice.CLOCK_S, 40 * count)
    first = swing_v * np.sin(2 * np.pi * time / (7 * ngspice.CLOCK_S))
    wobble = spread_v * np.sign(np.sin(2 * np.pi * time / (2 * ngspice.CLOCK_S)))
    inputs = np.column_stack([time, offset_v + first / gain + wobble])
    table = np.column_stack([time, first, time, first])
    return inputs, table


def test_loop_offset_reads_the_held_input_where_i1_is_near_zero():
    for offset in (1.2e-3, -0.35e-3):
        found = loop_filter.loop_offset(*loop_offset_tables(offset), 36)
        print(f"offset {offset * 1e3:+.3f} mV read as {found['loop_offset_v'] * 1e3:+.4f} mV, "
              f"spread {found['loop_offset_spread_v'] * 1e6:.2f} uV")
        # I1 within 20 mV over a gain of 2000 leaves at most 10 uV
        assert found["loop_offset_v"] == pytest.approx(offset, abs=10e-6)
    doubled = loop_filter.loop_offset(*loop_offset_tables(2.4e-3), 36)
    assert doubled["loop_offset_v"] == pytest.approx(2.4e-3, abs=10e-6)


def test_loop_offset_fails_on_a_spread_few_clocks_or_a_short_run():
    with pytest.raises(ngspice.BlockError, match="spreads"):
        loop_filter.loop_offset(*loop_offset_tables(spread_v=0.5e-3), 36)
    with pytest.raises(ngspice.BlockError, match="within 20 mV"):
        loop_filter.loop_offset(*loop_offset_tables(swing_v=2.0), 36)
    with pytest.raises(ngspice.BlockError, match="ends before"):
        loop_filter.loop_offset(*loop_offset_tables(count=20), 36)
