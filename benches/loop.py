import argparse
import json
import math
import os
import pathlib
import re
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import spicerun, vco  # noqa: E402
from gusedge import codes, loopfilter  # noqa: E402
from measure import edges, phase, waveform  # noqa: E402

ROOT = spicerun.ROOT
BEHAV = ROOT / "spice" / "behav"
OUTPUT_HZ = 4e9
PERIOD = 1 / codes.REFERENCE_HZ
RAMP = 50e-12 / 0.6  # 50 ps from 20 to 80%
FC_HZ, ZERO_RATIO = 12e6, 9
PSEL = {0: (0, 0), 1: (1, 0), 2: (0, 1)}  # low, middle, high tap
STAND_INS = ["d2s", "presc23", "swallow", "toggle"]
LOCK_COMPARISONS = 32
SETTLE_BOUND = 20e-12
CORNER_MINUTES = 30


# OPERATING POINT
def filter_values(corner):
    """R, C1 and C2 of spice/lpf.sp, scaled to the corner's passives."""
    text = (ROOT / "spice" / "lpf.sp").read_text()
    values = {}
    for name in ("R1", "C1", "C2"):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)([kpfnu]?)\*", text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise ValueError(f"spice/lpf.sp: no {name} line of the form '{name} a b {{value*scale}}'")
        scale = {"": 1, "k": 1e3, "p": 1e-12, "f": 1e-15, "n": 1e-9, "u": 1e-6}[match.group(2).lower()]
        values[name] = float(match.group(1)) * scale
    params = spicerun.corners()[corner]["params"]
    return {"r": values["R1"] * params["rscale"], "c1": values["C1"] * params["cscale"],
            "c2": values["C2"] * params["cscale"]}


def operating_point(corner, folder):
    """Band, VCTRL and Kvco for 4 GHz from the oscillator bench's tuning curves at this corner."""
    curves = vco.tuning_curves(folder / "vco", corner=corner)
    best = vco.best_band(curves, OUTPUT_HZ)
    return curves, best


def reference_current(corner, vctrl, folder):
    """Current that the bias generator sinks from the pumps' IREF at a held VCTRL."""
    deck = [
        "Gusedge bias current into the pumps",
        spicerun.header(corner if not spicerun.under_signoff() else None),
        ".param mm=0",
        f".include {spicerun.cells(folder)}",
        "Vdd VDD 0 {vdd}",
        f"Vctrl vctrl 0 {vctrl:.5f}",
        "Ven en 0 {vdd}",
        "Xbias vctrl en vbp vbn ibias VDD 0 bias",
        "Vsense iref ibias 0",
        "Xcp 0 VDD 0 VDD iref 0 0 0 0 0 0 0 0 0 0 0 0 0 vi vp VDD 0 cp",
        f"Vvi vi 0 {vctrl:.5f}",
        f"Vvp vp 0 {vctrl:.5f}",
        ".op",
        ".control",
        "run",
        "let iref_ua = i(vsense)*1e6",
        "print iref_ua",
        ".endc",
        ".end",
    ]
    log = spicerun.run("\n".join(deck) + "\n", folder, "iref")
    return abs(spicerun.measures(log, ["iref_ua"])["iref_ua"]) * 1e-6


def pump_codes(loop):
    """5-bit codes for the integral and proportional pumps, one LSB being Iref/8, less the floor."""
    floor = 1e-6
    lsb = loop["iref"] / 8
    integral = min(31, max(1, round((loop["i_int"] - floor) / lsb)))
    proportional = min(31, max(1, round((loop["i_prop"] - floor) / lsb)))
    return integral, proportional


# DECK
def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def clock_pwl(clock_edges, vdd, invert=False):
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, low)]
    for when, rising in clock_edges:
        start, end = (low, high) if rising else (high, low)
        points += [(when - RAMP / 2, start), (when + RAMP / 2, end)]
    return " ".join(f"{t * 1e12:.3f}p {v:.4g}" for t, v in points)


def reference_edges(first, stop, duty=0.5, step_time=math.inf, step=0.0):
    """(time, rising) of each CLK edge from first on; edges from step_time on move by step."""
    out = []
    start = first
    while start < stop:
        for when, rising in ((start, True), (start + duty * PERIOD, False)):
            if when >= step_time:
                when += step
            if when < stop:
                out.append((when, rising))
        start += PERIOD
    return out


def loop_deck(title, corner, folder, settings, clock_edges, stop, stand_ins, initial, step=0.5e-12):
    vdd = spicerun.corners()[corner]["vdd"]
    level = {1: "{vdd}", 0: "0"}
    entry = codes.codes(OUTPUT_HZ, double_edge=True)
    cells = spicerun.cells(folder, drop=stand_ins)
    lines = [title, spicerun.header(None if spicerun.under_signoff() else corner), ".param mm=0",
             ".option method=trap"]
    lines += [f".include {BEHAV / (block + '.sp')}" for block in stand_ins]
    lines.append(f".include {cells}")
    if "ring" in stand_ins:
        lines.append(f".include {settings['ring_table']}")
    else:
        lines.append(spicerun.parent("ring").strip())
    lines.append(spicerun.parent("top").strip())
    lines += ["", "* SUPPLY AND CONTROLS", "Vdd VDD 0 {vdd}", "Ven EN 0 {vdd}", "Vmode MODE_DE 0 {vdd}",
              "Vcken CKEN 0 {vdd}"]
    lines += [f"Vband{i} BAND{i} 0 {level[b]}" for i, b in enumerate(bits(settings["band"], 3))]
    lines += [f"Vdivm{i} DIVM{i} 0 {level[b]}" for i, b in enumerate(codes.divm_bits(entry["divm"]))]
    lines.append(f"Vdivs DIVS 0 {level[entry['divs']]}")
    lines += [f"Vicpi{i} ICPI{i} 0 {level[b]}" for i, b in enumerate(bits(settings["icpi"], 5))]
    lines += [f"Vicpp{i} ICPP{i} 0 {level[b]}" for i, b in enumerate(bits(settings["icpp"], 5))]
    lines += [f"Vpsel{i} PSEL{i} 0 {level[b]}" for i, b in enumerate(PSEL[settings.get("tap", 1)])]
    release = settings.get("release")
    if release is None:
        lines.append("Vpreset PRESET 0 0")
    else:
        lines.append(f"Vpreset PRESET 0 pwl(0 {vdd} {release * 1e9:.4f}n {vdd} {release * 1e9 + 0.02:.4f}n 0)")
    lines += [
        "",
        "* REFERENCE: 250 MHz, 50 ps 20-80% edges through 100 ohm",
        f"Vclk clk_src 0 pwl({clock_pwl(clock_edges, vdd)})",
        f"Vclkb clkb_src 0 pwl({clock_pwl(clock_edges, vdd, invert=True)})",
        "Rclk clk_src CLK 100",
        "Rclkb clkb_src CLKB 100",
        "",
        "* LOOP",
        "Xtop CLK CLKB EN MODE_DE BAND0 BAND1 BAND2 DIVM0 DIVM1 DIVS",
        "+ ICPI0 ICPI1 ICPI2 ICPI3 ICPI4 ICPP0 ICPP1 ICPP2 ICPP3 ICPP4 PRESET PSEL0 PSEL1 CKEN",
        "+ CLKOUT DIVPRE PHOK VDD 0 top",
        "Cload CLKOUT 0 10f",
    ]
    if initial:
        lines.append(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in initial.items()))
    saved = ["v(xtop.pr)", "v(xtop.pf)", "v(xtop.divp)", "v(xtop.vctrl)", "v(xtop.vi)", "v(divpre)",
             "v(phok)", "i(vdd)"]
    if "ring" not in stand_ins:
        saved.append("v(xtop.ckdiv)")
    lines += [
        f".tran {step * 1e12:.3f}p {stop * 1e9:.4f}n 0 {step * 1e12:.3f}p",
        ".control",
        "save " + " ".join(saved),
        "run",
        "write loop.raw " + " ".join(saved),
        "rusage totaltime",
        "let points = length(time)",
        "print points",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(name, deck, folder):
    folder = pathlib.Path(folder) / name
    started = time.process_time()
    wall = time.time()
    log = spicerun.run(deck, folder, name)
    points = int(spicerun.measures(log, ["points"])["points"])
    cpu = re.search(r"Total analysis time.*?=\s*([0-9.]+)", log)
    wave = waveform.read_raw(folder / "loop.raw")
    return wave, {"name": name, "points": points, "wall_s": time.time() - wall,
                  "cpu_s": float(cpu.group(1)) if cpu else math.nan, "py_cpu_s": time.process_time() - started}


# MEASUREMENTS
def pulse_edges(wave, node, vdd):
    trace = wave[f"v({node})"]
    return edges.rising(trace.time, trace.value, vdd / 2, hysteresis=0.1 * vdd, min_spacing=100e-12)


def pair_errors(wave, vdd):
    """Pair-mean phase error at the detector: positive when the reference leads."""
    rise = pulse_edges(wave, "xtop.pr", vdd)
    fall = pulse_edges(wave, "xtop.pf", vdd)
    div = pulse_edges(wave, "xtop.divp", vdd)
    return phase.double_edge(rise, fall, div), rise, fall, div


def power_mw(wave, vdd, start, stop):
    trace = wave["i(vdd)"]
    keep = (trace.time >= start) & (trace.time <= stop)
    t, i = trace.time[keep], trace.value[keep]
    return -np.trapezoid(i, t) / (t[-1] - t[0]) * vdd * 1e3


# RUN A: SETTLING
def settling_run(corner, folder, settings, stop):
    clock_edges = reference_edges(0.3e-9, stop)
    deck = loop_deck("Gusedge loop settling, behavioural oscillator and dividers", corner, folder, settings,
                     clock_edges, stop, STAND_INS + ["ring"], None, step=1e-12)
    wave, cost = simulate("settle", deck, folder)
    vdd = spicerun.corners()[corner]["vdd"]
    errors, *_ = pair_errors(wave, vdd)
    lock = phase.lock_error(errors.error, LOCK_COMPARISONS, double_edge_mode=True)
    release = settings["release"]
    settle = phase.settling_time(errors.time, errors.error, SETTLE_BOUND, start=release,
                                 hold=LOCK_COMPARISONS // 2)
    vctrl = wave["v(xtop.vctrl)"]
    tail = vctrl.time > stop - 100e-9
    return {"lock_error_ps": lock * 1e12, "settle_ns": settle * 1e9, "vctrl_lock": float(vctrl.value[tail].mean()),
            "vi_lock": float(wave["v(xtop.vi)"].value[tail].mean()), "errors": errors, "wave": wave, "cost": cost}


# RUN B: TEN REFERENCE CYCLES ON TRANSISTORS
def transistor_run(corner, folder, settings, vi, vctrl, step=50e-12, cycles=10, align_cycles=3):
    """Start in lock, step the reference phase, and judge count, correction sign and power."""
    vdd = spicerun.corners()[corner]["vdd"]
    initial = {"xtop.vi": vi, "xtop.vp": vctrl, "xtop.outp": vdd, "xtop.outm": vctrl}
    first = 0.3e-9
    step_time = first + align_cycles * PERIOD - 0.1e-9
    stop = step_time + cycles * PERIOD
    history = []
    for attempt in range(3):
        clock_edges = reference_edges(first, stop, step_time=step_time, step=-step)
        deck = loop_deck("Gusedge loop on transistors from lock", corner, folder, settings, clock_edges, stop,
                         [], initial)
        wave, cost = simulate(f"transistor{attempt}", deck, folder)
        history.append(cost)
        errors, rise, fall, div = pair_errors(wave, vdd)
        before = errors.error[(errors.time > first + PERIOD) & (errors.time < step_time)]
        if len(before) and abs(before[-1]) < 10e-12:
            break
        # Move the reference by the error left before the step, so that the loop starts in lock.
        first += float(before[-1]) if len(before) else 0.0
    ring = wave["v(xtop.ckdiv)"]
    ring_edges = edges.rising(ring.time, ring.value, vdd / 2, hysteresis=0.1 * vdd)
    divpre = pulse_edges(wave, "divpre", vdd)
    counted = [np.count_nonzero((ring_edges > a) & (ring_edges <= b)) for a, b in zip(divpre[:-1], divpre[1:])
               if a > step_time - PERIOD]
    n = codes.codes(OUTPUT_HZ)["n"]
    count_error = max(abs(c - n) for c in counted)
    after = errors.error[errors.time > step_time]
    vi_trace = wave["v(xtop.vi)"]
    vi_step = float(np.interp(step_time, vi_trace.time, vi_trace.value))
    vi_end = float(vi_trace.value[-1])
    # The reference moved earlier, so the ring must speed up: VI falls and the error shrinks.
    correction = int(vi_end < vi_step and abs(after[-1]) < abs(after[0]) and after[0] > 0)
    power = power_mw(wave, vdd, stop - 2 * PERIOD, stop)
    return {"count_error": count_error, "counts": counted, "correction_ok": correction, "power_mw": power,
            "error_before_ps": float(before[-1]) * 1e12 if len(before) else math.nan,
            "error_after_ps": [float(e) * 1e12 for e in after], "vi_step": vi_step, "vi_end": vi_end,
            "wave": wave, "errors": errors, "cost": history, "step_time": step_time}


# REPORT
def plot(path, settle, corner):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    wave, errors = settle["wave"], settle["errors"]
    vctrl = wave["v(xtop.vctrl)"]
    keep = slice(None, None, max(1, len(vctrl.time) // 20000))
    fig, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    upper.plot(vctrl.time[keep] * 1e6, vctrl.value[keep], lw=0.7, label="VCTRL")
    upper.plot(wave["v(xtop.vi)"].time[keep] * 1e6, wave["v(xtop.vi)"].value[keep], lw=0.9, label="VI")
    upper.set_ylabel("V")
    upper.legend(loc="best")
    upper.grid(True, alpha=0.3)
    lower.plot(errors.time * 1e6, errors.error * 1e12, lw=0.8)
    lower.axhline(20, color="0.5", ls="--", lw=0.7)
    lower.axhline(-20, color="0.5", ls="--", lw=0.7)
    lower.set_ylim(-400, 400)
    lower.set_ylabel("pair-mean phase error (ps)")
    lower.set_xlabel("time (us)")
    lower.grid(True, alpha=0.3)
    fig.suptitle(f"Gusedge lock at {corner}, double-edge mode, 4 GHz (run settle: behavioural ring and dividers)",
                 fontsize=9)
    fig.tight_layout()
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spicerun.corner_name())
    parser.add_argument("--folder", default=None)
    parser.add_argument("--settle-us", type=float, default=1.2)
    parser.add_argument("--plot", default=None)
    parser.add_argument("--full", action="store_true", help="whole transistor loop from preset (hours)")
    parser.add_argument("--record", default=None)
    args = parser.parse_args(argv)
    corner = args.corner
    folder = pathlib.Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "loop" / corner)
    folder.mkdir(parents=True, exist_ok=True)

    # BLOCKS AT THIS CORNER
    curves, best = operating_point(corner, folder)
    iref = reference_current(corner, best["vctrl"], folder)
    loop = loopfilter.with_currents(filter_values(corner), best["kvco"], codes.codes(OUTPUT_HZ)["n"], FC_HZ,
                                    ZERO_RATIO)
    loop["iref"] = iref
    icpi, icpp = pump_codes(loop)
    taps = vco.preset_taps(corner)
    tap = int(np.argmin([abs(v - best["vctrl"]) for v in taps]))
    settings = {"band": best["band"], "icpi": icpi, "icpp": icpp, "tap": tap, "release": 20e-9,
                "ring_table": vco.write_ring_table(curves, folder / "ring_table.sp")}
    print(f"operating point: band {best['band']}, VCTRL {best['vctrl']:.4f} V, Kvco {best['kvco'] / 1e9:.3f} GHz/V,"
          f" Iref {iref * 1e6:.2f} uA, ICPI {icpi}, ICPP {icpp}, preset tap {tap}")

    # RUNS
    settle = settling_run(corner, folder, settings, args.settle_us * 1e-6)
    print(f"run settle: {settle['cost']['points']} points, {settle['cost']['cpu_s']:.0f} s;"
          f" settled {settle['settle_ns']:.0f} ns after release")
    check = transistor_run(corner, folder, settings, settle["vi_lock"], settle["vctrl_lock"])
    spent = check["cost"][-1]
    per_ns = spent["cpu_s"] / ((check["step_time"] + 10 * PERIOD) * 1e9)
    whole_min = per_ns * (20 + args.settle_us * 1e3) / 60
    print(f"run transistor: {spent['points']} points, {spent['cpu_s']:.0f} s for"
          f" {(check['step_time'] + 10 * PERIOD) * 1e9:.0f} ns; whole transistor loop estimated"
          f" {whole_min:.0f} min on one core")
    print(f"run transistor: counts {check['counts']}, error before step {check['error_before_ps']:.1f} ps,"
          f" after {check['error_after_ps'][0]:.1f} -> {check['error_after_ps'][-1]:.1f} ps,"
          f" VI {check['vi_step']:.4f} -> {check['vi_end']:.4f} V")
    summary = {"corner": corner, "band": best["band"], "vctrl": best["vctrl"], "kvco": best["kvco"], "iref": iref,
               "icpi": icpi, "icpp": icpp, "lock_error_ps": settle["lock_error_ps"], "settle_ns": settle["settle_ns"],
               "count_error": check["count_error"], "correction_ok": check["correction_ok"],
               "power_mw": check["power_mw"], "cost_settle": settle["cost"], "cost_transistor": check["cost"],
               "whole_loop_min_estimate": whole_min}
    (folder / "loop.json").write_text(json.dumps(summary, indent=1, default=float))
    if args.plot:
        plot(args.plot, settle, corner)

    # FIGURES
    print(f"lock_error_ps = {settle['lock_error_ps']:.3f}")
    print(f"count_error = {check['count_error']}")
    print(f"correction_ok = {check['correction_ok']}")
    print(f"power_mw = {check['power_mw']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
