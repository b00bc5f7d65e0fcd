"""Injected sets and test-record noise of the model bench."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import model as bench  # noqa: E402
from model import noise  # noqa: E402
from model.modulator import CLOCK_HZ  # noqa: E402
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


def test_record_level_lies_between_two_quantizer_levels():
    levels = [0.1 * (code - 7.5) for code in range(16)]
    below = max(level for level in levels if level < bench.RECORD_INPUT_V)
    above = min(level for level in levels if level > bench.RECORD_INPUT_V)
    print(f"record level {bench.RECORD_INPUT_V} V between {below:.2f} and {above:.2f} V")
    assert min(bench.RECORD_INPUT_V - below, above - bench.RECORD_INPUT_V) >= 0.02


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
    worst = bench.element_recovery(parameters, tmp_path / "between")
    print(f"+0.175 V: worst miss {worst:.2e} %")
    assert worst is not None and worst < 0.005
    monkeypatch.setattr(bench, "RECORD_INPUT_V", 0.05)
    assert bench.element_recovery(parameters, tmp_path / "zero") is None
    assert "refused for 2 of 2 sets" in capsys.readouterr().out


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    # a short run of the whole bench on an ideal loop with a chopped OTA offset
    parameters = ideal_parameters(np.linspace(-0.002, 0.002, 8), offset_v=1e-3, step_gain=1.12)
    monkeypatch.setattr(bench.corner, "parameters", lambda folder: parameters)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    for name, value in (("LENGTH", 8192), ("RECORD_CLOCKS", 2048), ("RECORD_GAP_CLOCKS", 100), ("RANDOM_SEEDS", (11,)),
                        ("TRIP_DRAWS", 1)):
        monkeypatch.setattr(bench, name, value)
    bench.main()
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line and line.split(" = ")[0].isidentifier())
    print(f"figures: {figures}")
    for name in ("sndr_db", "mismatch_suppression_db", "error_pct", "sndr_unchopped_db", "sndr_3mv_db",
                 "overload_margin_mv", "offset_sndr_db", "error_unchopped_pct"):
        assert name in figures, name
        float(figures[name])


def test_dc_bench_runs_a_silent_model_on_block_runs_without_noise(tmp_path, monkeypatch, capsys):
    from benches import modulator_dc
    from model.modulator import simulate

    # a transistor record stood in by the full model, with its own states before clock 24
    full = test_model.Parameters.from_blocks(test_model.block_record(), 27.0, "tt")
    run = simulate(full, np.full(modulator_dc.CLOCKS, modulator_dc.INPUT_V), noise=False)
    codes = [0.0] + [float(code) for code in run.codes[:modulator_dc.CLOCKS - 1]]
    start = modulator_dc.SETTLE_CLOCKS - 2
    values = {name: "0" for name in modulator_dc.FIGURES}
    values |= {"start_i1_v": str(run.first[start]), "start_i2_v": str(run.second[start]), "mean_code": "10"}

    # the bench asks for block runs without the noise estimate and runs the model silent
    record = test_model.block_record()
    del record["noise"]
    asked = {}

    def block_runs(folder, noise=True):
        asked["noise"] = noise
        return test_model.Parameters.from_blocks(record, 27.0, "tt", noise)

    monkeypatch.setattr(modulator_dc.corner, "parameters", block_runs)
    monkeypatch.setattr(modulator_dc, "transistor_run", lambda folder: (values, codes))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    modulator_dc.main()
    out = capsys.readouterr().out
    agreement = [line for line in out.splitlines() if line.startswith("agreement_mv = ")]
    print(agreement)
    assert asked == {"noise": False}
    assert len(agreement) == 1 and float(agreement[0].split(" = ")[1]) == 0.0
