"""Checks of the data-weighted whole-circuit record with known answers.

benches/modulator_dwa.py rebuilds both pointers from a record's codes and
counts the clocks whose pointer or element controls differ. The records here
are written from the allocation model, then damaged in known ways. The last
tests run benches/modulator_run.spice in ngspice on a deck of sources, as
tests/test_record_checks.py does for barrel shifting.
"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from model import allocation  # noqa: E402
from model.modulator import ModelError  # noqa: E402

spec = importlib.util.spec_from_file_location("modulator_dwa", ROOT / "benches" / "modulator_dwa.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# Codes of clocks 0 to 23, both signs and every count, clock 0 not sampled
CODES = [0, 7, 6, 9, 9, 10, 7, 8, 0, 15, 11, 3, 8, 6, 12, 1, 13, 5, 14, 2, 4, 9, 7, 8]


def weighted_record(codes=CODES, advance=allocation.weighted_advance):
    """A record of data-weighted rotation from a code history: codes, plus pointers and p, n and z words."""
    plus, minus = [0, 0, 0], [0, 0, 0]
    for clock in range(2, len(codes) - 1):
        up, down = advance(codes[clock], plus[clock], minus[clock])
        plus.append(up)
        minus.append(down)
    record = {"codes": list(codes), "pointers": plus, "p": [0], "n": [0], "z": [0]}
    for code, up, down in zip(codes[1:], plus[1:], minus[1:]):
        lines = allocation.lines_of(allocation.weighted_levels(code, up, down))
        for group in "pnz":
            record[group].append(allocation.pack(getattr(lines, group)))
    return record


def printed(record):
    """The record as the deck echoes it, with the small offsets that interpolation leaves."""
    return "\n".join(f"{name}: " + " ".join(f"{value + 0.002:.6e}" for value in record[key])
                     for key, name in bench.VECTORS.items()) + "\n"


def test_model_release_matches_the_written_record():
    plus, minus = allocation.weighted_release(CODES[1:])
    record = weighted_record()
    print(f"plus {plus}\nminus {minus}")
    assert plus == record["pointers"][1:]
    assert plus[:5] == [0, 0, 0, 1, 2] and minus[:5] == [0, 0, 2, 2, 2]


def test_known_record_has_no_errors():
    pointer_errors, element_errors, plus, minus = bench.record_errors(weighted_record())
    assert (pointer_errors, element_errors) == (0, 0)
    assert len(set(plus)) >= 7 and len(set(minus)) >= 7


def test_after_reset_codes_take_the_first_elements():
    """After a release a code 6 takes elements 0 and 1 at -1 and a code 9 element 0 at +1."""
    record = weighted_record([8, 8, 6, 9, 8])
    assert record["n"][2] == 0b00000011 and record["p"][2] == 0
    assert record["p"][3] == 0b00000001 and record["n"][3] == 0
    assert bench.record_errors(record)[:2] == (0, 0)


@pytest.mark.parametrize("clock, pointer", [(1, 3), (5, 0), (23, 2)])
def test_one_wrong_pointer_is_one_pointer_error(clock, pointer):
    record = weighted_record()
    assert record["pointers"][clock] != pointer
    record["pointers"][clock] = pointer
    assert bench.record_errors(record)[:2] == (1, 0)


@pytest.mark.parametrize("clock, group, element", [(1, "n", 0), (9, "p", 6), (12, "z", 3), (23, "n", 7)])
def test_one_wrong_control_is_one_element_error(clock, group, element):
    record = weighted_record()
    record[group][clock] ^= 1 << element
    assert bench.record_errors(record)[:2] == (0, 1)


def test_pointer_moved_by_the_code():
    """A logic that moves each pointer by the code itself, not by its element count."""
    def by_code(code, plus, minus):
        return (plus + code) % 8, (minus + code) % 8

    record = weighted_record(advance=by_code)
    pointer_errors, element_errors, _, _ = bench.record_errors(record)
    print(f"pointer errors {pointer_errors}, element errors {element_errors}")
    assert pointer_errors > 10 and element_errors > 10


def test_one_pointer_for_both_signs():
    """A logic with one pointer that both signs start at and move."""
    def shared(code, plus, minus):
        up, down = allocation.element_counts(code)
        moved = (plus + up + down) % 8
        return moved, moved

    record = weighted_record(advance=shared)
    pointer_errors, element_errors, _, _ = bench.record_errors(record)
    print(f"pointer errors {pointer_errors}, element errors {element_errors}")
    assert pointer_errors > 5 and element_errors > 5


def test_barrel_shifting_is_not_a_pass():
    record = {"codes": list(CODES), "pointers": [0], "p": [0], "n": [0], "z": [0]}
    for clock, code in enumerate(CODES[1:], start=1):
        pointer = max(clock - 2, 0) % 8
        record["pointers"].append(pointer)
        lines = allocation.allocate(code, pointer)
        for group in "pnz":
            record[group].append(allocation.pack(getattr(lines, group)))
    pointer_errors, element_errors, _, _ = bench.record_errors(record)
    assert pointer_errors > 10 and element_errors > 10


def test_plus_and_minus_swapped():
    record = weighted_record()
    record["p"], record["n"] = record["n"], record["p"]
    expected = sum(1 for code in CODES[1:] if code != 8)
    assert bench.record_errors(record)[:2] == (0, expected)


def test_printed_record_reads_back():
    record = weighted_record()
    read = bench.record_vectors(printed(record), len(CODES))
    assert read == record


@pytest.mark.parametrize("damage", ["missing", "twice", "short", "text", "fraction", "range"])
def test_garbled_record_fails(damage):
    text = printed(weighted_record())
    lines = text.splitlines()
    if damage == "missing":
        lines = [line for line in lines if not line.startswith("clock n words")]
    elif damage == "twice":
        lines.append(lines[0])
    elif damage == "short":
        lines[1] = lines[1].rsplit(" ", 1)[0]
    elif damage == "text":
        head, values = lines[2].split(": ")
        lines[2] = head + ": x " + values.split(" ", 1)[1]
    elif damage == "fraction":
        lines[1] = lines[1].replace("1.002000e+00", "1.500000e+00", 1)
    elif damage == "range":
        lines[1] = lines[1].replace("1.002000e+00", "8.002000e+00", 1)
    with pytest.raises(ModelError):
        bench.record_vectors("\n".join(lines) + "\n", len(CODES))


def test_unequal_vectors_fail():
    record = weighted_record()
    record["z"] = record["z"][:-1]
    with pytest.raises(ModelError):
        bench.record_errors(record)


def deck_record(tmp_path, record):
    """Run the whole-circuit record on sources in data-weighted mode and read it as the bench does."""
    import test_record_checks as checks

    words = [{group: record[group][clock] for group in "pnz"} for clock in range(len(record["codes"]))]
    chops = checks.CHOPS + [(clock - 2) % 2 for clock in range(len(checks.CHOPS), len(record["codes"]))]
    text = checks.deck(record["codes"], record["pointers"], words, chops=chops, dwa_mode=1)
    (tmp_path / "record.sp").write_text(text)
    result, log = checks.run(tmp_path)
    print(log[-1500:])
    return result, log


def test_deck_leaves_pointer_checks_to_the_bench(tmp_path):
    record = weighted_record()
    result, log = deck_record(tmp_path, record)
    assert result == {"code_errors": 0, "chopper_errors": 0}, log
    assert "pointer and element checks are left to the bench command" in log
    read = bench.record_vectors(log, len(CODES))
    assert read["codes"][1:] == record["codes"][1:]
    assert bench.record_errors(read)[:2] == (0, 0)


def test_deck_record_with_a_wrong_control(tmp_path):
    record = weighted_record()
    record["n"][13] ^= 1 << 4
    _, log = deck_record(tmp_path, record)
    assert bench.record_errors(bench.record_vectors(log, len(CODES)))[:2] == (0, 1)
