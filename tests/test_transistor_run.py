"""Retry of a whole-circuit run that stops on a time step."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, corner  # noqa: E402
from model.blocks import ngspice  # noqa: E402
from model.modulator import ModelError  # noqa: E402

LOG = "points_per_clock = 180\ndc_error_mv = 1.04\n"


@pytest.fixture
def deck(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    path = tmp_path / "deck.sp"
    path.write_text("test deck\n.control\nset xtrtol=7\ntran 1n 1u\n.endc\n")
    return path


def fake_runs(monkeypatch, outcomes):
    calls = []

    def run_text(name, title, body, folder, header, netlist, files=None):
        calls.append((body, Path(folder)))
        outcome = outcomes[len(calls) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(ngspice, "run_text", run_text)
    return calls


def test_a_clean_run_is_taken_as_it_is(deck, tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, [LOG])
    _, values, folder = corner.transistor_run(deck, tmp_path / "transistors", ["dc_error_mv"])
    assert values["dc_error_mv"] == "1.04"
    assert folder == tmp_path / "transistors"
    assert len(calls) == 1 and "set xtrtol=7" in calls[0][0]


def test_a_time_step_stop_runs_again_with_a_short_first_step(deck, tmp_path, monkeypatch):
    stop = blocks.BlockError("transistor run failed: doAnalyses: TRAN:  Timestep too small; time = 2.4e-08")
    calls = fake_runs(monkeypatch, [stop, LOG])
    _, values, folder = corner.transistor_run(deck, tmp_path / "transistors", ["dc_error_mv"])
    print(f"second run in {folder}")
    assert folder == tmp_path / "transistors" / "short_start"
    assert len(calls) == 2
    assert "set xtrtol=7" in calls[1][0] and "tran 0.1n 1u" in calls[1][0]
    assert values["dc_error_mv"] == "1.04"


def test_a_short_start_runs_first_with_the_short_step_and_falls_back_to_trtol_1(deck, tmp_path, monkeypatch):
    stop = blocks.BlockError("transistor run failed: doAnalyses: TRAN:  Timestep too small; time = 1.29e-05")
    calls = fake_runs(monkeypatch, [stop, LOG])
    _, values, folder = corner.transistor_run(deck, tmp_path / "transistors", ["dc_error_mv"], short_start=True)
    assert [path for _, path in calls] == [tmp_path / "transistors" / "short_start", tmp_path / "transistors" / "trtol1"]
    assert "tran 0.1n 1u" in calls[0][0] and "set xtrtol=7" in calls[0][0]
    assert "set xtrtol=7" not in calls[1][0]
    assert folder == tmp_path / "transistors" / "trtol1"


def test_a_second_stop_runs_again_at_trtol_1(deck, tmp_path, monkeypatch):
    stop = blocks.BlockError("transistor run failed: doAnalyses: TRAN:  Timestep too small; time = 2.4e-08")
    calls = fake_runs(monkeypatch, [stop, stop, LOG])
    _, values, folder = corner.transistor_run(deck, tmp_path / "transistors", ["dc_error_mv"])
    print(f"third run in {folder}")
    assert folder == tmp_path / "transistors" / "trtol1"
    assert len(calls) == 3
    assert "set xtrtol=7" not in calls[2][0] and "tran 1n 1u" in calls[2][0]
    assert values["dc_error_mv"] == "1.04"


def test_a_deck_without_its_first_step_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    path = tmp_path / "deck.sp"
    path.write_text("test deck\n.control\nset xtrtol=7\ntran 2n 1u\n.endc\n")
    fake_runs(monkeypatch, [LOG])
    with pytest.raises(ModelError, match="tran 1n"):
        corner.transistor_run(path, tmp_path / "transistors", ["dc_error_mv"])


def test_other_failures_and_a_second_stop_fail(deck, tmp_path, monkeypatch):
    fake_runs(monkeypatch, [blocks.BlockError("transistor run failed: no such vector")])
    with pytest.raises(blocks.BlockError, match="no such vector"):
        corner.transistor_run(deck, tmp_path / "one", ["dc_error_mv"])
    stop = blocks.BlockError("Timestep too small")
    fake_runs(monkeypatch, [stop, stop, stop])
    with pytest.raises(blocks.BlockError):
        corner.transistor_run(deck, tmp_path / "two", ["dc_error_mv"])
    fake_runs(monkeypatch, ["points_per_clock = 180\n"])
    with pytest.raises(ModelError, match="dc_error_mv"):
        corner.transistor_run(deck, tmp_path / "three", ["dc_error_mv"])


def test_a_deck_without_its_step_control_is_refused(deck, tmp_path, monkeypatch):
    deck.write_text("test deck\n.control\ntran 1n 1u\n.endc\n")
    fake_runs(monkeypatch, [LOG])
    with pytest.raises(ModelError, match="step control"):
        corner.transistor_run(deck, tmp_path / "transistors", ["dc_error_mv"])
