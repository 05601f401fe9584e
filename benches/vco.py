import argparse
import csv
import math
import os
import pathlib
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from benches import spicerun  # noqa: E402
from measure import edges, oscillator, waveform  # noqa: E402

BANDS = 8
OUTPUTS_HZ = (2.0e9, 2.5e9, 3.0e9, 3.5e9, 4.0e9)
SUPPLY_POINT_HZ = 4.0e9
SUPPLY_DELTA = 0.01

# The ring's loads see VDD - VCTRL and the loop filter holds that difference, so the usable
# range is set as VDD - VCTRL and moves with the corner's supply.
VSG_LOW = 0.37
VSG_HIGH = 0.50
# The bench takes the two ends: f lies within 1.2% of the secant through them and Kvco within
# 7% of its slope (five points a band at tt). --points widens the sweep for plots and fits.
VSG_SWEEP = (VSG_LOW, VSG_HIGH)

# Loop filter as the ring sees it: the zero resistor, and the ripple capacitor back to VDD.
FILTER_R = "12k"
FILTER_C = "0.32p"

# Band 0 to 7 at tt with VDD - VCTRL = 0.5 V; only used to size each run's time window.
GUESS_TOP_HZ = (6.73e9, 5.43e9, 4.49e9, 3.85e9, 3.23e9, 2.62e9, 2.18e9, 1.89e9)
# A pilot run of the fastest band's two ends, with windows wide enough for any corner, gives the
# corner's factor over the guess; the other points are then sized within TOLERANCE of it (the
# factor differs by up to 7% between bands, since cscale moves the slow bands most).
PILOT_SLOWEST = 0.55
PILOT_FASTEST = 2.0
TOLERANCE = 0.15

# Windows. With trap, a max step of 1/80 of the period reads a frequency within 0.06% (checked
# at 1 ps against 2, 5 and 10 ps); the supply points take 1 ps outright.
STEPS_PER_PERIOD = 150
PILOT_STEPS_PER_PERIOD = 75
MIN_STEPS_PER_PERIOD = 80
# Steps above 2 ps stall the solver (timestep too small) on the d2s loads' fast internal nodes.
MAX_STEP_S = 2.0e-12
SUPPLY_STEP_S = 1.0e-12
MIN_SWING_V = 0.1
# The start ends where the ring holds its final frequency: every mean of STARTUP_GROUP periods
# from there to EN's fall lies within STARTUP_BOUND of the last, over at least STARTUP_PERIODS
# periods. 30 ns enabled leaves that stretch room after a start as slow as about 20 ns.
STARTUP_ENABLED_S = 30.0e-9
STARTUP_DISABLED_S = 10.0e-9
STARTUP_BOUND = 1.0e-3
STARTUP_GROUP = 4
STARTUP_PERIODS = 32

# SETTLED RING
# The ring leaves its balanced operating point at the kick and the bias recovers from the
# ring's change of load over several nanoseconds, so every run is written from its start and
# read from its settled stretch alone: every mean of SETTLED_GROUP periods to the run's end
# within SETTLED_BOUND of the last one, over at least SETTLED_PERIODS periods.
SETTLED_BOUND = 1e-3
SETTLED_GROUP = 4
SETTLED_PERIODS = 6
SUPPLY_PERIODS = 12
# A run's stop is the bias's allowance, then the settled periods and one spare at the slowest
# frequency expected. The pilot's allowance covers every corner; the other points take the
# pilots' settled time at their VDD - VCTRL times SETTLE_MARGIN, since the ring settles at once
# at the high-current end, and a miss runs once more with RETRY_SETTLE times its allowance.
PILOT_SETTLE_S = 6.0e-9
MIN_SETTLE_S = 1.0e-9
SETTLE_MARGIN = 1.5
RETRY_SETTLE = 2.0
SPARE_PERIODS = 1

COLUMNS = ["diff", "vbp", "vbn", "vctrl", "iring", "ibias", "iload"]


class MeasureError(RuntimeError):
    pass


class Point(NamedTuple):
    band: int
    vsg: float            # VDD - VCTRL, volts
    supply: float = 1.0   # share of the corner's VDD


class Window(NamedTuple):
    start: float   # data written from here on
    stop: float
    step: float


class Result(NamedTuple):
    point: Point
    vctrl: float
    frequency: float
    ring_w: float
    bias_w: float
    vbp_error: float
    settled: float = math.nan  # first edge of the settled stretch, seconds


Band = oscillator.Band


def measured(function, *args):
    """A measure/oscillator function's answer, its refusal raised as this bench's MeasureError."""
    try:
        return function(*args)
    except oscillator.OscillatorError as error:
        raise MeasureError(str(error)) from None


# CORNER
def vdd_of(corner=None):
    if spicerun.under_signoff():
        return float(os.environ["SIGNOFF_VDD"])
    return float(spicerun.corners()[corner or "tt"]["vdd"])


def guess_hz(point):
    """Rough frequency for sizing a window: each band's top, scaled by overdrive above 0.23 V."""
    return GUESS_TOP_HZ[point.band] * max(point.vsg - 0.23, 0.03) / (VSG_HIGH - 0.23)


def aligned(start, stop, step):
    """A window on a grid of its step, in hundredths of a picosecond.

    A stop time off the step grid ends the run with a sliver of a step, which ngspice rejects
    as 'timestep too small'.
    """
    grid = max(1, round(step * 1e14))
    return Window(math.floor(start * 1e14 / grid) * grid * 1e-14,
                  math.ceil(stop * 1e14 / grid) * grid * 1e-14, grid * 1e-14)


def window_for(point, expected, slowest, fastest, steps=STEPS_PER_PERIOD, settle=PILOT_SETTLE_S):
    """Stop and step for a point expected near a frequency, within a factor either way, whose
    ring is allowed settle seconds to settle."""
    slow, fast = expected * slowest, expected * fastest
    return aligned(0.0, settle + (SETTLED_PERIODS + SPARE_PERIODS) / slow, min(MAX_STEP_S, 1.0 / (fast * steps)))


def pilot_window(point, widen=1.0, settle=PILOT_SETTLE_S):
    return window_for(point, guess_hz(point), PILOT_SLOWEST / widen, PILOT_FASTEST * widen,
                      PILOT_STEPS_PER_PERIOD, settle)


def latest_settled(results):
    """The result whose ring settled last."""
    return max(results, key=lambda result: result.settled)


def settle_after(results, vsg=None):
    """The allowance for points sized from these measured ones, with margin: their latest settled
    time, or at vsg their latest at each VDD - VCTRL interpolated between those levels."""
    times = [result.settled for result in results]
    if not times or not all(math.isfinite(time) for time in times):
        raise MeasureError("a measured point has no settled time")
    if vsg is None:
        return max(MIN_SETTLE_S, SETTLE_MARGIN * max(times))
    levels = {}
    for result in results:
        level = round(result.point.vsg, 6)
        levels[level] = max(levels.get(level, 0.0), result.settled)
    order = sorted(levels)
    return max(MIN_SETTLE_S, SETTLE_MARGIN * float(np.interp(vsg, order, [levels[level] for level in order])))


# DECK
def deck(points, windows, corner, temp, folder, prefix):
    """One ngspice run: each point re-biased by alter, then its own transient and wrdata file."""
    header = spicerun.header() if spicerun.under_signoff() else spicerun.header(corner, temp)
    vdd = vdd_of(corner)
    lines = [
        "* ring oscillator with its bias, d2s loads and the loop filter's impedance",
        header,
        ".param mm=0",
        f".include {spicerun.cells(folder)}",
        spicerun.parent("ring"),
        "* SUPPLIES, SPLIT FOR CURRENT",
        "Vsupply VDD 0 {vdd}",
        "Vring VDD vdd_ring 0",
        "Vbias VDD vdd_bias 0",
        "Vload VDD vdd_load 0",
        "* CONTROL, HELD AS VDD - VCTRL",
        "Vcontrol VDD control 0.435",
        f"Rcontrol control VCTRL {{{FILTER_R}*rscale}}",
        f"Ccontrol VCTRL VDD {{{FILTER_C}*cscale}}",
        "Venable EN 0 {vdd}",
        "Vband0 B0 0 0",
        "Vband1 B1 0 0",
        "Vband2 B2 0 0",
        "* OSCILLATOR",
        "Xbias VCTRL EN vbp vbn vdd_bias 0 bias",
        "Xring vbp vbn B0 B1 B2 outp outm vdd_ring 0 ring",
        "* TWO D2S, EACH DRIVING AN INVERTER",
        "Xd2sdivider outp outm divider vdd_load 0 d2s",
        "Xd2soutput outp outm output vdd_load 0 d2s",
        "Nloaddn dividerb divider 0 0 nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}",
        "Nloaddp dividerb divider vdd_load vdd_load pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}",
        "Nloadon outputb output 0 0 nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}",
        "Nloadop outputb output vdd_load vdd_load pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}",
        "Cw1 divider 0 {cwire_layout}",
        "Cw2 output 0 {cwire_layout}",
        "Cw3 dividerb 0 {cwire_layout}",
        "Cw4 outputb 0 {cwire_layout}",
        "Cw5 VCTRL 0 {cwire_layout}",
        "* START KICK",
        "* The operating point is the ring's balanced state, which it leaves only when pushed.",
        "Ikick 0 outp pulse(0 100u 0 5p 5p 20p 1)",
        ".option method=trap",
        ".control",
        "set wr_singlescale",
    ]
    for index, (point, span) in enumerate(zip(points, windows)):
        supply = vdd * point.supply
        lines += [f"alter Vsupply dc={supply:.6g}",
                  f"alter Venable dc={supply:.6g}",
                  f"alter Vcontrol dc={point.vsg:.6g}"]
        for bit in range(3):
            lines.append(f"alter Vband{bit} dc={supply if (point.band >> bit) & 1 else 0:.6g}")
        step, stop, start = (f"{round(value * 1e14) / 100:.2f}p" for value in (span.step, span.stop, span.start))
        lines += [f"tran {step} {stop} {start} {step}",
                  f"wrdata {prefix}{index}.txt v(outp)-v(outm) v(vbp) v(vbn) v(VCTRL)"
                  " i(Vring) i(Vbias) i(Vload)",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASURE
def measure(path, point, vdd, span, periods=SETTLED_PERIODS, since=0.0):
    """Frequency, power and bias error of one point over its settled stretch, the edges before
    since left out.

    Raises MeasureError on a doubtful reading or a ring without a settled stretch of periods.
    """
    try:
        traces = waveform.read(path, names=COLUMNS, single_scale=True)
    except waveform.WaveformError as error:
        raise MeasureError(str(error)) from None
    diff = traces["diff"]
    swing = float(np.ptp(diff.value))
    where = f"{path.name} (band {point.band}, VDD-VCTRL {point.vsg:.4f} V, supply x{point.supply})"
    if swing < MIN_SWING_V:
        raise MeasureError(f"{where}: no oscillation, {swing * 1e3:.1f} mV peak to peak")
    found = edges.rising(diff.time, diff.value, 0.0, hysteresis=0.25 * swing)
    found = found[found >= since]
    try:
        stretch = oscillator.settled(found, SETTLED_BOUND, SETTLED_GROUP, periods)
    except oscillator.OscillatorError as error:
        raise MeasureError(f"{where}: {error}") from None
    period = 1.0 / stretch.frequency
    if period < MIN_STEPS_PER_PERIOD * span.step:
        raise MeasureError(f"{where}: {period / span.step:.0f} steps a period, too coarse")
    supply = vdd * point.supply
    inside = diff.time >= stretch.time
    mean = {name: float(np.mean(traces[name].value[inside])) for name in COLUMNS[1:]}
    return Result(point, supply - point.vsg, stretch.frequency, supply * mean["iring"],
                  supply * mean["ibias"], mean["vbp"] - mean["vctrl"], stretch.time)


def run_points(points, windows, folder, name, corner=None, temp=None, periods=SETTLED_PERIODS, jobs=1):
    """Results (or the MeasureError) of every point, from one ngspice run, or jobs runs side by side."""
    folder = pathlib.Path(folder).resolve()
    if jobs > 1 and len(points) > 1:
        parts = [range(len(points))[start::jobs] for start in range(min(jobs, len(points)))]
        with ThreadPoolExecutor(len(parts)) as pool:
            found = list(pool.map(lambda part: run_points([points[i] for i in part[1]], [windows[i] for i in part[1]],
                                                          folder, f"{name}_part{part[0]}", corner, temp, periods),
                                  enumerate(parts)))
        results = [None] * len(points)
        for part, values in zip(parts, found):
            for index, value in zip(part, values):
                results[index] = value
        return results
    spicerun.run(deck(points, windows, corner, temp, folder, name + "_"), folder, name)
    results = []
    for index, (point, span) in enumerate(zip(points, windows)):
        try:
            results.append(measure(folder / f"{name}_{index}.txt", point, vdd_of(corner), span, periods))
        except MeasureError as error:
            results.append(error)
    return results


def checked(results, points, folder, name, corner, temp, allowances=None):
    """Points that missed run once more in wide pilot windows with RETRY_SETTLE times their
    allowance (the pilot's by default); any miss left raises."""
    allowances = allowances or [PILOT_SETTLE_S] * len(points)
    missed = [index for index, result in enumerate(results) if isinstance(result, MeasureError)]
    if missed:
        retry = [points[index] for index in missed]
        again = run_points(retry, [pilot_window(points[index], 1.5, RETRY_SETTLE * allowances[index])
                                   for index in missed],
                           folder, name + "_wide", corner, temp)
        for index, result in zip(missed, again):
            results[index] = result
    failed = [result for result in results if isinstance(result, MeasureError)]
    if failed:
        raise MeasureError("; ".join(str(error) for error in failed))
    return results


def sweep(points, folder, name, corner=None, temp=None, jobs=1):
    """Results of points, in their order: a pilot run, then the rest sized from it (in jobs runs)."""
    # the fastest band's two ends: short runs, and the corner moves every band nearly alike
    fastest = max(points, key=guess_hz).band
    own = [index for index in range(len(points)) if points[index].band == fastest]
    ends = sorted({min(own, key=lambda index: points[index].vsg), max(own, key=lambda index: points[index].vsg)})
    pilot = [points[index] for index in ends]
    windows = [pilot_window(point) for point in pilot]
    found = checked(run_points(pilot, windows, folder, name + "_pilot", corner, temp),
                    pilot, folder, name + "_pilot", corner, temp)
    # corner factor over the guess, linear in VDD - VCTRL between the two pilot points
    factors = [result.frequency / guess_hz(point) for result, point in zip(found, pilot)]
    spread = [point.vsg for point in pilot]

    def factor(point):
        if len(pilot) == 1 or spread[0] == spread[1]:
            return float(np.mean(factors))
        return float(np.interp(point.vsg, sorted(spread), [f for _, f in sorted(zip(spread, factors))]))

    rest = [index for index in range(len(points)) if index not in ends]
    results = [None] * len(points)
    for index, result in zip(ends, found):
        results[index] = result
    allowances = [settle_after(found, points[index].vsg) for index in rest]
    if rest:
        others = [points[index] for index in rest]
        windows = [window_for(point, guess_hz(point) * factor(point), 1 - TOLERANCE, 1 + TOLERANCE, settle=settle)
                   for point, settle in zip(others, allowances)]
        measured = checked(run_points(others, windows, folder, name, corner, temp, jobs=jobs),
                           others, folder, name, corner, temp, allowances)
        for index, result in zip(rest, measured):
            results[index] = result
    latest = latest_settled(results)
    shown = f"{min(allowances) * 1e9:.2f} to {max(allowances) * 1e9:.2f} ns" if allowances else "none"
    print(f"ring runs {name}: {len(points)} points, allowance {shown} after the pilot's; latest settled"
          f" {latest.settled * 1e9:.3f} ns (band {latest.point.band}, VDD - VCTRL {latest.point.vsg:.4f} V)", flush=True)
    return results


# TUNING
def default_folder(name):
    if spicerun.under_signoff():
        return pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / name
    return ROOT / "build" / "vco" / name


def tuning(band, vctrls, corner=None, temp=None, folder=None):
    """Frequency (Hz) of one band at each VCTRL (volts, at the corner's nominal VDD)."""
    folder = pathlib.Path(folder or default_folder(f"tuning_{corner or 'signoff'}_{band}"))
    vdd = vdd_of(corner)
    points = [Point(band, round(vdd - vctrl, 6)) for vctrl in vctrls]
    return [result.frequency for result in sweep(points, folder, f"band{band}", corner, temp)]


def sweep_points(count):
    """VDD - VCTRL values across the usable range, both ends included."""
    return tuple(float(value) for value in np.round(np.linspace(VSG_LOW, VSG_HIGH, count), 6))


def band_table(corner=None, temp=None, folder=None, vsgs=VSG_SWEEP, jobs=1):
    """Every band over the usable range (a pilot run, then the rest): Results by band, then VCTRL."""
    points = [Point(band, vsg) for band in range(BANDS) for vsg in sorted(vsgs, reverse=True)]
    return sweep(points, folder, "bands", corner, temp, jobs)


def kvco(results, at=None):
    """df/dVCTRL (Hz/V, negative) of one band at each of its points, or at the VCTRL values in at."""
    vctrl = [result.vctrl for result in results]
    frequency = [result.frequency for result in results]
    return measured(oscillator.kvco, vctrl, frequency, vctrl if at is None else at)


def write_table(results, path):
    path = pathlib.Path(path)
    rows = []
    for band in range(BANDS):
        own = [result for result in results if result.point.band == band]
        for result, gain in zip(own, kvco(own)):
            rows.append([band, f"{result.vctrl:.4f}", f"{result.point.vsg:.4f}", f"{result.frequency:.6e}",
                         f"{gain:.4e}", f"{result.ring_w:.4e}", f"{result.bias_w:.4e}"])
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "vdd_minus_vctrl_v", "frequency_hz", "kvco_hz_per_v",
                         "ring_power_w", "bias_power_w"])
        writer.writerows(rows)


def read_table(path):
    """Band table CSV back as {band: [(vctrl, frequency, kvco)]}, VCTRL rising."""
    table = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            table.setdefault(int(row["band"]), []).append(
                (float(row["vctrl_v"]), float(row["frequency_hz"]), float(row["kvco_hz_per_v"])))
    return {band: sorted(rows) for band, rows in table.items()}


def bands_of(results):
    """Each band's edges: frequencies at the two ends of the usable range."""
    found = []
    for band in range(BANDS):
        own = {round(result.point.vsg, 6): result.frequency for result in results
               if result.point.band == band and result.point.supply == 1.0}
        if round(VSG_LOW, 6) not in own or round(VSG_HIGH, 6) not in own:
            raise MeasureError(f"band {band}: an end of the usable range was not simulated")
        found.append(Band(band, own[round(VSG_LOW, 6)], own[round(VSG_HIGH, 6)]))
    return found


def best_band(bands, frequency):
    """The band holding frequency farthest from its edges, and that margin as a share of span."""
    return measured(oscillator.best_band, bands, frequency)


def band_margin(bands, outputs=OUTPUTS_HZ):
    """Worst output's margin in its best band, and each output's (band, margin)."""
    return measured(oscillator.band_margin, bands, outputs)


def vctrl_at(results, band, frequency):
    """VCTRL where one band runs at frequency: on the secant for two points, else a quadratic."""
    own = [result for result in results if result.point.band == band and result.point.supply == 1.0]
    try:
        return oscillator.vctrl_at([result.vctrl for result in own], [result.frequency for result in own], frequency)
    except oscillator.OscillatorError as error:
        raise MeasureError(f"band {band}: {error}") from None


def preset(results, frequency):
    """Band and VCTRL for a frequency: the band with the most margin, VCTRL inside it."""
    band, _ = best_band(bands_of(results), frequency)
    return band.band, vctrl_at(results, band.band, frequency)


# SUPPLY
def common(path, point, vdd, span, since):
    """A supply point read from since on, or the MeasureError."""
    try:
        return measure(path, point, vdd, span, SUPPLY_PERIODS, since)
    except MeasureError as error:
        return error


def supply_sensitivity(results, corner=None, temp=None, folder=None, frequency=SUPPLY_POINT_HZ):
    """Worse of +-1% supply, as % change of frequency per % of supply, with VDD - VCTRL held.

    Returns the figure and the nominal, raised and lowered Results at the chosen point.
    """
    band, vctrl = preset(results, frequency)
    vsg = round(vdd_of(corner) - vctrl, 6)
    points = [Point(band, vsg, 1.0), Point(band, vsg, 1.0 + SUPPLY_DELTA),
              Point(band, vsg, 1.0 - SUPPLY_DELTA)]
    settle = settle_after([result for result in results if result.point.band == band], vsg)
    found = None
    for attempt, allowance in enumerate((settle, RETRY_SETTLE * settle)):
        span = aligned(0.0, allowance + (SUPPLY_PERIODS + SPARE_PERIODS) / (0.95 * frequency), SUPPLY_STEP_S)
        name = "supply" + "_again" * attempt
        found = run_points(points, [span] * 3, folder, name, corner, temp, SUPPLY_PERIODS)
        if any(isinstance(result, MeasureError) for result in found):
            continue
        # One span for the three: each from its own settled time would average its own part of
        # the tail. Half a period early, so that each run starts at its edge nearest that time.
        latest = latest_settled(found)
        since = latest.settled - 0.5 / latest.frequency
        found = [common(pathlib.Path(folder) / f"{name}_{index}.txt", point, vdd_of(corner), span, since)
                 for index, point in enumerate(points)]
        if not any(isinstance(result, MeasureError) for result in found):
            break
    failed = [result for result in found if isinstance(result, MeasureError)]
    if failed:
        raise MeasureError("; ".join(str(error) for error in failed))
    figure = measured(oscillator.supply_sensitivity, found[0].frequency, found[1].frequency,
                      found[2].frequency, SUPPLY_DELTA)
    return figure, found


# PLOT
def plot_tuning(results, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for band in range(BANDS):
        own = sorted((result.vctrl, result.frequency) for result in results
                     if result.point.band == band and result.point.supply == 1.0)
        axes.plot([row[0] for row in own], [row[1] / 1e9 for row in own], marker=".", label=f"band {band}")
    for output in OUTPUTS_HZ:
        axes.axhline(output / 1e9, color="0.7", linewidth=0.6, zorder=0)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# START-UP
def startup(corner="tt", temp=None, folder=None, vctrl=None):
    """Power-up, then EN from low to high with VCTRL held at mid-range, then EN low again.

    Everything starts at zero (uic) and EN rises only after the supply is up, so the bias starts
    from zero current. Returns the time from EN to the first edge of the ring's settled stretch
    (NaN, with the reason in "unsettled", when the ring has none), the stretch's frequency, the
    time from EN to 90% of VBN's final value, VBN, the ring's and bias's currents and VBP's
    largest distance from VCTRL at the end of the enabled part, and every current after EN falls.
    """
    folder = pathlib.Path(folder or default_folder("startup")).resolve()
    vdd = vdd_of(corner)
    vctrl = vdd - (VSG_LOW + VSG_HIGH) / 2 if vctrl is None else vctrl
    header = spicerun.header() if spicerun.under_signoff() else spicerun.header(corner, temp)
    ramp, rise, fall, stop = 1.0e-9, 2.0e-9, 2.0e-9 + STARTUP_ENABLED_S, 2.0e-9 + STARTUP_ENABLED_S + STARTUP_DISABLED_S
    text = "\n".join([
        "* bias and ring from power-up and enable, then disabled",
        header,
        ".param mm=0",
        f".include {spicerun.cells(folder)}",
        spicerun.parent("ring"),
        f"Vsupply VDD 0 pwl(0 0 {ramp:g} {{vdd}})",
        "Vring VDD vdd_ring 0",
        "Vbias VDD vdd_bias 0",
        "* a preset tap holds VCTRL from ground while the supply comes up",
        f"Vcontrol control 0 {vctrl:.4f}",
        "Rcontrol control VCTRL {1k*rscale}",
        f"Ccontrol VCTRL VDD {{{FILTER_C}*cscale}}",
        f"Venable EN 0 pwl(0 0 {rise:g} 0 {rise + 50e-12:g} {{vdd}} {fall:g} {{vdd}} {fall + 50e-12:g} 0)",
        "Xbias VCTRL EN vbp vbn vdd_bias 0 bias",
        "Xring vbp vbn 0 0 0 outp outm vdd_ring 0 ring",
        "Xd2sdivider outp outm divider VDD 0 d2s",
        "Xd2soutput outp outm output VDD 0 d2s",
        "Cw1 divider 0 {cwire_layout}",
        "Cw2 output 0 {cwire_layout}",
        "Cw3 VCTRL 0 {cwire_layout}",
        "Cw4 control 0 {cwire_layout}",
        "* a noiseless ring may sit balanced; the kick stands in for device noise",
        f"Ikick 0 outp pulse(0 100u {rise + 1e-9:g} 5p 5p 20p 1)",
        ".option method=trap",
        ".control",
        "set wr_singlescale",
        f"tran 1p {stop:g} 0 2p uic",
        "wrdata startup.txt v(outp)-v(outm) v(vbn) v(vbp) v(VCTRL) i(Vring) i(Vbias)",
        ".endc",
        ".end",
    ]) + "\n"
    spicerun.run(text, folder, "startup")
    try:
        traces = waveform.read(folder / "startup.txt", single_scale=True,
                               names=["diff", "vbn", "vbp", "vctrl", "iring", "ibias"])
    except waveform.WaveformError as error:
        raise MeasureError(str(error)) from None
    clock = traces["diff"].time
    on = (clock > fall - 2e-9) & (clock < fall)
    off = clock > stop - 1e-9
    vbn = traces["vbn"].value
    final = float(np.mean(vbn[on]))
    reached = np.flatnonzero((clock > rise) & (vbn >= 0.9 * final))
    if not len(reached):
        raise MeasureError(f"start-up: VBN never reached 90% of {final:.3f} V")
    diff = traces["diff"]
    enabled = (clock > rise) & (clock < fall)
    try:
        found = edges.rising(clock[enabled], diff.value[enabled], 0.0,
                             hysteresis=0.25 * float(np.ptp(diff.value[enabled])))
    except edges.EdgeError as error:
        raise MeasureError(f"start-up: {error}") from None
    try:
        stretch = oscillator.settled(found, STARTUP_BOUND, STARTUP_GROUP, STARTUP_PERIODS)
        settled_s, frequency, unsettled = stretch.time - rise, stretch.frequency, ""
    except oscillator.OscillatorError as error:
        settled_s, frequency, unsettled = float("nan"), float("nan"), str(error)
    return {
        "vctrl_v": vctrl,
        "ring_settled_after_enable_s": settled_s,
        "unsettled": unsettled,
        "frequency_hz": frequency,
        "ring_periods": max(len(found) - 1, 0),
        "vbn_final_v": final,
        "vbn_90pct_after_enable_s": float(clock[reached[0]] - rise),
        "ring_current_a": float(np.mean(traces["iring"].value[on])),
        "bias_current_a": float(np.mean(traces["ibias"].value[on])),
        "disabled_ring_a": float(np.mean(traces["iring"].value[off])),
        "disabled_bias_a": float(np.mean(traces["ibias"].value[off])),
        "disabled_vbn_v": float(np.mean(vbn[off])),
        "disabled_vbp_v": float(np.mean(traces["vbp"].value[off])),
        "vbp_error_max_v": float(np.max(np.abs(traces["vbp"].value[on] - traces["vctrl"].value[on]))),
    }


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="Ring oscillator bench: band table, margins, supply.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--plot", default=None, help="write the tuning curves to this PNG")
    parser.add_argument("--points", type=int, default=len(VSG_SWEEP), help="VCTRL points a band")
    parser.add_argument("--skip-bias", action="store_true", help="band table and supply only, without the bias's figures")
    args = parser.parse_args(argv)
    if spicerun.under_signoff():
        corner, temp = None, None
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
        label = f"{os.environ.get('SIGNOFF_CORNER', '?')} {os.environ.get('SIGNOFF_TEMP', '?')} C"
    else:
        corner, temp = args.corner, args.temp
        shown = spicerun.corners()[corner]["temp"] if temp is None else temp
        folder = pathlib.Path(args.folder or ROOT / "build" / "vco" / f"{corner}_{shown:g}")
        label = f"{corner} {shown:g} C"
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # imported here: the bias bench imports this module
    from benches import bias
    start = time.time()
    try:
        results = band_table(corner, temp, folder, sweep_points(max(2, args.points)))
        write_table(results, folder / "band_table.csv")
        bands = bands_of(results)
        worst, each = band_margin(bands)
        sensitivity, supply = supply_sensitivity(results, corner, temp, folder)
        slope = kvco([result for result in results if result.point.band == supply[0].point.band], supply[0].vctrl)
        if args.plot:
            plot_tuning(results, args.plot, f"Ring tuning, {label}, schematic")
        shown, missed = ({}, []) if args.skip_bias else bias.run(corner, temp, folder / "bias")
    except (spicerun.SimulationError, MeasureError, bias.BenchError, bias.vco.MeasureError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        return 1
    with open(folder / "summary.txt", "w") as handle:
        handle.write(f"corner {label}, {time.time() - start:.0f} s\n")
        for band in bands:
            handle.write(f"band {band.band}: {band.low / 1e9:.3f} to {band.high / 1e9:.3f} GHz,"
                         f" ratio {band.high / band.low:.3f}\n")
        for output, (band, margin) in each.items():
            handle.write(f"{output / 1e9:.1f} GHz: band {band.band}, margin {margin:.1%}\n")
        nominal = supply[0]
        handle.write(f"supply point: band {nominal.point.band}, VCTRL {nominal.vctrl:.4f} V,"
                     f" {nominal.frequency / 1e9:.4f} GHz; +1% {supply[1].frequency / 1e9:.4f},"
                     f" -1% {supply[2].frequency / 1e9:.4f} GHz\n")
        handle.write(f"kvco at supply point: {slope / 1e9:.2f} GHz/V (df/dVCTRL)\n")
        handle.write(f"ring power {nominal.ring_w * 1e3:.3f} mW, bias power {nominal.bias_w * 1e3:.3f} mW,"
                     f" VBP - VCTRL {nominal.vbp_error * 1e3:.2f} mV\n")
        handle.write(f"band 0 top: {bands[0].high / 1e9:.3f} GHz\n")
        latest = latest_settled(results + list(supply))
        handle.write(f"latest settled ring: {latest.settled * 1e9:.3f} ns (band {latest.point.band},"
                     f" VDD - VCTRL {latest.point.vsg:.4f} V, supply x{latest.point.supply})\n")
        for key, value in shown.items():
            handle.write(f"bias {key} {value:.4g}\n")
        for line in missed:
            handle.write(f"bias missed: {line}\n")
    # The bias's regulation, loop and start-up are shown here at every corner and judged in the
    # bias bench's records; the rows of this bench are the band margin and supply sensitivity.
    for key, value in shown.items():
        print(f"bias_{key} = {value:.4g}")
    for line in missed:
        print(f"bias missed: {line}")
    if not args.skip_bias:
        print(f"bias_criteria_missed = {len(missed)}")
    print(f"ring_settled_latest_ns = {1e9 * latest_settled(results + list(supply)).settled:.3f}")
    print(f"band_margin_pct = {100 * worst:.2f}")
    print(f"supply_sens_pct_per_pct = {sensitivity:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
