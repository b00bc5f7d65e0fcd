"""DAC2 unit mismatch and bit share errors."""

import math
import re
from pathlib import Path

import numpy as np

from model.modulator import ModelError

BITS = 4
SIDES = ("p", "n")
# The kit's cap_cmim scales by 1 + (agauss(1, 0.01) - 1) / sqrt(area in um2)
KIT_SIGMA = 0.01
# Each bit's measured capacitance a unit must agree with the other bits' to this share,
# as the dac2_weights block run holds each bit to its binary weight, so a unit that the
# netlist reading missed or counted twice stops the model.
UNIT_TOLERANCE = 0.05
SUBCIRCUIT = re.compile(r"^\.subckt\s+dac2\s.*?^\.ends\b", re.I | re.M | re.S)
UNIT = re.compile(r"^xc([pn])(\d)\w*\s+(\S+)\s+(\S+)\s+cap_cmim\b(.*)$", re.I)
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.I)
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ModelError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def unit_areas(netlist):
    """Area in um2 of every cap_cmim unit of .subckt dac2 in a netlist file, by side and bit.

    A unit is an instance xc<side><bit><letter> from top<side> to b<side><bit>, with its
    own w and l. Every bit of both sides must have one unit at least.
    """
    path = Path(netlist)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"no DAC2 units to draw, since {path} cannot be read: {error}") from None
    found = SUBCIRCUIT.search(text)
    if not found:
        raise ModelError(f"{path} holds no .subckt dac2, so DAC2 has no units to draw")

    # join continuation lines and drop comments
    lines = []
    for line in found[0].splitlines():
        line = re.split(r"[$;]", line)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    areas = {side: [[] for _ in range(BITS)] for side in SIDES}
    for line in lines:
        if not re.search(r"\scap_cmim\b", line, re.I):
            continue
        unit = UNIT.match(line)
        if not unit:
            raise ModelError(f"DAC2 unit '{line}' is not named xc<side><bit><letter>")
        side, bit, top, bottom = unit[1].lower(), int(unit[2]), unit[3].lower(), unit[4].lower()
        if bit >= BITS or (top, bottom) != (f"top{side}", f"b{side}{bit}"):
            raise ModelError(f"DAC2 unit '{line}' is not a unit of bit {bit} on side {side}")
        values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", unit[5].lower()))
        if "w" not in values or "l" not in values:
            raise ModelError(f"DAC2 unit '{line}' gives no w and l")
        area_um2 = spice_number(values["w"]) * spice_number(values["l"]) * 1e12
        if not area_um2 > 0:
            raise ModelError(f"DAC2 unit '{line}' has an area of {area_um2} um2")
        areas[side][bit].append(area_um2)
    if empty := [f"{side}{bit}" for side in SIDES for bit in range(BITS) if not areas[side][bit]]:
        raise ModelError(f"{path} gives DAC2 no units for {', '.join(empty)}")
    return areas


def sides(dac2):
    """The p and n capacitances of the four bits from a block record's dac2 group."""
    try:
        values = np.array([dac2["p_f"], dac2["n_f"]], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"no p and n capacitance of each DAC2 bit in {dac2!r}: {error!r}") from None
    if values.shape != (2, BITS) or not np.isfinite(values).all() or not (values > 0).all():
        raise ModelError(f"no p and n capacitance of each of DAC2's {BITS} bits in {dac2!r}")
    return values


def check_units(dac2, areas):
    """Stop where the units read from the netlist do not make up the measured bits."""
    values = sides(dac2)
    counts = np.array([[len(areas[side][bit]) for bit in range(BITS)] for side in SIDES])
    each = values / counts
    spread = np.abs(each / each.mean() - 1).max()
    if spread > UNIT_TOLERANCE:
        raise ModelError(f"DAC2's measured bits {values.tolist()} F do not follow the netlist's unit counts "
                         f"{counts.tolist()}, {spread * 100:.1f} % apart a unit")


def unit_sigma(area_um2):
    """Relative sigma of one unit's capacitance in the kit's mismatch sections."""
    return KIT_SIGMA / math.sqrt(area_um2)


def unit_errors(areas, seed):
    """Relative error of every unit, p side bits 0 to 3 and then n side, from one seed."""
    generator = np.random.default_rng(seed)
    return {side: [generator.standard_normal(len(units)) * KIT_SIGMA / np.sqrt(units) for units in areas[side]]
            for side in SIDES}


def drawn(dac2, areas, seed):
    """The record's DAC2 with every unit drawn: each bit's measured capacitance times its units' mean of 1 + error."""
    values = sides(dac2)
    check_units(dac2, areas)
    errors = unit_errors(areas, seed)
    return {f"{side}_f": [float(values[row, bit] * np.mean(1 + errors[side][bit])) for bit in range(BITS)]
            for row, side in enumerate(SIDES)}


def weights(dac2, scale_v):
    """DAC2 weights in volts of I2 as the model takes them: the fit's scale times each bit's share."""
    bits = sides(dac2).sum(axis=0)
    if not isinstance(scale_v, (int, float)) or not scale_v > 0:
        raise ModelError(f"no DAC2 scale ({scale_v}) to take")
    return [float(weight) for weight in scale_v * bits / bits.sum()]


def mismatch_pct(dac2):
    """Worst over the bits of each bit's p-plus-n capacitance less its binary share, as % of the total."""
    bits = sides(dac2).sum(axis=0)
    binary = 2.0 ** np.arange(BITS) / (2 ** BITS - 1)
    return float(np.abs(bits / bits.sum() - binary).max() * 100)


def planted_shares(bit, share):
    """Binary bit shares with share added to one bit and taken from the others in proportion."""
    binary = 2.0 ** np.arange(BITS) / (2 ** BITS - 1)
    shares = binary - share * binary / (1 - binary[bit])
    shares[bit] = binary[bit] + share
    return shares
