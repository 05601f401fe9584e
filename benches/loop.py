import argparse
import json
import math
import os
import pathlib
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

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
LOCK_COMPARISONS = 32
SETTLE_BOUND = 20e-12
# A 20 mV difference on the ring's outputs at t = 0: a ring started exactly balanced stays there
KICK = {"xtop.outp": 0.02, "xtop.outm": 0.0}
# Levels of the loop filter's clamps at tt (pump bench)
CLAMPS_V = (0.092, 0.557)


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
    """Band, VCTRL, Kvco and Iref for 4 GHz from the oscillator bench at this corner.

    The band table picks the band; five points across that band then give the curve near 4 GHz.
    """
    where = None if spicerun.under_signoff() else corner
    results = vco.band_table(corner=where, folder=folder / "vco")
    band, margin = vco.best_band(vco.bands_of(results), OUTPUT_HZ)
    points = [vco.Point(band.band, vsg) for vsg in vco.sweep_points(5)]
    own = sorted(vco.sweep(points, folder / "vco", "lockband", where, None), key=lambda r: r.vctrl)
    vctrl = np.array([r.vctrl for r in own])
    hz = np.array([r.frequency for r in own])
    fit = np.polyfit(vctrl, hz, 2)
    roots = [root.real for root in (np.poly1d(fit) - OUTPUT_HZ).roots
             if abs(root.imag) < 1e-12 and vctrl.min() <= root.real <= vctrl.max()]
    if len(roots) != 1:
        raise ValueError(f"band {band.band}: {len(roots)} VCTRL values give 4 GHz")
    lock = float(roots[0])
    kvco = abs(float(np.polyval(np.polyder(fit), lock)))
    iref = float(np.interp(lock, vctrl, [r.iref for r in own]))
    # The behavioural oscillator reads VBP, which the bias generator holds a few mV off VCTRL.
    curve = [(r.vctrl + r.vbp_error, r.frequency) for r in own]
    return {"band": band.band, "margin": margin, "vctrl": lock, "kvco": kvco, "iref": iref, "curve": curve}


def pump_codes(loop):
    """5-bit codes for the integral and proportional pumps: one LSB is Iref/16, above a 1 uA floor."""
    floor = 1e-6
    lsb = loop["iref"] / 16
    integral = min(31, max(1, round((loop["i_int"] - floor) / lsb)))
    proportional = min(31, max(1, round((loop["i_prop"] - floor) / lsb)))
    return integral, proportional


def preset_taps(corner):
    """Tap voltages of the pumps' preset ladder (spice/cp.sp) at the corner's supply."""
    text = (ROOT / "spice" / "cp.sp").read_text()
    values = {}
    for index in range(1, 5):
        match = re.search(rf"^Rtap{index}\s+\S+\s+\S+\s+\{{([0-9.]+)k\*rscale\}}", text, re.MULTILINE)
        if not match:
            raise ValueError(f"spice/cp.sp: no Rtap{index} line")
        values[index] = float(match.group(1))
    total = sum(values.values())
    vdd = spicerun.corners()[corner]["vdd"]
    below = [values[1], values[1] + values[2], values[1] + values[2] + values[3]]
    return [vdd * r / total for r in below]


def filter_state(vi, vp, vdd):
    """Initial voltages of the loop filter's capacitors (they return to VDD), as alter lines take them."""
    text = (ROOT / "spice" / "lpf.sp").read_text()
    for name in ("C1", "C2"):
        if not re.search(rf"^{name}\s+V[IP]\s+VDD\s", text, re.MULTILINE | re.IGNORECASE):
            raise ValueError(f"spice/lpf.sp: {name} is not a capacitor from VI or VP to VDD")
    return {"@c.xtop.xlpf.c1[ic]": vi - vdd, "@c.xtop.xlpf.c2[ic]": vp - vdd}


# SETTLING TOP
SETTLE_REMOVED = ("xring", "xd2s_div", "xpresc", "xswallow", "xmodeinv", "xtoggle", "xd2s_out", "xoutbuf")


def settling_top(folder):
    """spice/top.sp with the ring, dividers and output path taken out and oscdiv put in their place.

    In double-edge mode the toggle passes DIVPRE, so the stand-in drives DIVPRE and div alike.
    """
    text = (ROOT / "spice" / "top.sp").read_text()
    kept, removed = [], set()
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        name = line.split()[0].lower() if line.strip() else ""
        if name in SETTLE_REMOVED:
            removed.add(name)
            index += 1
            while index < len(lines) and lines[index].startswith("+"):
                index += 1
            continue
        kept.append(line)
        index += 1
    if removed != set(SETTLE_REMOVED):
        raise ValueError(f"spice/top.sp: instances {sorted(set(SETTLE_REMOVED) - removed)} not found")
    end = max(i for i, line in enumerate(kept) if line.lower().startswith(".ends"))
    kept[end:end] = ["xoscdiv vbp DIVPRE VDD VSS oscdiv", "Rdiv DIVPRE div 1", "Rclkout CLKOUT VSS 1meg"]
    path = pathlib.Path(folder) / "top_settle.sp"
    path.write_text("* spice/top.sp with the oscillator and dividers behavioural (benches/loop.py)\n"
                    + "\n".join(kept) + "\n")
    return path


def write_oscdiv_table(curve, n, path):
    """d_osc table: the chosen band's ring frequency over N against VBP, flat beyond its ends."""
    points = sorted(curve)
    control = [points[0][0] - 0.3] + [v for v, _ in points] + [points[-1][0] + 0.3]
    frequency = [points[0][1]] + [f for _, f in points] + [points[-1][1]]
    text = ("* Fitted to the oscillator bench at this corner (benches/loop.py)\n"
            ".model oscdiv_table d_osc(cntl_array=[" + " ".join(f"{c:.5f}" for c in control) + "]\n"
            "+ freq_array=[" + " ".join(f"{f / n:.6e}" for f in frequency) + "]\n"
            "+ duty_cycle=0.5 init_phase=0 rise_delay=1e-13 fall_delay=1e-13)\n")
    pathlib.Path(path).write_text(text)
    return pathlib.Path(path)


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


def loop_deck(title, corner, folder, settings, clock_edges, stop, settle, initial, max_step):
    """Deck of the whole loop: transistors, or with the oscillator and dividers behavioural (settle)."""
    vdd = spicerun.corners()[corner]["vdd"]
    level = {1: "{vdd}", 0: "0"}
    entry = codes.codes(OUTPUT_HZ, double_edge=True)
    lines = [title, spicerun.header(None if spicerun.under_signoff() else corner), ".param mm=0",
             ".option method=trap" + (" minbreak=1e-15" if settle else "")]
    lines.append(f".include {spicerun.cells(folder)}")
    if settle:
        lines += [f".include {BEHAV / 'oscdiv.sp'}", f".include {settings['oscdiv_table']}",
                  f".include {settling_top(folder)}"]
    else:
        lines += [spicerun.parent("ring").strip(), spicerun.parent("top").strip()]
    # Every node starts at 0 V (uic) and the supply ramps from 0 in 100 ps: a start at full supply
    # stopped ff_cold's first steps with 'timestep too small'.
    lines += ["", "* SUPPLY AND CONTROLS", "Vdd VDD 0 pwl(0 0 100p {vdd})", "Ven EN 0 {vdd}",
              "Vmode MODE_DE 0 {vdd}", "Vcken CKEN 0 {vdd}"]
    lines += [f"Vband{i} BAND{i} 0 {level[b]}" for i, b in enumerate(bits(settings["band"], 3))]
    lines += [f"Vdivm{i} DIVM{i} 0 {level[b]}" for i, b in enumerate(codes.divm_bits(entry["divm"]))]
    lines.append(f"Vdivs DIVS 0 {level[entry['divs']]}")
    close = settings.get("close")
    for name, code in (("icpi", settings["icpi"]), ("icpp", settings["icpp"])):
        for i, b in enumerate(bits(code, 5)):
            if close is None or not b:
                lines.append(f"V{name}{i} {name.upper()}{i} 0 {level[b]}")
            else:
                # the pumps start at code 0 and take their codes at close
                lines.append(f"V{name}{i} {name.upper()}{i} 0 pwl(0 0 {close * 1e9:.4f}n 0"
                             f" {close * 1e9 + 0.02:.4f}n {vdd})")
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
    nodes = {node: value for node, value in initial.items() if not node.startswith("@")}
    if nodes:
        lines.append(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in nodes.items()))
    saved = ["v(xtop.refp)", "v(xtop.pr)", "v(xtop.pf)", "v(xtop.divp)", "v(xtop.vctrl)", "v(xtop.vi)", "v(divpre)",
             "v(phok)", "i(vdd)"]
    if not settle:
        saved.append("v(xtop.ckdiv)")
    # uic: every node starts at zero but those given, and the bias generator starts itself
    lines += [
        f".tran 1p {stop * 1e9:.4f}n 0 {max_step * 1e12:.3f}p uic",
        ".control",
    ]
    # With uic a capacitor starts from its own ic, never from .ic: the filter state is set here,
    # as VI - VDD, which holds as the supply ramps.
    lines += [f"alter {name}={value:.5f}" for name, value in initial.items() if name.startswith("@")]
    lines += [
        "save " + " ".join(saved),
        "run",
        "write loop.raw " + " ".join(saved),
        "let points = length(time)",
        "print points",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(name, deck, folder):
    """Run one deck; its cost is the time points and the CPU seconds that ngspice used.

    A step that lands within rounding of a source or XSPICE breakpoint can stop ngspice with
    'timestep too small' at an edge; the deck then runs again with a slightly smaller max step,
    at most twice.
    """
    folder = pathlib.Path(folder) / name
    steps = re.search(r"^\.tran \S+ \S+ \S+ ([0-9.]+)p", deck, re.MULTILINE)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.time()
    for attempt, scale in enumerate((1.0, 0.93, 0.87)):
        trial = deck
        if steps and attempt:
            trial = deck.replace(steps.group(0), steps.group(0).replace(steps.group(1) + "p",
                                 f"{float(steps.group(1)) * scale:.3f}p"))
        try:
            log = spicerun.run(trial, folder, name)
            break
        except spicerun.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == 2 or not steps:
                raise
            print(f"run {name}: {str(error).split(';')[0].split(': ', 1)[-1]}; again with a smaller step")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    points = int(spicerun.measures(log, ["points"])["points"])
    wave = waveform.read_raw(folder / "loop.raw")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return wave, {"name": name, "points": points, "cpu_s": cpu, "wall_s": time.time() - wall}


# MEASUREMENTS
def pulse_edges(wave, node, vdd):
    """Rising edges of a pulse train; edges in the supply's 100 ps ramp are not pulses."""
    trace = wave[f"v({node})"]
    found = edges.rising(trace.time, trace.value, vdd / 2, hysteresis=0.1 * vdd, min_spacing=100e-12)
    return found[found > 0.2e-9]


def pair_errors(wave, vdd):
    """Pair-mean phase error at the detector's inputs, REFP against DIVP: positive when the reference leads.

    Each REFP pulse is labelled by the pulse generator that made it (rising or falling reference edge).
    """
    refp = pulse_edges(wave, "xtop.refp", vdd)
    rise = pulse_edges(wave, "xtop.pr", vdd)
    fall = pulse_edges(wave, "xtop.pf", vdd)
    div = pulse_edges(wave, "xtop.divp", vdd)
    made = np.concatenate([rise, fall])
    kind = np.concatenate([np.zeros(len(rise), bool), np.ones(len(fall), bool)])
    nearest = np.abs(refp[:, None] - made[None, :]).argmin(axis=1)
    if np.any(np.abs(refp - made[nearest]) > 100e-12):
        raise ValueError("a REFP pulse has no pulse-generator pulse within 100 ps")
    labelled = kind[nearest]
    return phase.double_edge(refp[~labelled], refp[labelled], div), refp[~labelled], refp[labelled], div


def power_mw(wave, vdd, start, stop):
    trace = wave["i(vdd)"]
    keep = (trace.time >= start) & (trace.time <= stop)
    t, i = trace.time[keep], trace.value[keep]
    return -np.trapezoid(i, t) / (t[-1] - t[0]) * vdd * 1e3


# RUN A: SETTLING
def settling_run(corner, folder, settings, stop, behavioural=True):
    """From preset codes and VCTRL (the oscillator bench's value for 4 GHz) with the reference's own
    phase error, until settled; the ring and dividers are the behavioural oscdiv fitted at this corner,
    or transistors for the whole run (hours)."""
    clock_edges = reference_edges(0.3e-9, stop)
    vdd = spicerun.corners()[corner]["vdd"]
    initial = filter_state(settings["vctrl"], settings["vctrl"], vdd)
    # A max step above 5 ps stops the uic start with 'timestep too small' at the reference input.
    if behavioural:
        deck = loop_deck("Gusedge loop settling, behavioural oscillator and dividers", corner, folder, settings,
                         clock_edges, stop, True, initial, max_step=4.99e-12)
    else:
        initial.update(KICK)
        deck = loop_deck("Gusedge loop settling on transistors", corner, folder, settings, clock_edges, stop, False,
                         initial, max_step=1.99e-12)
    wave, cost = simulate("settle" if behavioural else "whole", deck, folder)
    vdd = spicerun.corners()[corner]["vdd"]
    errors, *_ = pair_errors(wave, vdd)
    lock = phase.lock_error(errors.error, LOCK_COMPARISONS, double_edge_mode=True)
    try:
        settle = phase.settling_time(errors.time, errors.error, SETTLE_BOUND, hold=LOCK_COMPARISONS // 2)
    except phase.PhaseError:
        settle = math.nan
    vctrl = wave["v(xtop.vctrl)"]
    tail = vctrl.time > stop - 50e-9
    return {"lock_error_ps": lock * 1e12, "settle_ns": settle * 1e9, "vctrl_lock": float(vctrl.value[tail].mean()),
            "vi_lock": float(wave["v(xtop.vi)"].value[tail].mean()), "first_error_ps": float(errors.error[0]) * 1e12,
            "errors": errors, "wave": wave, "cost": cost}


# RUN B: TEN REFERENCE CYCLES ON TRANSISTORS
def transistor_run(corner, folder, settings, vi, vctrl, kvco, step=50e-12, cycles=10, align_cycles=3):
    """Start near lock, step the reference phase, and judge count, correction sign and power.

    Two short runs with the pumps at code 0 (floor current only) put the ring on 4 GHz and measure
    the divider's phase. Then two runs with the loop closed and the reference on the divider's
    edges, alike until the step, one with the step and one without: their difference is the
    loop's answer to the step alone, free of whatever drift both share.
    """
    vdd = spicerun.corners()[corner]["vdd"]
    n = codes.codes(OUTPUT_HZ)["n"]
    first = 0.3e-9
    align_stop = first + align_cycles * PERIOD - 0.1e-9
    history = []
    open_loop = dict(settings, icpi=0, icpp=0)
    measured = []
    for attempt in range(2):
        initial = dict(filter_state(vi, vctrl, vdd), **KICK)
        deck = loop_deck("Gusedge loop on transistors, pumps at code 0", corner, folder, open_loop,
                         reference_edges(first, align_stop), align_stop, False, initial, max_step=1.99e-12)
        wave, cost = simulate(f"align{attempt}", deck, folder)
        history.append(cost)
        divpre = pulse_edges(wave, "divpre", vdd)
        steady = divpre[divpre > 4e-9]
        if len(steady) < 3:
            raise ValueError(f"run align{attempt}: {len(divpre)} divider edges, the ring did not start")
        ring_hz = n / np.mean(np.diff(steady))
        measured.append((vctrl, ring_hz))
        # The ring slows as VCTRL rises; the second correction uses the gain just seen in the loop.
        if len(measured) == 2 and measured[1][0] != measured[0][0]:
            kvco = abs((measured[0][1] - measured[1][1]) / (measured[1][0] - measured[0][0]))
        shift = (ring_hz - OUTPUT_HZ) / kvco
        vi, vctrl = vi + shift, vctrl + shift
        print(f"run align{attempt}: ring {ring_hz / 1e9:.4f} GHz, VCTRL moved {shift * 1e3:+.2f} mV")
    # Divider phase against the reference, as a circular mean over the last comparisons.
    refp = pulse_edges(wave, "xtop.refp", vdd)
    single = phase.comparisons(refp, pulse_edges(wave, "xtop.divp", vdd)).error[-4:]
    spacing = PERIOD / 2
    offset = float(np.angle(np.mean(np.exp(2j * np.pi * single / spacing)))) * spacing / (2 * np.pi)
    first += offset
    if first < 0.3e-9:
        first += PERIOD
    print(f"run align1: reference moved {offset * 1e12:+.1f} ps")
    step_time = first + align_cycles * PERIOD - 0.1e-9
    stop = step_time + cycles * PERIOD
    initial = dict(filter_state(vi, vctrl, vdd), **KICK)
    decks = {}
    for name, size in (("transistor", -step), ("transistor_nostep", 0.0)):
        decks[name] = loop_deck("Gusedge loop on transistors near lock", corner, folder, settings,
                                reference_edges(first, stop, step_time=step_time, step=size), stop, False,
                                initial, max_step=1.99e-12)
    with ThreadPoolExecutor(2) as pool:
        done = dict(zip(decks, pool.map(lambda name: simulate(name, decks[name], folder), decks)))
    wave, cost = done["transistor"]
    calm, calm_cost = done["transistor_nostep"]
    history += [cost, calm_cost]
    errors, *_ = pair_errors(wave, vdd)
    quiet, *_ = pair_errors(calm, vdd)
    before = errors.error[(errors.time > first + PERIOD) & (errors.time < step_time)]
    ring = wave["v(xtop.ckdiv)"]
    ring_edges = edges.rising(ring.time, ring.value, vdd / 2, hysteresis=0.1 * vdd)
    divpre = pulse_edges(wave, "divpre", vdd)
    counted = [np.count_nonzero((ring_edges > a) & (ring_edges <= b)) for a, b in zip(divpre[:-1], divpre[1:])
               if a > step_time - PERIOD]
    count_error = max(abs(c - n) for c in counted)
    # The step moved the reference earlier, so the ring must speed up: against the run without
    # the step, VI falls and the extra error (DIVP late) shrinks. A type-II loop may overshoot,
    # so the sign of what is left is not judged.
    after = errors.time > step_time
    common = min(np.count_nonzero(after), np.count_nonzero(quiet.time > step_time))
    extra = errors.error[after][:common] - quiet.error[quiet.time > step_time][:common]
    vi_step = wave["v(xtop.vi)"]
    vi_calm = calm["v(xtop.vi)"]
    moved = (vi_step.value[-1] - np.interp(step_time, vi_step.time, vi_step.value)) - \
            (vi_calm.value[-1] - np.interp(step_time, vi_calm.time, vi_calm.value))
    correction = int(moved < 0 and extra[0] > 0 and abs(extra[-1]) < extra[0])
    power = power_mw(calm, vdd, stop - 2 * PERIOD, stop)
    return {"count_error": count_error, "counts": counted, "correction_ok": correction, "power_mw": power,
            "error_before_ps": float(before[-1]) * 1e12 if len(before) else math.nan,
            "error_after_ps": [float(e) * 1e12 for e in extra], "vi_moved_mv": moved * 1e3,
            "wave": wave, "errors": errors, "cost": history, "step_time": step_time}

# RELEASE FROM A CLAMP
def release_run(corner, folder, settings, start, stop=30e-9):
    """Transistors from VCTRL held at a clamp level, loop closed: VI must move back toward lock."""
    vdd = spicerun.corners()[corner]["vdd"]
    initial = dict(filter_state(start, start, vdd), **KICK)
    deck = loop_deck("Gusedge loop released from a clamp, transistors", corner, folder, settings,
                     reference_edges(0.3e-9, stop), stop, False, initial, max_step=1.99e-12)
    wave, cost = simulate(f"release_{start * 1e3:.0f}mv", deck, folder)
    vi = wave["v(xtop.vi)"]
    divpre = pulse_edges(wave, "divpre", vdd)
    ring_hz = codes.codes(OUTPUT_HZ)["n"] / np.mean(np.diff(divpre[divpre > 5e-9])) if len(divpre) > 3 else 0.0
    return {"start": start, "vi_end": float(vi.value[-1]), "ring_hz": ring_hz, "cost": cost}


# REPORT
def plot(path, settle, corner):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    wave, errors = settle["wave"], settle["errors"]
    vctrl = wave["v(xtop.vctrl)"]
    # past the supply's ramp, thinned to about 20000 points
    keep = np.flatnonzero(vctrl.time > 1e-9)[::max(1, len(vctrl.time) // 20000)]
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
    parser.add_argument("--settle-us", type=float, default=0.4)
    parser.add_argument("--cycles", type=int, default=10, help="reference cycles after the step on transistors")
    parser.add_argument("--plot", default=None)
    parser.add_argument("--full", action="store_true", help="whole transistor loop from preset (hours)")
    parser.add_argument("--record", default=None)
    parser.add_argument("--release", action="store_true", help="release from each VCTRL clamp (design review R5)")
    args = parser.parse_args(argv)
    corner = args.corner
    folder = pathlib.Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "loop" / corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # BLOCKS AT THIS CORNER
    best = operating_point(corner, folder)
    iref = best["iref"]
    # The codes come from the nominal filter, as the logic knows no passive corner.
    loop = loopfilter.with_currents(filter_values("tt"), best["kvco"], codes.codes(OUTPUT_HZ)["n"], FC_HZ,
                                    ZERO_RATIO)
    loop["iref"] = iref
    icpi, icpp = pump_codes(loop)
    taps = preset_taps(corner)
    tap = int(np.argmin([abs(v - best["vctrl"]) for v in taps]))
    curve = best["curve"]
    fit = np.polyfit([v for v, _ in curve], [f for _, f in curve], 2)
    fine = np.linspace(curve[0][0], curve[-1][0], 13)
    table = write_oscdiv_table(list(zip(fine, np.polyval(fit, fine))), codes.codes(OUTPUT_HZ)["n"],
                               folder / "oscdiv_table.sp")
    settings = {"band": best["band"], "icpi": icpi, "icpp": icpp, "tap": tap, "release": None,
                "vctrl": best["vctrl"], "oscdiv_table": table}
    print(f"operating point: band {best['band']} (margin {best['margin']:.1%}), VCTRL {best['vctrl']:.4f} V,"
          f" Kvco {best['kvco'] / 1e9:.3f} GHz/V, Iref {iref * 1e6:.2f} uA, ICPI {icpi}, ICPP {icpp},"
          f" preset tap {tap} at {taps[tap]:.3f} V")

    # RUNS
    if args.release:
        lines = []
        for start in CLAMPS_V:
            run = release_run(corner, folder, settings, start)
            toward = (run["vi_end"] - start) * (best["vctrl"] - start) > 0
            lines.append(f"run {run['cost']['name']} ({corner}, transistors, 30 ns): VI {start:.3f} -> "
                         f"{run['vi_end']:.4f} V, ring {run['ring_hz'] / 1e9:.3f} GHz, "
                         f"{'moves toward' if toward else 'does not move toward'} lock at {best['vctrl']:.3f} V\n")
            print(lines[-1], end="")
        if args.record:
            pathlib.Path(args.record).parent.mkdir(parents=True, exist_ok=True)
            pathlib.Path(args.record).write_text(f"# written by benches/loop.py --release --corner {corner}\n"
                                                 + "".join(lines))
        return 0
    if args.full:
        whole = settling_run(corner, folder, settings, args.settle_us * 1e-6, behavioural=False)
        text = (f"run whole (every block on transistors, {corner}, {args.settle_us} us): "
                f"{whole['cost']['points']} points, {whole['cost']['cpu_s'] / 60:.1f} min CPU; "
                f"lock_error_ps {whole['lock_error_ps']:.2f}, settled {whole['settle_ns']:.0f} ns\n")
        print(text, end="")
        if args.record:
            pathlib.Path(args.record).parent.mkdir(parents=True, exist_ok=True)
            pathlib.Path(args.record).write_text(f"# written by benches/loop.py --full --corner {corner}\n" + text)
        return 0
    settle = settling_run(corner, folder, settings, args.settle_us * 1e-6)
    print(f"run settle: {settle['cost']['points']} points, {settle['cost']['cpu_s']:.0f} s CPU;"
          f" settled {settle['settle_ns']:.0f} ns from the start, lock error {settle['lock_error_ps']:.2f} ps")
    check = transistor_run(corner, folder, settings, settle["vi_lock"], settle["vctrl_lock"], best["kvco"],
                           cycles=args.cycles)
    # The two last runs share the machine: the one that ended first carries only its own CPU.
    spent = min(check["cost"][-2:], key=lambda cost: cost["cpu_s"])
    span_ns = (check["step_time"] + args.cycles * PERIOD) * 1e9
    whole_points = spent["points"] / span_ns * args.settle_us * 1e3
    whole_min = spent["cpu_s"] / span_ns * args.settle_us * 1e3 / 60
    print(f"run transistor: {spent['points']} points, {spent['cpu_s']:.0f} s CPU for {span_ns:.0f} ns;"
          f" the whole transistor loop over {args.settle_us} us is estimated at {whole_points:.0f} points,"
          f" {whole_min:.0f} min on one core")
    print(f"run transistor: counts {check['counts']}, error before the step {check['error_before_ps']:.1f} ps;"
          f" against run transistor_nostep the step's error goes {check['error_after_ps'][0]:.1f} ->"
          f" {check['error_after_ps'][-1]:.1f} ps and VI moves {check['vi_moved_mv']:+.2f} mV")
    summary = {"corner": corner, "band": best["band"], "vctrl": best["vctrl"], "kvco": best["kvco"], "iref": iref,
               "icpi": icpi, "icpp": icpp, "lock_error_ps": settle["lock_error_ps"], "settle_ns": settle["settle_ns"],
               "count_error": check["count_error"], "correction_ok": check["correction_ok"],
               "power_mw": check["power_mw"], "cost_settle": settle["cost"], "cost_transistor": check["cost"],
               "whole_loop_min_estimate": whole_min, "whole_loop_points_estimate": whole_points}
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
