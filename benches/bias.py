import argparse
import math
import os
import pathlib
import re
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from benches import spicerun, vco  # noqa: E402

ENDS = (vco.VSG_LOW, vco.VSG_HIGH)

# The loop is opened at the gate of the amplifier's VBP input, a gate with no DC current, by a
# large inductor from VBP; a large capacitor injects the test signal behind it.
AMPLIFIER_INPUT = "Nam"
BREAK_L = "1e3"
BREAK_C = "1"
AC_START_HZ = 1.0e5
AC_STOP_HZ = 1.0e11

# CRITERIA
MAX_VBP_ERROR_V = 3.0e-3
MIN_LOW_GAIN_DB = 30.0
MIN_UNITY_HZ = 100.0e6
MIN_PHASE_MARGIN_DEG = 60.0
JUDGED = ("Nap", "Nam", "Nmo", "Nsink", "Npm")
REPORTED = ("Nbt", "Nbi")
RING_REPORTED = ("xstage1.nt", "xstage1.nip")
MAX_STARTUP_S = 6.0e-9  # EN to the ring's settled stretch
MAX_DISABLED_A = 1.0e-6


class BenchError(RuntimeError):
    pass


# CELL
def subckt(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"no subcircuit {name} in the cells")
    return match.group(0)


def devices(text):
    """Each device line of a subcircuit as name -> (drain, gate, source, bulk)."""
    found = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0].lower() == "n" and len(words) >= 6:
            found[words[0]] = tuple(words[1:5])
    return found


def open_loop(cells_text):
    """The bias cell as bias_open, whose amplifier reads VBP from an extra port VBPIN."""
    text = subckt(cells_text, "bias")
    pattern = rf"^({AMPLIFIER_INPUT}\s+\S+\s+)VBP(\s)"
    text, count = re.subn(pattern, r"\1VBPIN\2", text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"the amplifier's input {AMPLIFIER_INPUT} with its gate on VBP found {count} times")
    text = re.sub(r"^\.subckt\s+bias\s+(.*)$", r".subckt bias_open \1 VBPIN", text, count=1,
                  flags=re.MULTILINE | re.IGNORECASE)
    return text.replace(".ends bias", ".ends bias_open")


# DECK
def deck(corner, temp, folder):
    """Operating point and open-loop AC at each end of the usable range, bias loaded by the ring."""
    header = spicerun.header() if spicerun.under_signoff() else spicerun.header(corner, temp)
    cells_path = spicerun.cells(folder)
    cells_text = cells_path.read_text()
    bias_open = open_loop(cells_text)
    (folder / "bias_open.spice").write_text(bias_open)
    ports = {"VCTRL": "VCTRL", "EN": "EN", "VBP": "vbp", "VBN": "vbn", "VDD": "VDD", "VSS": "0",
             "VBPIN": "vbpin"}
    owned = devices(subckt(cells_text, "bias"))

    def net(node):
        if node == "VSS":
            return "0"
        return f"v({ports[node]})" if node in ports else f"v(xbias.{node.lower()})"

    probes = []
    for name in JUDGED + REPORTED:
        if name not in owned:
            raise BenchError(f"device {name} not in the bias cell")
        drain, _, source, _ = owned[name]
        probes.append((name, f"{net(drain)}-{net(source)}", f"@n.xbias.{name.lower()}[vdssat]"))
    lines = [
        "* bias: operating point and regulation loop, ring as its load",
        header,
        ".param mm=0",
        "* Without node shunts of 100 Gohm the operating point at ss -40 C fails in gmin and source stepping.",
        ".option rshunt=1e11",
        f".include {cells_path}",
        f".include {folder / 'bias_open.spice'}",
        spicerun.parent("ring"),
        "Vsupply VDD 0 {vdd}",
        "Venable EN 0 {vdd}",
        f"Vcontrol VCTRL 0 {{vdd-{ENDS[0]}}}",
        "Xbias VCTRL EN vbp vbn VDD 0 vbpin bias_open",
        "Xring vbp vbn 0 0 0 outp outm VDD 0 ring",
        "* LOOP BREAK",
        f"Lbreak vbp vbpin {BREAK_L}",
        f"Cinject vbpin inject {BREAK_C}",
        "Vinject inject 0 dc 0 ac 1",
        "Cw1 VCTRL 0 {cwire_layout}",
        ".control",
        "set wr_singlescale",
    ]
    for index, vsg in enumerate(ENDS):
        lines += [
            f"alter Vcontrol dc = {vco.vdd_of(corner)} - {vsg}",
            "op",
            f"echo end {index}",
            "print v(vbp)-v(VCTRL) v(vbn) v(VCTRL)",
        ]
        for name, vds, vdssat in probes:
            lines.append(f"print {vds} {vdssat}")
        for name in RING_REPORTED:
            lines.append(f"print @n.xring.{name}[vdssat]")
        lines += ["print v(xring.xstage1.tail) v(xring.stage1p) v(outp)",
                  f"ac dec 20 {AC_START_HZ:g} {AC_STOP_HZ:g}",
                  "let loopgain = -v(vbp)/v(vbpin)",
                  f"wrdata loop_{index}.txt real(loopgain) imag(loopgain)",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", probes


# MEASURE
def printed(log, expression):
    """The value ngspice printed for one expression after each 'end N' line, in order."""
    values = []
    target = re.sub(r"\s+", "", expression).lower()
    for line in log.splitlines():
        if "=" not in line:
            continue
        left, right = line.rsplit("=", 1)
        if re.sub(r"\s+", "", left).lower() == target:
            try:
                values.append(float(right.split()[0]))
            except ValueError:
                raise BenchError(f"unreadable value for {expression}: {line.strip()}") from None
    if len(values) != len(ENDS):
        raise BenchError(f"{expression}: {len(values)} values printed, {len(ENDS)} expected")
    return values


def loop_figures(path):
    """Gain at the sweep's start (dB), unity-gain frequency (Hz) and phase margin (degrees)."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path.name}: {error}") from None
    if data.ndim != 2 or data.shape[1] < 3:
        raise BenchError(f"{path.name}: expected frequency, real and imaginary columns")
    frequency, gain = data[:, 0], data[:, 1] + 1j * data[:, 2]
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1.0:
        raise BenchError(f"{path.name}: loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, not above one")
    below = np.flatnonzero(magnitude < 1.0)
    if not len(below):
        raise BenchError(f"{path.name}: loop gain stays above one up to {frequency[-1]:.3g} Hz")
    upper = below[0]
    lower = upper - 1
    # unity crossing, interpolated on log frequency and log magnitude
    share = math.log(magnitude[lower]) / (math.log(magnitude[lower]) - math.log(magnitude[upper]))
    unity = math.exp(math.log(frequency[lower]) + share * (math.log(frequency[upper]) - math.log(frequency[lower])))
    phase_at = phase[lower] + share * (phase[upper] - phase[lower])
    return 20 * math.log10(magnitude[0]), unity, 180.0 + phase_at


def run(corner=None, temp=None, folder=None, startup=True):
    """Figures of the bias at both ends and from start-up, and the list of criteria missed."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text, probes = deck(corner, temp, folder)
    log = spicerun.run(text, folder, "bias")
    figures, missed = {}, []
    errors = printed(log, "v(vbp)-v(VCTRL)")
    vbn = printed(log, "v(vbn)")
    for index, vsg in enumerate(ENDS):
        tag = f"{round(vsg * 100):d}"
        figures[f"vbp_error_mv_{tag}"] = 1e3 * errors[index]
        figures[f"vbn_v_{tag}"] = vbn[index]
        if abs(errors[index]) > MAX_VBP_ERROR_V:
            missed.append(f"VBP - VCTRL {1e3 * errors[index]:.2f} mV at VDD - VCTRL {vsg} V")
        gain_db, unity, margin = loop_figures(folder / f"loop_{index}.txt")
        figures[f"loop_gain_db_{tag}"] = gain_db
        figures[f"unity_mhz_{tag}"] = unity / 1e6
        figures[f"phase_margin_deg_{tag}"] = margin
        if gain_db < MIN_LOW_GAIN_DB:
            missed.append(f"loop gain {gain_db:.1f} dB at VDD - VCTRL {vsg} V")
        if unity < MIN_UNITY_HZ:
            missed.append(f"unity-gain frequency {unity / 1e6:.0f} MHz at VDD - VCTRL {vsg} V")
        if margin < MIN_PHASE_MARGIN_DEG:
            missed.append(f"phase margin {margin:.1f} degrees at VDD - VCTRL {vsg} V")
    for name, vds, vdssat in probes:
        drain_source = printed(log, vds)
        saturation = printed(log, vdssat)
        for index, vsg in enumerate(ENDS):
            tag = f"{round(vsg * 100):d}"
            headroom = abs(drain_source[index]) - abs(saturation[index])
            figures[f"headroom_mv_{name}_{tag}"] = 1e3 * headroom
            if name in JUDGED and headroom < 0:
                missed.append(f"{name} out of saturation by {-1e3 * headroom:.1f} mV at VDD - VCTRL {vsg} V")
    for name in RING_REPORTED:
        for index, value in enumerate(printed(log, f"@n.xring.{name}[vdssat]")):
            figures[f"ring_vdssat_mv_{name.replace('.', '_')}_{round(ENDS[index] * 100):d}"] = 1e3 * abs(value)
    tails = printed(log, "v(xring.xstage1.tail)")
    for index, value in enumerate(tails):
        figures[f"ring_tail_vds_mv_{round(ENDS[index] * 100):d}"] = 1e3 * value
    if startup:
        found = vco.startup(corner or "tt", temp, folder / "startup")
        settled = found["ring_settled_after_enable_s"]
        figures["startup_ring_settled_ns"] = 1e9 * settled
        figures["startup_ring_ghz"] = 1e-9 * found["frequency_hz"]
        figures["startup_vbn_90pct_ns"] = 1e9 * found["vbn_90pct_after_enable_s"]
        figures["startup_vbp_error_max_mv"] = 1e3 * found["vbp_error_max_v"]
        figures["disabled_bias_ua"] = 1e6 * found["disabled_bias_a"]
        if found["unsettled"]:
            missed.append(f"ring not settled in the {1e9 * vco.STARTUP_ENABLED_S:.0f} ns after EN: {found['unsettled']}")
        elif settled > MAX_STARTUP_S:
            missed.append(f"ring settled within {vco.STARTUP_BOUND:.1%} {1e9 * settled:.2f} ns after EN")
        if found["vbp_error_max_v"] > MAX_VBP_ERROR_V:
            missed.append(f"VBP within {1e3 * found['vbp_error_max_v']:.2f} mV of VCTRL after start-up")
        if abs(found["disabled_bias_a"]) > MAX_DISABLED_A:
            missed.append(f"disabled bias current {1e6 * found['disabled_bias_a']:.3f} uA")
    return figures, missed


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="Bias bench: regulation, loop gain, headroom and start-up.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, nargs="+", default=[None],
                        help="one or more temperatures (C), run in turn; the corner's own by default")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder or ROOT / "build" / "bias" / args.corner)
    total, failed = 0, False
    for temp in args.temp:
        own = folder if len(args.temp) == 1 else folder / f"{temp:g}"
        if len(args.temp) > 1:
            print(f"temp = {temp:g}")
        start = time.time()
        try:
            figures, missed = run(args.corner, temp, own)
        except (spicerun.SimulationError, vco.MeasureError, BenchError) as error:
            print(f"bias bench failed: {error}", file=sys.stderr)
            failed = True
            continue
        for key, value in figures.items():
            print(f"{key} = {value:.4g}")
        print(f"seconds = {time.time() - start:.0f}")
        for line in missed:
            print(f"missed: {line}")
        total += len(missed)
    print(f"criteria_missed = {total}")
    return 1 if total or failed else 0


if __name__ == "__main__":
    sys.exit(main())
