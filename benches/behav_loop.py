import argparse
import math
import pathlib
import re
import resource
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import spicerun  # noqa: E402
from gusedge import codes  # noqa: E402
from measure import edges, phase, waveform  # noqa: E402

ROOT = spicerun.ROOT
BEHAV = ROOT / "spice" / "behav"
BLOCKS = ["ced", "pgen", "pmerge", "pfd", "cp", "lpf", "bias", "vcocell", "d2s", "outbuf",
          "presc23", "swallow", "toggle", "inverter", "ring"]
PSEL = {"low": (0, 1, 1), "middle": (1, 0, 0), "high": (0, 0, 0)}  # PSEL 6, 1 and 0
SAVED = ["refp", "divp", "vctrl", "vi", "phok", "clk"]
LOCK_COMPARISONS = 32
SETTLE_BOUND = 20e-12

# RING TABLE
# Band b's curve is placed at b + VBP on the input of one pwl table in GHz; the points of
# each band must lie inside (b - 0.25, b + 0.75), so that no band reads its neighbour.
CONTROL_SPAN = (-0.25, 0.74)


def placeholder_bands():
    """Band 3: 4 GHz at 0.32 V, -8 GHz/V, flat outside 0.10..0.55 V; band b is 1.2**(3-b) of it."""
    points = [(0.10, 5.76e9), (0.55, 2.16e9)]
    return {band: [(v, f * 1.2 ** (3 - band)) for v, f in points] for band in range(8)}


def ring_table_model(bands):
    """The .model line for spice/behav/ring.sp from {band: [(vbp, hz), ...]}."""
    control, frequency = [], []
    for band in range(8):
        points = sorted(bands[band])
        if points[0][0] <= CONTROL_SPAN[0] or points[-1][0] >= CONTROL_SPAN[1]:
            raise ValueError(f"band {band}: VBP points must lie inside {CONTROL_SPAN}")
        points = [(CONTROL_SPAN[0], points[0][1])] + points + [(CONTROL_SPAN[1], points[-1][1])]
        control += [band + v for v, _ in points]
        frequency += [f / 1e9 for _, f in points]
    return (".model ring_table pwl(x_array=[" + " ".join(f"{c:.4f}" for c in control) + "]\n"
            "+ y_array=[" + " ".join(f"{f:.6f}" for f in frequency) + "]\n"
            "+ input_domain=0.01 fraction=TRUE limit=TRUE)\n")


def write_placeholder_table():
    text = ("* Placeholder until fitted: band 3 is 4 GHz at VBP 0.32 V and -8 GHz/V, flat outside "
            "0.10 to 0.55 V;\n* band b is band 3 times 1.2**(3-b). Input is band + VBP, output GHz.\n")
    (BEHAV / "ring_table.sp").write_text(text + ring_table_model(placeholder_bands()))


def table_kvco(path, band, vbp):
    """|df/dVBP| (Hz/V) of a ring_table file at one band and VBP."""
    text = pathlib.Path(path).read_text()
    arrays = [re.search(rf"{name}=\[([^\]]*)\]", text) for name in ("x_array", "y_array")]
    if not all(arrays):
        raise ValueError(f"{path}: no x_array/y_array")
    x, y = (np.array([float(v) for v in found.group(1).split()]) for found in arrays)
    where = np.searchsorted(x, band + vbp) - 1
    return abs((y[where + 1] - y[where]) / (x[where + 1] - x[where])) * 1e9


# REFERENCE
def reference_edges(period, duty, stop, step_time, step, first=1e-9):
    """(time, rising) of every CLK edge; edges from step_time on are late by step."""
    edges = []
    start = first
    while start < stop:
        for when, rising in ((start, True), (start + duty * period, False)):
            edges.append((when + (step if when >= step_time else 0.0), rising))
        start += period
    return [edge for edge in edges if edge[0] < stop]


def clock_pwl(edges, vdd, ramp, invert=False):
    """PWL text of a clock whose linear ramps take ramp seconds from 0 to 100%."""
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, low)]
    for when, rising in edges:
        start, end = (low, high) if rising else (high, low)
        points += [(when - ramp / 2, start), (when + ramp / 2, end)]
    return " ".join(f"{t * 1e12:.3f}p {v:.4g}" for t, v in points)


# DECK
def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def deck(args):
    corner = spicerun.corners()[args.corner]
    vdd = corner["vdd"]
    entry = codes.codes(args.output_hz, double_edge=True)
    band = bits(args.band, 3)
    divm = codes.divm_bits(entry["divm"])
    psel = PSEL[args.psel]
    period = 1 / codes.REFERENCE_HZ
    edges = reference_edges(period, args.duty, args.stop, args.step_time, args.step_ps * 1e-12)
    ramp = 50e-12 / 0.6

    level = {1: "{vdd}", 0: "0"}
    # Bridge events that land within rounding of a time point stalled ngspice in 1e-22 s steps;
    # minbreak merges breakpoints closer than 1 fs.
    lines = [spicerun.header(args.corner), ".param mm=0", ".option method=trap minbreak=1e-15"]
    lines += [f".include {BEHAV / (block + '.sp')}" for block in BLOCKS if block != "lpf"]
    lines.append(f".include {args.lpf}")
    lines.append(f".include {args.ring_table}")
    lines += [
        "",
        "* SUPPLY AND CONTROLS",
        "Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        f"Ven EN 0 {level[1]}",
        f"Vmode MODE_DE 0 {level[entry['mode_de']]}",
        f"Vcken CKEN 0 {level[1]}",
    ]
    lines += [f"Vband{i} BAND{i} 0 {level[b]}" for i, b in enumerate(band)]
    lines += [f"Vdivm{i} DIVM{i} 0 {level[b]}" for i, b in enumerate(divm)]
    lines.append(f"Vdivs DIVS 0 {level[entry['divs']]}")
    lines += [f"Vicpi{i} ICPI{i} 0 {level[b]}" for i, b in enumerate(bits(args.icpi, 5))]
    lines += [f"Vicpp{i} ICPP{i} 0 {level[b]}" for i, b in enumerate(bits(args.icpp, 5))]
    lines += [f"Vpsel{i} PSEL{i} 0 {level[b]}" for i, b in enumerate(psel)]
    release = args.release
    lines.append(f"Vpreset PRESET 0 pwl(0 {vdd} {release * 1e9:.3f}n {vdd} {release * 1e9 + 0.02:.3f}n 0)")
    lines += [
        "",
        "* REFERENCE",
        "* 50 ps 20-80% edges through 100 ohm; 0.5 fF stands for the comparator inputs",
        f"Vclk clk_src 0 pwl({clock_pwl(edges, vdd, ramp)})",
        f"Vclkb clkb_src 0 pwl({clock_pwl(edges, vdd, ramp, invert=True)})",
        "Rclk clk_src CLK 100",
        "Rclkb clkb_src CLKB 100",
        "Cclk CLK VSS 0.5f",
        "Cclkb CLKB VSS 0.5f",
        "",
    ]
    if args.top:
        lines += [
            "* LOOP (spice/top.sp)",
            f".include {ROOT / 'spice' / 'top.sp'}",
            "Xtop CLK CLKB EN MODE_DE BAND0 BAND1 BAND2 DIVM0 DIVM1 DIVS",
            "+ ICPI0 ICPI1 ICPI2 ICPI3 ICPI4 ICPP0 ICPP1 ICPP2 ICPP3 ICPP4 PRESET PSEL0 PSEL1 PSEL2 CKEN",
            "+ CLKOUT DIVPRE PHOK VDD VSS top",
        ]
        nodes = {"refp": "xtop.refp", "divp": "xtop.divp", "vctrl": "xtop.vctrl", "vi": "xtop.vi"}
    else:
        lines += [
            "* REFERENCE PATH",
            "Xced_r CLK CLKB ckr VDD VSS ced",
            "Xced_f CLKB CLK ckf VDD VSS ced",
            "Xpgen_r ckr VDD pr VDD VSS pgen",
            "Xpgen_f ckf MODE_DE pf VDD VSS pgen",
            "Xpmerge pr pf refp VDD VSS pmerge",
            "",
            "* DIVIDER PATH",
            "Xdivinv div divb VDD VSS inverter",
            "Xced_d div divb ckd VDD VSS ced",
            "Xpgen_d ckd VDD pd VDD VSS pgen",
            "Xpmerge_d pd VSS divp VDD VSS pmerge",
            "",
            "* DETECTOR AND PUMPS",
            "Xpfd refp divp up upb dn dnb PHOK VDD VSS pfd",
            "Xcp up upb dn dnb MODE_DE ICPI0 ICPI1 ICPI2 ICPI3 ICPI4 ICPP0 ICPP1 ICPP2 ICPP3 ICPP4",
            "+ PRESET PSEL0 PSEL1 PSEL2 vi vp VDD VSS cp",
            "Xlpf vi vp vctrl VDD VSS lpf",
            "",
            "* OSCILLATOR",
            "Xbias vctrl EN vbp vbn VDD VSS bias",
            "Xring vbp vbn BAND0 BAND1 BAND2 outp outm VDD VSS ring",
            "",
            "* DIVIDER",
            "Xd2s_div outp outm ckdiv VDD VSS d2s",
            "Xpresc ckdiv mc ckp VDD VSS presc23",
            "Xswallow ckp DIVM0 DIVM1 DIVS DIVPRE mc VDD VSS swallow",
            "Xmodeinv MODE_DE fallback VDD VSS inverter",
            "Xtoggle DIVPRE fallback div VDD VSS toggle",
            "",
            "* OUTPUT",
            "Xd2s_out outp outm ckout VDD VSS d2s",
            "Xoutbuf ckout CKEN CLKOUT VDD VSS outbuf",
        ]
        nodes = {"refp": "refp", "divp": "divp", "vctrl": "vctrl", "vi": "vi"}
    nodes.update({"phok": "phok", "clk": "clk"})
    saved = " ".join(f"v({nodes[name]})" for name in SAVED)
    lines += [
        "Cclkout CLKOUT VSS 10f",
        "",
        f".tran 1p {args.stop * 1e9:.3f}n 0 1p",
        ".control",
        f"save {saved}",
        "run",
        f"write {args.name}.raw {saved}",
        "rusage all",
        ".endc",
        ".end",
    ]
    meta = {"edges": edges, "vdd": vdd, "n": entry["n"], "entry": entry}
    return "\n".join(lines) + "\n", meta


# PHASE ERROR
def split_by_edge(pulses, clk_edges):
    """REFP pulse times made by CLK rising edges and by CLK falling edges (the latest edge before each)."""
    times = np.array([edge[0] for edge in clk_edges])
    rising = np.array([edge[1] for edge in clk_edges])
    source = np.searchsorted(times, pulses) - 1
    if np.any(source < 0):
        raise ValueError("a REFP pulse comes before the first CLK edge")
    return pulses[rising[source]], pulses[~rising[source]]


# CONTINUOUS-TIME LOOP
def filter_values(path, corner):
    """R1, C1 and C2 of an lpf file written {value*rscale} and {value*cscale}, scaled to the corner."""
    units = {"": 1.0, "k": 1e3, "meg": 1e6, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    text = pathlib.Path(path).read_text()
    values = {}
    for name in ("R1", "C1", "C2"):
        found = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)(meg|[kunpf]?)\*[rc]scale\}}", text,
                          re.MULTILINE | re.IGNORECASE)
        if not found:
            raise ValueError(f"{path}: no line '{name} a b {{value*scale}}'")
        values[name] = float(found.group(1)) * units[found.group(2).lower()]
    params = spicerun.corners()[corner]["params"]
    return values["R1"] * params["rscale"], values["C1"] * params["cscale"], values["C2"] * params["cscale"]


def open_loop(f, r, c1, c2, i_int, i_prop, kvco, n, delay=0.0):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    cs = c1 * c2 / (c1 + c2)
    z = (i_prop * (1 + s * r * c1) + i_int) / (s * (c1 + c2) * (1 + s * r * cs))
    return z * kvco / (s * n) * np.exp(-s * delay)


def loop_figures(args, iref, vctrl):
    r, c1, c2 = filter_values(args.lpf, args.corner)
    i_int = args.icpi * iref / 8 + 1e-6
    i_prop = args.icpp * iref / 8 + 1e-6
    kvco = table_kvco(args.ring_table, args.band, vctrl)
    n = codes.codes(args.output_hz)["n"]
    f = np.logspace(4, 9.5, 20000)
    figures = {}
    # half a comparison period of delay stands for the detector's sampling
    for label, delay in (("", 0.0), ("_sampled", 0.5 / (2 * codes.REFERENCE_HZ))):
        gain = open_loop(f, r, c1, c2, i_int, i_prop, kvco, n, delay)
        cross = np.nonzero(np.abs(gain) < 1)[0][0]
        fc = f[cross]
        closed = np.abs(gain / (1 + gain))
        db = 20 * np.log10(closed)
        figures["fc_mhz" + label] = fc / 1e6
        figures["pm_deg" + label] = 180 + math.degrees(np.angle(gain[cross]))
        figures["peaking_db" + label] = max(0.0, float(db.max()))
        figures["bw_mhz" + label] = f[np.nonzero(db >= -3)[0][-1]] / 1e6
    figures["kvco_ghz_per_v"] = kvco / 1e9
    figures["r_kohm"], figures["c1_pf"], figures["c2_pf"] = r / 1e3, c1 * 1e12, c2 * 1e12
    figures["zero_mhz"] = (i_int + i_prop) / (2 * math.pi * i_prop * r * c1) / 1e6
    figures["pole_mhz"] = 1 / (2 * math.pi * r * c1 * c2 / (c1 + c2)) / 1e6
    return figures


def step_damping(pairs, step_time, step):
    """Overshoot of the pair mean beyond zero after a reference step, and the damping it implies."""
    after = pairs.error[pairs.time > step_time]
    if after.size == 0 or step == 0:
        return math.nan, math.nan
    # A late reference edge makes DIVP early: the error jumps to -step and returns through zero.
    overshoot = max(0.0, float(np.max(after * np.sign(step))) / abs(step))
    if overshoot <= 0:
        return 0.0, 1.0
    log = math.log(overshoot)
    return overshoot, -log / math.sqrt(math.pi**2 + log**2)


def plot(path, wave, pairs, single, release, step_time, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = wave["vctrl"].time
    keep = slice(None, None, max(1, len(t) // 20000))
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 6))
    top.plot(t[keep] * 1e6, wave["vctrl"].value[keep], lw=0.8, label="VCTRL")
    top.plot(t[keep] * 1e6, wave["vi"].value[keep], lw=0.8, label="VI")
    top.set_ylabel("V")
    top.legend(loc="best")
    top.grid(True, alpha=0.3)
    bottom.plot(single.time * 1e6, single.error * 1e12, ".", ms=1.5, color="0.6", label="each comparison")
    bottom.plot(pairs.time * 1e6, pairs.error * 1e12, lw=0.9, label="pair mean")
    span = max(250, 1.1 * float(np.max(np.abs(pairs.error))) * 1e12)
    bottom.set_ylim(-span, span)
    for ax in (top, bottom):
        ax.axvline(release * 1e6, color="k", lw=0.5, ls=":")
        if step_time < t[-1]:
            ax.axvline(step_time * 1e6, color="k", lw=0.5, ls="--")
    bottom.set_ylabel("DIVP - REFP (ps)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="best")
    bottom.grid(True, alpha=0.3)
    fig.suptitle(title)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description="Close the loop on the behavioural stand-ins and show lock.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=str(ROOT / "build" / "behav"))
    parser.add_argument("--name", default="behav_loop")
    parser.add_argument("--output-hz", type=float, default=4e9)
    parser.add_argument("--band", type=int, default=3)
    parser.add_argument("--icpi", type=int, default=1)
    parser.add_argument("--icpp", type=int, default=3)
    parser.add_argument("--psel", choices=sorted(PSEL), default="middle")
    parser.add_argument("--release", type=float, default=20e-9, help="PRESET falls (s)")
    parser.add_argument("--step-time", type=float, default=0.6e-6)
    parser.add_argument("--step-ps", type=float, default=200.0, help="reference edges late by this")
    parser.add_argument("--stop", type=float, default=1.2e-6)
    parser.add_argument("--duty", type=float, default=0.5)
    parser.add_argument("--ring-table", default=str(BEHAV / "ring_table.sp"))
    parser.add_argument("--lpf", default=str(BEHAV / "lpf.sp"), help="loop filter subcircuit to include")
    parser.add_argument("--top", action="store_true", help="instantiate spice/top.sp")
    parser.add_argument("--plot", default=None)
    parser.add_argument("--reuse", action="store_true", help="analyse the run folder's last raw file again")
    parser.add_argument("--write-placeholder-table", action="store_true")
    args = parser.parse_args()
    if args.write_placeholder_table:
        write_placeholder_table()
        return

    folder = pathlib.Path(args.folder)
    text, meta = deck(args)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.time()
    if args.reuse:
        log = (folder / f"{args.name}.log").read_text()
    else:
        log = spicerun.run(text, folder, args.name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    wall = time.time() - wall

    prefix = "xtop." if args.top else ""
    names = {name: f"v({prefix}{name})" if name in ("refp", "divp", "vctrl", "vi") else f"v({name})"
             for name in SAVED}
    traces = waveform.read_raw(folder / f"{args.name}.raw", names=list(names.values()))
    wave = {name: traces[vector] for name, vector in names.items()}
    points = len(wave["vctrl"].time)
    t = wave["vctrl"].time
    vdd = meta["vdd"]
    ref_times = edges.rising(t, wave["refp"].value, vdd / 2)
    div_times = edges.rising(t, wave["divp"].value, vdd / 2)
    ref_times = ref_times[(ref_times > args.release) & (ref_times < div_times[-1])]
    if len(ref_times) < 40 or len(div_times) < 40:
        raise SystemExit(f"too few detector pulses: {len(ref_times)} REFP, {len(div_times)} DIVP")
    rise, fall = split_by_edge(ref_times, meta["edges"])
    pairs = phase.double_edge(rise, fall, div_times)
    single = phase.comparisons(ref_times, div_times)

    step = args.step_ps * 1e-12
    stepped = args.step_time < args.stop
    before_step = args.step_time if stepped else args.stop
    held = pairs.time < before_step
    lock_error = phase.lock_error(pairs.error[held], LOCK_COMPARISONS, double_edge_mode=True)
    settle = phase.settling_time(pairs.time[held], pairs.error[held], SETTLE_BOUND, start=args.release)
    vctrl_lock = float(np.interp(before_step - 10e-9, t, wave["vctrl"].value))
    iref = 15e-6 * (max(vdd - vctrl_lock - 0.20, 0) / 0.18) ** 2
    figures = loop_figures(args, iref, vctrl_lock)

    print(f"run: {folder / args.name}.sp, corner {args.corner}, band {args.band}, "
          f"N = {meta['n']}, ICPI {args.icpi}, ICPP {args.icpp}, preset {args.psel}, "
          f"{'spice/top.sp' if args.top else 'generated loop'}")
    print("phase error: mean of each rising/falling comparison pair (measure/phase.py), DIVP - REFP")
    print(f"first_error_ps = {single.error[0] * 1e12:.1f}  (first comparison after PRESET release)")
    print(f"lock_error_ps = {lock_error * 1e12:.3f}  (last {LOCK_COMPARISONS} comparisons before the step)")
    print(f"settle_ns = {settle * 1e9:.2f}  (from PRESET release until |pair mean| stays within 20 ps)")
    print(f"vctrl_lock_v = {vctrl_lock:.4f}")
    quiet = (t > before_step - 100e-9) & (t < before_step)
    print(f"phok_min_v = {wave['phok'].value[quiet].min():.3f}  (100 ns before the step)")
    if stepped:
        settle_step = phase.settling_time(pairs.time, pairs.error, 0.1 * abs(step), start=args.step_time)
        tail_error = phase.lock_error(pairs.error, LOCK_COMPARISONS, double_edge_mode=True)
        overshoot, zeta = step_damping(pairs, args.step_time, step)
        print(f"step_ps = {args.step_ps:.1f}  at {args.step_time * 1e9:.0f} ns")
        print(f"step_settle_ns = {settle_step * 1e9:.2f}  (until |pair mean| stays within 10% of the step)")
        print(f"step_overshoot_pct = {overshoot * 100:.1f}  damping_from_overshoot = {zeta:.2f}")
        print(f"end_error_ps = {tail_error * 1e12:.3f}  (last 32 comparisons of the run)")
    for key, value in figures.items():
        print(f"loop_{key} = {value:.3f}")
    print(f"iref_ua = {iref * 1e6:.2f}")
    print(f"time_points = {points}")
    if not args.reuse:
        print(f"cpu_s = {cpu:.1f}  wall_s = {wall:.1f}")
    for line in log.splitlines():
        if "Total analysis time" in line:
            print("ngspice: " + line.strip())
    title = (f"Behavioural loop at {args.corner}, {args.output_hz / 1e9:g} GHz double-edge, ICPI {args.icpi}, "
             f"ICPP {args.icpp} (benches/behav_loop.py)")
    plot(args.plot or folder / "lock_behav.png", wave, pairs, single, args.release, args.step_time, title)


if __name__ == "__main__":
    main()
