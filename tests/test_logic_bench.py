"""Logic bench on the RTL, on slips and on bad vector files"""

import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "allocation.sv"
FAULTS = ROOT / "tests" / "faults"
LOGIC_FAULTS = ["allocation_rotation_direction.patch", "allocation_shared_minus_pointer.patch",
                "chop_held_when_disabled.patch"]

# Vector file fields
RESET, FREEZE, CHOP_EN, DWA_EN, PTR_SET, THERM, P, N, Z, BIN, CODE, PTR, CHOP = range(13)

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", text, re.MULTILINE)}


def run_bench(capsys, *arguments):
    code = logic_bench.main([str(argument) for argument in arguments])
    output = capsys.readouterr().out
    print(output)
    return code, output


def slipped_rtl(tmp_path, old, new):
    text = RTL.read_text()
    assert old in text, f"{old!r} is not in the RTL"
    path = tmp_path / "allocation.sv"
    path.write_text(text.replace(old, new, 1))
    return path


def test_clean_run(tmp_path, capsys):
    code, output = run_bench(capsys, "--work", tmp_path)
    assert code == 0
    assert figures(output) == {"failures": 0, "reset_unknowns": 0}
    assert (tmp_path / "allocation_vectors.txt").is_file()


def test_wrong_expected_pointer(tmp_path, capsys):
    vectors = tmp_path / "vectors.txt"
    logic_bench.write_vectors(vectors)
    lines = vectors.read_text().splitlines()
    fields = lines[200].split()
    fields[PTR] = f"{(int(fields[PTR], 16) + 1) % 8:x}"
    lines[200] = " ".join(fields)
    vectors.write_text("\n".join(lines) + "\n")
    code, output = run_bench(capsys, "--vectors", vectors, "--work", tmp_path)
    assert code == 0
    assert figures(output)["failures"] == 1


def test_wrong_expected_element(tmp_path, capsys):
    vectors = tmp_path / "vectors.txt"
    logic_bench.write_vectors(vectors)
    lines = vectors.read_text().splitlines()
    fields = lines[-5].split()
    fields[P] = f"{int(fields[P], 16) ^ 0x80:02x}"
    lines[-5] = " ".join(fields)
    vectors.write_text("\n".join(lines) + "\n")
    code, output = run_bench(capsys, "--vectors", vectors, "--work", tmp_path)
    assert code == 0
    assert figures(output)["failures"] == 1


def test_wrong_expected_chop(tmp_path, capsys):
    vectors = tmp_path / "vectors.txt"
    logic_bench.write_vectors(vectors)
    lines = vectors.read_text().splitlines()
    fields = lines[60].split()
    fields[CHOP] = f"{1 - int(fields[CHOP]):x}"
    lines[60] = " ".join(fields)
    vectors.write_text("\n".join(lines) + "\n")
    code, output = run_bench(capsys, "--vectors", vectors, "--work", tmp_path)
    assert code == 0
    assert figures(output)["failures"] == 1


def test_wrong_expected_minus_pointer(tmp_path, capsys):
    # Move the expected -1 elements of one data-weighted row by one element
    vectors = tmp_path / "vectors.txt"
    logic_bench.write_vectors(vectors)
    stimulus = logic_bench.build_stimulus()
    row = next(index for index, values, pointer in logic_bench.model_clocks(stimulus)
               if index > 400 and pointer.weighted and pointer.value != pointer.minus
               and 1 <= logic_bench.allocation.thermometer_count(values[THERM]) <= 7)
    lines = vectors.read_text().splitlines()
    number = row + sum(1 for line in lines if line.startswith("#"))
    fields = lines[number].split()
    word = int(fields[N], 16)
    fields[N] = f"{((word << 1) | (word >> 7)) & 0xFF:02x}"
    lines[number] = " ".join(fields)
    vectors.write_text("\n".join(lines) + "\n")
    code, output = run_bench(capsys, "--vectors", vectors, "--work", tmp_path)
    assert code == 0
    assert figures(output)["failures"] == 1


def changes(levels):
    return sum(1 for before, after in zip(levels, levels[1:]) if before != after)


def test_vectors_turn_chop_on_and_off():
    rows = logic_bench.expected_rows(logic_bench.build_stimulus())
    enables = [row[CHOP_EN] for row in rows]
    in_reset = {row[CHOP_EN] for row in rows if row[RESET] == logic_bench.RESET_LOW}
    print(f"chop_en changes {changes(enables)} times, levels held in reset {sorted(in_reset)}")
    assert changes(enables) >= 10
    assert in_reset == {0, 1}
    assert {row[CHOP] for row in rows} == {0, 1}


def test_vectors_change_dwa_en():
    rows = logic_bench.build_stimulus()
    levels = [row[DWA_EN] for row in rows]
    pulses = {level for before, level, after in zip(levels, levels[1:], levels[2:])
              if before == after != level}
    frozen = sum(1 for before, after in zip(rows, rows[1:])
                 if before[FREEZE] == after[FREEZE] == 1 and before[DWA_EN] != after[DWA_EN])
    in_reset = {row[DWA_EN] for row in rows if row[RESET] == logic_bench.RESET_LOW}
    released = {after[DWA_EN] for before, after in zip(rows, rows[1:])
                if before[RESET] == logic_bench.RESET_LOW and after[RESET] == logic_bench.RESET_HIGH}
    print(f"dwa_en changes {changes(levels)} times, {frozen} while frozen, one-clock pulses "
          f"{sorted(pulses)}, levels held in reset {sorted(in_reset)}, at release {sorted(released)}")
    assert changes(levels) >= 30
    assert frozen >= 4
    assert pulses == {0, 1}
    assert in_reset == {0, 1}
    assert released == {0, 1}


def test_vectors_cover_both_modes():
    stimulus = logic_bench.build_stimulus()
    barrel, plus, minus = logic_bench.covered_pairs(stimulus)
    entries = logic_bench.weighted_entries(stimulus)
    print(f"pairs met: barrel {len(barrel)}, plus {len(plus)}, minus {len(minus)}; "
          f"data-weighted entries at {sorted(entries)}")
    every = {(code, position) for code in range(16) for position in range(8)}
    assert barrel == plus == minus == every
    assert entries == set(range(8))
    logic_bench.check_coverage(stimulus)


@pytest.mark.parametrize("damage", ["barrel only", "no weighted cover", "no barrel cover"])
def test_coverage_refused(damage):
    stimulus = logic_bench.build_stimulus()
    if damage == "barrel only":
        stimulus = [row[:DWA_EN] + (0,) + row[DWA_EN + 1:] for row in stimulus]
        message = "plus pointer"
    elif damage == "no weighted cover":
        first = next(index for index, _, pointer in logic_bench.model_clocks(stimulus)
                     if index > 10 and pointer.weighted)
        stimulus = stimulus[:first] + stimulus[first + 150:]
        message = "pointer code and pointer pairs out"
    else:
        stimulus = stimulus[:5] + stimulus[5 + 128:]
        message = "barrel-shifting"
    with pytest.raises(logic_bench.BenchError, match=message):
        logic_bench.check_coverage(stimulus)


@pytest.mark.parametrize("old, new", [
    ("i < 15", "i < 14"),
    ("ptr       <= ptr_set_sync;", "ptr       <= ptr_set_meta;"),
    ("else if (chop_en_sync[1])", "else if (chop_en_sync[0])"),
    ("            chop <= 1'b0;\n    end", "            chop <= chop;\n    end"),
], ids=["popcount", "ptr_set latency", "chop_en latency", "chop held when disabled"])
def test_slip_fails_checks(tmp_path, capsys, old, new):
    rtl = slipped_rtl(tmp_path, old, new)
    code, output = run_bench(capsys, "--rtl", rtl, "--work", tmp_path)
    assert code == 0
    assert figures(output)["failures"] > 0


@pytest.mark.parametrize("old, new", [
    ("ptr_minus <= ptr_minus + minus_count;", "ptr_minus <= ptr_minus + plus_count;"),
    ("ptr       <= ptr + plus_count;", "ptr       <= ptr + 3'(code);"),
    ("ptr_minus <= ptr + 3'd1;", "ptr_minus <= ptr_minus + 3'd1;"),
    ("ptr_minus <= ptr_set_sync;", "ptr_minus <= ptr_minus;"),
    ("assign weighted = dwa_en_sync[1] && !freeze_sync[1];", "assign weighted = dwa_en_sync[1];"),
    ("assign weighted = dwa_en_sync[1]", "assign weighted = dwa_en_sync[0]"),
    ("end else if (dwa_en_sync[1]) begin", "end else if (dwa_en_sync[0]) begin"),
    ("(code == 4'd0) || ", ""),
], ids=["minus by plus count", "plus by code", "minus left in barrel shifting",
        "minus kept in freeze", "mode over freeze", "mapping latency", "pointer latency", "code 0"])
def test_weighted_slip_fails_checks(tmp_path, capsys, old, new):
    rtl = slipped_rtl(tmp_path, old, new)
    code, output = run_bench(capsys, "--rtl", rtl, "--work", tmp_path)
    assert code == 0
    assert figures(output)["failures"] > 0


@pytest.mark.parametrize("patch", LOGIC_FAULTS)
def test_planted_fault_fails_checks(tmp_path, capsys, patch):
    copy = tmp_path / "rtl" / "allocation.sv"
    copy.parent.mkdir()
    copy.write_text(RTL.read_text())
    print(f"applying {patch} to a copy of the RTL")
    applied = subprocess.run(["git", "apply", str(FAULTS / patch)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, f"{patch} does not apply:\n{applied.stderr}"
    assert copy.read_text() != RTL.read_text()
    code, output = run_bench(capsys, "--rtl", copy, "--work", tmp_path)
    assert code == 0
    assert figures(output)["failures"] > 0


def test_chop_without_reset(tmp_path, capsys):
    rtl = slipped_rtl(tmp_path, "chop <= 1'b0;", "chop <= chop;")
    code, output = run_bench(capsys, "--rtl", rtl, "--work", tmp_path)
    assert code == 0
    assert figures(output)["reset_unknowns"] > 0


# The plus pointer starts unknown. The minus pointer is set by the first barrel
# shift after power-up and then keeps its value through every reset.
@pytest.mark.parametrize("old, new, figure", [
    ("ptr       <= 3'd0;", "ptr       <= ptr;", "reset_unknowns"),
    ("ptr_minus <= 3'd0;", "ptr_minus <= ptr_minus;", "failures"),
], ids=["plus", "minus"])
def test_pointer_without_reset(tmp_path, capsys, old, new, figure):
    rtl = slipped_rtl(tmp_path, old, new)
    code, output = run_bench(capsys, "--rtl", rtl, "--work", tmp_path)
    assert code == 0
    assert figures(output)[figure] > 0


def test_missing_vectors(tmp_path, capsys):
    code, output = run_bench(capsys, "--vectors", tmp_path / "none.txt", "--work", tmp_path)
    assert code != 0
    assert "failures =" not in output


@pytest.mark.parametrize("damage", ["field", "cut", "empty"])
def test_garbled_vectors(tmp_path, capsys, damage):
    vectors = tmp_path / "vectors.txt"
    logic_bench.write_vectors(vectors)
    lines = vectors.read_text().splitlines()
    if damage == "field":
        lines[100] = lines[100].replace(" ", " zz ", 1)
    elif damage == "cut":
        lines[-1] = lines[-1][:9]
    else:
        lines = lines[:2]
    vectors.write_text("\n".join(lines) + "\n")
    code, output = run_bench(capsys, "--vectors", vectors, "--work", tmp_path)
    assert code != 0
    assert "failures =" not in output


def test_testbench_refuses_garbled_line(tmp_path):
    vectors = tmp_path / "vectors.txt"
    vectors.write_text("0 0 0 0 0 00ff 00 00 ff 8 8 0 0\n0 0 0 0 0 00ff 00 00 ff 8 8 0\n")
    with pytest.raises(logic_bench.BenchError, match="VECTOR ERROR"):
        logic_bench.simulate("allocation_logic_tb", [RTL, logic_bench.BENCH], "allocation_logic_tb",
                             tmp_path, [f"+vectors={vectors}"])


if __name__ == "__main__":
    raise SystemExit(pytest.main([__file__, "-s", "-v"]))
