#!/usr/bin/env python3
"""Allocation logic bench"""

import argparse
import copy
import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import allocation  # noqa: E402

RTL = ROOT / "rtl" / "allocation.sv"
BENCH = ROOT / "tests" / "cases" / "allocation_logic_tb.sv"
RESET_BENCH = ROOT / "tests" / "cases" / "allocation_reset_tb.sv"
MAX_ROWS = 8192
SEED = 1
RESET_LOW, RESET_HIGH, RESET_PULSE = 0, 1, 2
VECTOR_LINE = re.compile(r"^([0-2]) ([01]) ([01]) ([01]) ([0-7]) ([0-7][0-9a-f]{3}) "
                         r"([0-9a-f]{2}) ([0-9a-f]{2}) ([0-9a-f]{2}) ([0-9a-f]) ([0-9a-f]) ([0-7]) ([01])$")
BENCH_SUMMARY = re.compile(r"^logic bench: rows (\d+), checks (\d+), failures (\d+), unknowns (\d+)$",
                           re.MULTILINE)
RESET_SUMMARY = re.compile(r"^reset test: (\d+) checks, (\d+) unknown, (\d+) mismatched$", re.MULTILINE)
OUTPUTS = 7
COVER_CLOCKS = 2000


class BenchError(Exception):
    pass


def therm_word(code, rng):
    """Return a 15-bit word with code bits set, in thermometer order or with bubbles."""
    if rng.random() < 0.5:
        return (1 << code) - 1
    return sum(1 << bit for bit in rng.sample(range(allocation.COMPARATORS), code))


def advance(pointer, previous, reset):
    """Clock the model with the row before and apply the reset level of the next row.

    The rise takes the code of the row before, which its therm word holds up to
    the rise.
    """
    if previous is not None:
        _, freeze, chop_en, dwa_en, ptr_set, therm = previous
        pointer.rise(freeze=freeze, ptr_set=ptr_set, chop_en=chop_en, dwa_en=dwa_en,
                     code=allocation.thermometer_count(therm))
    if reset == RESET_LOW:
        pointer.assert_reset()
    elif reset == RESET_PULSE:
        pointer.assert_reset()
        pointer.release_reset()
    else:
        pointer.release_reset()


class Stimulus:
    """Rows of tester and comparator inputs, one a clock."""

    def __init__(self, seed=SEED):
        self.rng = random.Random(seed)
        self.rows = []
        self.reset = RESET_LOW
        self.freeze = 0
        self.chop_en = 0
        self.dwa_en = 0
        self.ptr_set = 0
        self.model = allocation.Pointer()

    def add(self, code, reset=None, freeze=None, chop_en=None, dwa_en=None, ptr_set=None, therm=None):
        if reset is not None:
            self.reset = reset
        if freeze is not None:
            self.freeze = freeze
        if chop_en is not None:
            self.chop_en = chop_en
        if dwa_en is not None:
            self.dwa_en = dwa_en
        if ptr_set is not None:
            self.ptr_set = ptr_set
        word = therm_word(code, self.rng) if therm is None else therm
        advance(self.model, self.rows[-1] if self.rows else None, self.reset)
        self.rows.append((self.reset, self.freeze, self.chop_en, self.dwa_en, self.ptr_set, word))
        if self.reset == RESET_PULSE:
            self.reset = RESET_HIGH

    def upcoming(self):
        """Return the model registers as the next row will meet them with rst_n unchanged."""
        model = copy.deepcopy(self.model)
        advance(model, self.rows[-1] if self.rows else None, self.reset)
        return model

    def random_code(self):
        return self.rng.randrange(allocation.CODES)


def model_clocks(stimulus_rows):
    """Yield each row with the model registers as they are at its check.

    The registers are one model clocked on from row to row, so they must be read
    before the next row is taken.
    """
    pointer = allocation.Pointer()
    previous = None
    for index, row in enumerate(stimulus_rows):
        if index == 0 and row[0] != RESET_LOW:
            raise BenchError("the first row must hold rst_n low")
        advance(pointer, previous, row[0])
        if pointer.value is None or pointer.minus is None or pointer.chop is None:
            raise BenchError(f"row {index}: the model pointers or chop are unknown")
        yield index, row, pointer
        previous = row


def expected_lines(index, pointer, code):
    """Return the p, n and z lines that the model gives for a code in the present clock.

    Before the synchronisers have filled after power-up the mode is unknown.
    Both modes then map alike when both pointers are 0, as they are in reset,
    and the row is refused otherwise.
    """
    if pointer.weighted is not None:
        return pointer.allocate(code)
    levels = allocation.element_levels(code, pointer.value)
    if levels != allocation.weighted_levels(code, pointer.value, pointer.minus):
        raise BenchError(f"row {index}: the model allocation mode is unknown")
    return allocation.lines_of(levels)


def expected_rows(stimulus_rows):
    """Return each row with the outputs that the model gives at its check."""
    rows = []
    for index, (reset, freeze, chop_en, dwa_en, ptr_set, therm), pointer in model_clocks(stimulus_rows):
        code = allocation.thermometer_count(therm)
        lines = expected_lines(index, pointer, code)
        rows.append((reset, freeze, chop_en, dwa_en, ptr_set, therm, allocation.pack(lines.p),
                     allocation.pack(lines.n), allocation.pack(lines.z), code, code, pointer.value,
                     pointer.chop))
    return rows


def covered_pairs(stimulus_rows):
    """Return the (code, pointer) pairs met out of reset in each mode.

    The sets are barrel shifting with its pointer, and data-weighted rotation
    with the plus and with the minus pointer.
    """
    barrel, plus, minus = set(), set(), set()
    for _, row, pointer in model_clocks(stimulus_rows):
        if row[0] != RESET_HIGH or pointer.weighted is None:
            continue
        code = allocation.thermometer_count(row[5])
        if pointer.weighted:
            plus.add((code, pointer.value))
            minus.add((code, pointer.minus))
        elif pointer.freeze_sync[1] == 0:
            barrel.add((code, pointer.value))
    return barrel, plus, minus


def weighted_entries(stimulus_rows):
    """Return the pointer values at which data-weighted rotation starts out of reset and out of freeze."""
    entries = set()
    was_weighted = True
    for _, row, pointer in model_clocks(stimulus_rows):
        if pointer.weighted and not was_weighted and row[0] == RESET_HIGH:
            entries.add(pointer.value)
        was_weighted = pointer.weighted
    return entries


def cover_weighted(stimulus):
    """Give every code at every plus pointer and at every minus pointer in data-weighted rotation.

    Each clock takes a code that meets a new pair at both pointers where it can,
    else at one of them, else any code that moves a pointer on.
    """
    plus_left = {(code, position) for code in range(allocation.CODES)
                 for position in range(allocation.POSITIONS)}
    minus_left = set(plus_left)
    for _ in range(COVER_CLOCKS):
        if not plus_left and not minus_left:
            return
        model = stimulus.upcoming()
        if not model.weighted:
            raise BenchError("the stimulus covers data-weighted rotation out of that mode")
        both = [code for code in range(allocation.CODES)
                if (code, model.value) in plus_left and (code, model.minus) in minus_left]
        either = [code for code in range(allocation.CODES)
                  if (code, model.value) in plus_left or (code, model.minus) in minus_left]
        moving = [code for code in range(allocation.CODES) if code != allocation.ZERO_CODE]
        code = stimulus.rng.choice(both or either or moving)
        plus_left.discard((code, model.value))
        minus_left.discard((code, model.minus))
        stimulus.add(code)
    raise BenchError(f"data-weighted cover left {len(plus_left) + len(minus_left)} pairs "
                     f"after {COVER_CLOCKS} clocks")


def build_stimulus():
    """Return the rows of the bench."""
    stimulus = Stimulus()

    # Hold reset over three rises with the chopper on, then release
    for _ in range(3):
        stimulus.add(8, reset=RESET_LOW, freeze=0, chop_en=1, ptr_set=0)
    stimulus.add(8, reset=RESET_HIGH)
    stimulus.add(8)

    # Give every code at every pointer while rotating
    # chop_en drops for one clock, then for twenty, and rises for one clock.
    chop_changes = {40: 0, 41: 1, 80: 0, 100: 1, 110: 0, 111: 1}
    order = {position: stimulus.rng.sample(range(allocation.CODES), allocation.CODES)
             for position in range(allocation.POSITIONS)}
    pointer = 0
    for clock in range(allocation.CODES * allocation.POSITIONS):
        stimulus.add(order[pointer].pop(), chop_en=chop_changes.get(clock))
        pointer = (pointer + 1) % allocation.POSITIONS

    # Freeze at each position and move ptr_set while frozen
    for position in (3, 0, 7, 1, 6, 2, 5, 4):
        for _ in range(4):
            stimulus.add(stimulus.random_code(), freeze=1, ptr_set=position)
    for _ in range(3):
        stimulus.add(stimulus.random_code(), freeze=0)

    # Pulse freeze for one clock
    stimulus.add(stimulus.random_code(), freeze=1, ptr_set=6)
    for _ in range(4):
        stimulus.add(stimulus.random_code(), freeze=0)

    # Reset in the run in normal mode
    for _ in range(2):
        stimulus.add(stimulus.random_code(), reset=RESET_LOW)
    for _ in range(12):
        stimulus.add(stimulus.random_code(), reset=RESET_HIGH)

    # Reset with freeze held through it and chop_en raised in it, then leave freeze
    stimulus.add(stimulus.random_code(), freeze=1, chop_en=0, ptr_set=5)
    stimulus.add(stimulus.random_code(), reset=RESET_LOW)
    for _ in range(2):
        stimulus.add(stimulus.random_code(), reset=RESET_LOW, chop_en=1)
    for _ in range(6):
        stimulus.add(stimulus.random_code(), reset=RESET_HIGH)
    for _ in range(5):
        stimulus.add(stimulus.random_code(), freeze=0)

    # Pulse reset between two rises, then drop chop_en for good
    for _ in range(3):
        stimulus.add(stimulus.random_code())
    stimulus.add(stimulus.random_code(), reset=RESET_PULSE)
    for _ in range(3):
        stimulus.add(stimulus.random_code())
    for _ in range(3):
        stimulus.add(stimulus.random_code(), chop_en=0)

    # Pulse dwa_en for one clock in barrel shifting
    stimulus.add(stimulus.random_code(), dwa_en=1)
    for _ in range(4):
        stimulus.add(stimulus.random_code(), dwa_en=0)

    # Enter data-weighted rotation and give every code at both pointers
    for _ in range(2):
        stimulus.add(stimulus.random_code(), dwa_en=1)
    cover_weighted(stimulus)

    # Drop dwa_en for one clock, then for three
    for low in (1, 3):
        for _ in range(low):
            stimulus.add(stimulus.random_code(), dwa_en=0)
        for _ in range(5):
            stimulus.add(stimulus.random_code(), dwa_en=1)

    # Enter data-weighted rotation at every pointer
    # dwa_en is sampled at the rise after its row and maps from the rise after
    # that, so once both synchronisers hold barrel shifting the pointer has moved
    # on by two when the new mode starts.
    for position in (5, 2, 7, 0, 3, 6, 1, 4):
        stimulus.add(stimulus.random_code(), dwa_en=0)
        for _ in range(2 * allocation.POSITIONS):
            model = stimulus.upcoming()
            if (model.dwa_en_sync == [0, 0] and model.freeze_sync == [0, 0]
                    and (model.value + 2) % allocation.POSITIONS == position):
                break
            stimulus.add(stimulus.random_code())
        stimulus.add(stimulus.random_code(), dwa_en=1)
        for _ in range(3):
            stimulus.add(stimulus.random_code())

    # Change dwa_en while frozen, leave freeze in each mode
    stimulus.add(stimulus.random_code(), freeze=1, ptr_set=3)
    for level in (0, 1, 0, 0, 1, 1):
        stimulus.add(stimulus.random_code(), dwa_en=level)
    for _ in range(6):
        stimulus.add(stimulus.random_code(), freeze=0)
    stimulus.add(stimulus.random_code(), freeze=1, ptr_set=6)
    for level in (1, 0, 0):
        stimulus.add(stimulus.random_code(), dwa_en=level)
    for _ in range(4):
        stimulus.add(stimulus.random_code(), freeze=0)

    # Hold dwa_en through reset and release
    stimulus.add(stimulus.random_code(), dwa_en=1)
    for _ in range(3):
        stimulus.add(stimulus.random_code(), reset=RESET_LOW)
    for _ in range(10):
        stimulus.add(stimulus.random_code(), reset=RESET_HIGH)

    # Drop dwa_en in reset, raise it in the next reset, then pulse reset
    for level in (0, 1):
        stimulus.add(stimulus.random_code(), reset=RESET_LOW)
        stimulus.add(stimulus.random_code(), reset=RESET_LOW, dwa_en=level)
        for _ in range(6):
            stimulus.add(stimulus.random_code(), reset=RESET_HIGH)
    stimulus.add(stimulus.random_code(), reset=RESET_PULSE)
    for _ in range(5):
        stimulus.add(stimulus.random_code())

    # Change tester inputs at random
    for _ in range(400):
        draw = stimulus.rng.random()
        if stimulus.reset == RESET_LOW and draw < 0.5:
            stimulus.add(stimulus.random_code(), reset=RESET_HIGH)
        elif draw < 0.02:
            stimulus.add(stimulus.random_code(), reset=RESET_LOW)
        elif draw < 0.03:
            stimulus.add(stimulus.random_code(), reset=RESET_PULSE)
        elif draw < 0.10:
            stimulus.add(stimulus.random_code(), freeze=1 - stimulus.freeze)
        elif draw < 0.20:
            stimulus.add(stimulus.random_code(), ptr_set=stimulus.rng.randrange(allocation.POSITIONS))
        elif draw < 0.28:
            stimulus.add(stimulus.random_code(), chop_en=1 - stimulus.chop_en)
        elif draw < 0.38:
            stimulus.add(stimulus.random_code(), dwa_en=1 - stimulus.dwa_en)
        else:
            stimulus.add(stimulus.random_code())

    # End on every comparator set and none
    stimulus.add(15, therm=0x7FFF)
    stimulus.add(0, therm=0)
    return stimulus.rows


def check_coverage(stimulus_rows):
    """Refuse a stimulus that leaves a code and pointer pair of either mode out."""
    every = {(code, position) for code in range(allocation.CODES)
             for position in range(allocation.POSITIONS)}
    barrel, plus, minus = covered_pairs(stimulus_rows)
    for pairs, what in ((barrel, "barrel-shifting"), (plus, "plus pointer"), (minus, "minus pointer")):
        if every - pairs:
            raise BenchError(f"the stimulus leaves {len(every - pairs)} {what} code and pointer "
                             f"pairs out")
    entries = weighted_entries(stimulus_rows)
    if len(entries) != allocation.POSITIONS:
        raise BenchError(f"the stimulus enters data-weighted rotation at only {len(entries)} "
                         f"pointer values")


def format_row(row):
    reset, freeze, chop_en, dwa_en, ptr_set, therm, p, n, z, bin_code, code, pointer, chop = row
    return (f"{reset:x} {freeze:x} {chop_en:x} {dwa_en:x} {ptr_set:x} {therm:04x} {p:02x} {n:02x} "
            f"{z:02x} {bin_code:x} {code:x} {pointer:x} {chop:x}")


def write_vectors(path):
    stimulus_rows = build_stimulus()
    check_coverage(stimulus_rows)
    rows = expected_rows(stimulus_rows)
    with open(path, "w") as vectors:
        vectors.write("# Written by benches/logic.py from model/allocation.py\n")
        vectors.write("# rst freeze chop_en dwa_en ptr_set therm | p n z bin code ptr chop, "
                      "hexadecimal, one row a clock\n")
        for row in rows:
            vectors.write(format_row(row) + "\n")
    return len(rows)


def read_vectors(path):
    """Return the number of rows of a vector file, refusing any line out of format."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing vector file {path}")
    rows = 0
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line or line.startswith("#"):
            continue
        if not VECTOR_LINE.match(line):
            raise BenchError(f"vector file {path} line {number} is out of format: {line!r}")
        rows += 1
    if rows == 0:
        raise BenchError(f"vector file {path} holds no rows")
    if rows > MAX_ROWS:
        raise BenchError(f"vector file {path} holds {rows} rows, more than {MAX_ROWS}")
    return rows


def simulate(name, sources, top, work, plusargs=()):
    """Compile with iverilog, run with vvp and return what it printed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing source {source}")
    program = work / f"{name}.vvp"
    print(f"compiling {name} with iverilog", flush=True)
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top,
                            "-o", str(program)] + [str(source) for source in sources],
                           capture_output=True, text=True)
    if build.returncode != 0 or not program.is_file():
        raise BenchError(f"iverilog failed on {name}:\n{build.stdout}{build.stderr}")
    print(f"running {name} with vvp", flush=True)
    try:
        run = subprocess.run(["vvp", "-n", str(program)] + list(plusargs), cwd=work,
                             capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp ran {name} longer than 300 s") from None
    (work / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "VECTOR ERROR" in run.stdout + run.stderr:
        raise BenchError(f"vvp failed on {name} (exit {run.returncode}):\n{run.stdout[-2000:]}{run.stderr}")
    return run.stdout


def one_match(pattern, text, what):
    matches = pattern.findall(text)
    if len(matches) != 1:
        raise BenchError(f"expected one summary line of the {what}, found {len(matches)}")
    return [int(field) for field in matches[0]]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the allocation RTL against the model")
    parser.add_argument("--rtl", type=Path, default=RTL, help="allocation RTL to check")
    parser.add_argument("--vectors", type=Path, help="vector file to use in place of fresh ones")
    parser.add_argument("--work", type=Path, help="folder for the vectors, programs and logs")
    options = parser.parse_args(argv)

    work = options.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")
    try:
        work.mkdir(parents=True, exist_ok=True)

        # Write or read the expected vectors
        if options.vectors is None:
            vectors = work / "allocation_vectors.txt"
            rows = write_vectors(vectors)
            print(f"wrote {rows} rows of expected vectors to {vectors}", flush=True)
        else:
            vectors = options.vectors.resolve()
        rows = read_vectors(vectors)

        # Run the vector bench
        output = simulate("allocation_logic_tb", [options.rtl, BENCH], "allocation_logic_tb", work,
                          [f"+vectors={vectors}"])
        for line in output.splitlines():
            if line.startswith(("MISMATCH", "UNKNOWN", "read ")) or line.endswith("not shown"):
                print(line)
        bench_rows, checks, failures, unknowns = one_match(BENCH_SUMMARY, output, "logic bench")
        if bench_rows != rows or checks != OUTPUTS * rows:
            raise BenchError(f"the bench checked {bench_rows} rows and {checks} outputs "
                             f"of {rows} rows in the file")
        print(f"logic bench: {checks} checks over {rows} clocks, {failures} failed, {unknowns} unknown")

        # Run the reset test
        output = simulate("allocation_reset_tb", [options.rtl, RESET_BENCH], "allocation_reset_tb", work)
        for line in output.splitlines():
            if line.startswith(("MISMATCH", "UNKNOWN")):
                print(line)
        reset_checks, reset_unknowns, reset_mismatches = one_match(RESET_SUMMARY, output, "reset test")
        if reset_checks == 0:
            raise BenchError("the reset test made no checks")
        print(f"reset test: {reset_checks} checks, {reset_unknowns} unknown, "
              f"{reset_mismatches} mismatched")
    except BenchError as error:
        print(f"logic bench error: {error}", flush=True)
        return 1

    print(f"failures = {failures + reset_mismatches}")
    print(f"reset_unknowns = {reset_unknowns + unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
