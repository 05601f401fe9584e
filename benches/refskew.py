#!/usr/bin/env python3
import argparse
import pathlib
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import spicerun  # noqa: E402
from measure import skew, waveform  # noqa: E402

ROOT = spicerun.ROOT
CELLS = ("ced", "pgen", "pmerge")
SEEDS = range(1, 201)
WORKERS = 2

# REFERENCE TIMING (s)
# Every node starts at 0 V and the supply ramps up, since the operating point ended in NaN on some
# seeds at ff_cold. A first falling edge then gives both pgens the history that they have in
# operation: each measured edge comes half a period after the other pgen's last pulse. The bench
# checks that the path is idle before the measured rising edge.
PERIOD = 4e-9
RAMP = 50e-12 / 0.6  # 50 ps from 20 to 80%
SUPPLY_RAMP = 100e-12
FIRST_EDGE = 0.3e-9
IDLE_CHECK = FIRST_EDGE + PERIOD / 2 - 50e-12
SOURCE_OHMS = 100
TAIL = 0.25e-9  # after the falling crossing: covers the REFP pulse at every corner
PAIR_WITHIN = 0.2e-9

# STEP CONTROL: the kit's devices give ngspice no truncation error, so the step follows the wire
# capacitors' charge, which sits far under the default chgtol (1e-14 C); at 1e-18 C the steps shrink
# to about 0.3 ps over the edges and grow to MAX_STEP between them. Against 0.25 ps fixed steps the
# skew of seeds 1 to 4 moved by at most 0.012 ps at every corner.
STEP = 1e-12
MAX_STEP = 20e-12
OPTIONS = "method=trap chgtol=1e-18 trtol=2"


class BenchError(RuntimeError):
    pass


def header(corner):
    """The corner's header with its seed option removed.

    mc_source reads the deck again for every seed, so a seed option in the deck would undo setseed.
    """
    text = spicerun.header(None if spicerun.under_signoff() else corner)
    text = re.sub(r"(?im)^(\.options?\b.*?)\s+seed\s*=\s*\S+", r"\1", text)
    text = re.sub(r"(?im)^\.options?\s*$\n?", "", text)
    if re.search(r"(?i)\bseed\s*=", text):
        raise BenchError("header: a seed setting is left after removing the seed option")
    return text


def supply(text):
    match = re.search(r"\bvdd\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise BenchError("header: no vdd parameter")
    return float(match.group(1))


def includes(folder):
    if spicerun.under_signoff():
        return f".include {spicerun.cells(folder)}\n"
    return "".join(spicerun.parent(name) for name in CELLS)


def crossing_times():
    """The measured crossings: the rising edge and the falling edge half a period later."""
    rise = FIRST_EDGE + PERIOD / 2 + RAMP / 2
    return rise, rise + PERIOD / 2


def clock_pwl(invert):
    """CLK (or CLKB) source: up with the supply, a first falling edge, then the measured rising and falling edges."""
    low, high = ("{vdd}", "0") if invert else ("0", "{vdd}")
    points = [(0, "0"), (SUPPLY_RAMP, high)]
    for start, level, next_level in ((FIRST_EDGE, high, low), (FIRST_EDGE + PERIOD / 2, low, high),
                                     (FIRST_EDGE + PERIOD, high, low)):
        points += [(start, level), (start + RAMP, next_level)]
    return " ".join(f"{t * 1e12:.3f}p {v}" for t, v in points)


def deck(corner, seeds, folder):
    stop = crossing_times()[1] + TAIL
    lines = [
        f"* Reference path mismatch, seeds {seeds[0]} to {seeds[-1]}",
        header(corner).rstrip(),
        ".param mm=1",
        includes(folder).rstrip(),
        "",
        "* SUPPLY",
        f"Vdd VDD 0 pwl(0 0 {SUPPLY_RAMP * 1e12:g}p {{vdd}})",
        "",
        f"* REFERENCE: 250 MHz, 50% duty, 50 ps 20-80% edges through {SOURCE_OHMS} ohm a side",
        f"Vclk clk_source 0 pwl({clock_pwl(False)})",
        f"Vclkb clkb_source 0 pwl({clock_pwl(True)})",
        f"Rclk clk_source CLK {SOURCE_OHMS}",
        f"Rclkb clkb_source CLKB {SOURCE_OHMS}",
        "Cw1 CLK 0 {cwire_layout}",
        "Cw2 CLKB 0 {cwire_layout}",
        "",
        "* REFERENCE PATH, double-edge mode",
        "xced_r CLK CLKB ckr VDD 0 ced",
        "xced_f CLKB CLK ckf VDD 0 ced",
        "xpgen_r ckr VDD pr VDD 0 pgen",
        "xpgen_f ckf VDD pf VDD 0 pgen",
        "xpmerge pr pf refp VDD 0 pmerge",
        "",
        "* LOAD: THE DETECTOR'S REF INPUT GATES, THE NODES BEHIND THEM AT THEIR IDLE LEVELS",
        "Nlxu1 xsu 0 VDD VDD pmos_lvt l=20n nfin=2",
        "Nlxu2 VDD refp xsu VDD pmos_lvt l=20n nfin=2",
        "Nlyu2 VDD refp 0 0 nmos_lvt l=20n nfin=3",
        "Nlcdp cdb refp VDD VDD pmos_lvt l=20n nfin=1",
        "Nlcdn cdb refp 0 0 nmos_lvt l=20n nfin=1",
        "Nlcd2p cd cdb VDD VDD pmos_lvt l=20n nfin=1",
        "Nlcd2n cd cdb 0 0 nmos_lvt l=20n nfin=1",
        "Cw3 cdb 0 {cwire_layout}",
        "",
        f".options {OPTIONS}",
        ".control",
        "foreach seed " + " ".join(str(seed) for seed in seeds),
        "  setseed $seed",
        "  mc_source",
        f"  tran {STEP * 1e12:g}p {stop * 1e12:.3f}p 0 {MAX_STEP * 1e12:g}p uic",
        "  write seed_{$seed}.raw v(clk) v(clkb) v(refp) v(pr) v(pf) v(xpgen_f.arm)",
        "  destroy all",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_seeds(corner, seeds, folder, name):
    folder = pathlib.Path(folder)
    for old in folder.glob("seed_*.raw"):
        old.unlink()
    spicerun.run(deck(corner, seeds, folder), folder, name)
    return folder


def measure_seed(folder, seed, vdd):
    path = pathlib.Path(folder) / f"seed_{seed}.raw"
    traces = waveform.read_raw(path, ["v(clk)", "v(clkb)", "v(refp)", "v(pr)", "v(pf)", "v(xpgen_f.arm)"])
    idle = {name: float(np.interp(IDLE_CHECK, trace.time, trace.value))
            for name, trace in traces.items() if name not in ("v(clk)", "v(clkb)")}
    if max(idle.values()) > 0.1 * vdd:
        raise BenchError(f"{path}: at {IDLE_CHECK * 1e9:g} ns " + ", ".join(f"{k} = {v:.3f} V" for k, v in idle.items())
                         + ", not idle")
    clk, clkb, refp = traces["v(clk)"], traces["v(clkb)"], traces["v(refp)"]
    return skew.seed_skew(clk.time, clk.value, clkb.value, refp.value, vdd / 2, PAIR_WITHIN, start=IDLE_CHECK)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spicerun.corner_name())
    parser.add_argument("--folder", default=None)
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first N seeds, for timing")
    args = parser.parse_args()
    folder = pathlib.Path(args.folder or ROOT / "build" / "refskew" / args.corner)
    seeds = list(SEEDS)[: args.seeds]
    vdd = supply(header(args.corner))

    # SEEDS, SPLIT OVER TWO NGSPICE SESSIONS
    # The second session runs the first seed again, which must repeat it exactly.
    start, cpu_start = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    shares = [seeds[worker::WORKERS] for worker in range(WORKERS)]
    shares[-1] = shares[-1] + [seeds[0]]
    folders = [folder / f"worker{index}" for index in range(WORKERS)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(run_seeds, args.corner, share, place, place.name)
                for share, place in zip(shares, folders)]
        for job in jobs:
            job.result()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (usage.ru_utime - cpu_start.ru_utime) + (usage.ru_stime - cpu_start.ru_stime)
    wall = time.time() - start

    # PAIRING AND STATISTIC
    places = {seed: place for share, place in zip(shares[:-1], folders) for seed in share}
    places.update({seed: folders[-1] for seed in shares[-1][:-1]})
    results = np.array([measure_seed(places[seed], seed, vdd) for seed in seeds])
    skews, rises, falls = results[:, 0], results[:, 1], results[:, 2]
    again = measure_seed(folders[-1], seeds[0], vdd)[0]
    if abs(again - skews[0]) > 1e-16:
        raise BenchError(f"seed {seeds[0]} gave {skews[0]:.6g} s and then {again:.6g} s")
    if len(seeds) > 1 and len(np.unique(skews)) < len(seeds):
        raise BenchError("two seeds gave exactly the same skew, so the seeds do not reach the draws")
    ps = 1e12
    index, worst = skew.worst(skews)
    figures = {
        "skew_3sigma_ps": skew.spread(skews) * ps,
        "skew_mean_ps": float(np.mean(skews)) * ps,
        "skew_sigma_ps": float(np.std(skews, ddof=1)) * ps,
        "skew_worst_ps": worst * ps,
        "skew_worst_seed": float(seeds[index]),
        "refp_delay_rise_mean_ps": float(np.mean(rises)) * ps,
        "refp_delay_fall_mean_ps": float(np.mean(falls)) * ps,
        "seeds": float(len(seeds)),
        "seed_repeat_ps": abs(again - skews[0]) * ps,
        "cpu_seconds_per_seed": cpu / (len(seeds) + 1),
        "cpu_seconds": cpu,
        "wall_seconds": wall,
    }
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, waveform.WaveformError, skew.SkewError, BenchError) as error:
        print(f"refskew: {error}", file=sys.stderr)
        sys.exit(1)
