import math

import numpy as np
import pytest

from measure import fit, loop

FIVE = np.array([-0.54, -0.27, 0.0, 0.27, 0.54])


def staircase(u):
    return np.floor(np.asarray(u) / loop.LSB + 512)


def test_gain_and_offset_errors_leave_no_residual():
    codes = staircase(0.9 * FIVE + 0.002)
    assert fit.residual_lsb(FIVE, codes, staircase) == pytest.approx(0, abs=1e-9)


def test_centre_bump_known_answer():
    codes = staircase(FIVE)
    codes[2] += 10
    assert fit.residual_lsb(FIVE, codes, staircase) == pytest.approx(8, abs=0.3)


def test_residual_is_referred_through_the_gain():
    codes = staircase(FIVE)
    codes[2] += 10
    doubled = staircase(2 * FIVE) - 512
    doubled[2] += 20
    assert fit.residual_lsb(FIVE, doubled, staircase) == pytest.approx(
        fit.residual_lsb(FIVE, codes, staircase), abs=0.3)


@pytest.mark.parametrize("where", [0, 4])
def test_worst_is_found_at_either_end(where):
    big = staircase(FIVE)
    big[where] += 10
    small = staircase(FIVE)
    small[4 - where] += 3
    assert fit.residual_lsb(FIVE, big, staircase) > 2 * fit.residual_lsb(FIVE, small, staircase)


def test_ideal_loop_against_itself_through_gain_and_offset():
    codes = loop.ideal_codes(0.97 * FIVE + 0.004)
    assert fit.residual_lsb(FIVE, codes) <= 0.4


def test_line_residual_known_answer():
    ideal = [0, 100, 200, 300, 400]
    codes = [0, 200, 420, 600, 800]
    assert fit.line_residual(FIVE, codes, ideal) == pytest.approx(8)


def test_falling_codes_fail():
    with pytest.raises(ValueError, match="fall"):
        fit.residual_lsb(FIVE, -staircase(FIVE), staircase)


@pytest.mark.parametrize("inputs, codes", [
    ([0.1, 0.2], [1, 2]),
    ([0.1, 0.2, 0.3], [1, 2]),
    ([0.1, math.nan, 0.3], [1, 2, 3]),
    ([0.0, 0.0, 0.0], [1, 2, 3]),
])
def test_garbled_input_fails(inputs, codes):
    with pytest.raises(ValueError):
        fit.residual_lsb(inputs, codes)


@pytest.mark.parametrize("factor", [0.9, 1.04])
def test_gain_known_answer(factor):
    assert fit.gain(FIVE, loop.ideal_codes(factor * FIVE)) == pytest.approx(factor, rel=0.005)


def test_gain_of_a_halved_transfer():
    assert fit.gain(FIVE, staircase(0.5 * FIVE), staircase) == pytest.approx(0.5, rel=0.01)


def test_gain_of_garbled_codes_fails():
    with pytest.raises(ValueError):
        fit.gain(FIVE, [1, 2, 3])
