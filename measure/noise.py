"""Sampled-noise arithmetic of the incremental converter: kT/C, CoI2 weights and spectra."""

import re

import numpy as np

from . import loop

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def ktc_rms(capacitance, temp_k):
    """rms voltage of kT/C."""
    if capacitance <= 0 or temp_k <= 0:
        raise ValueError(f"kT/C needs a positive capacitance and temperature, got {capacitance} F and {temp_k} K")
    return np.sqrt(BOLTZMANN * temp_k / capacitance)


# netlist reading

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subckt_lines(text, cell):
    body = None
    for line in _logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            body = []
        elif body is not None and words[0] == ".ends":
            return body
        elif body is not None:
            body.append(line)
    raise ValueError(f"no complete .subckt {cell} in the netlist")


def instances(text, cell):
    """Instance name to (nodes, model, parameters) for one subcircuit."""
    found = {}
    for line in subckt_lines(text, cell):
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        params = {}
        plain = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = value
            else:
                plain.append(word.lower())
        if len(plain) < 2:
            raise ValueError(f"{cell}: instance line '{line}' has no nodes and model")
        found[words[0].lower()] = (plain[:-1], plain[-1], params)
    return found


def cmim_size(text, cell, name):
    """w and l (m) of one cap_cmim instance."""
    parts = instances(text, cell)
    if name not in parts:
        raise ValueError(f"{cell} has no capacitor {name}")
    _, model, params = parts[name]
    if model != "cap_cmim" or "w" not in params or "l" not in params:
        raise ValueError(f"{cell}.{name} is not a cap_cmim with w and l")
    w, l = spice_number(params["w"]), spice_number(params["l"])
    if not (0 < w < 1e-3 and 0 < l < 1e-3):
        raise ValueError(f"{cell}.{name} has an implausible size w={w} l={l}")
    return w, l


# kit capacitance

def kit_cmim(header_text):
    """Area (F/um2) and perimeter (F/um) capacitance of cap_cmim at the corner that a header selects."""
    match = re.search(r"^\s*\.lib\s+(\S*cornerCAP\.lib)\s+(\w+)", header_text, re.M | re.I)
    if not match:
        raise ValueError("the header selects no cornerCAP.lib section")
    corner_file, section = match.group(1), match.group(2).lower()
    with open(corner_file) as handle:
        corners = handle.read()
    block = re.search(r"^\.lib\s+" + re.escape(section) + r"\s*$(.*?)^\.endl", corners, re.M | re.I | re.S)
    if not block:
        raise ValueError(f"{corner_file} has no section {section}")
    area = re.search(r"cap_carea\s*=\s*([^\s]+)", block.group(1), re.I)
    if not area:
        raise ValueError(f"section {section} sets no cap_carea")
    factors = [spice_number(part) for part in area.group(1).split("*")]
    with open(re.sub(r"cornerCAP\.lib$", "capacitors_mod.lib", corner_file)) as handle:
        models = handle.read()
    sidewall = re.search(r"\.model\s+cmim_core\s+c\s*\(([^)]*)\)", models, re.I)
    perimeter = re.search(r"cjsw\s*=\s*([^\s)]+)", sidewall.group(1), re.I) if sidewall else None
    if not perimeter:
        raise ValueError("capacitors_mod.lib gives no CJSW for cmim_core")
    return float(np.prod(factors)), spice_number(perimeter.group(1))


def cmim_capacitance(w, l, area, perimeter):
    """Capacitance of a w by l (m) cap_cmim, as the kit's model adds area and sidewall."""
    w_um, l_um = w * 1e6, l * 1e6
    return area * w_um * l_um + perimeter * 2 * (w_um + l_um)


# integrator figures

def ktc_variance(sampling_p, sampling_n, signal_p, signal_n, temp_k):
    """Input-referred variance (V2) of one kT/C event on both sides of a differential sampler.

    sampling_* is the capacitance on each side's top plate when its switch opens, signal_* the part
    of it that carries the input, which reaches each side at half the differential value.
    """
    charge = BOLTZMANN * temp_k * (sampling_p + sampling_n)
    gain = (signal_p + signal_n) / 2
    return charge / gain**2


# decimation

def coi2_weights(cycles=loop.CYCLES):
    """Weight of each sample in the CoI2 count, normalized so a flat input sums to one."""
    if cycles < 1:
        raise ValueError("at least one cycle")
    weights = np.arange(cycles, 0, -1, dtype=float)
    return weights / weights.sum()


def late_weights(c1, cycles=loop.CYCLES):
    """Weights of noise at int2's input on the same scale, flat and larger by 1/c1.

    int2 sees that noise through c2 where int1 sees the input through c1 c2, so it carries no ramp
    of its own and is first-order shaped against the input.
    """
    if c1 <= 0:
        raise ValueError("c1 must be positive")
    return np.full(cycles, 1 / c1) / (cycles * (cycles + 1) / 2)


def signal_gain(weights, droop=loop.DROOP):
    """Gain of the weighted sum for a held input that droops by a factor each cycle."""
    return float(np.sum(weights * droop ** np.arange(len(weights))))


def weighted_variance(freq, psd, weights, period):
    """Variance of sum(w[n] x(n T)) for a stationary x with one-sided density psd (V2/Hz) at freq.

    Below half the sampling rate the weights' own response |W(f)|^2 is applied on a fine grid, so
    flicker noise counts with the full (sum w)^2. Above it |W|^2 is replaced by its mean, sum w^2.
    Nothing below the first frequency counts.
    """
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    weights = np.asarray(weights, dtype=float)
    if freq.ndim != 1 or freq.shape != psd.shape or len(freq) < 2:
        raise ValueError("freq and psd must be two lists of one length, at least two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(psd))) or np.any(psd < 0) or freq[0] <= 0:
        raise ValueError("the spectrum must be finite, non-negative and above 0 Hz")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must rise")

    logs = np.log(np.maximum(psd, 1e-300))

    def density(points):
        return np.exp(np.interp(np.log(points), np.log(freq), logs))

    half = 0.5 / period
    top = min(half, freq[-1])
    grid = np.union1d(np.geomspace(freq[0], top, 2000), np.linspace(freq[0], top, 20001))
    phase = np.exp(-2j * np.pi * np.outer(grid * period, np.arange(len(weights))))
    response = np.abs(phase @ weights) ** 2
    total = np.trapezoid(density(grid) * response, grid)

    if freq[-1] > half:
        above = np.union1d([half], freq[freq > half])
        total += np.sum(weights**2) * np.trapezoid(density(above), above)
    return float(total)


def increments(freq, psd, period):
    """Density of x(nT) - x((n-1)T), for a quantity that accumulates (a current on a capacitor)."""
    freq = np.asarray(freq, dtype=float)
    return np.asarray(psd, dtype=float) * 4 * np.sin(np.pi * freq * period) ** 2
