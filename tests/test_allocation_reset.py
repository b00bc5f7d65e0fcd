"""Allocation logic reset in Icarus."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "allocation.sv", ROOT / "tests" / "cases" / "allocation_reset_tb.sv"]


def test_allocation_reset(tmp_path):
    program = tmp_path / "allocation_reset_tb.vvp"

    print("compiling reset testbench with iverilog")
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale",
                            "-s", "allocation_reset_tb", "-o", str(program)]
                           + [str(source) for source in SOURCES],
                           capture_output=True, text=True)
    print(build.stdout, build.stderr)
    assert build.returncode == 0, "iverilog failed"
    assert program.is_file(), "iverilog wrote no program"

    print("running reset testbench with vvp")
    run = subprocess.run(["vvp", "-n", str(program)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    print(run.stdout, run.stderr)
    assert run.returncode == 0, f"vvp exited with {run.returncode}"
    unknown = [line for line in run.stdout.splitlines() if line.startswith("UNKNOWN")]
    assert not unknown, f"{len(unknown)} checks saw an unknown output"
    mismatched = [line for line in run.stdout.splitlines() if line.startswith("MISMATCH")]
    assert not mismatched, f"{len(mismatched)} checks saw a wrong pointer"
    releases = [line for line in run.stdout.splitlines() if line.startswith("release at")]
    assert len(releases) == 27, f"expected 27 reset releases, saw {len(releases)}"
    chopping = [line for line in releases if "chopping" in line]
    assert len(chopping) == 18, f"expected 18 releases with chop_en held, saw {len(chopping)}"
    assert all(", chop " in line for line in releases), "a release line lacks chop"

    # Check the data-weighted releases against the sequence worked by hand from the
    # testbench's codes 8, 5, 13, 2, 10, 0, 15, 6, 9, 1, 12, 3 of clocks 0 to 11
    weighted = [line for line in releases if "data-weighted" in line]
    assert len(weighted) == 9, f"expected 9 releases with dwa_en held, saw {len(weighted)}"
    sequence = "ptr 0 0 5 5 7 7 6 6 7 7 3 3, minus 0 0 0 6 6 6 6 0 0 7 7 4"
    off_rise = [line for line in weighted if not line.startswith("release at 0.000 ns")]
    assert len(off_rise) == 8
    assert all(sequence in line for line in off_rise), f"a release off the rise lacks '{sequence}'"
    assert "RESET TEST PASSED" in run.stdout, "testbench did not report a pass"


if __name__ == "__main__":
    raise SystemExit(pytest.main([__file__, "-s", "-v"]))
