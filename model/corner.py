"""Sign-off corner of a model bench."""

import os

from model import blocks
from model.modulator import ModelError, Parameters


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise ModelError(f"{name} is not set; run this bench through signoff")
    return value


def parameters():
    """Model parameters from the block runs of this bench's corner and netlist."""
    corner = environment("SIGNOFF_CORNER")
    seed = os.environ.get("SIGNOFF_SEED", "")
    label = corner + (f"-sample{seed}" if seed else "")
    record = blocks.cached(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), label)
    return Parameters.from_blocks(record, float(environment("SIGNOFF_TEMP")), label)
