"""Speed reference run and log checks"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("speed_reference", ROOT / "benches" / "speed_reference.py")
speed_reference = importlib.util.module_from_spec(spec)
spec.loader.exec_module(speed_reference)

LOG = """No. of Data Rows : 15017
period              =  1.994510e-09 targ=  5.0e-09 trig=  3.0e-09
Transient timepoints = 15017
"""

BUSY = "import time\nstart = time.process_time()\nwhile time.process_time() - start < {seconds}:\n    pass\n"


def test_child_cpu_counts_the_child_alone(tmp_path):
    # a child that burns 0.4 s of CPU and a sleeping one read apart by about that much
    _, busy, _ = speed_reference.child_cpu([sys.executable, "-c", BUSY.format(seconds=0.4)], tmp_path)
    _, idle, wall = speed_reference.child_cpu([sys.executable, "-c", "import time; time.sleep(0.4)"], tmp_path)
    assert 0.3 < busy - idle < 0.6
    assert idle < 0.2 < wall


def test_child_cpu_refuses_a_failed_or_missing_command(tmp_path):
    with pytest.raises(speed_reference.ReferenceError, match="exited with 3"):
        speed_reference.child_cpu([sys.executable, "-c", "raise SystemExit(3)"], tmp_path)
    with pytest.raises(speed_reference.ReferenceError, match="cannot run"):
        speed_reference.child_cpu(["no_such_simulator_here", "-b"], tmp_path)


def test_log_gives_period_and_points():
    assert speed_reference.check_log(LOG) == (pytest.approx(1.99451e-9), 15017)


@pytest.mark.parametrize("log, message", [
    (LOG.replace("period", "perio"), "no period"),
    (LOG.replace("Transient timepoints = 15017", ""), "no period or no time points"),
    (LOG.replace("1.994510e-09", "failed"), "period = failed"),
    (LOG.replace("= 15017", "= 9000"), "9000 time points"),
    (LOG.replace("1.994510e-09", "4.0e-08"), "period of 4.0e-08"),
])
def test_log_refuses_a_short_or_garbled_run(log, message):
    with pytest.raises(speed_reference.ReferenceError, match=message):
        speed_reference.check_log(log)


def test_kit_folder_refuses_a_missing_kit(tmp_path):
    with pytest.raises(speed_reference.ReferenceError, match="not set"):
        speed_reference.kit_folder(None)
    with pytest.raises(speed_reference.ReferenceError, match="no ihp-sg13g2 models"):
        speed_reference.kit_folder(str(tmp_path / "nokit"))
