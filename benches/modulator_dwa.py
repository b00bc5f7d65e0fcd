"""Whole-circuit DC record in data-weighted rotation, checked against the allocation model."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import allocation, blocks, corner  # noqa: E402
from model.corner import environment  # noqa: E402
from model.modulator import ModelError  # noqa: E402

DECK = ROOT / "benches" / "modulator_dwa.sp"
CLOCKS = 80
NEEDED = ["code_errors", "chopper_errors", "mean_code", "dc_error_mv"]
VECTORS = {"codes": "clock codes", "pointers": "clock pointers", "p": "clock p words", "n": "clock n words",
           "z": "clock z words"}
LIMITS = {"codes": allocation.CODES, "pointers": allocation.POSITIONS, "p": 256, "n": 256, "z": 256}


def whole_numbers(log, name, count, limit):
    """A vector that the deck echoed as 'name: v0 v1 ...', one value a clock, each rounded to a whole number.

    Sampled logic levels differ from whole numbers by interpolation alone, so a value
    more than 0.1 from one, or outside 0 to limit - 1, stops the check.
    """
    found = re.findall('^"?' + re.escape(name) + r': ([-+\deE. ]+)"?\s*$', log, re.M)
    if len(found) != 1:
        raise ModelError(f"the transistor run printed {len(found)} lines of {name}, not one")
    words = found[0].split()
    if len(words) != count:
        raise ModelError(f"the transistor run printed {len(words)} values of {name}, not {count}")
    values = []
    for clock, word in enumerate(words):
        try:
            value = float(word)
        except ValueError:
            raise ModelError(f"{name} of clock {clock} reads {word!r}, not a number") from None
        rounded = round(value)
        if abs(value - rounded) > 0.1 or not 0 <= rounded < limit:
            raise ModelError(f"{name} of clock {clock} reads {value}, not a whole number from 0 to {limit - 1}")
        values.append(int(rounded))
    return values


def record_vectors(log, count=CLOCKS):
    """Codes, pointers and the p, n and z words of clocks 0 to count - 1; clock 0 is not sampled."""
    return {key: whole_numbers(log, name, count, LIMITS[key]) for key, name in VECTORS.items()}


def record_errors(record):
    """Clocks 1 on whose pointer, or whose p, n and z words, are not those of data-weighted rotation.

    Both pointers are rebuilt from the record's own code history with the
    allocation model, released with dwa_en held high through reset. Returns the
    pointer errors, the element errors and the rebuilt plus and minus pointers.
    """
    codes = record["codes"][1:]
    lengths = {key: len(values) for key, values in record.items()}
    if len(set(lengths.values())) != 1 or not codes:
        raise ModelError(f"record vectors of unequal or no length: {lengths}")
    plus, minus = allocation.weighted_release(codes)
    pointer_errors = element_errors = 0
    for clock, (code, up, down) in enumerate(zip(codes, plus, minus), start=1):
        if record["pointers"][clock] != up:
            pointer_errors += 1
        lines = allocation.lines_of(allocation.weighted_levels(code, up, down))
        words = {group: allocation.pack(getattr(lines, group)) for group in "pnz"}
        if any(record[group][clock] != words[group] for group in "pnz"):
            element_errors += 1
    return pointer_errors, element_errors, plus, minus


def pointer_moves(codes):
    """Clocks that move the plus pointer, clocks that move the minus pointer, and the elements each gave out."""
    counts = [allocation.element_counts(code) for code in codes]
    return (sum(1 for up, _ in counts if up), sum(1 for _, down in counts if down),
            sum(up for up, _ in counts), sum(down for _, down in counts))


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    log, values, _ = corner.transistor_run(DECK, folder / "transistors", NEEDED)
    record = record_vectors(log)
    pointer_errors, element_errors, plus, minus = record_errors(record)

    codes = record["codes"][1:]
    plus_clocks, minus_clocks, plus_elements, minus_elements = pointer_moves(codes[1:-1])
    print(f"minus pointers rebuilt from the codes: {' '.join(str(pointer) for pointer in minus)}")
    print(f"clocks 2 to {CLOCKS - 2}: {plus_clocks} moved the plus pointer by {plus_elements} elements and "
          f"{minus_clocks} the minus pointer by {minus_elements}; plus pointer at {len(set(plus))} and minus "
          f"pointer at {len(set(minus))} of {allocation.POSITIONS} positions")
    print(f"mean code over clocks 16 to {CLOCKS - 1}: {float(values['mean_code']):.4f} (reported)")
    print(f"dc_error_mv = {values['dc_error_mv']}")
    print(f"code_errors = {values['code_errors']}")
    print(f"chopper_errors = {values['chopper_errors']}")
    print(f"pointer_errors = {pointer_errors}")
    print(f"element_errors = {element_errors}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, blocks.BlockError) as error:
        print(f"modulator_dwa: {error}", file=sys.stderr)
        sys.exit(1)
