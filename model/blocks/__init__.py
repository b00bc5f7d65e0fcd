"""Block runs for the behavioural model, one file a run, and every run of one corner together."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model.blocks.ngspice import (CLOCK_S, DECKS, ELEMENTS, FIRST_RISE_S, ROOT, BlockError, read_columns, run_deck,  # noqa: F401
                                  run_tries, say)
from model.blocks import dac1_elements, dac2_weights, flash_trip, int1_noise, loop_filter, ota_transfer


# All blocks at one corner

def measure(header, netlist, folder, noise=True, trips=True):
    """Run every block deck and return the model's parameters at this corner.

    With noise False the noise estimate is not run, the trip points are bracketed to
    flash_trip.SILENT_TRIP_RESOLUTION_V, and the record serves a silent model. With
    trips False the flash trip search is not run either, and the record serves the
    chopper's I1 steps only.
    """
    folder = Path(folder)
    schedule = loop_filter.loop_schedule()
    noise_folder = folder / "int1_noise"
    # The runs that need no other run's figures go side by side, each its
    # own ngspice in its own folder; the flash trip search needs the loop fit.
    with ThreadPoolExecutor(4) as pool:
        runs = [pool.submit(run_deck, DECKS / "dac1_elements.sp", folder / "dac1_elements", header, netlist),
                pool.submit(run_deck, DECKS / "loop_filter.sp", folder / "loop_filter", header, netlist,
                            {"codes.spice": loop_filter.loop_sources(schedule)}),
                pool.submit(run_deck, DECKS / "ota_transfer.sp", folder / "ota_transfer", header, netlist),
                pool.submit(run_deck, DECKS / "dac2_weights.sp", folder / "dac2_weights", header, netlist)]
        if noise:
            runs.append(pool.submit(run_deck, ROOT / "benches" / "int1_noise.sp", noise_folder, header, netlist))
        elements_log, _, transfer_log, dac2_log = [run.result() for run in runs][:4]
    capacitances = dac1_elements.element_capacitances(elements_log)
    dac2 = dac2_weights.bit_capacitances(dac2_log)

    table = read_columns(folder / "loop_filter" / "integrators.txt", 4)
    loop = loop_filter.loop_parameters(table, schedule, capacitances, dac2)

    ota1 = ota_transfer.ota_transfer(read_columns(folder / "ota_transfer" / "ota1_transfer.txt", 2)) \
        | ota_transfer.ota1_input(transfer_log)
    ota1 |= loop_filter.loop_offset(read_columns(folder / "loop_filter" / "ota1_input.txt", 2), table,
                                    len(schedule) + len(loop_filter.level_schedule()))
    ota2 = ota_transfer.ota_transfer(read_columns(folder / "ota_transfer" / "ota2_transfer.txt", 2))

    record = {"elements": capacitances, "dac2": dac2, "loop": loop, "ota1": ota1, "ota2": ota2}
    if trips:
        record["trips_v"], settling2 = flash_trip.trip_search(folder / "flash_trip", header, netlist, loop,
                                                              flash_trip.TRIP_RESOLUTION_V if noise
                                                              else flash_trip.SILENT_TRIP_RESOLUTION_V)
        loop |= settling2
    if noise:
        record["noise"] = int1_noise.noise_estimate(noise_folder)
    return record
