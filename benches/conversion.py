"""Whole-column conversion of five DC inputs, each on the first row after power-down release."""

import concurrent.futures
import functools
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import fit, loop, spice, waves  # noqa: E402

INPUTS = [-0.54, -0.27, 0.0, 0.27, 0.54]
VCM = 0.55
PERIOD = 100e-9
EDGE = 50.5e-9
ROW_START = 20
ROW_CYCLES = 123
RAMP = 1e-6
RELEASE = 1.5e-6
VCOLUMN_BIAS = 1.1
BOOST = 0.8
LANDING = 5e-3
LANDINGS = 4
RETRY_CAPS = (9.7e-9, 8.3e-9)
PASSES = 2
NUDGE = 0.01  # drain shift for a slope where all shifts share one deck and its step sequence
NUDGE_APART = 0.05  # the shift where each has a deck, large against the signal level's few millivolts of step noise between decks
MAX_STEP = 0.5  # largest drain correction in one pass, above the 0.34 V of a first pass at tt
FIRST_COUNTED = 21
LAST_COUNTED = 116
CYCLES = LAST_COUNTED - FIRST_COUNTED + 1
SETTLED = 0.01
TYPICAL = "tt"


@functools.cache
def tail_devices(netlist, cell):
    """Instances that carry a cell's first-stage tail current (gate vbpl, between vdd and tail).

    A drawn cell's devices are renumbered by its extraction and split into fingers, so they are
    found by their nets.
    """
    names, inside = [], False
    for line in pathlib.Path(netlist).read_text().lower().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and len(words) > 5 and words[0].startswith("x") and words[5] == "sg13_lv_pmos":
            drain, gate, source = words[1:4]
            if gate == "vbpl" and {drain, source} == {"vdd", "tail"}:
                names.append(words[0])
    if not names:
        raise RuntimeError(f"no tail device of {cell} in {netlist}")
    return tuple(names)


def wake_lines(point):
    """Vectors of each line that must settle after power-down release, summed where a line has several."""
    lines = {"vbn": ["v(xcol.vbn)"], "vbp": ["v(xcol.vbp)"]}
    for cell in ("int1", "int2"):
        lines[f"{cell}_tail"] = [f"@n.xcol.x{cell}.{name}.nsg13_lv_pmos[ids]"
                                 for name in tail_devices(point["netlist"], cell)]
    return lines


def wake_vectors(point):
    return " ".join(vector for vectors in wake_lines(point).values() for vector in vectors)


def rising(k, row=0):
    """Rising clock edge k of a row.

    Rows start three idle cycles after the sequencer's 120. Every two-row deck with rows 120 cycles
    apart stopped on a time step at cycle 22 of its second row; with 123 one deck of three ran to
    its end, and another still stopped at cycle 22 of its second row (Design failures).
    """
    return EDGE + (ROW_START + row * ROW_CYCLES + k) * PERIOD


def write_column(point):
    column = (ROOT / "blocks" / "column.spice").read_text().replace("$ROOT", str(ROOT))
    (point["dir"] / "column.spice").write_text(column)


def gate_level(point):
    """Pixel control level, boosted above vpix as a row driver does.

    With the gates at vpix, the floating diffusion and the photodiode charge only to about a
    threshold below it within their windows, and at ss_cold the column then tops out near 0.74 V.
    """
    return point["vpix"] + BOOST


def common(point):
    return "\n".join([
        f".include {point['header']}",
        f".include {point['netlist']}",
        f".include {ROOT / 'benches' / 'pixel.spice'}",
        f".param vpix={point['vpix']}",
        f".param vgate={gate_level(point):g}",
        "vbcol vbcol 0 %g" % VCOLUMN_BIAS,
    ])


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4e} {v:.5g}" for t, v in points) + ")"


def pulses(level, windows):
    wave = [(0.0, 0.0)]
    for start, stop in windows:
        wave += [(start, 0.0), (start + 1e-9, level), (stop, level), (stop + 1e-9, 0.0)]
    return pwl(wave)


def steps(levels):
    """A level a row, each changing four cycles ahead of its row."""
    wave = [(0.0, levels[0])]
    for row, level in enumerate(levels[1:], start=1):
        wave += [(rising(-4, row), wave[-1][1]), (rising(-4, row) + 1e-9, level)]
    return pwl(wave)


def pixel_lines(point, rows=1):
    """Supplies and the pixel's own controls for rows that start at cycle 0 of each."""
    gate = gate_level(point)
    return [
        f"vpix vpix 0 pwl(0 0 {RAMP:g} {{vpix}})",
        f"vrstpx rst_px 0 {pulses(gate, [(rising(-3, n) + 5e-9, rising(-1, n) - 5e-9) for n in range(rows)])}",
        f"vpdset pdset 0 {pulses(gate, [(rising(0, n) + 5e-9, rising(4, n) - 5e-9) for n in range(rows)])}",
        f"vtx tx 0 {pulses(gate, [(rising(4, n) + 5e-9, rising(6, n) - 5e-9) for n in range(rows)])}",
    ]


# the holds take the column level at the opening of shr (cycle 4) and of shs (half a cycle into 12)
def reset_at(row=0):
    return rising(4, row) - 2e-9


def signal_at(row=0):
    return rising(12, row) + PERIOD / 2 - 2e-9


def follower_map(point):
    """Column level against reset drain voltage, with the reset switch on, at this corner."""
    folder = point["dir"] / "pixel"
    folder.mkdir(exist_ok=True)
    deck = folder / "follower.sp"
    deck.write_text("\n".join([
        "pixel follower transfer",
        common(point),
        "vpix vpix 0 {vpix}",
        "vrd vrd 0 1.5",
        "vrst rst_px 0 {vgate}",
        "xpix vpix 0 vrd vrd rst_px 0 0 vbcol col pixel",
        "rleak col 0 1e12",
        ".control",
        "dc vrd 0.9 2.3 0.01",
        "wrdata follower.txt v(col)",
        ".endc",
        ".end",
    ]) + "\n")
    spice.run(deck, folder)
    rows = [line.split() for line in (folder / "follower.txt").read_text().splitlines() if line.strip()]
    drain = np.array([float(row[0]) for row in rows])
    level = np.array([float(row[1]) for row in rows])
    if len(drain) < 10 or np.any(np.diff(level) <= 0):
        raise RuntimeError("pixel follower map is short or not monotonic")
    return drain, level


def drain_for(level, mapping):
    drain, levels = mapping
    if not levels[0] <= level <= levels[-1]:
        raise RuntimeError(f"column level {level:.3f} V is outside the follower's range")
    return float(np.interp(level, levels, drain))


def row_levels(point, drains, name):
    """Reset and signal levels on the column as the holds take them, one pixel a drain pair.

    Each pixel drives its own holds through its own drivers, switched as the sequencer switches
    them, because the charge that the holds draw from a discharged state moves the levels by
    tens of millivolts.
    """
    folder = point["dir"] / "pixel"
    deck = folder / f"{name}.sp"
    vdd = point["vdd"]
    lines = [
        "pixel levels in the row's own timing",
        common(point),
        ".option rshunt=1e12",
        *pixel_lines(point),
        f"vdd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})",
        f"vshr shr_in 0 {pulses(vdd, [(rising(0), rising(4))])}",
        f"vshs shs_in 0 {pulses(vdd, [(rising(6), rising(12) + PERIOD / 2)])}",
    ]
    for k, (reset, diode) in enumerate(drains):
        lines += [f"vrd{k} vrd{k} 0 {reset:.6f}", f"vpd{k} vpd{k} 0 {diode:.6f}",
                  f"xpix{k} vpix 0 vrd{k} vpd{k} rst_px tx pdset vbcol col{k} pixel",
                  f"xdshr{k} vdd 0 shr_in shr{k} driver", f"xdshs{k} vdd 0 shs_in shs{k} driver",
                  f"xholds{k} vdd 0 col{k} shr{k} shs{k} hr{k} hs{k} holds"]
    lines += [".control", f"tran 10n {signal_at() + 10e-9:.4e} uic"]
    for k in range(len(drains)):
        lines += [f"meas tran reset{k} find v(col{k}) at={reset_at():.4e}",
                  f"meas tran signal{k} find v(col{k}) at={signal_at():.4e}"]
    lines += [".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    values = spice.run(deck, folder)
    try:
        return [(values[f"reset{k}"], values[f"signal{k}"]) for k in range(len(drains))]
    except KeyError as missing:
        raise RuntimeError(f"pixel levels: ngspice printed no {missing}")


def limited(step):
    """A drain correction scaled down to MAX_STEP, so that a slope read near a flat spot of the
    pixel cannot throw the drains out of its range."""
    return step * min(1.0, MAX_STEP / np.max(np.abs(step)))


def drains_for(point, inputs, cm=VCM):
    """First drain pairs for the inputs about their common level cm (one or one an input), with the
    levels' slopes against both drains.

    Two Newton passes on decks of pixels and holds alone; the column's own first cycles then
    correct the result, because the floating diffusion's level shifts by millivolts with the
    time steps that the rest of a deck forces. On the nominal models every pixel instance is
    alike, so one deck holds all three drain shifts of every input and they share its step
    sequence. On the kit's mismatch models each instance draws its own deviations, so a slope
    there would be the difference of two pixels: each pass then runs one deck a shift, all alike in
    their instances, so that each input's pixel takes the same deviations in all three. The signal
    level moves by a few millivolts between decks with their own step sequences, so the shift is
    then NUDGE_APART.
    """
    mapping = follower_map(point)
    targets = np.array([(c + u / 2, c - u / 2) for u, c in zip(inputs, np.broadcast_to(cm, len(inputs)))])
    drains = np.array([(drain_for(r, mapping), drain_for(s, mapping)) for r, s in targets])
    apart = "_mismatch" in point["header"].read_text()
    nudge = NUDGE_APART if apart else NUDGE
    shifts = np.array([(0, 0), (nudge, 0), (0, nudge)])
    for attempt in range(PASSES):
        if apart:
            decks = [(row_levels, point, list(drains + shift), f"levels{attempt}_{n}") for n, shift in enumerate(shifts)]
            levels = np.array(run_all(decks)).transpose(1, 0, 2)
        else:
            trials = [pair + shift for pair in drains for shift in shifts]
            levels = np.array(row_levels(point, trials, f"levels{attempt}")).reshape(len(inputs), 3, 2)
        slopes = [(levels[k, 1:] - levels[k, 0]).T / nudge for k in range(len(inputs))]
        drains = np.array([pair - limited(np.linalg.solve(slope, level[0] - target))
                           for pair, slope, level, target in zip(drains, slopes, levels, targets)])
    return [(tuple(pair), slope) for pair, slope in zip(drains, slopes)]


def corrected(point, folder, u, drains, slope, cap=None, cm=VCM):
    """Drains moved by what the column's own first cycles show, up to the signal sample, toward
    the input u about the common level cm.

    tstep alone caps the step in both decks, so the full run repeats these cycles exactly. The
    column's levels sit 12 to 37 mV from the pixel deck's. One correction leaves under 2 mV on the
    nominal models but 7 to 8 mV on some mismatch seeds, so the landing runs again until the
    levels it reads lie within LANDING of their targets. A landing still off after a correction
    shows that the pixel deck's slope does not fit the column's own pixel (on some mismatch seeds
    it even has the wrong sign), so the column's secant over that correction then replaces it
    along the step taken (Broyden's update). A landing within LANDING keeps the slope, because a
    secant over a step of a few millivolts would be mostly the time steps' own noise.
    """
    folder.mkdir(exist_ok=True)
    target = np.array([cm + u / 2, cm - u / 2])
    drains, slope, last = np.array(drains), np.array(slope), None
    for landing in range(LANDINGS):
        deck = folder / f"landing{landing}.sp"
        deck.write_text(deck_text(point, [(tuple(drains), False)], stop=signal_at() + 10e-9, cap=cap))
        values = spice.run(deck, folder)
        try:
            levels = np.array([values["col_reset"], values["col_signal"]])
        except KeyError as missing:
            raise RuntimeError(f"input {u:+.2f} V: the landing run printed no {missing}")
        landed = np.max(np.abs(levels - target)) < LANDING
        if last is not None and not landed:
            step, moved = drains - last[0], levels - last[1]
            slope = slope + np.outer(moved - slope @ step, step) / (step @ step)
        last = drains, levels
        drains = drains - limited(np.linalg.solve(slope, levels - target))
        if landed:
            break
    return tuple(float(d) for d in drains)


def deck_text(point, rows, stop=None, cap=None):
    """Deck of the column converting rows of (drain pair, force), the last row judged.

    A deck given an earlier stop only reads the last row's input.
    """
    vdd = point["vdd"]
    last = len(rows) - 1
    landing = stop is not None
    strobes = pulses(vdd, [(rising(0, n) - 50e-9, rising(0, n) + 40e-9) for n in range(len(rows))])
    forces = pulses(vdd, [(rising(0, n) - 50e-9, rising(13, n)) for n, (_, force) in enumerate(rows) if force])
    stop = rising(LAST_COUNTED + 2, last) if stop is None else stop
    measures = [
        f"meas tran t_pd when v(xcol.pd_n)={vdd / 2} rise=1 td={rising(11, last):.4e}",
        f"meas tran t_phi1 when v(xcol.p1)={vdd / 2} rise=1 td={rising(FIRST_COUNTED, last) - 20e-9:.4e}",
        f"meas tran isupply avg i(vdd) from={rising(FIRST_COUNTED, last):.4e} to={rising(LAST_COUNTED + 1, last):.4e}",
        f"meas tran repeat_level find v(repeat) at={rising(20, last):.4e}",
        * [f"meas tran {hold}_{edge} find v(xcol.{hold}) at={rising(cycle, last) - 2e-9:.4e}"
           for hold in ("hr", "hs") for edge, cycle in (("first", FIRST_COUNTED), ("last", LAST_COUNTED + 1))],
        * [f"meas tran row{n}_bit{k} find v(code{k}) at={rising(LAST_COUNTED + 2, n) - 1e-9:.4e}"
           for n in range(len(rows)) for k in range(10)],
        "wrdata wake.txt " + wake_vectors(point),
    ]
    lines = [
        "column conversion on the rows after power-down release",
        common(point),
        f".include {point['dir'] / 'column.spice'}",
        "* the powered-down detector floats by design; 1 TOhm to ground on every node keeps the",
        "* solver from losing them, and leaks about 1 pA a node, below the holds' own leakage",
        ".option rshunt=1e12",
        "* ngspice cuts trtol to 1 for any XSPICE device, which doubles the run; 7 is its own default",
        ".option xtrtol=7",
        "* KLU went through time steps at which Sparse stopped (Design failures, Time step too small at logic events)",
        ".option klu",
        f"vdd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})",
        * [f"v{name}s {name}s 0 {value}\nr{name} {name}s {name} 100\nc{name} {name} 0 100p"
           for name, value in (("vcm", 0.55), ("vcmi", 0.30), ("vrefp", 0.95), ("vrefn", 0.15), ("vth", 0.63))],
        "* the clock starts once the supply has ramped, since a clock edge at 0.8 us of the ramp stopped",
        "* ss_cold decks on a time step (Design failures, Clock during the supply ramp)",
        f"vclk clks 0 pulse(0 {vdd} {RAMP + 50e-9:g} 1n 1n 49n 100n)",
        "rclk clks clk 50",
        f"vrstn rst_n 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 1e-9:g} {vdd})",
        f"vrow row 0 {strobes}",
        f"vforce force 0 {forces}",
        *pixel_lines(point, len(rows)),
        f"vrd vrd 0 {steps([pair[0] for pair, _ in rows])}",
        f"vpd vpd 0 {steps([pair[1] for pair, _ in rows])}",
        "xpix vpix 0 vrd vpd rst_px tx pdset vbcol col pixel",
        "xcol vdd 0 col clk rst_n row force vcm vcmi vrefp vrefn vth",
        "+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid repeat column",
        ".control",
        "save v(col) v(valid) v(repeat) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)"
        " v(code7) v(code8) v(code9) v(xcol.pd_n) v(xcol.p1) v(xcol.hr) v(xcol.hs) i(vdd) " + wake_vectors(point),
        f"tran 10n {stop:.4e}" + (f" 0 {cap:g}" if cap else "") + " uic",
        f"meas tran col_reset find v(col) at={reset_at(last):.4e}",
        f"meas tran col_signal find v(col) at={signal_at(last):.4e}",
        * [f"meas tran row{n}_reset find v(col) at={reset_at(n):.4e}\nmeas tran row{n}_signal find v(col) at={signal_at(n):.4e}"
           for n in range(last) if not landing],
        * ([] if landing else measures),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settle_time(point, folder, t_pd, row):
    """Moment after t_pd from which the bias lines and both tail currents stay within 1 % of final.

    Each line is read once a cycle, 2 ns before the rising clock edge, where the switched
    capacitors are quiet. The fingers of a tail are summed by magnitude, since an extracted
    finger may have its drain and source exchanged.
    """
    lines = wake_lines(point)
    count = sum(len(vectors) for vectors in lines.values())
    table = np.loadtxt(folder / "wake.txt", ndmin=2)
    if table.shape[1] != 2 * count:
        raise RuntimeError(f"wake.txt has {table.shape[1]} columns, expected {2 * count}")
    instants = np.array([rising(k, row) - 2e-9 for k in range(12, LAST_COUNTED + 1)])
    latest, column = t_pd, 0
    for vectors in lines.values():
        values = np.zeros(len(instants))
        for _ in vectors:
            values += np.abs(np.interp(instants, table[:, 2 * column], table[:, 2 * column + 1]))
            column += 1
        latest = max(latest, waves.settled_from(instants, values, SETTLED))
    return latest


def convert(point, folder, u, rows, landing=LANDING, cap=None):
    """Run the rows and return the last row's figures and every row's code; u is the last row's input.

    With landing set, the last row's input must lie within it of u.
    """
    folder.mkdir(exist_ok=True)
    deck = folder / "conversion.sp"
    deck.write_text(deck_text(point, rows, cap=cap))
    values = spice.run(deck, folder)
    vdd = point["vdd"]
    last = len(rows) - 1
    needed = ["col_reset", "col_signal", "t_pd", "t_phi1", "isupply", "repeat_level",
              "hr_first", "hs_first", "hr_last", "hs_last",
              *[f"row{n}_bit{k}" for n in range(len(rows)) for k in range(10)],
              *[f"row{n}_{level}" for n in range(last) for level in ("reset", "signal")]]
    missing = [name for name in needed if name not in values]
    if missing:
        raise RuntimeError(f"input {u:+.2f} V: ngspice printed no {', '.join(missing)}")
    sampled = values["col_reset"] - values["col_signal"]
    if landing is not None and abs(sampled - u) > landing:
        raise RuntimeError(f"input {u:+.2f} V landed at {sampled:+.4f} V on the column, over {landing * 1e3:g} mV off")
    awake = max(values["t_phi1"], settle_time(point, folder, values["t_pd"], last))
    codes = [sum(1 << k for k in range(10) if values[f"row{n}_bit{k}"] > vdd / 2) for n in range(len(rows))]
    inputs = [values[f"row{n}_reset"] - values[f"row{n}_signal"] for n in range(last)] + [sampled]
    return {
        "u": sampled,
        "cm": (values["col_reset"] + values["col_signal"]) / 2,
        "code": codes[-1],
        "codes": codes,
        "inputs": inputs,
        "converted": values["repeat_level"] < vdd / 2,
        "wake_ns": (awake - values["t_pd"]) * 1e9,
        "iactive_ua": -values["isupply"] * 1e6,
        "cm_droop_mv": 1e3 * ((values["hr_last"] + values["hs_last"]) - (values["hr_first"] + values["hs_first"])) / 2,
        "decay": (values["hr_last"] - values["hs_last"]) / (values["hr_first"] - values["hs_first"]),
    }


def stepped(job, caps=(None, *RETRY_CAPS)):
    """Run job(cap) with each step cap of caps in turn (None for none) while ngspice stops on a
    time step.

    Such stops come at random instants from logic events (Design failures), and a different
    step sequence goes through them; the code then agrees with the input that its own run
    sampled. The note of a retry leaves out ngspice's own words, which signoff reads as a
    failure of the whole bench.
    """
    for attempt, cap in enumerate(caps):
        if attempt:
            step = f"the step capped at {cap:g} s" if cap else "no step cap"
            print(f"{stop}; run again with {step}", file=sys.stderr, flush=True)
        try:
            return job(cap)
        except RuntimeError as error:
            found = re.search(r"failed on (\S+) .*Timestep too small; time = (\S+),", str(error))
            if not found:
                raise
            stop = f"{found[1]} stopped on a time step at {float(found[2]) * 1e6:.3f} us"
            last = error
    raise last


def run_all(jobs):
    """Run (function, arguments...) jobs side by side; one failure ends the others."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(*job) for job in jobs]
        done, _ = concurrent.futures.wait(futures, return_when=concurrent.futures.FIRST_EXCEPTION)
        failed = [future for future in done if future.exception()]
        if failed:
            # report the run that failed, not one that stop_all ended
            spice.stop_all()
            raise failed[0].exception()
        return [future.result() for future in futures]


def chosen_inputs():
    text = os.environ.get("CONVERSION_INPUTS", "").strip()
    return [float(word) for word in text.split()] if text else INPUTS


def typical_rows(point):
    """The row history and the dark pixel, judged at the typical corner on the five bench inputs.

    Their decks run beside the conversions, since as benches of their own they would start only
    once every det_trip sample had, and end the whole run.
    """
    mismatch = "_mismatch" in point["header"].read_text()
    if point["name"] != TYPICAL or "CONVERSION_INPUTS" in os.environ or mismatch:
        return []
    import dark_pixel
    import row_history
    return [row_history, dark_pixel]


def main():
    point = spice.point("conversion", ("vdd", "vpix"))
    inputs = chosen_inputs()
    write_column(point)
    first = drains_for(point, inputs)

    def landed(k, u, cap):
        folder = point["dir"] / f"input{k}"
        pair = corrected(point, folder, u, *first[k], cap=cap)
        return convert(point, folder, u, [(pair, False)], cap=cap)

    jobs = [(stepped, lambda cap, k=k, u=u: landed(k, u, cap)) for k, u in enumerate(inputs)]
    extras = [(bench, bench.jobs(point)) for bench in typical_rows(point)]
    done = run_all(jobs + [job for _, each in extras for job in each])
    results = done[:len(jobs)]
    start = len(jobs)
    for bench, each in extras:
        bench.report(done[start:start + len(each)])
        start += len(each)
    for k, result in enumerate(results):
        print(f"input{k}_v = {result['u']:.6f}")
        print(f"code{k} = {result['code']}")
        print(f"ideal{k} = {loop.ideal_code(result['u'])}")
    flagged = sum(result["converted"] for result in results)
    print(f"flagged_rows = {flagged}")
    if flagged != len(results):
        raise SystemExit("conversion: a first row was not converted, so its code is stale")
    print(f"wake_ns = {max(r['wake_ns'] for r in results):.1f}")
    print(f"iactive_ua = {max(r['iactive_ua'] for r in results):.1f}")
    print(f"hold_cm_droop_mv = {max((r['cm_droop_mv'] for r in results), key=abs):.3f}")

    # the decay's logarithm over that of the modelled sharing, about the ratio of the charge-sharing capacitances
    ratios = [np.log(r["decay"]) / (CYCLES * np.log(loop.DROOP)) for r in results if abs(r["u"]) > 0.2]
    if ratios:
        print(f"hold_gain_ratio = {max(ratios, key=lambda ratio: abs(ratio - 1)):.4f}")
    if len(results) >= 3:
        sampled = [r["u"] for r in results]
        codes = [r["code"] for r in results]
        print(f"gain = {fit.gain(sampled, codes):.4f}")
        print(f"inl_lsb = {fit.residual_lsb(sampled, codes):.3f}")


if __name__ == "__main__":
    # the row history and dark pixel modules import this one by name
    sys.modules["conversion"] = sys.modules["__main__"]
    main()
