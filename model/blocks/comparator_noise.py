"""Flash comparator decision noise from the small-signal runs of one comparator held deciding."""

import math
import re

from model.blocks.ngspice import BlockError

BOLTZMANN = 1.380649e-23
FIGURES = ("stage_gain", "latch_gain", "stage_node_f", "latch_node_f", "stage_noise_v2")


def noise_figures(log):
    """The five figures that comparator_noise.sp prints, each once and each a positive number."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
        if len(found) != 1:
            raise BlockError(f"comparator_noise printed {len(found)} values of {name}, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise BlockError(f"comparator_noise printed no number for {name}: {found[0]!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise BlockError(f"comparator_noise gave {name} = {value}")
        figures[name] = value
    if not figures["stage_gain"] < 1:
        raise BlockError(f"comparator_noise gave a gain of {figures['stage_gain']:.3f} from I2 to the stage input, "
                         f"which a capacitive divider cannot reach")
    return figures


def decision_noise(figures, temperature_c):
    """Input-referred rms noise of one decision, in V of I2 differential.

    Three parts add in power. The input clamps leave kT/C on each stage input as they
    open, referred to I2 through the input divider. The gain stages' noise at the latch
    input is stored on the coupling capacitors as the output clamps open and is there
    again, uncorrelated, at the strobe, so it counts twice, referred through both
    stages. The output clamps leave kT/C on each latch input, referred the same way.
    The latch's own noise, divided by the stages' gain, is left out.
    """
    kelvin = temperature_c + 273.15
    stage = 2 * BOLTZMANN * kelvin / figures["stage_node_f"] / figures["stage_gain"] ** 2
    stored = 2 * figures["stage_noise_v2"] / figures["latch_gain"] ** 2
    latch = 2 * BOLTZMANN * kelvin / figures["latch_node_f"] / figures["latch_gain"] ** 2
    return math.sqrt(stage + stored + latch)
