"""Sign-off corner of a model bench."""

import json
import os
from pathlib import Path

from model import blocks
from model.modulator import ModelError, Parameters


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise ModelError(f"{name} is not set; run this bench through signoff")
    return value


def label():
    """Corner name, with the mismatch sample where there is one."""
    seed = os.environ.get("SIGNOFF_SEED", "")
    return environment("SIGNOFF_CORNER") + (f"-sample{seed}" if seed else "")


def parameters(folder):
    """Model parameters from block runs of this bench's corner and netlist, run in folder.

    The block figures are written to folder/blocks.json as this bench's record; no
    bench reads another bench's record.
    """
    folder = Path(folder)
    record = blocks.measure(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), folder)
    (folder / "blocks.json").write_text(json.dumps(record, indent=1))
    return Parameters.from_blocks(record, float(environment("SIGNOFF_TEMP")), label())
