"""OTA transfer run: gain across the swing, clipping, and OTA1's input offset and outside capacitance."""

import re

import numpy as np

from model.blocks.ngspice import BlockError


def ota_transfer(table):
    """Gain at output levels across the swing, and the clipping range."""
    inputs, outputs = table[:, 0], table[:, 1]
    gain = np.gradient(outputs, inputs)
    low, high = float(outputs.min()), float(outputs.max())
    levels = np.linspace(0.9 * low, 0.9 * high, 19)
    order = np.argsort(outputs)
    gains = np.interp(levels, outputs[order], gain[order])
    if np.min(gains) <= 1:
        raise BlockError(f"the OTA transfer shows no gain across its swing ({np.min(gains):.3g})")
    return {"levels_v": list(levels), "gains": list(gains), "clip_v": [low, high]}


def ota1_input(log):
    """OTA1's input offset at its zero crossing and the capacitance outside its input quad on one virtual ground.

    The OTA's gates inside the quad keep their charge across a toggle and must not be in the figure, so one
    above 100 fF is refused.
    """
    values = {}
    for name in ("offset1_v", "ota1_outside_f"):
        found = re.findall(rf"(?m)^{name} = (\S+)", log)
        if len(found) != 1:
            raise BlockError(f"ota_transfer printed {len(found)} values of {name}, expected one")
        values[name] = float(found[0])
    if not 0 < values["ota1_outside_f"] < 100e-15 or not abs(values["offset1_v"]) < 9.9e-3:
        raise BlockError(f"ota_transfer gave a capacitance outside the input quad of {values['ota1_outside_f']:.3g} F "
                         f"and an offset of {values['offset1_v']:.3g} V, outside the bisection and a switch "
                         f"junction's range")
    return {"offset_v": values["offset1_v"], "outside_f": values["ota1_outside_f"]}
