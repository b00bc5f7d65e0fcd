"""Sign-off corner of a model bench."""

import json
import os
import re
from pathlib import Path

from model import blocks
from model.blocks.ngspice import inline
from model.modulator import ModelError, Parameters

VALUE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
SHOWN = ("clock codes", "clock pointers", "supply power", "points_per_clock")
LOOSE_STEP = "set xtrtol=7\n"
FIRST_STEP = "tran 1n "
SHORT_FIRST_STEP = "tran 0.1n "
CPU_LINES = ("Total analysis time", "Total elapsed time", "Total CPU time")
CONTROL = ".control\n"
TRACE = "trace time\n"


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise ModelError(f"{name} is not set; run this bench through signoff")
    return value


def label():
    """Corner name, with the mismatch sample where there is one."""
    seed = os.environ.get("SIGNOFF_SEED", "")
    return environment("SIGNOFF_CORNER") + (f"-sample{seed}" if seed else "")


def parameters(folder, noise=True):
    """Model parameters from block runs of this bench's corner and netlist, run in folder.

    The block figures are written to folder/blocks.json as this bench's record; no
    bench reads another bench's record. With noise False the noise estimate is left
    out, and the parameters serve a silent model only.
    """
    folder = Path(folder)
    record = blocks.measure(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), folder, noise)
    (folder / "blocks.json").write_text(json.dumps(record, indent=1))
    return Parameters.from_blocks(record, float(environment("SIGNOFF_TEMP")), label(), noise)


def transistor_run(deck, folder, needed, short_start=False):
    """Run a whole-circuit deck after this corner's header and netlist in folder.

    Returns the log, its printed figures, each needed one a number, and the folder
    of the run. A run at xtrtol 7 that stops on a time step is run again at
    xtrtol 7 with a first step of 0.1 ns in folder/short_start, and if that stops
    too, at ngspice's trtol of 1 in folder/trtol1. With short_start the first run
    is the one in folder/short_start. The record of the run that reaches its last
    clock stands.
    """
    title, _, body = inline(Path(deck)).partition("\n")
    if LOOSE_STEP not in body:
        raise ModelError(f"{deck} does not set its step control by '{LOOSE_STEP.strip()}'")
    if body.count(FIRST_STEP) != 1:
        raise ModelError(f"{deck} does not start its transient with one '{FIRST_STEP.strip()}'")
    if CONTROL not in body:
        raise ModelError(f"{deck} has no {CONTROL.strip()} block")

    # trace time to show the clocks as they pass
    # A trace prints each accepted time point and takes no part in the step control.
    body = body.replace(CONTROL, CONTROL + TRACE, 1)
    tries = [("transistor", body, Path(folder)),
             ("transistor with a short first step", body.replace(FIRST_STEP, SHORT_FIRST_STEP),
              Path(folder) / "short_start"),
             ("transistor at trtol 1", body.replace(LOOSE_STEP, ""), Path(folder) / "trtol1")]
    if short_start:
        tries = tries[1:]
    log, folder = blocks.run_tries(tries, title, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
    values = dict(VALUE.findall(log))
    if missing := [name for name in needed if name not in values]:
        raise ModelError(f"the transistor run printed no {', '.join(missing)}")
    for name in needed:
        try:
            float(values[name])
        except ValueError:
            raise ModelError(f"the transistor run printed {name} = {values[name]}, not a number") from None

    # show the record lines without the quotes that echo leaves around vectors
    for line in log.splitlines():
        line = line.strip().strip('"')
        if line.startswith(SHOWN):
            blocks.say(line)
        elif line.startswith(CPU_LINES):
            blocks.say("transistor run: " + line.replace(" = ", ": "))
    return log, values, Path(folder)
