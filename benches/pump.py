"""Charge pump and loop filter bench: python3 benches/pump.py [--corner NAME]"""
import argparse
import concurrent.futures
import pathlib
import re
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import spicerun  # noqa: E402

DECKS = ROOT / "benches" / "decks"
FOLDER = ROOT / "build" / "pump"

IREF = 15e-6
LEVELS = {"low": 0.22, "mid": 0.32, "high": 0.42}
CODES = (1, 8, 31)
PUMPS = ("int", "prop")
COMPLIANCE_SHARE = 0.10
FLOOR_ESCAPE = {"up": 0.55, "dn": 0.10}


def deck(name, corner, params):
    """Header, cells and the plain deck, with its .param defaults replaced by params."""
    text = (DECKS / f"pump_{name}.sp").read_text()
    for key, value in params.items():
        text, count = re.subn(rf"(^\.param .*\b{key}=)\S+", rf"\g<1>{value}", text, count=1, flags=re.MULTILINE)
        if count != 1:
            raise spicerun.SimulationError(f"pump_{name}.sp has no parameter {key}")
    title, body = text.split("\n", 1)
    if spicerun.under_signoff():
        cells = f".include {spicerun.cells(FOLDER / corner)}\n"
        head = spicerun.header()
    else:
        cells = "".join(f".include {ROOT / 'spice' / cell}.sp\n" for cell in ("cp", "lpf"))
        head = spicerun.header(corner)
    return f"{title}\n{head}.param mm=0\n{cells}{body}"


def levels_params():
    return {f"v{level}": value for level, value in LEVELS.items()}


def read_sweep(path):
    """Rows of (VCTRL, integral current, proportional current) from a wrdata file."""
    if not path.exists():
        raise spicerun.SimulationError(f"{path} missing")
    rows = []
    for line in path.read_text().splitlines()[1:]:
        fields = line.split()
        if len(fields) != 3:
            raise spicerun.SimulationError(f"{path}: garbled line {line!r}")
        rows.append(tuple(float(field) for field in fields))
    if len(rows) < 10:
        raise spicerun.SimulationError(f"{path}: {len(rows)} rows")
    return rows


def run_static(corner):
    folder = FOLDER / corner
    for stale in folder.glob("pump_dc_*.dat"):
        stale.unlink()
    log = spicerun.run(deck("dc", corner, {"iref": IREF, "vmid": LEVELS["mid"]}), folder, "pump_dc")
    if "pump_dc done" not in log:
        raise spicerun.SimulationError("pump_dc did not finish")
    keys = [f"{side}_c{code}" for side in ("up", "dn") for code in CODES] + ["up_floor", "dn_floor"]
    return {key: read_sweep(folder / f"pump_dc_{key}.dat") for key in keys}


def at(rows, vctrl):
    """Integral and proportional current magnitudes at the sweep point nearest vctrl."""
    row = min(rows, key=lambda row: abs(row[0] - vctrl))
    if abs(row[0] - vctrl) > 0.006:
        raise spicerun.SimulationError(f"no sweep point near {vctrl} V")
    return abs(row[1]), abs(row[2])


def compliance(up_rows, down_rows, vmid):
    """VCTRL interval around vmid where UP and DN of both pumps stay within the share of their mid values."""
    centre = min(range(len(up_rows)), key=lambda index: abs(up_rows[index][0] - vmid))

    def inside(index):
        for rows in (up_rows, down_rows):
            for column in (1, 2):
                if abs(abs(rows[index][column]) / abs(rows[centre][column]) - 1) > COMPLIANCE_SHARE:
                    return False
        return True

    low = high = centre
    while low > 0 and inside(low - 1):
        low -= 1
    while high < len(up_rows) - 1 and inside(high + 1):
        high += 1
    return up_rows[low][0], up_rows[high][0]


def run_pulse(corner):
    log = spicerun.run(deck("pulse", corner, {"iref": IREF, "vmid": LEVELS["mid"]}), FOLDER / corner, "pump_pulse")
    names = ["w_up", "w_dn", "i_supply", "dummy_min", "dummy_max", "dummy_up_max", "dummy_dn_min"]
    names += [f"q_{case}_{pump}" for case in ("both", "up", "dn") for pump in PUMPS]
    return spicerun.measures(log, names)


def run_preset(corner, start):
    vstart = "{vdd}" if start == "vdd" else 0
    log = spicerun.run(deck("preset", corner, {"iref": IREF, "vstart": vstart}), FOLDER / corner, f"pump_preset_{start}")
    names = [f"{kind}_{tap}" for kind in ("level", "ladder", "settle") for tap in LEVELS]
    return spicerun.measures(log, names)


def run_clamp(corner):
    log = spicerun.run(deck("clamp", corner, {"iref": IREF, **levels_params()}), FOLDER / corner, "pump_clamp")
    names = ["clamp_low", "clamp_high", "filter_supply"] + [f"leak_{level}" for level in LEVELS]
    return spicerun.measures(log, names)


def figures(corner):
    vdd = spicerun.corners()[corner]["vdd"]
    jobs = {
        "static": (run_static, corner),
        "pulse": (run_pulse, corner),
        "preset_zero": (run_preset, corner, "zero"),
        "preset_vdd": (run_preset, corner, "vdd"),
        "clamp": (run_clamp, corner),
    }
    # two ngspice processes at once, the longest first
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(job[0], *job[1:]) for name, job in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}

    out = {}
    sweeps = results["static"]
    for index, pump in enumerate(PUMPS):
        for code in CODES:
            for level, vctrl in LEVELS.items():
                up = at(sweeps[f"up_c{code}"], vctrl)[index]
                down = at(sweeps[f"dn_c{code}"], vctrl)[index]
                out[f"up_{pump}_c{code}_{level}_ua"] = up * 1e6
                out[f"dn_{pump}_c{code}_{level}_ua"] = down * 1e6
                out[f"mismatch_{pump}_c{code}_{level}_pct"] = 100 * (down - up) / ((down + up) / 2)
    for code in (31, 8):
        low, high = compliance(sweeps[f"up_c{code}"], sweeps[f"dn_c{code}"], LEVELS["mid"])
        out[f"compliance_c{code}_low_v"] = low
        out[f"compliance_c{code}_high_v"] = high
    for side in ("up", "dn"):
        rows = sweeps[f"{side}_floor"]
        out[f"floor_{side}_mid_ua"] = min(at(rows, LEVELS["mid"])) * 1e6
        out[f"floor_{side}_min_in_range_ua"] = min(min(at(rows, vctrl)) for vctrl in LEVELS.values()) * 1e6
        out[f"floor_{side}_escape_ua"] = min(at(rows, FLOOR_ESCAPE[side])) * 1e6

    pulse = results["pulse"]
    pulses = 3
    out["up_width_ps"] = pulse["w_up"] * 1e12
    out["dn_width_ps"] = pulse["w_dn"] * 1e12
    for pump in PUMPS:
        up = -pulse[f"q_up_{pump}"] / pulses
        down = pulse[f"q_dn_{pump}"] / pulses
        both = pulse[f"q_both_{pump}"] / pulses
        out[f"q_up_{pump}_fc"] = up * 1e15
        out[f"q_dn_{pump}_fc"] = down * 1e15
        out[f"q_lock_{pump}_fc"] = both * 1e15
        out[f"q_lock_{pump}_pct"] = 100 * both / ((up + down) / 2)
    out["dummy_swing_lock_mv"] = (pulse["dummy_max"] - pulse["dummy_min"]) * 1e3
    out["dummy_swing_alone_mv"] = (pulse["dummy_up_max"] - pulse["dummy_dn_min"]) * 1e3
    out["power_cp_uw"] = -pulse["i_supply"] * vdd * 1e6

    for start in ("zero", "vdd"):
        preset = results[f"preset_{start}"]
        for tap in LEVELS:
            out[f"preset_settle_{tap}_from_{start}_ns"] = preset[f"settle_{tap}"] * 1e9
            if start == "zero":
                out[f"preset_level_{tap}_v"] = preset[f"level_{tap}"]
                out[f"preset_error_{tap}_mv"] = (preset[f"level_{tap}"] - preset[f"ladder_{tap}"]) * 1e3
    zero = results["preset_zero"]
    out["preset_span_error_pct"] = 100 * (
        (zero["level_high"] - zero["level_low"]) / (zero["ladder_high"] - zero["ladder_low"]) - 1
    )

    clamp = results["clamp"]
    out["clamp_low_v"] = clamp["clamp_low"]
    out["clamp_high_v"] = clamp["clamp_high"]
    for level in LEVELS:
        out[f"clamp_leak_{level}_na"] = abs(clamp[f"leak_{level}"]) * 1e9
    out["power_lpf_uw"] = -clamp["filter_supply"] * vdd * 1e6
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spicerun.corner_name(), choices=sorted(spicerun.corners()))
    args = parser.parse_args()
    start = time.time()
    try:
        out = figures(args.corner)
    except spicerun.SimulationError as error:
        print(f"pump: {error}", file=sys.stderr)
        return 1
    print(f"# corner {args.corner}, Iref {IREF * 1e6:g} uA, range {LEVELS['low']}-{LEVELS['high']} V")
    for name, value in out.items():
        print(f"pump.{name} = {value:.4g}")
    print(f"pump.run_time_s = {time.time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
