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
