"""Block decks aligned with the whole circuit's mismatch draws, and their read-back check."""

import os
from pathlib import Path

import pytest

from model.blocks import BlockError, aligned, loop_filter
from model.blocks.ngspice import ROOT, run_text

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CASES = ROOT / "tests" / "cases"
PLACES = {"xb": "xcore.xback", "xm": "xcore.xmiddle"}


@pytest.fixture
def sample(tmp_path, monkeypatch):
    """A mismatch-sample header of the kit at seed 1, with the kit's OSDI models and the project's
    includes found through HOME, as the sign-off run's own .spiceinit finds them."""
    osdi = KIT / "osdi"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi / 'psp103.osdi'}\n"
                                         f"osdi {osdi / 'r3_cmc.osdi'}\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    monkeypatch.setenv("HOME", str(tmp_path))
    models = KIT / "models"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models / 'cornerMOSlv.lib'} mos_tt_mismatch\n"
                      f".lib {models / 'cornerRES.lib'} res_typ_mismatch\n"
                      f".lib {models / 'cornerCAP.lib'} cap_typ_mismatch\n"
                      ".option seed=1\n.temp 27\n.param vdd=1.2\n")
    monkeypatch.setattr(aligned, "CIRCUIT", CASES / "aligned_circuit.sp")
    return header, CASES / "aligned_cells.spice"


def probed_delvto(folder, header, ahead):
    """delvto of a MOSFET placed after the lines ahead, at the header's seed."""
    body = "\n".join(aligned.pad_cells() + ahead + [
        "xprobe d g 0 0 sg13_lv_nmos w=2u l=0.5u", "vd d 0 0.6", "vg g 0 0.6",
        ".control", "set numdgt=16", "print @n.xprobe.nsg13_lv_nmos[delvto]", "quit", ".endc"])
    empty = Path(folder) / "empty.spice"
    empty.parent.mkdir(parents=True, exist_ok=True)
    empty.write_text("* no cells\n")
    log = run_text("probe", "draw probe", body, folder, header, empty)
    return next(line.split(" = ")[1] for line in log.splitlines() if line.startswith("@n.xprobe"))


@pytest.mark.parametrize("kind, line", [
    ("sg13_lv_nmos", "x{0} d g 0 0 sg13_lv_nmos w=5u l=1u m=3"),
    ("sg13_lv_pmos", "x{0} d g 0 0 sg13_lv_pmos w=0.5u l=0.13u ng=2"),
    ("cap_cmim", "x{0} d 0 cap_cmim w=20u l=20u"),
    ("rppd", "x{0} d 0 0 rppd w=1u l=10u"),
])
def test_each_kit_device_takes_its_counted_share_of_the_stream(tmp_path, sample, kind, line):
    header, _ = sample
    # 24 calls of agauss is a whole number of every kind's share
    count = 24 // aligned.DRAWS[kind]
    devices = [line.format(f"dev{number}") for number in range(count)]
    print(f"{count} of {kind} against one pad of 24 agauss calls, and against 23")
    after_devices = probed_delvto(tmp_path / "devices", header, devices)
    after_pad = probed_delvto(tmp_path / "pad", header, ["xpad 0 draw_pad24"])
    short = probed_delvto(tmp_path / "short", header,
                          [f"xpad{number} 0 draw_pad2" for number in range(11)] + ["xpad_odd 0 draw_pad3"])
    alone = probed_delvto(tmp_path / "alone", header, [])
    print(f"  delvto {after_devices} after the devices, {after_pad} after the pad, {short} after 25 calls, "
          f"{alone} alone")
    assert after_devices == after_pad
    assert short != after_pad and alone != after_pad


def test_aligned_deck_draws_the_circuit_devices(tmp_path, sample):
    header, cells = sample
    body = (CASES / "aligned_block.sp").read_text().partition("\n")[2]
    text = aligned.aligned(body, cells, PLACES)
    print(text)
    order = [line.split()[0] for line in text.splitlines() if line.startswith("x")]
    # the front block padded, middle and back in the circuit's order, the deck's own device last
    assert order == ["xpad_xcore_xfront_xn", "xpad_xcore_xfront_xp", "xm", "xb", "xown"]
    counts = aligned.check([("block", text, PLACES, None)], tmp_path / "check", header, cells)
    assert counts == {"block": 6}


def test_unaligned_deck_fails_the_check(tmp_path, sample):
    header, cells = sample
    body = (CASES / "aligned_block.sp").read_text().partition("\n")[2]
    with pytest.raises(BlockError, match="draws .* parameters unlike the whole circuit"):
        aligned.check([("block", body, PLACES, None)], tmp_path / "check", header, cells)

    # one device moved a place is caught too
    text = aligned.aligned(body, cells, PLACES).replace("xpad_xcore_xfront_xp 0 draw_pad24",
                                                        "xpad_xcore_xfront_xp 0 draw_pad2")
    with pytest.raises(BlockError, match="unlike the whole circuit"):
        aligned.check([("block", text, PLACES, None)], tmp_path / "moved", header, cells)


def test_circuit_devices_come_in_expansion_order(sample):
    _, cells = sample
    whole = aligned.circuit(cells)
    found = aligned.devices(whole.top, whole.subckts)
    print(found)
    assert found == [("xcore.xfront.xn", "sg13_lv_nmos"), ("xcore.xfront.xp", "sg13_lv_pmos"),
                     ("xcore.xmiddle.xc", "cap_cmim"), ("xcore.xmiddle.xr", "rppd"),
                     ("xcore.xmiddle.xc2", "cap_cmim"), ("xcore.xback.xn1", "sg13_lv_nmos"),
                     ("xcore.xback.xn2", "sg13_lv_nmos"), ("xcore.xback.xp1", "sg13_lv_pmos")]


def test_unknown_kit_device_or_missing_place_stops(sample):
    _, cells = sample
    with pytest.raises(BlockError, match="sg13_hv_nmos, a kit device whose share"):
        aligned.devices(aligned.parse("x1 d g 0 0 sg13_hv_nmos w=1u l=0.45u\n").top, {})
    body = (CASES / "aligned_block.sp").read_text().partition("\n")[2]
    with pytest.raises(BlockError, match="no instance xfront"):
        aligned.aligned(body, cells, PLACES | {"xfront": "xcore.xfront"})


def test_missing_read_back_value_fails(tmp_path, sample, monkeypatch):
    header, cells = sample
    body = aligned.aligned((CASES / "aligned_block.sp").read_text().partition("\n")[2], cells, PLACES)
    # a parameter that the kit's MOSFET does not have prints nothing
    monkeypatch.setitem(aligned.READ_BACK, "sg13_lv_nmos", ("n", "nsg13_lv_nmos", ("delvto", "nosuch")))
    with pytest.raises(BlockError):
        aligned.check([("block", body, PLACES, None)], tmp_path / "check", header, cells)


def test_every_modulator_block_deck_draws_the_circuit_devices(tmp_path, sample, monkeypatch):
    header, _ = sample
    monkeypatch.setattr(aligned, "CIRCUIT", ROOT / "benches" / "modulator_dc.sp")
    # the schematic cells stand for the sign-off netlist, which holds the extracted DAC1
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice"))))
    decks = []
    for name, places in aligned.PLACES.items():
        deck = ROOT / "benches" / "int1_noise.sp" if name == "int1_noise" else ROOT / "benches" / "blocks" / f"{name}.sp"
        files = {"codes.spice": loop_filter.loop_sources(loop_filter.loop_schedule())} if name == "loop_filter" else None
        decks.append((name, aligned.deck(deck, netlist, places)[1], places, files))
    counts = aligned.check(decks, tmp_path / "check", header, netlist)
    print(counts)
    assert set(counts) == set(aligned.PLACES)
    # the comparator noise deck places one comparator of 37 devices, the flash drive and the bias cell
    assert counts.pop("comparator_noise") > 37 + 30 and min(counts.values()) > 100
