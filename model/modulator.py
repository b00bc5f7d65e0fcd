"""Behavioural model of the modulator."""

import math
from dataclasses import dataclass, field

import numpy as np

from model.allocation import element_levels, release_sequence

BOLTZMANN = 1.380649e-23
OVERSAMPLING = 32
PHASE2_S = 60e-9
ELEMENTS = 8
LEVEL_STEP_V = 0.1
REQUIRED = {
    "elements": ["p_f", "n_f", "baseline_p_f", "baseline_n_f"],
    "loop": ["input_gain", "offset1_v", "element_plus_v", "element_minus_v", "interstage_gain", "offset2_v",
             "dac2_weights_v", "tau1_s", "slew1_v_per_s", "tau2_s", "slew2_v_per_s"],
    "ota1": ["levels_v", "gains", "clip_v"],
    "ota2": ["levels_v", "gains", "clip_v"],
    "noise": ["ota_noise_uv"],
}


class ModelError(Exception):
    pass


@dataclass
class Integrator:
    """One switched-capacitor integrator: finite gain across the swing, slewing, settling and clipping."""
    feedback_ratio: float
    levels_v: list
    gains: list
    clip_v: tuple
    tau_s: float
    slew_v_per_s: float

    def gain(self, output):
        return float(np.interp(output, self.levels_v, self.gains))

    def settle(self, start, target):
        """Output at the end of phase 2 for a step from start towards target."""
        step = target - start
        linear = self.slew_v_per_s * self.tau_s
        if abs(step) <= linear:
            residual = step * math.exp(-PHASE2_S / self.tau_s)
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
    input_noise_v: float
    label: str = ""
    notes: list = field(default_factory=list)

    @classmethod
    def from_blocks(cls, blocks, temperature_c, label=""):
        """Parameters from a block-run record. Every figure must be there: none falls back to an ideal value."""
        missing = [f"{group}.{name}" for group, names in REQUIRED.items() for name in names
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

        # kT/C of the sampling capacitor with the half element, and the OTA's share of the .noise estimate
        sampling_f = (sum(elements["p_f"]) + sum(elements["n_f"]) + elements["baseline_p_f"] + elements["baseline_n_f"]) / 2
        kelvin = temperature_c + 273.15
        ktc_variance = 4 * BOLTZMANN * kelvin / sampling_f
        ota_variance = (blocks["noise"]["ota_noise_uv"] * 1e-6) ** 2 * OVERSAMPLING
        dac2_ratio = sum(loop["dac2_weights_v"]) / 0.8

        def integrator(ota, ratio, tau, slew):
            return Integrator(ratio, ota["levels_v"], ota["gains"], tuple(ota["clip_v"]), tau, slew)

        return cls(
            input_gain=loop["input_gain"], offset1_v=loop["offset1_v"],
            element_plus_v=list(loop["element_plus_v"] * weights),
            element_minus_v=list(loop["element_minus_v"] * weights),
            interstage_gain=loop["interstage_gain"], offset2_v=loop["offset2_v"],
            dac2_weights_v=list(loop["dac2_weights_v"]), trips_v=list(blocks["trips_v"]),
            first=integrator(blocks["ota1"], loop["input_gain"], loop["tau1_s"], loop["slew1_v_per_s"]),
            second=integrator(blocks["ota2"], loop["interstage_gain"] + dac2_ratio, loop["tau2_s"], loop["slew2_v_per_s"]),
            input_noise_v=math.sqrt(ktc_variance + ota_variance), label=label)


@dataclass
class Record:
    codes: np.ndarray
    pointers: np.ndarray
    first: np.ndarray
    second: np.ndarray
    element_error_v: np.ndarray

    @property
    def levels_v(self):
        return LEVEL_STEP_V * (self.codes - 7.5)


def simulate(parameters, inputs_v, trip_errors_v=None, frozen=None, noise=True, seed=1,
             start=(0.0, 0.0), first_clock=1):
    """Run the difference equations for one input sample a clock.

    Clock n decides its code on I2 of the end of clock n - 1, applies it to DAC1
    through the pointer of clock n and to DAC2, and integrates the input that
    DAC1 sampled in its phase 1.
    """
    clocks = len(inputs_v)
    trips = np.sort(np.add(parameters.trips_v, trip_errors_v if trip_errors_v is not None else 0.0))
    held = frozen is not None
    pointers = release_sequence(first_clock + clocks - 1, int(held), frozen if held else 0)[first_clock - 1:]
    rng = np.random.default_rng(seed)
    noise_v = rng.normal(0.0, parameters.input_noise_v, clocks) if noise else np.zeros(clocks)
    mean_plus = float(np.mean(parameters.element_plus_v))
    mean_minus = float(np.mean(parameters.element_minus_v))
    first, second = start
    codes = np.zeros(clocks, dtype=int)
    first_states = np.zeros(clocks)
    second_states = np.zeros(clocks)
    element_error = np.zeros(clocks)
    for clock in range(clocks):
        code = int(np.searchsorted(trips, second, side="left"))
        dac1 = 0.0
        error = 0.0
        for element, level in enumerate(element_levels(code, pointers[clock])):
            if level == 1:
                dac1 += parameters.element_plus_v[element]
                error += parameters.element_plus_v[element] - mean_plus
            elif level == -1:
                dac1 -= parameters.element_minus_v[element]
                error -= parameters.element_minus_v[element] - mean_minus
        dac2 = sum(weight for bit, weight in enumerate(parameters.dac2_weights_v) if code >> bit & 1)
        target1 = first + parameters.input_gain * (inputs_v[clock] + noise_v[clock]) + parameters.offset1_v - dac1
        target2 = second + parameters.interstage_gain * first + parameters.offset2_v - dac2
        first = parameters.first.settle(first, target1)
        second = parameters.second.settle(second, target2)
        codes[clock] = code
        first_states[clock] = first
        second_states[clock] = second
        element_error[clock] = error / parameters.input_gain
    return Record(codes, np.array(pointers), first_states, second_states, element_error)
