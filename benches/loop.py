import argparse
import contextlib
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import spicerun, vco  # noqa: E402
from gusedge import cal, codes  # noqa: E402
from measure import edges, oscillator, phase, waveform  # noqa: E402
from measure import loop as closed  # noqa: E402

ROOT = spicerun.ROOT
BEHAV = ROOT / "spice" / "behav"
OUTPUT_HZ = 4e9
N = codes.codes(OUTPUT_HZ)["n"]
PERIOD = 1 / codes.REFERENCE_HZ
RAMP = 50e-12 / 0.6  # 50 ps from 20 to 80%
LOCK_COMPARISONS = 32
STEP = 50e-12
TWIN_BOUND = 20e-12
FIRST_EDGE = 0.3e-9
SUPPLY_RAMP = 100e-12
# The transistor runs start the bias from zero current, and the ring holds within 0.1% of its
# settled frequency only 9.0, 11.3 and 8.3 ns after EN at tt, ss_hot and ff_cold, so the align
# runs' reference starts later; the closed runs' starts whole cycles later again if their ring
# settled after it (Design failures, Loop and benches).
TRANSISTOR_FIRST_EDGE = 13e-9
# The first align run halts here, before its reference starts, and starts it on the divider's next
# rising edges, predicted from the last edge and the mean of the last PLACE_SPACINGS spacings. On
# no particular phase its pumps' floor current lifted VCTRL, its ring read 0.06% slow at tt and
# the second run overshot, so the alignment took three runs (Acceptance criteria, Repaired bias).
PLACE_HALT = TRANSISTOR_FIRST_EDGE - 1e-9
PLACE_SPACINGS = 4
PLACE_SAVED = "v(xtop.div)"
# Reference cycles of the align runs, and of the transistor runs before their step
BEFORE_STEP = 3
# Settled ring: every 4-period mean within 0.1% of the run's last one over at least 24 periods
RING_BOUND = 1e-3
RING_GROUP = 4
RING_LEAST = 24
# The pumps close no earlier than this after the align runs' latest settled time
CLOSE_MARGIN = 2e-9
# The closed runs start at the VCTRL of the first align run whose settled ring lies this close to 4 GHz
ALIGN_SHARE = 5e-4
ALIGN_RUNS = 3
# A 20 mV difference on the ring's outputs at t = 0: a ring started exactly balanced stays there
KICK = {"xtop.outp": 0.02, "xtop.outm": 0.0}
# Levels of the loop filter's clamps at tt (pump bench)
CLAMPS_V = (0.092, 0.557)
SETTLE_OPTIONS = "method=trap"
# After the release and the slew the error decays on the filter's zero (zero_time). The run ends at
# the first window of the last 32 comparisons whose drift leaves at most SETTLE_TAIL of the tail, or
# fails SETTLE_TAUS R1*C1 after the slew (Acceptance criteria, Settled lock).
SETTLE_TAUS = 3
SETTLE_TAIL = 1e-12
# The run halts every 16 ns (eight comparisons) for the criterion's check.
SETTLE_SEGMENT = 16e-9
# The settling run is the bench's longest and, at ss_hot, the signoff run's longest chain, so its
# devices load on four threads, which sleep while they wait: 30 ns of the tt run took 40 s of wall
# time and 77 s of CPU so, against 65 s on one thread (28 s and 110 s with the threads spinning,
# which a loaded machine slows), with every time point equal (Design failures, Loop and benches).
SETTLE_THREADS = 4
SETTLE_SAVED = ["v(xtop.refp)", "v(xtop.pr)", "v(xtop.pf)", "v(xtop.divp)"]
# Once ngspice rejects a step in this loop no shorter one is accepted, and the run ends with
# 'timestep too small'; at ff_cold 4.99 ps steps ended it within 50 ns.
SETTLE_MAX_STEP = {"tt": 4.99e-12, "ss": 4.99e-12, "ff": 3.33e-12}
OPERATING_POINT_JOBS = 4
# About 84 points a ring cycle. On the decks of the signoff run of commit 2ed5255 the runs at 2.99 ps
# kept count, correction, power (0.1%) and the twin (0.2 ps) of the 1.99 ps runs at 56 to 58% of their CPU.
TRANSISTOR_MAX_STEP = 2.99e-12
# The model's loop opens at band 7 before its controls are set, so its ring runs need that band too
MODEL_OPENING_BAND = 7


class BenchError(RuntimeError):
    pass


# At most this many ngspice runs of the bench at once (None: no limit), set by --jobs
RUN_SLOTS = None


@contextlib.contextmanager
def slot():
    if RUN_SLOTS is None:
        yield
    else:
        with RUN_SLOTS:
            yield


def limited(function, *args):
    with slot():
        return function(*args)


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
    """Band, VCTRL, Kvco and the band's curve for 4 GHz from the oscillator bench at this corner.

    Every band is run at the two outer preset levels, and the band is the one that the logic's
    calibration chooses from those counts. The eight preset levels in that band then give the
    curve near 4 GHz.
    """
    where = None if spicerun.under_signoff() else corner
    outer = (codes.PRESET_VSG[codes.PSEL_SLOWEST], codes.PRESET_VSG[codes.PSEL_FASTEST])
    # Four ring runs at once: these runs start the longest chain of a signoff run, so they take
    # more than the bench's own core for their few minutes.
    ends = vco.sweep([vco.Point(band, vsg) for band in range(vco.BANDS) for vsg in outer], folder / "vco", "ends",
                     where, None, jobs=OPERATING_POINT_JOBS)
    counts = {}
    for band in range(vco.BANDS):
        own = {round(result.point.vsg, 6): result.frequency for result in ends if result.point.band == band}
        counts[band] = tuple(cal.count(own[round(vsg, 6)], N, cal.COLD_WINDOW) for vsg in outer)
    chosen = cal.choose(counts, cal.target_count(cal.COLD_WINDOW))
    if chosen is None:
        raise BenchError(f"no band's outer counts bracket {cal.target_count(cal.COLD_WINDOW)}: {counts}")
    band = chosen[0]
    points = [vco.Point(band, vsg) for vsg in codes.PRESET_VSG]
    own = sorted(vco.sweep(points, folder / "vco", "lockband", where, None, jobs=OPERATING_POINT_JOBS),
                 key=lambda r: r.vctrl)
    vctrl = np.array([r.vctrl for r in own])
    hz = np.array([r.frequency for r in own])
    # a quadratic on the four levels nearest 4 GHz
    near = np.argsort(np.abs(hz - OUTPUT_HZ))[:4]
    fit = np.polyfit(vctrl[near], hz[near], 2)
    roots = [root.real for root in (np.poly1d(fit) - OUTPUT_HZ).roots
             if abs(root.imag) < 1e-12 and vctrl.min() <= root.real <= vctrl.max()]
    if len(roots) != 1:
        raise BenchError(f"band {band}: {len(roots)} VCTRL values give 4 GHz")
    lock = float(roots[0])
    kvco = abs(float(np.polyval(np.polyder(fit), lock)))
    # The behavioural oscillator reads VBP, which the bias generator holds a few mV off VCTRL.
    curve = [(r.vctrl + r.vbp_error, r.frequency) for r in own]
    # slowest level first, as PRESET_VSG
    level_hz = [r.frequency for r in sorted(own, key=lambda r: r.point.vsg)]
    return {"band": band, "counts": counts[band], "vctrl": lock, "kvco": kvco, "curve": curve, "level_hz": level_hz}


def logic_choice(level_hz):
    """Preset level and pump codes as the logic chooses them from its two outer counts, after its
    confirming counts at the chosen level (each failed one moves the band's entry and the level)."""
    slow = cal.count(level_hz[codes.PSEL_SLOWEST], N, cal.COLD_WINDOW)
    fast = cal.count(level_hz[codes.PSEL_FASTEST], N, cal.COLD_WINDOW)
    target = cal.target_count(cal.COLD_WINDOW)
    if cal.choose({0: (slow, fast)}, target) is None:
        raise BenchError(f"the outer counts {slow} and {fast} do not bracket {target}: the logic flags no band")
    icpi, icpp = cal.pump_codes(slow, fast, True)
    slow_fine, span_ring = cal.entry(slow, fast, N)
    psel = cal.preset_level(slow, fast, target)
    tried = [psel]
    for _ in range(cal.CONFIRM_TRIES):
        confirm = cal.count(level_hz[psel], N, cal.CONFIRM_WINDOW)
        passed, slow_fine, moved = cal.confirm_fine(slow_fine, span_ring, psel, confirm, N)
        if passed:
            break
        if moved is None:
            raise BenchError(f"the confirming count {confirm} at level {psel} moved the band off the target")
        psel = moved
        tried.append(psel)
    else:
        raise BenchError(f"no confirming count passed at levels {tried}")
    return {"counts": (slow, fast), "psel": psel, "tried": tried, "icpi": icpi, "icpp": icpp}


def integral_current(icpi, corner):
    """Integral pump current at a code: its step is V/R on the filter's resistor type, so it scales as 1/rscale."""
    rscale = spicerun.corners()[corner]["params"]["rscale"]
    return icpi * codes.PUMP_LSB["double_edge"]["int"] / rscale


def filter_state(vi, vp, vdd):
    """Initial voltages of the loop filter's capacitors (they return to VDD), as alter lines take them."""
    text = (ROOT / "spice" / "lpf.sp").read_text()
    for name in ("C1", "C2"):
        if not re.search(rf"^{name}\s+V[IP]\s+VDD\s", text, re.MULTILINE | re.IGNORECASE):
            raise ValueError(f"spice/lpf.sp: {name} is not a capacitor from VI or VP to VDD")
    return {"@c.xtop.xlpf.c1[ic]": vi - vdd, "@c.xtop.xlpf.c2[ic]": vp - vdd}


# PUMP STATE
def capacitors(cell):
    """(name, node, node) of every capacitor line of a leaf cell in spice/."""
    found = []
    for line in (ROOT / "spice" / f"{cell}.sp").read_text().splitlines():
        tokens = line.split()
        if len(tokens) >= 4 and tokens[0][0].upper() == "C":
            found.append((tokens[0].lower(), tokens[1], tokens[2]))
    if not found:
        raise ValueError(f"spice/{cell}.sp: no capacitor lines")
    return found


def pump_state(corner, folder, settings, name, vctrl=None):
    """The pump's capacitor voltages at its operating point, as alter lines take them, and VI and VP.

    Idle with VI and VP held at vctrl, or, with vctrl None, in PRESET at the settings' level with
    the filter on VI and VP. The pump's reference, servos, dummy followers and preset amplifier
    take about 70 ns to settle from a cold supply, longer than the transistor runs have before the
    pumps take their codes and than the settling run holds PRESET, so those runs start them where
    the operating point puts them.
    """
    vdd = spicerun.corners()[corner]["vdd"]
    ports = subckt_ports("cp")
    high = {"UPB", "DNB", "MODE_DE"}
    high |= {f"ICPI{index}" for index, bit in enumerate(bits(settings["icpi"], 5)) if bit}
    high |= {f"ICPP{index}" for index, bit in enumerate(bits(settings["icpp"], 5)) if bit}
    if vctrl is None:
        high |= {"PRESET"} | {f"PSEL{index}" for index, bit in enumerate(bits(settings["psel"], 3)) if bit}
        held = ["xlpf VI VP vctrl VDD 0 lpf"]
    else:
        held = [f"Vvi VI 0 {vctrl:.6f}", f"Vvp VP 0 {vctrl:.6f}"]
    sources = [f"V{port.lower()} {port} 0 {vdd if port in high else 0}" for port in ports
               if port not in ("VI", "VP", "VDD", "VSS")]
    caps = capacitors("cp")
    nodes = sorted({node for _, *pair in caps for node in pair} - {"VDD", "VSS"})
    deck = "\n".join([
        "Gusedge pump at its operating point", spicerun.header(None if spicerun.under_signoff() else corner),
        ".param mm=0", "* 10 Gohm on every node: 30 pA at 0.3 V, and ff_cold's operating point converges",
        ".option rshunt=1e10", f".include {spicerun.cells(folder)}", f"Vdd VDD 0 {vdd}", *sources, *held,
        "xcp " + " ".join("0" if port == "VSS" else port for port in ports) + " cp",
        ".control", "op", "print v(VI) v(VP)"] + [f"print v(xcp.{node})" for node in nodes] + [".endc", ".end"]) + "\n"
    with slot():
        log = spicerun.run(deck, pathlib.Path(folder) / name, name)
    volts = {"VDD": vdd, "VSS": 0.0}
    for node in ["VI", "VP"] + [f"xcp.{node}" for node in nodes]:
        match = re.search(rf"^v\({re.escape(node.lower())}\) = (\S+)", log, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise BenchError(f"run {name}: no operating-point voltage for node {node}")
        volts[node.removeprefix("xcp.")] = float(match.group(1))
    state = {f"@c.xtop.xcp.{cap}[ic]": volts[plus] - volts[minus] for cap, plus, minus in caps}
    return state, volts["VI"], volts["VP"]


# TOP LEVEL
def subckt_ports(name, path=None):
    """Port names of a subcircuit in spice/NAME.sp (or path), continuation lines included."""
    lines = pathlib.Path(path or ROOT / "spice" / f"{name}.sp").read_text().splitlines()
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1].lower() == name:
            ports = tokens[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return ports
    raise ValueError(f"spice/{name}.sp: no .subckt {name} line")


def top_ports(path=None):
    """Port names of the top subcircuit, continuation lines included."""
    return subckt_ports("top", path)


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
    # The stand-in's ideal edge drives one kit inverter, so the divider path sees a gate's edge as
    # it does from the toggle.
    kept[end:end] = ["xoscdiv vbp divraw VDD VSS oscdiv", "xdivbuf divraw DIVPRE VDD VSS inverter",
                     "Rdiv DIVPRE div 1", "Rclkout CLKOUT VSS 1meg"]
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


def clock_points(clock_edges, vdd, invert=False):
    """(time, volts) of a reference input's PWL."""
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    # a high level rises with the supply's ramp, so no input starts above VDD
    points = [(0.0, 0.0), (SUPPLY_RAMP, low)] if low else [(0.0, low)]
    for when, rising in clock_edges:
        start, end = (low, high) if rising else (high, low)
        points += [(when - RAMP / 2, start), (when + RAMP / 2, end)]
    return points


def clock_pwl(clock_edges, vdd, invert=False):
    return " ".join(f"{t * 1e12:.3f}p {v:.4g}" for t, v in clock_points(clock_edges, vdd, invert))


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


def controls(settings, vdd):
    """Source value of every control input of the top level, by port name."""
    entry = codes.codes(OUTPUT_HZ, double_edge=True)
    # high levels rise with the supply's ramp, so no input starts above VDD
    ramp = f"{SUPPLY_RAMP * 1e12:g}p"
    level = {1: f"pwl(0 0 {ramp} {{vdd}})", 0: "0"}
    values = {"EN": level[1], "MODE_DE": level[entry["mode_de"]], "CKEN": level[1], "DIVS": level[entry["divs"]]}
    for name, value, width in (("BAND", settings["band"], 3), ("DIVM", entry["divm"], 2),
                               ("ICPI", settings["icpi"], 5), ("ICPP", settings["icpp"], 5),
                               ("PSEL", settings["psel"], 3)):
        for index, bit in enumerate(bits(value, width)):
            values[f"{name}{index}"] = level[bit]
    close = settings.get("close")
    if close is not None:
        # the pumps run at code 0 until close, then take their codes
        for name in ("ICPI", "ICPP"):
            for index, bit in enumerate(bits(settings[name.lower()], 5)):
                if bit:
                    values[f"{name}{index}"] = f"pwl(0 0 {close * 1e9:.4f}n 0 {close * 1e9 + 0.02:.4f}n {vdd})"
    release = settings.get("release")
    if release is None:
        values["PRESET"] = "0"
    else:
        values["PRESET"] = f"pwl(0 0 {ramp} {vdd} {release * 1e9:.4f}n {vdd} {release * 1e9 + 0.02:.4f}n 0)"
    return values


def saved_vectors(settle):
    saved = ["v(xtop.refp)", "v(xtop.pr)", "v(xtop.pf)", "v(xtop.divp)", "v(xtop.vctrl)", "v(xtop.vi)",
             "v(xtop.vp)", "v(divpre)", "v(phok)", "i(vdd)"]
    if settle:
        return saved
    return saved + ["v(xtop.ckdiv)", PLACE_SAVED] + [f"i(v.xtop.vsupply_{group})" for group in SUPPLY_GROUPS]


# SUPPLY BY BLOCK
# The transistor runs give each group of top's instances its own 0 V source from VDD, so the twin
# reads the power of every block as well as the total.
SUPPLY_GROUPS = {
    "refpath": ("xced_r", "xced_f", "xpgen_r", "xpgen_f", "xpmerge"),
    "divpath": ("xdivinv", "xced_d", "xpgen_d", "xpmerge_d"),
    "pfd": ("xpfd",),
    "cp": ("xcp",),
    "lpf": ("xlpf",),
    "bias": ("xbias",),
    "ring": ("xring",),
    "divider": ("xd2s_div", "xpresc", "xswallow", "xmodeinv", "xtoggle"),
    "output": ("xd2s_out", "xoutbuf"),
}


def supplied_top(folder, path=None):
    """spice/top.sp with every instance's VDD on its group's own source; an instance in no group raises."""
    text = pathlib.Path(path or ROOT / "spice" / "top.sp").read_text()
    group_of = {name: group for group, names in SUPPLY_GROUPS.items() for name in names}
    lines, seen, current = [], set(), None
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            current = fields[0].lower()
            if current not in group_of:
                raise BenchError(f"spice/top.sp: instance {current} belongs to no supply group")
            seen.add(current)
        elif not line.startswith("+"):
            current = None
        if current is not None:
            line = " ".join(fields[:1] + [f"vdd_{group_of[current]}" if node == "VDD" else node
                                          for node in fields[1:]])
        lines.append(line)
    missing = set(group_of) - seen
    if missing:
        raise BenchError(f"spice/top.sp: instances {sorted(missing)} not found")
    end = max(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    lines[end:end] = [f"vsupply_{group} VDD vdd_{group} 0" for group in SUPPLY_GROUPS]
    target = pathlib.Path(folder) / "top_supplied.sp"
    target.write_text("* spice/top.sp with a supply source for each group of blocks (benches/loop.py)\n"
                      + "\n".join(lines) + "\n")
    return target


def loop_deck(title, corner, folder, settings, clock_edges, stop, settle, initial, max_step, options="method=trap",
              halt=None):
    """Deck of the whole loop: transistors, or with the oscillator and dividers behavioural (settle).

    With halt the run stops at that time and waits for commands on its input (run_segments).
    """
    vdd = spicerun.corners()[corner]["vdd"]
    lines = [title, spicerun.header(None if spicerun.under_signoff() else corner), ".param mm=0",
             f".option {options}" + (" minbreak=1e-15" if settle else "")]
    # Parallel copies merged, since no loop deck runs with mismatch. The operating-point decks keep
    # the cells as drawn: merged, the pump's operating point failed at ff_cold (Design failures,
    # Loop and benches), and these decks start from uic instead.
    cells = spicerun.cells(folder, merged=True)
    if settle:
        lines += [f".include {cells}", f".include {BEHAV / 'oscdiv.sp'}", f".include {settings['oscdiv_table']}",
                  f".include {settling_top(folder)}"]
    else:
        lines += [f".include {cells}", spicerun.parent("ring").strip(), f".include {supplied_top(folder)}"]
    # Every node starts at 0 V (uic) and the supply ramps from 0 in 100 ps: a start at full supply
    # stopped ff_cold's first steps with 'timestep too small'.
    lines += ["", "* SUPPLY AND CONTROLS", f"Vdd VDD 0 pwl(0 0 {SUPPLY_RAMP * 1e12:g}p {{vdd}})"]
    driven = controls(settings, vdd)
    ports = top_ports()
    outputs = {"CLK", "CLKB", "CLKOUT", "DIVPRE", "PHOK", "VDD", "VSS"}
    loose = [port for port in ports if port not in driven and port not in outputs]
    if loose:
        raise BenchError(f"spice/top.sp: port {', '.join(loose)} has no source in the loop bench")
    lines += [f"V{port.lower()} {port} 0 {driven[port]}" for port in ports if port in driven]
    lines += [
        "",
        "* REFERENCE: 250 MHz, 50 ps 20-80% edges through 100 ohm",
        f"Vclk clk_src 0 pwl({clock_pwl(clock_edges, vdd)})",
        f"Vclkb clkb_src 0 pwl({clock_pwl(clock_edges, vdd, invert=True)})",
        "Rclk clk_src CLK 100",
        "Rclkb clkb_src CLKB 100",
        "",
        "* LOOP",
        "Xtop " + " ".join("0" if port == "VSS" else port for port in ports) + " top",
        "Cload CLKOUT 0 10f",
    ]
    nodes = {node: value for node, value in initial.items() if not node.startswith("@")}
    if nodes:
        lines.append(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in nodes.items()))
    saved = saved_vectors(settle)
    # uic: every node starts at zero but those given, and the bias generator starts itself
    lines += [f".tran 1p {stop * 1e9:.4f}n 0 {max_step * 1e12:.3f}p uic", ".control"]
    # With uic a capacitor starts from its own ic, never from .ic: the filter state is set here,
    # as VI - VDD, which holds as the supply ramps.
    lines += [f"alter {name}={value:.5f}" for name, value in initial.items() if name.startswith("@")]
    if halt is None:
        lines += spicerun.run_and_write("loop.raw", saved)
    else:
        lines += [f"save {' '.join(saved)}", f"stop when time > {halt * 1e9:.4f}n", "run", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(name, deck, folder):
    """Run one deck; its cost is the time points, ngspice's own CPU seconds and the wall time."""
    folder = pathlib.Path(folder) / name
    wall = time.time()
    with slot():
        log = spicerun.run(deck, folder, name)
    points = int(spicerun.measures(log, ["points"])["points"])
    cpu = spicerun.measures(log, ["Total analysis time (seconds)"])["Total analysis time (seconds)"]
    wave = waveform.read_raw(folder / "loop.raw")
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


def settled_ring(wave, vdd):
    """The ring's settled stretch, read from its own edges at the d2s output, and the mean VCTRL over it.

    A ring without RING_LEAST periods within RING_BOUND of its final frequency fails the run.
    """
    ring = pulse_edges(wave, "xtop.ckdiv", vdd)
    if len(ring) < RING_LEAST + 1:
        raise BenchError(f"{len(ring)} ring edges, the ring did not start")
    try:
        found = oscillator.settled(ring, RING_BOUND, RING_GROUP, RING_LEAST)
    except oscillator.OscillatorError as error:
        raise BenchError(f"the ring did not settle: {error}") from error
    vctrl = wave["v(xtop.vctrl)"]
    span = (vctrl.time >= found.time) & (vctrl.time <= ring[-1])
    if np.count_nonzero(span) < 2:
        raise BenchError("no VCTRL points over the ring's settled stretch")
    mean = float(np.trapezoid(vctrl.value[span], vctrl.time[span]) / (vctrl.time[span][-1] - vctrl.time[span][0]))
    return found, mean


# RUN SETTLE
def settle_step(corner):
    """Largest time step of the settling run at a corner of the limits file, by its process."""
    return SETTLE_MAX_STEP[spicerun.corners()[corner]["process"]]


def settle_times(release, start, lock, current, c1, r1):
    """Start of the settling run's tail and its latest end: the release and twice the integral pump's
    slew from the level to the lock VCTRL, then SETTLE_TAUS times the zero's time constant R1*C1."""
    if current <= 0 or c1 <= 0 or r1 <= 0:
        raise ValueError("the integral current, C1 and R1 must be positive")
    tail = release + 2 * c1 * abs(start - lock) / current
    return tail, tail + SETTLE_TAUS * r1 * c1


def zero_time(r1, c1, icpi, icpp):
    """Time constant of the filter's zero in double-edge mode: the proportional pump's current also
    charges C1 through R1, so it is R1*C1*Ip/(Ip + Ii)."""
    if c1 <= 0 or r1 <= 0 or icpi < 1 or icpp < 1:
        raise ValueError("R1, C1 and both pump codes must be positive")
    lsb = codes.PUMP_LSB["double_edge"]
    proportional, integral = icpp * lsb["prop"], icpi * lsb["int"]
    return r1 * c1 * proportional / (proportional + integral)


def settle_bound(tau, comparisons=LOCK_COMPARISONS):
    """Largest drift of the pair-mean error over the last comparisons for the run to count as settled.

    A tail exp(-t / tau) moves across a window of span W by what is left of it at the window's end
    times exp(W / tau) - 1, so the bound leaves at most SETTLE_TAIL of it.
    """
    if not tau > 0:
        raise ValueError("the tail's time constant must be positive")
    span = (comparisons // 2 - 1) * PERIOD
    return SETTLE_TAIL * math.expm1(span / tau)


def judged_errors(wave, vdd):
    """Pair-mean errors of a run, less the pairs in its last quarter period, whose divider edge may not
    have come yet when the run halted."""
    errors, *_ = pair_errors(wave, vdd)
    end = wave["v(xtop.refp)"].time[-1]
    keep = errors.time <= end - PERIOD / 4
    return phase.Errors(errors.time[keep], errors.error[keep])


def settled_window(wave, vdd, bound, tail):
    """The first window of the last 32 comparisons after tail whose drift is within bound, or None."""
    errors = judged_errors(wave, vdd)
    return phase.first_settled(errors.time, errors.error, LOCK_COMPARISONS // 2, bound, start=tail)


HALTED = "@@ halted"


@contextlib.contextmanager
def piped(name, deck, folder, threads=1):
    """ngspice in pipe mode on a deck that halts (loop_deck's halt), within one of the bench's run slots.

    Yields send(*commands), which runs the commands and returns what they printed, once ngspice has
    halted again or finished them. A halt keeps ngspice's state, so the run follows the one that
    would run straight through (a few more time points a halt).
    """
    folder.mkdir(parents=True, exist_ok=True)
    spicerun.write_atomic(folder / ".spiceinit", f"osdi {spicerun.OSDI}\nset num_threads={threads}\n")
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, OMP_WAIT_POLICY="passive")
    with slot(), open(folder / f"{name}.log", "w") as kept, subprocess.Popen(
            ["ngspice", "-p", f"{name}.sp"], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, env=environment) as process:

        def send(*commands):
            process.stdin.write("\n".join(commands + (f"echo {HALTED}",)) + "\n")
            process.stdin.flush()
            printed = []
            for line in process.stdout:
                kept.write(line)
                printed.append(line)
                if spicerun.FATAL.search(line) and not spicerun.BENIGN.search(line):
                    process.kill()
                    raise spicerun.SimulationError(f"{folder / name}.sp: {line.strip()}")
                if line.strip() == HALTED:
                    kept.flush()
                    return "".join(printed)
            raise spicerun.SimulationError(f"{folder / name}.sp: ngspice ended (exit {process.wait()})")

        try:
            # ngspice reads its input once the deck's own control lines have run to the first halt
            send()
            yield send
            process.stdin.write("quit\n")
            process.stdin.close()
            for line in process.stdout:
                kept.write(line)
        except BaseException:
            process.kill()
            raise
        if process.wait() != 0:
            raise spicerun.SimulationError(f"{folder / name}.sp: exit {process.returncode}")


def finish(send, saved):
    """Write the saved vectors to loop.raw and return the run's time points and CPU."""
    printed = send(f"write loop.raw {' '.join(saved)}", "let points = length(time)", "print points", "rusage time")
    values = spicerun.measures(printed, ["points", "Total analysis time (seconds)"])
    return int(values["points"]), values["Total analysis time (seconds)"]


def run_segments(name, deck, folder, saved, first, end, check, segment=SETTLE_SEGMENT, threads=1):
    """Run a deck that halts at first (loop_deck's halt) in ngspice's pipe mode, and check it at every
    halt, then every segment, until check gives a result or the run reaches end.

    Each check reads SETTLE_SAVED from a raw file written at the halt. The cost carries the CPU at
    each halt, of every thread that loads the devices (threads).
    """
    folder = pathlib.Path(folder) / name
    wall = time.time()
    halts, found = [], None
    with piped(name, deck, folder, threads) as send:
        halt = first
        while True:
            printed = send("rusage time", f"write check.raw {' '.join(SETTLE_SAVED)}")
            cpu = spicerun.measures(printed, ["Total analysis time (seconds)"])
            wave = waveform.read_raw(folder / "check.raw")
            reached = float(wave[SETTLE_SAVED[0]].time[-1])
            halts.append((reached, cpu["Total analysis time (seconds)"]))
            found = check(wave)
            if found is not None or reached >= end - 1e-12:
                break
            halt += segment
            send("delete all", f"stop when time > {halt * 1e9:.4f}n", "resume")
        points, cpu = finish(send, saved)
    wave = waveform.read_raw(folder / "loop.raw")
    cost = {"name": name, "points": points, "cpu_s": cpu, "wall_s": time.time() - wall, "halts": halts}
    return wave, found, cost


def run_placed(name, deck, folder, saved, place):
    """Run a deck that halts before its reference starts (loop_deck's halt) in ngspice's pipe mode, and
    run it to its end with the commands that place gives from the divider's output (div) so far.

    place returns (result, commands); the result comes back with the wave and the cost.
    """
    folder = pathlib.Path(folder) / name
    wall = time.time()
    with piped(name, deck, folder) as send:
        send(f"write check.raw {PLACE_SAVED}")
        result, commands = place(waveform.read_raw(folder / "check.raw"))
        send("delete all", *commands, "resume")
        points, cpu = finish(send, saved)
    wave = waveform.read_raw(folder / "loop.raw")
    return wave, result, {"name": name, "points": points, "cpu_s": cpu, "wall_s": time.time() - wall}


def settling_run(corner, folder, settings, stop=None, behavioural=True, options=SETTLE_OPTIONS, name=None):
    """From PRESET at the logic's level, released after the confirming count, with the reference's
    own phase error, until the settled criterion holds (settle_bound after settle_times' tail) or
    the run reaches its latest end (settle_times', or stop); the ring and dividers are the
    behavioural oscdiv fitted at this corner, or transistors for the whole run (hours).

    A run that ends unsettled returns settled None and no lock figure.
    """
    vdd = spicerun.corners()[corner]["vdd"]
    pump, start, held = pump_state(corner, folder, settings, f"pump_{name or 'settle'}")
    passives = filter_values(corner)
    tail, end = settle_times(settings["release"], start, settings["lock_vctrl"],
                             integral_current(settings["icpi"], corner), passives["c1"], passives["r"])
    end = stop or end
    bound = settle_bound(zero_time(passives["r"], passives["c1"], settings["icpi"], settings["icpp"]))
    clock_edges = reference_edges(FIRST_EDGE, end)
    initial = dict(filter_state(start, held, vdd), **pump)
    # the first check needs a whole window after the tail's start
    first = min(tail + LOCK_COMPARISONS // 2 * PERIOD, end)
    if behavioural:
        deck = loop_deck("Gusedge loop settling, behavioural oscillator and dividers", corner, folder, settings,
                         clock_edges, end, True, initial, settle_step(corner), options, halt=first)
    else:
        initial.update(KICK)
        deck = loop_deck("Gusedge loop settling on transistors", corner, folder, settings, clock_edges, end, False,
                         initial, TRANSISTOR_MAX_STEP, options, halt=first)
    name = name or ("settle" if behavioural else "whole")
    wave, _, cost = run_segments(name, deck, folder, saved_vectors(behavioural), first, end,
                                 lambda seen: settled_window(seen, vdd, bound, tail), threads=SETTLE_THREADS)
    # judged again on the whole run's trace, which repeats the checked one
    settled = settled_window(wave, vdd, bound, tail)
    errors = judged_errors(wave, vdd)
    result = {"settled": settled, "bound": bound, "tail": tail, "end": end, "stop": cost["halts"][-1][0],
              "errors": errors, "wave": wave, "cost": cost, "start": start, "lock_error_ps": None,
              "offset": None, "settle_ns": None}
    if settled is not None:
        result.update(lock_error_ps=settled.lock * 1e12, offset=settled.offset,
                      settle_ns=(settled.time - settings["release"]) * 1e9)
    return result


# RUN ALIGN
def divider_offset(refp, divp, count=2):
    """Circular mean of DIVP - REFP over the last comparisons (one rising and one falling
    reference edge), within half a comparison period.

    The last pair rather than the last two: the ring is still leaving its start-up, so the
    divider's phase moves about 12 ps a pair at the end of an alignment run at tt.
    """
    single = phase.comparisons(refp, divp).error[-count:]
    spacing = PERIOD / 2
    return float(np.angle(np.mean(np.exp(2j * np.pi * single / spacing)))) * spacing / (2 * np.pi)


def place_reference(wave, vdd, stop):
    """The first align run's first reference edge, on the divider's rising edge (div) predicted at or
    after TRANSISTOR_FIRST_EDGE from the run so far, and the alter lines that give the reference's
    sources their edges from there to stop."""
    trace = wave[PLACE_SAVED]
    rising = edges.rising(trace.time, trace.value, vdd / 2, hysteresis=0.1 * vdd)
    if len(rising) < PLACE_SPACINGS + 1:
        raise BenchError(f"{len(rising)} divider edges by {trace.time[-1] * 1e9:.2f} ns, the divider did not start")
    spacing = float(np.mean(np.diff(rising[-PLACE_SPACINGS - 1:])))
    first = float(rising[-1]) + max(1, math.ceil((TRANSISTOR_FIRST_EDGE - rising[-1]) / spacing)) * spacing
    clock = reference_edges(first, stop)
    commands = []
    for source, invert in (("vclk", False), ("vclkb", True)):
        values = " ".join(f"{value:.9e}" for point in clock_points(clock, vdd, invert) for value in point)
        commands.append(f"alter @{source}[pwl] = [ {values} ]")
    return first, commands


def align(corner, folder, settings, vctrl, kvco, cycles=BEFORE_STEP):
    """VCTRL and reference phase that put the transistor loop in lock.

    Each run holds the pumps at code 0 and reads the ring over its settled stretch alone. A run
    whose ring lies within ALIGN_SHARE of 4 GHz ends the alignment: the closed runs start at its
    VCTRL and repeat it, so its reference moves onto its own divider's edges. Otherwise the next
    run starts at the VCTRL that the gain asks for, with the reference where that run's divider
    edges will fall (this run's, stretched to 4 GHz).

    The next run repeats this one shifted by the change of start VCTRL, and the pump's and the
    filter's start-up push on VP repeats with it, so both the target and the gain are taken
    against start values. The mean VCTRL over the stretch is only reported: it depends on where
    the stretch opens, which moves from run to run. The first run has no earlier run to place its
    reference, so it places it on its own divider's predicted edges (place_reference).
    """
    vdd = spicerun.corners()[corner]["vdd"]
    stop = TRANSISTOR_FIRST_EDGE + cycles * PERIOD - 0.1e-9
    open_loop = dict(settings, icpi=0, icpp=0)
    first, runs, history = TRANSISTOR_FIRST_EDGE, [], []
    for attempt in range(ALIGN_RUNS):
        name = f"align{attempt}"
        initial = dict(filter_state(vctrl, vctrl, vdd), **KICK)
        initial.update(pump_state(corner, folder, open_loop, f"pump_{name}", vctrl)[0])
        title = "Gusedge loop on transistors, pumps at code 0"
        if attempt == 0:
            deck = loop_deck(title, corner, folder, open_loop, [], stop, False, initial, TRANSISTOR_MAX_STEP,
                             halt=PLACE_HALT)
            wave, first, cost = run_placed(name, deck, folder, saved_vectors(False),
                                           lambda seen: place_reference(seen, vdd, stop))
        else:
            deck = loop_deck(title, corner, folder, open_loop, reference_edges(first, stop), stop, False, initial,
                             TRANSISTOR_MAX_STEP)
            wave, cost = simulate(name, deck, folder)
        history.append(cost)
        try:
            ring, seen = settled_ring(wave, vdd)
        except BenchError as error:
            raise BenchError(f"run {name}: {error}") from error
        runs.append({"name": name, "vctrl": vctrl, "hz": ring.frequency, "settled": ring.time,
                     "periods": ring.periods, "mean": seen, "first": first})

        # The ring slows as VCTRL rises; from the second run on the gain is the one just seen.
        if len(runs) >= 2 and abs(runs[-1]["vctrl"] - runs[-2]["vctrl"]) > 0.1e-3:
            seen_gain = (runs[-2]["hz"] - runs[-1]["hz"]) / (runs[-1]["vctrl"] - runs[-2]["vctrl"])
            if kvco / 2 <= seen_gain <= 2 * kvco:
                kvco = seen_gain
        refp = pulse_edges(wave, "xtop.refp", vdd)
        divp = pulse_edges(wave, "xtop.divp", vdd)
        if len(divp) < 3:
            raise BenchError(f"run {name}: {len(divp)} DIVP pulses, the divider did not start")
        error = ring.frequency / OUTPUT_HZ - 1
        done = abs(error) <= ALIGN_SHARE
        target = vctrl if done else vctrl + (ring.frequency - OUTPUT_HZ) / kvco
        stretched = divp if done else divp[0] + (divp - divp[0]) * ring.frequency / OUTPUT_HZ
        offset = divider_offset(refp, stretched)
        print(f"run {name}: ring settled from {ring.time * 1e9:.2f} ns, {ring.frequency / 1e9:.5f} GHz ({error:+.3%})"
              f" over {ring.periods} periods, start VCTRL {vctrl:.5f} V, mean {seen:.5f} V, reference from"
              f" {first * 1e9:.3f} ns" + (" on the divider's predicted edges" if attempt == 0 else "")
              + (f"; within {ALIGN_SHARE:.2%} of 4 GHz" if done
                 else f"; Kvco {kvco / 1e9:.2f} GHz/V, next start VCTRL {target:.5f} V")
              + f"; reference moved {offset * 1e12:+.1f} ps", flush=True)
        vctrl = target
        first += offset
        if first < TRANSISTOR_FIRST_EDGE:
            first += PERIOD / 2
        if done:
            return {"vctrl": vctrl, "first": first, "kvco": kvco, "cost": history, "runs": runs}
    raise BenchError(f"the align runs left the ring {error:+.3%} from 4 GHz after {ALIGN_RUNS} runs,"
                     f" bound {ALIGN_SHARE:.2%}")


# RUNS TRANSISTOR AND TRANSISTOR_NOSTEP
def transistor_runs(corner, folder, settings, aligned, cycles=10, before=BEFORE_STEP):
    """The loop closed on transistors from lock, with a 50 ps reference step and a twin without it.

    The reference starts on the divider's edges that the alignment predicts, and the loop then
    moves to the static offset of its own detector and pumps; the settling run's offset is not
    waited for, since its divider path is the stand-in's. The two runs are alike until the step,
    so their difference is the loop's answer to the step alone. The twin must hold within 20 ps
    over the ten cycles, or the runs did not start in lock.
    """
    vdd = spicerun.corners()[corner]["vdd"]
    first = aligned["first"]
    step_time = first + before * PERIOD - 0.1e-9
    stop = step_time + cycles * PERIOD
    start, close = closed_timing(aligned, step_time)
    initial = dict(filter_state(aligned["vctrl"], aligned["vctrl"], vdd), **KICK)
    initial.update(pump_state(corner, folder, settings, "pump_transistor", aligned["vctrl"])[0])
    closing = dict(settings, close=close)
    decks = {}
    for name, size in (("transistor", -STEP), ("transistor_nostep", 0.0)):
        decks[name] = loop_deck("Gusedge loop on transistors from lock", corner, folder, closing,
                                reference_edges(start, stop, step_time=step_time, step=size), stop, False,
                                initial, TRANSISTOR_MAX_STEP)
    with ThreadPoolExecutor(2) as pool:
        done = dict(zip(decks, pool.map(lambda name: simulate(name, decks[name], folder), decks)))
    (wave, cost), (twin, twin_cost) = done["transistor"], done["transistor_nostep"]
    return dict(judge(corner, settings, wave, twin, step_time, cycles), cost=[cost, twin_cost], first=start,
                close=close, settled=max(run["settled"] for run in aligned["runs"]))


def closed_timing(aligned, step_time):
    """The closed runs' first reference edge and the time the pumps take their codes.

    The closed runs repeat the last align run, and their reference lies on its edges from the
    first rising one after that run's ring settled. The pumps take their codes one reference cycle
    before the step, midway between comparisons, which must come at least CLOSE_MARGIN after the
    latest settled time of every align run and a comparison after the reference's first edge.
    Closed from the start, the ring's own start-up kicked the loop 30 ps off before the step.
    """
    close = step_time - PERIOD - 0.9e-9
    last = aligned["runs"][-1]["settled"]
    latest = max(run["settled"] for run in aligned["runs"])
    start = aligned["first"] + max(0, math.ceil((last - aligned["first"]) / PERIOD)) * PERIOD
    if close < latest + CLOSE_MARGIN:
        raise BenchError(f"the pumps would close at {close * 1e9:.2f} ns, under {CLOSE_MARGIN * 1e9:g} ns after the"
                         f" align runs' ring settled ({latest * 1e9:.2f} ns)")
    if start + PERIOD / 2 > close:
        raise BenchError(f"the reference would start at {start * 1e9:.2f} ns, after the last align run's ring settled"
                         f" ({last * 1e9:.2f} ns), under a comparison before the pumps close at {close * 1e9:.2f} ns")
    return start, close


def judge(corner, settings, wave, twin, step_time, cycles):
    """Count, correction and power of the stepped run and its twin; the twin's largest error after the step."""
    vdd = spicerun.corners()[corner]["vdd"]
    errors, *_ = pair_errors(wave, vdd)
    quiet, *_ = pair_errors(twin, vdd)
    stop = min(wave["v(xtop.vi)"].time[-1], twin["v(xtop.vi)"].time[-1])

    # twin in lock
    drift, seen = closed.largest_error(quiet, step_time, stop)
    if seen < cycles - 1:
        raise BenchError(f"run transistor_nostep: {seen} comparison pairs after the step time, {cycles} expected")

    # count
    ring = wave["v(xtop.ckdiv)"]
    ring_edges = edges.rising(ring.time, ring.value, vdd / 2, hysteresis=0.1 * vdd)
    count_error, counts = closed.count_error(ring_edges, pulse_edges(wave, "divpre", vdd), N,
                                             start=step_time - PERIOD)

    # correction
    extra = closed.extra_error(errors, quiet, step_time, cycles)
    end = float(extra.time[-1])
    moved = (closed.trace_move(wave["v(xtop.vi)"], step_time, end)
             - closed.trace_move(twin["v(xtop.vi)"], step_time, end))
    i_int = integral_current(settings["icpi"], corner)
    c1 = filter_values(corner)["c1"]
    predicted = closed.predicted_vi_move(extra, i_int, c1)
    judged = closed.correction(extra, moved, predicted)

    power = closed.power(twin["i(vdd)"], vdd, stop - 2 * PERIOD, stop)
    # each group's source takes its current in, so its power is the negative of the reading
    blocks = {}
    for group in SUPPLY_GROUPS:
        trace = twin[f"i(v.xtop.vsupply_{group})"]
        blocks[group] = closed.power(waveform.Trace(trace.time, -trace.value), vdd, stop - 2 * PERIOD, stop)
    after = quiet.time > step_time
    return {"count_error": count_error, "counts": counts, "correction": judged, "extra": extra,
            "power_mw": power * 1e3, "block_mw": {group: value * 1e3 for group, value in blocks.items()},
            "twin_drift_ps": drift * 1e12, "twin_start_ps": float(quiet.error[after][0]) * 1e12,
            "twin_end_ps": float(quiet.error[after][-1]) * 1e12, "i_int": i_int, "c1": c1,
            "errors": errors, "twin_errors": quiet, "step_time": step_time, "stop": stop}


# RELEASE FROM A CLAMP
def release_run(corner, folder, settings, start, stop=30e-9):
    """Transistors from VCTRL held at a clamp level, loop closed: VI must move back toward lock."""
    vdd = spicerun.corners()[corner]["vdd"]
    initial = dict(filter_state(start, start, vdd), **KICK)
    deck = loop_deck("Gusedge loop released from a clamp, transistors", corner, folder, settings,
                     reference_edges(FIRST_EDGE, stop), stop, False, initial, TRANSISTOR_MAX_STEP)
    wave, cost = simulate(f"release_{start * 1e3:.0f}mv", deck, folder)
    vi = wave["v(xtop.vi)"]
    divpre = pulse_edges(wave, "divpre", vdd)
    ring_hz = N / np.mean(np.diff(divpre[divpre > 5e-9])) if len(divpre) > 3 else 0.0
    return {"start": start, "vi_end": float(vi.value[-1]), "ring_hz": ring_hz, "cost": cost}


# MODEL COMPARISON
def model_parameters(corner, folder, band, jobs=1):
    """The model's parameters from its own block runs at this corner; None while the model has no step
    response or its runs fail, which the report prints.

    The step comparison reads the ring at the corner's own capacitor scale in the chosen band only,
    so the ring is measured there alone (the model bench measures every scale and band).
    """
    try:
        from model import params as model_params
        from model import response as model_response
    except ImportError:
        return None
    if not (hasattr(model_params, "measure") and hasattr(model_response, "step_response")):
        return None
    try:
        return model_params.measure(corner, str(folder / "model"), jobs=jobs, scales=model_scales(corner),
                                    bands=model_bands(band))
    except Exception as error:  # noqa: BLE001
        print(f"run model: parameters failed ({type(error).__name__}: {error})", flush=True)
        return None


def model_scales(corner):
    """Capacitor scales of the model's ring runs for the step comparison: the corner's own."""
    return [spicerun.corners()[corner]["params"]["cscale"]]


def model_bands(band):
    """Bands of the model's ring runs for the step comparison: the chosen one and MODEL_OPENING_BAND."""
    return sorted({band, MODEL_OPENING_BAND})


def model_error(measured, settings, vctrl, extra):
    """Largest difference of the model's pair-mean error and the transistors' extra error after
    the step, as a share of the step (%)."""
    from model import response as model_response

    answer = model_response.step_response(measured, settings["band"], vctrl, settings["icpi"], settings["icpp"],
                                          n=N, mode_de=True, step=STEP, cycles=len(extra.error))
    return 100 * closed.largest_difference(np.asarray(answer, dtype=float), extra.error) / STEP


# REPORT
def limit_rows(corner, path=None):
    """The limits file's rows on this bench's figures that hold at this corner."""
    with open(path or spicerun.LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return [row for row in rows if row["figure"].startswith("loop.") and corner in row.get("corners", [corner])]


def margin(row, value):
    """Room left to the upper bound (the lower one for a row with none); negative past either bound."""
    low, high = row.get("min", -math.inf), row.get("max", math.inf)
    if value < low:
        return value - low
    if value > high:
        return high - value
    return high - value if "max" in row else value - low


def limits_table(figures, runs, corner, path=None):
    """Each row of this bench at the corner: figure, limit, margin and the run that made it."""
    lines = [f"{'row':<24} {'value':>10} {'limit':>12} {'margin':>10}  run"]
    for row in limit_rows(corner, path):
        name = row["figure"].split(".", 1)[1]
        low, high = row.get("min"), row.get("max")
        limit = (f"{low:g}" if low == high else f"{low:g}..{high:g}" if low is not None and high is not None
                 else f"min {low:g}" if low is not None else f"max {high:g}")
        unit = row.get("unit", "")
        if name not in figures or figures[name] is None:
            lines.append(f"{row['name']:<24} {'none':>10} {limit + ' ' + unit:>12} {'':>10}  {runs.get(name, '')}"
                         " (no figure)")
            continue
        value = figures[name]
        lines.append(f"{row['name']:<24} {value:>10.4g} {(limit + ' ' + unit).strip():>12}"
                     f" {margin(row, value):>10.4g}  {runs[name]}")
    return lines


def halt_costs(settle, taus=(1.0, 1.5, 2.0, 2.5)):
    """CPU of the settling run at the first halt past each number of R1*C1 after the slew's end."""
    rc = (settle["end"] - settle["tail"]) / SETTLE_TAUS
    seen = []
    for count in taus:
        mark = settle["tail"] + count * rc
        later = [(reached, cpu) for reached, cpu in settle["cost"]["halts"] if reached >= mark]
        if later:
            seen.append(f"{later[0][1]:.0f} s at {later[0][0] * 1e9:.0f} ns ({count:g} R1*C1)")
    return "CPU " + (", ".join(seen) if seen else "at no halt past 1 R1*C1") + " after the slew"


def settle_summary(settle, release):
    """The settling run's line: release, criterion, where it was met, settled offset and lock window."""
    head = (f"released at {release * 1e9:.1f} ns, tail from {settle['tail'] * 1e9:.0f} ns, latest end"
            f" {settle['end'] * 1e9:.0f} ns, drift bound {settle['bound'] * 1e12:.3f} ps over the last"
            f" {LOCK_COMPARISONS} comparisons; ")
    found = settle["settled"]
    if found is None:
        return head + f"not settled when the run ended at {settle['stop'] * 1e9:.0f} ns"
    return head + (f"settled at {found.time * 1e9:.0f} ns ({settle['settle_ns']:.0f} ns after release, drift"
                   f" {found.drift * 1e12:+.3f} ps), run to {settle['stop'] * 1e9:.0f} ns; settled offset"
                   f" {found.offset * 1e12:+.2f} ps, lock_error_ps {found.lock * 1e12:.3f}"
                   f" over those {LOCK_COMPARISONS} comparisons")


def plot(path, settle, corner):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    wave, errors, found = settle["wave"], settle["errors"], settle["settled"]
    vctrl = wave["v(xtop.vctrl)"]
    # past the supply's ramp, thinned to about 20000 points
    keep = np.flatnonzero(vctrl.time > 1e-9)[::max(1, len(vctrl.time) // 20000)]
    fig, (upper, middle, lower) = plt.subplots(3, 1, sharex=True, figsize=(7, 6.5))
    upper.plot(vctrl.time[keep] * 1e6, vctrl.value[keep], lw=0.7, label="VCTRL")
    upper.plot(wave["v(xtop.vi)"].time[keep] * 1e6, wave["v(xtop.vi)"].value[keep], lw=0.9, label="VI")
    upper.set_ylabel("V")
    upper.legend(loc="best")
    for axis, limit in ((middle, 1000), (lower, 40)):
        axis.plot(errors.time * 1e6, errors.error * 1e12, lw=0.8, marker="." if limit < 100 else None, ms=2)
        axis.axhline(20, color="0.5", ls="--", lw=0.7)
        axis.axhline(-20, color="0.5", ls="--", lw=0.7)
        axis.set_ylim(-limit, limit)
        axis.set_ylabel("pair-mean error (ps)")
    if found is not None:
        first = errors.time[found.index - LOCK_COMPARISONS // 2 + 1]
        lower.axvspan(first * 1e6, found.time * 1e6, color="tab:green", alpha=0.2, lw=0,
                      label=f"settled window, offset {found.offset * 1e12:+.1f} ps")
        lower.legend(loc="best", fontsize=7)
    for axis in (upper, middle, lower):
        axis.axvline(settle["release"] * 1e6, color="0.5", ls=":", lw=0.8)
        axis.axvline(settle["tail"] * 1e6, color="0.5", ls="-.", lw=0.8)
        axis.grid(True, alpha=0.3)
    lower.set_xlabel("time (us); release dotted, tail from the dash-dot line")
    fig.suptitle(f"Gusedge lock at {corner}, double-edge mode, 4 GHz, from PRESET at level {settle['psel']}"
                 " (run settle: behavioural ring and dividers)", fontsize=8)
    fig.tight_layout()
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spicerun.corner_name())
    parser.add_argument("--folder", default=None)
    parser.add_argument("--settle-us", type=float, default=None,
                        help="settling run's latest end (default: SETTLE_TAUS R1*C1 after the slew)")
    parser.add_argument("--cycles", type=int, default=10, help="reference cycles after the step on transistors")
    parser.add_argument("--plot", default=None)
    parser.add_argument("--record", default=None, help="also write the printed lines to this file")
    parser.add_argument("--options", default=SETTLE_OPTIONS, help="simulator options of the settling run")
    parser.add_argument("--full", action="store_true", help="whole transistor loop from preset (hours)")
    parser.add_argument("--release", action="store_true", help="release from each VCTRL clamp (design review R5)")
    parser.add_argument("--jobs", type=int, default=None, help="most ngspice runs at once (default: no limit)")
    args = parser.parse_args(argv)
    if args.jobs is not None:
        global RUN_SLOTS, OPERATING_POINT_JOBS
        if args.jobs < 1:
            parser.error("--jobs must be at least 1")
        RUN_SLOTS = threading.BoundedSemaphore(args.jobs)
        OPERATING_POINT_JOBS = min(OPERATING_POINT_JOBS, args.jobs)
    corner = args.corner
    folder = pathlib.Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "loop" / corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    printed = []

    def say(text):
        print(text, flush=True)
        printed.append(text)

    def record(options):
        if args.record:
            path = pathlib.Path(args.record)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(f"# written by benches/loop.py --corner {corner}{options}\n" + "\n".join(printed) + "\n")

    try:
        # BLOCKS AT THIS CORNER
        started = time.time()
        best = operating_point(corner, folder)
        choice = logic_choice(best["level_hz"])
        say(f"run vco: band {best['band']} as the logic chooses it from every band's outer counts"
            f" {best['counts'][0]} and {best['counts'][1]}, VCTRL for 4 GHz {best['vctrl']:.4f} V,"
            f" Kvco {best['kvco'] / 1e9:.2f} GHz/V; counts at PSEL 0 and 7 over {cal.COLD_WINDOW} cycles"
            f" {choice['counts'][0]} and {choice['counts'][1]}: PSEL {choice['psel']} (confirmed at"
            f" {', '.join(map(str, choice['tried']))}), ICPI {choice['icpi']},"
            f" ICPP {choice['icpp']}; {time.time() - started:.0f} s wall")
        table = write_oscdiv_table(best["curve"], N, folder / "oscdiv_table.sp")
        settings = {"band": best["band"], "icpi": choice["icpi"], "icpp": choice["icpp"], "psel": choice["psel"],
                    "release": None, "oscdiv_table": table, "lock_vctrl": best["vctrl"]}

        if args.release:
            for start in CLAMPS_V:
                run = release_run(corner, folder, settings, start)
                toward = (run["vi_end"] - start) * (best["vctrl"] - start) > 0
                say(f"run {run['cost']['name']} ({corner}, transistors, 30 ns): VI {start:.3f} -> "
                    f"{run['vi_end']:.4f} V, ring {run['ring_hz'] / 1e9:.3f} GHz, "
                    f"{'moves toward' if toward else 'does not move toward'} lock at {best['vctrl']:.3f} V")
            record(" --release")
            return 0
        # PRESET is held for the confirming count; the filter starts at the level, so the slew is skipped.
        release = FIRST_EDGE + cal.CONFIRM_WINDOW * PERIOD
        if args.full:
            length = args.settle_us and args.settle_us * 1e-6
            whole = settling_run(corner, folder, dict(settings, release=release), length, behavioural=False)
            say(f"run whole (every block on transistors, {corner}): {whole['cost']['points']} points,"
                f" {whole['cost']['cpu_s'] / 60:.1f} min CPU; " + settle_summary(whole, release))
            record(" --full")
            return 0 if whole["settled"] is not None else 1

        # RUNS
        # The settling run is the longest; the transistor runs and the model's block runs go beside it.
        with ThreadPoolExecutor(2) as pool:
            settling = pool.submit(settling_run, corner, folder, dict(settings, release=release),
                                   args.settle_us and args.settle_us * 1e-6, True, args.options)
            aligned = align(corner, folder, settings, best["vctrl"], best["kvco"])
            modelled = pool.submit(limited, model_parameters, corner, folder, best["band"])
            check = transistor_runs(corner, folder, settings, aligned, cycles=args.cycles)
            measured = modelled.result()
            settle = settling.result()
        settle["release"], settle["psel"] = release, choice["psel"]
    except (BenchError, spicerun.SimulationError, vco.MeasureError, phase.PhaseError, closed.LoopError,
            waveform.WaveformError, ValueError) as error:
        say(f"loop bench failed at {corner}: {error}")
        record("")
        return 1

    # FIGURES
    runs = {}
    for cost in [settle["cost"]] + aligned["cost"] + check["cost"]:
        say(f"run {cost['name']}: {cost['points']} points, {cost['cpu_s']:.0f} s CPU, {cost['wall_s']:.0f} s wall")
    say("run settle: " + halt_costs(settle))
    say(f"run settle: from PRESET at level {choice['psel']} ({settle['start']:.3f} V); " + settle_summary(settle, release))
    if settle["settled"] is not None:
        say(f"lock_error_ps = {settle['lock_error_ps']:.3f}")
    runs["lock_error_ps"] = "settle"
    say(f"run transistor: reference from {check['first'] * 1e9:.2f} ns, pumps closed at {check['close'] * 1e9:.2f} ns,"
        f" step at {check['step_time'] * 1e9:.2f} ns; the align runs' ring settled by {check['settled'] * 1e9:.2f} ns"
        f" (closing at least {CLOSE_MARGIN * 1e9:g} ns after it)")
    say(f"run transistor: ring cycles per divider cycle {check['counts']} against N = {N}")
    say(f"count_error = {check['count_error']}")
    runs["count_error"] = "transistor"
    judged = check["correction"]
    say(f"run transistor_nostep: twin from {check['twin_start_ps']:+.1f} to {check['twin_end_ps']:+.1f} ps,"
        f" largest {check['twin_drift_ps']:.1f} ps over the {args.cycles} cycles (bound {TWIN_BOUND * 1e12:.0f} ps)")
    say(f"run transistor against transistor_nostep: extra error {judged.first_ps:.1f} -> {judged.last_ps:.1f} ps"
        f" ({'at most' if judged.shrinks else 'more than'} half); VI moved {judged.moved_mv * 1e3:+.1f} uV against"
        f" {judged.predicted_mv * 1e3:+.1f} uV from the integral pump's charge"
        f" ({check['i_int'] * 1e6:.2f} uA, C1 {check['c1'] * 1e12:.1f} pF)")
    say(f"correction_ok = {int(judged.ok)}")
    runs["correction_ok"] = "transistor and transistor_nostep"
    say("run transistor_nostep: supply power over the last two reference cycles")
    say(f"power_mw = {check['power_mw']:.4f}")
    say("run transistor_nostep: power by block, mW: " + ", ".join(f"{group} {value:.4f}"
                                                               for group, value in check["block_mw"].items())
        + f"; sum {sum(check['block_mw'].values()):.4f}")
    runs["power_mw"] = "transistor_nostep"
    figures = {"lock_error_ps": settle["lock_error_ps"], "count_error": check["count_error"],
               "correction_ok": int(judged.ok), "power_mw": check["power_mw"], "model_error_pct": None}
    runs["model_error_pct"] = "model and transistor"
    if settle["settled"] is None:
        say(f"loop bench failed at {corner}: run settle ended at {settle['stop'] * 1e9:.0f} ns without meeting the"
            f" settled criterion, so lock has no figure")
        record("")
        return 1
    if check["twin_drift_ps"] > TWIN_BOUND * 1e12:
        say(f"loop bench failed at {corner}: run transistor_nostep left {TWIN_BOUND * 1e12:.0f} ps"
            f" ({check['twin_drift_ps']:.1f} ps), so the transistor runs did not start in lock")
        record("")
        return 1

    if measured is not None:
        # A model that fails leaves model_agreement without a figure; the loop's own rows still stand.
        try:
            difference = model_error(measured, settings, aligned["vctrl"], check["extra"])
        except Exception as error:  # noqa: BLE001
            say(f"run model: no step response ({type(error).__name__}: {error})")
        else:
            say(f"run model and transistor: largest difference of the pair-mean error after the 50 ps step"
                f" (model parameters {measured['cost']['wall_s']:.0f} s wall)")
            say(f"model_error_pct = {difference:.2f}")
            figures["model_error_pct"] = difference

    summary = {"corner": corner, "band": best["band"], "vctrl": best["vctrl"], "kvco": best["kvco"],
               "choice": choice, "figures": figures, "aligned_vctrl": aligned["vctrl"], "align_runs": aligned["runs"], "settle_ns": settle["settle_ns"],
               "settled_offset_ps": settle["offset"] * 1e12, "settle_halts": settle["cost"]["halts"],
               "extra_error_ps": [float(e) * 1e12 for e in check["extra"].error],
               "cost": [settle["cost"]] + aligned["cost"] + check["cost"], "wall_s": time.time() - started}
    (folder / "loop.json").write_text(json.dumps(summary, indent=1, default=float))
    if args.plot:
        plot(args.plot, settle, corner)
    say(f"loop bench at {corner}: {time.time() - started:.0f} s wall")
    for line in limits_table(figures, runs, corner):
        say(line)
    record("")
    return 0


if __name__ == "__main__":
    sys.exit(main())
