"""DAC1 element capacitances: bottom to top of every element's p and n unit."""

import re

from model.blocks.ngspice import ELEMENTS, BlockError


def element_capacitances(log):
    """Bottom to top capacitance of every element's p and n unit, baseline removed."""
    pattern = re.compile(r"^(baseline|element (\d)) (cp|cn)_f = (\S+)", re.M)
    found = {}
    for match in pattern.finditer(log):
        key = "baseline" if match[1] == "baseline" else int(match[2])
        found.setdefault(key, {})[match[3]] = float(match[4])
    found = {key: (sides["cp"], sides["cn"]) for key, sides in found.items() if len(sides) == 2}
    missing = [key for key in ["baseline", *range(ELEMENTS)] if key not in found]
    if missing:
        raise BlockError(f"dac1_elements printed no capacitance for {missing}")
    base_p, base_n = found["baseline"]
    positive = [found[element][0] - base_p for element in range(ELEMENTS)]
    negative = [found[element][1] - base_n for element in range(ELEMENTS)]
    if min(positive + negative) <= 0:
        raise BlockError(f"dac1_elements gave a unit of no capacitance: {positive} {negative}")
    return {"p_f": positive, "n_f": negative, "baseline_p_f": base_p, "baseline_n_f": base_n}
