import json
import math
import os
import pathlib

import cocotb
from cocotb.triggers import Timer

from bench_logic import COLD_LOCK_TIMEOUT, SEQ, STEP_LOCK_TIMEOUT, Bench
from gusedge import cal, codes
from measure import phase

WALK = (7, 6, 5, 4, 5, 6, 7, 8)  # from the cold lock at 8: every adjacent step both ways
SETTLE_BOUND_S = 20e-12
HOLD = 32  # comparison pairs in bound at the end of each step's run
RUN_S = {True: 3e-6, False: 5e-6}


# A DIVPRE edge this close to a window's end, as a share of its period, may fall in either window:
# the window's ring frequency is taken at its start, and the preset is still settling
TIE = 0.05


def window_counts(ring, ratio, count_phase):
    """Counts that the logic may take in one cold window: cal.count's, and the neighbouring count
    when the last edge lands within TIE of the window's end."""
    edges = cal.target_count(cal.COLD_WINDOW) / 2 * ring / ratio / codes.REFERENCE_HZ + count_phase
    count = cal.count(ring, ratio, cal.COLD_WINDOW, count_phase)
    found = {count}
    if edges - count < TIE:
        found.add(count - 1)
    if edges - count > 1 - TIE:
        found.add(count + 1)
    return found


def cold_table_problems(windows, table, ratio, count_phase):
    """Bands whose counted entry differs from gusedge/cal.py's count at the forced phase.

    windows are the 16 cold windows (time, band, psel, ring Hz) in the order the logic counts them.
    """
    counts = {}
    for _, band, psel, ring in windows:
        counts[(band, psel)] = window_counts(ring, ratio, count_phase)
    problems = []
    for band in range(8):
        if (band, 0) not in counts or (band, 7) not in counts:
            problems.append(f"band {band}: no cold window at both outer levels")
            continue
        expected = {(cal.SPAN_MV * slow * ratio, (fast - slow) * ratio if fast > slow else 0)
                    for slow in counts[(band, 0)] for fast in counts[(band, 7)]}
        if tuple(table[band]) not in expected:
            problems.append(f"band {band}: table {tuple(table[band])}, counts {sorted(counts[(band, 0)])}/"
                            f"{sorted(counts[(band, 7)])} give {sorted(expected)}")
    return problems


def settled_after(pairs, asked, close):
    """Time from the request until the pair-mean error stays within the bound, inf if it never does."""
    kept = [(when, error) for when, error in pairs if when > close]
    if not kept:
        return math.inf
    try:
        return phase.settling_time([t for t, _ in kept], [e for _, e in kept], SETTLE_BOUND_S, start=asked, hold=HOLD)
    except phase.PhaseError:
        return math.inf


def listed_walks():
    """(case file, result file) of every walk that GUSEDGE_SETTLE_WALKS lists."""
    listed = os.environ.get("GUSEDGE_SETTLE_WALKS")
    return json.loads(pathlib.Path(listed).read_text()) if listed else []


# Each listed walk is its own test in one simulation, so the model is compiled once a run.
WALKS = listed_walks()


@cocotb.test()
@cocotb.parametrize(walk=list(range(len(WALKS))))
async def settle_walk(dut, walk):
    """Every adjacent step both ways at one case of duty, R, C, pump scale and count phase."""
    case_path, out_path = WALKS[walk]
    case = json.loads(pathlib.Path(case_path).read_text())
    mode_de = bool(case["mode_de"])
    options = {"duty": case["duty"], "r_scale": case["r_scale"], "c_scale": case["c_scale"],
               "pump_scale": tuple(case["pump_scale"])}
    bench = Bench(dut, mode_de=mode_de, loop_options=options, count_phase=case["count_phase"])
    await bench.start()
    if not mode_de:
        await bench.wait_for(lambda: bench.seq_state() == SEQ["BIAS"], 1e-6, step=4e-9)
        await bench.request(8, False)
    result = {"case": case, "steps": []}

    # COLD TABLE
    valid = await bench.wait_for(lambda: int(bench.ctrl.cal.table_valid.value) == 1, COLD_LOCK_TIMEOUT, step=4e-9)
    bench.check(valid is not None, "no cold table")
    if valid is not None:
        cold = bench.windows[-16:]
        for problem in cold_table_problems(cold, bench.table(), int(bench.ctrl.ratio.value), case["count_phase"]):
            bench.check(False, f"cold table: {problem}")
    if await bench.lock(COLD_LOCK_TIMEOUT, "cold start") is None:
        bench.finish("settle_walk")
        return

    # STEPS
    ratio_from = 8
    for ratio in WALK:
        asked = bench.loop.time
        windows = len(bench.windows)
        await bench.request(ratio, mode_de)
        opened = await bench.wait_for(lambda: int(dut.PRESET.value) == 1, 200e-9, step=2e-9)
        closed = await bench.wait_for(lambda: int(dut.PRESET.value) == 0, STEP_LOCK_TIMEOUT, step=2e-9)
        bench.check(opened is not None and closed is not None, f"N {ratio_from} to {ratio}: no preset and close")
        close = bench.now()
        out = bench.outputs()
        await bench.until(asked + RUN_S[mode_de])
        settled = settled_after(bench.loop.pair_errors, asked, close)
        result["steps"].append({"from": ratio_from, "to": ratio, "settled_s": settled if math.isfinite(settled) else None,
                                "band": out["band"], "psel": out["psel"], "icpi": out["icpi"], "icpp": out["icpp"],
                                "confirms": len(bench.windows) - windows, "cken": bench.cken()})
        dut._log.info(f"N {ratio_from} to {ratio}: settled {settled * 1e6:.3f} us, band {out['band']}, "
                      f"psel {out['psel']}, ICPI {out['icpi']}, ICPP {out['icpp']}")
        ratio_from = ratio

    pathlib.Path(out_path).write_text(json.dumps(result, indent=1) + "\n")
    bench.finish("settle_walk")
