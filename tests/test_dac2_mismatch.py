"""DAC2 unit draws at a corner, its bit share figure and its error table part."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import modulator as bench  # noqa: E402
from model import dac2, spectrum  # noqa: E402
from model.modulator import ModelError  # noqa: E402
import test_model  # noqa: E402
from test_model import ideal_parameters  # noqa: E402
from test_model_bench import plan_in_band_power, plan_loop  # noqa: E402

CELL = ROOT / "cells" / "dac2.spice"
UNIT_F = 15.5e-15


def binary_record(shares=None):
    """A dac2 group of a block record with equal p and n sides of the given bit shares, binary unless given."""
    shares = np.asarray(shares if shares is not None else 2.0 ** np.arange(4) / 15)
    return {"p_f": list(15 * UNIT_F * shares), "n_f": list(15 * UNIT_F * shares)}


def netlist(tmp_path, lines, name="cells.spice"):
    """A netlist of .subckt dac2 with the given unit lines, and another cell around it."""
    path = tmp_path / name
    path.write_text("* cells\n.subckt other a b\nxcp0a a b cap_cmim w=1u l=1u\n.ends other\n"
                    ".subckt dac2 vrefp vrefn vcm topp topn bin0 bin1 bin2 bin3 phi1d phi1db phi2d vdd vss\n"
                    + "\n".join(lines) + "\n.ends dac2\n")
    return path


def unit_lines(width="4.51u", length="4.51u"):
    return [f"xc{side}{bit}{chr(97 + unit)} top{side} b{side}{bit} cap_cmim w={width} l={length}   $ unit"
            for side in "pn" for bit in range(4) for unit in range(2 ** bit)]


# Known-answer DAC2 part
# DAC2 of clock n takes d[n] = sum over bits of dw_b bit_b(code[n]) more from I2's
# integration, into which I1 of clock n - 1 enters times the interstage gain g2, while
# I1 integrates the input times the input gain g1. So d[n] acts as an input of
# -(d[n + 1] - d[n]) / (g1 g2), which the ideal loop passes to the levels two clocks
# late: the levels gain -(d[n - 1] - d[n - 2]) / (g1 g2), DAC2's error shaped by
# 1 - z^-1 and referred through both integrators' gains.
def predicted_part_v(weights_v, bin_number):
    """In-band rms of the referred DAC2 error sequence of the plan's ideal loop, over the table's phases."""
    errors_v = np.asarray(weights_v) - 0.05 * 2.0 ** np.arange(4)
    powers = []
    for phase in 2 * np.pi * np.arange(bench.TABLE_PHASES) / bench.TABLE_PHASES:
        inputs = np.concatenate([np.zeros(bench.WARM_UP),
                                 spectrum.tone(bench.AMPLITUDE_V, bin_number, bench.LENGTH, phase)])
        codes, _ = plan_loop(inputs, [0.02] * 8, [0.02] * 8)
        bits = (codes[:, None] >> np.arange(4)) & 1
        error = bits @ errors_v
        referred = -np.diff(np.concatenate([[0.0], error])) / (0.2 * 1.25)
        powers.append(plan_in_band_power(referred[bench.WARM_UP:], bin_number))
    return float(np.sqrt(np.mean(powers)))


def table_part_v(weights_v, bin_number):
    parameters = ideal_parameters()
    parameters.dac2_weights_v = list(weights_v)
    table, _, _, _ = bench.error_table(parameters, bin_number, None)
    return float(np.sqrt(table["dac2"][0]))


def test_dac2_part_of_a_planted_msb_error_matches_the_referred_error(monkeypatch):
    monkeypatch.setattr(bench, "LENGTH", 16384)
    monkeypatch.setattr(bench, "TABLE_PHASES", 2)
    bin_number = spectrum.coherent_bin(bench.SUPPRESSION_TONE_HZ, bench.LENGTH)
    share = 0.001
    parts = {}
    for name, planted in (("planted", share), ("doubled", 2 * share), ("reversed", -share), ("removed", 0.0)):
        weights = 0.75 * dac2.planted_shares(3, planted)
        parts[name] = table_part_v(weights, bin_number)
        predicted = predicted_part_v(weights, bin_number)
        print(f"MSB share {planted * 100:+.2f} %: table {parts[name] * 1e6:.3f} uV, referred error "
              f"{predicted * 1e6:.3f} uV")
        if planted:
            assert parts[name] == pytest.approx(predicted, rel=0.03)
    assert parts["planted"] > 10e-6
    assert parts["doubled"] == pytest.approx(2 * parts["planted"], rel=0.05)
    assert parts["reversed"] == pytest.approx(parts["planted"], rel=0.05)
    assert parts["removed"] == 0.0


def test_planted_shares_keep_the_total_and_read_as_the_bit_figure():
    # the other bits take the planted share up in proportion, so the planted bit is the worst
    for bit in range(4):
        for share in (2.3e-4, -2.3e-4):
            shares = dac2.planted_shares(bit, share)
            assert shares.sum() == pytest.approx(1.0, abs=1e-15)
            assert dac2.mismatch_pct(binary_record(shares)) == pytest.approx(abs(share) * 100, rel=1e-9)


# DAC2 part figure
def part_bound_v():
    import tomllib
    rows = tomllib.loads((ROOT / "signoff" / "modulator.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == "dac2_part")
    assert row["figure"] == "modulator.dac2_part_uv" and row["unit"] == "uV" and "min" not in row
    return row["max"] * 1e-6


def figure_v(shares, bases=None):
    parameters = ideal_parameters()
    parameters.dac2_weights_v = [float(weight) for weight in 0.75 * np.asarray(shares)]
    parts = bench.dac2_parts(parameters, bases)
    assert sorted(parts) == sorted(spectrum.coherent_bin(tone, bench.LENGTH) for tone in bench.TONES_HZ)
    return parts


def test_dac2_part_passes_one_small_bit_error_and_fails_the_alternating_pattern():
    # each bit at 0.0229 % of the total, alternating in sign, passes the old bit share
    # bound and puts DAC2's part above its line at the 41.63 kHz tone; bit 0 alone at
    # 0.030 % fails the old bound and leaves the part far under it
    binary = 2.0 ** np.arange(4) / 15
    bound = part_bound_v()
    bases = bench.dac2_bases(ideal_parameters())
    alternating = figure_v(binary + np.array([-0.0229, 0.0229, -0.0229, 0.0229]) / 100, bases)
    lowest = figure_v(dac2.planted_shares(0, 0.030 / 100), bases)
    for name, parts in (("alternating 0.0229 %", alternating), ("bit 0 alone 0.030 %", lowest)):
        print(f"{name}: " + ", ".join(f"{part * 1e6:.3f} uV" for part in parts.values())
              + f", bound {bound * 1e6:.0f} uV")
    third = bench.harmonic_bin(3, bench.LENGTH)
    assert max(alternating.values()) == alternating[third] == pytest.approx(39.1e-6, rel=0.02)
    assert max(alternating.values()) > bound
    assert max(lowest.values()) == pytest.approx(5.33e-6, rel=0.02)
    assert max(lowest.values()) < bound
    assert dac2.mismatch_pct(binary_record(binary + np.array([-0.0229, 0.0229, -0.0229, 0.0229]) / 100)) < 0.023
    assert dac2.mismatch_pct(binary_record(dac2.planted_shares(0, 0.030 / 100))) > 0.023


def test_dac2_part_of_a_planted_msb_error_doubles_vanishes_and_keeps_its_size():
    bases = bench.dac2_bases(ideal_parameters())
    share = 0.05 / 100
    parts = {name: figure_v(dac2.planted_shares(3, planted), bases) for name, planted in
             (("planted", share), ("doubled", 2 * share), ("reversed", -share), ("removed", 0.0))}
    for name, values in parts.items():
        print(f"MSB share {name}: " + ", ".join(f"{value * 1e6:.3f} uV" for value in values.values()))
    for number in parts["planted"]:
        assert parts["planted"][number] > 2e-6
        assert parts["doubled"][number] == pytest.approx(2 * parts["planted"][number], rel=0.05)
        assert parts["removed"][number] == 0.0

    # Reversed, a part of a few uV keeps its cross term with the tone's own quantization, 7 % at 99.98 kHz,
    # so its size is held at the first rows' tones and at the figure, the worst tone.
    for number in [spectrum.coherent_bin(tone, bench.LENGTH) for tone in (20e3, 120e3)]:
        assert parts["reversed"][number] == pytest.approx(parts["planted"][number], rel=0.05)
    figures = {name: max(values.values()) for name, values in parts.items()}
    assert figures["reversed"] == pytest.approx(figures["planted"], rel=0.05)
    assert figures["doubled"] == pytest.approx(2 * figures["planted"], rel=0.05)


@pytest.mark.parametrize("weights", [None, [0.05, 0.1, 0.2], [0.05, float("nan"), 0.2, 0.4], [0.05, -0.1, 0.2, 0.4],
                                     ["x", 0.1, 0.2, 0.4]])
def test_dac2_part_of_missing_or_garbled_weights_fails(weights):
    parameters = ideal_parameters()
    parameters.dac2_weights_v = weights
    with pytest.raises(ModelError, match="DAC2 weights"):
        bench.dac2_parts(parameters)


# Unit draws
def test_unit_areas_come_from_the_netlist_subcircuit(tmp_path):
    areas = dac2.unit_areas(CELL)
    counts = {side: [len(units) for units in areas[side]] for side in dac2.SIDES}
    print(f"cells/dac2.spice: {counts} units, {areas['p'][0][0]:.4f} um2 a unit")
    assert counts == {"p": [1, 2, 4, 8], "n": [1, 2, 4, 8]}
    assert all(area == pytest.approx(4.51 ** 2) for side in areas.values() for bit in side for area in bit)
    assert dac2.unit_sigma(4.51 ** 2) == pytest.approx(0.01 / 4.51)

    # a continued line and another cell's cap_cmim of the same name
    lines = unit_lines()
    lines[0] = "xcp0a topp bp0 cap_cmim\n+ w=9.02u l=4.51u"
    areas = dac2.unit_areas(netlist(tmp_path, lines))
    assert areas["p"][0] == [pytest.approx(9.02 * 4.51)] and areas["n"][0] == [pytest.approx(4.51 ** 2)]


@pytest.mark.parametrize("change", ["no length", "an expression", "no bit 2 on the n side", "another node",
                                    "no subcircuit", "no file"])
def test_a_missing_or_unreadable_unit_stops_the_model(tmp_path, change):
    lines = unit_lines()
    if change == "no length":
        lines[5] = lines[5].replace(" l=4.51u", "")
    elif change == "an expression":
        lines[5] = lines[5].replace("w=4.51u", "w={unit_w}")
    elif change == "no bit 2 on the n side":
        lines = [line for line in lines if not line.startswith("xcn2")]
    elif change == "another node":
        lines[5] = lines[5].replace("bp2", "bp1")
    path = netlist(tmp_path, lines)
    if change == "no subcircuit":
        path.write_text(path.read_text().replace(".subckt dac2 ", ".subckt dac3 "))
    elif change == "no file":
        path = tmp_path / "missing.spice"
    with pytest.raises(ModelError) as error:
        dac2.unit_areas(path)
    print(f"{change}: {error.value}")


def test_units_that_do_not_make_up_the_measured_bits_stop_the_model():
    areas = dac2.unit_areas(CELL)
    record = binary_record()
    record["p_f"][3] /= 2
    with pytest.raises(ModelError, match="unit counts"):
        dac2.drawn(record, areas, 1)


def test_fixed_seeds_draw_the_same_units_and_each_draw_its_own():
    areas = dac2.unit_areas(CELL)
    record = binary_record()
    first = dac2.drawn(record, areas, bench.DAC2_SEED + 1)
    assert dac2.drawn(record, areas, bench.DAC2_SEED + 1) == first
    draws = [dac2.drawn(record, areas, bench.DAC2_SEED + draw) for draw in range(1, 5)]
    print("\n".join(f"draw {number}: worst bit {dac2.mismatch_pct(draw):.4f} %" for number, draw in enumerate(draws, 1)))
    assert len({tuple(draw["p_f"] + draw["n_f"]) for draw in draws}) == 4
    assert all(draw != record for draw in draws)

    # each bit moves by its units' mean error
    errors = dac2.unit_errors(areas, bench.DAC2_SEED + 1)
    for side in dac2.SIDES:
        for bit in range(4):
            assert first[f"{side}_f"][bit] == pytest.approx(record[f"{side}_f"][bit] * np.mean(1 + errors[side][bit]),
                                                            rel=1e-12)


def test_drawn_sigma_follows_the_kit_formula_for_the_area(tmp_path):
    # bit 0 of the p side at four times the unit area, so half the sigma
    lines = unit_lines()
    lines[0] = "xcp0a topp bp0 cap_cmim w=9.02u l=9.02u"
    areas = dac2.unit_areas(netlist(tmp_path, lines))
    record = binary_record()
    draws = np.array([[dac2.drawn(record, areas, seed)[name][bit] for name, bit in
                       (("p_f", 0), ("n_f", 0), ("n_f", 3))] for seed in range(4000)])
    sigmas = (draws / np.array([record["p_f"][0], record["n_f"][0], record["n_f"][3]]) - 1).std(axis=0)
    expected = [0.01 / 9.02, 0.01 / 4.51, 0.01 / 4.51 / np.sqrt(8)]
    print(f"drawn sigmas {np.round(sigmas * 100, 4).tolist()} %, kit {np.round(np.array(expected) * 100, 4).tolist()} %")
    assert sigmas == pytest.approx(expected, rel=0.04)


def corner_draws(monkeypatch, seed=None, cells=CELL):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    if seed:
        monkeypatch.setenv("SIGNOFF_SEED", seed)
    else:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    parameters = ideal_parameters()
    return parameters, bench.trip_draws(parameters, test_model.block_record())


def test_a_corner_draws_dac2_beside_every_trip_draw(monkeypatch):
    parameters, draws = corner_draws(monkeypatch)
    areas = dac2.unit_areas(CELL)
    assert len(draws) == bench.TRIP_DRAWS
    for number, (name, (errors, model)) in enumerate(draws.items(), 1):
        expected = dac2.weights(dac2.drawn(test_model.block_record()["dac2"], areas, bench.DAC2_SEED + number), 0.75)
        print(f"{name}: DAC2 {np.round(model.dac2_weights_v, 6).tolist()} V")
        assert "trip points at 1 mV" in name and "DAC2 units at 0.222 %" in name
        assert np.array_equal(errors, bench.draw_errors(number))
        assert model.dac2_weights_v == expected != parameters.dac2_weights_v
        assert sum(model.dac2_weights_v) == pytest.approx(0.75, rel=1e-12)
        assert bench.DAC2_SEED + number not in range(1, bench.SEARCH_DRAWS + 1)
    assert parameters.dac2_weights_v == [0.05, 0.1, 0.2, 0.4]

    # the corner's netlist must be there
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(ModelError, match="SIGNOFF_NETLIST"):
        bench.trip_draws(parameters, test_model.block_record())


def test_a_sample_adds_no_dac2_draw(monkeypatch):
    # no netlist is read, since the sample's DAC2 is its own
    parameters, draws = corner_draws(monkeypatch, seed="2", cells=ROOT / "missing.spice")
    print(draws)
    assert list(draws) == ["the sample's own trip points and DAC2"]
    errors, model = draws["the sample's own trip points and DAC2"]
    assert errors is None and model is parameters


# Bit share figure
def test_figure_of_a_binary_dac2_reads_zero():
    assert dac2.mismatch_pct(binary_record()) == 0.0
    assert dac2.mismatch_pct(test_model.block_record()["dac2"]) == 0.0


def test_figure_reads_one_bit_off_by_its_share_of_the_total():
    # the p side of the MSB one hundredth of a unit high: 16.01 of 30.01 units
    record = binary_record()
    record["p_f"][3] += 0.01 * UNIT_F
    expected = (16.01 / 30.01 - 8 / 15) * 100
    print(f"MSB p side +0.01 unit: {dac2.mismatch_pct(record):.5f} %, expected {expected:.5f} %")
    assert dac2.mismatch_pct(record) == pytest.approx(expected, rel=1e-6)
    record = binary_record()
    record["n_f"][0] -= 0.01 * UNIT_F
    assert dac2.mismatch_pct(record) == pytest.approx(abs(1.99 / 29.99 - 1 / 15) * 100, rel=1e-6)


def test_figure_takes_the_worse_of_two_unequal_bits_in_both_orders():
    binary = 2.0 ** np.arange(4) / 15
    for shift in ([0.0, 1e-4, -3e-4, 2e-4], [0.0, -3e-4, 1e-4, 2e-4], [0.0, 2e-4, 1e-4, -3e-4]):
        figure = dac2.mismatch_pct(binary_record(binary + np.array(shift)))
        print(f"shares moved by {shift}: {figure:.5f} %")
        assert figure == pytest.approx(0.03, rel=1e-9)


@pytest.mark.parametrize("garbled", [None, {}, {"p_f": [UNIT_F] * 4}, {"p_f": [UNIT_F] * 3, "n_f": [UNIT_F] * 3},
                                     {"p_f": [UNIT_F] * 4, "n_f": [UNIT_F, -UNIT_F, UNIT_F, UNIT_F]},
                                     {"p_f": [UNIT_F] * 4, "n_f": [UNIT_F, float("nan"), UNIT_F, UNIT_F]},
                                     {"p_f": [UNIT_F] * 4, "n_f": ["x", UNIT_F, UNIT_F, UNIT_F]}])
def test_figure_of_a_missing_or_garbled_record_fails(garbled):
    with pytest.raises(ModelError, match="DAC2"):
        dac2.mismatch_pct(garbled)


def test_tone_set_finds_a_bit_error_whose_third_harmonic_lands_at_the_band_edge():
    # bit 2 of the block record's ideal loop 0.0239 % of the total high reads 19.9 uV at 20.14 kHz and
    # 32.0 uV at 41.63 kHz, whose third harmonic falls in the band's top bin
    parameters = test_model.Parameters.from_blocks(test_model.block_record(), 27.0, "ideal loop")
    parameters.dac2_weights_v = [float(weight) for weight in sum(parameters.dac2_weights_v)
                                 * dac2.planted_shares(2, 0.0239 / 100)]
    parts = bench.dac2_parts(parameters)
    third = bench.harmonic_bin(3, bench.LENGTH)
    edge = int(spectrum.BAND_HZ * bench.LENGTH / spectrum.CLOCK_HZ)
    shown = ", ".join(f"{bench.kilohertz(tone)} {part * 1e6:.2f} uV" for tone, part in parts.items())
    print(f"DAC2 part by tone: {shown}")
    assert third in bench.tone_bins() and edge - 3 < 3 * third <= edge
    assert parts[spectrum.coherent_bin(20e3, bench.LENGTH)] == pytest.approx(19.9e-6, abs=0.3e-6)
    assert max(parts.values()) == parts[third] == pytest.approx(32.0e-6, abs=0.3e-6)

    # the two tones of the first rows alone miss it by a third
    old = [spectrum.coherent_bin(tone, bench.LENGTH) for tone in (20e3, 120e3)]
    assert max(parts[tone] for tone in old) < 0.7 * max(parts.values())
