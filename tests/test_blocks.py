"""Test of the block runs of one corner together."""

import pytest

from model import blocks
from model.blocks import dac1_elements, dac2_weights, flash_trip, int1_noise, loop_filter, ota_transfer


@pytest.mark.parametrize("noise, trips", [(True, True), (False, True), (False, False)])
def test_noise_estimate_and_trip_search_run_only_when_asked(tmp_path, monkeypatch, noise, trips):
    print(f"measuring with the noise estimate {'on' if noise else 'off'} and the trip search {'on' if trips else 'off'}")
    decks = []

    def deck_run(deck, folder, header, netlist, files=None):
        decks.append(deck.stem)
        return f"{deck.stem} log"

    monkeypatch.setattr(blocks, "run_deck", deck_run)
    monkeypatch.setattr(dac1_elements, "element_capacitances", lambda log: {"p_f": [1.0] * 8, "n_f": [1.0] * 8})
    monkeypatch.setattr(dac2_weights, "bit_capacitances", lambda log: {"log": log})
    monkeypatch.setattr(blocks, "read_columns", lambda path, columns: path.name)
    monkeypatch.setattr(loop_filter, "loop_parameters",
                        lambda table, schedule, capacitances, dac2: {"fit": table, "dac2": dac2["log"]})
    monkeypatch.setattr(ota_transfer, "ota_transfer", lambda table: {"table": table})
    monkeypatch.setattr(ota_transfer, "ota1_input", lambda log: {"log": log})
    monkeypatch.setattr(loop_filter, "loop_offset", lambda inputs, table, count: {"loop_offset_v": inputs})
    resolutions = []

    def search(folder, header, netlist, loop, resolution_v):
        resolutions.append(resolution_v)
        return [0.0] * 15, {"tau2_s": 5e-9, "slew2_v_per_s": 3e8}

    monkeypatch.setattr(flash_trip, "trip_search", search)
    monkeypatch.setattr(int1_noise, "noise_estimate", lambda folder: {"ota_white_uv": 30.0, "folder": folder.name})
    record = blocks.measure("header", "netlist", tmp_path, noise, trips)
    assert sorted(decks) == sorted(["dac1_elements", "dac2_weights", "loop_filter", "ota_transfer"]
                                   + ["int1_noise"] * noise)
    assert record["dac2"] == {"log": "dac2_weights log"}
    assert record["ota1"]["log"] == "ota_transfer log"
    assert record["ota1"]["loop_offset_v"] == "ota1_input.txt"
    assert record["loop"] == {"fit": "integrators.txt", "dac2": "dac2_weights log"} \
        | ({"tau2_s": 5e-9, "slew2_v_per_s": 3e8} if trips else {})
    assert ("noise" in record) == noise
    assert ("trips_v" in record) == trips
    assert resolutions == ([flash_trip.TRIP_RESOLUTION_V if noise else flash_trip.SILENT_TRIP_RESOLUTION_V] if trips
                           else [])


# OTA1 offset in the loop
