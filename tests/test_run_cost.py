"""The cost report of a sign-off build folder"""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import run_cost  # noqa: E402
from model.blocks import loop_filter  # noqa: E402

LOOP_CLOCKS = len(loop_filter.loop_schedule()) + len(loop_filter.level_schedule())
# a silent set's run stops after the fitted clocks and its zero clocks
SILENT_CLOCKS = len(loop_filter.loop_schedule()) + loop_filter.SILENT_ZERO_CLOCKS
FULL_LOG = """block dac1_elements run in blocks/dac1_elements
block dac2_weights run in blocks/dac2_weights
block int1_noise run in blocks/int1_noise
block comparator_noise run in blocks/comparator_noise
block ota_transfer run in blocks/ota_transfer
block loop_filter run in blocks/loop_filter
block dac1_elements run ended after 1 s, 1 s of CPU time, 190 Newton iterations
block dac2_weights run ended after 1 s, 2 s of CPU time, 654 Newton iterations
block int1_noise run ended after 13 s, 13 s of CPU time, 11653 Newton iterations
block comparator_noise run ended after 1 s, 1 s of CPU time, 1152 Newton iterations
block ota_transfer run ended after 37 s, 37 s of CPU time, 53692 Newton iterations
block loop_filter run ended after 115 s, {loop_cpu} s of CPU time, 42386 Newton iterations
block flash_trip run in blocks/flash_trip
block flash_trip run ended after 105 s, 96 s of CPU time, 45829 Newton iterations
flash trip search: 56 levels tested after 8 warm-up clocks, I2 steps corrected by +0.03 mV
transistor run in transistors
transistor run ended after 820 s, 600 s of CPU time, 1000000 Newton iterations
sndr_db = 74.631
model Python CPU: 312.5 s, block runs' parsing and fits included
"""
SILENT_LOG = """read-back whole circuit run in blocks/read_back/circuit
read-back whole circuit run ended after 2 s, 2 s of CPU time
read-back loop_filter run in blocks/read_back/loop_filter
read-back loop_filter run ended after 1 s, 1 s of CPU time
block dac1_elements run in blocks/dac1_elements
block dac2_weights run in blocks/dac2_weights
block ota_transfer run in blocks/ota_transfer
block loop_filter run in blocks/loop_filter
block dac1_elements run ended after 3 s, 1 s of CPU time, 190 Newton iterations
block dac2_weights run ended after 2 s, 1 s of CPU time, 654 Newton iterations
block ota_transfer run ended after 115 s, 39 s of CPU time, 53000 Newton iterations
block loop_filter run ended after 305 s, 130 s of CPU time, 42000 Newton iterations
block flash_trip run in blocks/flash_trip
block flash_trip run ended after 200 s, 82 s of CPU time
block flash_trip run ended before its last clock (see stopped1.log); running it again as the block flash_trip with a short first step and shifted levels run
block flash_trip with a short first step and shifted levels run in blocks/flash_trip
block flash_trip with a short first step and shifted levels run ended after 90 s, 40 s of CPU time, 9000 Newton iterations
flash trip search: 33 levels tested after 8 warm-up clocks, I2 steps corrected by +0.04 mV
transistor run in transistors
transistor run ended after 820 s, 518 s of CPU time, 2000000 Newton iterations
"""
DWA_LOG = """transistor run in transistors
transistor run ended after 505 s, 461 s of CPU time, 74146 Newton iterations
pointer_errors = 0
"""
# The whole circuit: two inverters of two MOSFETs in a cell used twice, a kit MOSFET with m = 4 and a capacitor.
CELLS = """* cells
.subckt inverter a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u   $ pull-down
xp y a vdd vdd sg13_lv_pmos
+ w=2u l=0.13u
.ends inverter
.subckt buffer a y vdd vss
x1 a b vdd vss inverter
x2 b y vdd vss inverter
xc b vss cap_cmim w=5u l=5u
.ends buffer
"""
WHOLE = """* whole circuit
.include {cells}
xbuf in out vdd 0 buffer
xbuf2 out out2 vdd 0 buffer
xwide out2 in 0 0 sg13_lv_nmos w=1u l=0.13u m=4
* xcommented in out vdd 0 buffer
.control
xcontrol not a device
.endc
.end
"""
# nine MOSFETs in the whole circuit, five in a block deck of one buffer and the wide device
WHOLE_MOSFETS = 9
BLOCK = WHOLE.replace("xbuf2 out out2 vdd 0 buffer\n", "")
BLOCK_MOSFETS = 5


def write_decks(condition, names, deck):
    for name in names:
        (condition / name).mkdir(parents=True, exist_ok=True)
        (condition / name / "run.sp").write_text(deck)


def build(tmp_path, full_log=FULL_LOG.format(loop_cpu=LOOP_CLOCKS * 2), silent_log=SILENT_LOG,
          deck="Total iterations = 77\n"):
    (tmp_path / "cells.spice").write_text(CELLS)
    whole, block = (text.format(cells=tmp_path / "cells.spice") for text in (WHOLE, BLOCK))
    spec = tmp_path / "modulator" / "spec"
    for bench, corner, text in (("modulator", "tt", full_log), ("modulator_sine", "tt", silent_log)):
        condition = spec / bench / corner
        condition.mkdir(parents=True)
        (condition / "command.log").write_text(text)
        write_decks(condition, [f"blocks/{name}" for name in run_cost.BLOCKS], block)
        write_decks(condition, ["transistors"], whole)
    for corner, iterations in (("tt", 5), ("ss_hot", 7)):
        condition = spec / "startup" / corner
        condition.mkdir(parents=True)
        (condition / "run.log").write_text(deck + f"Total iterations = {iterations}\n")
        (condition / "run.sp").write_text(block.replace(str(tmp_path / "cells.spice"), "cells.spice"))
        (condition / "cells.spice").write_text(CELLS)
    fault = tmp_path / "modulator" / "faults" / "ota_cascode_length" / "run" / "spec" / "startup" / "tt"
    fault.mkdir(parents=True)
    (fault / "run.log").write_text("Total iterations = 11\n")
    (fault / "run.sp").write_text(whole)
    (spec / "logic" / "tt").mkdir(parents=True)
    (spec / "logic" / "tt" / "command.log").write_text("logic_failures = 0\n")
    condition = spec / "modulator_dwa" / "tt"
    condition.mkdir(parents=True)
    (condition / "command.log").write_text(DWA_LOG)
    write_decks(condition, ["transistors"], whole)
    return tmp_path / "modulator"


def test_mosfets_of_a_known_netlist(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    deck = tmp_path / "whole" / "run.sp"
    deck.parent.mkdir()
    deck.write_text(WHOLE.format(cells="../cells.spice"))
    assert run_cost.mosfet_count(deck) == WHOLE_MOSFETS

    # a third buffer adds four, and a buffer that is left out takes four away
    deck.write_text(WHOLE.format(cells="../cells.spice").replace("xwide", "xbuf3 out2 out3 vdd 0 buffer\nxwide"))
    assert run_cost.mosfet_count(deck) == WHOLE_MOSFETS + 4
    deck.write_text(BLOCK.format(cells="../cells.spice"))
    assert run_cost.mosfet_count(deck) == BLOCK_MOSFETS

    # a deck that includes a cell of the netlist again counts it once
    deck.write_text(WHOLE.format(cells="../cells.spice").replace(".control", ".include ../cells.spice\n.control"))
    assert run_cost.mosfet_count(deck) == WHOLE_MOSFETS


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("xbuf in out vdd 0 buffer", "xbuf in out vdd 0 bufer"), "subcircuit bufer"),
    (lambda text: text.replace("cells.spice", "missing.spice"), "cannot be read"),
    (lambda text: text.replace(".end\n", ".subckt buffer a\n.ends\n.end\n"), "defined 2 times with 0, 4 MOSFETs"),
    (lambda text: text.replace("xbuf in out vdd 0 buffer", "xbuf w=1u"), "names no subcircuit"),
])
def test_a_netlist_that_cannot_be_counted_stops_the_report(tmp_path, change, message):
    (tmp_path / "cells.spice").write_text(CELLS)
    deck = tmp_path / "run.sp"
    deck.write_text(change(WHOLE.format(cells="cells.spice")))
    with pytest.raises(run_cost.CostError, match=message):
        run_cost.mosfet_count(deck)


def test_counted_schedule_and_evaluations_of_a_full_and_a_silent_set(tmp_path):
    folder = build(tmp_path)
    lines = run_cost.report(folder)
    print("\n".join(lines))
    full = next(line for line in lines if line.startswith("| modulator tt |"))
    silent = next(line for line in lines if line.startswith("| modulator_sine tt"))
    # the loop filter run at 2 s a clock, the trip search's 64 clocks at 1.5 s
    assert f"| {LOOP_CLOCKS} x 2.00 |" in full and "| 64 (56) x 1.50 |" in full
    cpu = (1 + 2 + 13 + 1 + 37 + 2 * LOOP_CLOCKS + 96) / 60
    assert f"| 37 | 17 | 0 | {cpu:.2f} | 10.00 |" in full and "| full |" in full
    # both tries of the trip search count, 122 s over 41 clocks, and the transistor run stands apart
    assert "| 41 (33) x 2.98 |" in silent and "| silent |" in silent and "(a run tried again)" in silent
    assert f"| {SILENT_CLOCKS} x {130 / SILENT_CLOCKS:.2f} |" in silent
    assert f"| 39 | 2 | 3 | {(1 + 1 + 39 + 130 + 122 + 3) / 60:.2f} | 8.63 |" in silent

    # each run's MOSFETs times its iterations; the stopped try printed none, so the silent set's count is a
    # least one, and the read-back runs count nothing
    full_blocks = 190 + 654 + 11653 + 1152 + 53692 + 42386 + 45829
    assert full.endswith(f"| {full_blocks + 1000000} | {(BLOCK_MOSFETS * full_blocks + WHOLE_MOSFETS * 1e6) / 1e6:.1f} |")
    silent_blocks = 190 + 654 + 53000 + 42000 + 9000
    assert silent.endswith(f"| at least {silent_blocks + 2000000} | "
                           f"at least {(BLOCK_MOSFETS * silent_blocks + WHOLE_MOSFETS * 2e6) / 1e6:.1f} |")
    assert "| modulator | tt | transistor | 9 | 1000000 | 9.0 | 600 |" in lines
    assert "| modulator_sine | tt | block flash_trip | 5 | at least 0 | at least 0.0 | 82 |" in lines
    assert not any("read-back" in line for line in lines if line.startswith("| modulator_sine | tt |"))

    # deck runs count their run.sp beside the log's last rusage line, and the bench without block runs its run
    assert "| startup | ss_hot | deck | 5 | 7 | 0.0 |  |" in lines
    assert "| startup | 2 | 0.0 | 0.0 |" in lines
    assert "| modulator_dwa | tt | transistor | 9 | 74146 | 0.7 | 461 |" in lines
    assert "model Python CPU at modulator tt: 5.21 minutes" in lines

    # a planted fault's runs count under its name
    assert "| fault ota_cascode_length: startup | tt | deck | 9 | 11 | 0.0 |  |" in lines
    total = (BLOCK_MOSFETS * (full_blocks + silent_blocks + 12) + WHOLE_MOSFETS * (3e6 + 74146 + 11)) / 1e6
    assert f"configuration modulator: at least {total:.1f} million MOSFET evaluations" in lines
    assert run_cost.total_line([run_cost.read(folder)] * 2) == f"sign-off run: at least {2 * total:.1f} million MOSFET evaluations"


@pytest.mark.parametrize("change, message", [
    (lambda logs: (logs[0].replace(", 42386 Newton iterations", ""), logs[1]), "no Newton iterations"),
    (lambda logs: (logs[0], logs[1].replace("518 s of CPU time, 2000000 Newton iterations", "518 s of CPU time")),
     "no Newton iterations"),
    (lambda logs: (logs[0].replace("115 s, ", "115s, "), logs[1]), "unread run line"),
    (lambda logs: (logs[0].replace("block int1_noise", "block int2_noise"), logs[1]), "unknown block run"),
    (lambda logs: (logs[0], logs[1].replace("block ota_transfer run ended", "block ota_transfer run stopped")),
     "no end of the ota_transfer run"),
    (lambda logs: (logs[0].replace("flash trip search: 56", "flash trip search: many"), logs[1]),
     "readable flash trip search"),
    (lambda logs: (logs[0].replace("transistor run in transistors\n", ""), logs[1]), "does not say where"),
    (lambda logs: (logs[0].replace("transistor run in transistors", "transistor run in elsewhere"), logs[1]),
     "cannot be read"),
    (lambda logs: (logs[0].replace("model Python CPU: 312.5 s", "model Python CPU: long"), logs[1]),
     "readable model Python CPU"),
])
def test_garbled_or_missing_figures_stop_the_report(tmp_path, change, message):
    full_log, silent_log = change((FULL_LOG.format(loop_cpu=100), SILENT_LOG))
    with pytest.raises(run_cost.CostError, match=message):
        run_cost.report(build(tmp_path, full_log, silent_log))


def test_deck_without_iterations_and_missing_folder_stop_the_report(tmp_path):
    folder = build(tmp_path)
    (folder / "spec" / "startup" / "tt" / "run.log").write_text("Total analysis time (seconds) = 1\n")
    with pytest.raises(run_cost.CostError, match="no 'Total iterations' line"):
        run_cost.report(folder)
    (folder / "spec" / "startup" / "tt" / "run.log").write_text("Total iterations = 5\n")
    (folder / "spec" / "startup" / "tt" / "run.sp").unlink()
    with pytest.raises(run_cost.CostError, match="cannot be read"):
        run_cost.report(folder)
    with pytest.raises(run_cost.CostError, match="is missing"):
        run_cost.report(tmp_path / "nothing")
    result = subprocess.run([sys.executable, str(Path(run_cost.__file__))], capture_output=True, text=True)
    assert result.returncode != 0 and "give one or more" in result.stderr


def test_share_of_the_cores_from_the_shell_times():
    # 10 minutes of user and 2 of system time over 100 s of wall on 8 cores keep 90 % of them busy
    times = "0m0.012s 0m0.004s\n10m0.000s 2m0.000s\n"
    line = run_cost.share_line(times, 100, 8)
    print(line)
    assert line == "sign-off run: 12.0 CPU minutes (10.0 user, 2.0 system) in 1.7 minutes on 8 cores, 90.0 % of the cores kept busy"
    assert "45.0 %" in run_cost.share_line(times, 200, 8) and "180.0 %" in run_cost.share_line(times, 100, 4)

    # the shell's own first line does not count, and a garbled, missing or empty figure stops the report
    assert run_cost.share_line("9m0.000s 9m0.000s\n10m0.000s 2m0.000s", 100, 8) == line
    for text, wall, cores in ((times.splitlines()[1], 100, 8), ("0m0s 0m0s\n10m 2m", 100, 8), (times, 0, 8),
                              (times, 100, 0), (times, "long", 8)):
        with pytest.raises(run_cost.CostError):
            run_cost.share_line(text, wall, cores)


def test_main_prints_the_share_after_the_cost(tmp_path, capsys):
    folder = build(tmp_path)
    (tmp_path / "times.txt").write_text("0m0.012s 0m0.004s\n10m0.000s 2m0.000s\n")
    run_cost.main(["--times", str(tmp_path / "times.txt"), "--wall", "100", "--cores", "8", str(folder)])
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2].startswith("sign-off run: at least ") and lines[-1].endswith("90.0 % of the cores kept busy")
    with pytest.raises(run_cost.CostError, match="cannot be read"):
        run_cost.main(["--times", str(tmp_path / "none.txt"), "--wall", "100", "--cores", "8", str(folder)])
    with pytest.raises(run_cost.CostError, match="before the build folders"):
        run_cost.main(["--times", str(tmp_path / "times.txt"), str(folder)])
