"""DAC2 bit capacitances: bottom to top of every bit's p and n units."""

import re

from model.blocks.ngspice import BlockError

BITS = 4
# Every bit must stand within this share of its binary weight of the array's mean unit. The
# block run read each side's bits at most 0.0009 % off binary at tt, ss_hot, ss_cold and
# ff_cold and 0.53 % off at the four mismatch samples (scratch runs on the headers and
# netlists of the clean-clone run of 8bd0ac1), while a bit read in another bit's place
# stands 50 % off or more.
BINARY_TOLERANCE = 0.05


def bit_capacitances(log):
    """Bottom to top capacitance of every bit's p and n units, and the bits' proportions of their sum."""
    pattern = re.compile(r"^(baseline|bit (\d)) (cp|cn)_f = (\S+)", re.M)
    found = {}
    for match in pattern.finditer(log):
        key = "baseline" if match[1] == "baseline" else int(match[2])
        try:
            found.setdefault(key, {})[match[3]] = float(match[4])
        except ValueError:
            raise BlockError(f"dac2_weights printed no number in '{match[0]}'") from None
    found = {key: (sides["cp"], sides["cn"]) for key, sides in found.items() if len(sides) == 2}
    missing = [key for key in ["baseline", *range(BITS)] if key not in found]
    if missing:
        raise BlockError(f"dac2_weights printed no capacitance for {missing}")
    positive = [found[bit][0] for bit in range(BITS)]
    negative = [found[bit][1] for bit in range(BITS)]
    if not min(positive + negative) > 0:
        raise BlockError(f"dac2_weights gave a bit of no capacitance: {positive} {negative}")

    # check each bit against its binary weight
    unit = sum(positive + negative) / (2 * (2 ** BITS - 1))
    errors = [value / (2 ** (index % BITS) * unit) - 1 for index, value in enumerate(positive + negative)]
    worst = max(errors, key=abs)
    if abs(worst) > BINARY_TOLERANCE:
        raise BlockError(f"a DAC2 bit stands {worst * 100:+.1f} % off its binary weight, more than "
                         f"{BINARY_TOLERANCE * 100:.0f} %, so the bits were not read in their places")
    total = sum(positive) + sum(negative)
    return {"p_f": positive, "n_f": negative, "baseline_p_f": found["baseline"][0],
            "baseline_n_f": found["baseline"][1],
            "proportions": [(p + n) / total for p, n in zip(positive, negative)],
            "binary_error_pct": worst * 100}
