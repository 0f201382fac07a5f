"""Code correction tests"""

import numpy as np
import pytest

from model import correction

LSB = 1 / 512


def ideal_pipeline(vin, gains=(2.0,) * 6):
    """Decisions and flash count of a 1.5-bit pipeline, input and residues in units of Vref."""
    decisions = np.zeros((len(vin), 6), dtype=int)
    residue = np.asarray(vin, dtype=float).copy()
    for stage in range(6):
        d = np.where(residue > 0.25, 1, np.where(residue < -0.25, -1, 0))
        decisions[:, stage] = d
        residue = gains[stage] * (residue - d / 2)
    thresholds = np.arange(-7, 8) / 8
    flash = (residue[:, None] > thresholds[None, :]).sum(axis=1)
    return decisions, flash


def test_decision_map_and_bubble():
    assert list(correction.stage_decision([1, 0, 0, 1], [1, 1, 0, 0])) == [1, 0, -1, 0]


def test_known_codes_catch_sign_and_scale():
    zero = np.zeros((1, 6), dtype=int)
    assert correction.output_code(zero, np.array([8]))[0] == 2050
    plus = zero.copy()
    plus[0, 0] = 1
    assert correction.output_code(plus, np.array([8]))[0] == 3074
    minus = zero.copy()
    minus[0, 0] = -1
    assert correction.output_code(minus, np.array([8]))[0] == 1026
    second = zero.copy()
    second[0, 1] = 1
    assert correction.output_code(second, np.array([8]))[0] == 2562


def test_ideal_pipeline_within_half_lsb():
    vin = np.linspace(-0.999, 0.999, 4001)
    decisions, flash = ideal_pipeline(vin)
    code = correction.output_code(decisions, flash)
    x = (code - 2048) / 2048
    assert np.max(np.abs(x - vin)) <= 0.5 * LSB + 1 / 2048


def test_clipping_at_both_ends():
    high = np.ones((1, 6), dtype=int)
    boost = correction.to_fixed([[0.1, 0, 0], [0, 0, 0], [0, 0, 0]])
    assert correction.output_code(high, np.array([15]), boost)[0] == 4095
    assert correction.output_code(-high, np.array([0]), boost)[0] == 0


def test_inverse_undoes_the_polynomial():
    alpha = (0.02, 0.05, 0.1)
    r = np.linspace(-0.5, 0.5, 101)
    g = (1 - alpha[0]) * r - alpha[1] * r ** 3 - alpha[2] * r ** 5
    back = correction.inverse(correction.to_fixed(g), correction.to_fixed(alpha)) / correction.ONE
    assert np.max(np.abs(back - r)) < 0.05 * LSB


def test_inverse_is_identity_at_reset():
    y = correction.to_fixed(np.linspace(-0.6, 0.6, 13))
    assert np.array_equal(correction.inverse(y, correction.reset_coefficients()[0]), y)


def test_calibration_estimate_known_answer():
    decisions = np.zeros((1, 6), dtype=int)
    decisions[0, 2] = 1
    # stage 1 calibrated: y - r = x(3)/4 with x(3) = 1/2 + x(7)/16 and x(7) = 1/16
    expected = (0.5 + 1 / 256) / 4
    assert correction.calibration_estimate(decisions, np.array([8]), 1)[0] == pytest.approx(expected)
    decisions[0, 2] = -1
    assert correction.calibration_estimate(decisions, np.array([8]), 1)[0] == pytest.approx((-0.5 + 1 / 256) / 4)


@pytest.mark.parametrize("decisions, flash", [
    (np.zeros((1, 5), dtype=int), np.array([8])),
    (np.full((1, 6), 2), np.array([8])),
    (np.zeros((1, 6), dtype=int), np.array([16])),
    (np.zeros((1, 6), dtype=int), np.array([-1])),
])
def test_garbled_input_fails(decisions, flash):
    with pytest.raises(ValueError):
        correction.output_code(decisions, flash)


def test_flash_outputs_checked():
    with pytest.raises(ValueError):
        correction.flash_count([1] * 14)
    with pytest.raises(ValueError):
        correction.flash_count([1] * 7 + [2] + [0] * 7)
    assert correction.flash_count([1, 1, 0, 1] + [0] * 11) == 3


def sndr_db(signal, reference):
    error = signal - reference
    return 10 * np.log10(np.mean(reference ** 2) / np.mean(error ** 2))


def test_twelve_bit_word_keeps_the_calibrated_gain():
    # Stages 1 to 3 lose 2% of gain, the correction knows it exactly, and the
    # 12-bit word must beat rounding to 10 bits by at least 1.5 dB.
    samples = 8192
    cycles = 819
    vin = 0.891 * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)
    gains = (1.96, 1.96, 1.96, 2.0, 2.0, 2.0)
    decisions, flash = ideal_pipeline(vin, gains)
    coefficients = correction.to_fixed([[0.02, 0, 0]] * 3)
    code = correction.output_code(decisions, flash, coefficients)
    twelve = (code - 2048) / 2048
    ten = (np.floor(code / 4) * 4 + 2 - 2048) / 2048
    assert sndr_db(twelve, vin) >= 57
    assert sndr_db(twelve, vin) - sndr_db(ten, vin) >= 1.5


def test_backend_step_halves_with_each_stage():
    assert correction.backend_step(7) == 1 / 8
    assert correction.backend_step(5) == 1 / 32
    assert correction.backend_step(3) == 1 / 128
    with pytest.raises(ValueError):
        correction.backend_step(8)


@pytest.mark.parametrize("first_stage", [3, 5])
def test_backend_input_within_half_a_step(first_stage):
    x = np.linspace(-0.9, 0.9, 181)
    decisions = np.zeros((x.size, 6), dtype=int)
    residue = x.copy()
    for stage in range(first_stage, 7):
        d = np.where(residue > 0.25, 1, np.where(residue < -0.25, -1, 0))
        decisions[:, stage - 1] = d
        residue = 2 * (residue - d / 2)
    flash = (residue[:, None] > np.arange(-7, 8)[None, :] / 8).sum(axis=1)
    back = correction.backend_input(decisions, flash, first_stage)
    error = np.abs(back - x)
    assert np.max(error) <= correction.backend_step(first_stage) / 2 + 1e-12
    assert np.max(error) >= correction.backend_step(first_stage) / 4
