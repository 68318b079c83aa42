import sys
import threading
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import conversion  # noqa: E402


def test_run_all_raises_the_run_that_failed_first(monkeypatch):
    # the other run fails only once run_all has stopped it, as a killed ngspice does
    ended = threading.Event()
    monkeypatch.setattr(conversion.spice, "stop_all", ended.set)

    def stopped():
        raise ValueError("time step too small")

    def ended_by_the_others():
        if not ended.wait(5):
            raise AssertionError("run_all did not stop the other runs")
        raise RuntimeError("exit -9")

    with pytest.raises(ValueError, match="time step"):
        conversion.run_all([(ended_by_the_others,), (stopped,)])


def test_run_all_returns_results_in_order():
    assert conversion.run_all([(lambda: 1,), (lambda x: x + 1, 2)]) == [1, 3]


def test_limited_scales_a_large_step_and_keeps_a_small_one():
    assert conversion.limited(np.array([0.1, -0.2])) == pytest.approx([0.1, -0.2])
    assert conversion.limited(np.array([-2.0, 1.0])) == pytest.approx([-conversion.MAX_STEP, conversion.MAX_STEP / 2])
