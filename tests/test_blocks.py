"""Test of the block runs of one corner together."""

import pytest

from model import blocks
from model.blocks import (aligned, comparator_noise, dac1_elements, dac2_weights, flash_trip, int1_noise, loop_filter,
                          ota_transfer)


@pytest.mark.parametrize("noise, sample", [(True, False), (False, False), (True, True), (False, True)])
def test_noise_estimate_runs_only_when_asked_and_a_sample_checks_its_draws_first(tmp_path, monkeypatch, noise,
                                                                                 sample):
    print(f"measuring with the noise estimate {'on' if noise else 'off'} at a {'sample' if sample else 'corner'}")
    header = tmp_path / "header.spice"
    # a corner's header sets a seed too, but takes no mismatch section
    section = "mos_tt_mismatch" if sample else "mos_tt"
    header.write_text(f".lib /kit/cornerMOSlv.lib {section}\n.option seed=3 \n.temp 27\n")
    decks, checked = [], []

    def deck_run(deck, folder, header, netlist, files=None, text=None):
        assert text == ("title", f"aligned {deck.stem}")
        decks.append(deck.stem)
        return f"{deck.stem} log"

    monkeypatch.setattr(blocks, "run_deck", deck_run)
    monkeypatch.setattr(aligned, "deck", lambda path, netlist, places: (places == aligned.PLACES[path.stem]) and
                        ("title", f"aligned {path.stem}"))
    monkeypatch.setattr(aligned, "check", lambda runs, folder, header, netlist: checked.extend(
        (name, body) for name, body, places, files in runs) or assert_no_runs_yet(decks))
    monkeypatch.setattr(dac1_elements, "element_capacitances", lambda log: {"p_f": [1.0] * 8, "n_f": [1.0] * 8})
    monkeypatch.setattr(dac2_weights, "bit_capacitances", lambda log: {"log": log})
    monkeypatch.setattr(blocks, "read_columns", lambda path, columns: path.name)
    levels = []
    monkeypatch.setattr(loop_filter, "loop_parameters",
                        lambda table, schedule, capacitances, dac2, with_levels: levels.append(with_levels) or
                        {"fit": table, "dac2": dac2["log"]})
    monkeypatch.setattr(ota_transfer, "ota_transfer", lambda table: {"table": table})
    monkeypatch.setattr(ota_transfer, "ota1_input", lambda log: {"log": log})
    counts = []
    monkeypatch.setattr(loop_filter, "loop_offset", lambda inputs, table, count: counts.append(count) or
                        {"loop_offset_v": inputs})
    resolutions = []

    def search(folder, header, netlist, loop, resolution_v, text):
        assert text == ("title", "aligned flash_trip")
        resolutions.append(resolution_v)
        return [0.0] * 15, {"tau2_s": 5e-9, "slew2_v_per_s": 3e8}

    monkeypatch.setattr(flash_trip, "trip_search", search)
    monkeypatch.setattr(int1_noise, "noise_estimate", lambda folder: {"ota_white_uv": 30.0, "folder": folder.name})
    monkeypatch.setattr(comparator_noise, "noise_figures", lambda log: {"log": log})
    record = blocks.measure(header, "netlist", tmp_path, noise)
    runs = ["dac1_elements", "dac2_weights", "loop_filter", "ota_transfer"] + ["int1_noise", "comparator_noise"] * noise
    assert sorted(decks) == sorted(runs)
    assert sorted(checked) == (sorted((name, f"aligned {name}") for name in runs + ["flash_trip"]) if sample else [])
    assert record["dac2"] == {"log": "dac2_weights log"}
    assert record["ota1"]["log"] == "ota_transfer log"
    assert record["ota1"]["loop_offset_v"] == "ota1_input.txt"
    assert record["loop"] == {"fit": "integrators.txt", "dac2": "dac2_weights log", "tau2_s": 5e-9,
                              "slew2_v_per_s": 3e8}
    assert ("noise" in record) == noise
    assert record.get("comparator") == ({"log": "comparator_noise log"} if noise else None)
    assert len(record["trips_v"]) == 15
    assert resolutions == [flash_trip.TRIP_RESOLUTION_V if noise else flash_trip.SILENT_TRIP_RESOLUTION_V]
    # a silent set's loop filter run leaves out the element level clocks, and the fit and the offset know it
    schedule = loop_filter.loop_schedule()
    assert levels == [noise]
    assert counts == [len(schedule) + (len(loop_filter.level_schedule()) if noise else loop_filter.SILENT_ZERO_CLOCKS)]


def assert_no_runs_yet(decks):
    assert decks == [], "a block deck ran before the draws were checked"


# OTA1 offset in the loop
