"""Input-referred noise estimate of the modulator from kT/C and .noise of both integrators."""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import noise, spice  # noqa: E402

PERIOD = 100e-9
VCM = 0.55
VCMI = 0.30
# capacitors by name in a schematic, by their two nets in an extracted netlist
SAMPLING = {"p": (("xcs1", "tp bsp"), ("xcd1", "tp bdp")), "n": (("xcs2", "tn bsn"), ("xcd2", "tn bdn"))}
INTEGRATING = {"p": ("xci1", "vgp outp"), "n": ("xci2", "vgn outn")}
SWITCH_LENGTH = "0.13u"
SHOT = ("igs", "igd", "ibs", "ibd")
TAIL_MIN_UA = 1.0
VOCM_TOLERANCE = 0.1

# flicker slower than this is left to the offset, which drifts from row to row
LOWEST = 100.0


def capacitors(netlist, cell, area, perimeter):
    """Sampling, input and integrating capacitance of one integrator, each side."""
    parts = noise.instances(netlist, cell)

    def value(entry):
        name, nets = entry
        if name not in parts:
            found = [other for other, (nodes, model, _) in parts.items()
                     if model == "cap_cmim" and " ".join(nodes) == nets]
            if len(found) != 1:
                raise ValueError(f"{cell} has no capacitor {name}, and {len(found)} from {nets}")
            name = found[0]
        return noise.cmim_capacitance(*noise.cmim_size(netlist, cell, name), area, perimeter)

    sides = {}
    for side in ("p", "n"):
        signal, dac = (value(name) for name in SAMPLING[side])
        sides[side] = {"signal": signal, "dac": dac, "integrating": value(INTEGRATING[side])}
    return sides


def sorted_devices(netlist, cell):
    """Noise vector stems of the cell's MOS switches (xs*), other MOS and rppd resistors."""
    switches, others, resistors = [], [], []
    parts = noise.instances(netlist, cell)

    # an extracted netlist renumbers its devices, so there every minimum-length device counts as a
    # switch; the logic gates then join the switches, and their noise does not reach the summing nodes
    named = any(name.startswith("xs") for name in parts)
    for name, (_, model, params) in sorted(parts.items()):
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            stem = f"onoise_n.x{cell}.{name}.n{model}"
            switch = name.startswith("xs") if named else params.get("l") == SWITCH_LENGTH
            (switches if switch else others).append(stem)
        elif model == "rppd":
            resistors.append(f"onoise_n.x{cell}.{name}.nr1")
    if not switches or not others or not resistors:
        raise ValueError(f"{cell} lacks MOS switches named xs*, other MOS or rppd resistors")
    return switches, others, resistors


def deck_text(point, netlist, sides):
    # gate and junction shot noise goes apart, since it is a current that Ci integrates
    def split(cell, plot, data):
        switches, others, resistors = sorted_devices(netlist, cell)
        lines = [f"setplot {plot}", *(f"let {name} = 0*onoise_spectrum" for name in ("leak", "switched", "resistive"))]
        for stem in switches + others:
            lines.append(f"let shot = {' + '.join(f'{stem}_{source}^2' for source in SHOT)}")
            lines.append("let leak = leak + shot")
            if stem in switches:
                lines.append(f"let switched = switched + {stem}^2 - shot")
        lines += [f"let resistive = resistive + {stem}^2" for stem in resistors]
        lines.append(f"wrdata {data} onoise_spectrum^2 leak switched resistive")
        return lines

    # charge that the top plates keep when p2e opens, in volts of differential input
    def charge(k, cell):
        p, n = sides[cell]["p"], sides[cell]["n"]
        scale = (p["signal"] + n["signal"]) / 2
        terms = [(p["signal"] + p["dac"], "tp"), (-p["signal"], "bsp"), (-p["dac"], "bdp"),
                 (-(n["signal"] + n["dac"]), "tn"), (n["signal"], "bsn"), (n["dac"], "bdn")]
        sum_text = " ".join(f"{value / scale:+.6f}*v(x{cell}.{node})" for value, node in terms)
        return f"e{k}q charge{k} 0 vol='{sum_text}'"

    lines = [
        "int1 and int2 noise in the integrating phase",
        f".include {point['header']}",
        f".include {point['netlist']}",
        ".option sparse",
        f".param vcm={VCM}",
        "",
        "vdd vdd 0 {vdd}",
        *[f"v{name}s {name}s 0 {level}\nr{name} {name}s {name} 100 noisy=0\nc{name} {name} 0 100p"
          for name, level in (("vcm", "{vcm}"), ("vcmi", VCMI), ("vrefp", 0.95), ("vrefn", 0.15))],
        "",
        "vhi hi 0 {vdd}",
        *[f"xd{phase} vdd 0 {level} {phase} driver" for phase, level in (
            ("p1", 0), ("p1e", 0), ("p2", "hi"), ("p2e", "hi"), ("p1b", "hi"), ("p1eb", "hi"), ("p2b", 0),
            ("p2eb", 0), ("pd_n", "hi"), ("rst", 0), ("q", 0), ("qb", "hi"))],
        "",
        "vhrs hrs 0 {vcm+0.3}",
        "rhr hrs hr 1k",
        "xchr hr 0 cap_cmim w=51.6u l=51.6u",
        "vhss hss 0 {vcm-0.3}",
        "rhs hss hs 1k",
        "xchs hs 0 cap_cmim w=51.6u l=51.6u",
        "",
        "xbias vdd 0 pd_n vbn vbp bias",
        "vsup1 vdd vdd1 0",
        "xint1 vdd1 0 hr hs vrefp vrefn vcm vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb q qb rst pd_n vbn vbp o1p o1n int1",
        "xint2 vdd 0 o1p o1n vrefp vrefn vcm vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb q qb rst pd_n vbn vbp o2p o2n int2",
        "xqp 0 o2p 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        "xqn 0 o2n 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        "cw1 o1p 0 5f",
        "cw2 o1n 0 5f",
        "cw3 o2p 0 5f",
        "cw4 o2n 0 5f",
        "",
        "* input source of the noise command only",
        "vdummy dummy 0 dc 0 ac 1",
        "rdummy dummy 0 1k noisy=0",
        "",
        "* dc paths of the loop benches, noiseless because the clocked circuit has no such return",
    ]
    for k, out in ((1, ("o1p", "o1n")), (2, ("o2p", "o2n"))):
        cell = f"xint{k}"
        lines += [
            f"e{k}p l{k}p 0 vol='v({out[0]}) - v(vcm) + v(vcmi)'",
            f"r{k}p l{k}p {cell}.vgp 100meg noisy=0",
            f"e{k}n l{k}n 0 vol='v({out[1]}) - v(vcm) + v(vcmi)'",
            f"r{k}n l{k}n {cell}.vgn 100meg noisy=0",
            f"e{k}c l{k}c 0 vol='(v({out[0]}) + v({out[1]}))/2 - v(vcm) + v({cell}.vbpl)'",
            f"r{k}c l{k}c {cell}.cmc2 10meg noisy=0",
            f"e{k}m l{k}m 0 vol='(v({cell}.d1) + v({cell}.d2))/2'",
            f"r{k}m l{k}m {cell}.cm1 10meg noisy=0",
            *[f"r{k}r{j} {cell}.{node} l{k}m 10meg noisy=0" for j, node in enumerate(("r1a", "r1b", "r2a", "r2b"), 1)],
            f"r{k}b1 {cell}.bsp vcm 10meg noisy=0",
            f"r{k}b2 {cell}.bsn vcm 10meg noisy=0",
            f"e{k}i across{k} 0 vol='v({cell}.vgp) - v({out[0]}) - v({cell}.vgn) + v({out[1]})'",
            charge(k, f"int{k}"),
        ]
    lines += [
        "",
        ".control",
        "op",
        "let iint1_ua = i(vsup1)*1e6",
        "let vocm_v = (v(o1p) + v(o1n))/2",
        "let itail2_ua = @n.xint2.xmt.nsg13_lv_pmos[ids]*1e6",
        "let vocm2_v = (v(o2p) + v(o2n))/2",
        'echo "iint1_ua = $&iint1_ua"',
        'echo "vocm_v = $&vocm_v"',
        'echo "itail2_ua = $&itail2_ua"',
        'echo "vocm2_v = $&vocm2_v"',
        "noise v(charge1) vdummy dec 20 1 10g 1",
        *split("int1", "noise1", "charge1.txt"),
        "noise v(across1) vdummy dec 20 1 10g 1",
        *split("int1", "noise3", "across1.txt"),
        "noise v(charge2) vdummy dec 20 1 10g 1",
        *split("int2", "noise5", "charge2.txt"),
        "noise v(across2) vdummy dec 20 1 10g 1",
        *split("int2", "noise7", "across2.txt"),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def spectra(path):
    """Frequency and the total, shot, switch and rppd densities (V2/Hz) of one noise run."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as trouble:
        raise RuntimeError(f"cannot read {path}: {trouble}")
    if rows.shape[0] < 100 or rows.shape[1] != 8 or not np.all(np.isfinite(rows)):
        raise RuntimeError(f"{path} is not a noise spectrum of four densities")
    freq, total, shot, switched, resistive = rows[:, 0], rows[:, 1], rows[:, 3], rows[:, 5], rows[:, 7]
    if np.any(total <= 0) or np.any(shot < 0) or np.any(switched < -1e-3 * total) or np.any(resistive < 0):
        raise RuntimeError(f"{path} holds a negative or empty density")
    if not np.any(resistive > 0):
        raise RuntimeError(f"{path}: the rppd resistors make no noise")
    return freq, total, shot, np.clip(switched, 0, None), resistive


def integrator(point, sides, cell):
    """Per-cycle noise of one integrator, referred to its own input."""
    temp_k = point["temp"] + noise.ZERO_CELSIUS
    p, n = sides[cell]["p"], sides[cell]["n"]

    # both phases leave kT(Cs + Cdac) a side on the summing node
    ktc = 2 * noise.ktc_variance(p["signal"] + p["dac"], n["signal"] + n["dac"], p["signal"], n["signal"], temp_k)
    gain = (p["signal"] / p["integrating"] + n["signal"] / n["integrating"]) / 2
    freq, total, shot, switched, resistive = spectra(point["dir"] / f"charge{cell[-1]}.txt")
    keep = freq >= LOWEST
    ota = np.clip(total - shot - switched, 0, None)
    across_freq, _, across_shot, _, _ = spectra(point["dir"] / f"across{cell[-1]}.txt")
    leak = noise.increments(across_freq, across_shot, PERIOD) / gain**2
    return {"ktc": ktc, "gain": gain, "freq": freq[keep], "ota": ota[keep], "switched": switched[keep],
            "resistive": resistive[keep], "leak_freq": across_freq, "leak": leak}


def main():
    point = spice.point("noise", ("temp",))
    try:
        netlist = point["netlist"].read_text()
        header = point["header"].read_text()
        area, perimeter = noise.kit_cmim(header)
        deck = point["dir"] / "noise.sp"
        sides = {cell: capacitors(netlist, cell, area, perimeter) for cell in ("int1", "int2")}
        deck.write_text(deck_text(point, netlist, sides))
        values = spice.run(deck, point["dir"])
        if "Transient op" in (point["dir"] / "noise.log").read_text(errors="replace"):
            raise RuntimeError("the operating point needed ngspice's transient fallback")
        for name in ("iint1_ua", "vocm_v", "itail2_ua", "vocm2_v"):
            if name not in values:
                raise RuntimeError(f"ngspice printed no {name}")
        first = integrator(point, sides, "int1")
        second = integrator(point, sides, "int2")
    except (OSError, ValueError, RuntimeError) as trouble:
        raise SystemExit(f"noise: {trouble}")

    print(f"iint1_ua = {values['iint1_ua']:.3f}")
    print(f"vocm_v = {values['vocm_v']:.4f}")
    print(f"itail2_ua = {values['itail2_ua']:.3f}")
    print(f"vocm2_v = {values['vocm2_v']:.4f}")
    for tail, vocm in (("iint1_ua", "vocm_v"), ("itail2_ua", "vocm2_v")):
        if values[tail] < TAIL_MIN_UA or abs(values[vocm] - VCM) > VOCM_TOLERANCE:
            raise SystemExit(f"noise: dead operating point ({tail} {values[tail]:.2f}, {vocm} {values[vocm]:.3f})")

    weights = noise.coi2_weights()
    late = noise.late_weights(first["gain"])
    gain = noise.signal_gain(weights)
    ktc = np.sum(weights**2) * first["ktc"]
    ota = noise.weighted_variance(first["freq"], first["ota"], weights, PERIOD)
    leak = noise.weighted_variance(first["leak_freq"], first["leak"], weights, PERIOD)
    switched = noise.weighted_variance(first["freq"], first["switched"], weights, PERIOD)
    resistive = noise.weighted_variance(first["freq"], first["resistive"], weights, PERIOD)
    late_ktc = np.sum(late**2) * second["ktc"]
    late_ota = noise.weighted_variance(second["freq"], second["ota"], late, PERIOD)
    late_leak = noise.weighted_variance(second["leak_freq"], second["leak"], late, PERIOD)
    late_total = late_ktc + late_ota + late_leak
    total = ktc + ota + leak + late_total

    def microvolts(variance):
        return np.sqrt(variance) / gain * 1e6

    print("estimate from kT/C and from .noise of both integrators held in phi2, as ngspice has no periodic noise analysis")
    print(f"c1 = {first['gain']:.4f}")
    print(f"ktc_sample_uv = {np.sqrt(first['ktc']) * 1e6:.1f}")
    print(f"ktc_uv = {microvolts(ktc):.1f}")
    print(f"ota_uv = {microvolts(ota):.1f}")
    # simulated counterpart of the integrating-phase kT/C, shown beside it and not added
    print(f"switch_sim_uv = {microvolts(switched):.1f}")
    print(f"rppd_uv = {microvolts(resistive):.1f}")
    print(f"leak_uv = {microvolts(leak):.1f}")
    print(f"int2_uv = {microvolts(late_total):.1f}")
    print(f"vn_uv = {microvolts(total):.1f}")


if __name__ == "__main__":
    main()
