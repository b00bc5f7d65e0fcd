"""Allocation model against the report's tables"""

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


if __name__ == "__main__":
    raise SystemExit(pytest.main([__file__, "-s", "-v"]))
