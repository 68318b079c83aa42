import math

import numpy as np
import pytest

from measure import waves

TIME = np.linspace(0, 100e-9, 100001)


def test_crossing_of_a_ramp():
    assert waves.crossing(TIME, TIME * 1e7, 0.6) == pytest.approx(60e-9, rel=1e-6)


def test_crossing_tells_edges_apart():
    pulse = np.where((TIME > 20e-9) & (TIME < 70e-9), 1.0, 0.0)
    assert waves.crossing(TIME, pulse, 0.5, rising=True) == pytest.approx(20e-9, abs=2e-12)
    assert waves.crossing(TIME, pulse, 0.5, rising=False) == pytest.approx(70e-9, abs=2e-12)
    with pytest.raises(ValueError):
        waves.crossing(TIME, pulse, 0.5, rising=True, after=30e-9)


def test_settling_of_a_first_order_step():
    tau = 5e-9
    value = 0.21 * (1 - np.exp(-TIME / tau))
    assert waves.settling_time(TIME, value, 0.0, 100e-9, 1e-3) == pytest.approx(tau * math.log(1000), rel=2e-3)


def test_settling_of_a_falling_step_and_a_slower_one():
    fast = -0.3 * (1 - np.exp(-TIME / 4e-9))
    slow = -0.3 * (1 - np.exp(-TIME / 8e-9))
    assert waves.settling_time(TIME, slow, 0.0, 100e-9, 1e-3) == pytest.approx(
        2 * waves.settling_time(TIME, fast, 0.0, 100e-9, 1e-3), rel=0.01)


def test_unsettled_window_fails():
    value = 1 - np.exp(-TIME / 40e-9)
    ramp = TIME * 1e7
    with pytest.raises(ValueError):
        waves.settling_time(TIME, ramp, 0.0, 100e-9, 1e-3)
    assert waves.settling_time(TIME, value, 0.0, 100e-9, 0.1) > 0


def test_charge_and_average_of_a_current():
    current = np.where(TIME < 50e-9, 2e-3, 0.0)
    assert waves.integral(TIME, current, 0.0, 100e-9) == pytest.approx(100e-12, rel=1e-3)
    assert waves.average(TIME, current, 0.0, 100e-9) == pytest.approx(1e-3, rel=1e-3)
    assert waves.average(TIME, current, 50e-9, 100e-9) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("time, value", [
    ([0, 1], [0]),
    ([1, 0, 2], [0, 1, 2]),
    ([0, 1, 2], [0, float("nan"), 2]),
    ([0], [0]),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(ValueError):
        waves.average(time, value, 0, 1)


def test_window_outside_fails():
    with pytest.raises(ValueError):
        waves.integral(TIME, TIME, 0.0, 1e-6)


def test_settled_from_a_first_order_rise():
    instants = np.arange(100) * 100e-9
    values = 10e-6 * (1 - np.exp(-instants / 200e-9))
    # 1 % band reached after ln(100) time constants, the next sample on
    expected = instants[np.flatnonzero(np.exp(-instants / 200e-9) > 0.01)[-1] + 1]
    assert waves.settled_from(instants, values, 0.01) == pytest.approx(expected)


def test_settled_from_sees_a_late_excursion_and_a_falling_line():
    instants = np.arange(50) * 1.0
    values = np.full(50, 0.5)
    values[30] = 0.6
    assert waves.settled_from(instants, values, 0.01) == 31.0
    values = np.full(50, -0.5)
    values[:10] = -0.8
    assert waves.settled_from(instants, values, 0.01) == 10.0


def test_settled_from_fails_on_an_unsettled_or_garbled_line():
    instants = np.arange(20) * 1.0
    with pytest.raises(ValueError, match="settled"):
        waves.settled_from(instants, np.linspace(1, 2, 20), 0.01)
    with pytest.raises(ValueError):
        waves.settled_from(instants, np.zeros(20), 0.01)
    with pytest.raises(ValueError):
        waves.settled_from(instants, np.ones(19), 0.01)
    values = np.ones(20)
    values[3] = np.nan
    with pytest.raises(ValueError):
        waves.settled_from(instants, values, 0.01)
