"""Allocation model against the report's tables"""

import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import allocation  # noqa: E402

# Rows of Table 3.1, typed from the report: code and B_1 to B_8
TABLE_3_1 = {
    0: [-1, -1, -1, -1, -1, -1, -1, -1],
    1: [-1, -1, -1, -1, -1, -1, -1, 0],
    3: [-1, -1, -1, -1, -1, 0, 0, 0],
    7: [-1, 0, 0, 0, 0, 0, 0, 0],
    8: [0, 0, 0, 0, 0, 0, 0, 0],
    9: [1, 0, 0, 0, 0, 0, 0, 0],
    12: [1, 1, 1, 1, 0, 0, 0, 0],
    14: [1, 1, 1, 1, 1, 1, 0, 0],
    15: [1, 1, 1, 1, 1, 1, 1, 0],
}

# Table 3.2, typed from the report: the unit element C of B_m in CLK 1 to CLK 8
TABLE_3_2 = {
    1: [1, 8, 7, 6, 5, 4, 3, 2],
    2: [2, 1, 8, 7, 6, 5, 4, 3],
    3: [3, 2, 1, 8, 7, 6, 5, 4],
    4: [4, 3, 2, 1, 8, 7, 6, 5],
    5: [5, 4, 3, 2, 1, 8, 7, 6],
    6: [6, 5, 4, 3, 2, 1, 8, 7],
    7: [7, 6, 5, 4, 3, 2, 1, 8],
    8: [8, 7, 6, 5, 4, 3, 2, 1],
}

# Worked allocations: code, pointer and the p, n, z lines of elements 0 to 7
ALLOCATIONS = [
    (12, 0, [1, 1, 1, 1, 0, 0, 0, 0], [0] * 8, [0, 0, 0, 0, 1, 1, 1, 1]),
    (12, 3, [1, 0, 0, 0, 0, 1, 1, 1], [0] * 8, [0, 1, 1, 1, 1, 0, 0, 0]),
    (3, 7, [0] * 8, [0, 1, 1, 1, 1, 1, 0, 0], [1, 0, 0, 0, 0, 0, 1, 1]),
    (0, 5, [0] * 8, [1] * 8, [0] * 8),
    (15, 1, [1, 1, 1, 1, 1, 1, 0, 1], [0] * 8, [0, 0, 0, 0, 0, 0, 1, 0]),
    (9, 2, [0, 0, 0, 0, 0, 0, 1, 0], [0] * 8, [1, 1, 1, 1, 1, 1, 0, 1]),
    (7, 4, [0] * 8, [0, 0, 0, 0, 1, 0, 0, 0], [1, 1, 1, 1, 0, 1, 1, 1]),
    (1, 6, [0] * 8, [1, 0, 1, 1, 1, 1, 1, 1], [0, 1, 0, 0, 0, 0, 0, 0]),
]

# Release sequence of the README's timing table, clocks 1 to 12
NORMAL_RELEASE = [0, 0, 1, 2, 3, 4, 5, 6, 7, 0, 1, 2]


@pytest.mark.parametrize("code", sorted(TABLE_3_1))
def test_intermediate_codes(code):
    print(f"code {code}: B = {allocation.intermediate_codes(code)}")
    assert allocation.intermediate_codes(code) == TABLE_3_1[code]


def test_codes_sum_to_level():
    for code in range(16):
        assert sum(allocation.intermediate_codes(code)) == code - 8


@pytest.mark.parametrize("m", sorted(TABLE_3_2))
def test_rotation(m):
    elements = [allocation.element_of(m, pointer) + 1 for pointer in range(8)]
    print(f"B_{m} drives C {elements} in CLK 1 to 8")
    assert elements == TABLE_3_2[m]


@pytest.mark.parametrize("code, pointer, p, n, z", ALLOCATIONS)
def test_allocation(code, pointer, p, n, z):
    result = allocation.allocate(code, pointer)
    print(f"code {code} at pointer {pointer}: p {result.p} n {result.n} z {result.z}")
    assert list(result.p) == p
    assert list(result.n) == n
    assert list(result.z) == z


def test_code_8_is_all_zero():
    for pointer in range(8):
        result = allocation.allocate(8, pointer)
        assert result.z == (1,) * 8
        assert result.p == (0,) * 8 and result.n == (0,) * 8


def test_one_line_per_element():
    for code in range(16):
        for pointer in range(8):
            result = allocation.allocate(code, pointer)
            for element in range(8):
                assert result.p[element] + result.n[element] + result.z[element] == 1


@pytest.mark.parametrize("code, pointer", [(16, 0), (-1, 0), (4, 8), (4, -1), (True, 0), (4.0, 0)])
def test_out_of_range(code, pointer):
    with pytest.raises(ValueError):
        allocation.allocate(code, pointer)


def test_thermometer_count():
    assert allocation.thermometer_count(0) == 0
    assert allocation.thermometer_count(0x7FFF) == 15
    assert allocation.thermometer_count(0b101011011) == 6
    with pytest.raises(ValueError):
        allocation.thermometer_count(1 << 15)


def test_release_normal():
    sequence = allocation.release_sequence(12)
    print(f"normal release: {sequence}")
    assert sequence == NORMAL_RELEASE


@pytest.mark.parametrize("position", [0, 5, 6])
def test_release_frozen(position):
    sequence = allocation.release_sequence(8, freeze=1, ptr_set=position)
    print(f"frozen at {position}: {sequence}")
    assert sequence == [0, 0] + [position] * 6


def test_freeze_latency():
    pointer = allocation.Pointer()
    pointer.assert_reset()
    pointer.rise(0, 0)
    pointer.release_reset()
    sequence = [pointer.rise(0, 0) for _ in range(5)]
    sequence.append(pointer.rise(1, 3))
    sequence += [pointer.rise(1, 3) for _ in range(3)]
    sequence += [pointer.rise(1, 6) for _ in range(3)]
    sequence += [pointer.rise(0, 6) for _ in range(3)]
    print(f"freeze sampled at clock 6: {sequence}")
    assert sequence == [0, 0, 1, 2, 3, 4, 5, 3, 3, 3, 3, 6, 6, 6, 7]


def test_reset_in_run():
    pointer = allocation.Pointer()
    pointer.assert_reset()
    pointer.release_reset()
    sequence = [pointer.rise(0, 0) for _ in range(6)]
    pointer.assert_reset()
    assert pointer.value == 0
    sequence += [pointer.rise(0, 0) for _ in range(2)]
    pointer.release_reset()
    sequence += [pointer.rise(0, 0) for _ in range(4)]
    print(f"reset after clock 6: {sequence}")
    assert sequence == [0, 0, 1, 2, 3, 4, 0, 0, 0, 0, 1, 2]


def test_unknown_before_reset():
    pointer = allocation.Pointer()
    assert pointer.rise(0, 0) is None
    pointer.assert_reset()
    assert pointer.rise(0, 0) == 0


def chops(pointer, levels):
    """Clock the registers once for each chop_en level and return chop after each rise."""
    sequence = []
    for level in levels:
        pointer.rise(0, 0, level)
        sequence.append(pointer.chop)
    return sequence


def test_chop_toggles_while_enabled():
    sequence = allocation.chop_sequence(12)
    print(f"chop_en held through reset: {sequence}")
    assert sequence == [0, 0] + [1, 0] * 5


def test_chop_follows_pointer_parity():
    pointer = allocation.Pointer()
    pointer.assert_reset()
    pointer.rise(0, 0, 1)
    pointer.release_reset()
    for clock in range(1, 20):
        value = pointer.rise(0, 0, 1)
        assert pointer.chop == value % 2, f"clock {clock}"


def test_chop_low_while_disabled():
    sequence = allocation.chop_sequence(12, chop_en=0)
    print(f"chop_en low through reset: {sequence}")
    assert sequence == [0] * 12


def test_chop_enable_latency():
    pointer = allocation.Pointer()
    pointer.assert_reset()
    pointer.rise(0, 0, 0)
    pointer.release_reset()
    sequence = chops(pointer, [0] * 5 + [1] * 5 + [0] * 4)
    print(f"chop_en sampled high at clock 6, low at clock 11: {sequence}")
    assert sequence == [0, 0, 0, 0, 0, 0, 0, 1, 0, 1, 0, 1, 0, 0]


def test_chop_one_clock_pulses():
    pointer = allocation.Pointer()
    pointer.assert_reset()
    pointer.rise(0, 0, 1)
    pointer.release_reset()
    sequence = chops(pointer, [1] * 6 + [0] + [1] * 4 + [0] * 3 + [1] + [0] * 4)
    print(f"chop_en low at clock 7, high at clock 15: {sequence}")
    assert sequence == [0, 0, 1, 0, 1, 0, 1, 0, 0, 1, 0, 1, 0, 0, 0, 0, 1, 0, 0]


def test_chop_cleared_by_reset():
    pointer = allocation.Pointer()
    pointer.assert_reset()
    pointer.release_reset()
    sequence = chops(pointer, [1] * 5)
    assert pointer.chop == 1
    pointer.assert_reset()
    assert pointer.chop == 0
    sequence += chops(pointer, [1] * 2)
    pointer.release_reset()
    sequence += chops(pointer, [1] * 5)
    print(f"reset after clock 5: {sequence}")
    assert sequence == [0, 0, 1, 0, 1, 0, 0, 0, 0, 1, 0, 1]


def test_chop_unknown_before_reset():
    pointer = allocation.Pointer()
    pointer.rise(0, 0, 1)
    assert pointer.chop is None
    pointer.assert_reset()
    assert pointer.chop == 0
    with pytest.raises(ValueError):
        pointer.rise(0, 0, 2)


# Data-weighted rotation

# Element counts of each sign: code, +1 elements and -1 elements
ELEMENT_COUNTS = [(0, 0, 8), (1, 0, 7), (6, 0, 2), (7, 0, 1), (8, 0, 0), (9, 1, 0), (12, 4, 0),
                  (15, 7, 0)]

# Worked levels: code, plus and minus pointer, and the level of elements 0 to 7
WEIGHTED_LEVELS = [
    (11, 6, 2, [1, 0, 0, 0, 0, 0, 1, 1]),
    (3, 6, 2, [0, 0, -1, -1, -1, -1, -1, 0]),
    (7, 6, 5, [0, 0, 0, 0, 0, -1, 0, 0]),
    (1, 0, 3, [-1, -1, 0, -1, -1, -1, -1, -1]),
    (0, 6, 3, [-1] * 8),
    (15, 1, 5, [0, 1, 1, 1, 1, 1, 1, 1]),
    (8, 3, 4, [0] * 8),
]

# Codes of clocks 1 to 12 after a release with dwa_en held, and both pointers worked by
# hand: each clock's pointers add the counts of the clock before, from clock 3 on
RELEASE_CODES = [5, 13, 2, 10, 0, 15, 6, 9, 1, 12, 3, 14]
RELEASE_PLUS = [0, 0, 5, 5, 7, 7, 6, 6, 7, 7, 3, 3]
RELEASE_MINUS = [0, 0, 0, 6, 6, 6, 6, 0, 0, 7, 7, 4]


def weighted_pointer(clocks=2):
    """Return a model released with dwa_en held, clocked into clock 'clocks'."""
    pointer = allocation.Pointer()
    pointer.assert_reset()
    for _ in range(3):
        pointer.rise(0, 0, dwa_en=1, code=8)
    pointer.release_reset()
    for _ in range(clocks):
        pointer.rise(0, 0, dwa_en=1, code=8)
    return pointer


def test_weighted_after_reset():
    # Design review R49: after reset in data-weighted rotation a code 6 takes
    # elements 0 and 1 at -1 and a code 9 element 0 at +1
    pointer = weighted_pointer(1)
    assert pointer.weighted is True
    assert (pointer.value, pointer.minus) == (0, 0)
    print(f"after reset: code 6 {pointer.levels(6)}, code 9 {pointer.levels(9)}")
    assert pointer.levels(6) == [-1, -1, 0, 0, 0, 0, 0, 0]
    assert pointer.levels(9) == [1, 0, 0, 0, 0, 0, 0, 0]
    lines = pointer.allocate(6)
    assert lines.n == (1, 1, 0, 0, 0, 0, 0, 0) and lines.p == (0,) * 8
    assert lines.z == (0, 0, 1, 1, 1, 1, 1, 1)


@pytest.mark.parametrize("code, ups, downs", ELEMENT_COUNTS)
def test_element_counts(code, ups, downs):
    assert allocation.element_counts(code) == (ups, downs)
    assert allocation.element_counts(code)[0] - allocation.element_counts(code)[1] == code - 8


@pytest.mark.parametrize("code, plus, minus, levels", WEIGHTED_LEVELS)
def test_weighted_levels(code, plus, minus, levels):
    result = allocation.weighted_levels(code, plus, minus)
    print(f"code {code} at plus {plus}, minus {minus}: {result}")
    assert result == levels
    assert sum(result) == code - 8


def test_each_pointer_moves_by_its_own_count():
    assert allocation.weighted_advance(11, 6, 2) == (1, 2)
    assert allocation.weighted_advance(3, 6, 2) == (6, 7)
    assert allocation.weighted_advance(7, 6, 2) == (6, 3)
    assert allocation.weighted_advance(9, 2, 6) == (3, 6)


def test_code_8_moves_neither():
    for plus in range(8):
        for minus in range(8):
            assert allocation.weighted_advance(8, plus, minus) == (plus, minus)
            assert allocation.weighted_levels(8, plus, minus) == [0] * 8


def test_code_0_and_15():
    # Code 0 gives out all eight -1 elements, so the minus pointer comes back to itself
    for plus in range(8):
        for minus in range(8):
            assert allocation.weighted_levels(0, plus, minus) == [-1] * 8
            assert allocation.weighted_advance(0, plus, minus) == (plus, minus)
            levels = allocation.weighted_levels(15, plus, minus)
            assert levels[(plus + 7) % 8] == 0 and levels.count(1) == 7
            assert allocation.weighted_advance(15, plus, minus) == ((plus + 7) % 8, minus)


def test_weighted_release():
    plus, minus = allocation.weighted_release(RELEASE_CODES)
    print(f"release with dwa_en held: plus {plus}, minus {minus}")
    assert plus == RELEASE_PLUS
    assert minus == RELEASE_MINUS


@pytest.mark.parametrize("position", [0, 5])
def test_weighted_release_frozen(position):
    plus, minus = allocation.weighted_release(RELEASE_CODES, freeze=1, ptr_set=position)
    assert plus == minus == [0, 0] + [position] * 10


def test_freeze_overrides_both_modes():
    # Part the pointers in data-weighted rotation, then freeze at 2
    pointer = weighted_pointer()
    for code in (13, 2):
        pointer.rise(0, 0, dwa_en=1, code=code)
    pointer.rise(0, 0, dwa_en=1, code=8)
    assert (pointer.value, pointer.minus) == (5, 6)
    sequence = []
    for _ in range(3):
        sequence.append((pointer.rise(1, 2, dwa_en=1, code=11), pointer.minus, pointer.weighted))
    print(f"freeze sampled while parted: {sequence}")
    assert sequence == [(0, 6, True), (3, 6, False), (2, 2, False)]

    # Frozen clocks map as barrel shifting does
    assert pointer.levels(11) == allocation.element_levels(11, 2)

    # Leave freeze with dwa_en held: both pointers start at 2
    pointer.rise(0, 2, dwa_en=1, code=11)
    assert (pointer.value, pointer.minus, pointer.weighted) == (2, 2, False)
    pointer.rise(0, 2, dwa_en=1, code=11)
    assert (pointer.value, pointer.minus, pointer.weighted) == (2, 2, True)
    pointer.rise(0, 2, dwa_en=1, code=11)
    assert (pointer.value, pointer.minus) == (5, 2)


def test_barrel_shifting_brings_minus_along():
    pointer = weighted_pointer()
    for code in (13, 2):
        pointer.rise(0, 0, dwa_en=1, code=code)
    sequence = [(pointer.rise(0, 0, dwa_en=0, code=3), pointer.minus) for _ in range(4)]
    print(f"dwa_en dropped with the pointers parted: {sequence}")
    assert sequence == [(5, 3), (5, 0), (6, 6), (7, 7)]


@pytest.mark.parametrize("position", range(8))
def test_mode_change_at_every_pointer(position):
    for code in range(16):
        ups, downs = allocation.element_counts(code)
        pointer = allocation.Pointer()
        pointer.assert_reset()
        pointer.release_reset()
        for _ in range(2):
            pointer.rise(0, 0, code=8)

        # Rotate until the next two rises bring the pointer to position
        while pointer.rise(0, 0, code=8) != (position - 2) % 8:
            pass
        pointer.rise(0, 0, dwa_en=1, code=8)
        assert pointer.weighted is False and pointer.value == (position - 1) % 8

        # The clock after the next rise maps from both pointers at position
        pointer.rise(0, 0, dwa_en=0, code=8)
        assert pointer.weighted is True
        assert (pointer.value, pointer.minus) == (position, position)
        levels = pointer.levels(code)
        assert levels.count(1) == ups and levels.count(-1) == downs
        assert levels == allocation.weighted_levels(code, position, position)

        # The rise after that moves each pointer by its own count
        pointer.rise(0, 0, dwa_en=0, code=code)
        assert (pointer.value, pointer.minus) == ((position + ups) % 8, (position + downs) % 8)
        assert pointer.weighted is False


def use_spread(levels_by_clock):
    """Return the largest spread of +1 and of -1 uses between elements over any run of clocks."""
    worst = [0, 0]
    for start in range(len(levels_by_clock)):
        uses = {+1: [0] * 8, -1: [0] * 8}
        for levels in levels_by_clock[start:]:
            for element, level in enumerate(levels):
                if level:
                    uses[level][element] += 1
            for side, sign in enumerate((+1, -1)):
                worst[side] = max(worst[side], max(uses[sign]) - min(uses[sign]))
    return tuple(worst)


def test_first_order_shaping():
    # Clock 1 after a release hands out the same elements as clock 2, because the
    # pointers are held through both, so the runs start at clock 2
    rng = random.Random(3)
    codes = [rng.randrange(16) for _ in range(120)]
    pointer = weighted_pointer(2)
    weighted, barrel = [], []
    previous = 8
    for clock, code in enumerate(codes):
        if clock:
            pointer.rise(0, 0, dwa_en=1, code=previous)
        weighted.append(pointer.levels(code))
        barrel.append(allocation.element_levels(code, clock % 8))
        previous = code
    spread = use_spread(weighted)
    print(f"largest use spread over any run: data-weighted {spread}, "
          f"barrel shifting {use_spread(barrel)}")
    assert spread == (1, 1)
    assert max(use_spread(barrel)) > 1


@pytest.mark.parametrize("call", [
    lambda: allocation.element_counts(16),
    lambda: allocation.element_counts(-1),
    lambda: allocation.element_counts(True),
    lambda: allocation.weighted_levels(4.0, 0, 0),
    lambda: allocation.weighted_levels(4, 8, 0),
    lambda: allocation.weighted_levels(4, 0, -1),
    lambda: allocation.weighted_advance(4, -1, 0),
    lambda: allocation.weighted_advance(4, 0, 8),
    lambda: allocation.weighted_advance(16, 0, 0),
    lambda: weighted_pointer().rise(0, 0, dwa_en=1),
    lambda: weighted_pointer().rise(0, 0, dwa_en=2, code=8),
    lambda: weighted_pointer().rise(0, 0, dwa_en=0, code=16),
    lambda: weighted_pointer().levels(17),
    lambda: allocation.Pointer().levels(8),
], ids=["count 16", "count -1", "count bool", "levels float", "levels plus 8", "levels minus -1",
        "advance plus -1", "advance minus 8", "advance code 16", "missing code", "dwa_en 2",
        "code 16 in barrel shifting", "levels code 17", "unknown mode"])
def test_weighted_bad_arguments(call):
    with pytest.raises(ValueError):
        call()


if __name__ == "__main__":
    raise SystemExit(pytest.main([__file__, "-s", "-v"]))
