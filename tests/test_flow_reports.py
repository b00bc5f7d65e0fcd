"""Flow report parsing"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

TIMING_REPORT = """corner slow
Startpoint: rst_n (input port clocked by clk)
                              4.624   slack (MET)
worst slack max 4.6239
worst slack min 0.3719
"""

CHOP_REPORT = """corner slow
Startpoint: therm[7] (input port clocked by clk)
Endpoint: z[7] (output port clocked by clk)
                             13.125   data arrival time
                             46.675   slack (MET)
chop output
Startpoint: chop$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by clk)
Endpoint: chop (output port clocked by clk)
Path Group: clk
Path Type: max
   0.028    0.183    0.243    1.204 ^ output60/X (sg13g2_buf_1)
            0.184    0.002    1.206 ^ chop (out)
                              1.206   data arrival time

                   125.000  125.000   clock clk (rise edge)
                  -110.000   14.800   output external delay
                             14.800   data required time
---------------------------------------------------------------------------
                             14.800   data required time
                             -1.206   data arrival time
---------------------------------------------------------------------------
                             13.594   slack (MET)

worst slack max 4.6239
worst slack min 0.3719
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 41 violations.
[INFO DRT-0199]   Number of violations = 41.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with {last} violations.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0267] cpu time = 00:00:45, elapsed time = 00:00:45, memory = 614.91 (MB), peak = 628.22 (MB)
Total wire length = 6420 um.

[INFO DRT-0198] Complete detail routing.
[INFO DRT-0180] Post processing.
"""

DRC_ENTRY = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 20.1, 30.2 ) - ( 20.4, 30.5 ) on Layer Metal2
"""


def test_worst_slack():
    assert run_flow.parse_worst_slack(TIMING_REPORT, "max") == pytest.approx(4.6239)
    assert run_flow.parse_worst_slack(TIMING_REPORT, "min") == pytest.approx(0.3719)


def test_negative_slack():
    text = "worst slack max -1.2500\nworst slack min -0.0200\n"
    assert run_flow.parse_worst_slack(text, "max") == pytest.approx(-1.25)
    assert run_flow.parse_worst_slack(text, "min") == pytest.approx(-0.02)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 4.6239\n",
    "worst slack max 4.6239\nworst slack min 0.3x19\n",
    "worst slack max 4.6239\nworst slack min INF\n",
    "worst slack max 4.6239\nworst slack min 0.1\nworst slack min 0.2\n",
    "worst slack max 4.6239\nworst slack min\n",
])
def test_garbled_slack(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_worst_slack(text, "min")


def test_chop_arrival():
    assert run_flow.parse_arrival(CHOP_REPORT, "chop output") == pytest.approx(1.206)


@pytest.mark.parametrize("text", [
    TIMING_REPORT,
    CHOP_REPORT.replace("                              1.206   data arrival time\n", ""),
    CHOP_REPORT + "chop output\n",
    "chop output\nNo paths found.\n",
])
def test_garbled_chop_arrival(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_arrival(text, "chop output")


@pytest.mark.parametrize("slacks, corner, value", [
    ({"slow": 4.62, "fast": 4.85}, "slow", 4.62),
    ({"fast": 4.85, "slow": 4.62}, "slow", 4.62),
    ({"slow": 0.37, "fast": 0.13}, "fast", 0.13),
    ({"fast": 0.13, "slow": 0.37}, "fast", 0.13),
    ({"slow": -0.5, "fast": 0.13}, "slow", -0.5),
])
def test_worst_of_corners(slacks, corner, value):
    assert run_flow.worst_of(slacks) == (corner, value)


def test_worst_of_nothing():
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_of({})


def test_route_clean():
    assert run_flow.parse_route_violations(ROUTE_LOG.format(last=0), "") == 0


def test_route_violations_left():
    log = ROUTE_LOG.format(last=2)
    assert run_flow.parse_route_violations(log, DRC_ENTRY * 2) == 2


@pytest.mark.parametrize("log, report", [
    (ROUTE_LOG.format(last=2), DRC_ENTRY),
    (ROUTE_LOG.format(last=0), DRC_ENTRY),
    (ROUTE_LOG.format(last=0).split("[INFO DRT-0198]")[0], ""),
    (ROUTE_LOG.format(last=0).replace("Number of violations", "Number of"), ""),
    ("", ""),
])
def test_route_garbled(log, report):
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_route_violations(log, report)


def test_missing_reports(tmp_path, monkeypatch):
    monkeypatch.setattr(run_flow, "WORK_HOME", tmp_path)
    with pytest.raises(run_flow.FlowError, match="missing"):
        run_flow.route_violations()
    with pytest.raises(run_flow.FlowError, match="missing"):
        run_flow.time_corner(tmp_path, {}, "slow")


def test_missing_flow(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(run_flow.FlowError, match="no ORFS flow"):
        run_flow.flow_environment()
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(run_flow.FlowError, match="FLOW_HOME"):
        run_flow.flow_environment()


if __name__ == "__main__":
    raise SystemExit(pytest.main([__file__, "-s", "-v"]))
