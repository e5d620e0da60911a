"""Threshold of the Hemtrip sensor after calibration, from its blocks' measured parameters."""
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

SENSE_RATIO = 32
CALIBRATION_RATIO = 64
CALIBRATION_CODE = 8
TRIM_BITS = 6
CODE_BITS = 5
TRIM_BASE = 0.75
TRIM_LSB = 1 / 128
THRESHOLD_STEP = 4e-6
SWEEP_CODES = range(4, 32)
LOW_CODES = range(1, 4)


@dataclass(frozen=True)
class Parameters:
    """One corner or mismatch sample. Currents in A, voltages in V, conductances in S.

    The arrays hold one point for each code that the blocks were measured at,
    taken at that code with the domain at its threshold and X held at the
    comparator's reference. Each trim
    bit's weight is its step in LSB of the drawn law, and each code bit's in
    DAC units at midscale trim. Errors and shifts are fractions.
    """

    iref: float
    calibration_source_error: float
    calibration_leak: float
    unit_gain: float
    trim_weights: tuple
    code_weights: tuple
    dac_calibration_shift: float
    dac_conductance: float
    domain: np.ndarray
    sense: np.ndarray
    copy: np.ndarray
    copy_conductance: np.ndarray
    comparator_reference: float
    comparator_rising: float
    comparator_falling: float


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


# Sense mirror

def mirror_errors(parameters):
    return parameters.sense / (SENSE_RATIO * parameters.copy) - 1


def mirror_error(sense, parameters):
    return float(PchipInterpolator(parameters.sense, mirror_errors(parameters))(sense))


def copy_current(sense, parameters):
    return sense / (SENSE_RATIO * (1 + mirror_error(sense, parameters)))


def sense_current(domain, parameters):
    """Domain current plus what the open footer, the switch and the idle calibration source add."""
    leak = parameters.sense - parameters.domain
    return domain + float(np.interp(domain, parameters.domain, leak))


# Threshold DAC

def trim_scale(trim, parameters):
    steps = sum(bit * weight for bit, weight in zip(bits(trim, TRIM_BITS), parameters.trim_weights))
    return TRIM_BASE + TRIM_LSB * steps


def unit_current(trim, parameters):
    return parameters.iref / 4 * parameters.unit_gain * trim_scale(trim, parameters)


def code_units(code, parameters):
    return sum(bit * weight for bit, weight in zip(bits(code, CODE_BITS), parameters.code_weights))


def threshold_current(code, trim, parameters, calibrating=False):
    shift = 1 + parameters.dac_calibration_shift if calibrating else 1
    return unit_current(trim, parameters) * code_units(code, parameters) * shift


# Comparator, referred to the currents at X
# The copy and the DAC are read with X held at the comparator's replica
# reference, while X trips a few millivolts away. Moving X there takes the
# conductance at X times that distance, which is the offset in current.

def x_conductance(code, parameters):
    copy = float(np.interp(THRESHOLD_STEP * code, parameters.domain, parameters.copy_conductance))
    return copy + parameters.dac_conductance * code_units(code, parameters)


def comparator_offset(code, parameters):
    middle = (parameters.comparator_rising + parameters.comparator_falling) / 2
    return x_conductance(code, parameters) * (parameters.comparator_reference - middle)


def comparator_hysteresis(code, parameters):
    return x_conductance(code, parameters) * (parameters.comparator_rising - parameters.comparator_falling)


def comparator_high(copy, threshold, offset, hysteresis, was_high):
    """CMP after a decision: high when the copy beats the threshold by the offset, plus half the
    hysteresis from low or less half of it from high."""
    margin = offset - hysteresis / 2 if was_high else offset + hysteresis / 2
    return copy - threshold > margin


# Calibration and trip

def calibration_copy(parameters):
    source = CALIBRATION_RATIO * parameters.iref * (1 + parameters.calibration_source_error)
    return copy_current(source + parameters.calibration_leak, parameters)


def calibrate(parameters):
    """Six-bit search at code 8 as the logic runs it, top bit first, from CMP low."""
    copy = calibration_copy(parameters)
    offset = comparator_offset(CALIBRATION_CODE, parameters)
    hysteresis = comparator_hysteresis(CALIBRATION_CODE, parameters)
    trim = 0
    was_high = False
    for bit in reversed(range(TRIM_BITS)):
        trial = trim | 1 << bit
        threshold = threshold_current(CALIBRATION_CODE, trial, parameters, calibrating=True)
        was_high = comparator_high(copy, threshold, offset, hysteresis, was_high)
        if was_high:
            trim = trial
    return trim


def trip_current(code, trim, parameters):
    """Domain current at which CMP rises from low while sensing."""
    threshold = threshold_current(code, trim, parameters)
    margin = comparator_offset(code, parameters) + comparator_hysteresis(code, parameters) / 2

    def excess(domain):
        return copy_current(sense_current(domain, parameters), parameters) - threshold - margin

    nominal = THRESHOLD_STEP * code
    low, high = 0.5 * nominal, 1.5 * nominal
    if excess(low) * excess(high) > 0:
        raise ValueError(f"the trip at code {code} lies outside 0.5 to 1.5 of {nominal * 1e6:g} uA")
    return brentq(excess, low, high, xtol=1e-15, rtol=1e-12)


def code_errors(parameters, codes=SWEEP_CODES):
    """Threshold error in percent at each code after calibration."""
    trim = calibrate(parameters)
    return {code: 100 * (trip_current(code, trim, parameters) / (THRESHOLD_STEP * code) - 1) for code in codes}


def signed_worst(values):
    values = list(values)
    if not values:
        raise ValueError("no values to take the worst of")
    return max(values, key=abs)
