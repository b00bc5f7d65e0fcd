"""Checks of the chopper toggle count on voltage sources with known answers.

The control block of benches/chopper_toggle.sp runs in ngspice on a deck of
sources that drive chop and the four quad outputs it reads, so each count is
known.
"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "chopper_toggle.sp"
VDD = 1.2
PERIOD = 125e-9
FIRST_RISE = 5e-9
CLOCKS = 12
OFFSET = 20e-3
VALUE = re.compile(r"^toggle_errors = (\S+)\s*$", re.M)

# chop of clocks 0 to 11 as the deck drives it
PLANNED = [0, 0, 1, 0, 1, 0, 0, 0, 1, 0, 1, 0]
STRAIGHT = 0
CROSSED = 1
NEITHER = 2

def staircase(values, shift):
    """PWL that holds values[n] from shift after rise n, for clocks 0 to 12."""
    points = [f"0 {values[0]:.6g}"]
    for clock in range(1, len(values)):
        if values[clock] != values[clock - 1]:
            edge = FIRST_RISE + clock * PERIOD + shift
            points.append(f"{edge:.5e} {values[clock - 1]:.6g} {edge + 0.2e-9:.5e} {values[clock]:.6g}")
    return "pwl(" + " ".join(points) + ")"


def following():
    """Quad states of clocks 0 to 12 for a chopper that runs in the state of chop of the clock before."""
    return [STRAIGHT] + [CROSSED if chop else STRAIGHT for chop in PLANNED]


def sides(state, size=0.75 * OFFSET):
    """ainp, ainn, i1p and i1n offsets from their common modes in one state."""
    sign = {STRAIGHT: 1, CROSSED: -1, NEITHER: 0}[state]
    return [-sign * size, sign * size, sign * size, -sign * size]


def control_block():
    text = DECK.read_text()
    params = [line for line in text.splitlines() if line.startswith((".param", ".csparam"))]
    start = text.index(".control")
    return params, text[start:text.index(".endc", start) + len(".endc")]


def deck(states, chops=PLANNED, offsets=None, leave_out=()):
    """Source deck; offsets[n] overrides the four side offsets of clock n."""
    offsets = offsets or {}
    per_clock = [offsets.get(clock, sides(state)) for clock, state in enumerate(states)]
    params, control = control_block()
    lines = ["chopper toggle count on known levels", f"vsupply vdd_src 0 {VDD}", *params]
    chop_levels = [VDD * chop for chop in chops] + [0]
    lines.append(f"vchop chop 0 {staircase(chop_levels, 10e-9)}")
    for index, (net, mode) in enumerate((("ainp", 0.3), ("ainn", 0.3), ("i1p", 0.6), ("i1n", 0.6))):
        if net not in leave_out:
            levels = [mode + clock_sides[index] for clock_sides in per_clock]
            lines.append(f"v{net} {net} 0 {staircase(levels, -1.5e-9)}")
    lines += [control, ".end"]
    return "\n".join(lines) + "\n"


def count(tmp_path, states, **options):
    (tmp_path / "toggle.sp").write_text(deck(states, **options))
    done = subprocess.run(["ngspice", "-b", "toggle.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    log = done.stdout + done.stderr
    found = VALUE.findall(log)
    return (float(found[0]) if found else None), log


def slips(states):
    return sum(1 for clock in range(1, CLOCKS + 1) if states[clock] != following()[clock])


def test_deck_plans_the_same_chop():
    params, control = control_block()
    assert "compose planned values " + " ".join(str(chop) for chop in PLANNED) in control
    assert f".csparam clock_count={CLOCKS}" in params


def test_quads_that_follow_chop(tmp_path):
    errors, log = count(tmp_path, following())
    assert errors == 0, log


def test_quads_held_straight(tmp_path):
    states = [STRAIGHT] * (CLOCKS + 1)
    assert slips(states) == sum(PLANNED) == 4
    errors, log = count(tmp_path, states)
    assert errors == 4, log


def test_quads_one_clock_late(tmp_path):
    states = [STRAIGHT] + following()[:-1]
    expected = slips(states)
    assert expected == 8
    errors, log = count(tmp_path, states)
    assert errors == expected, log


def test_quads_inverted(tmp_path):
    states = [CROSSED if state == STRAIGHT else STRAIGHT for state in following()]
    errors, log = count(tmp_path, states)
    assert errors == CLOCKS, log


@pytest.mark.parametrize("clock, side", [(3, 0), (4, 3), (9, 1), (12, 2)])
def test_one_side_at_its_common_mode(tmp_path, clock, side):
    """One quad side that passes nothing in one clock, as a switch stuck open."""
    states = following()
    values = sides(states[clock])
    values[side] = 0
    errors, log = count(tmp_path, states, offsets={clock: values})
    assert errors == 1, log


@pytest.mark.parametrize("size, errors", [(0.35 * OFFSET, 0), (0.15 * OFFSET, 1)])
def test_band_of_a_quarter_offset(tmp_path, size, errors):
    """Every side of clock 5 at 7 mV passes and at 3 mV fails."""
    states = following()
    found, log = count(tmp_path, states, offsets={5: sides(states[5], size)})
    assert found == errors, log


def test_both_quads_on(tmp_path):
    """Sides at their common modes, as both quads on would leave them."""
    states = following()
    states[8] = NEITHER
    errors, log = count(tmp_path, states)
    assert errors == 1, log


def test_chop_off_its_plan_gives_no_figure(tmp_path):
    chops = list(PLANNED)
    chops[6] = 1
    errors, log = count(tmp_path, following(), chops=chops)
    assert errors is None, log
    assert "chop input off its planned sequence in 1 clocks" in log


@pytest.mark.parametrize("net", ["ainp", "i1n"])
def test_undriven_side_is_not_a_pass(tmp_path, net):
    errors, log = count(tmp_path, following(), leave_out=(net,))
    assert errors is None or errors > 0, log
