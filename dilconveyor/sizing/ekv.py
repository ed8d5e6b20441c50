"""EKV relations of a fitted device."""

import math

import numpy as np


class BiasError(ValueError):
    """A bias point that the device cannot take."""


def interpolation(x):
    """Return ln^2(1 + e^(x/2)), the normalised current of the EKV model."""
    return np.logaddexp(0.0, np.asarray(x) / 2) ** 2


def inverse_interpolation(level):
    """Return x with interpolation(x) = level."""
    level = np.asarray(level, dtype=float)
    if not np.all(level > 0):
        raise BiasError(f"the inversion level must be positive, not {level!r}")
    return 2 * np.log(np.expm1(np.sqrt(level)))


def drain_current(fit, squares, gate, source=0.0, drain=None):
    """Current of a device in A, voltages from its source rail (VSG and VSD for the pfet).

    Without a drain voltage the device is in forward saturation.
    """
    thermal = fit.thermal_voltage
    pinch = (gate - fit.threshold) / fit.slope
    forward = interpolation((pinch - source) / thermal)
    reverse = 0.0 if drain is None else interpolation((pinch - drain) / thermal)
    return fit.specific_current * squares * (forward - reverse)


def gate_voltage(fit, squares, current, source=0.0):
    """Gate voltage that carries a current in saturation."""
    level = current / (fit.specific_current * squares)
    pinch = source + fit.thermal_voltage * inverse_interpolation(level)
    return fit.threshold + fit.slope * pinch


def source_voltage(fit, squares, gate, current):
    """Source voltage of a follower or cascode that carries a current in saturation."""
    level = current / (fit.specific_current * squares)
    pinch = (gate - fit.threshold) / fit.slope
    return pinch - fit.thermal_voltage * inverse_interpolation(level)


def transconductance(fit, squares, current):
    """Gate transconductance in S, which falls below I/(n UT) in moderate inversion."""
    level = current / (fit.specific_current * squares)
    root = math.sqrt(level)
    return current * (1 - math.exp(-root)) / (fit.slope * fit.thermal_voltage * root)


def output_slope(fit, drain):
    """Relative output conductance dI/dVDS / I in weak inversion at a drain voltage, in 1/V.

    The channel modulation adds to the saturation term exp(-VDS/UT) / (UT (1 - exp(-VDS/UT))).
    """
    thermal = fit.thermal_voltage
    if drain <= 0:
        raise BiasError(f"a drain voltage of {drain:.3f} V leaves the device without saturation")
    saturation = math.exp(-drain / thermal) / (thermal * -math.expm1(-drain / thermal))
    return fit.channel_modulation + saturation


def saturation_log(fit, drain):
    """Return ln(1 - exp(-VDS/UT)), the log of the weak-inversion saturation factor."""
    if drain <= 0:
        raise BiasError(f"a drain voltage of {drain:.3f} V leaves the device without saturation")
    return math.log(-math.expm1(-drain / fit.thermal_voltage))
