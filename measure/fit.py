"""Gain and offset fit of measured codes against the ideal incremental transfer.

The fit scales and shifts the input of the ideal transfer, as a converter's gain and offset errors
do, so the quantization staircase of the ideal loop lines up with the measured one and only the
circuit's own error is left.
"""

import numpy as np

from . import loop

GAIN_SPAN = 0.03
OFFSET_SPAN = 4e-3
STEPS = 241


def _checked(inputs, codes):
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.ndim != 1 or inputs.shape != codes.shape:
        raise ValueError(f"inputs and codes must be two lists of one length, got {inputs.shape} and {codes.shape}")
    if len(inputs) < 3:
        raise ValueError(f"a gain and offset fit needs at least three points, got {len(inputs)}")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(codes))):
        raise ValueError("inputs and codes must be finite numbers")
    if np.ptp(inputs) == 0:
        raise ValueError("the inputs are all equal, so no gain can be fitted")
    return inputs, codes


def line_residual(inputs, codes, ideal):
    """Largest residual in LSB of codes against ideal codes after a least-squares line in the code domain."""
    ideal = np.asarray(ideal, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if ideal.shape != codes.shape or np.ptp(ideal) == 0:
        raise ValueError("ideal codes must match the codes and must not all be equal")
    gain, offset = np.polyfit(ideal, codes, 1)
    if gain <= 0:
        raise ValueError(f"fitted gain {gain:.3g} is not positive: the codes fall as the input rises")
    return float(np.max(np.abs(codes - (gain * ideal + offset))) / gain)


def fitted(inputs, codes, transfer=None):
    """Gain, offset (V) and largest residual (LSB of 1.17 mV at the input) of the codes after the fit.

    inputs are the differential inputs (V) that the converter sampled, codes what it returned,
    transfer the ideal transfer (array of inputs to array of codes). The gain is that of the
    converter against the ideal transfer: 0.9 means the codes span 90 % of the ideal span.
    """
    inputs, codes = _checked(inputs, codes)
    transfer = transfer or loop.ideal_codes
    slope, intercept = np.polyfit(inputs, codes, 1)
    if slope <= 0:
        raise ValueError(f"fitted gain {slope:.3g} is not positive: the codes fall as the input rises")
    reference = transfer(inputs).astype(float)
    ideal_slope, ideal_offset = np.polyfit(inputs, reference, 1)
    gain0 = slope / ideal_slope
    offset0 = (intercept - ideal_offset) / ideal_slope
    gains = gain0 * (1 + np.linspace(-GAIN_SPAN, GAIN_SPAN, STEPS))
    offsets = offset0 + np.linspace(-OFFSET_SPAN, OFFSET_SPAN, STEPS)
    grid_gain, grid_offset = np.meshgrid(gains, offsets, indexing="ij")
    scaled = grid_gain[..., None] * inputs + grid_offset[..., None]
    error = transfer(scaled.ravel()).reshape(scaled.shape) - codes
    best = np.unravel_index(np.argmin(np.sum(error**2, axis=-1) + 1e-6 * np.max(np.abs(error), axis=-1)), grid_gain.shape)
    return float(grid_gain[best]), float(grid_offset[best]), float(np.max(np.abs(error[best])) / grid_gain[best])


def residual_lsb(inputs, codes, transfer=None):
    """Largest residual of the codes, in LSB of 1.17 mV referred to the input, after the fit."""
    return fitted(inputs, codes, transfer)[2]


def gain(inputs, codes, transfer=None):
    """Fitted gain of the codes against the ideal transfer."""
    return fitted(inputs, codes, transfer)[0]
