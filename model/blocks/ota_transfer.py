"""OTA transfer run: gain across the swing, clipping, and OTA1's input offset and outside capacitance."""

import re

import numpy as np

from model.blocks.ngspice import BlockError


# The output common mode must sit at vcm where the differential output crosses zero. Centred
# at zero input alone, tt sample 1 of the clean-clone run of 8bd0ac1, whose OTA1 offset is
# 0.8 mV, read a gain of 47 at zero output against 6500 once centred at the offset.
COMMON_V = 0.6
COMMON_TOLERANCE_V = 20e-3


def ota_transfer(table):
    """Gain at output levels across the swing, and the clipping range, from a sweep of (input, output, input,
    output common mode) rows."""
    if table.ndim != 2 or table.shape[1] < 4:
        raise BlockError(f"the OTA transfer table holds {table.shape} values, without the output common mode")
    inputs, outputs, common = table[:, 0], table[:, 1], table[:, 3]
    crossing = int(np.argmin(np.abs(outputs)))
    if not abs(common[crossing] - COMMON_V) <= COMMON_TOLERANCE_V:
        raise BlockError(f"the OTA output common mode is {common[crossing]:.4f} V where the output crosses zero, "
                         f"more than {COMMON_TOLERANCE_V * 1e3:.0f} mV from {COMMON_V} V, so the sweep ran off "
                         f"its operating point")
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
