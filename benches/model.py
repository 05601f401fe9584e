import argparse
import cmath
import concurrent.futures
import json
import math
import os
import pathlib
import resource
import shutil
import signal
import subprocess
import sys
import time

# one thread a process: the CPU budget counts every core
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS", "NUMBA_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import spicerun  # noqa: E402
from gusedge import cal, loopfilter  # noqa: E402
from measure import phase  # noqa: E402
from model import loop, params as measured, response  # noqa: E402

RATIOS = (4, 5, 6, 7, 8)
DUTIES = (0.48, 0.50, 0.52)
# R and C at 0.8 and 1.2 of nominal (absolute scales), and each pump at +-12% (integral, proportional)
COMBINATIONS = ((0.8, 0.8), (0.8, 1.2), (1.2, 0.8), (1.2, 1.2))
PUMP_ERRORS = ((0.88, 0.88), (0.88, 1.12), (1.12, 0.88), (1.12, 1.12))
COUNT_PHASES = tuple(k / 16 for k in range(16))
MODES = {"de": True, "fb": False}

# SETTLING SEQUENCE
PRESET_S = 0.3e-6
CONFIRM_S = cal.CONFIRM_WINDOW * loop.REFERENCE_PERIOD
SETTLE_BOUND_S = 20e-12
RUN_S = {True: 3e-6, False: 5e-6}
HOLD = 32  # comparison pairs in bound at the end of the run

# BIAS LAG CHECK
# The transient's ring must agree with the one pole fitted to the AC response at the same level.
CHECK_PHASE_DEG = 3.0
CHECK_GAIN_DB = 0.3


def lag_check(corner, folder, vsg, band):
    """Printed lines and misses of the transient check against the AC fit at VDD - VCTRL vsg."""
    table = measured.bias_lag(corner, folder)
    vctrl = measured.corner_values(corner)["vdd"] - vsg
    tau = float(np.interp(vctrl, table["vctrl"], table["tau_s"]))
    found = measured.lag_check(corner, folder, vsg, band)
    lines, missed = [], []
    poles = [1 / (1 + 2j * math.pi * hz * tau) for hz in measured.CHECK_HZ]
    for hz, ring, bias, pole in zip(measured.CHECK_HZ, found["ring"], found["bias"], poles):
        lines.append(f"{hz / 1e6:g} MHz: ring {abs(ring) / 1e9:.3f} GHz/V at {math.degrees(cmath.phase(ring)):.2f} deg,"
                     f" VBP {abs(bias):.4f} at {math.degrees(cmath.phase(bias)):.2f} deg;"
                     f" the AC fit's pole ({tau * 1e9:.2f} ns) {math.degrees(cmath.phase(pole)):.2f} deg")
        error = math.degrees(cmath.phase(ring / pole))
        if abs(error) > CHECK_PHASE_DEG:
            missed.append(f"ring phase at {hz / 1e6:g} MHz {error:+.2f} deg off the AC fit")
    gain = 20 * math.log10(abs(found["ring"][1] / found["ring"][0]))
    expected = 20 * math.log10(abs(poles[1] / poles[0]))
    lines.append(f"ring gain at {measured.CHECK_HZ[1] / 1e6:g} MHz over {measured.CHECK_HZ[0] / 1e6:g} MHz"
                 f" {gain:.3f} dB, the AC fit's {expected:.3f} dB")
    if abs(gain - expected) > CHECK_GAIN_DB:
        missed.append(f"ring gain ratio {gain - expected:+.3f} dB off the AC fit")
    lines.append(f"mean ring frequency {found['mean_hz'] / 1e9:.4f} GHz, band {band}")
    return lines, missed


# RTL SETTLING
LOGIC_BENCH = ROOT / "tests" / "logic"
WALK = ((8, 7), (7, 6), (6, 5), (5, 4), (4, 5), (5, 6), (6, 7), (7, 8))  # the order the cocotb walk takes
WALK_TIMEOUT_S = 300  # a walk takes under a minute of CPU at tt


class BenchError(RuntimeError):
    pass


def keep_worst(worst, key, value, case, larger):
    """Keep (value, case) under key when it is worse than the one held."""
    held = worst[key][0]
    if (value > held) if larger else (value < held):
        worst[key] = (value, case)


# CALIBRATION, AS THE LOGIC DOES IT
def outer_hz(curves, levels):
    """Each band's ring frequency at the slowest and the fastest preset level."""
    return {band: (loop.ring_hz(levels[0], curve), loop.ring_hz(levels[-1], curve)) for band, curve in curves.items()}


def calibration_phases(curves, levels, n, mode_de):
    """{(band, psel, icpi, icpp) or None: the count phases that give it}; None means no band brackets the target."""
    outer = outer_hz(curves, levels)
    target = cal.target_count(cal.COLD_WINDOW)
    found = {}
    for count_phase in COUNT_PHASES:
        table = {band: (cal.count(slow, n, cal.COLD_WINDOW, count_phase), cal.count(fast, n, cal.COLD_WINDOW, count_phase))
                 for band, (slow, fast) in outer.items()}
        choice = cal.choose(table, target)
        if choice is not None:
            band, psel = choice
            choice = (band, psel, *cal.pump_codes(*table[band], mode_de))
        found.setdefault(choice, []).append(count_phase)
    return found


def calibrations(curves, levels, n, mode_de):
    """Every distinct (band, psel, icpi, icpp) that the logic can choose over the count phases."""
    return set(calibration_phases(curves, levels, n, mode_de))


def lock_point(curve, n):
    return loop.lock_vctrl(curve, n * 2 * cal.codes.REFERENCE_HZ)


# CLOSED-LOOP FIGURES
CHECK_RATIO = 8  # the continuous-time check's ratio, at the corner's own filter
# A case that never locks has no peaking or bandwidth; it is printed as these values, which
# fail every row, and named in the bench's output.
NO_LOCK = (99.0, 0.0, 999e6)


def closed_cases(parameters, mode_de, log, bias_lag=True):
    """Worst peaking, lowest and highest bandwidth over ratios, duty, R/C and pump error.

    bias_lag=False drops the bias's lag from the ring, for comparison only.
    """
    worst = {"peaking": (-1.0, None), "low": (math.inf, None), "high": (-math.inf, None)}
    lagged = "" if bias_lag else ", without the bias's lag"
    for r_abs, c_abs in COMBINATIONS:
        r_scale, c_scale = r_abs / parameters["rscale"], c_abs / parameters["cscale"]
        curves = loop.ring_table(parameters, c_scale)
        levels = parameters["preset"]["levels_v"]
        for n in RATIOS:
            for choice in sorted(calibrations(curves, levels, n, mode_de), key=str):
                if choice is None:
                    raise BenchError(f"no band brackets N {n} at R x{r_abs} C x{c_abs}")
                band, _, icpi, icpp = choice
                vctrl = lock_point(curves[band], n)
                place = f"VDD - VCTRL {parameters['vdd'] - vctrl:.3f} V, lag {response.lag_at(parameters, vctrl) * 1e9:.2f} ns"
                for duty in DUTIES:
                    for pump_scale in PUMP_ERRORS:
                        case = (f"N {n}, band {band}, ICPI {icpi}, ICPP {icpp}, duty {duty:.2f}, R x{r_abs}, "
                                f"C x{c_abs}, pumps x{pump_scale}, {place}{lagged}")
                        try:
                            peaking, bandwidth = response.closed_loop(
                                parameters, band, vctrl, icpi, icpp, n, mode_de, duty=duty, r_scale=r_scale,
                                c_scale=c_scale, pump_scale=pump_scale, bias_lag=bias_lag)
                            log.append(f"{case}: {peaking:.3f} dB, {bandwidth / 1e6:.2f} MHz")
                            keep_worst(worst, "peaking", peaking, case, larger=True)
                            keep_worst(worst, "low", bandwidth, case, larger=False)
                            keep_worst(worst, "high", bandwidth, case, larger=True)
                        except response.ResponseError as error:
                            log.append(f"{case}: no lock ({error})")
                            for key, value in zip(("peaking", "low", "high"), NO_LOCK):
                                keep_worst(worst, key, value, case + " (no lock)", larger=key != "low")
    return worst


def continuous_check(parameters, mode_de, n=CHECK_RATIO):
    """Edge-by-edge and continuous-time figures of one case, at the corner's own filter and ring."""
    curves = loop.ring_table(parameters, 1.0)
    choice = sorted(choice for choice in calibrations(curves, parameters["preset"]["levels_v"], n, mode_de) if choice)[0]
    band, _, icpi, icpp = choice
    curve = curves[band]
    vctrl = lock_point(curve, n)
    peaking, bandwidth = response.closed_loop(parameters, band, vctrl, icpi, icpp, n, mode_de)
    grid, currents = loop.pump_table(parameters, mode_de, icpi, icpp, 1.0, (1.0, 1.0), 0.0)
    mean = [float(np.interp(vctrl, grid, row)) for row in currents]
    kvco = (loop.ring_hz(vctrl - 1e-3, curve) - loop.ring_hz(vctrl + 1e-3, curve)) / 2e-3
    ct = dict(parameters["filter"], i_int=(mean[0] + mean[1]) / 2, i_prop=(mean[2] + mean[3]) / 2, kvco=kvco,
              n=n if mode_de else 2 * n)
    tau = response.lag_at(parameters, vctrl)
    ct_peaking, ct_bandwidth = response.continuous(ct, tau)
    return (f"N {n}, band {band}, ICPI {icpi}, ICPP {icpp}, VDD - VCTRL {parameters['vdd'] - vctrl:.3f} V:"
            f" edge by edge {bandwidth / 1e6:.2f} MHz, {peaking:.3f} dB; continuous time with the bias's pole"
            f" ({tau * 1e9:.2f} ns) {ct_bandwidth / 1e6:.2f} MHz, {ct_peaking:.3f} dB; without it"
            f" {loopfilter.bandwidth_hz(ct) / 1e6:.2f} MHz, {loopfilter.peaking_db(ct):.3f} dB")


def lag_lines(parameters):
    """The bias's measured lag at each level, as the bench prints it."""
    table = parameters["lag"]
    lines = []
    for k in range(len(table["vctrl"])):
        lines.append(f"VDD - VCTRL {table['vsg'][k]:.3f} V: {table['phase_12_deg'][k]:.2f} deg at 12 MHz,"
                     f" {table['phase_25_deg'][k]:.2f} deg at 25 MHz, -3 dB at {table['corner_hz'][k] / 1e6:.0f} MHz,"
                     f" static {table['static'][k]:.4f}; pole {table['tau_s'][k] * 1e9:.2f} ns, within"
                     f" {table['phase_error_deg'][k]:.2f} deg and {table['gain_error_db'][k]:.2f} dB up to"
                     f" {measured.LAG_FIT_HZ[1] / 1e6:.0f} MHz")
    return lines


# SETTLING
def settle_case(parameters, mode_de, n_from, n_to, duty, r_scale, c_scale, pump_scale, start, choice):
    """Time from the request for n_to until the pair-mean error stays within 20 ps, and the confirm count.

    The loop starts locked at n_from; the request presets the chosen band and level for 0.3 us,
    counts DIVPRE over the confirming window, and closes the loop.
    """
    model = loop.Loop(parameters, mode_de=mode_de, duty=duty, r_scale=r_scale, c_scale=c_scale,
                      pump_scale=pump_scale)
    band_from, vctrl_from, icpi_from, icpp_from = start
    model.set_controls(en=1, band=band_from, preset=0, icpi=icpi_from, icpp=icpp_from, n=n_from, mode_de=mode_de)
    path = parameters["path"]
    model.set_state(vi=vctrl_from, vp=vctrl_from,
                    divider_in=(path["ref_rise_s"] - path["div_s"]) % (0.5 * loop.REFERENCE_PERIOD))
    band, psel, icpi, icpp = choice
    model.set_controls(preset=1, band=band, psel=psel, n=n_to, icpi=icpi, icpp=icpp, cken=0)
    model.run_until(PRESET_S)
    events = model.run_until(PRESET_S + CONFIRM_S)
    confirm = sum(1 for _, name, _ in events if name == "divpre")
    model.set_controls(preset=0)
    close = model.time
    model.run_until(RUN_S[mode_de])
    pairs = np.array([(t, e) for t, e in model.pair_errors if t > close])
    if len(pairs) == 0:
        return math.inf, confirm
    try:
        settled = phase.settling_time(pairs[:, 0], pairs[:, 1], SETTLE_BOUND_S, start=0.0, hold=HOLD)
    except phase.PhaseError:
        settled = math.inf
    return settled, confirm


def settle_cases(parameters, mode_de, log):
    """Worst settling of each adjacent step both ways over duty, R/C, pump error and count phase.

    Returns {(n_from, n_to): (settled, case text, corner)}, corner being the duty, absolute R and C
    scales, pump scale and the first count phase that gives the worst choice.
    """
    worst = {}
    levels = parameters["preset"]["levels_v"]
    steps = [(a, b) for a, b in zip(RATIOS, RATIOS[1:])] + [(b, a) for a, b in zip(RATIOS, RATIOS[1:])]
    for r_abs, c_abs in COMBINATIONS:
        r_scale, c_scale = r_abs / parameters["rscale"], c_abs / parameters["cscale"]
        curves = loop.ring_table(parameters, c_scale)
        for n_from, n_to in steps:
            before = sorted(choice for choice in calibrations(curves, levels, n_from, mode_de) if choice)[0]
            start = (before[0], lock_point(curves[before[0]], n_from), before[2], before[3])
            for choice, phases in sorted(calibration_phases(curves, levels, n_to, mode_de).items(), key=str):
                for duty in DUTIES:
                    for pump_scale in PUMP_ERRORS:
                        case = (f"N {n_from} to {n_to}, band {choice[0] if choice else '-'}, psel "
                                f"{choice[1] if choice else '-'}, duty {duty:.2f}, R x{r_abs}, C x{c_abs}, "
                                f"pumps x{pump_scale}, count phase {phases[0]:.4f}")
                        corner = {"duty": duty, "r": r_abs, "c": c_abs, "pump_scale": list(pump_scale),
                                  "count_phase": phases[0]}
                        if choice is None:
                            settled, confirm = math.inf, 0
                        else:
                            settled, confirm = settle_case(parameters, mode_de, n_from, n_to, duty, r_scale, c_scale,
                                                           pump_scale, start, choice)
                        log.append(f"{case}: settled {settled * 1e6:.3f} us, confirm count {confirm}")
                        held = worst.get((n_from, n_to))
                        if held is None or settled > held[0]:
                            worst[(n_from, n_to)] = (settled, case, corner)
    return worst


def walk_corners(worst_steps, mode_de=True):
    """The distinct corners of the steps' worst cases, in the walk's order of steps.

    Fallback mode compares rising reference edges alone, so there corners that differ in duty
    alone are one walk, at the duty of the first.
    """
    corners, kept = [], []
    for step in WALK:
        corner = worst_steps[step][2]
        key = corner if mode_de else {name: value for name, value in corner.items() if name != "duty"}
        if key not in kept:
            kept.append(key)
            corners.append(corner)
    return corners


def walk_case(parameters, mode_de, corner):
    """The cocotb walk's case file contents: the model's scales are relative to the corner's own R and C."""
    return {"mode_de": mode_de, "duty": corner["duty"], "r_scale": corner["r"] / parameters["rscale"],
            "c_scale": corner["c"] / parameters["cscale"], "pump_scale": corner["pump_scale"],
            "count_phase": corner["count_phase"]}


def parse_walk(path, mode_de):
    """{(n_from, n_to): (settled s, step record)} from a walk's output; a missing or short file fails."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"{path} missing: the RTL walk did not finish")
    try:
        result = json.loads(path.read_text())
        steps = {(step["from"], step["to"]): step for step in result["steps"]}
        if bool(result["case"]["mode_de"]) != mode_de:
            raise BenchError(f"{path}: walk in the other mode")
        found = {}
        for key in WALK:
            step = steps[key]
            settled = step["settled_s"]
            if settled is not None and not (isinstance(settled, (int, float)) and 0 < settled < math.inf):
                raise BenchError(f"{path}: step {key} has settling time {settled!r}")
            found[key] = (math.inf if settled is None else float(settled), step)
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: unreadable walk result ({error!r})") from error
    return found


def run_walks(folder, params_path, walks):
    """Walks [(index, case), ...] in one cocotb run with the RTL around the model, in its own process group so
    that a time-out ends it: {index: the walk's steps (parse_walk), or the BenchError that fails it}.

    The walks of one run share its process, which compiles the model once; each gets WALK_TIMEOUT_S.
    """
    name = "walks_" + "_".join(str(index) for index, _ in walks)
    listing = []
    for index, case in walks:
        case_path, out_path = folder / f"walk_{index}_case.json", folder / f"walk_{index}.json"
        case_path.write_text(json.dumps(case, indent=1) + "\n")
        out_path.unlink(missing_ok=True)
        listing.append([str(case_path), str(out_path)])
    list_path = folder / f"{name}.json"
    list_path.write_text(json.dumps(listing, indent=1) + "\n")
    results = folder / f"{name}_results.xml"
    results.unlink(missing_ok=True)
    command = [sys.executable, str(pathlib.Path(__file__).resolve()), "--walk", str(list_path),
               "--folder", str(folder), "--params", str(params_path)]
    process = subprocess.Popen(command, start_new_session=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True)
    which = f"RTL walk{'s' if len(walks) > 1 else ''} {', '.join(str(index) for index, _ in walks)}"
    timeout = WALK_TIMEOUT_S * len(walks)
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        return {index: BenchError(f"{which} timed out after {timeout} s") for index, _ in walks}
    (folder / f"{name}.log").write_text(output)
    if process.returncode:
        error = BenchError(f"{which} failed (exit {process.returncode}): {output.strip().splitlines()[-1:]}")
        return {index: error for index, _ in walks}
    from benches import logic

    tests = [f"settle_walk/walk={number}" for number in range(len(walks))]
    try:
        found = logic.parse_results(results, tests)
    except logic.BenchError as error:
        return {index: BenchError(f"{which} failed: {error}") for index, _ in walks}
    done = {}
    for (index, case), test in zip(walks, tests):
        try:
            if found[test] is not None:
                raise BenchError(f"RTL walk {index} failed: {found[test]}")
            done[index] = parse_walk(folder / f"walk_{index}.json", bool(case["mode_de"]))
        except BenchError as error:
            done[index] = error
    return done


def run_walk(folder, params_path, case, index):
    """One walk in a cocotb run of its own (run_walks); a walk that fails raises."""
    found = run_walks(folder, params_path, [(index, case)])[index]
    if isinstance(found, BenchError):
        raise found
    return found


def walk_groups(walks, jobs):
    """Walks [(index, mode_de, case), ...] in at most jobs groups of about equal model time, each in index order."""
    loads = [0.0] * max(1, min(jobs, len(walks)))
    groups = [[] for _ in loads]
    for walk in sorted(walks, key=lambda walk: (-RUN_S[walk[1]], walk[0])):
        least = loads.index(min(loads))
        groups[least].append(walk)
        loads[least] += RUN_S[walk[1]]
    return [sorted(group) for group in groups if group]


def build_walks(folder):
    """Compiles the RTL and the bench top once for every walk."""
    from benches import logic
    from cocotb_tools.runner import get_runner

    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("Icarus (iverilog, vvp) missing: no RTL settling")
    try:
        get_runner("icarus").build(sources=[*logic.rtl_sources(), LOGIC_BENCH / "bench_top.sv"],
                                   hdl_toplevel="bench_top", build_dir=folder / "sim", timescale=("1ps", "1ps"),
                                   always=True, log_file=folder / "build.log")
    except (SystemExit, subprocess.CalledProcessError, logic.BenchError) as error:
        raise BenchError(f"RTL and bench top do not compile ({error!r}), see {folder / 'build.log'}") from error


def walk_main(list_path, folder, params_path):
    """Runs the listed walks under cocotb, each a test of its own: the child process of run_walks."""
    from benches import logic
    from cocotb_tools.runner import get_runner

    logic.need("vvp")
    runner = get_runner("icarus")
    build = folder / "sim"
    if not (build / "sim.vvp").exists():
        raise logic.BenchError(f"{build / 'sim.vvp'} missing: the walks were not built")
    # the runner keeps its sources from build(), which finds sim.vvp up to date and leaves it
    runner.build(sources=[*logic.rtl_sources(), LOGIC_BENCH / "bench_top.sv"], hdl_toplevel="bench_top",
                 build_dir=build, timescale=("1ps", "1ps"), always=False,
                 log_file=folder / f"{list_path.stem}_build.log")
    environment = {"GUSEDGE_LOGIC_PARAMS": str(params_path), "GUSEDGE_SETTLE_WALKS": str(list_path),
                   "PYTHONPATH": os.pathsep.join([str(ROOT), str(LOGIC_BENCH)])}
    try:
        runner.test(test_module="bench_settle", hdl_toplevel="bench_top", build_dir=build, test_dir=LOGIC_BENCH,
                    results_xml=str(folder / f"{list_path.stem}_results.xml"), extra_env=environment,
                    log_file=folder / f"{list_path.stem}_sim.log")
    except SystemExit:
        pass  # the runner exits when a walk fails; the results file says which, and run_walks reads it


def rtl_settling(folder, params_path, parameters, mode_de, worst_steps, log, first_index=0, jobs=1, results=None):
    """Worst settling of every walk, each walk at one step's worst corner: (settled s, case text), walks run.

    The walks run here, one a process and jobs at a time, unless results ({index: run_walks' answer}) holds
    them already; a walk that failed raises its error.
    """
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("Icarus (iverilog, vvp) missing: no RTL settling")
    worst = (-1.0, None)
    corners = walk_corners(worst_steps, mode_de)
    indices = range(first_index, first_index + len(corners))

    def walk(index, corner):
        return run_walk(folder, params_path, walk_case(parameters, mode_de, corner), index)

    if results is None:
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            walks = list(pool.map(walk, indices, corners))
    else:
        walks = [results[index] for index in indices]
        for found in walks:
            if isinstance(found, BenchError):
                raise found
    for index, corner, walk in zip(indices, corners, walks):
        for step, (settled, record) in walk.items():
            text = (f"RTL walk {index}, N {step[0]} to {step[1]}, duty {corner['duty']:.2f}, R x{corner['r']}, "
                    f"C x{corner['c']}, pumps x{tuple(corner['pump_scale'])}, count phase {corner['count_phase']:.4f}:"
                    f" band {record['band']}, psel {record['psel']}, ICPI {record['icpi']}, ICPP {record['icpp']}")
            log.append(f"{text}, settled {settled * 1e6:.3f} us")
            if settled > worst[0]:
                worst = (settled, text)
    return worst, len(corners)


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="Model bench: block parameters at a corner, then peaking, "
                                                 "bandwidth and settling from the edge-by-edge model")
    parser.add_argument("--corner", default=spicerun.corner_name())
    parser.add_argument("--folder", default=None)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--params", default=None, help="read parameters from this JSON in place of the block runs")
    parser.add_argument("--lag-check", type=float, default=None, metavar="VSG",
                        help="only the transient check of the bias's lag at VDD - VCTRL VSG")
    parser.add_argument("--band", type=int, default=0, help="band of the lag check")
    parser.add_argument("--walk", default=None, help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / args.corner)
    folder = folder.resolve()
    if args.walk:
        walk_main(pathlib.Path(args.walk).resolve(), folder, pathlib.Path(args.params).resolve())
        return 0
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()
    if args.lag_check is not None:
        try:
            lines, missed = lag_check(args.corner, folder / "blocks", args.lag_check, args.band)
        except (spicerun.SimulationError, measured.ParameterError) as error:
            print(f"lag check failed: {error}", file=sys.stderr)
            return 1
        print(f"# lag check at {args.corner}, VDD - VCTRL {args.lag_check} V: VCTRL moved by two"
              f" {measured.CHECK_AMPLITUDE_V * 1e3:g} mV sines from {measured.CHECK_START_S * 1e9:g} ns, the ring read"
              f" from its edges after {measured.CHECK_FIT_FROM_S * 1e9:g} ns")
        for line in lines:
            print(f"# {line}")
        for line in missed:
            print(f"missed: {line}")
        print(f"lag_check_missed = {len(missed)}")
        return 1 if missed else 0
    try:
        if args.params:
            parameters = json.loads(pathlib.Path(args.params).read_text())
        else:
            # The corner's own capacitor scale, where it is no combination's, serves the continuous-time
            # check alone, so its middle level runs only for the bands that bracket the check's output.
            own_scale = round(measured.corner_values(args.corner)["cscale"], 6)
            outputs = {} if own_scale in measured.COMBINATION_SCALES else \
                {own_scale: (CHECK_RATIO * 2 * cal.codes.REFERENCE_HZ,)}
            parameters = measured.measure(args.corner, folder / "blocks", jobs=args.jobs, outputs=outputs)
        (folder / "params.json").write_text(json.dumps(parameters, indent=1))
        blocks_s = time.time() - start
        log, figures = [], {}
        loop.lag_table(parameters)

        # settling from gusedge/cal.py and the fixed sequence, which picks the walks' corners
        mirror, worst_steps = {}, {}
        for key, mode_de in MODES.items():
            worst_steps[key] = settle_cases(parameters, mode_de, log)
            settled, case, _ = max(worst_steps[key].values(), key=lambda held: held[0])
            mirror[key] = (min(settled, RUN_S[mode_de]) * 1e6, case)
        mirror_s = time.time() - start - blocks_s

        # RTL walks of both modes in at most jobs runs side by side, while this process takes the
        # closed-loop figures
        rtl = folder / "rtl"
        if rtl.exists():
            shutil.rmtree(rtl)
        rtl.mkdir()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        walks, unmeasured = 0, {}
        # A walk that fails leaves its mode's settling row without a figure, which fails that row;
        # peaking and bandwidth are still printed.
        try:
            build_walks(rtl)
        except BenchError as error:
            unmeasured = {key: str(error) for key in MODES}
        first, listed = {}, []
        for key, mode_de in MODES.items():
            first[key] = walks
            for corner in walk_corners(worst_steps[key], mode_de):
                if key not in unmeasured:
                    listed.append((walks, mode_de, walk_case(parameters, mode_de, corner)))
                walks += 1
        groups = walk_groups(listed, args.jobs)
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(groups))) as pool:
            pending = [pool.submit(run_walks, rtl, folder / "params.json", [(index, case) for index, _, case in group])
                       for group in groups]
            closed_start = time.time()
            plain = {}
            for key, mode_de in MODES.items():
                worst = closed_cases(parameters, mode_de, log)
                figures[f"peaking_{key}_db"] = worst["peaking"]
                figures[f"bw_{key}_min_mhz"] = (worst["low"][0] / 1e6, worst["low"][1])
                figures[f"bw_{key}_max_mhz"] = (worst["high"][0] / 1e6, worst["high"][1])
                worst = closed_cases(parameters, mode_de, log, bias_lag=False)
                plain[f"peaking_{key}_db"] = worst["peaking"]
                plain[f"bw_{key}_min_mhz"] = (worst["low"][0] / 1e6, worst["low"][1])
                plain[f"bw_{key}_max_mhz"] = (worst["high"][0] / 1e6, worst["high"][1])
            checks = {key: continuous_check(parameters, mode_de) for key, mode_de in MODES.items()}
            closed_s = time.time() - closed_start
            results = {}
            for future in pending:
                results.update(future.result())
        for key, mode_de in MODES.items():
            if key in unmeasured:
                continue
            try:
                (settled, case), _ = rtl_settling(rtl, folder / "params.json", parameters, mode_de, worst_steps[key],
                                                  log, first_index=first[key], results=results)
            except BenchError as error:
                unmeasured[key] = str(error)
                continue
            figures[f"settle_{key}_us"] = (min(settled, RUN_S[mode_de]) * 1e6, case)
            if not math.isfinite(settled):
                log.append(f"settle_{key}_us: not settled within the {RUN_S[mode_de] * 1e6:g} us run ({case});"
                           " the run's length is printed")
        rtl_s = time.time() - start - blocks_s - mirror_s
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        rtl_cpu_s = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    except (spicerun.SimulationError, measured.ParameterError, response.ResponseError, BenchError,
            ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    (folder / "cases.txt").write_text("\n".join(log) + "\n")
    cost = parameters.get("cost", {})
    print(f"# corner {parameters['corner']}: block runs {cost.get('cpu_s', 0):.0f} s CPU ({blocks_s:.0f} s wall),"
          f" closed-loop figures {closed_s:.0f} s beside the RTL walks,"
          f" total CPU {children.ru_utime + children.ru_stime - rtl_cpu_s:.0f} s ngspice + {rtl_cpu_s:.0f} s RTL walks + {own.ru_utime + own.ru_stime:.0f} s model")
    print("# peaking and bandwidth: the edge-by-edge loop's answer to a 2 ps reference step, locked at the"
          " band and codes that gusedge/cal.py chooses from the model ring's counts, the ring following VCTRL"
          " through the bias's lag")
    for line in lag_lines(parameters):
        print(f"# bias lag, VCTRL to VBP with the ring and d2s loads (AC): {line}")
    print(f"# settling: the RTL under cocotb around the model, {walks} walks over every adjacent step both ways,"
          f" each walk at the worst duty, R, C, pump scale and count phase of one step in the sweep with"
          f" gusedge/cal.py and the fixed sequence; mirror sweep {mirror_s:.0f} s, RTL walks {rtl_s:.0f} s wall"
          f" on {args.jobs} cores, the closed-loop figures beside them")
    for key, (value, case) in mirror.items():
        print(f"# information, settling in {key} mode from gusedge/cal.py and the fixed sequence: {value:.4f} us"
              f" ({case})")
    for key, text in checks.items():
        print(f"# check, {key} mode at the corner's own filter: {text}")
    for name, (value, case) in plain.items():
        print(f"# information, {name} without the bias's lag: {value:.4f} ({case})")
    for name, (value, case) in figures.items():
        print(f"# worst {name}: {case}")
    for key, reason in unmeasured.items():
        print(f"# settle_{key}_us not measured: {reason}")
        print(f"model bench: settle_{key}_us not measured: {reason}", file=sys.stderr)
    for name, (value, _) in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
