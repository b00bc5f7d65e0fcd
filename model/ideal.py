"""Ideal loop of a corner"""

import copy
import math

import numpy as np

from model.modulator import LEVEL_STEP_V, Integrator, ModelError


class PerfectIntegrator(Integrator):
    """Integrator of unbounded gain that reaches its target within phase 2 and never clips."""

    def settle(self, start, target):
        return target


def perfect(integrator):
    return PerfectIntegrator(integrator.feedback_ratio, [-1.0, 1.0], [math.inf, math.inf], (-math.inf, math.inf),
                             0.0, math.inf)


def uniform_trips(trips_v):
    """Equally spaced trip points on the least-squares line through the measured ones."""
    numbers = np.arange(len(trips_v))
    slope, intercept = np.polyfit(numbers, trips_v, 1)
    return list(intercept + slope * numbers)


def binary_weights(weights_v):
    """Binary DAC2 weights of the measured total."""
    total = sum(weights_v)
    return [total * 2 ** bit / (2 ** len(weights_v) - 1) for bit in range(len(weights_v))]


def ideal(parameters):
    """The corner's loop coefficients with every error source made ideal.

    Both OTAs have unbounded gain, settle at once and never clip. Every element
    takes the mean of all +1 and -1 levels, DAC2 takes binary weights of its
    measured total, and the trip points lie on a straight line through the
    measured ones. There is no noise and no OTA offset, and a chopper toggle
    steps I1 by exactly the change of the virtual ground.
    """
    model = copy.deepcopy(parameters)
    model.first = perfect(parameters.first)
    model.second = perfect(parameters.second)
    level = (np.mean(parameters.element_plus_v) + np.mean(parameters.element_minus_v)) / 2
    model.element_plus_v = [float(level)] * len(parameters.element_plus_v)
    model.element_minus_v = [float(level)] * len(parameters.element_minus_v)
    model.dac2_weights_v = binary_weights(parameters.dac2_weights_v)
    model.trips_v = uniform_trips(parameters.trips_v)
    model.ktc_noise_v = 0.0
    model.ota_white_v = 0.0
    model.decision_noise_v = 0.0
    model.ota_flicker_k = 0.0
    model.ota_offset_v = 0.0
    model.chop_step_gain = 1.0
    return model


def quantization_levels(model, record):
    """Levels of the ideal loop of model driven by a record's own quantization error alone.

    The quantization error of a clock is its code less the code that I2 of the
    clock before gives on the line of the trip points, so that the ideal loop,
    which is linear in the code, gives its levels as the response to its input
    and offsets plus this response. I2 starts at zero, as simulate starts it.
    """
    numbers = np.arange(len(model.trips_v))
    slope, intercept = np.polyfit(numbers, model.trips_v, 1)
    if np.abs(np.asarray(model.trips_v) - intercept - slope * numbers).max() > 1e-9:
        raise ModelError("the trip points of the ideal loop are not equally spaced")
    levels = set(model.element_plus_v) | set(model.element_minus_v)
    if len(levels) != 1:
        raise ModelError("the elements of the ideal loop do not share one level")
    if not np.allclose(binary_weights(model.dac2_weights_v), model.dac2_weights_v, rtol=1e-12, atol=0.0):
        raise ModelError("the DAC2 weights of the ideal loop are not binary")
    element = levels.pop()
    step = sum(model.dac2_weights_v) / (2 ** len(model.dac2_weights_v) - 1)

    # the loop's own equations, with the code split into the part that I2 sets and the error
    before = np.concatenate([[0.0], record.second[:-1]])
    errors = record.codes - ((before - intercept) / slope + 0.5)
    first = second = 0.0
    codes = [0.0] * len(errors)
    for clock, error in enumerate(errors.tolist()):
        code = second / slope + error
        second += model.interstage_gain * first - step * code
        first -= element * code
        codes[clock] = code
    return LEVEL_STEP_V * np.array(codes)
