"""DC sweep of the modulator bench's model in both allocation modes."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import modulator as bench  # noqa: E402
from model import dac2, ideal  # noqa: E402
from model.modulator import ModelError, simulate, simulate_many  # noqa: E402
from test_model import ideal_parameters  # noqa: E402
from test_model_bench import perfect_parameters  # noqa: E402


def test_fine_grid_adds_both_sides_of_every_level():
    # a 12.5 mV grid from -0.1 to +0.1 V with two levels, 1 mV steps up to 4 mV on each side
    coarse = tuple(round(step * 0.0125, 4) for step in range(-8, 9))
    inputs = bench.sweep_inputs(coarse, (-0.05, 0.05), 0.001, 4)
    beside = [round(level + offset * 0.001, 4) for level in (-0.05, 0.05) for offset in (-4, -3, -2, -1, 1, 2, 3, 4)]
    print(f"{len(inputs)} inputs: {inputs}")
    assert list(inputs) == pytest.approx(sorted(set(coarse) | set(beside)), abs=1e-12)
    assert len(inputs) == 17 + 16
    assert list(inputs) == sorted(inputs) and len(set(inputs)) == len(inputs)
    for level in (-0.05, 0.05):
        below = [value for value in inputs if level - 0.0045 < value < level - 1e-9]
        above = [value for value in inputs if level + 1e-9 < value < level + 0.0045]
        assert below == pytest.approx([level - 0.004, level - 0.003, level - 0.002, level - 0.001], abs=1e-12)
        assert above == pytest.approx([level + 0.001, level + 0.002, level + 0.003, level + 0.004], abs=1e-12)

    # a level on a coarse point's neighbour gives that point once
    assert bench.sweep_inputs((0.0, 0.0125, 0.025), (0.0105,), 0.001, 2) == (0.0, 0.0085, 0.0095, 0.0105, 0.0115,
                                                                             0.0125, 0.025)


def test_sweep_inputs_of_the_bench():
    levels = [round((code - 7.5) * 0.1, 4) for code in range(4, 12)]
    assert list(bench.SWEEP_LEVELS_V) == levels == [-0.35, -0.25, -0.15, -0.05, 0.05, 0.15, 0.25, 0.35]
    assert len(bench.SWEEP_COARSE_V) == 65 and bench.SWEEP_COARSE_V[0] == -0.4 and bench.SWEEP_COARSE_V[-1] == 0.4
    assert len(bench.SWEEP_INPUTS_V) == 65 + 8 * 8
    assert set(bench.SWEEP_COARSE_V) <= set(bench.SWEEP_INPUTS_V)
    for level in levels:
        window = [value for value in bench.SWEEP_INPUTS_V if abs(value - level) < 0.0045]
        assert window == pytest.approx([level + offset * 0.001 for offset in range(-4, 5)], abs=1e-12)


@pytest.mark.parametrize("broken", [
    dict(coarse_v=(), levels_v=(0.0,)), dict(coarse_v=(0.0, np.nan), levels_v=(0.0,)),
    dict(coarse_v="0 0.0125", levels_v=(0.0,)), dict(coarse_v=(0.0, 0.1), levels_v=(0.2,)),
    dict(coarse_v=(0.0, 0.1), levels_v=(np.inf,)), dict(step_v=0.0), dict(step_v=-0.001), dict(step_v=None),
    dict(steps=0), dict(steps=2.5)])
def test_garbled_sweep_grid_is_refused(broken):
    arguments = dict(coarse_v=(0.0, 0.0125, 0.025), levels_v=(0.0125,), step_v=0.001, steps=4) | broken
    with pytest.raises(ModelError):
        bench.sweep_inputs(**arguments)


def test_ideal_loop_holds_one_code_at_the_levels_and_short_patterns_on_the_grid():
    # the plan's loop without noise: one code at each level, a pattern of 4, 8 or 16 clocks at the other grid
    # points, and no pattern as short 1 mV beside a level
    floor = ideal_parameters()
    floor.first, floor.second = ideal.perfect(floor.first), ideal.perfect(floor.second)
    beside = [level + 0.001 for level in bench.SWEEP_LEVELS_V] + [level - 0.002 for level in bench.SWEEP_LEVELS_V]
    inputs = list(bench.SWEEP_COARSE_V) + beside
    runs = simulate_many([floor] * len(inputs), [np.full(4096, value) for value in inputs])

    def period(codes):
        codes = codes[1024:]
        return next((count for count in range(1, 17) if np.array_equal(codes[count:], codes[:-count])), None)

    periods = {value: period(run.codes) for value, run in zip(inputs, runs)}
    print({round(value, 4): count for value, count in periods.items()})
    for value in bench.SWEEP_COARSE_V:
        on_level = np.isclose(value, bench.SWEEP_LEVELS_V, atol=1e-9).any()
        assert periods[value] == 1 if on_level else periods[value] in (4, 8, 16), value
    assert all(periods[value] is None for value in beside)


def test_level_windows_take_the_largest_within_each_window_in_either_order():
    inputs = np.array([0.0375, 0.045, 0.046, 0.049, 0.05, 0.052, 0.054, 0.055, 0.0625, 0.146, 0.15, 0.153])
    rms = np.array([9.0, 1.0, 2.0, 5.0, 0.5, 4.0, 3.0, 8.0, 7.0, 1.0, 2.0, 3.0]) / 1e6
    expected = {0.05: (0.049, 5e-6), 0.15: (0.153, 3e-6)}
    assert bench.level_windows(inputs, rms, (0.05, 0.15), 0.004) == expected
    assert bench.level_windows(inputs[::-1], rms[::-1], (0.15, 0.05), 0.004) == expected

    # the largest at a window's edge is taken, one just outside is not
    edge = rms.copy()
    edge[6] = 6e-6
    assert bench.level_windows(inputs, edge, (0.05,), 0.004) == {0.05: (0.054, 6e-6)}
    assert bench.level_windows(inputs[::-1], edge[::-1], (0.05,), 0.004) == {0.05: (0.054, 6e-6)}
    assert bench.level_windows(inputs, edge, (0.05,), 0.0049)[0.05] == (0.054, 6e-6)
    assert bench.level_windows(inputs, edge, (0.05,), 0.005)[0.05] == (0.055, 8e-6)

    # a level with no input in its window, or a garbled figure, stops the sweep
    for arguments in ((inputs, rms, (0.25,), 0.004), (inputs, rms[:-1], (0.05,), 0.004),
                      (inputs, np.where(inputs == 0.049, np.nan, rms), (0.05,), 0.004),
                      (np.where(inputs == 0.15, np.inf, inputs), rms, (0.05,), 0.004)):
        with pytest.raises(ModelError):
            bench.level_windows(*arguments)


def test_margin_reads_the_gap_between_the_modes_by_sign():
    inputs = np.array([-0.05, -0.049, 0.0, 0.049, 0.05])
    barrel = np.array([3.0, 5.0, 8.0, 6.0, 2.0]) * 1e-6
    weighted = barrel / 10 ** (6 / 20)
    print(f"margins {bench.mode_margins(barrel, weighted)} dB")
    assert bench.mode_margins(barrel, weighted) == pytest.approx([6.0] * 5)
    assert bench.least_margin(inputs, barrel, weighted)[1] == pytest.approx(6.0)
    assert bench.least_margin(inputs, weighted, barrel)[1] == pytest.approx(-6.0)

    # the least margin is taken at its own input, whichever mode is above
    closer = weighted.copy()
    closer[3] = barrel[3] / 10 ** (2 / 20)
    assert bench.least_margin(inputs, barrel, closer) == (0.049, pytest.approx(2.0))
    above = weighted.copy()
    above[2] = barrel[2] * 2
    assert bench.least_margin(inputs, barrel, above) == (0.0, pytest.approx(-6.02, abs=0.01))
    assert bench.least_margin(inputs[::-1], barrel[::-1], above[::-1]) == (0.0, pytest.approx(-6.02, abs=0.01))

    # an input where neither mode has an element error is left out, and one where only barrel shifting has none
    # reads an infinite margin below
    silent = barrel.copy(), weighted.copy()
    silent[0][4] = silent[1][4] = 0.0
    silent[0][1] = 0.0
    assert bench.least_margin(inputs, *silent) == (-0.049, -np.inf)
    silent[0][1] = barrel[1]
    assert bench.least_margin(inputs, *silent)[1] == pytest.approx(6.0)

    # a missing, garbled or silent sweep has no margin
    for arguments in ((inputs, barrel[:4], weighted), (inputs[:4], barrel, weighted), (inputs, [], []),
                      (inputs, np.where(inputs == 0.0, np.nan, barrel), weighted),
                      (inputs, barrel, np.where(inputs == 0.0, np.inf, weighted)), (inputs, -barrel, weighted),
                      (inputs, np.zeros(5), np.zeros(5)), (inputs, "3e-6 5e-6", weighted)):
        with pytest.raises(ModelError):
            bench.least_margin(*arguments)


def test_drawn_unit_area_is_the_dac1_cell_unit():
    # the sweep's drawn sets take the sigma of DAC1's full unit as the cell draws it, every unit alike
    units = re.findall(r"^xc[pn]\s+\S+\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", (ROOT / "cells" / "dac1.spice")
                       .read_text(), re.M)
    print(f"DAC1 full units: {units}")
    assert units and len(set(units)) == 1
    width, length = (float(value) for value in units[0])
    assert bench.SWEEP_UNIT_AREA_UM2 == pytest.approx(width * length, rel=1e-9)


def test_drawn_elements_take_the_kit_sigma_on_each_unit():
    parameters = ideal_parameters()
    parameters.element_minus_v = [0.0199] * 8
    sigma = dac2.unit_sigma(bench.SWEEP_UNIT_AREA_UM2)
    print(f"unit sigma {sigma * 100:.4f} %")
    assert sigma == pytest.approx(0.00156, rel=0.01)

    # the two units of an element average, so an element spreads by the unit sigma over sqrt(2), and by sqrt(7/8)
    # of that about its own set's mean
    spreads = []
    for seed in range(1, 301):
        drawn = bench.drawn_elements(parameters, seed)
        plus, minus = np.array(drawn.element_plus_v), np.array(drawn.element_minus_v)
        assert plus.mean() == pytest.approx(0.02, rel=1e-12) and minus.mean() == pytest.approx(0.0199, rel=1e-12)
        assert plus / 0.02 == pytest.approx(minus / 0.0199, rel=1e-12)
        spreads.extend(plus / 0.02 - 1)
    print(f"element spread {np.std(spreads) * 100:.4f} %")
    assert np.std(spreads) == pytest.approx(sigma / np.sqrt(2) * np.sqrt(7 / 8), rel=0.05)

    # each seed draws its own set, and the parameters keep their own elements
    sets = bench.element_sets(parameters)
    assert list(sets) == ["the block runs' own elements"] + [f"elements drawn from seed {seed}"
                                                            for seed in bench.SWEEP_ELEMENT_SEEDS]
    assert len(bench.SWEEP_ELEMENT_SEEDS) >= 2
    assert sets["the block runs' own elements"] is parameters and parameters.element_plus_v == [0.02] * 8
    drawn = [tuple(model.element_plus_v) for name, model in sets.items() if name.startswith("elements drawn")]
    assert len(set(drawn)) == len(drawn)


def test_sweep_seeds_keep_the_coarse_grid_noise():
    # each coarse point has the seed of its place in the grid, and the added inputs follow in order
    assert bench.sweep_seeds(bench.SWEEP_COARSE_V) == [bench.SWEEP_SEED + 2 * number for number in range(65)]
    seeds = bench.sweep_seeds(bench.SWEEP_INPUTS_V)
    assert len(set(seeds)) == len(seeds) == 129 and max(seeds) == bench.SWEEP_SEED + 2 * 128
    by_input = dict(zip(bench.SWEEP_INPUTS_V, seeds))
    assert by_input[-0.4] == bench.SWEEP_SEED and by_input[0.4] == bench.SWEEP_SEED + 128
    assert by_input[-0.354] == bench.SWEEP_SEED + 130 and by_input[0.354] == bench.SWEEP_SEED + 2 * 128
    assert bench.sweep_seeds((0.051, -0.4, 0.049)) == [bench.SWEEP_SEED + 132, bench.SWEEP_SEED,
                                                       bench.SWEEP_SEED + 130]


def test_worst_level_takes_the_largest_in_either_order():
    levels = np.array([-0.1, 0.0, 0.1, 0.2])
    rms = np.array([1e-6, 4e-6, 2e-6, 3e-6])
    assert bench.worst_level(levels, rms) == (0.0, 4e-6)
    assert bench.worst_level(levels[::-1], rms[::-1]) == (0.0, 4e-6)
    assert bench.worst_level(levels, [5e-6, 1e-6, 2e-6, 3e-6]) == (-0.1, 5e-6)
    assert bench.worst_level(levels, [1e-6, 2e-6, 3e-6, 5e-6]) == (0.2, 5e-6)
    for broken in ([], rms[:3], [1e-6, np.nan, 2e-6, 3e-6]):
        with pytest.raises(ModelError):
            bench.worst_level(levels, broken)


def test_dc_sweep_runs_both_modes_at_every_input(monkeypatch):
    # each figure is that of its own record run alone, the noise shared by both modes at an input
    monkeypatch.setattr(bench, "SWEEP_CLOCKS", 4096)
    inputs = (-0.2375, 0.0125, 0.051, 0.3)
    parameters = perfect_parameters(np.array([0.3, -0.2, 0.1, -0.4, 0.25, 0.05, -0.15, 0.05]) / 100)
    parameters.ktc_noise_v = 200e-6
    barrel, weighted = bench.dc_sweep(parameters, inputs)
    print(f"inputs {inputs}: barrel {np.round(barrel * 1e6, 3).tolist()} uV, data-weighted "
          f"{np.round(weighted * 1e6, 3).tolist()} uV")
    # the coarse points keep the seeds of their place in the 12.5 mV grid, and the fine one follows the grid's 65
    clocks = bench.WARM_UP + bench.SWEEP_CLOCKS
    seeds = [bench.SWEEP_SEED + 2 * number for number in (13, 33, 65, 56)]
    assert bench.sweep_seeds(inputs) == seeds
    for value, seed, number in zip(inputs, seeds, range(len(inputs))):
        white_v, ota_v = parameters.input_noise(clocks, seed)
        assert white_v.std() > 100e-6
        for mode, figure in ((False, barrel[number]), (True, weighted[number])):
            alone = simulate(parameters, np.full(clocks, value), noise_v=white_v, ota_v=ota_v, weighted=mode)
            assert figure == pytest.approx(bench.sweep_rms(alone.element_error_v[bench.WARM_UP:]), rel=1e-9)
    assert (weighted < barrel / 2).all()


def test_print_sweep_gives_each_element_set_its_own_margin(tmp_path, monkeypatch, capsys):
    # the drawn sets run on the same inputs and noise, each read against its own figures
    monkeypatch.setattr(bench, "SWEEP_CLOCKS", 2048)
    monkeypatch.setattr(bench, "SWEEP_INPUTS_V", (0.0, 0.049, 0.05, 0.051, 0.1))
    monkeypatch.setattr(bench, "SWEEP_LEVELS_V", (0.05,))
    monkeypatch.setattr(bench, "SWEEP_WINDOW_STEPS", 1)
    parameters = perfect_parameters(np.array([0.3, -0.2, 0.1, -0.4, 0.25, 0.05, -0.15, 0.05]) / 100)
    parameters.ktc_noise_v = 200e-6
    sweep = bench.print_sweep(parameters, tmp_path)
    out = capsys.readouterr().out
    print(out)
    expected = {}
    for name, model in bench.element_sets(parameters).items():
        barrel, weighted = bench.dc_sweep(model, bench.SWEEP_INPUTS_V)
        expected[name] = bench.least_margin(bench.SWEEP_INPUTS_V, barrel, weighted)
        assert f"  {name}: {expected[name][1]:.2f} dB at {expected[name][0]:+.4f} V" in out
    own, *drawn = expected.values()
    assert sweep.own_margin == own and sweep.drawn_margin == min(drawn, key=lambda item: item[1])
    assert len({round(margin, 6) for _, margin in expected.values()}) == len(expected)
    assert out.count("  level +0.05 V: barrel shifting") == len(expected)
    assert "  +0.0500 " in out and out.count("  level\n") == 1
