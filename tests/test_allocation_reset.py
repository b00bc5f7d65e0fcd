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
    assert len(releases) == 18, f"expected 18 reset releases, saw {len(releases)}"
    chopping = [line for line in releases if "chopping" in line]
    assert len(chopping) == 9, f"expected 9 releases with chop_en held, saw {len(chopping)}"
    assert all(", chop " in line for line in releases), "a release line lacks chop"
    assert "RESET TEST PASSED" in run.stdout, "testbench did not report a pass"


if __name__ == "__main__":
    raise SystemExit(pytest.main([__file__, "-s", "-v"]))
