"""Progress of ngspice runs and of make run."""

import os
import stat
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, corner  # noqa: E402
from model.blocks import ngspice  # noqa: E402
from model.modulator import ModelError  # noqa: E402

TRACE_HEADER = '\x1b[H\x1b[2J\tExecution trace (remove with the "delete" command)\x1b[K'


def stand_in(folder, name, script):
    """An executable Python script on a PATH of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(f"#!{sys.executable}\n" + textwrap.dedent(script))
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return folder


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice that prints a trace of the given times, a figure and a note on stderr, and exits with code."""
    def install(times, code=0):
        lines = [line for value in times for line in (TRACE_HEADER, f"        time: {value:g}\x1b[K")]
        bin_folder = stand_in(tmp_path / "bin", "ngspice", f"""
            import sys
            print("Circuit: * fake")
            for line in {lines!r}:
                print(line)
            print("dc_error_mv = 1.04")
            print("Note: from stderr", file=sys.stderr)
            sys.exit({code})
            """)
        monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    return install


def clock_time(clock, share=0.5):
    return ngspice.FIRST_RISE_S + (clock + share) * ngspice.CLOCK_S


def test_traced_clocks_are_said_every_ten_and_left_out_of_the_log(fake_ngspice, tmp_path, capsys):
    fake_ngspice([clock_time(clock) for clock in range(25)] + [clock_time(25, 0.0)])
    body = ".param clock_count=25\n.control\ntrace time\n.endc"
    log = ngspice.run_text("transistor", "fake", body, tmp_path / "run", "h", "n")
    said = capsys.readouterr().out
    print(said)
    assert log == "Circuit: * fake\ndc_error_mv = 1.04\nNote: from stderr\n"
    assert (tmp_path / "run" / "run.log").read_text() == log
    assert "transistor run at clock 10 of 25 after" in said
    assert "transistor run at clock 20 of 25 after" in said
    assert said.count(" at clock ") == 2
    assert "transistor run ended after" in said and "s of CPU time" in said


def test_a_clock_is_said_only_once_its_phase_1_rise_has_passed(fake_ngspice, tmp_path, capsys):
    fake_ngspice([clock_time(9, 0.99), clock_time(10, 0.01), clock_time(19, 0.99), clock_time(31, 0.01)])
    ngspice.run_text("transistor", "fake", ".control\n.endc", tmp_path / "run", "h", "n")
    said = [line for line in capsys.readouterr().out.splitlines() if " at clock " in line]
    print("\n".join(said))
    assert [line.split(" at clock ")[1].split()[0] for line in said] == ["10", "31"]
    assert all(" of " not in line for line in said)


def test_a_failed_run_says_its_exit_code_and_stops(fake_ngspice, tmp_path, capsys):
    fake_ngspice([clock_time(0)], code=1)
    with pytest.raises(ngspice.BlockError, match="exit code 1"):
        ngspice.run_text("block fake", "fake", ".control\n.endc", tmp_path / "run", "h", "n")
    said = capsys.readouterr().out
    print(said)
    assert "block fake run ended after" in said and "exit code 1" in said
    assert "trace" not in (tmp_path / "run" / "run.log").read_text()


RC_BODY = """v1 in 0 pulse(0 1 5n 1n 1n 60n 125n)
r1 in out 10k
c1 out 0 1p
.param clock_count=30
.control
{trace}tran 0.1n 3.8u
meas tran high find v(out) at=3.0645u
meas tran low find v(out) at=3.1245u
let points = length(time)
print points
.endc"""


@pytest.mark.parametrize("terminal", ["xterm", None, "dumb"])
def test_a_traced_rc_deck_gives_the_untraced_figures(tmp_path, capsys, monkeypatch, terminal):
    print(f"running the RC deck with TERM {terminal}")
    if terminal is None:
        monkeypatch.delenv("TERM", raising=False)
    else:
        monkeypatch.setenv("TERM", terminal)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    logs = {}
    for trace in ("", "trace time\n"):
        folder = tmp_path / ("traced" if trace else "plain")
        logs[trace] = ngspice.run_text("rc", "rc deck", RC_BODY.format(trace=trace), folder,
                                       tmp_path / "header.spice", tmp_path / "cells.spice")
    said = capsys.readouterr().out
    print(said)
    figures = [[line for line in log.splitlines() if line.startswith(("high", "low", "points"))]
               for log in logs.values()]
    assert len(figures[0]) == 3 and figures[0] == figures[1]
    assert "rc run at clock 20 of 30" in said and said.count(" at clock ") == 3
    assert "Execution trace" not in logs["trace time\n"]


SIGNOFF = """
    import os, sys, time
    folder = sys.argv[sys.argv.index("--out") + 1]
    log = os.path.join(folder, "spec", "modulator", "tt", "command.log")
    print("signoff stand-in started", flush=True)
    if os.environ.get("STAND_IN_LOG") != "none":
        os.makedirs(os.path.dirname(log), exist_ok=True)
        with open(log, "w") as file:
            for line in ["block loop_filter run in here", "transistor run at clock 10 of 120 after 9 s",
                         "clock codes: 0 13 10", "clock pointers: 0 0 0", "supply power (mW): 0.69",
                         "dc_error_mv = 0", "power_mw = 0.757",
                         "mean code over clocks 24 to 119: transistors 10.0000, model 10.0000",
                         "agreement_mv = 0.0000"][:int(os.environ.get("STAND_IN_LINES", "9"))]:
                file.write(line + "\\n")
                file.flush()
                time.sleep(0.2)
    print("signoff stand-in ended", flush=True)
    sys.exit(int(os.environ.get("STAND_IN_CODE", "0")))
    """


def make_run(tmp_path, **settings):
    bin_folder = stand_in(tmp_path / "bin", "signoff", SIGNOFF)
    environment = dict(os.environ, PATH=f"{bin_folder}{os.pathsep}{os.environ['PATH']}", **settings)
    done = subprocess.run(["make", "--no-print-directory", "-o", "logic", "-o", "layout", "run",
                           f"RUN_DIR={tmp_path / 'out'}"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    print(done.stdout, done.stderr)
    return done


def test_make_run_shows_the_log_as_it_grows_and_then_the_figures(tmp_path):
    done = make_run(tmp_path)
    assert done.returncode == 0
    shown, _, summary = done.stdout.partition("Modulator bench at tt")
    assert "transistor run at clock 10 of 120" in shown and "agreement_mv = 0.0000" in shown
    assert shown.index("block loop_filter") < shown.index("signoff stand-in ended")
    assert summary.splitlines()[1:] == ["clock codes: 0 13 10", "clock pointers: 0 0 0",
                                        "mean code over clocks 24 to 119: transistors 10.0000, model 10.0000",
                                        "dc_error_mv = 0", "supply power (mW): 0.69", "power_mw = 0.757",
                                        "agreement_mv = 0.0000"]


def test_make_run_keeps_the_failure_of_signoff(tmp_path):
    done = make_run(tmp_path, STAND_IN_CODE="1", STAND_IN_LINES="4")
    assert done.returncode != 0 and "Error 1" in done.stderr
    assert "holds no line 'agreement_mv = '" in done.stderr


def test_make_run_fails_without_the_bench_log(tmp_path):
    done = make_run(tmp_path, STAND_IN_LOG="none")
    assert done.returncode != 0 and "left no bench log" in done.stderr


def test_make_run_fails_when_a_figure_is_missing_though_signoff_passed(tmp_path):
    done = make_run(tmp_path, STAND_IN_LINES="8")
    assert done.returncode != 0 and "holds no line 'agreement_mv = '" in done.stderr


def test_every_transistor_try_traces_time_inside_its_control_block(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    bodies = []

    def run_text(name, title, body, folder, header, netlist, files=None):
        bodies.append(body)
        if len(bodies) < 3:
            raise blocks.BlockError("transistor run failed: Timestep too small")
        return "dc_error_mv = 0\n"

    monkeypatch.setattr(ngspice, "run_text", run_text)
    deck = tmp_path / "deck.sp"
    deck.write_text("test deck\n.control\nset xtrtol=7\ntran 1n 1u\n.endc\n")
    corner.transistor_run(deck, tmp_path / "transistors", ["dc_error_mv"])
    print(f"{len(bodies)} tries, each with a trace")
    assert len(bodies) == 3 and all(body.startswith(".control\ntrace time\n") for body in bodies)
    assert all(body.count("trace time") == 1 for body in bodies)

    deck.write_text("test deck\nset xtrtol=7\ntran 1n 1u\n")
    with pytest.raises(ModelError, match="no .control block"):
        corner.transistor_run(deck, tmp_path / "again", ["dc_error_mv"])


def test_newton_iterations_read_from_the_last_rusage_line():
    """The iterations that a run's log gives are the last 'Total iterations' line's; a log without one gives none."""
    log = "Total iterations = 12\nTransient iterations = 10\nTotal iterations = 3456\nTransient timepoints = 99\n"
    assert ngspice.newton_iterations(log) == ", 3456 Newton iterations"
    assert ngspice.newton_iterations("Transient iterations = 10\n") == ""
    assert ngspice.newton_iterations("Total iterations = many\n") == ""
