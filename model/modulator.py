"""Behavioural model of the modulator."""

import bisect
import functools
import math
from dataclasses import dataclass, field

import numpy as np

from model.blocks import comparator_noise, loop_filter, say
from model.noise import flicker, white
from model.allocation import ZERO_CODE, element_counts, element_levels, release_sequence, weighted_levels

BOLTZMANN = 1.380649e-23
OVERSAMPLING = 32
CLOCK_HZ = 8e6
PHASE2_S = 60e-9
ELEMENTS = 8
LEVEL_STEP_V = 0.1
VIRTUAL_GROUND_WIRING_F = 20e-15
REQUIRED = {
    "elements": ["p_f", "n_f", "baseline_p_f", "baseline_n_f"],
    "loop": ["input_gain", "offset1_v", "element_level_v", "element_difference_v", "element_difference_uncertainty_v",
             "level_square_v", "level_square_uncertainty_v", "interstage_gain", "offset2_v", "dac2_scale_v", "tau1_s",
             "slew1_v_per_s", "tau2_s", "slew2_v_per_s"],
    "dac2": ["p_f", "n_f"],
    "ota1": ["levels_v", "gains", "clip_v", "offset_v", "loop_offset_v", "outside_f"],
    "ota2": ["levels_v", "gains", "clip_v"],
    "noise": ["ota_white_uv", "ota_flicker_k", "top_wiring_f"],
    "comparator": list(comparator_noise.FIGURES),
}
# Only the loop filter run's element level clocks measure the square part, and a silent set's run
# leaves them out (model/blocks/loop_filter.py), so a silent model may lack it.
SQUARE_PART = ("level_square_v", "level_square_uncertainty_v")
# The model takes the +1 and -1 element levels' measured difference and the level clocks'
# square part each only where it exceeds three times its uncertainty, which holds the
# numerical part of the loop filter run's level clocks, the scatter of its groups and the
# spread between its two orders.
DIFFERENCE_SIGMAS = 3
# A record's decision noise is drawn from its seed on a stream of its own, so that the white and
# 1/f draws of the same seed stay as they were.
DECISION_STREAM = 2
DECISION_SEED = 1


class ModelError(Exception):
    pass


@dataclass
class Integrator:
    """One switched-capacitor integrator: finite gain across the swing, slewing, settling and clipping, and a
    cubic term of the input that it samples (u + c3 u^3)."""
    feedback_ratio: float
    levels_v: list
    gains: list
    clip_v: tuple
    tau_s: float
    slew_v_per_s: float
    input_cubic_per_v2: float = 0.0

    def __post_init__(self):
        # the linear range and the linear settling of a phase 2, used by every clock
        self.linear_v = self.slew_v_per_s * self.tau_s
        self.decay = math.exp(-PHASE2_S / self.tau_s) if self.tau_s > 0 else 0.0

    def gain(self, output):
        """Gain at an output level, linear between the measured levels and held beyond them."""
        levels, gains = self.levels_v, self.gains
        if output <= levels[0]:
            return gains[0]
        if output >= levels[-1]:
            return gains[-1]
        index = bisect.bisect_right(levels, output)
        share = (output - levels[index - 1]) / (levels[index] - levels[index - 1])
        return gains[index - 1] + share * (gains[index] - gains[index - 1])

    def settle(self, start, target):
        """Output at the end of phase 2 for a step from start towards target."""
        step = target - start
        linear = self.linear_v
        if abs(step) <= linear:
            residual = step * self.decay
        else:
            slewing = abs(step) / self.slew_v_per_s - self.tau_s
            remaining = max(PHASE2_S - slewing, 0.0)
            residual = math.copysign(linear, step) * math.exp(-remaining / self.tau_s)
        output = target - residual
        output -= self.feedback_ratio / self.gain(output) * output
        return min(max(output, self.clip_v[0]), self.clip_v[1])


@dataclass
class Parameters:
    """Block figures of one corner, in differential volts at the integrator outputs."""
    input_gain: float
    offset1_v: float
    element_plus_v: list
    element_minus_v: list
    interstage_gain: float
    offset2_v: float
    dac2_weights_v: list
    trips_v: list
    first: Integrator
    second: Integrator
    ktc_noise_v: float | None
    ota_white_v: float | None
    ota_flicker_k: float | None
    ota_offset_v: float
    chop_step_gain: float
    decision_noise_v: float = 0.0
    chop: bool = True
    label: str = ""
    notes: list = field(default_factory=list)

    @classmethod
    def from_blocks(cls, blocks, temperature_c, label="", noise=True):
        """Parameters from a block-run record. Every figure must be there: none falls back to an ideal value.

        With noise False the record holds no int1_noise figures, and the parameters serve
        only a silent model.
        """
        required = {group: [name for name in names if noise or name not in SQUARE_PART]
                    for group, names in REQUIRED.items() if noise or group not in ("noise", "comparator")}
        missing = [f"{group}.{name}" for group, names in required.items() for name in names
                   if name not in blocks.get(group, {})]
        if "trips_v" not in blocks or len(blocks["trips_v"]) != 15:
            missing.append("trips_v")
        if missing:
            raise ModelError(f"block figures missing: {', '.join(missing)}")
        elements, loop = blocks["elements"], blocks["loop"]
        if len(elements["p_f"]) != ELEMENTS or len(elements["n_f"]) != ELEMENTS:
            raise ModelError("block figures missing: a capacitance of each of the eight elements")
        weights = np.add(elements["p_f"], elements["n_f"])
        weights = weights / weights.mean()

        input_f = (sum(elements["p_f"]) + sum(elements["n_f"])) / 2
        sampling_f = input_f + (elements["baseline_p_f"] + elements["baseline_n_f"]) / 2

        # kT/C of both phases and both sides, input-referred: 4kT (C + Ctw)/Cs^2 a clock
        # C is the DAC1 units with the half element and Cs the part that samples the input, both
        # from the dac1_elements run, which holds the top plates on sources and so does not see
        # their wiring. Ctw is the top-plate wiring that the int1_noise run refers its noise
        # through (30 fF a side in its deck, against about 23.5 fF in the extracted DAC1).
        ktc_noise_v = ota_white_v = flicker_k = None
        decision_noise_v = 0.0
        if noise:
            wiring_f = blocks["noise"]["top_wiring_f"]
            if not 0 <= wiring_f < sampling_f:
                raise ModelError(f"the int1_noise run gives a top-plate wiring of {wiring_f:.4g} F, "
                                 f"not a capacitance beside the {sampling_f:.4g} F of DAC1")
            kelvin = temperature_c + 273.15
            ktc_noise_v = math.sqrt(4 * BOLTZMANN * kelvin * (sampling_f + wiring_f) / input_f ** 2)

            # OTA white part folded into the band, spread over every clock; its flicker part as K/f
            ota_white_v = math.sqrt((blocks["noise"]["ota_white_uv"] * 1e-6) ** 2 * OVERSAMPLING)
            flicker_k = float(blocks["noise"]["ota_flicker_k"])
            if not math.isfinite(flicker_k) or flicker_k < 0:
                raise ModelError(f"the OTA flicker coefficient {flicker_k} is not a noise density")
            decision_noise_v = comparator_noise.decision_noise(blocks["comparator"], temperature_c)

        # scale DAC2's measured bit proportions by the loop filter fit
        sides = [blocks["dac2"]["p_f"], blocks["dac2"]["n_f"]]
        scale = loop["dac2_scale_v"]
        if [len(side) for side in sides] != [4, 4] or not (np.array(sides) > 0).all() or not scale > 0:
            raise ModelError(f"no DAC2 bit capacitances ({sides}) or scale ({scale}) to take")
        bits = np.add(*sides)
        dac2_weights_v = [float(weight) for weight in scale * bits / bits.sum()]
        dac2_ratio = scale / 0.8

        # I1 steps by (1 + Cp/CI1) times a change of the OTA's offset while CI1 keeps its charge,
        # Cp being what stays on a virtual ground outside the input quad (the quad's outer junctions
        # and the route), and CI1 the input capacitance over the fitted input gain. The OTA's gates
        # inside the quad keep their charge across a toggle.
        integrating_f = input_f / loop["input_gain"]
        parasitic_f = blocks["ota1"]["outside_f"] + VIRTUAL_GROUND_WIRING_F
        if not integrating_f > 0 or not parasitic_f > 0:
            raise ModelError(f"no integrating capacitance ({integrating_f:.3g} F) or virtual-ground "
                             f"parasitic ({parasitic_f:.3g} F) to scale the chopper step")

        # element levels, their difference and the square part as a cubic input term, each where it stands out
        # The solve reads a square part as a pure cubic. A fifth-order input term alone leaves
        # fifth_order_leak() times its square part in the difference, -5.12 for the level groups
        # (tests/test_element_levels.py), so where the square part stands out the difference lies
        # between its cubic reading and that fifth-order one. The model takes the larger of the
        # readings that stand out, so that neither an unknown fifth-order share nor the cubic drawn
        # beside it makes the model optimistic.
        level, difference = loop["element_level_v"], loop["element_difference_v"]
        uncertainty = loop["element_difference_uncertainty_v"]
        measured_square = all(name in loop for name in SQUARE_PART)
        square, square_uncertainty = (loop[name] for name in SQUARE_PART) if measured_square else (0.0, 0.0)
        if not all(isinstance(value, (int, float)) and math.isfinite(value)
                   for value in (level, difference, uncertainty, square, square_uncertainty)) \
                or level <= 0 or uncertainty < 0 or square_uncertainty < 0:
            raise ModelError(f"no element level ({level!r} V), difference ({difference!r} V), "
                             f"uncertainty ({uncertainty!r} V) or square part ({square!r} V, uncertainty "
                             f"{square_uncertainty!r} V) to take")
        cubic = 0.0
        readings = [("cubic", difference, uncertainty)]
        if measured_square and abs(square) > DIFFERENCE_SIGMAS * square_uncertainty:
            cubic = loop_filter.input_cubic(square, loop["input_gain"])
            leak = loop_filter.fifth_order_leak()
            readings.append(("fifth-order", difference - leak * square,
                             math.hypot(uncertainty, leak * square_uncertainty)))
        standing = [item for item in readings if abs(item[1]) > DIFFERENCE_SIGMAS * item[2]]
        reading, taken, _ = max(standing, key=lambda item: abs(item[1])) if standing else (None, 0.0, None)
        say(f"element levels{' at ' + label if label else ''}: +1 less -1 {difference * 1e6:+.3f} uV "
            f"({difference / level * 100:+.4f} %), uncertainty {uncertainty * 1e6:.3f} uV, "
            + (f"square part {square * 1e6:+.4f} uV, uncertainty {square_uncertainty * 1e6:.4f} uV; "
               if measured_square else "from the fitted clocks, since this silent set ran no level clocks, and "
               "no square part is measured or drawn; ")
            + (f"the square part taken as a cubic input term of {cubic:+.4g} / V^2, the difference's fifth-order "
               f"reading {readings[1][1] * 1e6:+.3f} uV (uncertainty {readings[1][2] * 1e6:.3f} uV); " if cubic else
               f"the square part is within {DIFFERENCE_SIGMAS} uncertainties and left out; " if measured_square else
               "")
            + (f"the difference taken at its {reading} reading, {taken * 1e6:+.3f} uV" if standing else
               f"the difference is within {DIFFERENCE_SIGMAS} uncertainties and left out"))
        difference = taken

        def integrator(ota, ratio, tau, slew, cubic=0.0):
            return Integrator(ratio, ota["levels_v"], ota["gains"], tuple(ota["clip_v"]), tau, slew, cubic)

        return cls(
            input_gain=loop["input_gain"], offset1_v=loop["offset1_v"],
            element_plus_v=list((level + difference / 2) * weights),
            element_minus_v=list((level - difference / 2) * weights),
            interstage_gain=loop["interstage_gain"], offset2_v=loop["offset2_v"],
            dac2_weights_v=dac2_weights_v, trips_v=list(blocks["trips_v"]),
            first=integrator(blocks["ota1"], loop["input_gain"], loop["tau1_s"], loop["slew1_v_per_s"], cubic),
            second=integrator(blocks["ota2"], loop["interstage_gain"] + dac2_ratio, loop["tau2_s"], loop["slew2_v_per_s"]),
            ktc_noise_v=ktc_noise_v, ota_white_v=ota_white_v,
            ota_flicker_k=flicker_k, ota_offset_v=float(blocks["ota1"]["loop_offset_v"]),
            chop_step_gain=1 + parasitic_f / integrating_f, decision_noise_v=decision_noise_v, label=label)

    @property
    def white_noise_v(self):
        """Input-referred white noise a clock: kT/C and the OTA's white part."""
        if self.ota_white_v is None or self.ota_flicker_k is None:
            raise ModelError(f"the {self.label or 'model'} parameters hold no OTA noise figures, "
                             f"so they serve a silent model only")
        return math.hypot(self.ktc_noise_v, self.ota_white_v)

    def input_noise(self, clocks, seed):
        """Input-referred white noise of one record from one seed, and the OTA's 1/f noise from the next."""
        return white(self.white_noise_v, clocks, seed), flicker(self.ota_flicker_k, clocks, seed + 1, CLOCK_HZ)

    def decisions(self, clocks, seed):
        """Decision noise of every comparator in every clock, drawn from the record's seed on the stream
        DECISION_STREAM, one row a clock in the order of the sorted trip points, or None without it."""
        if not self.decision_noise_v:
            return None
        return np.random.default_rng([seed, DECISION_STREAM]).normal(0.0, self.decision_noise_v, (clocks, 15))


@dataclass
class Record:
    """One record, clock by clock. pointers holds the pointer as ptr shows it, the plus pointer in data-weighted
    rotation, and minus the minus pointer, which equals it in barrel shifting."""
    codes: np.ndarray
    pointers: np.ndarray
    first: np.ndarray
    second: np.ndarray
    element_error_v: np.ndarray
    sampled: np.ndarray
    minus: np.ndarray

    @property
    def levels_v(self):
        return LEVEL_STEP_V * (self.codes - 7.5)


@functools.lru_cache(maxsize=16)
def pointer_sequence(clocks, freeze, ptr_set):
    """Pointer of clocks 1 to clocks after a release, kept for the next record of the same length."""
    return tuple(release_sequence(clocks, freeze, ptr_set))


def chop_states(first_clock, clocks, enabled=True):
    """Chopper sign of each clock: +1 with the quads straight, as the block runs hold them, -1 crossed.

    chop is cleared through reset and follows the pointer's release, low in clocks 1 and 2
    and (n - 2) mod 2 from clock 3 on, while enabled. The chopper takes it in the gap
    after phase 2, so clock n runs in the state of chop of clock n - 1.
    """
    if not enabled:
        return np.ones(clocks)
    numbers = np.arange(first_clock, first_clock + clocks)
    return np.where((numbers <= 3) | (numbers % 2 == 1), 1.0, -1.0)


def virtual_ground(parameters, first_clock, ota_v, chop=None):
    """Differential virtual-ground offset of every clock and of the clock before the first, and the I1 step
    at the toggle before each clock, chop_step_gain times the offset's change there.

    ota_v holds the OTA's 1/f noise of every clock, zero for a silent run.
    """
    signs = chop_states(first_clock - 1, len(ota_v) + 1, parameters.chop if chop is None else chop)
    ota = parameters.ota_offset_v + np.asarray(ota_v, dtype=float)
    ground = -signs * np.concatenate([ota[:1], ota])
    return ground, parameters.chop_step_gain * np.diff(ground)


def weighted_mode(weighted, frozen):
    """Whether a record maps its codes by data-weighted rotation: freeze overrides the mode, as in the logic."""
    if weighted not in (False, True):
        raise ModelError(f"weighted must be True or False, not {weighted!r}")
    return bool(weighted) and frozen is None


def starting_pointers(weighted, first_clock, start_pointers):
    """The plus and minus pointers of a record's first clock in data-weighted rotation.

    The release clears both pointers, so a record from clock 1 starts at 0. A later
    record needs the pointers of its first clock, which follow from every code before it.
    """
    if not weighted:
        if start_pointers is not None:
            raise ModelError("start_pointers belong to a record in data-weighted rotation")
        return None
    if first_clock == 1:
        if start_pointers is not None:
            raise ModelError("a record from clock 1 starts with both pointers cleared by the release")
        return 0, 0
    if start_pointers is None:
        raise ModelError(f"a record from clock {first_clock} in data-weighted rotation needs the plus and minus "
                         f"pointers of that clock (start_pointers)")
    pointers = tuple(start_pointers)
    if len(pointers) != 2 or not all(isinstance(value, (int, np.integer)) and not isinstance(value, bool)
                                     and 0 <= value < ELEMENTS for value in pointers):
        raise ModelError(f"start_pointers must be two pointers from 0 to {ELEMENTS - 1}, not {start_pointers!r}")
    return int(pointers[0]), int(pointers[1])


def prepared(parameters, inputs_v, trip_errors_v, frozen, noise, seed, first_clock, noise_v, ota_v, chop,
             weighted=False):
    """What the clock loop of one record takes: its sorted trip points, its pointers (None in data-weighted
    rotation, where the codes move them), its input with the noise and the virtual-ground offset of every clock,
    the I1 step at each toggle, the DAC1 level and element error of every code at every pointer, and the DAC2
    level of every code.

    In data-weighted rotation the pointer of a code is that of its sign, the plus
    pointer for codes above 8 and the minus pointer below."""
    clocks = len(inputs_v)
    trips = sorted(np.add(parameters.trips_v, trip_errors_v if trip_errors_v is not None else 0.0))
    held = frozen is not None
    if weighted:
        pointers = None
    else:
        pointers = pointer_sequence(first_clock + clocks - 1, int(held), frozen if held else 0)[first_clock - 1:]
    given = [values is not None for values in (noise_v, ota_v)]
    if any(given) and not all(given):
        raise ModelError("noise_v and ota_v must be given together")
    if all(given):
        if len(noise_v) != clocks or len(ota_v) != clocks:
            raise ModelError(f"{len(noise_v)} white and {len(ota_v)} OTA noise values for {clocks} clocks")
    elif noise:
        noise_v, ota_v = parameters.input_noise(clocks, seed)
    else:
        noise_v, ota_v = np.zeros(clocks), np.zeros(clocks)

    # differential virtual-ground offset of every clock and of the clock before the first
    ground, toggles = virtual_ground(parameters, first_clock, ota_v, chop)
    straight = -parameters.ota_offset_v

    # DAC1 level and element error of every code at every pointer, DAC2 level of every code
    plus, minus = parameters.element_plus_v, parameters.element_minus_v
    mean_plus, mean_minus = float(np.mean(plus)), float(np.mean(minus))
    dac1 = [[0.0] * ELEMENTS for _ in range(16)]
    error = [[0.0] * ELEMENTS for _ in range(16)]
    for code in range(16):
        for pointer in range(ELEMENTS):
            levels = weighted_levels(code, pointer, pointer) if weighted else element_levels(code, pointer)
            for element, level in enumerate(levels):
                if level == 1:
                    dac1[code][pointer] += plus[element]
                    error[code][pointer] += plus[element] - mean_plus
                elif level == -1:
                    dac1[code][pointer] -= minus[element]
                    error[code][pointer] -= minus[element] - mean_minus
    dac2 = [sum(weight for bit, weight in enumerate(parameters.dac2_weights_v) if code >> bit & 1)
            for code in range(16)]

    # bend the input as the first integrator samples it, ahead of the noise and the virtual ground
    inputs = np.asarray(inputs_v, dtype=float)
    if parameters.first.input_cubic_per_v2:
        inputs = inputs + parameters.first.input_cubic_per_v2 * inputs ** 3
    inputs = inputs + noise_v + ground[1:] - straight
    return trips, pointers, inputs, toggles, dac1, error, dac2


def simulate(parameters, inputs_v, trip_errors_v=None, frozen=None, noise=True, seed=1,
             start=(0.0, 0.0), first_clock=1, noise_v=None, ota_v=None, chop=None, weighted=False,
             start_pointers=None):
    """Run the difference equations for one input sample a clock.

    Clock n decides its code on I2 of the end of clock n - 1, applies it to DAC1
    through the pointer of clock n and to DAC2, and integrates the input that
    DAC1 sampled in its phase 1. With weighted the allocation runs in
    data-weighted rotation, dwa_en held high through reset: both pointers read 0
    in clocks 1 and 2, and from clock 2 on the code of clock n moves each pointer
    of clock n + 1 by the elements of its sign. A record from a later clock takes
    the pointers of its first clock as start_pointers (plus, minus). A frozen
    record maps as barrel shifting in either mode. The record holds I1 at the end of each
    phase 2 (first) and at the end of the phase 1 before it (sampled, as Ca2
    takes it, after the chopper toggle). The first integrator's cubic input term bends
    the input as DAC1 samples it, ahead of the noise. The white input noise and the OTA's 1/f noise
    are drawn from seed, or taken from noise_v and ota_v (one value a clock)
    where the caller draws them over a longer span.

    The OTA's offset and 1/f noise reach the differential virtual ground with
    the chopper's sign. They enter the integration as an input would, and
    every change of them steps I1 by chop_step_gain times the change at the
    toggle, in the gap before phase 1, so before Ca2 samples I1. The block runs
    hold the chopper straight, so their fitted offsets already hold the
    straight state.
    """
    clocks = len(inputs_v)
    weighted = weighted_mode(weighted, frozen)
    plus, minus = starting_pointers(weighted, first_clock, start_pointers) or (0, 0)
    trips, pointers, inputs, toggles, dac1, error, dac2 = prepared(parameters, inputs_v, trip_errors_v, frozen, noise,
                                                                   seed, first_clock, noise_v, ota_v, chop, weighted)
    decisions = parameters.decisions(clocks, seed) if noise else None
    decisions = decisions.tolist() if decisions is not None else None

    # clock by clock
    inputs, toggles = inputs.tolist(), toggles.tolist()
    gain1, gain2 = parameters.input_gain, parameters.interstage_gain
    offset1, offset2 = parameters.offset1_v, parameters.offset2_v
    first, second = start
    codes = [0] * clocks
    sampled_states = [0.0] * clocks
    first_states = [0.0] * clocks
    second_states = [0.0] * clocks
    element_error = [0.0] * clocks
    settle1, settle2, find = parameters.first.settle, parameters.second.settle, bisect.bisect_left

    # each code's elements of either sign, and the first clock whose code moves the pointers
    if weighted:
        ups, downs = zip(*(element_counts(code) for code in range(16)))
        pluses, minuses = [0] * clocks, [0] * clocks
        moving = 1 if first_clock == 1 else 0
    for clock in range(clocks):
        code = find(trips, second)

        # Decision noise can turn only the two comparators whose trip points lie either side of I2,
        # since the next ones lie a flash step further off.
        if decisions is not None:
            row = decisions[clock]
            code += int(code < 15 and second > trips[code] + row[code]) \
                - int(code > 0 and second <= trips[code - 1] + row[code - 1])
        if weighted:
            pointer = plus if code >= ZERO_CODE else minus
            pluses[clock], minuses[clock] = plus, minus
            if clock >= moving:
                plus, minus = (plus + ups[code]) % ELEMENTS, (minus + downs[code]) % ELEMENTS
        else:
            pointer = pointers[clock]
        first += toggles[clock]
        sampled_states[clock] = first
        target1 = first + gain1 * inputs[clock] + offset1 - dac1[code][pointer]
        target2 = second + gain2 * first + offset2 - dac2[code]
        first = settle1(first, target1)
        second = settle2(second, target2)
        codes[clock] = code
        first_states[clock] = first
        second_states[clock] = second
        element_error[clock] = error[code][pointer] / gain1
    if weighted:
        pointers = pluses
    else:
        minuses = pointers
    return Record(np.array(codes), np.array(pointers), np.array(first_states), np.array(second_states),
                  np.array(element_error), np.array(sampled_states), np.array(minuses))


class ArraySettling:
    """Integrator.settle and Integrator.gain over an array of records: the same operations in the same order, with
    numpy's exp in place of math.exp."""

    def __init__(self, integrator):
        self.linear, self.decay = integrator.linear_v, integrator.decay
        self.slew, self.tau, self.ratio = integrator.slew_v_per_s, integrator.tau_s, integrator.feedback_ratio
        self.levels = np.asarray(integrator.levels_v, dtype=float)
        self.gains = np.asarray(integrator.gains, dtype=float)
        self.widths = np.diff(self.levels)
        self.rises = np.diff(self.gains)
        self.low, self.high = integrator.clip_v

    def __call__(self, starts, targets):
        steps = targets - starts
        sizes = np.abs(steps)
        slewed = np.copysign(self.linear, steps) * np.exp(-np.maximum(PHASE2_S - (sizes / self.slew - self.tau), 0.0)
                                                          / self.tau)
        outputs = targets - np.where(sizes <= self.linear, steps * self.decay, slewed)

        # gain at each output, linear between the measured levels and held beyond them
        index = np.searchsorted(self.levels, outputs, side="right")
        inner = np.clip(index, 1, len(self.levels) - 1) - 1
        gains = self.gains[inner] + (outputs - self.levels[inner]) / self.widths[inner] * self.rises[inner]
        gains = np.where(index == 0, self.gains[0], np.where(index == len(self.levels), self.gains[-1], gains))
        outputs -= self.ratio / gains * outputs
        return np.minimum(np.maximum(outputs, self.low), self.high)


def same(one, other):
    """Whether two parameter values are equal, field by field for an integrator and value by value for a list."""
    if isinstance(one, Integrator) and isinstance(other, Integrator):
        return type(one) is type(other) and all(same(getattr(one, name), getattr(other, name))
                                                for name in ("feedback_ratio", "levels_v", "gains", "clip_v",
                                                             "tau_s", "slew_v_per_s"))
    if isinstance(one, (list, tuple, np.ndarray)) or isinstance(other, (list, tuple, np.ndarray)):
        return np.array_equal(np.asarray(one, dtype=float), np.asarray(other, dtype=float))
    return one == other


SHARED = ("decision_noise_v", "input_gain", "offset1_v", "interstage_gain", "offset2_v", "dac2_weights_v", "trips_v", "first", "second",
          "ota_offset_v", "chop_step_gain", "chop")


def simulate_many(models, inputs_v, trip_errors_v=None, frozen=None, noise_v=None, ota_v=None, chop=None,
                  weighted=False):
    """simulate for several records of one length at once, the clock loop running over all of them together.

    models holds each record's parameters, and trip_errors_v, frozen, noise_v and ota_v
    each record's trip-point errors, frozen pointer and noise (lists of one entry a
    record). inputs_v is one input that every record takes, or a list of one input a
    record, and weighted one mode for every record or a list of one a record. The
    records may differ only in their element levels, trip errors, inputs and modes. Any
    other difference, or integrators of their own kind, runs simulate on each record.
    Returns the records in their order.
    """
    count = len(models)
    if not count:
        return []
    trip_errors_v = [None] * count if trip_errors_v is None else list(trip_errors_v)
    frozen = [None] * count if frozen is None else list(frozen)
    noise_v = [None] * count if noise_v is None else list(noise_v)
    ota_v = [None] * count if ota_v is None else list(ota_v)
    modes = list(weighted) if np.ndim(weighted) == 1 else [weighted] * count
    if len(inputs_v) and np.ndim(inputs_v[0]) == 1:
        inputs_v = [np.asarray(values, dtype=float) for values in inputs_v]
        if len({len(values) for values in inputs_v}) != 1:
            raise ModelError(f"the records' inputs are of {sorted({len(values) for values in inputs_v})} clocks, "
                             f"not of one length")
    else:
        inputs_v = [inputs_v] * count
    if not len(trip_errors_v) == len(frozen) == len(noise_v) == len(ota_v) == len(inputs_v) == len(modes) == count:
        raise ModelError(f"{count} records with {len(trip_errors_v)} trip errors, {len(frozen)} pointers, "
                         f"{len(noise_v)} and {len(ota_v)} noises, {len(inputs_v)} inputs and {len(modes)} modes")
    modes = [weighted_mode(mode, held) for mode, held in zip(modes, frozen)]
    first_model = models[0]
    alike = all(type(model.first).settle is Integrator.settle and type(model.second).settle is Integrator.settle
                and model.first.tau_s > 0 and model.second.tau_s > 0 for model in models) and all(
        same(getattr(model, name), getattr(first_model, name)) for model in models[1:] for name in SHARED)
    if not alike:
        return [simulate(model, values, errors, frozen=held, noise_v=white_v, ota_v=drift, chop=chop, weighted=mode)
                for model, values, errors, held, white_v, drift, mode
                in zip(models, inputs_v, trip_errors_v, frozen, noise_v, ota_v, modes)]

    clocks = len(inputs_v[0])
    runs = [prepared(model, values, errors, held, True, 1, 1, white_v, drift, chop, mode)
            for model, values, errors, held, white_v, drift, mode
            in zip(models, inputs_v, trip_errors_v, frozen, noise_v, ota_v, modes)]
    trips = np.array([run[0] for run in runs])
    pointers = np.array([run[1] if run[1] is not None else (0,) * clocks for run in runs])
    inputs = np.array([run[2] for run in runs])
    toggles = np.array([run[3] for run in runs])
    dac1 = np.array([run[4] for run in runs])
    error = np.array([run[5] for run in runs])
    dac2 = np.array(runs[0][6])
    gain1, gain2 = first_model.input_gain, first_model.interstage_gain
    offset1, offset2 = first_model.offset1_v, first_model.offset2_v
    one, two = first_model.first, first_model.second
    settle1, settle2 = ArraySettling(one), ArraySettling(two)

    # each code's elements of either sign, for the records in data-weighted rotation
    rotating = np.array(modes)
    any_rotating = bool(rotating.any())
    counts = np.array([element_counts(code) for code in range(16)])
    ups, downs = counts[:, 0], counts[:, 1]
    plus, minus = np.zeros(count, dtype=int), np.zeros(count, dtype=int)
    pluses = np.zeros((count, clocks), dtype=int)
    minuses = np.zeros((count, clocks), dtype=int)

    # clock by clock, every record at once
    each = np.arange(count)
    first, second = np.zeros(count), np.zeros(count)
    codes = np.zeros((count, clocks), dtype=int)
    sampled_states = np.zeros((count, clocks))
    first_states = np.zeros((count, clocks))
    second_states = np.zeros((count, clocks))
    element_error = np.zeros((count, clocks))
    deciding = np.random.default_rng([DECISION_SEED, DECISION_STREAM]) if first_model.decision_noise_v else None
    for clock in range(clocks):
        # the count of a record's sorted trip points below I2, as bisect_left gives it, each with its decision noise
        noisy = trips if deciding is None else trips + deciding.normal(0.0, first_model.decision_noise_v, trips.shape)
        code = np.count_nonzero(noisy < second[:, None], axis=1)
        if any_rotating:
            pointer = np.where(rotating, np.where(code >= ZERO_CODE, plus, minus), pointers[:, clock])
            pluses[:, clock], minuses[:, clock] = plus, minus

            # The release holds both pointers at 0 into clock 2, so the code of clock 1 moves neither.
            if clock:
                plus, minus = (plus + ups[code]) % ELEMENTS, (minus + downs[code]) % ELEMENTS
        else:
            pointer = pointers[:, clock]
        first = first + toggles[:, clock]
        sampled_states[:, clock] = first
        target1 = first + gain1 * inputs[:, clock] + offset1 - dac1[each, code, pointer]
        target2 = second + gain2 * first + offset2 - dac2[code]
        first = settle1(first, target1)
        second = settle2(second, target2)
        codes[:, clock] = code
        first_states[:, clock] = first
        second_states[:, clock] = second
        element_error[:, clock] = error[each, code, pointer] / gain1
    pointers = np.where(rotating[:, None], pluses, pointers)
    minuses = np.where(rotating[:, None], minuses, pointers)
    return [Record(codes[record], pointers[record], first_states[record], second_states[record],
                   element_error[record], sampled_states[record], minuses[record]) for record in range(count)]
