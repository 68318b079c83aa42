"""Ideal incremental transfer of the helder-column modulator and decimator."""

import numpy as np

CYCLES = 96
VREF = 0.8
C1 = 0.15
C2 = 0.5
B2 = 0.3
HOLD_F = 4e-12
# cs1 and what its drawn bottom plates and samplers add, which share with the holds every cycle too;
# 53 fF is the sharing that the extracted column's hold decay reads at tt
SAMPLE_F = 53e-15
DROOP = HOLD_F / (HOLD_F + SAMPLE_F)
SCALE = 117
OFFSET = 551
FULL_SCALE = 0.6
LSB = 1.17e-3


def modulate(u, cycles=CYCLES, droop=DROOP, c1=C1, c2=C2, b2=B2):
    """Bit stream and integrator states for a held differential input u (V)."""
    v1 = 0.0
    v2 = 0.0
    bits = np.zeros(cycles, dtype=int)
    peaks = [0.0, 0.0]
    for n in range(cycles):
        q = 1 if v2 > 0 else 0
        d = 2 * q - 1
        v1, v2 = v1 + c1 * (u * droop**n - VREF * d), v2 + c2 * v1 - b2 * VREF * d
        bits[n] = q
        peaks = [max(peaks[0], abs(v1)), max(peaks[1], abs(v2))]
    return bits, peaks


def count(bits):
    """Second-order cascade of integrators as the sequencer forms it."""
    ones = 0
    twice = 0
    for q in bits:
        ones += int(q)
        twice += ones
    return twice


def scale(total):
    return int(np.clip(((int(total) * SCALE) >> 8) - OFFSET, 0, 1023))


def ideal_code(u, **loop):
    return int(ideal_codes([u], **loop)[0])


def ideal_codes(inputs, droop=DROOP, c1=C1, c2=C2, b2=B2):
    """ideal_code over an array of inputs at once."""
    u = np.asarray(inputs, dtype=float)
    v1 = np.zeros_like(u)
    v2 = np.zeros_like(u)
    ones = np.zeros(u.shape, dtype=np.int64)
    twice = np.zeros(u.shape, dtype=np.int64)
    for n in range(CYCLES):
        q = (v2 > 0).astype(np.int64)
        d = 2 * q - 1
        v1, v2 = v1 + c1 * (u * droop**n - VREF * d), v2 + c2 * v1 - b2 * VREF * d
        ones += q
        twice += ones
    return np.clip((twice * SCALE >> 8) - OFFSET, 0, 1023)
