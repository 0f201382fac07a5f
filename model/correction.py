"""Code correction"""

import numpy as np

FRACTION_BITS = 20
ONE = 1 << FRACTION_BITS
STAGES = 6
CALIBRATED_STAGES = 3
INVERSE_ITERATIONS = 4
OUTPUT_BITS = 12


def stage_decision(high, low):
    """Map the comparator pair (qh, ql) to D in {-1, 0, +1}; the bubble 10 reads as 0."""
    high = np.asarray(high, dtype=int)
    low = np.asarray(low, dtype=int)
    return np.where((high == 1) & (low == 1), 1, np.where((high == 0) & (low == 0), -1, 0))


def flash_count(thermometer):
    """Count the ones of the 15 flash outputs, which tolerates bubbles."""
    thermometer = np.asarray(thermometer, dtype=int)
    if thermometer.shape[-1] != 15:
        raise ValueError(f"flash needs 15 outputs, got {thermometer.shape[-1]}")
    if np.any((thermometer != 0) & (thermometer != 1)):
        raise ValueError("flash outputs must be 0 or 1")
    return thermometer.sum(axis=-1)


def to_fixed(value):
    """Quantize a real coefficient to the register format by floor."""
    return np.floor(np.asarray(value, dtype=float) * ONE).astype(np.int64)


def multiply(a, b):
    """Fixed-point product, floored as an arithmetic shift does."""
    return (np.asarray(a, dtype=np.int64) * np.asarray(b, dtype=np.int64)) >> FRACTION_BITS


def inverse(y, alpha):
    """Invert g(r) = (1 - a1) r - a3 r^3 - a5 r^5 by fixed-point iteration.

    r <- y + a1 r + a3 r^3 + a5 r^5 contracts by about a1 + 3 a3 r^2 + 5 a5 r^4,
    so four passes leave far less than one output step.
    """
    a1, a3, a5 = (np.int64(a) for a in alpha)
    y = np.asarray(y, dtype=np.int64)
    r = y.copy()
    for _ in range(INVERSE_ITERATIONS):
        square = multiply(r, r)
        cube = multiply(square, r)
        fifth = multiply(cube, square)
        r = y + multiply(a1, r) + multiply(a3, cube) + multiply(a5, fifth)
    return r


def backend_value(decisions, flash, first_stage, coefficients=None):
    """x(k) for k = first_stage, in fixed point, from D(k..6) and the flash count F.

    decisions has one column a stage (stage 1 first); x(7) = (F - 7.5)/8 and
    x(k) = D(k)/2 + h(k)(x(k+1)/2).
    """
    decisions = np.atleast_2d(np.asarray(decisions, dtype=np.int64))
    if decisions.shape[1] != STAGES:
        raise ValueError(f"need {STAGES} stage decisions a sample, got {decisions.shape[1]}")
    if np.any(np.abs(decisions) > 1):
        raise ValueError("stage decisions must be -1, 0 or +1")
    flash = np.asarray(flash, dtype=np.int64)
    if np.any((flash < 0) | (flash > 15)):
        raise ValueError("flash count must lie in 0..15")
    x = (2 * flash - 15) * (ONE >> 4)
    for stage in range(STAGES, first_stage - 1, -1):
        half = x >> 1
        if coefficients is not None and stage <= CALIBRATED_STAGES:
            half = inverse(half, coefficients[stage - 1])
        x = decisions[:, stage - 1] * (ONE >> 1) + half
    return x


def output_code(decisions, flash, coefficients=None):
    """The 12-bit word floor(2048 x(1)) + 2048, clipped to 0..4095."""
    x = backend_value(decisions, flash, 1, coefficients)
    code = (x >> (FRACTION_BITS - (OUTPUT_BITS - 1))) + (1 << (OUTPUT_BITS - 1))
    return np.clip(code, 0, (1 << OUTPUT_BITS) - 1)


def backend_input(decisions, flash, first_stage, coefficients=None):
    """x(first_stage) as a real number in units of Vref."""
    return backend_value(decisions, flash, first_stage, coefficients) / ONE


def backend_step(first_stage):
    """Resolution of x(first_stage) in units of Vref: a flash step of 1/8 halved by each stage."""
    if not 1 <= first_stage <= STAGES + 1:
        raise ValueError(f"no backend starts at stage {first_stage}")
    return 2.0 ** -(STAGES + 4 - first_stage)


def calibration_estimate(decisions, flash, stage, coefficients=None):
    """y = x(i+1)/2 while stage i is calibrated, as a real number in units of Vref.

    The assisting stage i+1 subtracts exactly the level, so its own decision is
    not used: y = r + x(i+2)/4 with r = -pn T/2, and this returns y - r.
    """
    x = backend_value(decisions, flash, stage + 2, coefficients)
    return (x >> 2) / ONE


def reset_coefficients():
    """Coefficient registers at reset, alpha1, alpha3, alpha5 of stages 1 to 3.

    They are zero until the model gives the typical alphas from block simulations.
    """
    return np.zeros((CALIBRATED_STAGES, 3), dtype=np.int64)
