"""The committed OTA loop benches are what their generator writes."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop_benches  # noqa: E402


def generated(tmp_path):
    first, second = tmp_path / "ota1_loop.sp", tmp_path / "ota2_loop.sp"
    subprocess.run([sys.executable, "benches/loop_benches.py", str(first), str(second)], cwd=ROOT, check=True)
    return first.read_text(), second.read_text()


def instance(deck, name):
    lines = [line.split(" $")[0] for line in deck.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, f"{name} appears {len(lines)} times"
    return lines[0].split()


def geometry(fields):
    """An instance's model and parameters, without its multiplier."""
    model = next(i for i, word in enumerate(fields) if word.startswith(("sg13_", "rppd", "cap_cmim")))
    return [word for word in fields[model:] if not word.startswith("m=")]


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

        # the probe joins the quad's outputs to the network; only the pin's wire load touches the OTA pins
        assert instance(first, f"vinjp{k}")[1:3] == [f"oap{k}", f"outp{k}"]
        assert instance(first, f"vinjn{k}")[1:3] == [f"oan{k}", f"outn{k}"]
        for pin in ("ainp", "ainn", "aoutp", "aoutn"):
            users = [line.split()[0] for line in first.splitlines()
                     if not line.startswith(("*", "let", "echo", "print", "meas")) and f"{pin}{k}" in line.split()[1:]]
            assert sorted(users) == sorted([f"cw_{pin}{k}", f"xchop{k}", f"xota{k}"]), f"{pin}{k} is used by {users}"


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


def test_ota2_output_load_matches_integrator(tmp_path):
    print("comparing the OTA2 output capacitors with the second integrator")
    _, second = generated(tmp_path)
    level = (ROOT / "levels" / "integrator2.spice").read_text()
    for name, pin in (("xcop", "oap"), ("xcon", "oan")):
        fields = instance(level, name)
        for k in (1, 2):
            load = instance(second, f"{name}{k}")
            assert load[1:3] == [f"{pin}{k}", "0"]
            assert load[3:] == fields[3:], f"{name}{k} is {load[3:]}, the integrator has {fields[3:]}"


def test_ota2_sees_flash_front_in_phase_2(tmp_path):
    print("checking the flash front on the OTA2 outputs in each phase")
    _, second = generated(tmp_path)
    cell = (ROOT / "cells" / "comparator.spice").read_text()
    count = loop_benches.COMPARATORS
    for name in loop_benches.FRONT_DEVICES:
        fields = instance(second, f"{name}f2")
        if name.startswith("c"):
            assert farads(fields[3]) == pytest.approx(count * farads(instance(cell, name)[3]))
        else:
            assert f"m={count}" in fields, f"{name}f2 stands for one comparator"
            assert geometry(fields) == geometry(instance(cell, name)), f"{name}f2 is not the cell's"
    # I2 switches closed on the outputs in phase 2, open onto vcm in phase 1
    assert instance(second, "xs1pnf2")[1:5] == ["outp2", "vdd", "opf2", "0"]
    assert instance(second, "xs1ppf2")[1:5] == ["outp2", "0", "opf2", "vdd"]
    assert instance(second, "xs1nnf2")[1:5] == ["outn2", "vdd", "onf2", "0"]
    assert instance(second, "xs1pnf1")[1:5] == ["outp1", "0", "vcm", "0"]
    assert instance(second, "xs1ppf1")[1:5] == ["outp1", "vdd", "vcm", "vdd"]
    assert instance(second, "xs1nnf1")[1:5] == ["outn1", "0", "vcm", "0"]
    # tap switches and input clamps open in phase 2
    assert instance(second, "xs2pnf2")[2] == "0" and instance(second, "xs2ppf2")[2] == "vdd"
    assert instance(second, "xazpf2")[2] == instance(second, "xaznf2")[2] == "0"
    # the phase 1 network holds no input capacitor
    assert not [line for line in second.splitlines() if line.startswith(("xcipf1", "xcinf1", "xpaf1"))]
    for s in "pn":
        hold = instance(second, f"rhg{s}f2")
        assert hold[1:3] == [f"g{s}f2", "vcmi"]
        assert float(hold[3]) == pytest.approx(loop_benches.STAGE_HOLD_OHM / count, rel=1e-3)


def test_whole_flash_held_in_each_phase(tmp_path):
    print("checking the whole-flash form of the OTA2 bench")
    first, second = tmp_path / "ota1_loop.sp", tmp_path / "ota2_loop.sp"
    subprocess.run([sys.executable, "benches/loop_benches.py", "--whole-flash", str(first), str(second)],
                   cwd=ROOT, check=True)
    deck = second.read_text()
    assert ".include levels/flash.spice" in deck
    # phi1 phi1b phi1d phi2 phi1h_in after the handover in phase 1, and in phase 2
    held = {1: ["vdd", "0", "vdd", "0", "vdd"], 2: ["0", "vdd", "0", "vdd", "0"]}
    for k in (1, 2):
        flash = instance(deck, f"xflash{k}")
        assert flash[1:3] == [f"outp{k}", f"outn{k}"] and flash[-1] == "flash"
        assert flash[20:25] == held[k]
        assert len([line for line in deck.splitlines() if line.startswith(f"rhgp{k}_")]) == loop_benches.COMPARATORS
    assert first.read_text() == (ROOT / "benches" / "ota1_loop.sp").read_text()


def farads(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1]]


def test_quad_wiring_matches_integrator(tmp_path):
    print("comparing the wire loads between the quads and OTA1 with the first integrator")
    first, second = generated(tmp_path)
    level = (ROOT / "levels" / "integrator1.spice").read_text()
    for pin in ("ainp", "ainn", "aoutp", "aoutn"):
        wire = instance(level, f"cw_{pin}")
        assert wire[1:3] == [pin, "vss"]
        for k in (1, 2):
            load = instance(first, f"cw_{pin}{k}")
            assert load[1:3] == [f"{pin}{k}", "0"]
            assert abs(farads(load[3]) - farads(wire[3])) < 1e-18, f"cw_{pin}{k} is {load[3]}, the integrator has {wire[3]}"
    assert "cw_a" not in second


def test_cm_crossover_printed_beside_margin(tmp_path):
    print("checking the common-mode crossover prints of both benches")
    for deck in generated(tmp_path):
        for k in (1, 2):
            assert re.search(rf"^meas ac cm_ugf_ph{k}_hz when cmloop_db{k}=0 fall=last$", deck, re.M)
            assert re.search(rf"^let cm_crossover_ph{k}_mhz = cm_ugf_ph{k}_hz/1e6$", deck, re.M)
            assert deck.index(f"print cm_pm_ph{k}_deg") < deck.index(f"print cm_crossover_ph{k}_mhz")
        worse = re.search(r"^let cm_crossover_mhz = (.*)$", deck, re.M).group(1)
        assert worse == loop_benches.vmin("cm_crossover_ph1_mhz", "cm_crossover_ph2_mhz")
        assert deck.count("print cm_crossover_mhz") == 1


def test_worse_network_is_the_lower():
    print("evaluating the worse-of-two expression in both orders")
    expression = loop_benches.vmin("first", "second")
    for first, second in ((3.0, 7.0), (7.0, 3.0), (-2.5, 4.0)):
        assert eval(expression, {"abs": abs, "first": first, "second": second}) == min(first, second)


def test_swing_gain_is_the_worse_end(tmp_path):
    print("checking the swing-end figure of both benches")
    for deck in generated(tmp_path):
        assert re.search(r"^let swing_gain_db = .*dc_gain_lo_db.*dc_gain_hi_db", deck, re.M)
        assert deck.count("print swing_gain_db") == 1
        assert deck.index("print dc_gain_hi_db") < deck.index("print swing_gain_db")
