#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import pathlib
import re
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from benches import spicerun  # noqa: E402
from gusedge import codes  # noqa: E402

DECKS = ROOT / "benches" / "decks"
CELLS = ("ced", "pgen", "pmerge", "pfd")

# CHAIN TIMING (s)
T_CLK = 0.36e-9
T_DIV = 0.38e-9
T_A = 2.0e-9
T_B = 4.0e-9
PERIOD = 4e-9
DIV_PERIOD = 2e-9

# DETECTOR RUNS: 24 comparisons 1 ns apart; the first only settles the flip-flops. PHOK falls
# when two comparisons running flag the same side, so each case holds its error for a pair or more.
SPACING = 1e-9
T_FIRST = 0.5e-9
SLOTS = 24
PS = 1e-12
# lock: +-40 ps alternating (48/52% duty), then with +12 ps and -12 ps of skew and static offset
LOCK = [0.0, 0.0] + [40 * PS, -40 * PS] * 3 + [52 * PS, -28 * PS] * 3 + [28 * PS, -52 * PS] * 3 + [0.0] * 4
LOCK_SPANS = {"a": (2, 7), "b": (8, 19)}
# steps held for three comparisons, each followed by a zero; single flags at the end
STEPS = [0.0, 0.0] + [60 * PS] * 3 + [0.0] + [-60 * PS] * 3 + [0.0] + [-300 * PS] * 3 + [0.0]
STEPS += [300 * PS] * 3 + [0.0, 60 * PS, 0.0, -60 * PS, 0.0, 60 * PS, -60 * PS]
STEP_STARTS = {"plus60": 2, "minus60": 6, "div_leads300": 10, "ref_leads300": 14}
SINGLE_SPAN = (17, 23)
WINDOW_BRACKET = (12e-12, 84e-12)
WINDOW_CANDIDATES = (SLOTS - 2) // 2

# PUMP LOAD: the steering switches of cp at code 16 of both pumps, mid usable range
STEERING_GATES = ("UP", "UPB", "DN", "DNB")
STEERING_NODES = ("UP", "UPB", "DN", "DNB", "VP", "VI", "dummy_p", "dummy_i", "nsp", "psp", "nsi", "psi", "VDD", "VSS")
LOAD_CODE = 16
LOAD_VSG = 0.435
NETS = ("up", "upb", "dn", "dnb")
SWING_BALANCE = 0.05


def subckt_lines(text, name):
    """Lines of one subcircuit with continuations joined and end-of-line comments dropped."""
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise spicerun.SimulationError(f"no subcircuit {name} in the netlist")
    lines = []
    for line in match.group(0).splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip():
            lines.append(line.strip())
    return lines


def steering(text):
    """The pump's devices gated by UP, UPB, DN or DNB as a subcircuit, and the fins on each of those nets."""
    nodes = {node.upper() for node in STEERING_NODES}
    fins = {gate: 0 for gate in STEERING_GATES}
    devices = []
    for line in subckt_lines(text, "cp"):
        fields = line.split()
        if line[0] in "*." or len(fields) < 6 or fields[2].upper() not in fins:
            continue
        if line[0].upper() != "N":
            raise spicerun.SimulationError(f"pump line gated by {fields[2]} is no device: {line}")
        outside = [node for node in fields[1:5] if node.upper() not in nodes]
        if outside:
            raise spicerun.SimulationError(f"steering device {fields[0]} reaches {', '.join(outside)}, which the bench does not bias")
        count = re.search(r"\bnfin=(\d+)", line, re.IGNORECASE)
        if not count:
            raise spicerun.SimulationError(f"steering device {fields[0]} has no nfin")
        fins[fields[2].upper()] += int(count.group(1))
        devices.append(line)
    missing = [gate for gate, total in fins.items() if total == 0]
    if missing:
        raise spicerun.SimulationError(f"no pump device on {', '.join(missing)}")
    body = "\n".join(devices)
    return f".subckt cp_steering {' '.join(STEERING_NODES)}\n{body}\n.ends cp_steering\n", fins


def load_bias():
    """VDD - VCTRL at the steering switches (vsg_load) and the current of each sink and source (i_load)."""
    return {"vsg_load": LOAD_VSG, "i_load": LOAD_CODE * codes.PUMP_LSB["double_edge"]["prop"]}


def swing_charge(values, name):
    """Charge of one swing (C) from the charges read over a rise and the fall after it, which must cancel."""
    rise, fall = values[f"q_{name}_rise"], values[f"q_{name}_fall"]
    swing = (fall - rise) / 2
    if not swing > 0 or abs(rise + fall) > SWING_BALANCE * swing:
        raise spicerun.SimulationError(f"{name}: rise {rise:.4g} C and fall {fall:.4g} C are no capacitive swing")
    return swing


def dummy_fins(charges):
    """Dummy fins a DN net needs to carry the charge of an UP net; negative when the UP side is the lighter."""
    return ((charges["up"] + charges["upb"]) - (charges["dn"] + charges["dnb"])) / 2 / charges["fin"]


def load_charge(corner, folder):
    log = simulate(corner, "refpath_load.sp", {}, folder, "load")
    values = spicerun.measures(log, [f"q_{name}_{edge}" for name in NETS + ("fin",) for edge in ("rise", "fall")])
    return {name: swing_charge(values, name) for name in NETS + ("fin",)}


def pump_netlist():
    if spicerun.under_signoff():
        return pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return (ROOT / "spice" / "cp.sp").read_text()


def switch_timing(edges):
    """Edge times at half supply (s) of one zero-error comparison: the UP and DN outputs' overlap and
    the UP-side minus DN-side difference of each pair of edges that switch the two pumps alike."""
    pairs = {
        "on": edges["up_rise_at"] - edges["dnb_fall_at"],
        "off": edges["up_fall_at"] - edges["dnb_rise_at"],
        "dummy_off": edges["upb_fall_at"] - edges["dn_rise_at"],
        "dummy_on": edges["upb_rise_at"] - edges["dn_fall_at"],
    }
    overlap = min(edges["up_fall_at"], edges["dn_fall_at"]) - max(edges["up_rise_at"], edges["dn_rise_at"])
    return overlap, pairs, max(abs(value) for value in pairs.values())


def supply(corner):
    text = spicerun.header(None if spicerun.under_signoff() else corner)
    return float(re.search(r"^\.param vdd=([-+0-9.eE]+)", text, re.MULTILINE).group(1))


def includes(folder):
    if spicerun.under_signoff():
        netlist = spicerun.cells(folder)
        text = f".include {netlist}\n"
        if ".subckt inverter " not in netlist.read_text().lower():
            text += spicerun.parent("inverter")
        return text
    return "".join(spicerun.parent(name) for name in CELLS + ("inverter",))


def simulate(corner, deck, params, folder, name):
    header = spicerun.header(None if spicerun.under_signoff() else corner)
    params = dict(params, **load_bias())
    values = " ".join(f"{key}={value:.6g}" for key, value in params.items())
    load, _ = steering(pump_netlist())
    text = header + ".param mm=0\n" + f".param {values}\n" + includes(folder) + load + (DECKS / deck).read_text()
    return spicerun.run(text, folder, name)


def chain(corner, folder, name, duty, t_div, fallback):
    params = {"t_clk": T_CLK, "duty": duty, "t_div": t_div, "t_a": T_A, "t_b": T_B}
    if fallback:
        # pgen_f is disabled after the rising edge, so the next fall must give no pulse
        params.update(t_enoff=T_B + 1.1e-9, t_check=T_B + 1.8e-9, t_stop=T_B + 2.5e-9, t_phok=T_A + 0.7e-9)
    else:
        # PHOK read over the pairs (t_a, t_b) and (t_b, next fall), after the t_b comparison
        params.update(t_enoff=1e-6, t_check=T_B + 0.5e-9, t_stop=T_B + 2.6e-9, t_phok=T_B + 0.6e-9)
    log = simulate(corner, "refpath_chain.sp", params, folder, name)
    names = [
        "ced_delay_fall", "ced_delay_rise", "pgen_width_fall", "pgen_width_rise", "refp_delay_fall",
        "refp_delay_rise", "pgen_quiet", "refp_width_rise", "divp_delay", "divp_width", "delta_fall", "delta_rise",
        "refp_fall_at", "refp_rise_at", "divp_at", "phok_min", "supply_current", "ced_current", "refp_fallback",
    ]
    return spicerun.measures(log, names)


def comparisons(corner, folder, name, errors, spans=None):
    errors = list(errors) + [0.0] * (SLOTS - len(errors))
    times = [T_FIRST + k * SPACING for k in range(SLOTS)]
    params = {f"e{k}": error for k, error in enumerate(errors)}
    for k in range(SLOTS):
        # read PHOK just before the next comparison's first edge
        if k + 1 < SLOTS:
            params[f"r{k}"] = times[k] + SPACING + min(0.0, errors[k + 1]) - 60e-12
        else:
            params[f"r{k}"] = times[k] + 0.8 * SPACING
    spans = spans or {"a": (1, 2), "b": (1, 2)}
    for key, (first, last) in spans.items():
        params[f"{key}0"], params[f"{key}1"] = params[f"r{first}"], params[f"r{last}"]
    log = simulate(corner, "refpath_pfd.sp", params, folder, name)
    names = [f"delta{k}" for k in range(SLOTS)] + [f"phok{k}" for k in range(SLOTS)] + ["phok_min_a", "phok_min_b"]
    names += [
        "up_width", "dn_width", "upb_width", "dnb_width", "up_peak", "dn_peak", "upb_floor", "dnb_floor",
        "up_skew_rise", "up_skew_fall", "dn_skew_rise", "dn_skew_fall", "reset_width", "ref_to_up",
    ]
    for net in ("up", "upb", "dn", "dnb"):
        names += [f"{net}_rise_at", f"{net}_fall_at", f"{net}_rise_time", f"{net}_fall_time"]
    return spicerun.measures(log, names)


def lock_timing(run, duty):
    """Divider source start that puts DIVP midway between a rising and a falling REFP at this duty."""
    offset = run["divp_at"] - (T_DIV + 2 * DIV_PERIOD)
    fall_shift = (duty - 0.5) * PERIOD
    return (run["refp_rise_at"] + run["refp_fall_at"] + fall_shift - 3 * DIV_PERIOD - 2 * offset) / 2


def window_candidates(low, high):
    step = (high - low) / (WINDOW_CANDIDATES + 1)
    return [low + step * i for i in range(1, WINDOW_CANDIDATES + 1)]


def window_errors(values, sign):
    """Each candidate held for two comparisons, so that the second reading is that candidate's flag alone."""
    errors = [0.0]
    for value in values:
        errors += [sign * value] * 2
    return errors


def window_jobs(pool, corner, slots, brackets, step):
    jobs = {}
    for slot, (side, sign) in zip(slots, (("up", 1), ("dn", -1))):
        values = window_candidates(*brackets[side])
        jobs[side] = (values, pool.submit(comparisons, corner, slot, f"window{step}{side}", window_errors(values, sign)))
    return jobs


def fall_count(case, start, vdd):
    """Comparisons from the step to the first low PHOK reading; 0 if it stayed high for all three."""
    for k in range(start, start + 3):
        if case[f"phok{k}"] < vdd / 2:
            return float(k - start + 1)
    return 0.0


def narrow(bracket, values, flagged):
    low, high = bracket
    for value, low_phok in zip(values, flagged):
        if low_phok:
            high = min(high, value)
        else:
            low = max(low, value)
    return low, high


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spicerun.corner_name())
    parser.add_argument("--folder", default=None)
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("REFPATH_JOBS", "2")), choices=(1, 2))
    args = parser.parse_args()
    folder = pathlib.Path(args.folder or ROOT / "build" / "refpath" / args.corner)
    slots = [folder / "a", folder / "b"]
    vdd = supply(args.corner)
    start = time.time()
    figures = {"jobs": float(args.jobs)}
    _, fins = steering(pump_netlist())
    for gate, total in fins.items():
        figures[f"load_fins_{gate.lower()}"] = float(total)

    # runs in the order submitted; the lock chains wait for chain50's edge times
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        load = pool.submit(load_charge, args.corner, slots[0])
        first = pool.submit(chain, args.corner, slots[0], "chain50", 0.5, T_DIV, True)
        steps = pool.submit(comparisons, args.corner, slots[1], "steps", STEPS, {"a": SINGLE_SPAN, "b": SINGLE_SPAN})
        lock = pool.submit(comparisons, args.corner, slots[1], "lock", LOCK, LOCK_SPANS)
        brackets = {"up": WINDOW_BRACKET, "dn": WINDOW_BRACKET}
        windows = window_jobs(pool, args.corner, slots, brackets, 0)
        run = first.result()
        locks = {
            duty: pool.submit(chain, args.corner, slots[i], f"lock{round(duty * 100)}", duty, lock_timing(run, duty), False)
            for i, duty in enumerate((0.48, 0.52))
        }
        for step in (1, 2):
            for side, (values, job) in windows.items():
                result = job.result()
                low = [result[f"phok{2 + 2 * k}"] < vdd / 2 for k in range(len(values))]
                brackets[side] = narrow(brackets[side], values, low)
            if step < 2:
                windows = window_jobs(pool, args.corner, slots, brackets, step)
        case, lock, charges = steps.result(), lock.result(), load.result()
        locks = {duty: job.result() for duty, job in locks.items()}

    ps = 1e12
    figures["ced_delay_rise_ps"] = run["ced_delay_rise"] * ps
    figures["ced_delay_fall_ps"] = run["ced_delay_fall"] * ps
    figures["pgen_width_rise_ps"] = run["pgen_width_rise"] * ps
    figures["pgen_width_fall_ps"] = run["pgen_width_fall"] * ps
    figures["pgen_quiet_peak_v"] = run["pgen_quiet"]
    figures["refp_delay_rise_ps"] = run["refp_delay_rise"] * ps
    figures["refp_delay_fall_ps"] = run["refp_delay_fall"] * ps
    figures["refp_skew_ps"] = (run["refp_delay_rise"] - run["refp_delay_fall"]) * ps
    figures["refp_width_ps"] = run["refp_width_rise"] * ps
    figures["divp_delay_ps"] = run["divp_delay"] * ps
    figures["divp_width_ps"] = run["divp_width"] * ps
    figures["fallback_refp_peak_v"] = run["refp_fallback"]
    figures["ced_current_ua"] = -run["ced_current"] * 1e6
    figures["power_uw"] = -(run["supply_current"] + run["ced_current"]) * vdd * 1e6

    figures["pfd_reset_width_ps"] = case["reset_width"] * ps
    figures["up_width_zero_ps"] = case["up_width"] * ps
    figures["dn_width_zero_ps"] = case["dn_width"] * ps
    figures["up_peak_zero_v"] = case["up_peak"]
    figures["dn_peak_zero_v"] = case["dn_peak"]
    figures["upb_floor_zero_v"] = case["upb_floor"]
    figures["dnb_floor_zero_v"] = case["dnb_floor"]
    figures["up_upb_skew_ps"] = max(abs(case["up_skew_rise"]), abs(case["up_skew_fall"])) * ps
    figures["dn_dnb_skew_ps"] = max(abs(case["dn_skew_rise"]), abs(case["dn_skew_fall"])) * ps
    figures["refp_to_up_ps"] = case["ref_to_up"] * ps
    for net in ("up", "upb", "dn", "dnb"):
        figures[f"{net}_rise_time_ps"] = case[f"{net}_rise_time"] * ps
        figures[f"{net}_fall_time_ps"] = case[f"{net}_fall_time"] * ps
    for name, charge in charges.items():
        figures[f"swing_charge_{name}_fc"] = charge * 1e15
    figures["dummy_fins_to_match"] = dummy_fins(charges)
    overlap, pairs, mismatch = switch_timing(case)
    figures["up_dn_overlap_ps"] = overlap * ps
    for label, value in pairs.items():
        figures[f"up_dn_{label}_ps"] = value * ps
    figures["up_dn_edge_mismatch_ps"] = mismatch * ps
    times = [case[f"{net}_{edge}_time"] for net in ("up", "upb", "dn", "dnb") for edge in ("rise", "fall")]
    figures["edge_time_max_ps"] = max(times) * ps

    for duty, run_lock in locks.items():
        tag = f"lock{round(duty * 100)}"
        figures[f"{tag}_error_fall_ps"] = run_lock["delta_fall"] * ps
        figures[f"{tag}_error_rise_ps"] = run_lock["delta_rise"] * ps
        figures[f"phok_{tag}"] = float(run_lock["phok_min"] > vdd / 2)
    figures["phok_lock_pfd_40"] = float(lock["phok_min_a"] > vdd / 2)
    figures["phok_lock_pfd_40_offset12"] = float(lock["phok_min_b"] > vdd / 2)
    figures["lock_pfd_error_max_ps"] = max(abs(lock[f"delta{k}"]) for k in range(2, 20)) * ps
    readings = [run_phok[f"phok{k}"] for run_phok in (lock, case) for k in range(1, SLOTS)]
    figures["phok_undefined_readings"] = float(sum(0.1 * vdd < value < 0.9 * vdd for value in readings))
    figures["phok_zero"] = float(case["phok1"] > vdd / 2)
    for label, first in STEP_STARTS.items():
        figures[f"phok_{label}"] = float(case[f"phok{first + 2}"] > vdd / 2)
        figures[f"error_{label}_ps"] = case[f"delta{first + 2}"] * ps
        figures[f"phok_fall_comparisons_{label}"] = fall_count(case, first, vdd)
        figures[f"phok_recovered_{label}"] = float(case[f"phok{first + 3}"] > vdd / 2)
    figures["phok_single_flags"] = float(case["phok_min_a"] > vdd / 2)
    for side in ("up", "dn"):
        low, high = brackets[side]
        figures[f"window_{side}_ps"] = (low + high) / 2 * ps
        figures[f"window_{side}_resolution_ps"] = (high - low) / 2 * ps
    figures["runtime_s"] = time.time() - start

    for key, value in figures.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except spicerun.SimulationError as error:
        print(f"refpath: {error}", file=sys.stderr)
        sys.exit(1)
