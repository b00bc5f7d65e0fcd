"""The modulator bench: its comparison with the transistors, the injected sets, the test-record noise and the model's figures."""

import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import pytest  # noqa: E402

from benches import modulator as bench  # noqa: E402
from model import dac2, ideal, noise, spectrum  # noqa: E402
from model.modulator import CLOCK_HZ, ModelError, simulate  # noqa: E402
import test_model  # noqa: E402
from test_model import ideal_parameters  # noqa: E402


def test_injected_sets_are_eight_draws_summing_to_zero():
    sets = bench.injected_sets()
    print(f"{len(sets)} injected sets: {', '.join(sets)}")
    assert len(sets) >= 8
    for name, errors in sets.items():
        assert abs(errors.sum()) < 1e-12, name
        assert np.abs(errors).max() == np.float64(bench.LARGEST_PCT), name
    assert len({tuple(np.round(errors, 9)) for errors in sets.values()}) == len(sets)


def test_search_draws_hold_the_sndr_draws_and_the_narrow_bin_draw(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "cells" / "dac2.spice"))
    parameters, record = ideal_parameters(), test_model.block_record()
    draws = bench.trip_draws(parameters, record)
    assert len(draws) == bench.TRIP_DRAWS
    for number, (name, (errors, model)) in enumerate(draws.items(), 1):
        assert np.array_equal(bench.draw_errors(number), errors), name
        drawn, _ = bench.dac2_draw(parameters, record, dac2.unit_areas(ROOT / "cells" / "dac2.spice"), number)
        assert model.dac2_weights_v == drawn.dac2_weights_v != parameters.dac2_weights_v, name
    narrow = bench.draw_errors(11) * 1e3
    print(f"draw 11: comparator 8 at {narrow[8]:+.3f} mV, comparator 9 at {narrow[9]:+.3f} mV")
    assert bench.SEARCH_DRAWS >= 200
    assert narrow[8] == pytest.approx(0.747, abs=0.001) and narrow[9] == pytest.approx(-1.847, abs=0.001)


def test_flicker_runs_on_across_the_records_and_their_gaps():
    parameters = ideal_parameters()
    parameters.ota_flicker_k = 1e-10
    records = bench.test_noise(parameters, 5)
    span = 8 * bench.RECORD_CLOCKS + 7 * bench.RECORD_GAP_CLOCKS
    slow = noise.flicker(parameters.ota_flicker_k, span, 6, CLOCK_HZ, lowest_hz=1.0)
    print(f"{len(records)} records of {bench.RECORD_CLOCKS} clocks, {bench.RECORD_GAP_CLOCKS} clocks apart")
    assert len(records) == 8
    for position, (white, drift) in enumerate(records):
        begin = position * (bench.RECORD_CLOCKS + bench.RECORD_GAP_CLOCKS)
        assert np.array_equal(drift, slow[begin: begin + bench.RECORD_CLOCKS])
        assert not white.any()

    # a second device draws other noise
    other = bench.test_noise(parameters, 7)
    assert not np.array_equal(other[0][1], records[0][1])


def test_a_refused_set_leaves_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "RECORD_CLOCKS", 2048)
    monkeypatch.setattr(bench, "RECORD_GAP_CLOCKS", 100)
    parameters = ideal_parameters(np.linspace(-0.002, 0.002, 8))
    monkeypatch.setattr(bench, "RANDOM_SEEDS", (11,))

    # +0.175 V recovers both sets of a silent ideal loop, +0.05 V leaves every element at zero
    worst = bench.element_recovery(parameters, tmp_path / "between", 0.175)
    print(f"+0.175 V: worst miss {worst:.2e} %")
    assert worst is not None and worst < 0.005
    assert bench.element_recovery(parameters, tmp_path / "zero", 0.05) is None
    assert "refused for 2 of 2 sets" in capsys.readouterr().out


def test_a_refused_device_fails_the_row_with_a_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "RECORD_CLOCKS", 2048)
    monkeypatch.setattr(bench, "RECORD_GAP_CLOCKS", 100)
    monkeypatch.setattr(bench, "RANDOM_SEEDS", (11,))
    parameters = ideal_parameters(np.linspace(-0.002, 0.002, 8))

    # a device that the search refused, one that the recovery refuses, and one recovered, in both orders
    good = ("recovered", None, 0.175)
    for cases in ([("searched", None, None), good], [good, ("refused", None, 0.05)]):
        worst = bench.element_test(parameters, tmp_path / "devices", cases=cases)
        print(f"{[case[0] for case in cases]}: error_pct {worst}")
        assert worst == bench.REFUSED_PCT > 0.02
    assert bench.element_test(parameters, tmp_path / "one", cases=[good]) < 0.005


def test_level_search_counts_what_each_level_refuses(monkeypatch, capsys):
    # draws whose +0.175 V check fails go on to -0.175 V, and a device that every level refuses is counted
    parameters = ideal_parameters()
    monkeypatch.setattr(bench, "SEARCH_DRAWS", 12)
    chosen = bench.search_draws(parameters)
    out = capsys.readouterr().out
    print(out)
    refused_first = int(out.split("+0.175 V: refused ")[1].split(",")[0])
    later = sum(1 for result in chosen.values() if result is None or result[0] != 0.175)
    assert refused_first == later
    assert all(result is None or result[1] >= 0.4 for result in chosen.values())
    assert chosen[11] is None or chosen[11][0] != 0.175


def test_a_sample_searches_its_own_trip_points(monkeypatch):
    parameters = ideal_parameters()
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    cases, refused = bench.device_cases(parameters)
    print(cases, refused)
    assert refused == 0 and len(cases) == 1
    name, errors, level = cases[0]
    assert errors is None and level == 0.175


@pytest.mark.parametrize("tones_hz", [(20e3, 120e3), (120e3, 20e3)])
def test_model_figures_print_every_figure(tmp_path, monkeypatch, capsys, tones_hz):
    # a short run of the whole bench on an ideal loop with a chopped OTA offset
    # the block record that corner.parameters writes beside the parameters, with the MSB's p side 0.1 % high
    # and the parameters' DAC2 with its MSB's share 0.1 % of the total high, which the DAC2 part reads
    parameters = ideal_parameters(np.linspace(-0.002, 0.002, 8), offset_v=1e-3, step_gain=1.12)
    parameters.dac2_weights_v = [float(weight) for weight in 0.75 * dac2.planted_shares(3, 1e-3)]
    record = test_model.block_record()
    record["dac2"]["p_f"][3] *= 1.001

    tables = []

    def error_table(model, case):
        tables.append(model)
        return print_error_table(model, case)

    print_error_table = bench.print_error_table
    monkeypatch.setattr(bench, "print_error_table", error_table)
    monkeypatch.setattr(bench, "TONES_HZ", tones_hz)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "cells" / "dac2.spice"))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    for name, value in (("LENGTH", 8192), ("RECORD_CLOCKS", 2048), ("RECORD_GAP_CLOCKS", 100), ("RANDOM_SEEDS", (11,)),
                        ("TRIP_DRAWS", 1), ("TABLE_PHASES", 2), ("SEARCH_DRAWS", 6), ("SWEEP_CLOCKS", 2048),
                        ("SWEEP_INPUTS_V", (-0.1, 0.049, 0.05, 0.0513, 0.2)), ("SWEEP_LEVELS_V", (0.05,)),
                        ("SWEEP_WINDOW_STEPS", 2), ("SWEEP_ELEMENT_SEEDS", (7001, 7002))):
        monkeypatch.setattr(bench, name, value)
    bench.model_figures(parameters, record, tmp_path)
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line and line.split(" = ")[0].isidentifier())
    print(f"figures: {figures}")
    for name in ("sndr_db", "mismatch_suppression_db", "mismatch_suppression_dwa_db", "sndr_barrel_db",
                 "sndr_dwa_db", "dc_sweep_barrel_worst_uv", "dc_sweep_dwa_worst_uv", "error_pct",
                 "element_test_refused", "sndr_unchopped_db", "sndr_next_db", "dc_sweep_margin_db",
                 "dc_sweep_margin_drawn_db",
                 "overload_margin_mv", "offset_sndr_db", "error_unchopped_pct", "mismatch_suppression_lowest_db",
                 "mismatch_suppression_highest_db", "error_root_sum_uv", "error_total_uv", "ideal_floor_uv",
                 "dac2_part_uv", *(f"error_{part}_uv" for part in bench.error_parts(parameters))):
        assert name in figures, name
        float(figures[name])

    # the error table takes the worst draw's DAC2, and the figure the record's own
    (draw, (_, model)), = bench.trip_draws(parameters, record).items()
    assert len(tables) == 1 and tables[0].dac2_weights_v == model.dac2_weights_v != parameters.dac2_weights_v
    assert f"{draw}: in-band power" in out and "DAC2 weights with the draw's units" in out
    assert float(figures["error_dac2_uv"]) > 0
    parts = bench.dac2_parts(parameters)
    print(f"DAC2 part of the parameters: {[round(part * 1e6, 3) for part in parts.values()]} uV")
    assert float(figures["dac2_part_uv"]) == pytest.approx(max(parts.values()) * 1e6, abs=1e-3)
    assert max(parts.values()) > 2 * min(parts.values()) > 0

    # the sweep's file holds a header line naming its columns and the three columns of every input, whose worst
    # and least margin the figures take
    lines = (tmp_path / bench.SWEEP_FILE).read_text().splitlines()
    sweep = np.loadtxt(tmp_path / bench.SWEEP_FILE)
    print(lines[0])
    assert lines[0].startswith("# benches/modulator.py at ") and len(lines) == 6 and sweep.shape == (5, 3)
    assert all(column in lines[0] for column in ("input_v (", "barrel_uv and dwa_uv (", "in uV rms"))
    assert sweep[:, 0].tolist() == [-0.1, 0.049, 0.05, 0.0513, 0.2]
    assert float(figures["dc_sweep_barrel_worst_uv"]) == pytest.approx(sweep[:, 1].max(), abs=1e-3)
    assert float(figures["dc_sweep_dwa_worst_uv"]) == pytest.approx(sweep[:, 2].max(), abs=1e-3)
    margins = 20 * np.log10(sweep[:, 1] / sweep[:, 2])
    assert float(figures["dc_sweep_margin_db"]) == pytest.approx(np.nanmin(margins), abs=0.01)
    assert "level +0.05 V: barrel shifting" in out and out.count("level +0.05 V:") == 3
    assert "  elements drawn from seed 7002: " in out
    assert float(figures["mismatch_suppression_dwa_db"]) > float(figures["mismatch_suppression_db"])

    # the new figures print under the reported line, all but the data-weighted suppression
    order = [line.split(" = ")[0] for line in out.splitlines() if " = " in line]
    reported = order.index("sndr_unchopped_db")
    assert order.index("mismatch_suppression_dwa_db") < reported
    assert min(order.index(name) for name in ("sndr_barrel_db", "sndr_dwa_db", "dc_sweep_barrel_worst_uv",
                                              "dc_sweep_dwa_worst_uv", "dc_sweep_margin_db",
                                              "dc_sweep_margin_drawn_db")) > reported
    assert dac2.mismatch_pct(record["dac2"]) == pytest.approx((16.008 / 30.008 - 8 / 15) * 100, rel=1e-6)


def stand_in_run(step_gain=None, offset_v=1e-3):
    """A transistor DC record stood in by the full model, each vector indexed by clock number."""
    record = test_model.block_record()
    record["ota1"]["loop_offset_v"] = offset_v
    full = test_model.Parameters.from_blocks(record, 27.0, "tt")
    if step_gain is not None:
        full.chop_step_gain = step_gain
    run = simulate(full, np.full(bench.CLOCKS, bench.INPUT_V), noise=False)

    def by_clock(values):
        return np.concatenate([[0.0], np.asarray(values, dtype=float)[:bench.CLOCKS - 1]])

    # states 0.5 ns before phase 2 of clock 23 falls, ahead of the toggle before clock 24
    start = bench.SETTLE_CLOCKS - 2
    values = {name: "0" for name in bench.FIGURES}
    values |= {"start_i1_v": str(run.first[start]), "start_i2_v": str(run.second[start]), "mean_code": "10"}
    return values, by_clock(run.codes), by_clock(run.sampled), by_clock(run.first)


def dc_bench(monkeypatch, capsys, tmp_path, run, sample=None, offset_v=1e-3):
    """Run the modulator bench on a stand-in record and the block record's parameters, with the model's noise
    figures stood in by a note of what they were given. Returns its output and figures."""
    record = test_model.block_record()
    record["ota1"]["loop_offset_v"] = offset_v
    asked, given = {}, []

    def block_runs(folder, noise=True):
        asked.update(noise=noise)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "blocks.json").write_text(json.dumps(record))
        return test_model.Parameters.from_blocks(record, 27.0, "tt", noise)

    monkeypatch.setattr(bench.corner, "parameters", block_runs)
    monkeypatch.setattr(bench, "transistor_run", lambda folder: run)
    monkeypatch.setattr(bench, "model_figures", lambda parameters, record, folder: given.append((parameters, record)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if sample:
        monkeypatch.setenv("SIGNOFF_SEED", str(sample))
    else:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    bench.main()
    out = capsys.readouterr().out

    # one full set of block runs serves the comparison and the model's figures
    assert asked == {"noise": True}
    assert len(given) == 1 and given[0][1] == record and given[0][0].ota_white_v is not None
    return out, {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()
                 if " = " in line and line.split(" = ")[0].isidentifier()}


def test_dc_bench_runs_a_silent_model_on_the_full_block_runs(tmp_path, monkeypatch, capsys):
    # the same loop from the same states agrees exactly, codes and I1 alike
    out, figures = dc_bench(monkeypatch, capsys, tmp_path, stand_in_run())
    print(out.splitlines()[-3:])
    assert figures["agreement_mv"] == 0.0
    assert "step_error_uv" not in figures
    assert "codes equal in 96 of 96 clocks" in out
    assert "I1 at the end of phase 1 differs by 0.000 mV rms" in out
    assert "model Python CPU: " in out


def test_toggle_step_of_a_known_record():

    # I1 holds 10 mV through each phase 2 and steps by +-2 mV at each toggle
    directions = bench.toggle_directions(24, 6)
    integrated = np.full(6, 0.010)
    sampled = integrated + 0.002 * directions
    steps = bench.toggle_steps(sampled, integrated, 0.010)
    print(f"directions {directions}, steps {steps}")
    assert np.allclose(steps, 0.002 * directions)
    assert bench.step_amplitude(steps, directions) == pytest.approx(0.002)
    assert bench.step_amplitude(-steps, directions) == pytest.approx(-0.002)
    assert bench.step_amplitude(2 * steps, directions) == pytest.approx(0.004)
    assert list(directions) == [1, -1, 1, -1, 1, -1]

    # clocks 1 to 3 run straight, so the first toggle comes before clock 4
    assert list(bench.toggle_directions(1, 6)) == [0, 0, 0, 1, -1, 1]
    with pytest.raises(ModelError):
        bench.step_amplitude(steps[:3], directions)
    with pytest.raises(ModelError):
        bench.step_amplitude(steps[:4], np.zeros(4))


def test_excursions_count_codes_two_or_more_from_the_level():
    assert bench.excursions([10, 11, 9, 12, 8, 13, 7, 10]) == 4
    assert bench.excursions([10] * 8) == 0


def test_gap_kick_keeps_what_every_toggle_shares():

    # each toggle steps I1 by +-2 mV from the offset and by -90 uV from a kick
    directions = bench.toggle_directions(24, 8)
    integrated = np.full(8, 0.100)
    sampled = integrated + 0.002 * directions - 90e-6
    steps = bench.toggle_steps(sampled, integrated, 0.100)
    print(f"steps {steps * 1e6} uV")
    assert bench.gap_kick(steps, directions) == pytest.approx(-90e-6)
    assert bench.gap_kick(2 * steps, directions) == pytest.approx(-180e-6)
    assert bench.gap_kick(-steps, directions) == pytest.approx(90e-6)

    # the offset's step alone leaves no kick, in either order of the directions
    assert bench.gap_kick(0.002 * directions, directions) == pytest.approx(0.0, abs=1e-12)
    assert bench.gap_kick(-0.002 * directions, -directions) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ModelError, match="one direction"):
        bench.gap_kick(steps[::2], directions[::2])
    with pytest.raises(ModelError):
        bench.gap_kick(steps[:3], directions)


def test_level_step_takes_phase_2_of_the_level_clocks_alone():

    # phase 2 moves I1 by +60 uV at code 10 and by -20 mV at code 11
    codes = np.array([10, 10, 11, 9, 10, 10])
    sampled = np.array([0.100, 0.1001, 0.1002, 0.0802, 0.1203, 0.1004])
    phase2 = np.where(codes == 10, 60e-6, np.where(codes == 11, -0.020, 0.020))
    integrated = sampled + phase2
    assert bench.level_step(codes, sampled, integrated) == pytest.approx(60e-6)
    assert bench.level_step(codes, sampled, sampled + 2 * phase2) == pytest.approx(120e-6)
    assert bench.level_step(codes, integrated, sampled) == pytest.approx(-60e-6)
    with pytest.raises(ModelError, match="no clock at code 10"):
        bench.level_step(codes + 3, sampled, integrated)
    with pytest.raises(ModelError):
        bench.level_step(codes[:4], sampled, integrated)


def step_bounds():
    import tomllib
    rows = tomllib.loads((ROOT / "signoff" / "modulator.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == "chop_step")
    assert row["figure"] == "modulator.step_deviation" and row["samples"] == 4
    return row["min"], row["max"]


# scatter of the toggle steps about each direction's mean, as in the records of tt samples 1 and 2 (51 to 70 uV)
TOGGLE_SCATTER_V = 65e-6


def scattered(run, scatter_v, shift_v=0.0, seed=5):
    """A stand-in record whose toggle steps scatter by exactly scatter_v about the mean of their own direction,
    with the mean step moved by shift_v in the direction of the toggles."""
    values, codes, sampled, integrated = run
    directions = bench.toggle_directions(bench.SETTLE_CLOCKS,
                                                bench.CLOCKS - bench.SETTLE_CLOCKS)
    draws = np.random.default_rng(seed).standard_normal(len(directions))
    for direction in (1, -1):
        own = directions == direction
        draws[own] = (draws[own] - draws[own].mean()) / draws[own].std(ddof=1)
    sampled = np.array(sampled, dtype=float)
    sampled[bench.SETTLE_CLOCKS:] += scatter_v * draws + shift_v * directions
    return values, codes, sampled, integrated


def printed_uncertainty(out):
    return float(out.split("I1 step at the chopper toggles")[1].split("(uncertainty ")[1].split(" uV")[0]) * 1e-6


def test_step_uncertainty_of_a_known_record():

    # steps of +-2 mV, a -90 uV kick at every toggle, and a scatter of +-a and +-b in the two directions
    directions = bench.toggle_directions(24, 8)
    pattern = np.array([1, 1, -1, -1, 1, 1, -1, -1])
    for plus_v, minus_v in ((30e-6, 10e-6), (10e-6, 30e-6)):
        scatter = np.where(directions > 0, plus_v, minus_v) * pattern
        steps = 0.002 * directions - 90e-6 + scatter
        due = np.sqrt((plus_v ** 2 + minus_v ** 2) / 3) / 2
        found = bench.step_uncertainty(steps, directions)
        print(f"scatter {plus_v * 1e6:.0f} and {minus_v * 1e6:.0f} uV: uncertainty {found * 1e6:.3f} uV, "
              f"due {due * 1e6:.3f} uV")
        assert found == pytest.approx(due, rel=1e-9)
        assert bench.step_uncertainty(0.002 * directions + 2 * scatter, directions) == \
            pytest.approx(2 * due, rel=1e-9)
        assert bench.step_uncertainty(scatter, directions) == pytest.approx(due, rel=1e-9)
        assert bench.step_uncertainty(-steps, directions) == pytest.approx(due, rel=1e-9)
        assert bench.step_uncertainty(0.002 * directions - 90e-6, directions) == pytest.approx(0, abs=1e-12)

    # one toggle of a direction, a garbled step or a mismatched record leaves no uncertainty
    steps = 0.002 * directions + 30e-6 * pattern
    with pytest.raises(ModelError, match="cannot be formed"):
        bench.step_uncertainty(steps[:3], directions[:3])
    with pytest.raises(ModelError, match="cannot be formed"):
        bench.step_uncertainty(steps[::2], directions[::2])
    for broken in (np.concatenate([steps[:-1], [np.nan]]), np.concatenate([[np.inf], steps[1:]]), steps[:7],
                   np.stack([steps, steps])):
        with pytest.raises(ModelError):
            bench.step_uncertainty(broken, directions)


def test_step_deviation_takes_the_larger_of_its_two_scales():
    deviation = bench.step_deviation

    # 5 % of a 2 mV step is 100 uV, against two uncertainties of 20 uV and of 160 uV
    assert deviation(2.10e-3, 2.00e-3, 10e-6) == pytest.approx(1.0)
    assert deviation(2.10e-3, 2.00e-3, 80e-6) == pytest.approx(0.625)
    assert deviation(1.90e-3, 2.00e-3, 10e-6) == pytest.approx(-1.0)
    assert deviation(1.90e-3, 2.00e-3, 80e-6) == pytest.approx(-0.625)

    # the sign follows the transistors' step, so a step too large reads positive at either sign
    assert deviation(-2.10e-3, -2.00e-3, 10e-6) == pytest.approx(1.0)
    assert deviation(-1.90e-3, -2.00e-3, 80e-6) == pytest.approx(-0.625)

    # a 0.2 mV step is judged on its uncertainty, and a step doubled, removed or reversed on its 5 %
    assert deviation(0.213e-3, 0.200e-3, 10e-6) == pytest.approx(0.65)
    assert deviation(0.187e-3, 0.200e-3, 2e-6) == pytest.approx(-1.3)
    assert deviation(4e-3, 2e-3, 10e-6) == pytest.approx(20.0)
    assert deviation(0.0, 2e-3, 10e-6) == pytest.approx(-20.0)
    assert deviation(-2e-3, 2e-3, 10e-6) == pytest.approx(-40.0)

    # a zero transistor step, or a figure that is missing or not a number, has no deviation
    for broken in ((2e-3, 0.0, 10e-6), (2e-3, 2e-3, None), (np.nan, 2e-3, 10e-6), (2e-3, np.nan, 10e-6),
                   (2e-3, 2e-3, np.nan), (2e-3, np.inf, 10e-6), (2e-3, 2e-3, -1e-6)):
        with pytest.raises(ModelError):
            deviation(*broken)


@pytest.mark.parametrize("scatter_v", [0.0, TOGGLE_SCATTER_V])
@pytest.mark.parametrize("offset_v", [1e-3, -1e-3])
@pytest.mark.parametrize("change, step_gain", [("doubled", 2 * 1.0113), ("removed", 0.0), ("reversed", -1.0113)])
def test_step_row_fails_a_step_doubled_removed_or_reversed(tmp_path, monkeypatch, capsys, change, step_gain, offset_v,
                                                           scatter_v):

    # a 1 mV offset, as at the first mismatch samples, with the stand-in's step changed
    honest_run = scattered(stand_in_run(offset_v=offset_v), scatter_v)
    changed_run = scattered(stand_in_run(step_gain, offset_v), scatter_v)
    honest_out, honest = dc_bench(monkeypatch, capsys, tmp_path / "honest", honest_run, sample=1,
                                  offset_v=offset_v)
    out, figures = dc_bench(monkeypatch, capsys, tmp_path / "changed", changed_run, sample=1,
                            offset_v=offset_v)
    low, high = step_bounds()
    deviation = figures.get("step_deviation")
    print(f"{change}, offset {offset_v * 1e3:+.0f} mV, scatter {scatter_v * 1e6:.0f} uV: step_deviation {deviation} "
          f"against {low} to {high}, honest {honest['step_deviation']:.6f}")
    assert honest["step_ratio"] == pytest.approx(1.0, abs=1e-6)
    assert honest["step_deviation"] == pytest.approx(0.0, abs=1e-6)
    assert printed_uncertainty(honest_out) == pytest.approx(scatter_v / np.sqrt(96), abs=0.006e-6)

    # at a sample the codes are compared too, and the agreement is reported, not a figure
    assert "codes equal in" in out and "mean code agreement at this sample (reported)" in out
    assert "agreement_mv" not in figures
    if deviation is None:
        # a transistor run without a step leaves the row with no figure, which fails it
        assert change == "removed" and "step_ratio" not in figures
        assert "no step_deviation: the transistors' I1 step is zero" in out
    else:
        assert not low <= deviation <= high


def test_step_row_has_no_figure_without_an_uncertainty(tmp_path, monkeypatch, capsys):

    # a step that is not a number leaves the transistors' step with no uncertainty, and the row with no figure
    values, codes, sampled, integrated = stand_in_run()
    sampled = np.array(sampled, dtype=float)
    sampled[bench.SETTLE_CLOCKS + 5] = np.nan
    out, figures = dc_bench(monkeypatch, capsys, tmp_path, (values, codes, sampled, integrated), sample=1)
    print([line for line in out.splitlines() if "step" in line])
    assert "(no uncertainty, a toggle step is not a number)" in out
    assert "no step_deviation:" in out and "step_deviation" not in figures


@pytest.mark.parametrize("shift_sign", [1, -1])
@pytest.mark.parametrize("offset_v", [0.1e-3, -0.1e-3])
def test_step_row_passes_a_correct_model_at_a_small_offset(tmp_path, monkeypatch, capsys, offset_v, shift_sign):

    # a 0.1 mV offset, and steps scattering by 65 uV a toggle whose mean lies 1.8 uncertainties off the model's
    uncertainty = TOGGLE_SCATTER_V / np.sqrt(96)
    run = scattered(stand_in_run(offset_v=offset_v), TOGGLE_SCATTER_V,
                    shift_sign * 1.8 * uncertainty)
    out, figures = dc_bench(monkeypatch, capsys, tmp_path / "correct", run, sample=3, offset_v=offset_v)
    low, high = step_bounds()
    with capsys.disabled():
        print(f"offset {offset_v * 1e3:+.1f} mV, mean moved {shift_sign * 1.8:+.1f} uncertainties: step_ratio "
              f"{figures['step_ratio']:.4f}, step_deviation {figures['step_deviation']:+.4f}")
    assert printed_uncertainty(out) == pytest.approx(uncertainty, abs=0.006e-6)

    # the former bounds of 0.95 to 1.05 on the ratio fail this die, and the deviation passes it
    assert abs(figures["step_ratio"] - 1) > 0.05
    assert low <= figures["step_deviation"] <= high
    assert figures["step_deviation"] == pytest.approx(-shift_sign * np.sign(offset_v) * 0.9, abs=1e-3)

    # a model whose step is doubled, removed or reversed still fails there
    for scale in (2, 0, -1):
        _, figures = dc_bench(monkeypatch, capsys, tmp_path / f"model_{scale}", run, sample=3,
                              offset_v=scale * offset_v)
        with capsys.disabled():
            print(f"model offset {scale * offset_v * 1e3:+.1f} mV: step_deviation {figures['step_deviation']:+.3f}")
        assert not low <= figures["step_deviation"] <= high


# Steps of the four mismatch samples at tt, straight to crossed, on transistors with the extracted DAC1: the
# transistors' step, the model's ratio to it and the transistors' uncertainty, in volts, from the clean-clone
# run of 1efbc95.
SAMPLE_STEPS = {
    1: (-2622.34e-6, 0.99887, 6.95e-6),
    2: (-694.11e-6, 1.01056, 5.91e-6),
    3: (-1281.02e-6, 1.02546, 4.68e-6),
    4: (+2319.89e-6, 0.99119, 5.04e-6),
}


def test_step_row_fails_a_model_with_the_quad_gates_as_cp_at_every_sample():

    # The model that took the input quad's gate capacitance as Cp read a ratio of 1.140 at a sample whose
    # correct ratio was at most 1.027, so its step is at least 1.140 / 1.027 times the correct model's.
    low, high = step_bounds()
    for sample, (transistor_step, ratio, uncertainty) in SAMPLE_STEPS.items():
        correct = bench.step_deviation(ratio * transistor_step, transistor_step, uncertainty)
        gates = bench.step_deviation(ratio * 1.140 / 1.027 * transistor_step, transistor_step, uncertainty)
        print(f"sample {sample}: step {transistor_step * 1e6:+.0f} uV, uncertainty {uncertainty * 1e6:.1f} uV, "
              f"step_deviation {correct:+.3f}, with the quad's gates as Cp {gates:+.3f}")
        assert low <= correct <= high
        assert not low <= gates <= high


# Independent ideal loop
# The plan's loop written out again: clock n decides its code on I2 of clock n - 1,
# DAC1 takes the code's elements from the pointer of clock n upwards, I2 integrates
# I1 of clock n - 1, and the pointer is 0 in clocks 1 and 2. In data-weighted
# rotation a plus and a minus pointer are 0 in clocks 1 and 2, a code takes its
# elements from the pointer of its sign upwards, and from clock 2 on each pointer
# moves on by the elements of its sign that the clock took.
def plan_loop(inputs_v, plus_v, minus_v, frozen=None, weighted=False):
    """Codes and the input-referred element error against each sign's mean, one a clock."""
    trips = [(number - 7) * 0.025 for number in range(15)]
    plus_v, minus_v = np.asarray(plus_v), np.asarray(minus_v)
    first = second = 0.0
    plus = minus = 0
    codes, errors = [], []
    for clock, value in enumerate(inputs_v, start=1):
        code = sum(trip < second for trip in trips)
        count = code - 8
        if weighted:
            start = plus if count > 0 else minus
            used = [(start + index) % 8 for index in range(abs(count))]
            if clock >= 2:
                plus, minus = (plus + max(count, 0)) % 8, (minus + max(-count, 0)) % 8
        else:
            pointer = 0 if clock <= 2 else frozen if frozen is not None else (clock - 2) % 8
            used = [(index - pointer) % 8 for index in range(abs(count))]
        if count > 0:
            dac1 = plus_v[used].sum()
            error = (plus_v[used] - plus_v.mean()).sum()
        else:
            dac1 = -minus_v[used].sum()
            error = -(minus_v[used] - minus_v.mean()).sum()
        first, second = first + 0.2 * value - 0.01 - dac1, second + 1.25 * first + 0.375 - 0.05 * code
        codes.append(code)
        errors.append(error / 0.2)
    return np.array(codes), np.array(errors)


def plan_in_band_power(values, bin_number):
    """Hann-windowed power of bins 3 to the band edge without the tone's seven bins, in units squared."""
    window = np.hanning(len(values))
    power = np.abs(np.fft.rfft((values - values.mean()) * window)) ** 2
    bins = np.arange(len(power))
    kept = (bins >= 3) & (bins <= int(125e3 * len(values) / CLOCK_HZ)) & (np.abs(bins - bin_number) > 3)
    return 2 * power[kept].sum() / np.sum(window ** 2) / len(values)


def perfect_parameters(element_errors=None):
    parameters = ideal_parameters(element_errors)
    parameters.first, parameters.second = ideal.perfect(parameters.first), ideal.perfect(parameters.second)
    return parameters


def test_mismatch_suppression_of_one_element_error(monkeypatch):
    # one element 0.2 % high; the expected figures come from plan_loop
    monkeypatch.setattr(bench, "LENGTH", 16384)
    errors = np.zeros(8)
    errors[3] = 0.002
    elements = 0.02 * (1 + errors)
    bin_number = spectrum.coherent_bin(bench.SUPPRESSION_TONE_HZ, bench.LENGTH)
    inputs = np.concatenate([np.zeros(bench.WARM_UP), spectrum.tone(bench.AMPLITUDE_V, bin_number, bench.LENGTH)])
    barrel_codes, rotating = plan_loop(inputs, elements, elements)
    weighted_codes, weighted = plan_loop(inputs, elements, elements, weighted=True)
    rotating_power = plan_in_band_power(rotating[bench.WARM_UP:], bin_number)
    weighted_power = plan_in_band_power(weighted[bench.WARM_UP:], bin_number)
    frozen_powers = np.array([plan_in_band_power(plan_loop(inputs, elements, elements, position)[1][bench.WARM_UP:],
                                                 bin_number) for position in range(8)])
    expected_db = 10 * np.log10(frozen_powers / rotating_power)
    expected_mean_db = 10 * np.log10(frozen_powers.mean() / rotating_power)

    # the signal bins carry the frozen pointer's gain error, so leaving them in reads higher
    _, frozen = plan_loop(inputs, elements, elements, 0)
    with_signal = 10 * np.log10(spectrum.in_band_rms(frozen[bench.WARM_UP:]) ** 2 / rotating_power)
    print(f"plan loop: {expected_mean_db:.2f} dB power mean, {np.round(expected_db, 2).tolist()} dB by position, "
          f"{with_signal:.2f} dB at position 0 with the signal bins")
    assert with_signal > expected_db[0] + 1

    expected_weighted_db = 10 * np.log10(frozen_powers.mean() / weighted_power)
    sndrs = [spectrum.sndr_db(0.1 * (codes[bench.WARM_UP:] - 7.5), bin_number)
             for codes in (barrel_codes, weighted_codes)]
    print(f"plan loop in data-weighted rotation: {expected_weighted_db:.2f} dB, SNDR {sndrs[0]:.2f} dB in barrel "
          f"shifting and {sndrs[1]:.2f} dB in data-weighted rotation")

    found = bench.mismatch_suppression(perfect_parameters(errors))
    print(f"bench: {found.barrel_db:.2f} dB, {np.round(found.positions_db, 2).tolist()} dB, "
          f"{found.barrel_rms * 1e6:.3f} uV rotating, {found.weighted_db:.2f} dB and "
          f"{found.weighted_rms * 1e6:.3f} uV in data-weighted rotation, SNDR {found.barrel_sndr:.2f} and "
          f"{found.weighted_sndr:.2f} dB")
    assert found.barrel_db == pytest.approx(expected_mean_db, abs=0.3)
    assert np.allclose(found.positions_db, expected_db, atol=0.3)
    assert found.barrel_rms == pytest.approx(np.sqrt(rotating_power), rel=0.03)
    assert found.weighted_db == pytest.approx(expected_weighted_db, abs=0.3)
    assert found.weighted_rms == pytest.approx(np.sqrt(weighted_power), rel=0.03)
    assert [found.barrel_sndr, found.weighted_sndr] == pytest.approx(sndrs, abs=0.05)
    assert found.weighted_db > found.barrel_db + 10

    # Bound: in data-weighted rotation the element error is the first difference of each sign's partial sum of
    # element deviations up to its pointer, which here spans 7/8 of the element's 40 uV error on either sign.
    # Its in-band rms is then at most 2 sin(pi 125 kHz / 8 MHz) times half that span input-referred, with a
    # tenth added for the window's ends.
    span_v = 2 * 7 / 8 * 0.02 * errors[3] / 0.2
    bound = 1.1 * 2 * np.sin(np.pi * 125e3 / CLOCK_HZ) * span_v / 2
    least_db = 10 * np.log10(frozen_powers.mean() / bound ** 2)
    print(f"bound on the data-weighted in-band element error {bound * 1e6:.2f} uV, so at least {least_db:.2f} dB")
    assert found.weighted_rms < bound and found.weighted_db > least_db > 5


def test_mismatch_suppression_runs_every_frozen_position(monkeypatch):
    monkeypatch.setattr(bench, "LENGTH", 4096)
    asked = []

    def recording(*arguments, **keywords):
        asked.append((keywords.get("frozen"), keywords.get("weighted")))
        return simulate(*arguments, **keywords)

    monkeypatch.setattr(bench, "simulate", recording)
    errors = np.zeros(8)
    errors[5] = -0.003
    found = bench.mismatch_suppression(perfect_parameters(errors))
    print(f"runs at {asked}: {found.barrel_db:.2f} dB, {found.weighted_db:.2f} dB in data-weighted rotation")
    assert sorted(asked, key=lambda run: (-1 if run[0] is None else run[0], run[1])) == \
        [(None, False), (None, True), *((position, False) for position in range(8))]

    # with every frozen run made a rotating one the barrel figure falls to 0 dB, and the data-weighted one to the
    # gain of data-weighted rotation over barrel shifting
    monkeypatch.setattr(bench, "simulate", lambda *arguments, frozen=None, **keywords: simulate(*arguments, **keywords))
    swapped = bench.mismatch_suppression(perfect_parameters(errors))
    print(f"frozen runs swapped for rotating ones: {swapped.barrel_db:.2f} and {swapped.weighted_db:.2f} dB")
    assert abs(swapped.barrel_db) < 1e-9 and found.barrel_db > 3
    assert swapped.weighted_db == pytest.approx(20 * np.log10(found.barrel_rms / found.weighted_rms), abs=1e-9)
    assert swapped.weighted_db > 5

    # with the data-weighted run made a barrel one both figures agree
    monkeypatch.setattr(bench, "simulate", lambda *arguments, weighted=False, **keywords: simulate(*arguments,
                                                                                                 **keywords))
    unweighted = bench.mismatch_suppression(perfect_parameters(errors))
    assert unweighted.weighted_db == pytest.approx(found.barrel_db, abs=1e-9)


def test_quantization_levels_give_the_ideal_loop_back():
    floor = ideal.ideal(ideal_parameters())
    bin_number = spectrum.coherent_bin(20e3, 16384)
    inputs = spectrum.tone(bench.AMPLITUDE_V, bin_number, 16384, 1.0)
    record = simulate(floor, inputs, noise=False)

    # the plan's loop passes its input two clocks late, so nothing else is left
    kept = record.levels_v - ideal.quantization_levels(floor, record)
    difference = np.abs(kept[8:] - inputs[6:-2]).max()
    print(f"ideal loop less its own quantization response: {difference:.2e} V from the input two clocks before")
    assert difference < 1e-12
    uneven = ideal.ideal(ideal_parameters())
    uneven.trips_v[4] += 1e-3
    with pytest.raises(ModelError, match="equally spaced"):
        ideal.quantization_levels(uneven, record)
    uneven = ideal.ideal(ideal_parameters())
    uneven.dac2_weights_v[3] *= 1.001
    with pytest.raises(ModelError, match="binary"):
        ideal.quantization_levels(uneven, record)


def test_ideal_parameters_keep_the_coefficients_and_drop_every_error():
    corner = test_model.Parameters.from_blocks(test_model.block_record(), 27.0, "tt")
    corner.trips_v[3] += 4e-3
    corner.element_plus_v[2] *= 1.003
    floor = ideal.ideal(corner)
    level = (np.mean(corner.element_plus_v) + np.mean(corner.element_minus_v)) / 2
    print(f"ideal element level {level * 1e3:.4f} mV, trip spacing {np.diff(floor.trips_v).mean() * 1e3:.3f} mV")
    assert (floor.input_gain, floor.interstage_gain, floor.offset1_v, floor.offset2_v) == \
        (corner.input_gain, corner.interstage_gain, corner.offset1_v, corner.offset2_v)
    assert floor.element_plus_v == floor.element_minus_v == [pytest.approx(level)] * 8
    assert np.allclose(np.diff(floor.trips_v), np.diff(floor.trips_v)[0])
    assert np.mean(floor.trips_v) == pytest.approx(np.mean(corner.trips_v))
    assert floor.dac2_weights_v == pytest.approx([0.05, 0.1, 0.2, 0.4])
    assert (floor.ktc_noise_v, floor.ota_white_v, floor.ota_flicker_k, floor.ota_offset_v, floor.chop_step_gain) == \
        (0.0, 0.0, 0.0, 0.0, 1.0)
    assert floor.first.settle(0.3, 0.9) == 0.9 and floor.second.settle(-0.2, -5.0) == -5.0
    assert corner.element_plus_v[2] != floor.element_plus_v[2] and corner.first.gain(0.0) < 1e4


def table_figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_error_table_recovers_parts_of_known_size(monkeypatch):
    # kT/C of 200 uV a clock puts 200 / sqrt(32) uV in band; the +1 and -1 levels
    # 0.01 % apart add |count| times 10 uV input-referred, whose in-band power
    # plan_loop gives at the table's phases
    monkeypatch.setattr(bench, "LENGTH", 16384)
    monkeypatch.setattr(bench, "TABLE_PHASES", 4)
    bin_number = spectrum.coherent_bin(bench.SUPPRESSION_TONE_HZ, bench.LENGTH)
    for scale in (1, 2):
        parameters = perfect_parameters()
        parameters.ktc_noise_v = scale * 200e-6
        difference = scale * 1e-4
        parameters.element_plus_v = [0.02 * (1 + difference)] * 8
        parameters.element_minus_v = [0.02 * (1 - difference)] * 8
        powers = []
        for phase in 2 * np.pi * np.arange(4) / 4:
            inputs = np.concatenate([np.zeros(bench.WARM_UP),
                                     spectrum.tone(bench.AMPLITUDE_V, bin_number, bench.LENGTH, phase)])
            codes, _ = plan_loop(inputs, parameters.element_plus_v, parameters.element_minus_v)
            level_error = np.abs(codes - 8) * 0.02 * difference / 0.2
            powers.append(plan_in_band_power(level_error[bench.WARM_UP:], bin_number))
        expected_level = np.sqrt(np.mean(powers))

        figures = table_figures(bench.print_error_table(parameters, (None, "ideal trip points", None, bin_number)))
        print(f"kT/C {scale * 200} uV a clock, levels {difference * 100:.2f} % apart: {figures}")
        print(f"  expected {scale * 200 / np.sqrt(32):.2f} uV of kT/C, "
              f"{expected_level * 1e6:.2f} uV of level difference")
        assert figures["error_ktc_uv"] == pytest.approx(scale * 200 / np.sqrt(32), rel=0.08)
        assert figures["error_level_difference_uv"] == pytest.approx(expected_level * 1e6, rel=0.15)

        # every other part is absent or the ideal loop's own quantization
        for name in ("ota_white", "ota_offset_flicker", "element_mismatch", "ota_gain_settling", "chop_step", "dac2"):
            assert abs(figures[f"error_{name}_uv"]) < 1.0, name
        assert figures["error_quantization_uv"] == pytest.approx(figures["ideal_floor_uv"], rel=1e-6)

        # the root sum adds the parts in power, and the full model holds about as much
        parts = [value for name, value in figures.items()
                 if name not in ("error_root_sum_uv", "error_total_uv", "ideal_floor_uv")]
        assert figures["error_root_sum_uv"] == pytest.approx(np.sqrt(sum(np.sign(v) * v ** 2 for v in parts)), abs=2e-3)
        assert figures["error_total_uv"] == pytest.approx(figures["error_root_sum_uv"], rel=0.05)


def test_error_table_takes_each_part_from_its_own_figure(monkeypatch):
    # the same size in every noise figure in turn lands in that part only
    monkeypatch.setattr(bench, "LENGTH", 8192)
    monkeypatch.setattr(bench, "TABLE_PHASES", 2)
    bin_number = spectrum.coherent_bin(bench.SUPPRESSION_TONE_HZ, bench.LENGTH)
    for name, part in (("ktc_noise_v", "ktc"), ("ota_white_v", "ota_white")):
        parameters = perfect_parameters()
        setattr(parameters, name, 300e-6)
        figures = table_figures(bench.print_error_table(parameters, (None, "ideal trip points", None, bin_number)))
        others = {key: value for key, value in figures.items() if key in ("error_ktc_uv", "error_ota_white_uv")}
        print(f"{name} at 300 uV: {others}")
        assert figures[f"error_{part}_uv"] > 40
        assert all(abs(value) < 2 for key, value in others.items() if key != f"error_{part}_uv")


def white_part_table(monkeypatch, in_band_v):
    """Table of the plan's ideal loop with an OTA white part alone, and that part's due in-band share, in V.

    The ideal loop passes its input to the levels two clocks late, so the share is
    the in-band power of each run's drawn white sequence two clocks late after the
    warm-up, as plan_in_band_power takes it, over the table's phases and seeds.
    """
    parameters = perfect_parameters()
    parameters.ota_white_v = in_band_v * np.sqrt(32)
    drawn = []

    def recording(model, inputs_v, *arguments, seed=1, **keywords):
        if model.ota_white_v and model is not parameters:
            drawn.append(model.input_noise(len(inputs_v), seed)[0])
        return simulate(model, inputs_v, *arguments, seed=seed, **keywords)

    monkeypatch.setattr(bench, "simulate", recording)
    bin_number = spectrum.coherent_bin(bench.SUPPRESSION_TONE_HZ, bench.LENGTH)
    table, _, _, _ = bench.error_table(parameters, bin_number, None)
    assert len(drawn) == bench.TABLE_PHASES
    due = np.sqrt(np.mean([plan_in_band_power(values[bench.WARM_UP - 2:-2], bin_number) for values in drawn]))
    print(f"OTA white part of {in_band_v * 1e6:.2f} uV nominal: due {due * 1e6:.4f} uV, "
          f"table {np.sqrt(table['ota_white'][0]) * 1e6:.4f} uV")
    return table, due


def test_error_table_reads_a_white_part_at_its_in_band_share(monkeypatch):
    monkeypatch.setattr(bench, "LENGTH", 16384)
    monkeypatch.setattr(bench, "TABLE_PHASES", 4)
    table, due = white_part_table(monkeypatch, 18.7e-6)

    # the nominal share is the whole band's, and the drawn one leaves ten of 257 bins out
    assert due == pytest.approx(18.7e-6, rel=0.05)
    assert np.sqrt(table["ota_white"][0]) == pytest.approx(due, rel=0.01)

    # no other part moves
    for name in ("ktc", "ota_offset_flicker", "element_mismatch", "level_difference", "ota_gain_settling",
                 "chop_step", "dac2"):
        assert table[name][0] == 0.0, name


@pytest.mark.parametrize("in_band_v", [3e-6, 0.05e-6])
def test_error_table_reads_a_small_white_part_at_its_in_band_share(monkeypatch, in_band_v):
    # a part far below the shaped quantization error, where a difference of powers misreads it most
    monkeypatch.setattr(bench, "LENGTH", 8192)
    monkeypatch.setattr(bench, "TABLE_PHASES", 2)
    table, due = white_part_table(monkeypatch, in_band_v)
    assert np.sqrt(table["ota_white"][0]) == pytest.approx(due, rel=0.01)


def test_step_row_fails_a_model_with_its_step_doubled_removed_or_reversed(tmp_path, monkeypatch, capsys):

    # the model's offset doubled, removed and reversed against a stand-in with 1 mV, in both signs
    low, high = step_bounds()
    for offset_v in (1e-3, -1e-3):
        for scale, expected in ((2, 20.0), (0, -20.0), (-1, -40.0)):
            _, figures = dc_bench(monkeypatch, capsys, tmp_path / f"{offset_v}_{scale}",
                                  stand_in_run(offset_v=offset_v), sample=2, offset_v=scale * offset_v)
            with capsys.disabled():
                print(f"model offset {scale * offset_v * 1e3:+.1f} mV against {offset_v * 1e3:+.1f} mV: step_ratio "
                      f"{figures['step_ratio']:.4f}, step_deviation {figures['step_deviation']:+.3f}")
            assert figures["step_ratio"] == pytest.approx(scale, abs=1e-3)
            assert figures["step_deviation"] == pytest.approx(expected, abs=0.02)
            assert not low <= figures["step_deviation"] <= high


def test_sweep_measure_reads_a_known_tone_with_the_dc_left_out():
    clocks = bench.SWEEP_CLOCKS
    tone_bin = 100
    tone = spectrum.tone(10e-6, tone_bin, clocks, 0.4)
    rms = bench.sweep_rms(tone)
    doubled = bench.sweep_rms(2 * tone)
    print(f"tone of 10 uV at {tone_bin * CLOCK_HZ / clocks / 1e3:.2f} kHz: {rms * 1e6:.4f} uV rms, doubled "
          f"{20 * np.log10(doubled / rms):+.3f} dB")
    assert rms == pytest.approx(10e-6 / np.sqrt(2), rel=1e-3)
    assert 20 * np.log10(doubled / rms) == pytest.approx(6.021, abs=0.01)

    # DC and its leakage bins, and a tone beyond the band, are left out
    assert bench.sweep_rms(tone + 1e-3) == pytest.approx(rms, rel=1e-4)
    assert bench.sweep_rms(tone + spectrum.tone(1e-3, 1, clocks)) == pytest.approx(rms, rel=1e-3)
    assert bench.sweep_rms(tone + spectrum.tone(1e-3, clocks // 8, clocks)) == pytest.approx(rms, rel=1e-3)
    assert bench.sweep_rms(np.full(clocks, 2e-3)) < 1e-12

    # a missing or garbled sequence stops the measure
    for broken in (None, [], "1e-6 2e-6", np.zeros(100), np.zeros((2, clocks)),
                   np.concatenate([tone[:-1], [np.nan]]), np.concatenate([[np.inf], tone[1:]])):
        with pytest.raises(ModelError):
            bench.sweep_rms(broken)


def test_error_table_takes_the_decision_noise_as_shaped_quantization(monkeypatch):
    # Decision noise of sigma at the flash adds about sigma^2 / (step^2 / 12) of the ideal loop's own in-band
    # quantization power, since the loop shapes both alike; the ideal loop's quantization error is not quite
    # white, so the check allows a factor below 2 about that.
    monkeypatch.setattr(bench, "LENGTH", 16384)
    monkeypatch.setattr(bench, "TABLE_PHASES", 4)
    bin_number = spectrum.coherent_bin(bench.SUPPRESSION_TONE_HZ, bench.LENGTH)
    parts = {}
    for noise_v in (0.0, 2e-3, 4e-3):
        parameters = perfect_parameters()
        parameters.decision_noise_v = noise_v
        figures = table_figures(bench.print_error_table(parameters, (None, "ideal trip points", None, bin_number)))
        parts[noise_v] = figures["error_decision_uv"]
        expected = figures["ideal_floor_uv"] * noise_v / (0.025 / np.sqrt(12))
        print(f"decision noise {noise_v * 1e3:.0f} mV: {parts[noise_v]:.2f} uV in band, about {expected:.2f} uV "
              f"expected from the ideal loop's {figures['ideal_floor_uv']:.2f} uV")
        if noise_v:
            assert 0.7 * expected < parts[noise_v] < 2 * expected
        for name in ("ktc", "ota_white", "element_mismatch", "dac2"):
            assert abs(figures[f"error_{name}_uv"]) < 1.0, name
    assert parts[0.0] == 0.0
    assert 2.5 < (parts[4e-3] / parts[2e-3]) ** 2 < 6
