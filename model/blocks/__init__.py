"""Block runs for the behavioural model, one file a run, and every run of one corner together."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model.blocks.ngspice import (CLOCK_S, DECKS, ELEMENTS, FIRST_RISE_S, ROOT, BlockError, read_columns, run_deck,  # noqa: F401
                                  run_tries, say)
from model.blocks import (aligned, comparator_noise, dac1_elements, dac2_weights, flash_trip, int1_noise, loop_filter,
                          ota_transfer)

# A mismatch sample's header takes the kit's mismatch sections; a corner's header sets a seed too.
MISMATCH_SECTION = re.compile(r"^\.lib\s+\S+\s+\w+_mismatch\s*$", re.I | re.M)


# All blocks at one corner

def measure(header, netlist, folder, noise=True):
    """Run every block deck and return the model's parameters at this corner.

    With noise False the noise estimate is not run, the trip points are bracketed to
    flash_trip.SILENT_TRIP_RESOLUTION_V, the loop filter run leaves out the element level
    clocks (loop_filter.level_schedule), and the record serves a silent model. Every
    deck places its instances in the whole circuit's order, and at a mismatch sample
    the drawn parameters of each deck are first compared with the whole circuit's.
    """
    folder = Path(folder)
    schedule = loop_filter.loop_schedule()
    noise_folder = folder / "int1_noise"
    decks = [("dac1_elements", DECKS / "dac1_elements.sp", None),
             ("loop_filter", DECKS / "loop_filter.sp", {"codes.spice": loop_filter.loop_sources(schedule, noise)}),
             ("ota_transfer", DECKS / "ota_transfer.sp", None),
             ("dac2_weights", DECKS / "dac2_weights.sp", None)]
    if noise:
        decks += [("int1_noise", ROOT / "benches" / "int1_noise.sp", None),
                  ("comparator_noise", DECKS / "comparator_noise.sp", None)]
    searched = ("flash_trip", DECKS / "flash_trip.sp", None)
    texts = {name: aligned.deck(deck, netlist, aligned.PLACES[name]) for name, deck, _ in decks + [searched]}
    if MISMATCH_SECTION.search(Path(header).read_text()):
        aligned.check([(name, texts[name][1], aligned.PLACES[name], files) for name, _, files in decks + [searched]],
                      folder / "read_back", header, netlist)

    # The runs that need no other run's figures go side by side, each its
    # own ngspice in its own folder; the flash trip search needs the loop fit.
    with ThreadPoolExecutor(4) as pool:
        runs = [pool.submit(run_deck, deck, noise_folder if name == "int1_noise" else folder / name, header, netlist,
                            files, texts[name]) for name, deck, files in decks]
        logs = {name: run.result() for (name, _, _), run in zip(decks, runs)}
    elements_log, transfer_log, dac2_log = logs["dac1_elements"], logs["ota_transfer"], logs["dac2_weights"]
    capacitances = dac1_elements.element_capacitances(elements_log)
    dac2 = dac2_weights.bit_capacitances(dac2_log)

    table = read_columns(folder / "loop_filter" / "integrators.txt", 4)
    loop = loop_filter.loop_parameters(table, schedule, capacitances, dac2, noise)

    ota1 = ota_transfer.ota_transfer(read_columns(folder / "ota_transfer" / "ota1_transfer.txt", 2)) \
        | ota_transfer.ota1_input(transfer_log)
    ota1 |= loop_filter.loop_offset(read_columns(folder / "loop_filter" / "ota1_input.txt", 2), table,
                                    loop_filter.run_clocks(schedule, noise))
    ota2 = ota_transfer.ota_transfer(read_columns(folder / "ota_transfer" / "ota2_transfer.txt", 2))

    record = {"elements": capacitances, "dac2": dac2, "loop": loop, "ota1": ota1, "ota2": ota2}
    record["trips_v"], settling2 = flash_trip.trip_search(folder / "flash_trip", header, netlist, loop,
                                                          flash_trip.TRIP_RESOLUTION_V if noise
                                                          else flash_trip.SILENT_TRIP_RESOLUTION_V,
                                                          texts["flash_trip"])
    loop |= settling2
    if noise:
        record["noise"] = int1_noise.noise_estimate(noise_folder)
        record["comparator"] = comparator_noise.noise_figures(logs["comparator_noise"])
    return record
