import argparse
import concurrent.futures
import pathlib
import sys
import time
from typing import NamedTuple

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from benches import spicerun  # noqa: E402
from gusedge import codes  # noqa: E402
from measure import edges, waveform  # noqa: E402

DECKS = ROOT / "benches" / "decks"
CELLS = ["d2s", "presc23", "swallow", "toggle", "outbuf"]

# Ring's highest frequency, rounded up: band 0 with VCTRL at 0.1 V, below its clamp, ran at 7.9,
# 4.8 and 13.2 GHz at tt, ss_hot and ff_cold. ss_hot is held to 6.5 GHz, the harder case.
RING_TOP_HZ = {"tt": 8.0e9, "ss_hot": 6.5e9, "ff_cold": 13.5e9}
# Below the lowest band's bottom at ss_hot, where the prescaler's dynamic nodes hold longest.
RING_LOW_HZ = 1.0e9

# Ring-like drive: each output swings from VDD down to VLO through the ring's output resistance.
VLO = 0.30
SWING_ENDS = (0.10, 0.50)
RSOURCE = 2e3
SETTLE_PERIODS = 1.5
COUNTED_PERIODS = 4
FALLBACK_PERIODS = 3
PRESC_SETTLE_CYCLES = 10
PRESC_COUNTED_PERIODS = 8
# The enable's first edge comes after this, so that start-up from zero is not judged.
EN_FIRST = 0.3e-9
TOP_RATIOS = (5, 7, 8)


class Point(NamedTuple):
    name: str
    deck: str
    params: dict
    data: str


class Setting(NamedTuple):
    corner: str
    temp: float | None
    folder: pathlib.Path


def deck_text(setting, template, params):
    header = spicerun.header(None if spicerun.under_signoff() else setting.corner, setting.temp)
    if spicerun.under_signoff():
        includes = f".include {spicerun.cells(setting.folder)}\n"
    else:
        includes = "".join(f".include {ROOT / 'spice' / (cell + '.sp')}\n" for cell in CELLS)
    lines = [".param mm=0"] + [f".param {key}={value:.6g}" for key, value in params.items()]
    return header + "\n".join(lines) + "\n" + includes + (DECKS / template).read_text()


def simulate(setting, point):
    """Run one deck in its own folder and return its wrdata traces."""
    where = setting.folder / point.name
    spicerun.run(deck_text(setting, point.deck, point.params), where, point.name)
    path = where / point.data
    # A run can end on a step shorter than the printed resolution: keep the later row.
    lines = path.read_text().splitlines()
    kept = [line for line, following in zip(lines, lines[1:] + [""])
            if following.split()[:1] != line.split()[:1]]
    path.write_text("\n".join(kept) + "\n")
    return waveform.read(path)


def supply(traces):
    """Supply voltage as the deck saw it: the top of the ring-like source."""
    return float(np.max(traces["v(outp)"].value))


def rising(trace, threshold, hysteresis):
    return edges.rising(trace.time, trace.value, threshold, hysteresis)


def ring_edges(traces, vdd):
    time = traces["v(outp)"].time
    difference = traces["v(outp)"].value - traces["v(outm)"].value
    return edges.rising(time, difference, 0.0, 0.1 * float(np.max(difference)))


def cycle_counts(ring, divided, start, periods):
    """Ring cycles in each divided period that starts after `start`, up to `periods` of them."""
    divided = divided[divided >= start]
    counts = [int(np.count_nonzero((ring >= first) & (ring < last)))
              for first, last in zip(divided[:-1], divided[1:])]
    return counts[:periods]


def count_error(counts, expected, periods):
    """Largest |count - expected|; a missing divided edge counts as a whole lost cycle."""
    if len(counts) < periods:
        return expected
    return max(abs(count - expected) for count in counts)


# CHAIN POINTS

def chain_point(name, ring_hz, entry, fallback, en_on, en_off, fine=False, stop=None, vlo=VLO):
    """A chain run; counting takes 50 steps a ring cycle (2 ps at most), duty and power (fine) 1 ps."""
    period = 1.0 / ring_hz
    settle = SETTLE_PERIODS * entry["n"] * period
    counted = 2 * (FALLBACK_PERIODS + 1.15) if fallback else COUNTED_PERIODS + 1.3
    params = {
        "freq": ring_hz, "vlo": vlo, "rsource": RSOURCE,
        "divm0": codes.divm_bits(entry["divm"])[0], "divm1": codes.divm_bits(entry["divm"])[1],
        "divs": entry["divs"], "fallback": fallback,
        "en_on": en_on, "en_off": en_off,
        "tstop": stop or settle + counted * entry["n"] * period,
        "tmax": min(1e-12, period / 100) if fine else min(2e-12, period / 50),
    }
    return Point(name, "divider_chain.sp", params, "chain.dat")


def gate_errors(traces, vdd, period, en_on, en_off):
    """CLKOUT pulses that are short, runts, outside the enabled window, or missing inside it.

    A pulse may follow the enable's edges by up to three clock periods.
    """
    clock = traces["v(clkout)"]
    time, value = clock.time, clock.value
    above = value > 0.2 * vdd
    starts = np.flatnonzero(~above[:-1] & above[1:]) + 1
    ends = np.flatnonzero(above[:-1] & ~above[1:]) + 1
    if above[0]:
        starts = np.concatenate(([0], starts))
    if len(ends) < len(starts):
        ends = np.concatenate((ends, [len(value) - 1]))
    errors, widths = 0, []
    for first, last in zip(starts, ends):
        if last == len(value) - 1 or time[first] < EN_FIRST:
            continue
        segment = value[first:last + 1]
        stamp = time[first:last + 1]
        high = stamp[segment >= 0.5 * vdd]
        width = high[-1] - high[0] if len(high) else 0.0
        widths.append(width)
        inside = en_on <= stamp[0] <= en_off + 3 * period
        if segment.max() < 0.8 * vdd or width < 0.4 * period or not inside:
            errors += 1
    expected = int((min(en_off, time[-1]) - en_on) / period) - 3
    errors += max(0, expected - len(widths))
    return errors, widths


def chain_results(point, traces, entry, fallback):
    vdd = supply(traces)
    period = 1.0 / point.params["freq"]
    ratio = entry["n"]
    ring = ring_edges(traces, vdd)
    divpre = rising(traces["v(divpre)"], 0.5 * vdd, 0.1 * vdd)
    div = rising(traces["v(div)"], 0.5 * vdd, 0.1 * vdd)
    start = SETTLE_PERIODS * ratio * period
    result = {}
    result["count"] = count_error(cycle_counts(ring, divpre, start, COUNTED_PERIODS), ratio, COUNTED_PERIODS)
    expected = ratio * (2 if fallback else 1)
    counted = FALLBACK_PERIODS if fallback else COUNTED_PERIODS
    result["div_count"] = count_error(cycle_counts(ring, div, start, counted), expected, counted)
    if not fallback:
        later = [div[np.searchsorted(div, edge)] - edge for edge in divpre[divpre >= start]
                 if np.searchsorted(div, edge) < len(div)]
        result["pass_delay"] = max(later) if later else float("nan")
    errors, widths = gate_errors(traces, vdd, period, point.params["en_on"], point.params["en_off"])
    result["gate_errors"] = errors
    result["min_pulse"] = min(widths) / period if widths else 0.0
    return result


def duty_between(trace, vdd, first, last):
    """High share of whole periods of a clock between two times."""
    keep = (trace.time >= first) & (trace.time <= last)
    time, value = trace.time[keep], trace.value[keep]
    rises = edges.rising(time, value, 0.5 * vdd, 0.1 * vdd)
    falls = edges.falling(time, value, 0.5 * vdd, 0.1 * vdd)
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if len(falls) != len(rises) - 1:
        raise spicerun.SimulationError("clock edges do not alternate")
    return float(np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]))


def mean_power(trace, vdd, first, last):
    keep = (trace.time >= first) & (trace.time <= last)
    return -vdd * float(np.trapezoid(trace.value[keep], trace.time[keep])) / (last - first)


def power_results(point, traces):
    """Power and duty over whole DIVPRE periods inside the enabled window."""
    vdd = supply(traces)
    divpre = rising(traces["v(divpre)"], 0.5 * vdd, 0.1 * vdd)
    window = divpre[(divpre > point.params["en_on"] + 1e-9) & (divpre < point.params["en_off"])]
    first, last = window[0], window[-1]
    return {
        "power_d2s_mw": 1e3 * mean_power(traces["i(vd2s)"], vdd, first, last),
        "power_divider_mw": 1e3 * mean_power(traces["i(vdiv)"], vdd, first, last),
        "power_outbuf_mw": 1e3 * mean_power(traces["i(vbuf)"], vdd, first, last),
        "d2s_duty_pct": 100 * duty_between(traces["v(ckout)"], vdd, first, last),
        "clkout_duty_pct": 100 * duty_between(traces["v(clkout)"], vdd, first, last),
    }


# PRESCALER SWEEP

def presc_point(mode, ring_hz):
    period = 1.0 / ring_hz
    ratio = 3 if mode else 2
    params = {
        "freq": ring_hz, "vlo": VLO, "rsource": RSOURCE, "mode": mode,
        "tstop": (PRESC_SETTLE_CYCLES + (PRESC_COUNTED_PERIODS + 1.5) * ratio) * period,
        "tmax": min(1e-12, period / 100) if ring_hz > 2e9 else min(2e-12, period / 50),
    }
    return Point(f"presc_mc{mode}_{ring_hz / 1e9:.3f}g", "divider_presc.sp", params, "presc.dat")


def presc_works(setting, mode, ring_hz):
    traces = simulate(setting, presc_point(mode, ring_hz))
    vdd = supply(traces)
    ring = ring_edges(traces, vdd)
    output = rising(traces["v(ckp)"], 0.5 * vdd, 0.1 * vdd)
    counts = cycle_counts(ring, output, PRESC_SETTLE_CYCLES / ring_hz, PRESC_COUNTED_PERIODS)
    return count_error(counts, 3 if mode else 2, PRESC_COUNTED_PERIODS) == 0


def presc_highest(setting, mode, start, ratio=1.25, resolution=0.02):
    """Highest input frequency with every counted period right: geometric steps from the ring's top
    frequency, up while it works (down while it fails), then bisection to 2%."""
    working, failing = None, None
    frequency = start
    while 0.5e9 <= frequency <= 60e9:
        if presc_works(setting, mode, frequency):
            working = frequency
            if failing is not None:
                break
            frequency *= ratio
        else:
            failing = frequency
            if working is not None:
                break
            frequency /= ratio
    if working is None:
        return 0.0
    if failing is None:
        return working
    while failing - working > resolution * working:
        middle = 0.5 * (working + failing)
        if presc_works(setting, mode, middle):
            working = middle
        else:
            failing = middle
    return working


# BENCH

def chain_plan(corner):
    """Every ratio at its own output; at the ring's top frequency the ratios that reach every
    counter length and swallow (5, 7, 8), and ratio 7 at both ends of the ring's swing; fallback
    at the highest ratio."""
    plan = []
    top = RING_TOP_HZ[spicerun.base_corner(corner)]
    ratios = sorted(codes.RATIOS)
    for index, ratio in enumerate(ratios):
        output = ratio * 2 * codes.REFERENCE_HZ
        entry = codes.codes(output)
        period = 1.0 / output
        # Enable edges at a different clock phase in each point; the top-frequency points close the gate.
        en_on = EN_FIRST + 0.2 * index / output
        plan.append((f"n{ratio}", chain_point(f"n{ratio}", output, entry, 0, en_on, 1.0), entry, 0))
        if ratio not in TOP_RATIOS:
            continue
        en_on = EN_FIRST + 0.2 * index / top
        en_off = en_on + (SETTLE_PERIODS + 2.3 + 0.17 * index) * ratio / top
        plan.append((f"top_n{ratio}", chain_point(f"top_n{ratio}", top, entry, 0, en_on, en_off), entry, 0))
    entry = codes.codes(7 * 2 * codes.REFERENCE_HZ)
    for vlo in SWING_ENDS:
        name = f"swing{round(1000 * vlo)}_n7"
        plan.append((name, chain_point(name, top, entry, 0, EN_FIRST, 1.0, vlo=vlo), entry, 0))
    for ratio in ratios[-1:]:
        output = 2 * ratio * codes.REFERENCE_HZ
        entry = codes.codes(output, double_edge=False)
        point = chain_point(f"fallback_n{ratio}", output, entry, 1, EN_FIRST, 1.0)
        plan.append((f"fallback_n{ratio}", point, entry, 1))
    return plan


def power_plan():
    """4 GHz, double-edge: two whole DIVPRE periods a second after the gate opens, at 1 ps steps."""
    output = 4e9
    entry = codes.codes(output)
    stop = EN_FIRST + 1e-9 + 2.5 * entry["n"] / output
    return [("power", chain_point("power", output, entry, 0, EN_FIRST, 1.0, fine=True, stop=stop), entry, 0)]


def main():
    parser = argparse.ArgumentParser(description="Divider chain, prescaler range and power at one corner.")
    parser.add_argument("--corner", default=spicerun.corner_name())
    parser.add_argument("--parts", default="counts,presc,power")
    parser.add_argument("--temp", type=float, help="temperature in place of the corner's own")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--folder", default=str(ROOT / "build" / "divider"))
    args = parser.parse_args()
    parts = set(args.parts.split(","))
    place = args.corner + ("" if args.temp is None else f"_{args.temp:g}c")
    setting = Setting(args.corner, args.temp, pathlib.Path(args.folder) / place)
    started = time.time()
    figures, failed = {}, []
    problems = (spicerun.SimulationError, waveform.WaveformError, edges.EdgeError, IndexError)

    def run_chain(item):
        name, point, entry, fallback = item
        return name, point, entry, fallback, simulate(setting, point)

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = []
        plan = (power_plan() if "power" in parts else []) + (chain_plan(args.corner) if "counts" in parts else [])
        jobs += [pool.submit(run_chain, item) for item in plan]
        if "presc" in parts:
            top = RING_TOP_HZ[spicerun.base_corner(args.corner)]
            sweeps = {mode: pool.submit(presc_highest, setting, mode, top) for mode in (0, 1)}
            lowest = {mode: pool.submit(presc_works, setting, mode, RING_LOW_HZ) for mode in (0, 1)}
        for job in jobs:
            try:
                name, point, entry, fallback, traces = job.result()
                if name == "power":
                    figures.update(power_results(point, traces))
                    continue
                result = chain_results(point, traces, entry, fallback)
            except problems as error:
                failed.append(str(error))
                continue
            figures[f"count_error_{name}"] = result["count"]
            figures[f"div_count_error_{name}"] = result["div_count"]
            if not fallback:
                figures[f"toggle_pass_delay_ps_{name}"] = 1e12 * result["pass_delay"]
            figures[f"clkout_gate_errors_{name}"] = result["gate_errors"]
            figures[f"clkout_min_pulse_pct_{name}"] = 100 * result["min_pulse"]
        if "presc" in parts:
            for mode, sweep in sweeps.items():
                try:
                    figures[f"presc_fmax_mc{mode}_ghz"] = sweep.result() / 1e9
                    figures[f"presc_low_ok_mc{mode}"] = int(lowest[mode].result())
                except problems as error:
                    failed.append(str(error))

    if "counts" in parts:
        counted = [value for key, value in figures.items() if key.startswith(("count_error_", "div_count_error_"))]
        gates = [value for key, value in figures.items() if key.startswith("clkout_gate_errors_")]
        if counted:
            figures["count_error"] = max(counted)
        if gates:
            figures["clkout_gate_errors"] = sum(gates)
    if "presc" in parts and all(f"presc_fmax_mc{mode}_ghz" in figures for mode in (0, 1)):
        figures["presc_fmax_ghz"] = min(figures["presc_fmax_mc0_ghz"], figures["presc_fmax_mc1_ghz"])
    if "power" in parts and "power_d2s_mw" in figures:
        figures["power_d2s_outbuf_mw"] = figures["power_d2s_mw"] + figures["power_outbuf_mw"]

    print(f"corner: {args.corner}" + ("" if args.temp is None else f" at {args.temp:g} C"))
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
    print(f"run_seconds = {time.time() - started:.0f}")
    for message in failed:
        print(f"failed: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
