"""Logic bench on the RTL, on slips and on bad vector files"""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "allocation.sv"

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
    fields[10] = f"{(int(fields[10], 16) + 1) % 8:x}"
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
    fields[5] = f"{int(fields[5], 16) ^ 0x80:02x}"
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
    fields[11] = f"{1 - int(fields[11]):x}"
    lines[60] = " ".join(fields)
    vectors.write_text("\n".join(lines) + "\n")
    code, output = run_bench(capsys, "--vectors", vectors, "--work", tmp_path)
    assert code == 0
    assert figures(output)["failures"] == 1


def test_vectors_turn_chop_on_and_off():
    rows = logic_bench.expected_rows(logic_bench.build_stimulus())
    enables = [row[2] for row in rows]
    changes = sum(1 for before, after in zip(enables, enables[1:]) if before != after)
    in_reset = {row[2] for row in rows if row[0] == logic_bench.RESET_LOW}
    print(f"chop_en changes {changes} times, levels held in reset {sorted(in_reset)}")
    assert changes >= 10
    assert in_reset == {0, 1}
    assert {row[11] for row in rows} == {0, 1}


@pytest.mark.parametrize("old, new", [
    ("i < 15", "i < 14"),
    ("ptr <= ptr_set_sync;", "ptr <= ptr_set_meta;"),
    ("else if (chop_en_sync[1])", "else if (chop_en_sync[0])"),
    ("            chop <= 1'b0;\n    end", "            chop <= chop;\n    end"),
], ids=["popcount", "ptr_set latency", "chop_en latency", "chop held when disabled"])
def test_slip_fails_checks(tmp_path, capsys, old, new):
    rtl = slipped_rtl(tmp_path, old, new)
    code, output = run_bench(capsys, "--rtl", rtl, "--work", tmp_path)
    assert code == 0
    assert figures(output)["failures"] > 0


def test_chop_without_reset(tmp_path, capsys):
    rtl = slipped_rtl(tmp_path, "chop <= 1'b0;", "chop <= chop;")
    code, output = run_bench(capsys, "--rtl", rtl, "--work", tmp_path)
    assert code == 0
    assert figures(output)["reset_unknowns"] > 0


def test_pointer_without_reset(tmp_path, capsys):
    rtl = slipped_rtl(tmp_path, "ptr <= 3'd0;", "ptr <= ptr;")
    code, output = run_bench(capsys, "--rtl", rtl, "--work", tmp_path)
    assert code == 0
    assert figures(output)["reset_unknowns"] > 0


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
    vectors.write_text("0 0 0 0 00ff 00 00 ff 8 8 0 0\n0 0 0 0 00ff 00 00 ff 8 8 0\n")
    with pytest.raises(logic_bench.BenchError, match="VECTOR ERROR"):
        logic_bench.simulate("allocation_logic_tb", [RTL, logic_bench.BENCH], "allocation_logic_tb",
                             tmp_path, [f"+vectors={vectors}"])


if __name__ == "__main__":
    raise SystemExit(pytest.main([__file__, "-s", "-v"]))
