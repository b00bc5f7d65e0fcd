"""DAC1 element recovery from frozen-pointer records"""

import hashlib
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import record_writer as writer  # noqa: E402
from model import procedure  # noqa: E402

TOLERANCE_PCT = 0.02
OFFSET_V = 0.3e-3
ALTERNATING = 0.005 * np.array([1, -1, 1, -1, 1, -1, 1, -1])


def random_errors(seed=7):
    """Fixed-seed errors summing to zero, the largest at 0.5 %."""
    errors = np.random.default_rng(seed).uniform(-1.0, 1.0, 8)
    errors -= errors.mean()
    return 0.005 * errors / np.abs(errors).max()


RANDOM = random_errors()


def relative(errors):
    """Errors in % of the mean element."""
    return 100.0 * (errors - np.mean(errors)) / (1.0 + np.mean(errors))


def offset_mv(errors):
    """Input offset with the half element measured against the mean element."""
    return 1e3 * (OFFSET_V + procedure.HALF_ELEMENT_VOLTS * np.mean(errors) / (1.0 + np.mean(errors)))


def recover(paths):
    return procedure.recover([procedure.read_record(path) for path in paths])


def check_recovery(name, paths, injected):
    recovery = recover(paths)
    miss = recovery.errors_pct - relative(injected)
    print(f"{name}: worst miss {np.abs(miss).max():.4f} %, offset {recovery.offset_mv:+.4f} mV, "
          f"smallest singular value {recovery.singular_values.min():.4f}")
    assert np.abs(miss).max() < TOLERANCE_PCT
    assert abs(recovery.offset_mv - offset_mv(injected)) < 0.002
    return recovery


def refusal(arguments, capsys):
    status = procedure.main([str(argument) for argument in arguments])
    message = capsys.readouterr().err
    print(f"exit {status}: {message.strip()}")
    return status, message


def one_record(folder, ptr_set, **sequence):
    pointers = writer.pointer_sequence(16384, ptr_set, **sequence)
    codes = writer.simulate(0.175, ALTERNATING, pointers, OFFSET_V, seed=100 + ptr_set)
    return writer.write_record(folder / "changed.txt", 0.175, codes, pointers)


def digest(paths):
    return [hashlib.sha256(Path(path).read_bytes()).hexdigest() for path in paths]


@pytest.fixture(scope="module")
def sets(tmp_path_factory):
    folder = tmp_path_factory.mktemp("records")
    cache = {}

    def get(name, errors, input_v=0.175):
        if name not in cache:
            print(f"writing set {name}")
            cache[name] = writer.write_set(folder / name, errors, input_v=input_v, offset_v=OFFSET_V)
        return cache[name]

    return get


# Known answers without the loop

def test_release_sequence():
    assert writer.pointer_sequence(6, 5) == [0, 0, 5, 5, 5, 5]
    assert writer.pointer_sequence(11, 5, freeze_clock=10**6) == [0, 0, 1, 2, 3, 4, 5, 6, 7, 0, 1]
    assert writer.pointer_sequence(8, 5, ptr_set_changes={4: 2}) == [0, 0, 5, 5, 5, 2, 2, 2]


@pytest.mark.parametrize("code, pointer, expected", [
    (9, 3, {5: 1.0}),
    (10, 3, {5: 1.0, 6: 1.0}),
    (7, 3, {5: -1.0}),
    (6, 0, {0: -1.0, 1: -1.0}),
    (9, 0, {0: 1.0}),
    (9, 1, {7: 1.0}),
    (8, 4, {}),
])
def test_usage_of_steady_code(code, pointer, expected):
    clocks = procedure.SETTLING_CLOCKS + procedure.MINIMUM_WINDOW_CLOCKS
    record = procedure.Record(Path("steady"), 0.15, np.full(clocks, code), np.full(clocks, pointer), pointer)
    usage = procedure.element_usage(record)
    print(f"code {code} at ptr {pointer}: usage {np.round(usage, 6)}")
    wanted = np.zeros(8)
    for element, level in expected.items():
        wanted[element] = level
    assert np.allclose(usage, wanted, atol=1e-12)


def test_window_removes_boundary_error():
    # Compare with a plain mean, which keeps the end terms of a second difference
    ripple = np.diff(np.random.default_rng(3).uniform(-1.0, 1.0, 4098), 2)
    window = procedure.record_window(ripple.size)
    print(f"plain mean {abs(ripple.mean()):.2e}, window {abs(window @ ripple):.2e}")
    assert abs(window.sum() - 1.0) < 1e-12
    assert np.all(window > 0)
    assert np.allclose(window, window[::-1])
    assert abs(window @ ripple) < abs(ripple.mean()) / 100


def test_window_weights_white_noise_nearly_evenly():
    # Noise power of the weighted mean against a plain mean of the same clocks: 1 for a
    # plain mean, 1.65 for a full-length sinc3; the flat middle keeps it below 1.2
    window = procedure.record_window(16320)
    ratio = window.size * np.sum(window ** 2)
    print(f"noise power against a plain mean: {ratio:.3f}")
    assert 1.0 < ratio < 1.2
    assert window[window.size // 2] == pytest.approx(1 / (window.size * (1 - procedure.RAMP_FRACTION)), rel=1e-3)


# Recovery

def test_alternating_set(sets):
    check_recovery("alternating", sets("alternating", ALTERNATING), ALTERNATING)


def test_alternating_set_reversed(sets):
    forward = recover(sets("alternating", ALTERNATING))
    reverse = check_recovery("alternating reversed", sets("alternating_reversed", ALTERNATING[::-1]), ALTERNATING[::-1])
    assert np.all(np.abs(forward.errors_pct - reverse.errors_pct) > 0.9)


def test_random_set(sets):
    print(f"random set (%): {np.round(100 * RANDOM, 4)}")
    check_recovery("random", sets("random", RANDOM), RANDOM)


def test_random_set_reversed(sets):
    reverse = check_recovery("random reversed", sets("random_reversed", RANDOM[::-1]), RANDOM[::-1])
    assert np.abs(reverse.errors_pct - relative(RANDOM)).max() > 10 * TOLERANCE_PCT


def test_ideal_elements(sets):
    check_recovery("ideal", sets("ideal", np.zeros(8)), np.zeros(8))


def test_silent_loop(tmp_path):
    # Run without noise to see what the window and the solve leave on their own
    paths = writer.write_set(tmp_path, RANDOM, offset_v=OFFSET_V, noise_v=0.0)
    recovery = recover(paths)
    miss = np.abs(recovery.errors_pct - relative(RANDOM)).max()
    print(f"silent: worst miss {miss:.2e} %, smallest singular value {recovery.singular_values.min():.4f}")
    assert miss < 1e-4


def test_doubled_error_moves_result(sets):
    element = int(np.argmin(np.abs(np.abs(RANDOM) - 0.0025)))
    doubled = RANDOM.copy()
    doubled[element] *= 2
    print(f"element {element} doubled from {100 * RANDOM[element]:+.4f} %")
    base = recover(sets("random", RANDOM))
    moved = check_recovery("doubled", sets("doubled", doubled), doubled)
    shift = moved.errors_pct[element] - base.errors_pct[element]
    print(f"element {element} moved by {shift:+.4f} %")
    assert abs(shift - 100 * RANDOM[element] * 7 / 8) < TOLERANCE_PCT


def test_records_out_of_order(sets):
    paths = sets("random", RANDOM)
    shuffled = [paths[index] for index in (5, 2, 7, 0, 3, 6, 1, 4)]
    assert np.array_equal(recover(paths).errors_pct, recover(shuffled).errors_pct)
    assert np.array_equal(recover(paths[::-1]).errors_pct, recover(shuffled).errors_pct)


# Settling clocks

@pytest.mark.parametrize("name, ptr_set, sequence", [
    ("freeze raised after release", 3, {"freeze_clock": 40}),
    ("ptr_set change acting at the first settled clock", 6, {"ptr_set_changes": {63: 3}}),
])
def test_settling_change_accepted(sets, tmp_path, name, ptr_set, sequence):
    paths = list(sets("alternating", ALTERNATING))
    paths[3] = one_record(tmp_path, ptr_set, **sequence)
    check_recovery(name, paths, ALTERNATING)


@pytest.mark.parametrize("change_clock", [64, 8000, 16382])
def test_ptr_change_refused(sets, tmp_path, capsys, change_clock):
    paths = list(sets("alternating", ALTERNATING))
    paths[3] = one_record(tmp_path, 3, ptr_set_changes={change_clock: 4})
    status, message = refusal(paths, capsys)
    assert status != 0
    assert "ptr changes from 3 to 4" in message


def test_unfrozen_record_refused(sets, tmp_path, capsys):
    paths = list(sets("alternating", ALTERNATING))
    paths[3] = one_record(tmp_path, 3, freeze_clock=10**6)
    status, message = refusal(paths, capsys)
    assert status != 0
    assert "ptr changes from 7 to 0 at clock 66" in message


# Conditioning

def test_low_input_refused(sets, capsys):
    paths = sets("low", ALTERNATING, input_v=0.05)
    records = procedure.order_by_position([procedure.read_record(path) for path in paths])
    usage = np.array([procedure.element_usage(record) for record in records])
    smallest = np.linalg.svd(usage, compute_uv=False).min()
    print(f"+0.05 V: smallest singular value {smallest:.4f}")
    status, message = refusal(paths, capsys)
    assert status != 0
    assert "smallest singular value" in message


# Sets and files

def test_missing_position_refused(sets, capsys):
    paths = sets("alternating", ALTERNATING)
    status, message = refusal(paths[:5] + paths[6:], capsys)
    assert status != 0
    assert "no record at position 5" in message


def test_duplicate_position_refused(sets, tmp_path, capsys):
    paths = list(sets("alternating", ALTERNATING))
    paths[5] = shutil.copy(paths[2], tmp_path / "copy.txt")
    status, message = refusal(paths, capsys)
    assert status != 0
    assert "both at position 2" in message


def test_missing_file_refused(sets, tmp_path, capsys):
    paths = list(sets("alternating", ALTERNATING))
    paths[4] = tmp_path / "absent.txt"
    status, message = refusal(paths, capsys)
    assert status != 0
    assert "no such record" in message


def edit_line(lines, clock, text):
    index = lines.index("clock code ptr") + clock
    lines[index] = text
    return lines


GARBLED = {
    "truncated": (lambda lines: lines[:-100], "truncated, 16284 of 16384"),
    "cut mid-line": (lambda lines: lines[:-1] + [lines[-1].rsplit(" ", 1)[0]], "expected 3 fields"),
    "extra clock": (lambda lines: lines + ["16385 9 3"], "the header says 16384"),
    "four fields": (lambda lines: edit_line(lines, 700, "700 9 3 1"), "expected 3 fields"),
    "blank line": (lambda lines: edit_line(lines, 700, ""), "found 0"),
    "non-integer code": (lambda lines: edit_line(lines, 700, "700 9.0 3"), "expected integers"),
    "code above 15": (lambda lines: edit_line(lines, 700, "700 16 3"), "code 16 is outside"),
    "negative code": (lambda lines: edit_line(lines, 700, "700 -1 3"), "code -1 is outside"),
    "ptr above 7": (lambda lines: edit_line(lines, 700, "700 9 8"), "ptr 8 is outside"),
    "clock skipped": (lambda lines: edit_line(lines, 700, "701 9 3"), "clock 701 where clock 700"),
    "no header": (lambda lines: lines[lines.index("clock code ptr") + 1:], "missing header"),
    "no input": (lambda lines: [line for line in lines if not line.startswith("input_v")], "lacks input_v"),
    "bad input": (lambda lines: [line.replace("input_v 0.175", "input_v 0.175V") for line in lines], "not a number"),
    "bad clocks": (lambda lines: [line.replace("clocks 16384", "clocks many") for line in lines], "not a positive"),
    "input twice": (lambda lines: lines[:2] + ["input_v 0.25"] + lines[2:], "input_v is given twice"),
    "short record": (lambda lines: [line.replace("clocks 16384", "clocks 1000") for line in lines[:1004]],
                     "1000 clocks, at least 1088"),
    "empty": (lambda lines: [], "no column line"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_record_refused(sets, tmp_path, capsys, name):
    edit, fragment = GARBLED[name]
    paths = list(sets("alternating", ALTERNATING))
    lines = Path(paths[3]).read_text().splitlines()
    paths[3] = tmp_path / "garbled.txt"
    paths[3].write_text("\n".join(edit(lines)) + "\n")
    status, message = refusal(paths, capsys)
    assert status != 0
    assert fragment in message


def test_binary_record_refused(sets, tmp_path, capsys):
    paths = list(sets("alternating", ALTERNATING))
    paths[3] = tmp_path / "binary.txt"
    paths[3].write_bytes(bytes(range(256)))
    status, message = refusal(paths, capsys)
    assert status != 0
    assert "not a text record" in message


# Outputs

def test_refusal_writes_nothing(sets, tmp_path, capsys):
    paths = list(sets("alternating", ALTERNATING))
    output = tmp_path / "errors.txt"
    before = digest(paths)
    status, message = refusal(paths[:7] + [paths[6]] + ["--output", output], capsys)
    assert status != 0
    assert not output.exists()
    status, message = refusal(paths + ["--output", paths[0]], capsys)
    assert status != 0
    assert "will not be overwritten" in message
    assert digest(paths) == before


def test_command_line(sets, tmp_path):
    paths = sets("random", RANDOM)
    output = tmp_path / "errors.txt"
    command = [sys.executable, "-m", "model.procedure", *map(str, paths), "--output", str(output)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    rows = [line for line in output.read_text().splitlines() if line.startswith("| ") and "%" not in line]
    errors = [float(row.split("|")[2]) for row in rows[-8:]]
    assert np.abs(np.array(errors) - relative(RANDOM)).max() < TOLERANCE_PCT

    result = subprocess.run(command[:-3] + ["--output", str(tmp_path / "refused.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert "no record at position" in result.stderr
    assert not (tmp_path / "refused.txt").exists()


# Level check on one short record

SHORT_CLOCKS = procedure.SETTLING_CLOCKS + procedure.MINIMUM_WINDOW_CLOCKS


def mixed_record(path, pattern, position=0, input_v=0.175):
    """A short frozen-pointer record whose codes repeat pattern from the first clock on."""
    codes = np.resize(np.array(pattern), SHORT_CLOCKS)
    pointers = [0, 0] + [position] * (SHORT_CLOCKS - 2)
    return procedure.write_record(path, input_v, codes, pointers, comment=f"codes {pattern} repeated")


@pytest.mark.parametrize("pattern, position, expected", [
    # usage w = (1, 1/2): the DFT magnitudes are |1 + e^(-j pi k/4)/2|, the least 1/2 at k = 4
    ([9, 10], 0, 0.5),
    ([10, 9], 5, 0.5),
    # usage w = (-1, -1/2) on the negative side: the same magnitudes
    ([6, 7], 2, 0.5),
    # usage w = (1, 3/4): the least is 1/4
    ([10, 10, 10, 9], 0, 0.25),
    # usage w = (1, 1/4): the least is 3/4
    ([9, 9, 9, 10], 3, 0.75),
])
def test_check_of_a_known_code_mix(tmp_path, pattern, position, expected):
    record = procedure.read_record(mixed_record(tmp_path / "short.txt", pattern, position))
    smallest = procedure.check(record)
    print(f"codes {pattern} at position {position}: smallest singular value {smallest:.4f}, expected {expected}")
    assert record.position == position
    assert smallest == pytest.approx(expected, abs=2e-3)


def test_check_gives_the_full_matrix_of_an_ideal_loop(sets, tmp_path):
    # The eight 16384-clock records of a device against one short record at one position
    full = recover(sets("random", RANDOM))
    pointers = writer.pointer_sequence(SHORT_CLOCKS, 0)
    codes = writer.simulate(0.175, RANDOM, pointers, OFFSET_V, seed=300)
    short = procedure.read_record(writer.write_record(tmp_path / "short.txt", 0.175, codes, pointers))
    smallest = procedure.check(short)
    print(f"short record {smallest:.4f}, eight full records {full.singular_values.min():.4f}")
    assert abs(smallest - full.singular_values.min()) < 0.06


def test_search_takes_the_first_level_that_passes(tmp_path):
    # +0.175 V gives the 1/4 mix and fails, -0.175 V the 1/2 mix and passes
    patterns = {0.175: [10, 10, 10, 9], -0.175: [6, 7], 0.275: [9, 10]}
    asked = []

    def short_record(level):
        asked.append(level)
        return procedure.read_record(mixed_record(tmp_path / f"at{len(asked)}.txt", patterns[level], input_v=level))

    level, tried = procedure.choose_level(short_record)
    print(f"chose {level}, tried {tried}")
    assert level == -0.175
    assert asked == [0.175, -0.175]
    assert [round(smallest, 3) for _, smallest in tried] == [0.25, 0.5]


def test_search_refuses_a_device_that_no_level_passes(tmp_path):
    def short_record(level):
        return procedure.read_record(mixed_record(tmp_path / "always.txt", [10], input_v=level))

    level, tried = procedure.choose_level(short_record)
    print(f"every level tried: {tried}")
    assert level is None
    assert [value for value, _ in tried] == list(procedure.LEVELS_V)


def test_levels_lie_between_quantizer_levels():
    quantizer = [0.1 * (code - 7.5) for code in range(16)]
    for level in procedure.LEVELS_V:
        below = max(value for value in quantizer if value < level)
        above = min(value for value in quantizer if value > level)
        print(f"level {level:+.3f} V between {below:+.2f} and {above:+.2f} V")
        assert min(level - below, above - level) == pytest.approx(0.025)


def test_check_command_passes_and_fails_a_level(tmp_path, capsys):
    passing = mixed_record(tmp_path / "passing.txt", [9, 10])
    failing = mixed_record(tmp_path / "failing.txt", [10, 10, 10, 9])
    assert procedure.main(["--check", str(passing)]) == 0
    assert "passes at 0.4" in capsys.readouterr().out
    assert procedure.main(["--check", str(failing)]) == procedure.LEVEL_FAILED
    out = capsys.readouterr().out
    print(out)
    assert "fails at 0.4" in out and "next level" in out


@pytest.mark.parametrize("damage", ["garbled", "truncated", "moving ptr", "two records"])
def test_check_command_refuses_a_bad_record(tmp_path, capsys, damage):
    path = mixed_record(tmp_path / "short.txt", [9, 10])
    lines = path.read_text().splitlines()
    arguments = ["--check", str(path)]
    if damage == "garbled":
        lines[500] = "437 9 x"
    elif damage == "truncated":
        lines = lines[:-10]
    elif damage == "moving ptr":
        lines[800] = lines[800].rsplit(" ", 1)[0] + " 1"
    else:
        arguments.append(str(mixed_record(tmp_path / "other.txt", [9, 10])))
    path.write_text("\n".join(lines) + "\n")
    status, message = refusal(arguments, capsys)
    assert status == 1
    assert message.startswith("procedure: refused:")
