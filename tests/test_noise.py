import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import loop, noise

ROOT = Path(__file__).resolve().parents[1]

INT1 = """.subckt int1 vdd vss hr hs outp outn
xci1 vgp outp cap_cmim w=13.29u l=13.29u  $ 267 fF
xci2 vgn outn cap_cmim w=13.29u l=13.29u
xcs1 tp bsp cap_cmim w=5.11u
+ l=5.11u
xcs2 tn bsn cap_cmim w=5.11u l=5.11u
* dac
xcd1 tp bdp cap_cmim w=5.11u l=5.11u
xcd2 tn bdn cap_cmim w=5.11u l=5.11u
xsv1 tp p2e vgp vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends int1
"""


def fake_kit(folder):
    (folder / "cornerCAP.lib").write_text(
        ".LIB cap_typ\n.param cap_carea = 1.5E-15\n.include capacitors_mod.lib\n.ENDL cap_typ\n"
        ".LIB cap_typ_mismatch\n.param cap_carea = 9E-15\n.ENDL cap_typ_mismatch\n"
        ".LIB cap_bcs\n.param cap_carea = 0.9*1.5E-15\n.ENDL cap_bcs\n")
    (folder / "capacitors_mod.lib").write_text(
        ".model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW=40E-18)\n")
    return folder / "cornerCAP.lib"


def header(corner_file, section):
    return f"* run\n.lib {corner_file} {section}\n.temp 25\n"


# kT/C

def test_ktc_known_answer():
    assert noise.ktc_rms(40e-15, 300) == pytest.approx(0.3217e-3, rel=1e-3)


def test_differential_sampler_doubles_the_single_side_charge():
    one = noise.ktc_variance(80e-15, 80e-15, 40e-15, 40e-15, 300)
    assert np.sqrt(one) == pytest.approx(np.sqrt(2 * 80e-15 / 40e-15) * 0.3217e-3, rel=1e-3)
    assert noise.ktc_variance(40e-15, 40e-15, 40e-15, 40e-15, 300) == pytest.approx(one / 2, rel=1e-9)


def test_ktc_rejects_nonsense():
    with pytest.raises(ValueError):
        noise.ktc_rms(0, 300)
    with pytest.raises(ValueError):
        noise.ktc_rms(40e-15, -1)


# weights

def test_flat_input_weights_sum_to_one():
    weights = noise.coi2_weights()
    assert weights.sum() == pytest.approx(1, abs=1e-12)
    assert weights[0] == pytest.approx(96 * weights[-1])
    assert np.sum(weights**2) == pytest.approx(2 * 193 / (3 * 96 * 97), rel=1e-9)


def test_droop_lowers_the_signal_gain():
    weights = noise.coi2_weights()
    assert noise.signal_gain(weights, droop=1.0) == pytest.approx(1.0)
    assert noise.signal_gain(weights, droop=4 / 4.04) == pytest.approx(0.748, abs=0.002)
    assert noise.signal_gain(weights) < noise.signal_gain(weights, droop=4 / 4.04)


def noisy_loop(inputs, first, second):
    v1 = np.zeros_like(inputs)
    v2 = np.zeros_like(inputs)
    ones = np.zeros(inputs.shape)
    twice = np.zeros(inputs.shape)
    for n in range(loop.CYCLES):
        d = 2 * (v2 > 0) - 1
        v1, v2 = (v1 + loop.C1 * (inputs * loop.DROOP**n + first[:, n] - loop.VREF * d),
                  v2 + loop.C2 * (v1 + second[:, n]) - loop.B2 * loop.VREF * d)
        ones += d > 0
        twice += ones
    return twice


def test_weights_match_the_ideal_loop():
    random = np.random.default_rng(7)
    trials = 20000
    inputs = random.uniform(-0.5, 0.5, trials)
    quiet = np.zeros((trials, loop.CYCLES))
    sigma = 4e-3
    first = random.normal(0, sigma, quiet.shape)
    second = random.normal(0, sigma, quiet.shape)
    reference = noisy_loop(inputs, quiet, quiet)
    counts_per_volt = (noisy_loop(inputs + 1e-3, quiet, quiet).mean() - reference.mean()) / 1e-3

    weights = noise.coi2_weights()
    late = noise.late_weights(loop.C1)
    gain = noise.signal_gain(weights)
    # the regression reads a little high on int2, where the quantizer residue is larger than the signal
    for injected, at_first, at_second, expected, tolerance in ((first, first, quiet, weights, 0.03),
                                                                (second, quiet, second, late, 0.15)):
        change = noisy_loop(inputs, at_first, at_second) - reference
        slopes = np.linalg.lstsq(injected, change, rcond=None)[0] / counts_per_volt
        measured = np.sqrt(np.sum(slopes**2)) * sigma
        assert measured == pytest.approx(np.sqrt(np.sum(expected**2)) / gain * sigma, rel=tolerance)


# spectra

def test_white_density_gives_sum_of_squares():
    weights = noise.coi2_weights()
    freq = np.geomspace(1, 10e9, 401)
    variance = noise.weighted_variance(freq, np.full(freq.shape, 1e-16), weights, 100e-9)
    assert variance == pytest.approx(1e-16 * 10e9 * np.sum(weights**2), rel=0.01)


def test_flicker_counts_with_the_whole_sum():
    weights = noise.coi2_weights()
    freq = np.geomspace(1, 10e9, 401)
    flicker = np.where(freq <= 1e3, 1e-12 / freq, 0.0)
    variance = noise.weighted_variance(freq, flicker, weights, 100e-9)
    assert variance == pytest.approx(1e-12 * np.log(1e3), rel=0.03)


def test_current_on_a_capacitor_adds_per_cycle():
    period = 100e-9
    freq = np.geomspace(1e3, 100e9, 2001)
    current = 1e-30
    across = current / (2 * np.pi * freq * 1e-12) ** 2
    per_cycle = np.trapezoid(noise.increments(freq, across, period), freq)
    assert per_cycle == pytest.approx(current * period / 2 / 1e-12**2, rel=0.02)


@pytest.mark.parametrize("freq, psd", [
    ([1, 2, 3], [1, 2]),
    ([1, 3, 2], [1, 1, 1]),
    ([1, 2, 3], [1, np.nan, 1]),
    ([1, 2, 3], [1, -1, 1]),
    ([0, 2, 3], [1, 1, 1]),
])
def test_garbled_spectrum_fails(freq, psd):
    with pytest.raises(ValueError):
        noise.weighted_variance(freq, psd, noise.coi2_weights(), 100e-9)


# netlist and kit

def test_capacitors_from_the_netlist(tmp_path):
    area, perimeter = noise.kit_cmim(header(fake_kit(tmp_path), "cap_typ"))
    assert (area, perimeter) == (pytest.approx(1.5e-15), pytest.approx(40e-18))
    w, l = noise.cmim_size(INT1, "int1", "xcs1")
    assert (w, l) == (pytest.approx(5.11e-6), pytest.approx(5.11e-6))
    assert noise.cmim_capacitance(w, l, area, perimeter) == pytest.approx(39.99e-15, rel=1e-3)
    assert noise.cmim_capacitance(*noise.cmim_size(INT1, "int1", "xci1"), area, perimeter) == pytest.approx(
        267e-15, rel=0.01)


def test_corner_section_sets_the_area(tmp_path):
    corner_file = fake_kit(tmp_path)
    assert noise.kit_cmim(header(corner_file, "cap_bcs"))[0] == pytest.approx(1.35e-15)
    with pytest.raises(ValueError):
        noise.kit_cmim(header(corner_file, "cap_wcs"))
    with pytest.raises(ValueError):
        noise.kit_cmim("* no kit here\n.temp 25\n")


@pytest.mark.parametrize("text, name", [
    ("", "xcs1"),
    (INT1.replace(".ends int1\n", ""), "xcs1"),
    (INT1.replace("w=5.11u l=5.11u", "w=wide l=5.11u", 1), "xcs2"),
    (INT1.replace("xcd1 tp bdp cap_cmim", "xcd1 tp bdp rppd"), "xcd1"),
    (INT1, "xcs9"),
    (INT1.replace("xci2 vgn outn cap_cmim w=13.29u", "xci2 vgn outn cap_cmim w=13.29"), "xci2"),
])
def test_missing_or_garbled_netlist_fails(text, name):
    with pytest.raises(ValueError):
        noise.cmim_size(text, "int1", name)


def run_bench(tmp_path, netlist):
    env = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_TEMP="25", SIGNOFF_VDD="1.2", SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(netlist))
    (tmp_path / "header.spice").write_text(header(fake_kit(tmp_path), "cap_typ"))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_bench_fails_without_a_netlist(tmp_path):
    done = run_bench(tmp_path, tmp_path / "absent.spice")
    assert done.returncode != 0
    assert "vn_uv" not in done.stdout


def test_bench_fails_on_a_garbled_netlist(tmp_path):
    (tmp_path / "cells.spice").write_text(INT1.replace("xcs2 tn bsn cap_cmim w=5.11u l=5.11u\n", ""))
    done = run_bench(tmp_path, tmp_path / "cells.spice")
    assert done.returncode != 0
    assert "xcs2" in done.stderr
