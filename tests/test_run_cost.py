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
MODEL_LOG = """block dac1_elements run ended after 1 s, 1 s of CPU time, 190 Newton iterations
block dac2_weights run ended after 1 s, 2 s of CPU time, 654 Newton iterations
block int1_noise run ended after 13 s, 13 s of CPU time, 11653 Newton iterations
block ota_transfer run ended after 37 s, 37 s of CPU time, 53692 Newton iterations
block loop_filter run ended after 115 s, {loop_cpu} s of CPU time, 42386 Newton iterations
block flash_trip run ended after 105 s, 96 s of CPU time, 45829 Newton iterations
flash trip search: 56 levels tested after 8 warm-up clocks, I2 steps corrected by +0.03 mV
sndr_db = 74.631
"""
DC_LOG = """read-back whole circuit run ended after 2 s, 2 s of CPU time
read-back loop_filter run ended after 1 s, 1 s of CPU time
block dac1_elements run ended after 3 s, 1 s of CPU time, 190 Newton iterations
block dac2_weights run ended after 2 s, 1 s of CPU time, 654 Newton iterations
block ota_transfer run ended after 115 s, 39 s of CPU time, 53000 Newton iterations
block loop_filter run ended after 305 s, 130 s of CPU time, 42000 Newton iterations
block flash_trip run ended after 200 s, 82 s of CPU time
block flash_trip run ended before its last clock (see stopped1.log); running it again as the block flash_trip with a short first step and shifted levels run
block flash_trip with a short first step and shifted levels run ended after 90 s, 40 s of CPU time, 9000 Newton iterations
flash trip search: 33 levels tested after 8 warm-up clocks, I2 steps corrected by +0.04 mV
transistor run ended after 820 s, 518 s of CPU time, 2000000 Newton iterations
"""


DWA_LOG = """transistor run in transistors
transistor run ended after 505 s, 461 s of CPU time, 74146 Newton iterations
pointer_errors = 0
"""


def build(tmp_path, model_log=MODEL_LOG.format(loop_cpu=LOOP_CLOCKS * 2), dc_log=DC_LOG, deck="Total iterations = 77\n"):
    spec = tmp_path / "modulator" / "spec"
    for bench, corner, text in (("model", "tt", model_log), ("modulator_dc", "ss_hot", dc_log)):
        (spec / bench / corner).mkdir(parents=True)
        (spec / bench / corner / "command.log").write_text(text)
    for corner, iterations in (("tt", 5), ("ss_hot", 7)):
        (spec / "startup" / corner).mkdir(parents=True)
        (spec / "startup" / corner / "run.log").write_text(deck + f"Total iterations = {iterations}\n")
    (spec / "logic" / "tt").mkdir(parents=True)
    (spec / "logic" / "tt" / "command.log").write_text("logic_failures = 0\n")
    (spec / "modulator_dwa" / "tt" / "transistors").mkdir(parents=True)
    (spec / "modulator_dwa" / "tt" / "command.log").write_text(DWA_LOG)
    (spec / "modulator_dwa" / "tt" / "transistors" / "run.log").write_text("Total iterations = 74146\n")
    return tmp_path / "modulator"


def test_counted_schedule_of_a_full_and_a_silent_set(tmp_path):
    lines = run_cost.report(build(tmp_path))
    print("\n".join(lines))
    model = next(line for line in lines if line.startswith("| model tt |"))
    dc = next(line for line in lines if line.startswith("| modulator_dc ss_hot"))
    # the loop filter run at 2 s a clock, the trip search's 64 clocks at 1.5 s
    assert f"| {LOOP_CLOCKS} x 2.00 |" in model and "| 64 (56) x 1.50 |" in model
    cpu = (1 + 2 + 13 + 37 + 2 * LOOP_CLOCKS + 96) / 60
    assert f"| 37 | 16 | 0 | {cpu:.2f} |" in model and "| full |" in model
    # both tries of the trip search count, 122 s over 41 clocks, and the transistor run stands apart
    assert "| 41 (33) x 2.98 |" in dc and "| silent |" in dc and "(a run tried again)" in dc
    assert f"| {SILENT_CLOCKS} x {130 / SILENT_CLOCKS:.2f} |" in dc
    assert f"| 39 | 2 | 3 | {(1 + 1 + 39 + 130 + 122 + 3) / 60:.2f} | 8.63 |" in dc
    # the stopped try printed no iterations, so the set's count is a least one
    assert dc.endswith("| at least 2104844 |") and model.endswith("| 154404 |")
    # each deck run's last rusage line
    assert "deck bench startup: 12 Newton iterations over 2 runs" in lines
    # the whole-circuit bench without block runs, counted once
    assert "transistor bench modulator_dwa tt: 7.68 CPU minutes, 74146 Newton iterations over 1 runs" in lines
    assert not any(line.startswith("deck bench modulator_dwa") for line in lines)


@pytest.mark.parametrize("text, message", [
    ("pointer_errors = 0\n", "0 transistor runs"),
    (DWA_LOG.replace(", 74146 Newton iterations", ""), "no Newton iterations"),
    (DWA_LOG + "block loop_filter run ended after 5 s, 5 s of CPU time, 10 Newton iterations\n", "only transistor"),
])
def test_transistor_bench_without_its_run_stops_the_report(tmp_path, text, message):
    folder = build(tmp_path)
    (folder / "spec" / "modulator_dwa" / "tt" / "command.log").write_text(text)
    with pytest.raises(run_cost.CostError, match=message):
        run_cost.report(folder)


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
])
def test_garbled_or_missing_figures_stop_the_report(tmp_path, change, message):
    model_log, dc_log = change((MODEL_LOG.format(loop_cpu=100), DC_LOG))
    with pytest.raises(run_cost.CostError, match=message):
        run_cost.report(build(tmp_path, model_log, dc_log))


def test_deck_without_iterations_and_missing_folder_stop_the_report(tmp_path):
    folder = build(tmp_path)
    (folder / "spec" / "startup" / "tt" / "run.log").write_text("Total analysis time (seconds) = 1\n")
    with pytest.raises(run_cost.CostError, match="no 'Total iterations' line"):
        run_cost.report(folder)
    with pytest.raises(run_cost.CostError, match="is missing"):
        run_cost.report(tmp_path / "nothing")
    result = subprocess.run([sys.executable, str(Path(run_cost.__file__))], capture_output=True, text=True)
    assert result.returncode != 0 and "give one or more" in result.stderr
