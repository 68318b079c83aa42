"""Whole-column conversion of five DC inputs, each the second of two rows from power-down."""

import concurrent.futures
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import fit, spice  # noqa: E402

INPUTS = [-0.54, -0.27, 0.0, 0.27, 0.54]
OPPOSITE = 0.6
VCM = 0.55
PERIOD = 100e-9
EDGE = 50.5e-9
FIRST_ROW = 20
RAMP = 1e-6
RELEASE = 1.5e-6
ROW_CYCLES = 120
VCOLUMN_BIAS = 1.1


def rising(k):
    return EDGE + k * PERIOD


def write_column(point):
    column = (ROOT / "blocks" / "column.spice").read_text().replace("$ROOT", str(ROOT))
    (point["dir"] / "column.spice").write_text(column)


def common(point):
    return "\n".join([
        f".include {point['header']}",
        f".include {point['netlist']}",
        f".include {ROOT / 'benches' / 'pixel.spice'}",
        f".include {point['dir'] / 'column.spice'}",
        f".param vpix={point['vpix']}",
        "vbcol vbcol 0 %g" % VCOLUMN_BIAS,
    ])


def follower_map(point):
    """Column level against reset drain voltage, with the reset switch on, at this corner."""
    folder = point["dir"] / "pixel"
    folder.mkdir(exist_ok=True)
    deck = folder / "pixel.sp"
    deck.write_text("\n".join([
        "pixel follower transfer",
        common(point),
        "vpix vpix 0 {vpix}",
        "vrd vrd 0 1.5",
        "vrst rst_px 0 {vpix}",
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
    drain = [float(row[0]) for row in rows]
    level = [float(row[1]) for row in rows]
    if len(drain) < 10 or any(b <= a for a, b in zip(level, level[1:])):
        raise RuntimeError("pixel follower map is short or not monotonic")
    return drain, level


def drain_for(level, mapping):
    drain, levels = mapping
    if not levels[0] <= level <= levels[-1]:
        raise RuntimeError(f"column level {level:.3f} V is outside the follower's range")
    for k in range(len(levels) - 1):
        if levels[k] <= level <= levels[k + 1]:
            share = (level - levels[k]) / (levels[k + 1] - levels[k])
            return drain[k] + share * (drain[k + 1] - drain[k])


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4e} {v:.5g}" for t, v in points) + ")"


def deck_text(point, mapping, rows):
    vdd = point["vdd"]
    vpix = point["vpix"]
    starts = [FIRST_ROW + n * ROW_CYCLES for n in range(len(rows))]
    changes = [0.0] + [rising(s - 4) for s in starts[1:]]

    def steps(levels):
        wave = [(0.0, levels[0])]
        for change, level in zip(changes[1:], levels[1:]):
            wave += [(change, wave[-1][1]), (change + 1e-9, level)]
        return pwl(wave)

    drains = steps([drain_for(VCM + u / 2, mapping) for u in rows])
    diodes = steps([drain_for(VCM - u / 2, mapping) for u in rows])

    def pulses(level, windows):
        wave = [(0.0, 0.0)]
        for start, stop in windows:
            wave += [(start, 0.0), (start + 1e-9, level), (stop, level), (stop + 1e-9, 0.0)]
        return pwl(wave)

    reset = [(rising(s - 3) + 5e-9, rising(s - 1) - 5e-9) for s in starts]
    preset = [(rising(s) + 5e-9, rising(s + 4) - 5e-9) for s in starts]
    transfer = [(rising(s + 4) + 5e-9, rising(s + 6) - 5e-9) for s in starts]
    strobes = [(rising(s) - 50e-9, rising(s) + 40e-9) for s in starts]
    stop = rising(starts[-1] + ROW_CYCLES - 1)
    last = starts[-1]

    lines = [
        "column conversion of one input after an opposite full-scale row",
        common(point),
        "* the powered-down detector floats by design; 1 TOhm to ground on every node keeps the",
        "* solver from losing them, and leaks about 1 pA a node, below the holds' own leakage",
        ".option rshunt=1e12",
        "* ngspice cuts trtol to 1 for any XSPICE device, which doubles the run; 7 is its own default",
        ".option xtrtol=7",
        f"vdd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})",
        f"vpix vpix 0 pwl(0 0 {RAMP:g} {{vpix}})",
        * [f"v{name}s {name}s 0 {value}\nr{name} {name}s {name} 100\nc{name} {name} 0 100p"
           for name, value in (("vcm", 0.55), ("vcmi", 0.30), ("vrefp", 0.95), ("vrefn", 0.15), ("vth", 0.63))],
        f"vclk clks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)",
        "rclk clks clk 50",
        f"vrstn rst_n 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 1e-9:g} {vdd})",
        f"vrow row 0 {pulses(vdd, strobes)}",
        "vforce force 0 0",
        f"vrd vrd 0 {drains}",
        f"vpd vpd 0 {diodes}",
        f"vrstpx rst_px 0 {pulses(vpix, reset)}",
        f"vpdset pdset 0 {pulses(vpix, preset)}",
        f"vtx tx 0 {pulses(vpix, transfer)}",
        "xpix vpix 0 vrd vpd rst_px tx pdset vbcol col pixel",
        "xcol vdd 0 col clk rst_n row force vcm vcmi vrefp vrefn vth",
        "+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid repeat column",
        ".control",
        "save v(col) v(valid) v(repeat) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)"
        " v(code7) v(code8) v(code9) v(xcol.pd_n) v(xcol.p1) i(vdd)",
        f"tran 10n {stop:.4e} uic",
        f"meas tran col_reset find v(col) at={rising(last + 4) - 2e-9:.4e}",
        f"meas tran col_signal find v(col) at={rising(last + 12) - 50e-9 - 2e-9:.4e}",
        f"meas tran t_valid when v(valid)={vdd / 2} rise=1 td={rising(last + 100):.4e}",
        f"meas tran t_pd when v(xcol.pd_n)={vdd / 2} rise=1 td={rising(last + 11):.4e}",
        f"meas tran t_phi1 when v(xcol.p1)={vdd / 2} rise=1 td={rising(last + 21) - 20e-9:.4e}",
        f"meas tran isupply avg i(vdd) from={rising(last + 21):.4e} to={rising(last + 117):.4e}",
        f"meas tran repeat_level find v(repeat) at={rising(last + 20):.4e}",
        * [f"meas tran bit{k} find v(code{k}) at={rising(last + 118):.4e}" for k in range(10)],
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def convert(point, mapping, index, u):
    folder = point["dir"] / f"input{index}"
    folder.mkdir(exist_ok=True)
    deck = folder / "conversion.sp"
    deck.write_text(deck_text(point, mapping, [OPPOSITE if u <= 0 else -OPPOSITE, u]))
    values = spice.run(deck, folder)
    vdd = point["vdd"]
    needed = ["col_reset", "col_signal", "t_valid", "t_pd", "t_phi1", "isupply", "repeat_level",
              *[f"bit{k}" for k in range(10)]]
    missing = [name for name in needed if name not in values]
    if missing:
        raise RuntimeError(f"input {u:+.2f} V: ngspice printed no {', '.join(missing)}")
    code = sum(1 << k for k in range(10) if values[f"bit{k}"] > vdd / 2)
    return {
        "u": values["col_reset"] - values["col_signal"],
        "code": code,
        "converted": values["repeat_level"] < vdd / 2,
        "wake_ns": (values["t_phi1"] - values["t_pd"]) * 1e9,
        "iactive_ua": -values["isupply"] * 1e6,
    }


def main():
    point = spice.point("conversion", ("vdd", "vpix"))
    write_column(point)
    mapping = follower_map(point)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(INPUTS)) as pool:
        futures = [pool.submit(convert, point, mapping, index, u) for index, u in enumerate(INPUTS)]
        done, _ = concurrent.futures.wait(futures, return_when=concurrent.futures.FIRST_EXCEPTION)
        if any(future.exception() for future in done):
            spice.stop_all()
        results = [future.result() for future in futures]
    for k, result in enumerate(results):
        print(f"input{k}_v = {result['u']:.6f}")
        print(f"code{k} = {result['code']}")
    flagged = sum(result["converted"] for result in results)
    print(f"flagged_rows = {flagged}")
    if flagged != len(results):
        raise SystemExit("conversion: a changed row was not flagged, so its code is the previous row's")
    print(f"inl_lsb = {fit.residual_lsb([r['u'] for r in results], [r['code'] for r in results]):.3f}")
    print(f"wake_ns = {max(r['wake_ns'] for r in results):.1f}")
    print(f"iactive_ua = {max(r['iactive_ua'] for r in results):.1f}")


if __name__ == "__main__":
    main()
