"""Divider and mode codes for the five output frequencies: the one table that benches and logic share."""

REFERENCE_HZ = 250e6

# N = 2M + S: M is counted by the swallow counter, S cycles of it divide by 3.
# DIVM holds M - 2, so DIVM = 3 (M = 5) is never set and the logic refuses it.
RATIOS = {
    4: {"divm": 0, "divs": 0},
    5: {"divm": 0, "divs": 1},
    6: {"divm": 1, "divs": 0},
    7: {"divm": 1, "divs": 1},
    8: {"divm": 2, "divs": 0},
}


def ratio(output_hz, double_edge=True):
    """Divider ratio N before the toggle stage for an output frequency."""
    compare_hz = 2 * REFERENCE_HZ if double_edge else REFERENCE_HZ
    total = round(output_hz / compare_hz)
    if abs(total * compare_hz - output_hz) > 1.0:
        raise ValueError(f"{output_hz} Hz is not a multiple of {compare_hz} Hz")
    n = total if double_edge else total // 2
    if n not in RATIOS or (not double_edge and total % 2):
        raise ValueError(f"{output_hz} Hz needs a ratio outside 4..8")
    return n


def codes(output_hz, double_edge=True):
    """DIVM, DIVS and MODE_DE for an output frequency; the toggle stage adds /2 in fallback."""
    n = ratio(output_hz, double_edge)
    entry = dict(RATIOS[n])
    entry["n"] = n
    entry["mode_de"] = 1 if double_edge else 0
    return entry


def divm_bits(divm):
    return [(divm >> bit) & 1 for bit in range(2)]


# PRESET LEVELS
# VDD - VCTRL of each PSEL code, slowest first. The ring's usable range is 0.37 to 0.50 V; the
# outer levels lie beyond its ends so that a band's two outer counts bracket every output in it.
PRESET_VSG = (0.345, 0.374, 0.402, 0.431, 0.459, 0.488, 0.516, 0.545)
PSEL_SLOWEST = 0
PSEL_FASTEST = len(PRESET_VSG) - 1

# PUMP CURRENTS
# One code step of each pump at the nominal filter (R 4.77 kOhm). Both are V/R currents made on a
# resistor of the filter's type, so Ip * R holds over corners. In fallback the integral LSB is a
# quarter, so both modes' codes sit near 16 at 4 GHz.
FILTER_R_NOMINAL = 4.77e3
PUMP_LSB = {
    "double_edge": {"prop": 0.40e-6, "int": 0.40e-6},
    "fallback": {"prop": 0.40e-6, "int": 0.10e-6},
}
PUMP_FLOOR_MAX = 0.08e-6  # under 10% of the smallest integral current the codes give
