"""Comparator design run measures"""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("comparator_design", ROOT / "benches" / "comparator_design.py")
comparator_design = importlib.util.module_from_spec(spec)
spec.loader.exec_module(comparator_design)

SEARCH_LOG = """No. of Data Rows : 1426
supply              =  1.199954e+00
search_failures = 0
trip_mv = -0.8125
"""

GAIN_LOG = """input_mv = 1
strobe_mv = 6.82
settled_mv = 19.7
strobe_ns = 2.46
"""


def test_reads_the_trip_point():
    print("reading the trip point of a search log")
    assert comparator_design.figure(SEARCH_LOG, "trip_mv") == -0.8125
    assert comparator_design.figure(SEARCH_LOG, "search_failures") == 0


def test_meas_lines_are_not_figures():
    print("a meas line with padded '=' is not an echoed figure")
    assert "supply" not in comparator_design.read_figures(SEARCH_LOG)


def test_failed_search_has_no_trip_point():
    print("a failed search prints no trip_mv and must fail")
    with pytest.raises(comparator_design.DesignError, match="no trip_mv"):
        comparator_design.figure("search_failures = 1\n", "trip_mv")


def test_empty_output_fails():
    print("an empty run output must fail")
    with pytest.raises(comparator_design.DesignError):
        comparator_design.figure("", "trip_mv")


def test_garbled_figure_fails():
    print("a garbled or infinite figure must fail")
    with pytest.raises(comparator_design.DesignError, match="not a number"):
        comparator_design.figure("trip_mv = -0.8l25\n", "trip_mv")
    with pytest.raises(comparator_design.DesignError, match="not finite"):
        comparator_design.figure("trip_mv = nan\n", "trip_mv")


def test_sigma_known_answer():
    print("sigma of 1, 3, 5 is 2 (sample standard deviation)")
    assert comparator_design.sigma([1.0, 3.0, 5.0]) == pytest.approx(2.0)
    assert comparator_design.sigma([5.0, 1.0, 3.0]) == pytest.approx(2.0)
    assert comparator_design.sigma([2.0, -2.0]) == pytest.approx(math.sqrt(8.0))


def test_sigma_refuses_missing_values():
    print("sigma of too few or missing values must fail")
    with pytest.raises(comparator_design.DesignError):
        comparator_design.sigma([1.0])
    with pytest.raises(comparator_design.DesignError):
        comparator_design.sigma([1.0, None, 2.0])


def test_gain_known_answer_in_both_orders():
    print("gain of a stage that maps +1 mV to 7 mV and -1 mV to -3 mV is 5")
    high, low = (1.0, 7.0), (-1.0, -3.0)
    assert comparator_design.gain(high, low) == pytest.approx(5.0)
    assert comparator_design.gain(low, high) == pytest.approx(5.0)


def test_gain_keeps_its_sign():
    print("an inverting stage reads a negative gain")
    assert comparator_design.gain((1.0, -6.0), (-1.0, 6.0)) == pytest.approx(-6.0)


def test_gain_refuses_equal_inputs():
    print("two runs at the same input give no gain")
    with pytest.raises(comparator_design.DesignError):
        comparator_design.gain((1.0, 7.0), (1.0, 5.0))


def test_gain_run_figures():
    print("reading a held-latch run")
    figures = comparator_design.read_figures(GAIN_LOG)
    assert figures == {"input_mv": 1.0, "strobe_mv": 6.82, "settled_mv": 19.7, "strobe_ns": 2.46}


def test_groups_switch_off_the_other_instances():
    print("mm_ok=0 goes on every kit instance outside the group, before its comment")
    text = ("xpa dp gp ptail vdd sg13_lv_pmos w=4u l=0.25u   $ pair\n"
            "xm1 xb lp tail vdd sg13_lv_pmos w=4u l=0.3u\n"
            "xccp dp lp cap_cmim w=4.5u l=4.5u\n"
            "cw_dp dp vss 2f\n")
    kept = comparator_design.without_mismatch(text, lambda name: comparator_design.in_group(name, comparator_design.GROUPS["gain"]))
    lines = kept.splitlines()
    assert lines[0] == "xpa dp gp ptail vdd sg13_lv_pmos w=4u l=0.25u   $ pair"
    assert lines[1].endswith("l=0.3u mm_ok=0")
    assert lines[2].endswith("l=4.5u mm_ok=0")
    assert lines[3] == "cw_dp dp vss 2f"


def test_every_comparator_device_is_in_a_group_or_a_capacitor():
    print("every kit MOSFET and resistor of the cell falls in exactly one group")
    names = [line.split()[0] for line in comparator_design.CELL.read_text().splitlines()
             if line[:1].lower() == "x" and ("sg13_lv" in line or "rppd" in line)]
    for name in names:
        groups = [group for group, prefixes in comparator_design.GROUPS.items() if comparator_design.in_group(name, prefixes)]
        assert len(groups) == 1, name
