"""Detector and pump bench: python3 benches/spur.py [--corner NAME] [--duty 0.5]"""
import argparse
import math
import os
import pathlib
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import loop, spicerun, vco  # noqa: E402
from gusedge import cal, codes  # noqa: E402
from measure import spur as spurs  # noqa: E402
from measure import waveform  # noqa: E402

DECKS = ROOT / "benches" / "decks"
OUTPUT_HZ = 4e9
N = codes.codes(OUTPUT_HZ)["n"]
REFERENCE_HZ = codes.REFERENCE_HZ
PERIOD = 1 / REFERENCE_HZ
RAMP = 50e-12 / 0.6  # 50 ps from 20 to 80%
FIRST_EDGE = 0.5e-9
SUPPLY_RAMP = 100e-12

# OSCILLATOR GAIN
# The logic counts every band at the two outer preset levels; two ring runs 10 mV either side of
# the VCTRL that its counts put 4 GHz at give Kvco and that VCTRL again.
OUTER_VSG = (codes.PRESET_VSG[codes.PSEL_SLOWEST], codes.PRESET_VSG[codes.PSEL_FASTEST])
BRACKET_MARGIN = 0.3  # the guess is within 7% of each band's factor at every corner
KVCO_STEP_V = 0.010
KVCO_RUNS = 2  # pairs at most; a second pair when 4 GHz lies outside the first

# SETTLED RIPPLE
# Settled: the net charge that the pumps leave on C1 and C2 over the last reference period is
# at most the charge that a 2 ps phase error would pump in one comparison, with both pumps at
# their codes. After two warm-up periods the charge still moves by about 20 aC from one period
# to the next (0.6 ps in double-edge mode), so a 0.5 ps bound was never met in five runs.
SETTLE_PHASE_PS = 2.0
SEARCH_RUNS = 5
WARM_PERIODS = 2  # the pumps and detector leave their operating point over these
RIPPLE_PERIODS = 1
HARMONICS = 8  # up to 2 GHz; the sideband falls as 1/f beyond the loop's pole
# 10 ps stopped in the supply ramp with 'timestep too small' at tt, 5 ps at ff_cold after 4.5 ns
RIPPLE_MAX_STEP = {"tt": 5e-12, "ss": 5e-12, "ff": 3.33e-12}
SPUR_DUTIES = (0.48, 0.50, 0.52)

# OPEN-LOOP CHARGE BALANCE OVER SEEDS
SEEDS = range(1, 51)
MODES = (True, False)  # double-edge, fallback
PUMPS = ("int", "prop")
# A 15 ps step lies inside the detector's edges and reset, where its output pulses do not follow
# the inputs one for one: on the part without mismatch at tt its charge differences read the
# integral pump's UP at 8.3 uA and DN at 6.6 uA against 6.78 uA from DC.
BALANCE_STEP = 100e-12  # divider phase either side of the reference
BALANCE_WIDTH = 60e-12  # pulses as the pulse generators make them (refpath bench: 56 to 59 ps)
# Window of one comparison, which sits in its middle: at tt a comparison's current settles within
# 0.25 ns of its pulse's end, and the late comparison's pulse ends 0.16 ns after the middle. The
# idle current fills the rest of the mode's period. Seed 1 at tt: offset -0.161 ps at 0.7 ns
# against -0.160 ps at 1 ns.
BALANCE_GAP = 0.7e-9
# First window, 80 ps after the release of the detector's outputs (the deck's release, 0.25 ns),
# which comes 80 ps after the reset pulse. Seeds 1 to 6 at tt read within 0.003 ps of a start at
# 0.5 ns with the release at 0.4 ns, and a seed's deck took 8.3 s of CPU a mode against 9.6 s.
BALANCE_START = 0.3e-9
COMPARISON_PERIOD = {True: PERIOD / 2, False: PERIOD}
# The part without mismatch runs three comparisons (on time, a step early, a step late), whose
# charge differences check the DC currents (AGREEMENT_PCT) and whose zero-charge phase checks the
# offset that a seed gets from its on-time comparison alone over the DC current of the side that
# the charge points to (METHOD_BOUND). At tt the two agreed to 0.08 ps on seeds 1 and 8 and the
# part without mismatch, and a seed's transient is 1.0 ns instead of 2.4.
NOMINAL_COMPARISONS = 3
SEED_COMPARISONS = 1
METHOD_BOUND = 0.25e-12
# Node shunts (ohms) of each attempt of one mode's deck, tried in turn; the operating points are
# the pump's, with the detector unpowered (benches/decks/spur_balance.sp).
ATTEMPTS = (1e10, 1e11)
DUMMY_BOUND = 1e-3  # volts: the proportional dummy node's move from the first window's start to the last one's end
AGREEMENT_PCT = 10.0  # the part without mismatch: each current from charge differences against DC
# Largest time step of the comparison runs. The on-time charge is the difference of two pulses of
# about 50 ps, so a step that misplaces their edges moves it: seed 1 at tt read +6.76 ps at 10 ps,
# +1.92 ps at 5 ps, -0.160 ps at 2.5 ps and -0.138 ps at 1.25 ps; at ss_hot 2.5 and 1.25 ps agree
# to 0.05 ps. ff's edges are faster: at ff_cold seed 1's fallback offset read -1.120 ps at
# 1.67 ps, -1.879 ps at 1.25 ps and -1.812 ps at 0.833 ps (Design failures, Loop and benches).
BALANCE_MAX_STEP = {"tt": 2.5e-12, "ss": 2.5e-12, "ff": 1.25e-12}
SEEDS_NICE = 19  # scheduling priority of a run that holds the seeds alone, and of its ngspice processes


class BenchError(RuntimeError):
    pass


def corner_vdd(corner):
    if spicerun.under_signoff():
        return float(os.environ["SIGNOFF_VDD"])
    return float(spicerun.corners()[corner]["vdd"])


def head(corner):
    return spicerun.header(None if spicerun.under_signoff() else corner)


# OPERATING POINT
def band_ends(where, folder):
    """Ring runs at the two outer preset levels of every band that can bracket 4 GHz.

    Band 0's two ends give the corner's factor over the oscillator bench's guess; a band whose
    guessed ends, widened by BRACKET_MARGIN, do not bracket 4 GHz cannot be the logic's choice
    and is not run.
    """
    pilot = [vco.Point(0, vsg) for vsg in OUTER_VSG]
    found = ring_sweep(pilot, folder, "outer_pilot", where)
    factors = [result.frequency / vco.guess_hz(point) for result, point in zip(found, pilot)]
    others = []
    for band in range(1, vco.BANDS):
        slow, fast = (vco.guess_hz(vco.Point(band, vsg)) * factor for vsg, factor in zip(OUTER_VSG, factors))
        if slow * (1 - BRACKET_MARGIN) <= OUTPUT_HZ <= fast * (1 + BRACKET_MARGIN):
            others += [vco.Point(band, vsg) for vsg in OUTER_VSG]
    if others:
        found += ring_sweep(others, folder, "outer", where)
    return found


def ring_sweep(points, folder, name, where):
    """vco.sweep on two halves of the points, side by side, each in its own folder.

    Two ngspice runs in one folder each write its start-up file, and one of them once started
    without the kit's model (ss_hot).
    """
    halves = [points[0::2], points[1::2]]
    with ThreadPoolExecutor(2) as pool:
        found = list(pool.map(lambda item: vco.sweep(item[1], folder / f"{name}{item[0]}", name, where, None),
                              [(index, half) for index, half in enumerate(halves) if half]))
    merged = [None] * len(points)
    merged[0::2] = found[0]
    if len(found) > 1:
        merged[1::2] = found[1]
    return merged


def operating_point(corner, folder):
    """Band, pump codes of both modes, VCTRL for 4 GHz and Kvco there, as the logic's counts give them."""
    where = None if spicerun.under_signoff() else corner
    results = band_ends(where, folder / "vco")
    counts, level_hz = {}, {}
    for band in sorted({result.point.band for result in results}):
        own = {round(result.point.vsg, 6): result.frequency for result in results if result.point.band == band}
        slow_hz, fast_hz = (own[round(vsg, 6)] for vsg in OUTER_VSG)
        counts[band] = (cal.count(slow_hz, N, cal.COLD_WINDOW), cal.count(fast_hz, N, cal.COLD_WINDOW))
        level_hz[band] = (slow_hz, fast_hz)
    chosen = cal.choose(counts, cal.target_count(cal.COLD_WINDOW))
    if chosen is None:
        raise BenchError(f"no band's outer counts bracket {cal.target_count(cal.COLD_WINDOW)}: {counts}")
    band, _ = chosen
    slow, fast = counts[band]
    icpi_de, icpp_de = cal.pump_codes(slow, fast, True)
    icpi_fb, icpp_fb = cal.pump_codes(slow, fast, False)
    vdd = corner_vdd(corner)
    slow_hz, fast_hz = level_hz[band]
    vsg = OUTER_VSG[0] + (OUTPUT_HZ - slow_hz) * (OUTER_VSG[1] - OUTER_VSG[0]) / (fast_hz - slow_hz)
    pairs = []
    for attempt in range(KVCO_RUNS):
        points = [vco.Point(band, round(vsg - KVCO_STEP_V, 6)), vco.Point(band, round(vsg + KVCO_STEP_V, 6))]
        low, high = ring_sweep(points, folder / "vco", f"kvco{attempt}", where)
        pairs.append((low, high))
        slope = (high.frequency - low.frequency) / (high.point.vsg - low.point.vsg)
        vsg = low.point.vsg + (OUTPUT_HZ - low.frequency) / slope
        if abs(vsg - (low.point.vsg + high.point.vsg) / 2) <= 2 * KVCO_STEP_V:
            break
    return {"band": band, "counts": counts[band], "codes": {True: (icpi_de, icpp_de), False: (icpi_fb, icpp_fb)},
            "vctrl": vdd - vsg, "kvco": abs(slope), "ring_runs": pairs}


# SPUR DECK
KEPT = ("xced_r", "xced_f", "xpgen_r", "xpgen_f", "xpmerge", "xdivinv", "xced_d", "xpgen_d", "xpmerge_d",
        "xpfd", "xcp", "xlpf", "xbias")


def spur_top(folder):
    """spice/top.sp with its reference path, divider pulse path, detector, pumps, filter and bias.

    The ring, dividers and output are taken out; div is driven by a kit inverter from DIVPRE,
    whose edges the bench places.
    """
    lines = (ROOT / "spice" / "top.sp").read_text().splitlines()
    kept, found = [], set()
    index = 0
    while index < len(lines):
        line = lines[index]
        name = line.split()[0].lower() if line.strip() else ""
        block = [line]
        index += 1
        while index < len(lines) and lines[index].startswith("+"):
            block.append(lines[index])
            index += 1
        if name.startswith("x") and name not in KEPT:
            continue
        found.add(name)
        kept += block
    missing = set(KEPT) - found
    if missing:
        raise BenchError(f"spice/top.sp: instances {sorted(missing)} not found")
    end = max(i for i, line in enumerate(kept) if line.lower().startswith(".ends"))
    kept[end:end] = ["xdivdrive DIVPRE div VDD VSS inverter", "Rclkout CLKOUT VSS 1meg"]
    path = pathlib.Path(folder).resolve() / "top_spur.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* spice/top.sp without the ring, dividers and output (benches/spur.py)\n" + "\n".join(kept) + "\n")
    return path


def pump_state(corner, folder, settings, double_edge):
    """The pump's capacitor voltages, idle with VI and VP held at the VCTRL for 4 GHz, as alter lines take them.

    Its reference, servos and dummy followers take about 70 ns to settle from a cold supply, so
    every run starts them where this operating point puts them.
    """
    vdd = corner_vdd(corner)
    icpi, icpp = settings["codes"][double_edge]
    ports = loop.subckt_ports("cp")
    high = {"UPB", "DNB"} | ({"MODE_DE"} if double_edge else set())
    high |= {f"ICPI{bit}" for bit, on in enumerate(loop.bits(icpi, 5)) if on}
    high |= {f"ICPP{bit}" for bit, on in enumerate(loop.bits(icpp, 5)) if on}
    sources = [f"V{port.lower()} {port} 0 {vdd if port in high else 0}" for port in ports
               if port not in ("VI", "VP", "VDD", "VSS")]
    caps = loop.capacitors("cp")
    nodes = sorted({node for _, *pair in caps for node in pair} - {"VDD", "VSS"})
    name = f"pump_{'de' if double_edge else 'fb'}"
    deck = "\n".join([
        "Gusedge pump idle at the VCTRL for 4 GHz", head(corner), ".param mm=0",
        "* 10 Gohm on every node: 30 pA at 0.3 V, and ff_cold's operating point converges",
        ".option rshunt=1e10", f".include {settings['cells']}", f"Vdd VDD 0 {vdd}", *sources,
        f"Vvi VI 0 {settings['vctrl']:.6f}", f"Vvp VP 0 {settings['vctrl']:.6f}",
        "xcp " + " ".join("0" if port == "VSS" else port for port in ports) + " cp",
        ".control", "op"] + [f"print v(xcp.{node})" for node in nodes] + [".endc", ".end"]) + "\n"
    log = spicerun.run(deck, pathlib.Path(folder) / name, name)
    volts = {"VDD": vdd, "VSS": 0.0, "VI": settings["vctrl"], "VP": settings["vctrl"]}
    for node in nodes:
        if node in volts:
            continue
        match = re.search(rf"^v\(xcp\.{re.escape(node.lower())}\) = (\S+)", log, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise BenchError(f"run {name}: no operating-point voltage for node {node}")
        volts[node] = float(match.group(1))
    return {f"@c.xtop.xcp.{cap}[ic]": volts[plus] - volts[minus] for cap, plus, minus in caps}


def pwl(points):
    return " ".join(f"{t * 1e12:.3f}p {v:.4g}" for t, v in points)


def square(edges_at, vdd, start_high):
    """PWL of a clock with 50 ps (20 to 80%) edges at the given times, alternating from its start level.

    A high start rises with the supply's ramp, so no input starts above VDD.
    """
    level = vdd if start_high else 0.0
    points = [(0.0, 0.0), (SUPPLY_RAMP, level)]
    for when in edges_at:
        points += [(when - RAMP / 2, level), (when + RAMP / 2, vdd - level)]
        level = vdd - level
    return pwl(points)


def spur_deck(corner, folder, settings, duty, double_edge, phase, stop, state):
    """Reference at a duty, divider pulse path driven at a phase after each reference rising edge."""
    vdd = corner_vdd(corner)
    icpi, icpp = settings["codes"][double_edge]
    high = f"pwl(0 0 {SUPPLY_RAMP * 1e12:g}p {vdd:.4g})"
    values = {"EN": high, "MODE_DE": high if double_edge else "0", "PRESET": "0", "CKEN": "0", "DIVS": "0"}
    for name, value, width in (("BAND", settings["band"], 3), ("DIVM", 0, 2), ("ICPI", icpi, 5),
                               ("ICPP", icpp, 5), ("PSEL", 0, 3)):
        for bit, on in enumerate(loop.bits(value, width)):
            values[f"{name}{bit}"] = high if on else "0"
    ports = loop.top_ports()
    outputs = {"CLK", "CLKB", "DIVPRE", "CLKOUT", "PHOK", "VDD", "VSS"}
    loose = [port for port in ports if port not in values and port not in outputs]
    if loose:
        raise BenchError(f"spice/top.sp: port {', '.join(loose)} has no source in the spur bench")

    # reference rising edges, then each falling one a duty later
    clock = []
    start = FIRST_EDGE
    while start < stop:
        clock += [start, start + duty * PERIOD]
        start += PERIOD
    # div rises a phase after each reference rising edge (and half a period later in double-edge
    # mode); DIVPRE, its driver's input, falls then
    spacing = PERIOD / 2 if double_edge else PERIOD
    falls = np.arange(FIRST_EDGE + phase, stop, spacing)
    divider = [edge for fall in falls for edge in (fall, fall + spacing / 2)]
    vctrl = settings["vctrl"]
    # capacitors return to VDD; with uic each starts from its own ic
    initial = dict(state, **{"@c.xtop.xlpf.c1[ic]": vctrl - vdd, "@c.xtop.xlpf.c2[ic]": vctrl - vdd})
    lines = [
        "Gusedge reference path, detector, pumps, filter and bias at a divider phase",
        head(corner), ".param mm=0",
        ".option method=trap minbreak=1e-15",
        f".include {settings['cells_merged']}",
        f".include {settings['top']}",
        "",
        "* SUPPLY AND CONTROLS",
        f"Vdd VDD 0 pwl(0 0 {SUPPLY_RAMP * 1e12:g}p {{vdd}})",
    ]
    lines += [f"V{port.lower()} {port} 0 {values[port]}" for port in ports if port in values]
    lines += [
        "",
        "* REFERENCE AND DIVIDER EDGES",
        "* DIVPRE's source is 1 kohm, since through 100 ohm its one inverter gate stopped ff_cold's run",
        f"Vclk clk_src 0 pwl({square(clock, vdd, False)})",
        f"Vclkb clkb_src 0 pwl({square(clock, vdd, True)})",
        f"Vdivpre divpre_src 0 pwl({square(divider, vdd, True)})",
        "Rclk clk_src CLK 100",
        "Rclkb clkb_src CLKB 100",
        "Rdivpre divpre_src DIVPRE 1k",
        "Cdivpre DIVPRE 0 {cwire_layout}",
        "",
        "Xtop " + " ".join("0" if port == "VSS" else port for port in ports) + " top",
        f".tran 1p {stop * 1e9:.4f}n 0 {RIPPLE_MAX_STEP[spicerun.corners()[corner]['process']] * 1e12:.3f}p uic",
        ".control",
    ]
    lines += [f"alter {name}={value:.5f}" for name, value in initial.items()]
    lines += spicerun.run_and_write("spur.raw", ["v(xtop.vi)", "v(xtop.vp)", "v(xtop.vctrl)", "v(xtop.refp)",
                                                 "v(xtop.divp)"])
    return "\n".join(lines) + "\n"


def spur_run(corner, folder, settings, duty, double_edge, phase, name, state):
    """Net charge over the last reference period and the VCTRL trace of one run."""
    stop = FIRST_EDGE + (WARM_PERIODS + RIPPLE_PERIODS) * PERIOD + PERIOD / 4
    deck = spur_deck(corner, folder, settings, duty, double_edge, phase, stop, state)
    run_folder = pathlib.Path(folder) / name
    log = spicerun.run(deck, run_folder, name)
    cpu = spicerun.measures(log, ["Total analysis time (seconds)"])["Total analysis time (seconds)"]
    points = int(spicerun.measures(log, ["points"])["points"])
    wave = waveform.read_raw(run_folder / "spur.raw")
    # the measured periods start a quarter period before a reference rising edge, between comparisons
    start = FIRST_EDGE + WARM_PERIODS * PERIOD - PERIOD / 4
    end = start + RIPPLE_PERIODS * PERIOD
    passives = loop.filter_values(corner)
    vi, vp = wave["v(xtop.vi)"], wave["v(xtop.vp)"]
    at = lambda trace, when: float(np.interp(when, trace.time, trace.value))  # noqa: E731
    charge = spurs.net_charge(passives["c1"], at(vi, end - PERIOD), at(vi, end),
                              passives["c2"], at(vp, end - PERIOD), at(vp, end))
    vctrl = wave["v(xtop.vctrl)"]
    return {"charge": charge, "vctrl": vctrl, "start": start, "cpu_s": cpu, "phase": phase, "points": points,
            "vctrl_mean": float(np.mean(np.interp(np.linspace(start, end, 200), vctrl.time, vctrl.value)))}


def pump_current(corner, settings, double_edge):
    """Both pumps' current at the mode's codes, from the LSB table scaled to the corner's resistors."""
    icpi, icpp = settings["codes"][double_edge]
    mode = "double_edge" if double_edge else "fallback"
    rscale = spicerun.corners()[corner]["params"]["rscale"]
    return (icpi * codes.PUMP_LSB[mode]["int"] + icpp * codes.PUMP_LSB[mode]["prop"]) / rscale


def settled_spur(corner, folder, settings, duty, double_edge):
    """Runs at divider phases found by a secant on the net charge until settled; the spur of the settled run.

    The second phase comes from the first run's charge and the pumps' current, so that the secant
    starts near the answer; once two runs' charges differ in sign, the secant takes the closest
    such pair, so the search stays inside it. Settled is a net charge within the pumps' current
    times SETTLE_PHASE_PS, or a sign change within SETTLE_PHASE_PS, whose run of smaller charge is taken.
    """
    mode = "de" if double_edge else "fb"
    current = pump_current(corner, settings, double_edge)
    comparisons = 2 if double_edge else 1
    bound = current * SETTLE_PHASE_PS * 1e-12
    tag = f"{mode}_{round(duty * 100)}"
    state = pump_state(corner, folder, settings, double_edge)
    runs = [spur_run(corner, folder, settings, duty, double_edge, 0.0, f"spur_{tag}_0", state)]
    settled = runs[0]
    while abs(settled["charge"]) > bound:
        phases, charges = [run["phase"] for run in runs], [run["charge"] for run in runs]
        pair = spurs.tightest_bracket(phases, charges)
        # The charge carries about a picosecond's worth of the solver's step noise, so a sign change
        # within SETTLE_PHASE_PS also settles: the zero lies inside, within that phase of either run.
        if pair and abs(phases[pair[1]] - phases[pair[0]]) <= SETTLE_PHASE_PS * 1e-12:
            settled = min((runs[index] for index in pair), key=lambda run: abs(run["charge"]))
            break
        if len(runs) >= SEARCH_RUNS:
            raise BenchError(f"spur {tag}: not settled in {SEARCH_RUNS} runs, charges "
                             + ", ".join(f"{run['charge'] * 1e18:+.1f} aC at {run['phase'] * 1e12:+.2f} ps" for run in runs))
        if len(runs) == 1:
            phase = runs[0]["phase"] + runs[0]["charge"] / (current * comparisons)
        elif pair:
            phase = spurs.secant_phase([phases[index] for index in pair], [charges[index] for index in pair])
        else:
            phase = spurs.secant_phase(phases, charges)
        runs.append(spur_run(corner, folder, settings, duty, double_edge, phase, f"spur_{tag}_{len(runs)}", state))
        settled = runs[-1]
    trace = settled["vctrl"]
    amplitudes = spurs.ripple_amplitudes(trace.time, trace.value, PERIOD, settled["start"], RIPPLE_PERIODS, HARMONICS)
    largest = spurs.largest_spur(settings["kvco"], amplitudes, REFERENCE_HZ)
    return {"spur": largest, "amplitudes": amplitudes, "phase": settled["phase"], "charge": settled["charge"],
            "bound": bound, "runs": len(runs), "cpu_s": sum(run["cpu_s"] for run in runs),
            "points": sum(run["points"] for run in runs), "vctrl_mean": settled["vctrl_mean"], "duty": duty,
            "double_edge": double_edge}


# CHARGE BALANCE DECK
def comparisons(seed):
    """Comparisons of one part's deck: three for the part without mismatch (seed None), the on-time one for a seed."""
    return NOMINAL_COMPARISONS if seed is None else SEED_COMPARISONS


def balance_deck(corner, settings, seed, double_edge):
    """benches/decks/spur_balance.sp at this corner in one mode, with one seed's draws (mm=1), or none for seed None.

    Where settings hold the mode's nodesets, its operating points start from them.
    """
    text = (DECKS / "spur_balance.sp").read_text()
    title, body = text.split("\n", 1)
    icpi, icpp = settings["codes"][double_edge]
    params = {"vctrl": f"{settings['vctrl']:.5f}", "de": int(double_edge), "icpi": icpi, "icpp": icpp,
              "step": f"{BALANCE_STEP * 1e12:g}p", "width": f"{BALANCE_WIDTH * 1e12:g}p",
              "gap": f"{BALANCE_GAP * 1e9:g}n", "start": f"{BALANCE_START * 1e9:g}n", "mm": 0 if seed is None else 1,
              "comparisons": comparisons(seed)}
    for key, value in params.items():
        body, count = re.subn(rf"(^\.param .*\b{key}=)\S+", rf"\g<1>{value}", body, count=1, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"spur_balance.sp has no parameter {key}")
    step = BALANCE_MAX_STEP[spicerun.corners()[corner]["process"]]
    body, count = re.subn(r"^(\s*)tran .*$", rf"\g<1>tran 1p $&stop 0 {step * 1e12:g}p", body, count=1,
                          flags=re.MULTILINE)
    if count != 1:
        raise BenchError("spur_balance.sp has no tran line")
    # ngspice takes the first seed option it reads, so the header's own is taken out
    header = re.sub(r"^(\.options?\b.*?)\s*\bseed=\S+", r"\1", head(corner), flags=re.MULTILINE | re.IGNORECASE)
    header = re.sub(r"^\.options?\s*$\n", "", header, flags=re.MULTILINE | re.IGNORECASE)
    if seed is None:
        # Without mismatch the fallback deck's Newton iterations ran on the MODE_DE source's pA of gate
        # leakage, which the exact copies' servo noise moved by more than the 1 pA absolute tolerance:
        # 13 to 17 iterations a point where every other deck takes 2.7.
        body, count = re.subn(r"^(\.option rshunt=1e10 .*)$", r"\1 abstol=1e-11", body, count=1, flags=re.MULTILINE)
        if count != 1:
            raise BenchError("spur_balance.sp has no line with .option rshunt=1e10")
    seeded = "" if seed is None else f".option seed={seed}\n"
    nodesets = settings.get("nodesets", {}).get(double_edge)
    starts = f".include {nodesets}\n" if nodesets else ""
    return f"{title}\n{seeded}{header}.include {settings['detector_cells']}\n{starts}{body}"


def idle_nodesets(corner, folder, settings, double_edge):
    """Nodesets of one mode at the idle operating point of the part without mismatch, written to a file.

    Newton from zero took about 270 iterations an operating point (2.1, 0.9 and 1.4 s of a seed's
    13 s at tt); from these nodesets, seed 1's two held states took 0.2 s each with equal currents.
    """
    deck = balance_deck(corner, settings, None, double_edge)
    deck = deck[:deck.index(".control")] + ".control\nop\nprint all\n.endc\n.end\n"
    name = f"idle_{'de' if double_edge else 'fb'}"
    log = spicerun.run(deck, pathlib.Path(folder) / name, name)
    lines = []
    for node, value in re.findall(r"^(\S+) = (\S+)$", log, re.MULTILINE):
        if "#" in node or node.startswith("@"):
            continue
        try:
            volts = float(value)
        except ValueError:
            raise BenchError(f"run {name}: node {node} printed {value!r}") from None
        if not math.isfinite(volts):
            raise BenchError(f"run {name}: node {node} at {volts}")
        lines.append(f".nodeset v({node})={volts:.6g}")
    if not any(line.startswith(".nodeset v(vi)") for line in lines):
        raise BenchError(f"run {name}: no node voltages printed")
    path = pathlib.Path(folder).resolve() / f"nodesets_{'de' if double_edge else 'fb'}.inc"
    spicerun.write_atomic(path, "* idle operating point of the part without mismatch (benches/spur.py)\n"
                          + "\n".join(lines) + "\n")
    return path


def echoed(log, key, count):
    """The numbers of one 'key = a b ...' line that the deck echoes; a missing or short line raises."""
    match = re.search(rf"^{re.escape(key)} = (.*)$", log, re.MULTILINE)
    values = []
    for item in (match.group(1).split() if match else []):
        try:
            values.append(float(item))
        except ValueError:
            break
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise BenchError(f"line {key} missing or not {count} finite numbers")
    return values


def attempt_cpu(path):
    """CPU seconds that a failed run printed, or 0 where it printed none."""
    text = path.read_text() if path.is_file() else ""
    found = re.findall(r"^Total analysis time \(seconds\) = (\S+)", text, re.MULTILINE)
    return float(found[-1]) if found else 0.0


def mode_run(corner, folder, settings, seed, name, double_edge):
    """One mode's deck of one part, tried with each of ATTEMPTS' node shunts: (log, run folder, attempts, CPU seconds).

    The shunts carry at most 0.3 nA.
    """
    cpu = 0.0
    tag = "de" if double_edge else "fb"
    for attempt, shunt in enumerate(ATTEMPTS):
        deck = balance_deck(corner, settings, seed, double_edge)
        if ".option rshunt=1e10 " not in deck:
            raise BenchError("spur_balance.sp has no line with .option rshunt=1e10")
        deck = deck.replace(".option rshunt=1e10 ", f".option rshunt={shunt:g} ", 1)
        run_folder = pathlib.Path(folder) / f"{name}_{tag}_{attempt}"
        # a waveform left by an earlier bench run in this folder must never be read as this run's
        for old_wave in run_folder.glob("balance*.raw"):
            old_wave.unlink()
        try:
            log = spicerun.run(deck, run_folder, name)
            if "spur_balance done" not in log:
                raise spicerun.SimulationError(f"{run_folder / name}.sp: the control block did not finish")
        except spicerun.SimulationError as error:
            cpu += attempt_cpu(run_folder / f"{name}.log")
            if attempt == len(ATTEMPTS) - 1:
                error.cpu_s = cpu
                raise
            continue
        cpu += spicerun.measures(log, ["Total analysis time (seconds)"])["Total analysis time (seconds)"]
        return log, run_folder, attempt + 1, cpu


def balance_run(corner, folder, settings, seed, name):
    """One part's DC currents, comparison charges and start, in both modes, and the runs' CPU seconds.

    Currents and charges are those taken out of VI and VP. Each mode is its own deck, double-edge
    first; a part whose double-edge deck fails every attempt does not run its fallback deck.
    """
    part, cpu = {"attempts": 0}, 0.0
    for double_edge in MODES:
        try:
            log, run_folder, attempts, cost = mode_run(corner, folder, settings, seed, name, double_edge)
        except spicerun.SimulationError as error:
            error.cpu_s = cpu + getattr(error, "cpu_s", 0.0)
            raise
        cpu += cost
        part["attempts"] = max(part["attempts"], attempts)
        states = [echoed(log, f"dc_s{state}", 2) for state in (1, 2)]
        up_start, dn_start, dummy_start, dummy_end = echoed(log, "state", 4)
        if max(up_start, dn_start) > corner_vdd(corner) / 2:
            raise BenchError(f"run {name}: UP {up_start:.3f} V, DN {dn_start:.3f} V at the first window;"
                             " the detector did not leave its reset")
        wave = waveform.read_raw(run_folder / "balance.raw")
        edges = [BALANCE_START + index * BALANCE_GAP for index in range(comparisons(seed) + 1)]
        mode = {"dc": {}, "charges": {}, "dummy_move": dummy_end - dummy_start}
        for column, (pump, vector) in enumerate((("int", "i(vvi)"), ("prop", "i(vvp)"))):
            trace = wave[vector]
            mode["dc"][pump] = tuple(state[column] for state in states) + (float(trace.value[0]),)
            mode["charges"][pump] = tuple(spurs.window_charges(trace.time, trace.value, edges))
        part[double_edge] = mode
    return part, cpu


def balance_figures(part, double_edge):
    """One part's DC currents and static offset (s) in one mode, and, from three comparisons, the
    currents from charge differences and the three comparisons' own zero-charge phase (offset_three).

    The offset is the on-time comparison's charge over a whole comparison period against the DC
    current of the side that it points to, summed over both pumps.
    """
    mode = part[double_edge]
    figures = {}
    zero_total, ups, downs = 0.0, 0.0, 0.0
    totals = np.zeros(3)
    three = all(len(mode["charges"][pump]) == 3 for pump in PUMPS)
    for pump in PUMPS:
        figures[f"i_up_{pump}"], figures[f"i_dn_{pump}"] = spurs.held_currents(*mode["dc"][pump])
        ups, downs = ups + figures[f"i_up_{pump}"], downs + figures[f"i_dn_{pump}"]
        charges = mode["charges"][pump]
        if len(charges) not in (1, 3):
            raise BenchError(f"{len(charges)} comparison charges for pump {pump}: one or three are read")
        idle = mode["dc"][pump][2]
        period = [spurs.period_charge(charge, idle, BALANCE_GAP, COMPARISON_PERIOD[double_edge]) for charge in charges]
        zero_total += period[0]
        if three:
            zero, lead, lag = charges
            figures[f"q_dn_{pump}"], figures[f"q_up_{pump}"] = spurs.pump_currents(lead, zero, lag, BALANCE_STEP)
            totals += [period[1], period[0], period[2]]
    figures["offset"] = spurs.dc_slope_phase(zero_total, ups, downs)
    if three:
        figures["offset_three"] = spurs.zero_charge_phase(*totals, BALANCE_STEP)
    figures["dummy_move"] = mode["dummy_move"]
    return figures


CURRENTS = ("i_up_int", "i_dn_int", "i_up_prop", "i_dn_prop")


def agreement(reference):
    """{(mode, current): percent} of each current from charge differences against its DC value."""
    return {(double_edge, key): float(spurs.relative_error_pct([reference[double_edge]["q" + key[1:]]],
                                                               reference[double_edge][key])[0])
            for double_edge in MODES for key in CURRENTS}


def mismatch(corner, folder, settings, seeds=SEEDS, jobs=2):
    """Static offset and pump current errors over the seeds, both modes, against the corner's part without mismatch.

    The first seed runs twice and must repeat exactly; the first two seeds must differ. A seed
    whose run or figures fail is kept in failed with its reason.
    """
    seeds = list(seeds)
    # the shared files are written once, before the runs that read them start side by side
    settings = dict(settings, detector_cells=spicerun.cells(
        folder, drop=tuple(cell for cell in spicerun.bench_cells("spur") if cell not in ("pfd", "cp"))))
    settings["nodesets"] = {mode: idle_nodesets(corner, folder, settings, mode) for mode in MODES}
    decks = [(None, "balance_nominal"), (seeds[0], "balance_repeat")] + [(seed, f"balance_seed{seed}") for seed in seeds]

    def attempt(job):
        try:
            part, cpu = balance_run(corner, folder, settings, job[0], job[1])
            return part, {mode: balance_figures(part, mode) for mode in MODES}, cpu
        except (spicerun.SimulationError, BenchError, spurs.SpurError, waveform.WaveformError) as error:
            return error, None, getattr(error, "cpu_s", 0.0)

    with ThreadPoolExecutor(jobs) as pool:
        done = list(pool.map(attempt, decks))
    cpu = sum(cost for *_, cost in done)
    (nominal, reference, _), (repeat, _, _) = done[0], done[1]
    if isinstance(nominal, Exception):
        raise BenchError(f"run balance_nominal: {nominal}")
    failed = {seed: str(part) for seed, (part, _, _) in zip(seeds, done[2:]) if isinstance(part, Exception)}
    parts = {seed: part for seed, (part, _, _) in zip(seeds, done[2:]) if seed not in failed}
    figures = {seed: found for seed, (_, found, _) in zip(seeds, done[2:]) if seed not in failed}
    first = seeds[0]
    if isinstance(repeat, Exception) != (first in failed):
        raise BenchError(f"seed {first} ran once and failed once: "
                         + (str(repeat) if isinstance(repeat, Exception) else failed[first]))
    if first not in failed and parts[first] != repeat:
        raise BenchError(f"seed {first} did not repeat: {repeat} against {parts[first]}")
    ran = [seed for seed in seeds if seed not in failed]
    if len(ran) >= 2 and parts[ran[0]] == parts[ran[1]]:
        raise BenchError(f"seeds {ran[0]} and {ran[1]} gave equal results: the draws did not change")

    stats = {"nominal": reference, "agreement": agreement(reference), "failed": failed, "ran": ran,
             "method": {mode: reference[mode]["offset"] - reference[mode]["offset_three"] for mode in MODES},
             "repeat_checked": first not in failed, "cpu_s": cpu, "runs": len(decks),
             "retried": [seed for seed in ran if parts[seed]["attempts"] > 1],
             "drifting": {mode: [seed for seed in ran if abs(figures[seed][mode]["dummy_move"]) > DUMMY_BOUND]
                          for mode in MODES},
             "offsets_ps": {}, "offset_3sigma_ps": {}, "errors": {}}
    if len(ran) < 2:
        return stats
    for mode in MODES:
        offsets = spurs.seed_values({seed: figures[seed][mode]["offset"] for seed in ran}, ran) * 1e12
        stats["offsets_ps"][mode] = offsets
        stats["offset_3sigma_ps"][mode] = spurs.three_sigma(offsets)
        for key in CURRENTS:
            values = spurs.seed_values({seed: figures[seed][mode][key] for seed in ran}, ran)
            stats["errors"][mode, key] = spurs.three_sigma(spurs.relative_error_pct(values, reference[mode][key]))
    return stats


def report_seeds(corner, stats):
    """Print the seeds' runs and figures; 0 when every seed ran and the bench's checks held, else 1."""
    for mode in MODES:
        name = "double-edge" if mode else "fallback"
        nominal = stats["nominal"][mode]
        line = (f"run balance {name}: without mismatch DC currents (uA) "
                + ", ".join(f"{key} {nominal[key] * 1e6:.3f}" for key in CURRENTS)
                + "; from charge differences " + ", ".join(f"{key} {nominal['q' + key[1:]] * 1e6:.3f}"
                                                           f" ({stats['agreement'][mode, key]:+.1f}%)" for key in CURRENTS)
                + f"; offset {nominal['offset'] * 1e12:+.3f} ps from the on-time comparison and DC currents,"
                f" {nominal['offset_three'] * 1e12:+.3f} ps from the three comparisons")
        if mode in stats["offsets_ps"]:
            offsets = stats["offsets_ps"][mode]
            line += (f"; over the {len(offsets)} of seeds {SEEDS.start}..{SEEDS.stop - 1} that ran, offset mean"
                     f" {np.mean(offsets):+.2f} ps, sigma {np.std(offsets, ddof=1):.2f} ps, |mean| + 3 sigma"
                     f" {stats['offset_3sigma_ps'][mode]:.2f} ps; current errors |mean| + 3 sigma (%) "
                     + ", ".join(f"{key} {stats['errors'][mode, key]:.1f}" for key in CURRENTS))
        seeds = stats["drifting"][mode]
        line += (f"; dummy node moved over {DUMMY_BOUND * 1e3:g} mV in {len(seeds)} seeds"
                 + (f" ({', '.join(map(str, seeds))})" if seeds else ""))
        print(line, flush=True)
    print(f"run balance: operating points tried again by another method or shunt in {len(stats['retried'])} seeds"
          + (f" ({', '.join(map(str, stats['retried']))})" if stats["retried"] else "")
          + f"; {stats['runs']} runs, {stats['cpu_s']:.0f} s CPU", flush=True)

    faults = []
    for seed, reason in stats["failed"].items():
        print(f"seed {seed} failed: {reason}", flush=True)
    if stats["failed"]:
        faults.append(f"the runs of seeds {', '.join(map(str, stats['failed']))} failed"
                      + ("" if stats["repeat_checked"] else ", the first among them, so its repeat was not compared"))
    if len(stats["ran"]) < 2 and not stats["failed"]:
        faults.append("the figures need two seeds or more")
    missed = {key: value for key, value in stats["agreement"].items() if not abs(value) <= AGREEMENT_PCT}
    if missed:
        faults.append("without mismatch the currents from charge differences leave their DC values by more than"
                      f" {AGREEMENT_PCT:g}%: " + ", ".join(f"{key} {'double-edge' if mode else 'fallback'}"
                                                           f" {value:+.1f}%" for (mode, key), value in missed.items()))
    apart = {mode: value for mode, value in stats["method"].items() if not abs(value) <= METHOD_BOUND}
    if apart:
        faults.append("without mismatch the offset from the on-time comparison and DC currents leaves the three"
                      f" comparisons' by more than {METHOD_BOUND * 1e12:g} ps: "
                      + ", ".join(f"{'double-edge' if mode else 'fallback'} {value * 1e12:+.3f} ps"
                                  for mode, value in apart.items()))
    if stats["offset_3sigma_ps"]:
        worst_mode, offset = spurs.worst({("double-edge" if mode else "fallback"): value
                                          for mode, value in stats["offset_3sigma_ps"].items()})
        worst_error, error = spurs.worst({f"{key} {'double-edge' if mode else 'fallback'}": value
                                          for (mode, key), value in stats["errors"].items()})
    if faults:
        print(f"spur bench failed at {corner}: " + "; ".join(faults)
              + (f"; over the {len(stats['ran'])} seeds that ran the offset's |mean| + 3 sigma is {offset:.3f} ps"
                 f" ({worst_mode}) and the largest pump error's {error:.3f}% ({worst_error})"
                 if stats["offset_3sigma_ps"] else ""), flush=True)
        return 1
    print(f"worst: offset in {worst_mode}, pump error {worst_error}", flush=True)
    print(f"offset_3sigma_ps = {offset:.3f}", flush=True)
    print(f"pump_error_3sigma_pct = {error:.3f}", flush=True)
    return 0


# MAIN
FIGURES = {True: "spur_de_dbc", False: "spur_fb_dbc"}


def duties(requested):
    """Duties this run judges: signoff's SIGNOFF_DUTY, else --duty, else all three."""
    if "SIGNOFF_DUTY" in os.environ:
        return [float(os.environ["SIGNOFF_DUTY"])]
    return [requested] if requested is not None else list(SPUR_DUTIES)


def seeds_wanted(skip):
    """The seeds are the same at every duty, so under signoff they run in the run without a duty,
    which judges static_offset and pump_mismatch."""
    return not skip and "SIGNOFF_DUTY" not in os.environ


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spicerun.corner_name())
    parser.add_argument("--duty", type=float, default=None, help="one reference duty (default: 0.48, 0.50 and 0.52)")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--skip-seeds", action="store_true", help="spurs only")
    parser.add_argument("--skip-spurs", action="store_true", help="seeds only")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first N seeds, for timing")
    parser.add_argument("--jobs", type=int, default=2, help="seeds' decks at once")
    args = parser.parse_args(argv)
    corner = args.corner
    folder = pathlib.Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "spur" / corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    judged = [] if args.skip_spurs or ("SIGNOFF_DUTY" not in os.environ and spicerun.under_signoff()) else duties(args.duty)
    if not judged and not seeds_wanted(args.skip_seeds):
        print(f"spur bench at {corner}: no duty and no seeds asked for, so nothing runs and no figure is printed",
              flush=True)
        return 0
    if not judged:
        # The seeds alone gate nothing on time but the bench's minutes; in the signoff run they take
        # the cores that the loop bench's settling runs, CI's longest chain, leave idle.
        os.nice(SEEDS_NICE)
    try:
        settings = operating_point(corner, folder)
        # the shared files are written once, before the runs that read them start side by side
        # The spur runs start from uic without mismatch, so their cells have parallel copies merged; the
        # pump's operating point keeps them as drawn (Design failures, Loop and benches).
        settings.update(cells=spicerun.cells(folder), cells_merged=spicerun.cells(folder, merged=True),
                        top=spur_top(folder))
        print(f"run vco: band {settings['band']}, counts at PSEL 0 and 7 {settings['counts'][0]} and"
              f" {settings['counts'][1]}; codes ICPI, ICPP double-edge {settings['codes'][True]}, fallback"
              f" {settings['codes'][False]}; VCTRL for 4 GHz {settings['vctrl']:.4f} V, Kvco"
              f" {settings['kvco'] / 1e9:.2f} GHz/V; {time.time() - started:.0f} s wall", flush=True)
        worst = {}
        for duty in judged:
            with ThreadPoolExecutor(2) as pool:
                found = list(pool.map(lambda mode: settled_spur(corner, folder, settings, duty, mode), (True, False)))
            for each in found:
                mode = "double-edge" if each["double_edge"] else "fallback"
                print(f"run spur {mode} at duty {duty:.2f}: divider phase {each['phase'] * 1e12:+.2f} ps after"
                      f" {each['runs']} runs, net charge {each['charge'] * 1e18:+.2f} aC a period (bound"
                      f" {each['bound'] * 1e18:.2f}" + ("" if abs(each["charge"]) <= each["bound"] else
                      f", settled by a sign change within {SETTLE_PHASE_PS:g} ps")
                      + f"), mean VCTRL {each['vctrl_mean']:.4f} V; ripple"
                      " " + " ".join(f"{amplitude * 1e6:.1f}" for amplitude in each["amplitudes"])
                      + f" uV at k x 250 MHz, largest sideband at {each['spur'].offset_hz / 1e6:.0f} MHz;"
                      f" {each['points']} points, {each['cpu_s']:.0f} s CPU", flush=True)
                figure = FIGURES[each["double_edge"]]
                print(f"{figure} = {each['spur'].dbc:.3f}", flush=True)
                worst[figure] = max(worst.get(figure, -math.inf), each["spur"].dbc)
        if len(judged) > 1:
            print("worst over duties " + ", ".join(f"{duty:.2f}" for duty in judged) + ": "
                  + ", ".join(f"{name} {value:.3f}" for name, value in worst.items()), flush=True)
        if seeds_wanted(args.skip_seeds):
            if report_seeds(corner, mismatch(corner, folder, settings, SEEDS[:args.seeds], args.jobs)):
                return 1
    except (BenchError, spicerun.SimulationError, vco.spicerun.SimulationError, vco.MeasureError,
            waveform.WaveformError, spurs.SpurError, ValueError) as error:
        print(f"spur bench failed at {corner}: {error}", flush=True)
        return 1
    print(f"spur bench at {corner}: {time.time() - started:.0f} s wall, {time.process_time():.0f} s CPU in Python",
          flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
