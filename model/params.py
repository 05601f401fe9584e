import concurrent.futures
import math
import os
import pathlib
import re
import resource
import sys
import threading
import time

import numpy as np
from scipy import optimize

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from benches import refpath, spicerun, vco  # noqa: E402
from gusedge import codes  # noqa: E402

DECKS = ROOT / "benches" / "decks"
OUTPUTS_HZ = (2.0e9, 2.5e9, 3.0e9, 3.5e9, 4.0e9)
BANDS = 8

# The four R/C combinations hold R and C at 0.8 and 1.2 of nominal, whatever the corner.
COMBINATION_SCALES = (0.8, 1.2)

# RING POINTS
# The two outer preset levels give the counts of every band; a band that brackets an output
# also gets the middle point, so its curve is a quadratic.
OUTER_VSG = (codes.PRESET_VSG[0], codes.PRESET_VSG[-1])
MIDDLE_VSG = round((OUTER_VSG[0] + OUTER_VSG[1]) / 2, 6)
BRACKET_MARGIN = 0.03
STEPS_PER_PERIOD = 90
TOLERANCE = 0.15

# PUMP
PUMP_CODES = (0, 16, 31)
PUMP_SWEEP_V = (0.10, 0.45)
PUMP_GRID_V = 0.01
MODES = {"double_edge": 1, "fallback": 0}

# PRESET
PRESET_DRIFT_V = 0.3e-3

# BIAS LAG
# The ring follows VCTRL through the bias's own loop. Its response is taken at every preset level
# and both ends of the usable range, and fitted by one pole over the span that the PLL's crossover
# and closed-loop bandwidth reach.
LAG_VSG = tuple(sorted({*codes.PRESET_VSG, 0.37, 0.50}))
LAG_FIT_HZ = (1e6, 40e6)
LAG_AC = (1e5, 1e9, 40)  # start, stop, points a decade
LAG_MAX_PHASE_ERROR_DEG = 2.0
LAG_MAX_GAIN_ERROR_DB = 0.5

# The transient check: VCTRL moved by two sines once the ring has settled, the ring's frequency
# read from its edges.
CHECK_HZ = (12.5e6, 25e6)
CHECK_AMPLITUDE_V = 3e-3
CHECK_START_S = 20e-9
CHECK_SETTLED_FROM_S = 12e-9
CHECK_FIT_FROM_S = 24e-9
CHECK_STOP_S = CHECK_FIT_FROM_S + 2 / CHECK_HZ[0]
CHECK_STEP_S = 2e-12
CHECK_SETTLED_BOUND = 1e-3


class ParameterError(RuntimeError):
    pass


# JOB SLOTS
# Every ngspice run of the block runs holds one of the bench's job slots, so that the parts of
# the ring sweeps and the other blocks share the cores to the end. measure() sets the count.
slots = threading.BoundedSemaphore(1)


def simulate(deck, folder, name):
    """spicerun.run in one job slot."""
    with slots:
        return spicerun.run(deck, folder, name)


# CORNER
def corner_values(corner):
    """VDD, rscale and cscale of the corner (signoff's environment when under signoff)."""
    if spicerun.under_signoff():
        values = {}
        for key in ("vdd", "rscale", "cscale", "temp"):
            found = os.environ.get(f"SIGNOFF_{key.upper()}", os.environ.get(f"SIGNOFF_{key}"))
            if found is None:
                raise ParameterError(f"SIGNOFF_{key.upper()} is not set")
            values[key] = float(found)
        values["name"] = os.environ.get("SIGNOFF_CORNER", "signoff")
        return values
    spec = spicerun.corners()[corner]
    return {"name": corner, "vdd": float(spec["vdd"]), "temp": float(spec["temp"]),
            "rscale": float(spec["params"]["rscale"]), "cscale": float(spec["params"]["cscale"])}


def with_cscale(text, cscale):
    """A deck whose capacitor scale is cscale in place of the corner's own."""
    text, count = re.subn(r"^(\.param\s+cscale\s*=\s*)\S+", rf"\g<1>{cscale:g}", text, flags=re.MULTILINE)
    if count != 1:
        raise ParameterError(f"the header sets cscale {count} times, expected once")
    return text


def plain_deck(name, corner, folder, params=None, extra="", merged=False):
    """Header, leaf cells (parallel copies merged with merged), extra lines and a deck of benches/decks,
    its .param defaults replaced by params."""
    text = (DECKS / f"{name}.sp").read_text()
    for key, value in (params or {}).items():
        text, count = re.subn(rf"(^\.param .*\b{key}=)\S+", rf"\g<1>{value}", text, count=1, flags=re.MULTILINE)
        if count != 1:
            raise ParameterError(f"{name}.sp has no parameter {key}")
    title, body = text.split("\n", 1)
    head = spicerun.header() if spicerun.under_signoff() else spicerun.header(corner)
    return f"{title}\n{head}.param mm=0\n.include {spicerun.cells(folder, merged=merged)}\n{extra}{body}"


def read_columns(path, columns):
    """Rows of a wrdata file with a scale column and `columns` values; a short or garbled file raises."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ParameterError(f"{path} missing")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not re.match(r"^[-+0-9.]", fields[0]):
            continue
        if len(fields) != columns + 1:
            raise ParameterError(f"{path}: garbled line {line!r}")
        rows.append([float(field) for field in fields])
    if len(rows) < 3:
        raise ParameterError(f"{path}: {len(rows)} rows")
    return np.array(rows)


# RING
def ring_window(expected, slowest, fastest, settle):
    """Stop and step of a ring run read from its settled stretch, the bias allowed settle seconds."""
    slow, fast = expected * slowest, expected * fastest
    return vco.aligned(0.0, settle + (vco.SETTLED_PERIODS + vco.SPARE_PERIODS) / slow,
                       min(vco.MAX_STEP_S, 1.0 / (fast * STEPS_PER_PERIOD)))


def split_points(windows, parts):
    """Point indices in at most parts groups of about equal time points, each group in sweep order."""
    loads = [0.0] * max(1, min(parts, len(windows)))
    groups = [[] for _ in loads]
    for index in sorted(range(len(windows)), key=lambda i: -windows[i].stop / windows[i].step):
        least = loads.index(min(loads))
        groups[least].append(index)
        loads[least] += windows[index].stop / windows[index].step
    return [sorted(group) for group in groups if group]


def ring_run(points, expected, cscale, corner, folder, name, allowances, slowest=1 - TOLERANCE,
             fastest=1 + TOLERANCE, parts=1):
    """Frequency of each point (or its MeasureError), from ngspice runs at capacitor scale cscale,
    the points split over at most parts runs side by side."""
    folder = pathlib.Path(folder).resolve()
    windows = [ring_window(hz, slowest, fastest, settle) for hz, settle in zip(expected, allowances)]
    groups = split_points(windows, parts)

    def run_part(number):
        part = name if len(groups) == 1 else f"{name}_part{number}"
        chosen = groups[number]
        text = with_cscale(vco.deck([points[i] for i in chosen], [windows[i] for i in chosen],
                                    None if spicerun.under_signoff() else corner, None, folder, part + "_"), cscale)
        simulate(text, folder, part)
        return [folder / f"{part}_{k}.txt" for k in range(len(chosen))]

    with concurrent.futures.ThreadPoolExecutor(len(groups)) as pool:
        written = list(pool.map(run_part, range(len(groups))))
    files = {index: path for group, paths in zip(groups, written) for index, path in zip(group, paths)}
    vdd = vco.vdd_of(None if spicerun.under_signoff() else corner)
    found = []
    for index, (point, span) in enumerate(zip(points, windows)):
        try:
            found.append(vco.measure(files[index], point, vdd, span))
        except vco.MeasureError as error:
            found.append(error)
    return found


def ring_checked(points, expected, cscale, corner, folder, name, allowances, slowest=1 - TOLERANCE,
                 fastest=1 + TOLERANCE, parts=1):
    """As ring_run, each point allowed its own settling time; points that missed run once more in
    windows twice as wide with the retry's longer allowance, and a miss left raises."""
    found = ring_run(points, expected, cscale, corner, folder, name, allowances, slowest, fastest, parts)
    missed = [i for i, result in enumerate(found) if isinstance(result, vco.MeasureError)]
    if missed:
        again = ring_run([points[i] for i in missed], [expected[i] for i in missed], cscale, corner, folder,
                         name + "_wide", [vco.RETRY_SETTLE * allowances[i] for i in missed],
                         min(slowest, 0.6), max(fastest, 1.6), parts)
        for i, result in zip(missed, again):
            found[i] = result
    failed = [str(result) for result in found if isinstance(result, vco.MeasureError)]
    if failed:
        raise ParameterError("; ".join(failed))
    latest = vco.latest_settled(found)
    print(f"ring runs c{cscale:g} {name}: {len(points)} points, allowance {min(allowances) * 1e9:.2f} to"
          f" {max(allowances) * 1e9:.2f} ns; latest settled {latest.settled * 1e9:.3f} ns (band {latest.point.band},"
          f" VDD - VCTRL {latest.point.vsg:.4f} V)", flush=True)
    return found


def ring_curves(cscale, corner, folder, bands=None, parts=1, outputs=OUTPUTS_HZ):
    """{band: [(vctrl, hz), ...]} at capacitor scale cscale: every band (or those in bands) at the
    outer levels, and the middle level for each band whose outer points bracket one of outputs.
    The outer and middle points go over at most parts runs side by side."""
    wanted = sorted(set(range(BANDS) if bands is None else bands))
    folder = pathlib.Path(folder) / f"ring_c{cscale:g}"
    vdd = vco.vdd_of(None if spicerun.under_signoff() else corner)

    # pilot: the fastest band's ends in the vco bench's wide pilot windows give the corner's factor
    # over the guess
    pilot = [vco.Point(0, vsg) for vsg in OUTER_VSG]
    found = ring_checked(pilot, [vco.guess_hz(p) for p in pilot], cscale, corner, folder, "pilot",
                         [vco.PILOT_SETTLE_S] * len(pilot), vco.PILOT_SLOWEST, vco.PILOT_FASTEST, parts)
    factor = {p.vsg: r.frequency / vco.guess_hz(p) for p, r in zip(pilot, found)}
    piloted = found
    curves = {0: [(r.vctrl, r.frequency) for r in found]}

    # outer levels of the other bands
    outer = [vco.Point(band, vsg) for band in wanted if band != 0 for vsg in OUTER_VSG]
    if outer:
        found = ring_checked(outer, [vco.guess_hz(p) * factor[p.vsg] for p in outer], cscale, corner, folder,
                             "outer", [vco.settle_after(piloted, p.vsg) for p in outer], parts=parts)
        for point, result in zip(outer, found):
            curves.setdefault(point.band, []).append((result.vctrl, result.frequency))
    curves = {band: rows for band, rows in curves.items() if band in wanted}

    # middle level of the bands that may hold an output
    middle = []
    for band, rows in curves.items():
        low, high = min(f for _, f in rows), max(f for _, f in rows)
        if any(low * (1 - BRACKET_MARGIN) <= hz <= high * (1 + BRACKET_MARGIN) for hz in outputs):
            middle.append(vco.Point(band, MIDDLE_VSG))
    if middle:
        guess = [math.sqrt(math.prod(f for _, f in curves[p.band])) for p in middle]
        found = ring_checked(middle, guess, cscale, corner, folder, "middle",
                             [vco.settle_after(piloted, p.vsg) for p in middle], parts=parts)
        for point, result in zip(middle, found):
            curves[point.band].append((result.vctrl, result.frequency))
    if sorted(curves) != wanted:
        raise ParameterError(f"bands {sorted(set(wanted) - set(curves))} not measured")
    return {band: sorted(rows) for band, rows in curves.items()}, vdd


# PUMP
def pump_currents(corner, folder):
    """{mode: {pump: {side: {code: [amps at each VCTRL of the sweep]}}}} and the sweep's VCTRL."""
    folder = pathlib.Path(folder) / "pump"
    for stale in folder.glob("model_pump_*.dat"):
        stale.unlink()
    # Merged cells: the pump's operating point once failed at ff_cold on them (Design failures, Loop
    # and benches), but the present pump's converges at every corner, and the merged deck drops the
    # copies' internal nodes and their shunts, so the code-0 floor reads about 1.2 nA lower.
    deck = plain_deck("model_pump", corner, folder, {"vlow": PUMP_SWEEP_V[0], "vhigh": PUMP_SWEEP_V[1]},
                      merged=True)
    log = simulate(deck, folder, "model_pump")
    if "model_pump done" not in log:
        raise ParameterError("model_pump did not finish")
    grid = np.round(np.arange(PUMP_SWEEP_V[0], PUMP_SWEEP_V[1] + 1e-9, PUMP_GRID_V), 6)
    out = {}
    for mode, level in MODES.items():
        for side in ("dn",):
            for code in PUMP_CODES:
                rows = read_columns(folder / f"model_pump_{side}_m{level}_c{code}.dat", 3)
                vctrl = rows[:, 1]
                if np.any(np.diff(vctrl) < 0) or vctrl[0] > grid[0] + 1e-6 or vctrl[-1] < grid[-1] - 1e-6:
                    raise ParameterError(f"model_pump {side} m{level} c{code}: VCTRL does not ramp over the grid")
                # UP sinks (negative into VI and VP), DN sources: keep magnitudes, signed by side
                sign = -1.0 if side == "up" else 1.0
                for column, pump in ((2, "int"), (3, "prop")):
                    current = sign * np.interp(grid, vctrl, rows[:, column])
                    if np.any(current < 0):
                        raise ParameterError(f"model_pump: {pump} pump {side} at code {code} flows the wrong way")
                    out.setdefault(mode, {}).setdefault(pump, {}).setdefault(side, {})[str(code)] = current.tolist()
    # the balance servo makes UP equal DN at the operating point
    for mode in out:
        for pump in out[mode]:
            out[mode][pump]["up"] = dict(out[mode][pump]["dn"])
    return {"vctrl": grid.tolist(), "codes": list(PUMP_CODES), **out}


# PRESET
def preset_levels(corner, folder):
    """VI at each PSEL level, and the buffer's time constant from the slowest level to the fastest.

    The levels are read at the end of their holds in one transient; a level that still moved by
    more than PRESET_DRIFT_V over the hold's last 100 ns raises.
    """
    folder = pathlib.Path(folder) / "preset"
    log = simulate(plain_deck("model_preset", corner, folder, merged=True), folder, "model_preset")
    if "model_preset done" not in log:
        raise ParameterError("model_preset did not finish")
    count = len(codes.PRESET_VSG)
    levels = spicerun.measures(log, [f"level{p}" for p in range(count)])
    early = spicerun.measures(log, [f"early{p}" for p in range(count)])
    for p in range(count):
        drift = abs(levels[f"level{p}"] - early[f"early{p}"])
        if not drift <= PRESET_DRIFT_V:
            raise ParameterError(f"model_preset: level {p} moved {drift * 1e3:.2f} mV in its last 100 ns")
    values = spicerun.measures(log, ["t10", "t90", "start", "final"])
    tau = (values["t90"] - values["t10"]) / math.log(9.0)
    if not tau > 0:
        raise ParameterError(f"preset time constant {tau}")
    return {"levels_v": [levels[f"level{p}"] for p in range(len(codes.PRESET_VSG))], "tau_s": tau}


# BIAS LAG
def lag_deck(corner, folder):
    """The vco bench's ring deck (bias, ring, both d2s loads) with VCTRL driven for AC at each level."""
    values = corner_values(corner)
    text = vco.deck([], [], None if spicerun.under_signoff() else corner, None, folder, "lag_")
    held = "Vcontrol VDD control 0.435"
    if text.count(held) != 1 or text.count(".endc") != 1:
        raise ParameterError("the vco bench's deck has changed: no single held VCTRL source")
    text = text.replace(held, "Vcontrol VDD control dc 0.435 ac 1").split(".endc")[0]
    start, stop, points = LAG_AC
    lines = []
    for index, vsg in enumerate(LAG_VSG):
        lines += [f"alter Vcontrol dc={vsg:.6g}", "op", f"ac dec {points} {start:g} {stop:g}",
                  f"wrdata lag_{index}.dat v(vbp) v(VCTRL)", "destroy all"]
    lines += ["echo lag done", ".endc", ".end"]
    return text + "\n".join(lines) + "\n", values["vdd"]


def fit_lag(frequency, response):
    """(tau, static, worst phase error in degrees, worst gain error in dB) of the pole static / (1 + s tau)
    that fits response over LAG_FIT_HZ by least squares."""
    frequency, response = np.asarray(frequency, dtype=float), np.asarray(response, dtype=complex)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(response)):
        raise ParameterError("bias lag: the response is not a rising frequency sweep of finite values")
    if frequency[0] > LAG_FIT_HZ[0] / 5 or frequency[-1] < LAG_FIT_HZ[1]:
        raise ParameterError(f"bias lag: sweep {frequency[0]:g} to {frequency[-1]:g} Hz misses the fit span")
    if not abs(response[0]) > 0 or abs(np.angle(response[0])) > math.radians(1.0):
        raise ParameterError(f"bias lag: VBP does not follow VCTRL at {frequency[0]:g} Hz ({response[0]:.3g})")
    span = (frequency >= LAG_FIT_HZ[0]) & (frequency <= LAG_FIT_HZ[1])
    s = 2j * np.pi * frequency[span]
    measured = response[span]

    def misfit(tau):
        shape = 1 / (1 + s * tau)
        static = float(np.real(np.vdot(shape, measured)) / np.vdot(shape, shape).real)
        return float(np.sum(np.abs(measured - static * shape) ** 2)), static

    step = 10e-12
    coarse = np.arange(0.0, 30e-9, step)
    best = float(coarse[int(np.argmin([misfit(tau)[0] for tau in coarse]))])
    tau = optimize.minimize_scalar(lambda value: misfit(value)[0], bounds=(max(0.0, best - step), best + step),
                                   method="bounded", options={"xatol": 1e-14}).x
    tau = float(tau)
    static = misfit(tau)[1]
    ratio = measured / (static / (1 + s * tau))
    phase_error = float(np.max(np.abs(np.degrees(np.angle(ratio)))))
    gain_error = float(np.max(np.abs(20 * np.log10(np.abs(ratio)))))
    return tau, static, phase_error, gain_error


def lag_figures(frequency, response, static):
    """Phase at 12 and 25 MHz (degrees) and the -3 dB frequency (Hz) of response / static."""
    frequency = np.asarray(frequency, dtype=float)
    normal = np.asarray(response) / static
    phase = np.degrees(np.unwrap(np.angle(normal)))
    at = [float(np.interp(math.log(hz), np.log(frequency), phase)) for hz in (12e6, 25e6)]
    db = 20 * np.log10(np.abs(normal))
    below = np.flatnonzero(db < -3.0)
    corner_hz = math.inf
    if len(below) and below[0] > 0:
        i = below[0]
        corner_hz = float(np.exp(np.interp(-3.0, [db[i], db[i - 1]], np.log([frequency[i], frequency[i - 1]]))))
    return at[0], at[1], corner_hz


def bias_lag(corner, folder):
    """{vctrl, tau_s, ...}: the one-pole lag from VCTRL to VBP at each level of LAG_VSG, in rising VCTRL."""
    folder = pathlib.Path(folder).resolve() / "lag"
    for stale in folder.glob("lag_*.dat"):
        stale.unlink()
    deck, vdd = lag_deck(corner, folder)
    log = simulate(deck, folder, "bias_lag")
    if "lag done" not in log:
        raise ParameterError("bias_lag did not finish")
    rows = []
    for index, vsg in enumerate(LAG_VSG):
        data = read_columns(folder / f"lag_{index}.dat", 4)
        response = (data[:, 1] + 1j * data[:, 2]) / (data[:, 3] + 1j * data[:, 4])
        tau, static, phase_error, gain_error = fit_lag(data[:, 0], response)
        if phase_error > LAG_MAX_PHASE_ERROR_DEG or gain_error > LAG_MAX_GAIN_ERROR_DB:
            raise ParameterError(f"bias lag at VDD - VCTRL {vsg} V: one pole of {tau * 1e9:.2f} ns misses the"
                                 f" response by {phase_error:.2f} degrees and {gain_error:.2f} dB")
        phase_12, phase_25, corner_hz = lag_figures(data[:, 0], response, static)
        rows.append({"vsg": vsg, "vctrl": vdd - vsg, "tau_s": tau, "static": static,
                     "phase_12_deg": phase_12, "phase_25_deg": phase_25, "corner_hz": corner_hz,
                     "phase_error_deg": phase_error, "gain_error_db": gain_error})
    rows.sort(key=lambda row: row["vctrl"])
    return {key: [row[key] for row in rows] for key in rows[0]}


def sines(time, value):
    """Complex amplitude of value at each CHECK_HZ, fitted with a mean and a slope by least squares."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    columns = [np.ones_like(time), time - time.mean()]
    for hz in CHECK_HZ:
        columns += [np.cos(2 * np.pi * hz * time), np.sin(2 * np.pi * hz * time)]
    fit, *_ = np.linalg.lstsq(np.array(columns).T, value, rcond=None)
    return [complex(fit[2 + 2 * k], -fit[3 + 2 * k]) for k in range(len(CHECK_HZ))]


def ring_response(time, diff, vctrl, vbp):
    """Ring frequency per VCTRL (Hz/V, signed so that a ring that slows as VCTRL rises reads positive) and
    VBP per VCTRL at each CHECK_HZ, from the ring's edges over the fit window; the ring must hold its
    frequency before the sines start."""
    swing = float(np.ptp(diff[time > CHECK_SETTLED_FROM_S]))
    if swing < vco.MIN_SWING_V:
        raise ParameterError(f"lag check: no oscillation ({swing * 1e3:.1f} mV)")
    found = vco.edges.rising(time, diff, 0.0, hysteresis=0.25 * swing)
    # settled over the last half of the stretch before the sines at least
    before = found[(found > CHECK_SETTLED_FROM_S) & (found < CHECK_START_S)]
    try:
        vco.oscillator.settled(before, CHECK_SETTLED_BOUND, 4, max(4, (len(before) - 1) // 2))
    except vco.oscillator.OscillatorError as error:
        raise ParameterError(f"lag check: ring not settled before the sines ({error})") from None
    middle = 0.5 * (found[1:] + found[:-1])
    frequency = 1 / np.diff(found)
    keep = middle > CHECK_FIT_FROM_S
    window = time > CHECK_FIT_FROM_S
    ring = sines(middle[keep], frequency[keep])
    control = sines(time[window], vctrl[window])
    bias = sines(time[window], vbp[window])
    return [-r / c for r, c in zip(ring, control)], [b / c for b, c in zip(bias, control)], float(frequency[keep].mean())


def lag_check(corner, folder, vsg, band=0):
    """The ring's frequency and VBP against VCTRL at CHECK_HZ in one transient at VDD - VCTRL vsg."""
    folder = pathlib.Path(folder).resolve() / "lag_check"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = vco.vdd_of(None if spicerun.under_signoff() else corner)
    text = vco.deck([], [], None if spicerun.under_signoff() else corner, None, folder, "check_")
    held = "Vcontrol VDD control 0.435"
    if text.count(held) != 1 or text.count(".endc") != 1:
        raise ParameterError("the vco bench's deck has changed: no single held VCTRL source")
    slow, fast = CHECK_HZ
    text = text.replace(held, f"Vcontrol VDD control2 sin({vsg:.6g} {CHECK_AMPLITUDE_V:g} {fast:g} {CHECK_START_S:g})\n"
                              f"Vmodulate control2 control sin(0 {CHECK_AMPLITUDE_V:g} {slow:g} {CHECK_START_S:g})")
    for bit in range(3):
        text = text.replace(f"Vband{bit} B{bit} 0 0", f"Vband{bit} B{bit} 0 {vdd if (band >> bit) & 1 else 0:.6g}")
    text = text.split(".endc")[0] + "\n".join([
        f"tran {CHECK_STEP_S:g} {CHECK_STOP_S:g} 0 {CHECK_STEP_S:g}",
        "wrdata lag_check.txt v(outp)-v(outm) v(VCTRL) v(vbp)", "rusage time", "echo check done", ".endc", ".end"]) + "\n"
    log = spicerun.run(text, folder, "lag_check")
    if "check done" not in log:
        raise ParameterError("lag check did not finish")
    data = read_columns(folder / "lag_check.txt", 3)
    ring, bias, mean_hz = ring_response(data[:, 0], data[:, 1], data[:, 2], data[:, 3])
    return {"vsg": vsg, "band": band, "mean_hz": mean_hz, "ring": ring, "bias": bias}


# PULSE PATHS AND DETECTOR
def steering_load(folder):
    """The pump's steering switches from the cells file as refpath's cp_steering, with that bench's bias."""
    try:
        subckt, _ = refpath.steering(spicerun.cells(folder).read_text())
    except refpath.spicerun.SimulationError as error:
        raise ParameterError(f"model_path: {error}") from error
    bias = " ".join(f"{key}={value:.6g}" for key, value in refpath.load_bias().items())
    return f".param {bias}\n{subckt}"


def pulse_paths(corner, folder):
    folder = pathlib.Path(folder) / "path"
    deck = plain_deck("model_path", corner, folder, extra=steering_load(folder))
    log = simulate(deck, folder, "model_path")
    names = ["ref_rise", "ref_fall", "div_rise", "ref_to_up", "div_to_dn", "reset_up", "reset_dn",
             "div_to_dn_lead", "ref_to_up_lag"]
    values = spicerun.measures(log, names)
    for key, value in values.items():
        if not 0 < value < 1e-9:
            raise ParameterError(f"model_path: {key} = {value:g} s is not a delay")
    return {
        "ref_rise_s": values["ref_rise"],
        "ref_fall_s": values["ref_fall"],
        "div_s": values["div_rise"],
        "ref_to_up_s": (values["ref_to_up"] + values["ref_to_up_lag"]) / 2,
        "div_to_dn_s": (values["div_to_dn"] + values["div_to_dn_lead"]) / 2,
        # from the later of UP and DN to both cleared
        "reset_s": (values["reset_up"] + values["reset_dn"]) / 2,
    }


# LOOP FILTER
def fit_filter(frequency, z_vp, z_vi):
    """R, C1 and C2 from the impedance at VP driven at VP (z_vp) and at VI (z_vi).

    z_vi = 1 / (s Ctotal (1 + s R Cs)) and z_vp / z_vi = 1 + s R C1, with Cs = C1 C2 / Ctotal.
    """
    s = 2j * np.pi * np.asarray(frequency)
    z_vp, z_vi = np.asarray(z_vp), np.asarray(z_vi)
    low = frequency < 1e6
    total = float(np.median((1 / (s[low] * z_vi[low])).real)) if np.any(low) else math.nan
    ratio = z_vp / z_vi
    r_c1 = float(np.median((ratio - 1).imag / s.imag))
    mid = (frequency > 1e6) & (frequency < 1e9)
    inverse = 1 / (s[mid] * total * z_vi[mid])
    r_cs = float(np.median((inverse - 1).imag / s[mid].imag))
    if not (total > 0 and r_c1 > 0 and 0 < r_cs < r_c1):
        raise ParameterError(f"filter fit failed: Ctotal {total:g}, R C1 {r_c1:g}, R Cs {r_cs:g}")
    c2 = total * r_cs / r_c1
    c1 = total - c2
    return {"r": r_c1 / c1, "c1": c1, "c2": c2}


def loop_filter(corner, folder):
    folder = pathlib.Path(folder) / "filter"
    values = corner_values(corner)
    mid = values["vdd"] - (codes.PRESET_VSG[0] + codes.PRESET_VSG[-1]) / 2
    log = simulate(plain_deck("model_filter", corner, folder, {"vbias": f"{mid:.4f}"}), folder, "model_filter")
    if "model_filter done" not in log:
        raise ParameterError("model_filter did not finish")
    at_vp = read_columns(folder / "model_filter_vp.dat", 2)
    at_vi = read_columns(folder / "model_filter_vi.dat", 2)
    if len(at_vp) != len(at_vi):
        raise ParameterError("model_filter: the two sweeps differ")
    return fit_filter(at_vp[:, 0], at_vp[:, 1] + 1j * at_vp[:, 2], at_vi[:, 1] + 1j * at_vi[:, 2])


# ALL PARAMETERS
def ring_scales(cscale):
    """Capacitor scales at which the ring is measured: the corner's own and both combination scales."""
    return sorted({round(cscale, 6), *COMBINATION_SCALES})


def measure(corner, folder, jobs=2, scales=None, bands=None, outputs=None):
    """Every parameter of the model at this corner, from block runs made here (JSON-able dict).

    scales and bands narrow the ring's runs (capacitor scales, band codes) for a bench that needs
    fewer, such as a step response at one output; outputs ({scale: output frequencies}) narrows a
    scale's middle level to the bands that bracket those outputs. At most jobs ngspice runs go at
    once.
    """
    global slots
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    values = corner_values(corner)
    start = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    scales = ring_scales(values["cscale"]) if scales is None else sorted(scales)
    outputs = outputs or {}
    slots = threading.BoundedSemaphore(max(1, jobs))
    jobs_list = {f"ring_c{scale:g}": (ring_curves, scale, corner, folder, bands, jobs,
                                      outputs.get(round(scale, 6), OUTPUTS_HZ)) for scale in scales}
    jobs_list.update({"pump": (pump_currents, corner, folder), "preset": (preset_levels, corner, folder),
                      "path": (pulse_paths, corner, folder), "filter": (loop_filter, corner, folder),
                      "lag": (bias_lag, corner, folder)})
    # every block in its own thread: the slots, not the threads, bound the runs at once
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs_list)) as pool:
        futures = {name: pool.submit(job[0], *job[1:]) for name, job in jobs_list.items()}
        done = {name: future.result() for name, future in futures.items()}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    ring = {}
    for scale in scales:
        curves, _ = done[f"ring_c{scale:g}"]
        ring[f"{scale:g}"] = {str(band): [list(row) for row in rows] for band, rows in curves.items()}
    return {
        "corner": values["name"], "vdd": values["vdd"], "temp": values["temp"],
        "rscale": values["rscale"], "cscale": values["cscale"],
        "ring": ring, "pump": done["pump"], "preset": done["preset"], "path": done["path"],
        "filter": done["filter"], "lag": done["lag"],
        "cost": {"cpu_s": (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime),
                 "wall_s": time.time() - start},
    }
