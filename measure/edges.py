"""Threshold crossings of a sampled waveform, and period and frequency from them."""
import numpy as np


class EdgeError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise EdgeError(f"time and value must be equal 1-D arrays, got {time.shape} and {value.shape}")
    if len(time) < 2:
        raise EdgeError("need at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise EdgeError("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise EdgeError("time does not rise strictly")
    return time, value


def crossings(time, value, threshold, direction, hysteresis=0.0, min_spacing=0.0):
    """Times where the waveform crosses threshold in one direction, by linear interpolation.

    direction is "rising" or "falling". With hysteresis h > 0 an edge counts only once the
    waveform has gone from beyond threshold - h to beyond threshold + h (mirrored for falling);
    its time is the last crossing of threshold itself before it reached the far band.
    min_spacing drops any edge closer than that to the edge kept before it.
    """
    time, value = _checked(time, value)
    if direction not in ("rising", "falling"):
        raise EdgeError(f"direction must be 'rising' or 'falling', not {direction!r}")
    if hysteresis < 0 or min_spacing < 0:
        raise EdgeError("hysteresis and min_spacing must not be negative")
    if direction == "falling":
        value, threshold = -value, -threshold
    # upward crossings of threshold: value[i] < threshold <= value[i + 1]
    below = value < threshold
    segments = np.flatnonzero(below[:-1] & ~below[1:])
    # band state: -1 below threshold - h, +1 at or above threshold + h, else the last state
    state = np.zeros(len(value), dtype=int)
    state[value < threshold - hysteresis] = -1
    state[value >= threshold + hysteresis] = 1
    marked = np.flatnonzero(state)
    if len(marked) == 0:
        return np.array([])
    filled = state[marked]
    arrivals = marked[1:][(filled[:-1] == -1) & (filled[1:] == 1)]
    # last threshold crossing before each arrival in the upper band
    chosen = segments[np.searchsorted(segments, arrivals, side="left") - 1]
    start, end = value[chosen], value[chosen + 1]
    edges = time[chosen] + (threshold - start) / (end - start) * (time[chosen + 1] - time[chosen])
    if min_spacing > 0 and len(edges):
        kept = [edges[0]]
        for edge in edges[1:]:
            if edge - kept[-1] >= min_spacing:
                kept.append(edge)
        edges = np.array(kept)
    return edges


def rising(time, value, threshold, hysteresis=0.0, min_spacing=0.0):
    return crossings(time, value, threshold, "rising", hysteresis, min_spacing)


def falling(time, value, threshold, hysteresis=0.0, min_spacing=0.0):
    return crossings(time, value, threshold, "falling", hysteresis, min_spacing)


def periods(edges):
    """Intervals between successive edges of one direction."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 2:
        raise EdgeError(f"need at least two edges for a period, got {edges.size}")
    steps = np.diff(edges)
    if np.any(steps <= 0):
        raise EdgeError("edges are not in rising time order")
    return steps


def period(edges):
    """Mean period over whole cycles: (last - first) / (count - 1)."""
    steps = periods(edges)
    return float(np.sum(steps) / len(steps))


def frequency(edges):
    return 1.0 / period(edges)
