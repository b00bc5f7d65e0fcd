"""The committed OTA loop benches are what their generator writes."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop_benches  # noqa: E402


def generated(tmp_path):
    first, second = tmp_path / "ota1_loop.sp", tmp_path / "ota2_loop.sp"
    subprocess.run([sys.executable, "benches/loop_benches.py", str(first), str(second)], cwd=ROOT, check=True)
    return first.read_text(), second.read_text()


def instance(deck, name):
    lines = [line for line in deck.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, f"{name} appears {len(lines)} times"
    return lines[0].split()


def test_loop_benches_match_generator(tmp_path):
    print("regenerating the OTA loop benches")
    first, second = generated(tmp_path)
    assert first == (ROOT / "benches" / "ota1_loop.sp").read_text()
    assert second == (ROOT / "benches" / "ota2_loop.sp").read_text()


def test_ota1_sits_between_held_choppers(tmp_path):
    print("checking the chopper quads around OTA1")
    first, _ = generated(tmp_path)
    assert ".include cells/ota1.spice" in first
    assert ".include cells/chopper.spice" in first
    for k in (1, 2):
        # vgp vgn ainp ainn aoutp aoutn i1p i1n chop phi1 phi2 phi2d vdd vss
        chop = instance(first, f"xchop{k}")
        assert chop[1:] == [f"inn{k}", f"inp{k}", f"ainp{k}", f"ainn{k}", f"aoutp{k}", f"aoutn{k}",
                            f"oap{k}", f"oan{k}", "0", "0", "0", "vdd", "vdd", "0", "chopper"]
        ota = instance(first, f"xota{k}")
        assert ota[1:5] == [f"ainp{k}", f"ainn{k}", f"aoutp{k}", f"aoutn{k}"] and ota[-1] == "ota1"

        # the probe joins the quad's outputs to the network, nothing else touches the OTA pins
        assert instance(first, f"vinjp{k}")[1:3] == [f"oap{k}", f"outp{k}"]
        assert instance(first, f"vinjn{k}")[1:3] == [f"oan{k}", f"outn{k}"]
        for pin in (f"ainp{k}", f"ainn{k}", f"aoutp{k}", f"aoutn{k}"):
            users = [line.split()[0] for line in first.splitlines()
                     if not line.startswith(("*", "let", "echo", "print", "meas")) and pin in line.split()[1:]]
            assert sorted(users) == sorted([f"xchop{k}", f"xota{k}"]), f"{pin} is used by {users}"


def test_ota2_has_no_chopper(tmp_path):
    print("checking that OTA2 stays unchopped")
    _, second = generated(tmp_path)
    assert "chopper" not in second
    assert ".include cells/ota.spice" in second
    for k in (1, 2):
        assert instance(second, f"xota{k}")[1:5] == [f"inp{k}", f"inn{k}", f"oap{k}", f"oan{k}"]


def test_output_load_matches_integrator(tmp_path):
    print("comparing the OTA1 output load with the first integrator")
    first, _ = generated(tmp_path)
    side = float(instance(first, "xcop1")[4].removeprefix("w=").removesuffix("u"))
    level = (ROOT / "levels" / "integrator1.spice").read_text()
    for name in ("xcop", "xcon"):
        fields = instance(level, name)
        assert abs(float(fields[4].removeprefix("w=").removesuffix("u")) - side) < 0.01
        assert instance(first, name + "1")[4] == instance(first, name + "2")[4] == f"w={side:.3f}u"
    assert abs(loop_benches.side(loop_benches.OUTPUT_LOAD_FF) - side) < 1e-3


def test_swing_gain_is_the_worse_end(tmp_path):
    print("checking the swing-end figure of both benches")
    for deck in generated(tmp_path):
        assert re.search(r"^let swing_gain_db = .*dc_gain_lo_db.*dc_gain_hi_db", deck, re.M)
        assert deck.count("print swing_gain_db") == 1
        assert deck.index("print dc_gain_hi_db") < deck.index("print swing_gain_db")
