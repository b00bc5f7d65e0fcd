"""Tests of the ngspice runs that the block runs share: the paused session and the retries of a stopped run."""

import pytest

from model.blocks import ngspice


def test_session_reads_values_at_a_pause_and_fails_on_an_error(tmp_path):
    print("running an RC deck in ngspice's pipe mode, paused at 10 ns and at 20 ns")
    session = ngspice.Session("rc", "rc", "v1 a 0 dc 0\nr1 a b 1k\nc1 b 0 1p\n", tmp_path, "/dev/null", "/dev/null")
    try:
        output = session.command("stop when time > 10n\ntran 0.1n 40n 0 1n")
        assert "simulation interrupted" in output
        now, charged = session.values(["time[last]", "v(b)[last]"])
        assert 10e-9 < now < 11e-9 and charged == 0.0
        session.command("alter v1 dc = 1\ndelete all\nstop when time > 20n\nresume")
        session.command("let before = floor(mean(time le 15n) * length(time) + 0.5) - 1")
        now, charged, earlier = session.values(["time[last]", "v(b)[last] - 0.5", "time[before]"])
        # ten time constants of the RC after the step
        assert 20e-9 < now < 21e-9 and charged == pytest.approx(0.5, abs=1e-3)
        assert 14e-9 < earlier <= 15e-9
        with pytest.raises(ngspice.BlockError, match="invalid"):
            session.values(["v(nowhere)[last]"])
    finally:
        session.close()
    assert "alter v1 dc = 1" in (tmp_path / "run.log").read_text()


STOP = "block deck run failed: doAnalyses: TRAN:  Timestep too small; time = 2.8e-08"


def stopping_runs(monkeypatch, stops):
    """Fake block runs: the first stops end on a time step, the next one returns 'done'."""
    calls = []

    def run_text(name, title, body, folder, header, netlist, files=None):
        calls.append(body)
        (folder / "run.log").write_text("log")
        if len(calls) <= stops:
            raise ngspice.BlockError(STOP)
        return "done"

    monkeypatch.setattr(ngspice, "run_text", run_text)
    return calls


def test_a_block_run_that_stops_on_a_time_step_runs_again_with_a_short_first_step(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("block deck\n.control\ntran 0.1n 1u 0 5n uic\n.endc\n")
    calls = stopping_runs(monkeypatch, 1)
    tmp_path.joinpath("run").mkdir()
    assert ngspice.run_deck(deck, tmp_path / "run", "h", "n") == "done"
    print(f"second body: {calls[1].strip()}")
    assert "tran 0.01n 1u" in calls[1] and (tmp_path / "run" / "stopped1.log").is_file()

    # another failure is not run again
    monkeypatch.setattr(ngspice, "run_text", lambda *args, **kwargs: (_ for _ in ()).throw(ngspice.BlockError("no vector")))
    with pytest.raises(ngspice.BlockError, match="no vector"):
        ngspice.run_deck(deck, tmp_path / "run", "h", "n")


def test_a_second_stop_runs_again_with_gear_and_a_third_fails(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("block deck\n.option reltol=1e-3\n.control\ntran 0.1n 1u 0 5n uic\n.endc\n")
    calls = stopping_runs(monkeypatch, 2)
    tmp_path.joinpath("run").mkdir()
    assert ngspice.run_deck(deck, tmp_path / "run", "h", "n") == "done"
    print(f"third body: {calls[2].strip()}")
    assert ".option method=gear\n.control" in calls[2] and "tran 0.1n 1u" in calls[2]
    assert (tmp_path / "run" / "stopped2.log").is_file()
    stopping_runs(monkeypatch, 3)
    with pytest.raises(ngspice.BlockError, match="Timestep too small"):
        ngspice.run_deck(deck, tmp_path / "run", "h", "n")
