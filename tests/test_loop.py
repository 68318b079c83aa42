import re
from pathlib import Path

import numpy as np
import pytest

from measure import fit, loop

FIVE = [-0.54, -0.27, 0.0, 0.27, 0.54]


def test_count_weights_early_bits_most():
    assert loop.count([1, 0, 1]) == 1 + 1 + 2
    assert loop.count([0, 0, 1]) == 1
    assert loop.count([1, 0, 0]) == 3


def test_count_ends():
    assert loop.count([0] * 96) == 0
    assert loop.count([1] * 96) == 96 * 97 // 2


def test_scale_clamps_both_ends():
    assert loop.scale(0) == 0
    assert loop.scale(4656) == 1023
    assert loop.scale(2328) == (2328 * 117 >> 8) - loop.OFFSET


def test_transfer_spans_codes_and_rises():
    codes = [loop.ideal_code(u) for u in np.linspace(-0.6, 0.6, 61)]
    assert codes[0] <= 2
    assert 1012 <= codes[-1] <= 1023
    assert all(b >= a for a, b in zip(codes, codes[1:]))
    assert abs(loop.ideal_code(0.0) - 512) < 8


def test_lsb_near_specification():
    step = (loop.ideal_code(0.3) - loop.ideal_code(-0.3)) / 0.6
    assert step == pytest.approx(1 / loop.LSB, rel=0.03)


def test_integrator_peaks_fit_the_swing():
    peaks = np.array([loop.modulate(u)[1] for u in np.linspace(-0.6, 0.6, 121)])
    print(f"int1 peak {peaks[:, 0].max():.3f} V, int2 peak {peaks[:, 1].max():.3f} V differential")
    assert peaks[:, 0].max() <= 0.55
    assert peaks[:, 1].max() <= 0.5


def test_no_step_of_the_transfer_is_over_half_an_lsb_of_input():
    inputs = np.linspace(-0.58, 0.58, 4001)
    bits = [loop.modulate(u)[0] for u in inputs]
    counts = np.array([loop.count(b) for b in bits])
    per_volt = np.polyfit(inputs, counts, 1)[0]
    assert np.diff(counts).max() / per_volt <= 0.5 * loop.LSB


def test_ideal_quantization_of_five_inputs():
    codes = loop.ideal_codes(FIVE)
    line = np.polyval(np.polyfit(FIVE, codes, 1), FIVE)
    assert np.max(np.abs(codes - line)) <= 0.4 + 1e-9


def test_array_transfer_equals_the_loop():
    inputs = np.linspace(-0.6, 0.6, 41)
    assert list(loop.ideal_codes(inputs)) == [loop.ideal_code(u) for u in inputs]


def test_sequencer_constants_match_the_model():
    text = (Path(__file__).resolve().parents[1] / "rtl" / "sequencer.sv").read_text()

    def value(name):
        found = re.search(rf"localparam\s+int\s+(?:unsigned|signed)\s+{name}\s*=\s*(\d+)", text)
        assert found, f"{name} not found in the sequencer"
        return int(found[1])

    assert value("SCALE") == loop.SCALE
    assert value("OFFSET") == loop.OFFSET
    assert value("LAST_COUNTED") - value("FIRST_COUNTED") + 1 == loop.CYCLES
    assert "scaled(twice)" in text
