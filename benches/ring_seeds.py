import argparse
import pathlib
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from benches import spicerun, vco  # noqa: E402
from gusedge import cal, codes  # noqa: E402

SEEDS = tuple(range(1, 31))
OUTPUTS_HZ = (2.0e9, 4.0e9)
TEMPS = (-40.0, 25.0, 125.0)
OUTER_VSG = (codes.PRESET_VSG[0], codes.PRESET_VSG[-1])
ENDS = (vco.VSG_LOW, vco.VSG_HIGH)
# A seed's window is sized from the part without mismatch; a draw moves the ring a few percent.
TOLERANCE = 0.15
SPREAD_SEEDS = 3
KICK_S = 0.2e-9

# CRITERIA
MAX_SHIFT = 0.05
MIN_MARGIN = 0.10
MAX_NONUNIFORM = 0.01


class BenchError(RuntimeError):
    pass


# NOMINAL PART
def nominal(corner, temp, folder, jobs):
    """Every band at the outer preset levels and the usable range's ends, without mismatch."""
    points = [vco.Point(band, vsg) for band in range(vco.BANDS) for vsg in sorted(set(OUTER_VSG + ENDS), reverse=True)]
    results = vco.sweep(points, folder, "bands", corner, temp, jobs)
    return {(result.point.band, round(result.point.vsg, 6)): result.frequency for result in results}


def choice(table, output_hz):
    """Band and VDD - VCTRL for an output, as the logic's counts at the outer levels give them."""
    ratio = codes.ratio(output_hz)
    counts, outer = {}, {}
    for band in range(vco.BANDS):
        slow_hz, fast_hz = (table[(band, round(vsg, 6))] for vsg in OUTER_VSG)
        counts[band] = (cal.count(slow_hz, ratio, cal.COLD_WINDOW), cal.count(fast_hz, ratio, cal.COLD_WINDOW))
        outer[band] = (slow_hz, fast_hz)
    chosen = cal.choose(counts, cal.target_count(cal.COLD_WINDOW))
    if chosen is None:
        raise BenchError(f"{output_hz / 1e9:g} GHz: no band's outer counts bracket the target")
    band, psel = chosen
    slow_hz, fast_hz = outer[band]
    vsg = OUTER_VSG[0] + (output_hz - slow_hz) * (OUTER_VSG[1] - OUTER_VSG[0]) / (fast_hz - slow_hz)
    return band, psel, round(vsg, 6)


def margin(output_hz, low_hz, high_hz):
    return min(output_hz - low_hz, high_hz - output_hz) / (high_hz - low_hz)


def shifted_margin(output_hz, low_hz, high_hz, shift):
    """The output's margin with the band's edges moved by the shift either way, the worse of the two."""
    return min(margin(output_hz, low_hz * (1 + sign * shift), high_hz * (1 + sign * shift)) for sign in (-1, 1))


# SEEDED RUNS
def seeded(corner, temp, folder, point, expected_hz, seed, vbn=None):
    """Frequency and mean VBN of one point with one seed's draws (mm=1), or without mismatch for seed 0."""
    run_folder = folder / f"seed{seed}_b{point.band}_{point.vsg:.4f}"
    window = vco.window_for(point, expected_hz, 1 - TOLERANCE, 1 + TOLERANCE)
    # (window, node shunt): a few seeds' operating points need the shunts that the spur bench's
    # seeds use, 100 Gohm on every node, which move no frequency that this bench reads
    wide = vco.pilot_window(point, 1.5, vco.RETRY_SETTLE * vco.PILOT_SETTLE_S)
    attempts = [(window, None), (window, "1e11"), (wide, "1e11")]
    errors = []
    for attempt, (span, shunt) in enumerate(attempts):
        text = vco.deck([point], [span], corner, temp, run_folder.resolve(), f"a{attempt}_")
        if shunt:
            text = text.replace(".option method=trap", f".option method=trap rshunt={shunt}", 1)
        # The operating point starts from the part without mismatch (VBN) and the held VCTRL: a few
        # seeds' solver failed from its own start. At ss and VDD - VCTRL 0.50 V some seeds keep a
        # balanced state that the deck's 2 fC kick does not leave (and 24 fC does), so a second kick
        # stands for the ring arriving there running. It is a PWL source: as a one-shot pulse it
        # ended some runs with 'timestep too small' at the stop time.
        vctrl = vco.vdd_of(corner) - point.vsg
        start = f".nodeset v(vbp)={vctrl:.6g} v(VCTRL)={vctrl:.6g}" + (f" v(vbn)={vbn:.6g}" if vbn else "")
        text = text.replace(".option method=trap", f"{start}\n"
                            f"Ikickrun 0 outp pwl(0 0 {KICK_S:g} 0 {KICK_S + 5e-12:g} 400u {KICK_S + 65e-12:g} 400u"
                            f" {KICK_S + 70e-12:g} 0)\n.option method=trap", 1)
        if seed:
            text, count = re.subn(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.MULTILINE)
            if count != 1:
                raise BenchError("the header's seed option was not found")
            text = text.replace(".param mm=0", ".param mm=1", 1)
        try:
            spicerun.run(text, run_folder, f"a{attempt}")
            frequency = vco.measure(run_folder / f"a{attempt}_0.txt", point, vco.vdd_of(corner), span).frequency
            return frequency, float(np.mean(np.loadtxt(run_folder / f"a{attempt}_0.txt")[:, 3]))
        except (spicerun.SimulationError, vco.MeasureError) as error:
            errors.append(str(error))
    raise BenchError(f"seed {seed}, band {point.band}, VDD - VCTRL {point.vsg} V: " + "; ".join(errors))


def run_all(tasks, jobs):
    """Results of (function, args) tasks in order, each a value or the BenchError it raised."""
    def one(task):
        function, args = task
        try:
            return function(*args)
        except BenchError as error:
            return error
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        return list(pool.map(one, tasks))


# ONE TEMPERATURE
def temperature(corner, temp, folder, jobs, seeds=SEEDS):
    table = nominal(corner, temp, folder / "nominal", jobs)
    report, failed = [], []
    for output_hz in OUTPUTS_HZ:
        band, psel, vsg = choice(table, output_hz)
        low_hz, high_hz = (table[(band, round(end, 6))] for end in ENDS)
        where = folder / f"out{output_hz / 1e9:g}"
        # the secant between the outer levels, then one step on the band's slope over the usable range
        guess, _ = seeded(corner, temp, where, vco.Point(band, vsg), output_hz, 0)
        vsg = round(vsg + (output_hz - guess) * (ENDS[1] - ENDS[0]) / (high_hz - low_hz), 6)
        point = vco.Point(band, vsg)
        base, vbn = seeded(corner, temp, where, point, output_hz, 0)
        found = run_all([(seeded, (corner, temp, where, point, base, seed, vbn)) for seed in seeds], jobs)
        bad = {seed: value for seed, value in zip(seeds, found) if isinstance(value, BenchError)}
        for seed, error in bad.items():
            failed.append(f"{temp:g} C, {output_hz / 1e9:g} GHz, seed {seed}: {error}")
        entry = {"output_hz": output_hz, "band": band, "psel": psel, "vsg": vsg, "base_hz": base,
                 "margin": margin(output_hz, low_hz, high_hz), "failed": len(bad)}
        if bad:
            report.append(entry)
            continue
        error = np.array([value[0] / base - 1 for value in found])
        shift = abs(float(np.mean(error))) + 3 * float(np.std(error, ddof=1))
        # the seeds farthest from the mean, at both ends of the usable range
        spread = [seeds[index] for index in np.argsort(-np.abs(error - np.mean(error)))[:SPREAD_SEEDS]]
        starts = [seeded(corner, temp, where, vco.Point(band, end), nominal_hz, 0)[1]
                  for end, nominal_hz in zip(ENDS, (low_hz, high_hz))]
        ends = run_all([(seeded, (corner, temp, where, vco.Point(band, end), nominal_hz, seed, start))
                        for seed in spread for end, nominal_hz, start in zip(ENDS, (low_hz, high_hz), starts)], jobs)
        entry.update({"mean": float(np.mean(error)), "sigma": float(np.std(error, ddof=1)), "shift": shift,
                      "spread_seeds": spread})
        if any(isinstance(value, BenchError) for value in ends):
            failed += [f"{temp:g} C, {output_hz / 1e9:g} GHz, band ends: {value}" for value in ends
                       if isinstance(value, BenchError)]
            entry["ends_failed"] = True
            report.append(entry)
            continue
        worst_seed = 0.0
        seed_margins = []
        for index, seed in enumerate(spread):
            at = error[seeds.index(seed)]
            low_seed, high_seed = ends[2 * index][0], ends[2 * index + 1][0]
            worst_seed = max(worst_seed, abs(low_seed / low_hz - 1 - at), abs(high_seed / high_hz - 1 - at))
            seed_margins.append(margin(output_hz, low_seed, high_seed))
        uniform = worst_seed <= MAX_NONUNIFORM
        shifted = shifted_margin(output_hz, low_hz, high_hz, shift)
        entry.update({"nonuniform": worst_seed, "uniform": uniform, "shifted_margin": shifted,
                      "seed_margin": min(seed_margins),
                      "margin_mismatch": shifted if uniform else min(shifted, min(seed_margins))})
        report.append(entry)
    return report, failed


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="Oscillator over seeds at the end outputs: 3 sigma shift and band margins.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temps", type=float, nargs="+", default=list(TEMPS))
    parser.add_argument("--folder", default=None)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--seed-count", type=int, default=len(SEEDS), help="seeds 1 to N, for a shorter check")
    args = parser.parse_args(argv)
    if args.corner not in spicerun.signoff_corners():
        print(f"ring seeds bench failed: corner {args.corner} is not one of the limits file's", file=sys.stderr)
        return 1
    folder = pathlib.Path(args.folder or ROOT / "build" / "ring_seeds" / args.corner).resolve()
    start = time.time()
    missed, failed, shifts, margins = [], [], [], []
    print(f"corner {args.corner}, seeds 1 to {args.seed_count}, VCTRL held")
    for temp in args.temps:
        try:
            report, lost = temperature(args.corner, temp, folder / f"t{temp:g}", args.jobs,
                                       tuple(range(1, args.seed_count + 1)))
        except (BenchError, vco.MeasureError, spicerun.SimulationError) as error:
            failed.append(f"{temp:g} C: {error}")
            print(f"{temp:g} C: failed: {error}")
            continue
        failed += lost
        for entry in report:
            head = (f"{temp:g} C {entry['output_hz'] / 1e9:g} GHz: band {entry['band']}, psel {entry['psel']},"
                    f" VDD - VCTRL {entry['vsg']:.4f} V, {entry['base_hz'] / 1e9:.4f} GHz without mismatch,"
                    f" margin {100 * entry['margin']:.2f}%")
            if entry["failed"]:
                print(f"{head}; {entry['failed']} failed runs, no figure")
                continue
            if entry.get("ends_failed"):
                print(f"{head}; mean {100 * entry['mean']:+.2f}%, sigma {100 * entry['sigma']:.2f}%,"
                      f" shift {100 * entry['shift']:.2f}%; seeds {entry['spread_seeds']} at the range's ends failed,"
                      " so no margin under mismatch")
                shifts.append(entry["shift"])
                if entry["shift"] > MAX_SHIFT:
                    missed.append(f"shift {100 * entry['shift']:.2f}% at {temp:g} C, {entry['output_hz'] / 1e9:g} GHz")
                continue
            print(f"{head}; mean {100 * entry['mean']:+.2f}%, sigma {100 * entry['sigma']:.2f}%,"
                  f" shift {100 * entry['shift']:.2f}%; seeds {entry['spread_seeds']} at the range's ends move"
                  f" {100 * entry['nonuniform']:.2f}% from their shift ({'uniform' if entry['uniform'] else 'not uniform'});"
                  f" margin under mismatch {100 * entry['margin_mismatch']:.2f}% (shifted edges"
                  f" {100 * entry['shifted_margin']:.2f}%, those seeds' own ends {100 * entry['seed_margin']:.2f}%)")
            shifts.append(entry["shift"])
            margins.append(entry["margin_mismatch"])
            if entry["shift"] > MAX_SHIFT:
                missed.append(f"shift {100 * entry['shift']:.2f}% at {temp:g} C, {entry['output_hz'] / 1e9:g} GHz")
            if entry["margin_mismatch"] < MIN_MARGIN:
                missed.append(f"margin under mismatch {100 * entry['margin_mismatch']:.2f}% at {temp:g} C,"
                              f" {entry['output_hz'] / 1e9:g} GHz")
    for line in failed:
        print(f"failed: {line}")
    for line in missed:
        print(f"missed: {line}")
    print(f"seconds = {time.time() - start:.0f}")
    print(f"failed_runs = {len(failed)}")
    if failed:
        print("ring_shift_3sigma_pct_max and band_margin_mismatch_pct_min: not given, a run failed")
        if shifts:
            print(f"shift of the outputs whose seeds all ran, largest: {100 * max(shifts):.2f}%")
        return 1
    print(f"ring_shift_3sigma_pct_max = {100 * max(shifts):.2f}")
    print(f"band_margin_mismatch_pct_min = {100 * min(margins):.2f}")
    print(f"criteria_missed = {len(missed)}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
