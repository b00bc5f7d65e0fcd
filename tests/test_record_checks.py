"""Checks of the whole-circuit record on logic levels with known answers.

benches/modulator_run.spice counts the clocks whose code, pointer, DAC1
element controls or chopper state break the rules. Here it runs in ngspice on
a deck of voltage sources alone, which drive the nets that the record reads
with chosen codes, pointers, element controls, chop and chopper enables, so
each count has a known answer.
"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import allocation  # noqa: E402

VDD = 1.2
PERIOD = 125e-9
FIRST_RISE = 5e-9
CLOCKS = 20
SETTLE = 3e-9
VALUE = re.compile(r"^(\w+_errors) = (\S+)\s*$", re.M)

# The chopper's enables change in the gap before the phase 1 rise
ENABLE_EDGE = -1.5e-9

# Codes of clocks 0 to 19, each code at least once, and the release sequences
CODES = [8, 0, 15, 9, 7, 12, 3, 14, 1, 10, 5, 11, 6, 13, 2, 4, 9, 7, 8, 10]
POINTERS = [0, 0, 0] + [(clock - 2) % 8 for clock in range(3, CLOCKS)]
CHOPS = [0, 0, 0] + [(clock - 2) % 2 for clock in range(3, CLOCKS)]
STRAIGHT = (1, 0)
CROSSED = (0, 1)

def controls(code, pointer):
    """Element control words p, n and z, element e in bit e."""
    lines = allocation.allocate(code, pointer)
    return {group: allocation.pack(getattr(lines, group)) for group in "pnz"}


def staircase(values, shift=SETTLE):
    """PWL of one logic net that holds values[n] from shift after rise n."""
    points = [f"0 {VDD * values[0]}"]
    for clock in range(1, len(values)):
        if values[clock] != values[clock - 1]:
            edge = FIRST_RISE + clock * PERIOD + shift
            points.append(f"{edge:.4e} {VDD * values[clock - 1]} {edge + 0.2e-9:.4e} {VDD * values[clock]}")
    return "pwl(" + " ".join(points) + ")"


def bit(word, index):
    return (word >> index) & 1


def following(chops):
    """Enables (cs, cx) of a chopper whose clock n runs in the state of chop of clock n - 1."""
    return [STRAIGHT] + [CROSSED if chop else STRAIGHT for chop in chops[:-1]]


def deck(codes, pointers, words, leave_out=(), therm=None, chops=CHOPS, enables=None, dwa_mode=0):
    """Deck with the nets of the record driven by sources; leave_out lists nets not driven.

    The comparators give therm, the codes unless told otherwise, and the
    chopper's enables follow chop unless told otherwise.
    """
    enables = enables or following(chops)
    lines = ["record checks on known logic levels", f"vsupply vdd_src 0 {VDD}", ".subckt chopper"]
    for index, net in enumerate(("cs", "cx")):
        if net not in leave_out:
            lines.append(f"v{net} {net} 0 {staircase([pair[index] for pair in enables], ENABLE_EDGE)}")
    lines += [".ends", ".subckt integrator1", "xchop chopper", ".ends", ".subckt core", "xint1 integrator1"]
    if "chop" not in leave_out:
        lines.append(f"vchop chop 0 {staircase(chops)}")
    for index in range(15):
        lines.append(f"vtherm{index} therm{index} 0 {staircase([int(code > index) for code in therm or codes])}")
    for group in "pnz":
        for element in range(8):
            net = f"{group}{element}"
            if net not in leave_out:
                lines.append(f"v{net} {net} 0 {staircase([bit(word[group], element) for word in words])}")
    lines += [".ends", "xcore core"]
    for index in range(4):
        lines.append(f"vcode{index} code{index} 0 {staircase([bit(code, index) for code in codes])}")
    for index in range(3):
        lines.append(f"vptr{index} ptr{index} 0 {staircase([bit(pointer, index) for pointer in pointers])}")
    lines += [
        f".csparam clock_count={len(codes)}",
        f".csparam tclk={PERIOD}",
        f".csparam first_rise={FIRST_RISE}",
        f".csparam dwa_mode={dwa_mode}",
        ".control",
        "save v(code3) v(code2) v(code1) v(code0) v(ptr2) v(ptr1) v(ptr0) v(vdd_src)",
        f".include {ROOT / 'benches' / 'modulator_run.spice'}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def counts(tmp_path, codes=CODES, pointers=POINTERS, words=None, leave_out=(), enables=None):
    words = words or [controls(code, pointer) for code, pointer in zip(codes, pointers)]
    (tmp_path / "record.sp").write_text(deck(codes, pointers, words, leave_out, enables=enables))
    return run(tmp_path)


def run(tmp_path):
    done = subprocess.run(["ngspice", "-b", "record.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300)
    log = done.stdout + done.stderr
    return {name: float(value) for name, value in VALUE.findall(log)}, log


def changed(clock, group, element):
    """Control words of the known record with one bit flipped."""
    words = [controls(code, pointer) for code, pointer in zip(CODES, POINTERS)]
    words[clock] = dict(words[clock])
    words[clock][group] ^= 1 << element
    return words


def test_known_record_has_no_errors(tmp_path):
    result, log = counts(tmp_path)
    assert result == {"code_errors": 0, "pointer_errors": 0, "element_errors": 0, "chopper_errors": 0}, log


@pytest.mark.parametrize("clock, group, element", [(2, "p", 0), (4, "n", 7), (11, "z", 3), (19, "p", 5)])
def test_one_wrong_control_is_one_error(tmp_path, clock, group, element):
    result, log = counts(tmp_path, words=changed(clock, group, element))
    assert result["element_errors"] == 1, log
    assert result["code_errors"] == 0 and result["pointer_errors"] == 0 and result["chopper_errors"] == 0, log


def test_controls_of_plus_and_minus_swapped(tmp_path):
    words = [controls(code, pointer) for code, pointer in zip(CODES, POINTERS)]
    swapped = [{"p": word["n"], "n": word["p"], "z": word["z"]} for word in words]
    expected = sum(1 for code in CODES[1:] if code != 8)
    result, log = counts(tmp_path, words=swapped)
    assert result["element_errors"] == expected, log


def test_elements_in_reverse_order(tmp_path):
    words = [controls(code, pointer) for code, pointer in zip(CODES, POINTERS)]

    def reverse(word):
        return int(f"{word:08b}"[::-1], 2)

    reversed_words = [{group: reverse(word[group]) for group in "pnz"} for word in words]
    expected = sum(1 for clock in range(1, CLOCKS) if reversed_words[clock] != words[clock])
    assert expected > 10
    result, log = counts(tmp_path, words=reversed_words)
    assert result["element_errors"] == expected, log


def test_pointer_rotating_the_other_way(tmp_path):
    """Controls of pointer -k where the record reads k: wrong wherever the two differ."""
    words = [controls(code, (-pointer) % 8) for code, pointer in zip(CODES, POINTERS)]
    right = [controls(code, pointer) for code, pointer in zip(CODES, POINTERS)]
    expected = sum(1 for clock in range(1, CLOCKS) if words[clock] != right[clock])
    assert expected > 5
    result, log = counts(tmp_path, words=words)
    assert result["element_errors"] == expected, log


def test_undriven_control_is_not_a_pass(tmp_path):
    result, log = counts(tmp_path, leave_out=("p3",))
    assert result.get("element_errors", 1) > 0, log


def test_code_that_its_comparators_did_not_give(tmp_path):
    """code reads 12 in clock 6 while 15 comparators are set: one code error, and its controls are those of 15."""
    wrong = list(CODES)
    wrong[6] = 12
    therm = list(CODES)
    words = [controls(code, pointer) for code, pointer in zip(CODES, POINTERS)]
    (tmp_path / "record.sp").write_text(deck(wrong, POINTERS, words, therm=therm))
    result, log = run(tmp_path)
    assert result == {"code_errors": 1, "pointer_errors": 0, "element_errors": 1, "chopper_errors": 0}, log


@pytest.mark.parametrize("clock, pointer, errors", [(1, 3, 1), (2, 7, 2), (9, 0, 2), (19, 0, 1)])
def test_pointer_off_the_release_sequence(tmp_path, clock, pointer, errors):
    pointers = list(POINTERS)
    pointers[clock] = pointer
    words = [controls(code, position) for code, position in zip(CODES, pointers)]
    result, log = counts(tmp_path, pointers=pointers, words=words)
    assert result == {"code_errors": 0, "pointer_errors": errors, "element_errors": 0, "chopper_errors": 0}, log


def chopper_slips(enables):
    """Clocks 2 to 19 whose enables are not the state of chop of the clock before."""
    return sum(1 for clock in range(2, CLOCKS) if enables[clock] != following(CHOPS)[clock])


def test_chopper_held_straight(tmp_path):
    enables = [STRAIGHT] * CLOCKS
    expected = sum(CHOPS[1:CLOCKS - 1])
    assert expected == 8 == chopper_slips(enables)
    result, log = counts(tmp_path, enables=enables)
    assert result["chopper_errors"] == expected, log
    assert result["element_errors"] == 0, log


def test_chopper_one_clock_late(tmp_path):
    """State of chop of clock n - 2: wrong in every clock from 4 on, where chop toggles."""
    enables = [STRAIGHT] + following(CHOPS)[:-1]
    expected = chopper_slips(enables)
    assert expected == 16
    result, log = counts(tmp_path, enables=enables)
    assert result["chopper_errors"] == expected, log


def test_chopper_inverted(tmp_path):
    enables = [CROSSED if pair == STRAIGHT else STRAIGHT for pair in following(CHOPS)]
    result, log = counts(tmp_path, enables=enables)
    assert result["chopper_errors"] == CLOCKS - 2, log


@pytest.mark.parametrize("clock, pair", [(4, (1, 1)), (7, (1, 1)), (5, (0, 0)), (19, (1, 1))])
def test_chopper_enables_at_one_level(tmp_path, clock, pair):
    """Both enables high, or both low, in one clock of a state that otherwise follows chop."""
    enables = following(CHOPS)
    enables[clock] = pair
    result, log = counts(tmp_path, enables=enables)
    assert result["chopper_errors"] == 1, log
    assert result["code_errors"] == 0 and result["element_errors"] == 0, log


@pytest.mark.parametrize("net", ["cs", "cx", "chop"])
def test_undriven_chopper_net_is_not_a_pass(tmp_path, net):
    result, log = counts(tmp_path, leave_out=(net,))
    assert result.get("chopper_errors", 1) > 0, log
