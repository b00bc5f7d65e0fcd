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

ADDER_PATH = """Startpoint: {start} (input port clocked by clk)
Endpoint: {end}
          (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: {kind}

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000   clock clk (rise edge)
   8.000    8.000 ^ input external delay
   0.012    8.012 ^ {start} (in)
   0.119   11.311 ^ _577_/Y (sg13g2_o21ai_1)
   0.000   11.311 ^ {end}/D (sg13g2_dfrbpq_1)
           11.311   data arrival time
-----------------------------------------------------------
          {slack:8.3f}   slack ({state})

"""


def adder_path(end, kind, slack, start="therm[9]", state=None):
    if state is None:
        state = "VIOLATED" if slack < 0 else "MET"
    return ADDER_PATH.format(start=start, end=end, kind=kind, slack=slack, state=state)


ADDER_PATHS = [
    adder_path("ptr[1]$_DFF_PN0_", "max", 113.266),
    adder_path("ptr[0]$_DFF_PN0_", "min", 0.819, start="therm[4]"),
    adder_path("ptr_minus[2]$_DFF_PN0_", "max", 113.243),
    adder_path("ptr_minus[0]$_DFF_PN0_", "min", 0.905, start="therm[4]"),
]


def adder_report(paths=ADDER_PATHS, start="pointer adders\n", end="pointer adders end\n"):
    return TIMING_REPORT + start + "".join(paths) + end + "chop output\n"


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


def test_adder_paths():
    slacks = run_flow.parse_adder_paths(adder_report())
    print(f"pointer adder slacks: {slacks}")
    assert slacks == {("ptr", "max"): pytest.approx(113.266), ("ptr", "min"): pytest.approx(0.819),
                      ("ptr_minus", "max"): pytest.approx(113.243),
                      ("ptr_minus", "min"): pytest.approx(0.905)}
    assert run_flow.parse_adder_paths(adder_report(ADDER_PATHS[::-1])) == slacks


def test_adder_paths_violated():
    paths = ADDER_PATHS[:1] + [adder_path("ptr[0]$_DFF_PN0_", "min", -0.042)] + ADDER_PATHS[2:]
    slacks = run_flow.parse_adder_paths(adder_report(paths))
    assert slacks["ptr", "min"] == pytest.approx(-0.042)
    assert run_flow.worst_adder(slacks, "min") == ("ptr", pytest.approx(-0.042))


@pytest.mark.parametrize("plus, minus, register, value", [
    (113.266, 113.243, "ptr_minus", 113.243),
    (113.243, 113.266, "ptr", 113.243),
    (0.819, 0.905, "ptr", 0.819),
    (0.905, 0.819, "ptr_minus", 0.819),
])
def test_worst_adder(plus, minus, register, value):
    for kind in ("max", "min"):
        adders = {("ptr", kind): plus, ("ptr_minus", kind): minus,
                  ("ptr", "max" if kind == "min" else "min"): -9.0,
                  ("ptr_minus", "max" if kind == "min" else "min"): -9.0}
        assert run_flow.worst_adder(adders, kind) == (register, value)


@pytest.mark.parametrize("text", [
    TIMING_REPORT,
    adder_report(start=""),
    adder_report(end=""),
    adder_report() + "pointer adders\n" + "".join(ADDER_PATHS) + "pointer adders end\n",
    TIMING_REPORT + "pointer adders end\npointer adders\n" + "".join(ADDER_PATHS),
    adder_report(ADDER_PATHS[:3]),
    adder_report(ADDER_PATHS + ADDER_PATHS[:1]),
    adder_report(ADDER_PATHS[:3] + ["No paths found.\n"]),
    adder_report(ADDER_PATHS[:3] + [adder_path("z[7]", "min", 0.905)]),
    adder_report(ADDER_PATHS[:3] + [adder_path("ptr_set_sync[0]$_DFF_P_", "min", 0.905)]),
    adder_report(ADDER_PATHS[:3] + [adder_path("ptr_minus[0]$_DFF_PN0_", "min", 0.905, start="freeze")]),
    adder_report(ADDER_PATHS[:3] + [adder_path("ptr_minus[0]$_DFF_PN0_", "min", 0.905, state="VIOLATED")]),
    adder_report(ADDER_PATHS[:3] + [ADDER_PATHS[3].replace("0.905   slack", "0.9x5   slack")]),
    adder_report(ADDER_PATHS[:3] + [ADDER_PATHS[3].replace("Path Type: min\n", "")]),
], ids=["missing", "no start", "no end", "two sections", "end before start", "path left out",
        "path twice", "no paths", "output endpoint", "other register", "tester start",
        "slack marked violated", "garbled slack", "no path type"])
def test_garbled_adder_paths(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_adder_paths(text)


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
