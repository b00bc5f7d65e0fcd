"""DAC1 element recovery

Run it from the project root on the eight records of one device, in any order:

    python3 -m model.procedure RECORD ... [--output FILE]

Choose the level of the eight records first with the check mode, on one short
record at a frozen position:

    python3 -m model.procedure --check RECORD

Level

At one DC level every frozen position sees the same code mix, rotated, so the
usage matrix is circulant and its singular values are the magnitudes of the
DFT of one record's element usage. The check prints the smallest of them. Take
a short record (at least 1088 clocks) at +0.175 V; if its check is below 0.4,
take one at -0.175 V, then +0.275, -0.275, +0.375 and -0.375 V, and record the
eight positions at the first level that passes. The check exits 0 when the
level passes, 3 when it does not, and 1 on a bad record. A device that no level
passes is refused.

Record format

A record holds one DC conversion with the pointer frozen at one position. It is
a plain text file with a header, a column line and one line per clock:

    # DAC1 frozen-pointer record, device 12, ptr_set 3
    input_v 0.175
    clocks 16384
    clock code ptr
    1 7 0
    2 8 0
    3 9 3
    ...
    16384 9 3

Lines that begin with # are comments and are allowed in the header only. The
header holds two keys, each exactly once and in any order:

    input_v   DC input of the record in volts, differential (decimal number)
    clocks    number of clock lines that follow (positive integer)

The line "clock code ptr" ends the header. Every line after it holds three
integers separated by white space: the clock number, the code output (0 to 15)
and the ptr output (0 to 7) of that clock. Clock 1 is the first phase 1 rise
after rst_n rises, and the clock numbers run 1, 2, 3 and so on up to the value
of clocks, with none left out. Blank lines are allowed at the end of the file
only.

Clocks 1 to 64 are settling clocks. They cover the release sequence (ptr reads
0 in clocks 1 and 2, and a freeze or ptr_set change that clock k samples acts
at clock k + 2) and the start of the loop. A freeze held through reset settles
the pointer at clock 3, and a freeze or ptr_set change that clock 63 or an
earlier clock samples leaves every clock from 65 on at one position. The ptr
output must be the same from clock 65 to the end of the record, and that value
is the record's position. A record needs at least 1024 clocks after the
settling clocks.

The procedure refuses, with a message and a non-zero exit, a record that
breaks any rule above, a set that has two records at one position or lacks a
position, and a usage matrix whose smallest singular value is below 0.3. The
results are written only when every check has passed, and never over a record.

Results

The element errors are given in % of the mean element and sum to zero. The
offset is input-referred in mV, such that the DC input plus the offset equals
the record's mean DAC1 level with a nominal 0.05 V half element, so an error
of the half element appears in the offset.
"""

import argparse
import itertools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

POSITIONS = 8
ELEMENTS = 8
UNIT_VOLTS = 0.1
HALF_ELEMENT_VOLTS = 0.05
SETTLING_CLOCKS = 64
MINIMUM_WINDOW_CLOCKS = 1024
MINIMUM_SINGULAR_VALUE = 0.3
CHECK_SINGULAR_VALUE = 0.4
LEVELS_V = (0.175, -0.175, 0.275, -0.275, 0.375, -0.375)
LEVEL_FAILED = 3
RAMP_FRACTION = 1 / 8
COLUMN_LINE = ["clock", "code", "ptr"]
HEADER_KEYS = ("input_v", "clocks")


class RecordError(Exception):
    pass


@dataclass
class Record:
    path: Path
    input_v: float
    codes: np.ndarray
    pointers: np.ndarray
    position: int = -1


@dataclass
class Recovery:
    records: list
    usage: np.ndarray
    singular_values: np.ndarray
    errors_pct: np.ndarray
    offset_mv: float


def intermediate_codes():
    """Three-level codes B_1..B_8 of every output code, one row a code."""
    table = np.zeros((16, ELEMENTS), dtype=int)
    for code in range(16):
        if code >= 9:
            table[code, : code - 8] = 1
        elif code <= 7:
            table[code, : 8 - code] = -1
    return table


def element_levels(codes, pointer):
    """Level of each element for each clock at a fixed pointer."""
    table = intermediate_codes()
    order = [(element + pointer) % ELEMENTS for element in range(ELEMENTS)]
    return table[codes][:, order]


def record_window(length):
    """Normalised weights of the settled clocks: flat, with raised-cosine ends.

    Each end rises over RAMP_FRACTION of the window. The smooth ends take out
    the end terms that a plain mean keeps of the loop's shaped error (up to
    2/16384 of an LSB), and the flat middle weights the white input noise
    almost as evenly as a plain mean does; a sinc3 of the full length leaves
    1.65 times the noise power of a plain mean.
    """
    ramp = max(int(length * RAMP_FRACTION), 1)
    weights = np.ones(length)
    rise = 0.5 - 0.5 * np.cos(np.pi * (np.arange(ramp) + 0.5) / ramp)
    weights[:ramp] = rise
    weights[length - ramp:] = rise[::-1]
    return weights / weights.sum()


def parse_integers(fields, where):
    try:
        return [int(field) for field in fields]
    except ValueError:
        raise RecordError(f"{where}: expected integers, found '{' '.join(fields)}'") from None


def read_record(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise RecordError(f"{path}: no such record") from None
    except UnicodeDecodeError:
        raise RecordError(f"{path}: not a text record") from None
    except OSError as error:
        raise RecordError(f"{path}: cannot be read ({error.strerror})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()

    # Read header
    header = {}
    index = 0
    while index < len(lines) and lines[index].split() != COLUMN_LINE:
        fields = lines[index].split()
        where = f"{path} line {index + 1}"
        index += 1
        if not fields:
            raise RecordError(f"{where}: blank line in the header")
        if fields[0].startswith("#"):
            continue
        if len(fields) == 3 and all(field.lstrip("-").isdigit() for field in fields):
            raise RecordError(f"{where}: clock line where the header was expected (missing header)")
        if len(fields) != 2 or fields[0] not in HEADER_KEYS:
            raise RecordError(f"{where}: expected 'input_v VOLTS' or 'clocks COUNT', found '{' '.join(fields)}'")
        if fields[0] in header:
            raise RecordError(f"{where}: {fields[0]} is given twice")
        header[fields[0]] = (fields[1], where)
    if index == len(lines):
        raise RecordError(f"{path}: header has no column line '{' '.join(COLUMN_LINE)}'")
    index += 1

    for key in HEADER_KEYS:
        if key not in header:
            raise RecordError(f"{path}: header lacks {key}")

    # Check header values
    value, where = header["input_v"]
    try:
        input_v = float(value)
    except ValueError:
        raise RecordError(f"{where}: input_v '{value}' is not a number") from None
    if not math.isfinite(input_v):
        raise RecordError(f"{where}: input_v '{value}' is not a number")
    value, where = header["clocks"]
    if not value.isdigit() or int(value) == 0:
        raise RecordError(f"{where}: clocks '{value}' is not a positive integer")
    clocks = int(value)
    if clocks < SETTLING_CLOCKS + MINIMUM_WINDOW_CLOCKS:
        raise RecordError(f"{where}: {clocks} clocks, at least {SETTLING_CLOCKS + MINIMUM_WINDOW_CLOCKS} are needed")

    # Read clock lines
    body = lines[index:]
    if len(body) < clocks:
        raise RecordError(f"{path}: truncated, {len(body)} of {clocks} clock lines")
    if len(body) > clocks:
        raise RecordError(f"{path}: {len(body)} clock lines, the header says {clocks}")
    rows = [line.split() for line in body]
    for offset, fields in enumerate(rows):
        if len(fields) != 3:
            where = f"{path} line {index + offset + 1}"
            raise RecordError(f"{where}: expected 3 fields (clock code ptr), found {len(fields)}")
    try:
        fields = itertools.chain.from_iterable(rows)
        samples = np.fromiter(map(int, fields), dtype=int, count=3 * clocks).reshape(clocks, 3)
    except ValueError:
        for offset, fields in enumerate(rows):
            parse_integers(fields, f"{path} line {index + offset + 1}")
        raise

    # Check clock lines
    clock_numbers, codes, pointers = samples.T
    wrong = np.flatnonzero(clock_numbers != np.arange(1, clocks + 1))
    if wrong.size:
        first = wrong[0]
        raise RecordError(f"{path} line {index + first + 1}: clock {clock_numbers[first]} where clock {first + 1} was expected")
    for name, values, top in (("code", codes, 15), ("ptr", pointers, 7)):
        wrong = np.flatnonzero((values < 0) | (values > top))
        if wrong.size:
            first = wrong[0]
            raise RecordError(f"{path} line {index + first + 1}: {name} {values[first]} is outside 0 to {top}")

    return Record(path=path, input_v=input_v, codes=codes.copy(), pointers=pointers.copy())


def frozen_position(record):
    settled = record.pointers[SETTLING_CLOCKS:]
    position = int(settled[0])
    moved = np.flatnonzero(settled != position)
    if moved.size:
        clock = SETTLING_CLOCKS + moved[0] + 1
        raise RecordError(
            f"{record.path}: ptr changes from {position} to {settled[moved[0]]} at clock {clock}, "
            f"after the {SETTLING_CLOCKS} settling clocks"
        )
    return position


def element_usage(record):
    """Weighted mean level of each element over the settled clocks."""
    codes = record.codes[SETTLING_CLOCKS:]
    levels = element_levels(codes, record.position)
    return record_window(codes.size) @ levels


def check(record):
    """Smallest singular value of the circulant usage matrix that one frozen-pointer record gives.

    Position p gives element e the usage w[(e + p) mod 8] of the same code mix,
    so the eight records' matrix is a row permutation of a circulant, whose
    singular values are the DFT magnitudes of w.
    """
    record.position = frozen_position(record)
    return float(np.abs(np.fft.fft(element_usage(record))).min())


def choose_level(short_record, levels=LEVELS_V):
    """First level whose short record passes the check, or None when none does.

    short_record(level) returns one frozen-pointer record taken at that level.
    Returns the chosen level and the (level, smallest singular value) of each
    level tried, in order.
    """
    tried = []
    for level in levels:
        smallest = check(short_record(level))
        tried.append((level, smallest))
        if smallest >= CHECK_SINGULAR_VALUE:
            return level, tried
    return None, tried


def order_by_position(records):
    by_position = {}
    for record in records:
        record.position = frozen_position(record)
        if record.position in by_position:
            raise RecordError(
                f"{by_position[record.position].path} and {record.path} are both at position {record.position}"
            )
        by_position[record.position] = record
    missing = [position for position in range(POSITIONS) if position not in by_position]
    if missing:
        raise RecordError(f"no record at position {', '.join(str(position) for position in missing)}")
    return [by_position[position] for position in range(POSITIONS)]


def recover(records):
    """Element errors relative to their mean and the offset, from eight records."""
    records = order_by_position(records)
    usage = np.array([element_usage(record) for record in records])

    # Refuse ill-conditioned usage
    singular_values = np.linalg.svd(usage, compute_uv=False)
    if singular_values.min() < MINIMUM_SINGULAR_VALUE:
        raise RecordError(
            f"usage matrix is ill-conditioned, smallest singular value {singular_values.min():.3g} "
            f"is below {MINIMUM_SINGULAR_VALUE} (choose the level with --check)"
        )

    # Solve errors and constant
    # The mean DAC1 level of each record equals its input, so
    # 0.1 V x sum(usage x (1 + error)) + constant = input, with the errors summing to zero.
    inputs = np.array([record.input_v for record in records])
    system = np.zeros((POSITIONS + 1, ELEMENTS + 1))
    system[:POSITIONS, :ELEMENTS] = UNIT_VOLTS * usage
    system[:POSITIONS, ELEMENTS] = 1.0
    system[POSITIONS, :ELEMENTS] = 1.0
    target = np.append(inputs - UNIT_VOLTS * usage.sum(axis=1), 0.0)
    solution = np.linalg.lstsq(system, target, rcond=None)[0]

    return Recovery(
        records=records,
        usage=usage,
        singular_values=singular_values,
        errors_pct=100.0 * solution[:ELEMENTS],
        offset_mv=1e3 * (HALF_ELEMENT_VOLTS - solution[ELEMENTS]),
    )


def write_record(path, input_v, codes, pointers, comment="DAC1 frozen-pointer record"):
    """Write one record in the tester's format."""
    lines = [f"# {comment}", f"input_v {input_v}", f"clocks {len(codes)}", " ".join(COLUMN_LINE)]
    lines += [f"{clock} {code} {pointer}" for clock, (code, pointer) in enumerate(zip(codes, pointers), 1)]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def format_results(recovery):
    lines = ["Records", "", "| Position | Input (V) | Record |", "|---|---|---|"]
    for record in recovery.records:
        lines.append(f"| {record.position} | {record.input_v:+.4f} | {record.path} |")
    lines += ["", f"Smallest singular value of the usage matrix: {recovery.singular_values.min():.4f}", ""]
    lines += ["DAC1 element errors", "", "| Element | Error (% of a unit) |", "|---|---|"]
    for element, error in enumerate(recovery.errors_pct):
        lines.append(f"| {element} | {error:+.4f} |")
    lines += ["", f"Offset (input-referred, mV): {recovery.offset_mv:+.4f}"]
    return "\n".join(lines) + "\n"


def run(arguments):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.procedure",
        description="Recover the eight DAC1 element errors from frozen-pointer DC records.",
    )
    parser.add_argument("records", nargs="+", metavar="RECORD", help="record of one frozen position")
    parser.add_argument("--output", metavar="FILE", help="also write the results to FILE")
    parser.add_argument("--check", action="store_true",
                        help=f"check the level of one short record against {CHECK_SINGULAR_VALUE}")
    options = parser.parse_args(arguments)

    # Check one record's level
    if options.check:
        if len(options.records) != 1 or options.output:
            raise RecordError("--check takes one record and writes no output")
        record = read_record(options.records[0])
        smallest = check(record)
        passed = smallest >= CHECK_SINGULAR_VALUE
        print(f"{options.records[0]}: {record.codes.size} clocks at {record.input_v:+.4f} V, position "
              f"{record.position}, smallest singular value {smallest:.4f}, "
              + ("passes" if passed else "fails") + f" at {CHECK_SINGULAR_VALUE}", flush=True)
        if not passed:
            print("take the next level of " + ", ".join(f"{level:+.3f}" for level in LEVELS_V) + " V")
        return smallest if passed else None

    # Refuse an output that is a record
    if options.output:
        output = Path(options.output).resolve()
        if any(Path(name).resolve() == output for name in options.records):
            raise RecordError(f"{options.output} is one of the records and will not be overwritten")

    # Read records
    records = []
    for name in options.records:
        record = read_record(name)
        print(f"read {name}: {record.codes.size} clocks at {record.input_v:+.4f} V", flush=True)
        records.append(record)

    # Solve and report
    recovery = recover(records)
    text = format_results(recovery)
    print()
    print(text, end="")
    if options.output:
        try:
            Path(options.output).write_text(text)
        except OSError as error:
            raise RecordError(f"{options.output}: cannot be written ({error.strerror})") from None
        print(f"\nwrote {options.output}")
    return recovery


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        result = run(arguments)
    except RecordError as error:
        print(f"procedure: refused: {error}", file=sys.stderr)
        return 1
    return LEVEL_FAILED if result is None else 0


if __name__ == "__main__":
    sys.exit(main())
