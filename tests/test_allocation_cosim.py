"""Allocation bridge in an ngspice transient."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import allocation  # noqa: E402

DECK = ROOT / "tests" / "cases" / "allocation_cosim.sp"
COSIM = ROOT / "build" / "logic" / "allocation_cosim.vvp"
OUTPUT = "allocation_cosim.txt"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

VDD = 1.2
PERIOD = 125e-9
FIRST_RISE = 20e-9
CLOCKS = 24

# Stimuli of the deck, clock by clock
CODES = [8, 0, 15, 9, 7, 12, 3, 14, 1, 10, 5, 11, 6, 13, 2, 4, 9, 11, 3, 0, 14, 6, 13, 5]
BUBBLES = {6: 0b000000000010101, 10: 0b000000001011011, 18: 0b100000010000001}
RESET_LOW = [(0.0, 82.5e-9), (FIRST_RISE + 9 * PERIOD + 40e-9, FIRST_RISE + 10 * PERIOD + 5e-9)]
FREEZE_HIGH = [(FIRST_RISE + 3 * PERIOD + 40e-9, FIRST_RISE + 12 * PERIOD + 40e-9)]
CHOP_EN_HIGH = [(0.0, FIRST_RISE + 6 * PERIOD + 40e-9), (FIRST_RISE + 9 * PERIOD + 70e-9, 1.0)]
PTR_SET = [(0.0, 0), (FIRST_RISE + 3 * PERIOD + 40e-9, 3), (FIRST_RISE + 5 * PERIOD + 40e-9, 2)]
DWA_EN_HIGH = [(FIRST_RISE + 15 * PERIOD + 40e-9, FIRST_RISE + 20 * PERIOD + 40e-9)]
THERM_DELAY = 3e-9

# Sample early and late in each clock
SAMPLE_OFFSETS = [65e-9, 100e-9]

# Clock loads and the 10 to 90 % rise that each must give: the buffered phase 1
# of the whole-circuit transient at tt (0.29 ns) and a slower edge
CLOCK_EDGES = {"phase1": ("110f", 0.2e-9, 0.4e-9), "slow": ("1.4p", 2.5e-9, 4e-9)}

INPUTS = (["clk", "rst_n", "freeze", "chop_en", "dwa_en"] + [f"ptr_set{i}" for i in (2, 1, 0)]
          + [f"therm{i}" for i in range(14, -1, -1)])
OUTPUTS = ([f"{group}{i}" for group in "pnz" for i in range(7, -1, -1)]
           + [f"bin{i}" for i in range(3, -1, -1)] + [f"code{i}" for i in range(3, -1, -1)]
           + [f"ptr{i}" for i in (2, 1, 0)] + ["chop"])


def rise(clock):
    return FIRST_RISE + clock * PERIOD


def therm_word(clock):
    return BUBBLES.get(clock, (1 << CODES[clock]) - 1)


def in_intervals(time, intervals):
    return any(start <= time < stop for start, stop in intervals)


def ptr_set_at(time, schedule=PTR_SET):
    value = 0
    for start, level in schedule:
        if time >= start:
            value = level
    return value


def therm_at(time):
    clock = 0
    for n in range(1, CLOCKS):
        if time >= rise(n) + THERM_DELAY:
            clock = n
    return therm_word(clock)


def intermediate_codes(code):
    """B_1..B_8 of the thermometer code count."""
    if code <= 7:
        return [-1 if m <= 8 - code else 0 for m in range(1, 9)]
    return [1 if m <= code - 8 else 0 for m in range(1, 9)]


def allocate(code, pointer):
    """Element e takes B_m with e = (m - 1 - pointer) mod 8."""
    levels = [0] * 8
    for m, level in enumerate(intermediate_codes(code), start=1):
        levels[(m - 1 - pointer) % 8] = level
    return levels


def weighted_allocate(code, plus, minus):
    """+1 elements from plus upwards and -1 elements from minus upwards, modulo 8."""
    levels = [0] * 8
    for step in range(max(code - 8, 0)):
        levels[(plus + step) % 8] = 1
    for step in range(max(8 - code, 0)):
        levels[(minus + step) % 8] = -1
    return levels


def registers_at(time, reset_low=RESET_LOW, freeze_high=FREEZE_HIGH, ptr_set=PTR_SET,
                 chop_en_high=CHOP_EN_HIGH, dwa_en_high=DWA_EN_HIGH, clocks=CLOCKS):
    """Return the model registers of the allocation logic at a time, clocked edge by edge.

    rst_n is applied between the edges as the deck drives it, and each rise
    takes the tester inputs at the edge and the code that therm holds just
    before it.
    """
    pointer = allocation.Pointer()
    previous = -1.0
    for edge in [rise(n) for n in range(clocks) if rise(n) <= time]:
        if any(previous < start <= edge for start, _ in reset_low):
            pointer.assert_reset()
        if not in_intervals(edge, reset_low):
            pointer.release_reset()
        code = bin(therm_at(edge - 1e-12)).count("1")
        pointer.rise(freeze=int(in_intervals(edge, freeze_high)), ptr_set=ptr_set_at(edge, ptr_set),
                     chop_en=int(in_intervals(edge, chop_en_high)),
                     dwa_en=int(in_intervals(edge, dwa_en_high)), code=code)
        previous = edge
    if any(previous < start <= time for start, _ in reset_low):
        pointer.assert_reset()
    return pointer


def pointer_at(time, reset_low=RESET_LOW, freeze_high=FREEZE_HIGH, ptr_set=PTR_SET, clocks=CLOCKS):
    return registers_at(time, reset_low, freeze_high, ptr_set, clocks=clocks).value


def chop_at(time):
    return registers_at(time).chop


def levels_at(time):
    """Return the level of each element at a time and whether the clock maps by data-weighted rotation.

    Before the synchronisers have filled the mode is unknown, which is taken
    only with both pointers at 0, where both modes map alike.
    """
    pointer = registers_at(time)
    code = bin(therm_at(time)).count("1")
    if pointer.weighted is None:
        assert pointer.value == pointer.minus == 0, f"unknown mode at {time * 1e9:.0f} ns"
        return allocate(code, 0), None
    if pointer.weighted:
        return weighted_allocate(code, pointer.value, pointer.minus), True
    return allocate(code, pointer.value), False


def release_sequence(offset, frozen, position=5, clocks=12):
    """Pointer of the first clocks after a release at offset to rise(2)."""
    release = rise(2) + offset
    freeze_high = [(0.0, 1.0)] if frozen else []
    ptr_set = [(0.0, position)]
    reset_low = [(0.0, release)]
    first = 2 if offset <= 0 else 3
    return [pointer_at(rise(first + k) + 30e-9, reset_low, freeze_high, ptr_set, first + clocks)
            for k in range(clocks)]


def expected_inputs(time):
    clk_high = ((time - FIRST_RISE) % PERIOD) < 60e-9 and time >= FIRST_RISE
    values = {"clk": int(clk_high), "rst_n": int(not in_intervals(time, RESET_LOW)),
              "freeze": int(in_intervals(time, FREEZE_HIGH)),
              "chop_en": int(in_intervals(time, CHOP_EN_HIGH)),
              "dwa_en": int(in_intervals(time, DWA_EN_HIGH))}
    for bit in (2, 1, 0):
        values[f"ptr_set{bit}"] = (ptr_set_at(time) >> bit) & 1
    word = therm_at(time)
    for bit in range(15):
        values[f"therm{bit}"] = (word >> bit) & 1
    return values


def expected_outputs(time):
    word = therm_at(time)
    code = bin(word).count("1")
    pointer = pointer_at(time)
    levels, _ = levels_at(time)
    values = {}
    for e in range(8):
        values[f"p{e}"] = int(levels[e] == 1)
        values[f"n{e}"] = int(levels[e] == -1)
        values[f"z{e}"] = int(levels[e] == 0)
    for bit in range(4):
        values[f"bin{bit}"] = (code >> bit) & 1
        values[f"code{bit}"] = (code >> bit) & 1
    for bit in range(3):
        values[f"ptr{bit}"] = (pointer >> bit) & 1
    values["chop"] = chop_at(time)
    return values


def test_reference_tables():
    # Check the reference against rows of Tables 3.1 and 3.2 of "Multi-bit
    # sigma-delta A/D converters with nonlinearity correction using dynamic
    # barrel shifting"
    assert intermediate_codes(0) == [-1] * 8
    assert intermediate_codes(7) == [-1, 0, 0, 0, 0, 0, 0, 0]
    assert intermediate_codes(8) == [0] * 8
    assert intermediate_codes(15) == [1, 1, 1, 1, 1, 1, 1, 0]
    assert intermediate_codes(9) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert allocate(9, 0) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert allocate(9, 1) == [0, 0, 0, 0, 0, 0, 0, 1]
    assert allocate(10, 7) == [0, 1, 1, 0, 0, 0, 0, 0]
    # Design review R49: from reset in data-weighted rotation a code 6 takes
    # elements 0 and 1 at -1 and a code 9 element 0 at +1
    assert weighted_allocate(6, 0, 0) == [-1, -1, 0, 0, 0, 0, 0, 0]
    assert weighted_allocate(9, 0, 0) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert weighted_allocate(11, 5, 2) == [0, 0, 0, 0, 0, 1, 1, 1]
    assert weighted_allocate(3, 5, 2) == [0, 0, -1, -1, -1, -1, -1, 0]


def test_reference_release():
    # Check the model against the release sequence: clock n is the n-th rise
    # after rst_n rises, the pointer reads 0 in clocks 1 and 2, then (n - 2) mod 8,
    # or the ptr_set value when freeze is held through reset
    for offset in (-60e-9, -20e-9, -1e-9, -1e-12, 0.0, 1e-12, 1e-9, 20e-9, 60e-9):
        normal = release_sequence(offset, frozen=False)
        frozen = release_sequence(offset, frozen=True)
        print(f"release at {offset * 1e9:7.3f} ns: normal {normal}, frozen {frozen}")
        assert normal == [0, 0, 1, 2, 3, 4, 5, 6, 7, 0, 1, 2]
        assert frozen == [0, 0] + [5] * 10


def test_reference_freeze_through_reset():
    # A freeze held through the second reset of the deck loads ptr_set = 2 at
    # the third rise after release and holds it until two clocks after freeze falls
    sequence = [pointer_at(rise(n) + 30e-9) for n in range(16)]
    print(f"deck pointer by clock: {sequence}")
    assert sequence == [0, 0, 0, 1, 2, 3, 3, 3, 2, 2, 0, 0, 0, 2, 2, 3]


def test_reference_weighted():
    # dwa_en rises in clock 15 and falls in clock 20, so clocks 17 to 21 map by
    # data-weighted rotation, from both pointers at 5 in clock 17. The pointers
    # move by the counts of codes 11, 3, 0, 14 and 6 of clocks 17 to 21, and
    # barrel shifting moves both on from 6 at rise 23.
    registers = [registers_at(rise(n) + 30e-9) for n in range(16, CLOCKS)]
    plus = [pointer.value for pointer in registers]
    minus = [pointer.minus for pointer in registers]
    weighted = [pointer.weighted for pointer in registers]
    print(f"clocks 16 to 23: plus {plus}, minus {minus}, data-weighted {weighted}")
    assert plus == [4, 5, 0, 0, 0, 6, 6, 7]
    assert minus == [4, 5, 5, 2, 2, 2, 4, 7]
    assert weighted == [False] + [True] * 5 + [False] * 2
    assert levels_at(rise(18) + 30e-9) == ([-1, -1, 0, 0, 0, -1, -1, -1], True)
    assert levels_at(rise(22) + 30e-9) == (allocate(13, 6), False)


def test_reference_chop():
    # chop_en is held through the first reset, dropped after clock 6 and raised
    # again in the second reset, so chop toggles from clock 3, is low from clock 9
    # and toggles again from the third rise after the second release
    sequence = [chop_at(rise(n) + 30e-9) for n in range(CLOCKS)]
    print(f"deck chop by clock: {sequence}")
    assert sequence == [0, 0, 0, 1, 0, 1, 0, 1, 0, 0, 0, 0, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1]
    # Before freeze acts at clock 6, chop is the pointer's low bit
    pointers = [pointer_at(rise(n) + 30e-9) for n in range(6)]
    assert all(chop == pointer % 2 for chop, pointer in zip(sequence, pointers))


def read_waveforms(path):
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise ValueError(f"{path} has no header line")
    names = [name[2:-1] if name.startswith("v(") else name for name in header[1:]]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path} line {number} has {len(fields)} fields")
        rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError(f"{path} holds no samples")
    return names, rows


def value_at(names, rows, name, time):
    column = names.index(name) + 1
    row = min(rows, key=lambda r: abs(r[0] - time))
    if abs(row[0] - time) > 0.5e-9:
        raise ValueError(f"no sample near {time * 1e9:.1f} ns")
    return row[column]


@pytest.mark.parametrize("edge", CLOCK_EDGES)
def test_allocation_cosim(tmp_path, edge):
    print("building cosimulation object with make logic")
    build = subprocess.run(["make", "logic"], cwd=ROOT, capture_output=True, text=True)
    print(build.stdout, build.stderr)
    assert build.returncode == 0, "make logic failed"
    assert COSIM.is_file(), f"{COSIM} was not built"

    # Prepare run folder
    # ngspice lowers the case of the d_cosim path, so $ROOT arrives as a link named $root.
    (tmp_path / "$root").symlink_to(ROOT)
    osdi = KIT / "libs.tech" / "ngspice" / "osdi" / "r3_cmc.osdi"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")

    # Copy deck with this clock load
    load, fastest, slowest = CLOCK_EDGES[edge]
    text = DECK.read_text()
    for old, new in [("../../rtl/", f"{ROOT}/rtl/"), (".param clock_load=110f", f".param clock_load={load}")]:
        assert old in text, f"{DECK} lacks '{old}'"
        text = text.replace(old, new)
    deck = tmp_path / DECK.name
    deck.write_text(text)

    print(f"running ngspice on {DECK.name} with a {load} clock load in {tmp_path}")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=600)
    log = run.stdout + run.stderr
    (tmp_path / "ngspice.log").write_text(log)
    assert run.returncode == 0, f"ngspice exited with {run.returncode}:\n{log[-2000:]}"
    for message in ["Unable to open input file", "mismatched XSPICE/co-simulator",
                    "Error", "error:"]:
        assert message not in log, f"ngspice reported '{message}':\n{log[-2000:]}"

    # Check clock edge
    found = re.search(r"^clock_rise\s*=\s*(\S+)", log, re.M)
    assert found, "ngspice printed no clock_rise"
    clock_rise = float(found.group(1))
    print(f"clock rise (10 to 90 %): {clock_rise * 1e9:.3f} ns")
    assert fastest <= clock_rise <= slowest, f"clock rise {clock_rise:.3g} s is out of range"

    output = tmp_path / OUTPUT
    assert output.is_file(), f"ngspice wrote no {OUTPUT}"
    names, rows = read_waveforms(output)
    missing = [name for name in INPUTS + OUTPUTS if name not in names]
    assert not missing, f"{OUTPUT} lacks {missing}"
    print(f"read {len(rows)} samples of {len(names)} nodes")

    failures = []
    for clock in range(CLOCKS):
        for offset in SAMPLE_OFFSETS:
            time = rise(clock) + offset
            for name, level in expected_inputs(time).items():
                volts = value_at(names, rows, name, time)
                if int(volts > 0.5 * VDD) != level:
                    failures.append(f"{time * 1e9:.0f} ns input {name} = {volts:.3f} V")
            expected = expected_outputs(time)
            for name, level in expected.items():
                volts = value_at(names, rows, name, time)
                if volts > 0.9 * VDD:
                    seen = 1
                elif volts < 0.1 * VDD:
                    seen = 0
                else:
                    seen = None
                if seen != level:
                    failures.append(f"{time * 1e9:.0f} ns {name} = {volts:.3f} V, "
                                    f"expected {level}")
            code = bin(therm_at(time)).count("1")
            registers = registers_at(time)
            mode = "data-weighted" if levels_at(time)[1] else "barrel"
            print(f"clock {clock:2d} at {time * 1e9:6.1f} ns: code {code:2d}, {mode}, "
                  f"ptr {registers.value}, minus {registers.minus}, chop {registers.chop}, "
                  f"checked {len(expected)} outputs")

    for failure in failures:
        print("FAIL", failure)
    assert not failures, f"{len(failures)} mismatches"
    print("allocation bridge matches the reference at every sample")


if __name__ == "__main__":
    raise SystemExit(pytest.main([__file__, "-s", "-v"]))
