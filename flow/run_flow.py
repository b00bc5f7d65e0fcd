#!/usr/bin/env python3
"""Allocation logic through the stock flow"""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow"
WORK_HOME = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "allocation"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_MINUTES = 60
ADDER_REGISTERS = ("ptr", "ptr_minus")


class FlowError(Exception):
    pass


def parse_worst_slack(text, kind):
    """Return the one 'worst slack max|min X' figure of an OpenSTA report."""
    matches = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
    if len(matches) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(matches)}")
    try:
        value = float(matches[0])
    except ValueError:
        raise FlowError(f"unreadable worst slack {kind}: {matches[0]}") from None
    if value != value or abs(value) == float("inf"):
        raise FlowError(f"worst slack {kind} is {matches[0]}, so nothing was timed")
    return value


def parse_arrival(text, marker):
    """Return the data arrival time of the one path report that follows a marker line."""
    sections = re.split(rf"^{re.escape(marker)}\s*$", text, flags=re.MULTILINE)
    if len(sections) != 2:
        raise FlowError(f"expected one '{marker}' section, found {len(sections) - 1}")
    found = re.search(r"^\s*(\d+\.\d+)\s+data arrival time\s*$", sections[1], re.MULTILINE)
    if not found:
        raise FlowError(f"the '{marker}' section holds no data arrival time")
    return float(found.group(1))


def parse_adder_paths(text):
    """Return the slack of the worst therm path to each pointer register, max and min.

    The figures come from the one 'pointer adders' section, which must hold
    exactly one max and one min path to each register, keyed as
    (register, "max") and (register, "min").
    """
    starts = re.findall(r"^pointer adders\s*$", text, re.MULTILINE)
    ends = re.findall(r"^pointer adders end\s*$", text, re.MULTILINE)
    if len(starts) != 1 or len(ends) != 1:
        raise FlowError(f"expected one 'pointer adders' section, found {len(starts)} starts "
                        f"and {len(ends)} ends")
    section = re.split(r"^pointer adders\s*$", text, flags=re.MULTILINE)[1]
    if not re.search(r"^pointer adders end\s*$", section, re.MULTILINE):
        raise FlowError("the 'pointer adders' section ends before it starts")
    section = re.split(r"^pointer adders end\s*$", section, flags=re.MULTILINE)[0]
    if "No paths found" in section:
        raise FlowError("the 'pointer adders' section found no path")

    # Read each path report
    slacks = {}
    for report in re.split(r"^Startpoint:", section, flags=re.MULTILINE)[1:]:
        start = report.split(None, 1)[0] if report.strip() else ""
        endpoints = re.findall(r"^Endpoint:\s*(\S+)", report, re.MULTILINE)
        kinds = re.findall(r"^Path Type:\s*(\S+)\s*$", report, re.MULTILINE)
        found = re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", report, re.MULTILINE)
        if len(endpoints) != 1 or len(kinds) != 1 or len(found) != 1:
            raise FlowError(f"a 'pointer adders' path from {start or '?'} lacks one endpoint, "
                            f"path type or slack")
        if not start.startswith("therm["):
            raise FlowError(f"a 'pointer adders' path starts at {start}, not at a therm input")
        register = endpoints[0].split("[", 1)[0]
        if register not in ADDER_REGISTERS or "[" not in endpoints[0]:
            raise FlowError(f"a 'pointer adders' path ends at {endpoints[0]}, not at a pointer register")
        if kinds[0] not in ("max", "min"):
            raise FlowError(f"a 'pointer adders' path has path type {kinds[0]}")
        value, state = float(found[0][0]), found[0][1]
        if (value > 0 and state == "VIOLATED") or (value < 0 and state == "MET"):
            raise FlowError(f"a 'pointer adders' slack of {value} is marked {state}")
        key = (register, kinds[0])
        if key in slacks:
            raise FlowError(f"the 'pointer adders' section holds two {kinds[0]} paths to {register}")
        slacks[key] = value

    missing = [f"{kind} to {register}" for register in ADDER_REGISTERS for kind in ("max", "min")
               if (register, kind) not in slacks]
    if missing:
        raise FlowError(f"the 'pointer adders' section lacks the paths {', '.join(missing)}")
    return slacks


def worst_adder(adders, kind):
    """Return the register and slack of the worst pointer adder path of one kind (max or min)."""
    slacks = {register: adders[register, kind] for register in ADDER_REGISTERS}
    register = min(slacks, key=slacks.get)
    return register, slacks[register]


def parse_route_violations(log_text, report_text):
    """Return the violations left by detailed routing.

    The count is the last one that the router logged before it completed, and
    the DRC report that it wrote must hold as many entries.
    """
    complete = log_text.find("[INFO DRT-0198] Complete detail routing.")
    if complete < 0:
        raise FlowError("detailed-route log does not show the routing completed")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$",
                        log_text[:complete], re.MULTILINE)
    if not counts:
        raise FlowError("detailed-route log holds no violation count")
    logged = int(counts[-1])
    reported = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if reported != logged:
        raise FlowError(f"detailed-route log counts {logged} violations, its DRC report {reported}")
    return logged


def worst_of(slacks):
    """Return the corner and value of the least slack."""
    if not slacks:
        raise FlowError("no corner was timed")
    corner = min(slacks, key=slacks.get)
    return corner, slacks[corner]


def run_logged(command, log_path, env, minutes):
    print(f"running {' '.join(str(part) for part in command[:3])} ... (log {log_path})", flush=True)
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env,
                                    timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} ran longer than {minutes} minutes") from None
    if result.returncode != 0:
        tail = "".join(Path(log_path).read_text(errors="replace").splitlines(True)[-20:])
        raise FlowError(f"{command[0]} exited with {result.returncode}:\n{tail}")


def flow_environment():
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            raise FlowError(f"{variable} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file() or not (flow_home / "platforms" / PLATFORM).is_dir():
        raise FlowError(f"no ORFS flow with platform {PLATFORM} under {flow_home}")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")
    env = dict(os.environ)
    env["NUM_CORES"] = "2"
    return flow_home, env


def run_flow(flow_home, env):
    if WORK_HOME.exists():
        shutil.rmtree(WORK_HOME)
    WORK_HOME.mkdir(parents=True)
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"WORK_HOME={WORK_HOME}", "NUM_CORES=2", "finish"]
    run_logged(command, WORK_HOME / "flow.log", env, FLOW_MINUTES)


def time_corner(flow_home, env, corner):
    results = WORK_HOME / "results" / PLATFORM / DESIGN / "base"
    inputs = {
        "TIMING_ODB": results / "6_final.odb",
        "TIMING_SPEF": results / "6_final.spef",
        "TIMING_LIB": flow_home / "platforms" / PLATFORM / "lib" / CORNERS[corner],
        "TIMING_SDC": FLOW_DIR / "constraint.sdc",
    }
    for name, path in inputs.items():
        if not path.is_file():
            raise FlowError(f"missing {name.lower().replace('timing_', '')} file {path}")
    corner_env = dict(env, TIMING_CORNER=corner, **{name: str(path) for name, path in inputs.items()})
    log_path = WORK_HOME / f"timing_{corner}.log"
    run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW_DIR / "timing.tcl")],
               log_path, corner_env, 10)
    text = log_path.read_text(errors="replace")
    return (parse_worst_slack(text, "max"), parse_worst_slack(text, "min"),
            parse_arrival(text, "chop output"), parse_adder_paths(text))


def route_violations():
    base = Path(PLATFORM) / DESIGN / "base"
    log_path = WORK_HOME / "logs" / base / "5_2_route.log"
    report_path = WORK_HOME / "reports" / base / "5_route_drc.rpt"
    for path in (log_path, report_path):
        if not path.is_file():
            raise FlowError(f"missing detailed-route file {path}")
    return parse_route_violations(log_path.read_text(errors="replace"),
                                  report_path.read_text(errors="replace"))


def main():
    start_wall = time.monotonic()
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        flow_home, env = flow_environment()

        # Place and route from RTL
        print(f"stock flow for {PLATFORM} from {flow_home}, results under {WORK_HOME}", flush=True)
        run_flow(flow_home, env)

        # Time the routed design at each corner
        setup, hold, chop = {}, {}, {}
        for corner in CORNERS:
            setup[corner], hold[corner], chop[corner], adders = time_corner(flow_home, env, corner)
            print(f"{corner} corner: setup slack {setup[corner]:.3f} ns, "
                  f"hold slack {hold[corner]:.3f} ns, chop arrives {chop[corner]:.3f} ns "
                  f"after the phase 1 rise", flush=True)
            setup_register, adder_setup = worst_adder(adders, "max")
            hold_register, adder_hold = worst_adder(adders, "min")
            print(f"{corner} corner: pointer adders setup slack {adder_setup:.3f} ns ({setup_register}), "
                  f"hold slack {adder_hold:.3f} ns ({hold_register})", flush=True)

        # Count detailed-route violations
        violations = route_violations()
    except FlowError as error:
        print(f"flow error: {error}", flush=True)
        return 1

    setup_corner, setup_slack = worst_of(setup)
    hold_corner, hold_slack = worst_of(hold)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (used.ru_utime - start_cpu.ru_utime) + (used.ru_stime - start_cpu.ru_stime)
    chop_corner = max(chop, key=chop.get)
    print(f"worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    print(f"chop arrives at most {chop[chop_corner]:.3f} ns after the phase 1 rise "
          f"({chop_corner} corner)")
    print(f"setup_slack_ns = {setup_slack:.3f}")
    print(f"hold_slack_ns = {hold_slack:.3f}")
    print(f"route_violations = {violations}")
    print(f"flow time: {time.monotonic() - start_wall:.0f} s wall, {cpu:.0f} s CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
