import argparse
import math
import pathlib
import re
from fractions import Fraction

from gusedge import codes, loopfilter

ROOT = pathlib.Path(__file__).resolve().parents[1]

COLD_WINDOW = 48
CONFIRM_WINDOW = 16
LEVELS = len(codes.PRESET_VSG)
CODE_MAX = 31
CONFIRM_TOLERANCE = 1  # counts of the confirming window
CONFIRM_TRIES = 3

# Level the band choice aims for. Level 3 rather than the middle of the eight keeps lock below the
# high-current end of the range, where the bias's lag at ss_hot raises peaking past its limit.
PREFERRED_LEVEL = 3

# SEQUENCE TIMING, reference cycles
BIAS_CYCLES = 64
PRESET_CYCLES = 75  # C1 slews to a new level within 0.3 us
BAND_CYCLES = 8  # a band change moves no voltage
LOCK_COMPARISONS = 32
LOCK_TIMEOUT = 512
LOSS_CYCLES = 8  # PHOK low this long drops lock

# Closes in a row that may end without lock before the sequencer gives up. A stale table can cost
# one, since the confirm before the retry moves its entry, and we allow a second for a disturbance
# during the retry (a supply step that moves the ring). A third in a row is a fault that retrying
# does not mend, such as a static offset beyond PHOK's window, and the flag then comes about 7.4 us
# after the first step (three closes of LOCK_TIMEOUT, each after a step of about 100 cycles).
CLOSE_FAILURES = 3

MODES = {True: "double_edge", False: "fallback"}
LOOP_SHAPE = {"double_edge": (11.4e6, 9), "fallback": (6.0e6, 7.5)}  # crossover, zero ratio


# PRESET LEVELS
# Level positions in millivolts above the slowest level. A level p is chosen when the target lies
# past the midpoint between p - 1 and p, so the thresholds are the midpoints doubled.
LEVEL_MV = tuple(round(1000 * (vsg - codes.PRESET_VSG[0])) for vsg in codes.PRESET_VSG)
SPAN_MV = LEVEL_MV[-1]
LEVEL_GAP = max(LEVEL_MV[p + 1] - LEVEL_MV[p] for p in range(LEVELS - 1))
THRESHOLD = tuple(LEVEL_MV[p] + LEVEL_MV[p + 1] for p in range(LEVELS - 1))


def target_count(window):
    """DIVPRE edges in `window` reference cycles in lock: DIVPRE runs at 500 MHz in both modes."""
    if int(window) != window or window <= 0:
        raise ValueError(f"window {window} is not a positive whole number of cycles")
    return 2 * int(window)


def count(ring_hz, n, window, phase=0.0):
    """DIVPRE rising edges in `window` reference cycles, `phase` of a DIVPRE period gone at the start."""
    if not (math.isfinite(ring_hz) and ring_hz > 0):
        raise ValueError(f"ring frequency {ring_hz} is not a positive number")
    if n not in codes.RATIOS:
        raise ValueError(f"ratio {n} is not one of {sorted(codes.RATIOS)}")
    if not 0.0 <= phase < 1.0:
        raise ValueError(f"phase {phase} is outside [0, 1)")
    cycles = Fraction(target_count(window), 2) * Fraction(ring_hz) / n / Fraction(codes.REFERENCE_HZ)
    return math.floor(cycles + Fraction(phase))


# FILTER AND PUMP CONSTANTS
def nominal_filter(path=ROOT / "spice" / "lpf.sp"):
    """R1, C1 and C2 of the loop filter at nominal passives."""
    text = pathlib.Path(path).read_text()
    values = {}
    for name, key in (("R1", "r"), ("C1", "c1"), ("C2", "c2")):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)([kpfnu]?)\*", text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise ValueError(f"{path}: no line '{name} a b {{value*scale}}'")
        unit = {"": 1, "k": 1e3, "p": 1e-12, "f": 1e-15, "n": 1e-9, "u": 1e-6}[match.group(2).lower()]
        values[key] = float(match.group(1)) * unit
    return values


def pump_constants(filter_values=None):
    """K of each mode and pump, so that a code is K / (count_fast - count_slow) over COLD_WINDOW.

    Pump current for a crossover is inversely proportional to Kvco/N at the detector. The counts
    give Kvco/N = dcount * f_ref / COLD_WINDOW / (VSG_7 - VSG_0); in fallback the detector sees 2N,
    which doubles the current.
    """
    filter_values = filter_values or nominal_filter()
    span_v = codes.PRESET_VSG[-1] - codes.PRESET_VSG[0]
    gain = 2.5e9  # any Kvco/N: the product current * Kvco/N is what counts
    constants = {}
    for mode, (fc, zero) in LOOP_SHAPE.items():
        total = 1 if mode == "double_edge" else 2
        loop = loopfilter.with_currents(filter_values, gain * 8 * total, 8 * total, fc, zero)
        for pump, current in (("prop", loop["i_prop"]), ("int", loop["i_int"])):
            product = total * current * gain
            constants[(mode, pump)] = round(product * COLD_WINDOW * span_v / (codes.REFERENCE_HZ * codes.PUMP_LSB[mode][pump]))
    return constants


PUMP_K = pump_constants()


# RTL ARITHMETIC
# The logic keeps each band as its slow-level count in fine units (count * N * SPAN_MV) and its
# span in ring units ((fast - slow) * N), N being the ratio the table was counted at. Every
# choice below is exact integer arithmetic on those two numbers.
def entry(count_slow, count_fast, n_table):
    return SPAN_MV * count_slow * n_table, (count_fast - count_slow) * n_table


def fine_target(n_request):
    return SPAN_MV * target_count(COLD_WINDOW) * n_request


def position(slow_fine, span_ring, n_request):
    """Target above the slow count in fine units, or None when the band does not bracket it."""
    offset = fine_target(n_request) - slow_fine
    if span_ring <= 0 or not 0 <= offset <= SPAN_MV * span_ring:
        return None
    return offset


def level_of(offset, span_ring):
    return sum(2 * offset > threshold * span_ring for threshold in THRESHOLD)


def choose_fine(table, n_request):
    """(band, psel) with the level nearest PREFERRED_LEVEL, fastest band on a tie."""
    best = None
    for band in sorted(table):
        slow_fine, span_ring = table[band]
        offset = position(slow_fine, span_ring, n_request)
        if offset is None:
            continue
        psel = level_of(offset, span_ring)
        distance = abs(psel - PREFERRED_LEVEL)
        if best is None or distance < best[0]:
            best = (distance, band, psel)
    return None if best is None else best[1:]


def codes_fine(span_ring, n_request, mode_de):
    """(icpi, icpp): round(K * N / span), clamped to 1..31."""
    if span_ring <= 0:
        raise ValueError(f"band span {span_ring} is not positive")
    mode = MODES[bool(mode_de)]
    result = []
    for pump in ("int", "prop"):
        code = (2 * PUMP_K[(mode, pump)] * n_request + span_ring) // (2 * span_ring)
        result.append(min(CODE_MAX, max(1, code)))
    return tuple(result)


def confirm_fine(slow_fine, span_ring, psel, confirm_count, n_request):
    """After a confirming count at level psel: (passed, new slow_fine, new psel or None).

    A count within half a level gap and the tolerance of the target passes, so that a target
    between two levels cannot send the preset back and forth. Otherwise the entry is moved so
    that the band passes through the measured count at psel, keeping its span, and the level is
    chosen again; None means the moved entry no longer brackets the target.
    """
    ratio = COLD_WINDOW // CONFIRM_WINDOW
    excess = max(0, abs(confirm_count - target_count(CONFIRM_WINDOW)) - CONFIRM_TOLERANCE)
    if 2 * SPAN_MV * ratio * n_request * excess <= span_ring * LEVEL_GAP:
        return True, slow_fine, psel
    measured = SPAN_MV * ratio * confirm_count * n_request
    moved = measured - span_ring * LEVEL_MV[psel]
    offset = position(moved, span_ring, n_request)
    if offset is None:
        return False, moved, None
    new_psel = level_of(offset, span_ring)
    return new_psel == psel, moved, new_psel


# COUNTS AT THE REQUEST'S RATIO
def _exact(value):
    return Fraction(value) if isinstance(value, (int, Fraction)) else Fraction(str(value))


def _check_counts(count_slow, count_fast):
    for value in (count_slow, count_fast):
        if isinstance(value, bool) or not isinstance(value, (int, float, Fraction)) or not math.isfinite(value):
            raise ValueError(f"count {value!r} is not a number")


def pump_codes(count_slow, count_fast, mode_de):
    """(icpi, icpp) from the outer-level counts of a band over COLD_WINDOW cycles."""
    _check_counts(count_slow, count_fast)
    span = _exact(count_fast) - _exact(count_slow)
    if span <= 0:
        raise ValueError(f"fast count {count_fast} is not above slow count {count_slow}")
    mode = MODES[bool(mode_de)]
    result = []
    for pump in ("int", "prop"):
        code = math.floor(PUMP_K[(mode, pump)] / span + Fraction(1, 2))
        result.append(min(CODE_MAX, max(1, code)))
    return tuple(result)


def preset_level(count_slow, count_fast, target):
    """psel whose level is nearest the VCTRL interpolated between the outer counts."""
    _check_counts(count_slow, count_fast)
    span = _exact(count_fast) - _exact(count_slow)
    if span <= 0:
        raise ValueError(f"fast count {count_fast} is not above slow count {count_slow}")
    offset = _exact(target) - _exact(count_slow)
    return sum(2 * SPAN_MV * offset > threshold * span for threshold in THRESHOLD)


def choose(table, target):
    """(band, psel) for a target count, or None when no band brackets it; table {band: (slow, fast)}.

    The band whose level lies nearest PREFERRED_LEVEL wins, the fastest (lowest-numbered) on a tie.
    """
    target = _exact(target)
    best = None
    for band in sorted(table):
        count_slow, count_fast = table[band]
        _check_counts(count_slow, count_fast)
        if not _exact(count_slow) <= target <= _exact(count_fast) or count_fast <= count_slow:
            continue
        psel = preset_level(count_slow, count_fast, target)
        distance = abs(psel - PREFERRED_LEVEL)
        if best is None or distance < best[0]:
            best = (distance, band, psel)
    return None if best is None else best[1:]


# CONSTANTS FOR THE RTL
def package():
    """The SystemVerilog package of these constants, as committed in rtl/constants.sv."""
    lines = ["// Calibration constants, written by gusedge/cal.py from the shared code table and the loop filter.",
             "package gusedge_constants;", ""]
    lines.append(f"  localparam int COLD_WINDOW = {COLD_WINDOW};")
    lines.append(f"  localparam int CONFIRM_WINDOW = {CONFIRM_WINDOW};")
    lines.append(f"  localparam int CONFIRM_TOLERANCE = {CONFIRM_TOLERANCE};")
    lines.append(f"  localparam int CONFIRM_TRIES = {CONFIRM_TRIES};")
    lines.append(f"  localparam int PREFERRED_LEVEL = {PREFERRED_LEVEL};")
    for name in ("BIAS_CYCLES", "PRESET_CYCLES", "BAND_CYCLES", "LOCK_COMPARISONS", "LOCK_TIMEOUT", "LOSS_CYCLES",
                 "CLOSE_FAILURES"):
        lines.append(f"  localparam int {name} = {globals()[name]};")
    lines.append(f"  localparam int SPAN_MV = {SPAN_MV};")
    lines.append(f"  localparam int LEVEL_GAP = {LEVEL_GAP};")
    lines.append("")
    lines.append("  // level positions above the slowest level, millivolts")
    for p, mv in enumerate(LEVEL_MV):
        lines.append(f"  localparam int LEVEL_MV_{p} = {mv};")
    lines.append("")
    lines.append("  // midpoints between levels, doubled")
    for p, threshold in enumerate(THRESHOLD):
        lines.append(f"  localparam int THRESHOLD_{p} = {threshold};")
    lines.append("")
    lines.append("  // pump code numerators")
    for (mode, pump), value in sorted(PUMP_K.items()):
        name = f"K_{'DE' if mode == 'double_edge' else 'FB'}_{pump.upper()}"
        lines.append(f"  localparam int {name} = {value};")
    lines.append("")
    lines.append("endpackage")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the logic's calibration constants")
    parser.add_argument("--write", type=pathlib.Path, help="write the SystemVerilog package here")
    args = parser.parse_args()
    if args.write:
        args.write.write_text(package())
    else:
        print(package(), end="")


if __name__ == "__main__":
    main()
