"""Closed-loop figures from transient traces: divider count, correction after a phase step, power."""
import math
from typing import NamedTuple

import numpy as np

from measure.phase import Errors


class LoopError(ValueError):
    pass


class Correction(NamedTuple):
    ok: bool
    first_ps: float       # extra error of the first pair after the step
    last_ps: float        # extra error of the last pair of the window
    moved_mv: float       # VI move of the stepped run against its twin
    predicted_mv: float   # VI move that the integral pump's charge predicts
    shrinks: bool
    follows: bool


def _times(name, values, minimum=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < minimum:
        raise LoopError(f"need at least {minimum} {name}, got {values.size}")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise LoopError(f"{name} must be finite and in rising time order")
    return values


def _trace(name, trace):
    time = _times(f"{name} times", trace.time, minimum=2)
    value = np.asarray(trace.value, dtype=float)
    if value.shape != time.shape or not np.all(np.isfinite(value)):
        raise LoopError(f"{name}: values must be finite and match the times")
    return time, value


# DIVIDER COUNT
def cycle_counts(ring_edges, divider_edges, start=-math.inf):
    """Ring edges in each divider cycle (previous divider edge, this one], for cycles that begin at or after start."""
    ring = _times("ring edges", ring_edges)
    divider = _times("divider edges", divider_edges, minimum=2)
    pairs = [(a, b) for a, b in zip(divider[:-1], divider[1:]) if a >= start]
    if not pairs:
        raise LoopError("no whole divider cycle after the start")
    if ring[0] > pairs[0][0] or ring[-1] < pairs[-1][1]:
        raise LoopError("ring edges do not cover the divider cycles")
    return [int(np.count_nonzero((ring > a) & (ring <= b))) for a, b in pairs]


def count_error(ring_edges, divider_edges, n, start=-math.inf):
    """Largest |ring cycles per divider cycle - N|, and the counts."""
    if n < 1 or int(n) != n:
        raise LoopError(f"N must be a positive integer, not {n}")
    counts = cycle_counts(ring_edges, divider_edges, start)
    return max(abs(count - n) for count in counts), counts


# PHASE STEP
def extra_error(stepped, twin, step_time, pairs):
    """Pair-mean error of the stepped run less its twin's, for the first pairs after step_time.

    Pairs are matched in order; each pair of the stepped run must lie within a quarter of a
    reference period (1 ns) of its twin's, or the runs are not alike.
    """
    if pairs < 2:
        raise LoopError("need at least two pairs after the step")
    found = []
    for name, errors in (("stepped", stepped), ("twin", twin)):
        time = _times(f"{name} pair times", errors.time)
        error = np.asarray(errors.error, dtype=float)
        if error.shape != time.shape or not np.all(np.isfinite(error)):
            raise LoopError(f"{name}: pair errors must be finite and match their times")
        after = time > step_time
        if np.count_nonzero(after) < pairs:
            raise LoopError(f"{name}: {np.count_nonzero(after)} pairs after the step, {pairs} needed")
        found.append((time[after][:pairs], error[after][:pairs]))
    (time, error), (twin_time, twin_error) = found
    if np.any(np.abs(time - twin_time) > 1e-9):
        raise LoopError("the stepped run's pairs do not line up with its twin's")
    return Errors(time, error - twin_error)


def trace_move(trace, start, stop):
    """Change of a trace from start to stop, by linear interpolation."""
    time, value = _trace("trace", trace)
    if not time[0] <= start < stop <= time[-1]:
        raise LoopError(f"window {start:g} to {stop:g} s is not inside the trace")
    return float(np.interp(stop, time, value) - np.interp(start, time, value))


def predicted_vi_move(extra, i_int, c1, comparisons_per_pair=2):
    """VI move of the integral pump's charge for the extra error, over C1.

    Each pair mean stands for comparisons_per_pair comparisons. A late divider (positive error)
    turns UP on, which sinks current from C1, so VI falls.
    """
    if not (i_int > 0 and c1 > 0 and math.isfinite(i_int) and math.isfinite(c1)):
        raise LoopError("the integral current and C1 must be positive")
    error = np.asarray(extra.error, dtype=float)
    if error.ndim != 1 or len(error) == 0 or not np.all(np.isfinite(error)):
        raise LoopError("no finite extra error")
    return -i_int * comparisons_per_pair * float(np.sum(error)) / c1


def correction(extra, moved, predicted):
    """The loop corrects a step when both hold:

    - the extra error starts positive (the reference was moved earlier, so DIVP is late) and its
      last value is at most half its first in size;
    - VI moves against the twin the way that speeds the ring (down, the sign of predicted) by at
      least half of predicted.
    """
    error = np.asarray(extra.error, dtype=float)
    if error.ndim != 1 or len(error) < 2 or not np.all(np.isfinite(error)):
        raise LoopError("need at least two finite extra errors")
    if not (math.isfinite(moved) and math.isfinite(predicted)) or predicted == 0:
        raise LoopError("VI moves must be finite and the predicted one non-zero")
    first, last = float(error[0]), float(error[-1])
    shrinks = first > 0 and abs(last) <= 0.5 * first
    follows = moved * predicted > 0 and abs(moved) >= 0.5 * abs(predicted)
    return Correction(shrinks and follows, first * 1e12, last * 1e12, moved * 1e3, predicted * 1e3, shrinks, follows)


def largest_error(errors, start, stop):
    """Largest |pair-mean error| between start and stop, and the number of pairs it saw."""
    time = _times("pair times", errors.time)
    error = np.asarray(errors.error, dtype=float)
    if error.shape != time.shape or not np.all(np.isfinite(error)):
        raise LoopError("pair errors must be finite and match their times")
    inside = (time > start) & (time <= stop)
    if not np.any(inside):
        raise LoopError(f"no pair between {start:g} and {stop:g} s")
    return float(np.max(np.abs(error[inside]))), int(np.count_nonzero(inside))


def largest_difference(first, second):
    """Largest |first - second| over two equal-length series."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or len(first) == 0:
        raise LoopError(f"series must be equal and non-empty, got {first.shape} and {second.shape}")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise LoopError("non-finite value in a series")
    return float(np.max(np.abs(first - second)))


# POWER
def power(trace, vdd, start, stop):
    """Mean power drawn from a supply source over start..stop, from its branch current.

    ngspice gives a source's current into its positive terminal, so a source that delivers power
    reads negative; a window where it takes power in raises.
    """
    time, current = _trace("supply current", trace)
    if not vdd > 0:
        raise LoopError("VDD must be positive")
    if not time[0] <= start < stop <= time[-1]:
        raise LoopError(f"window {start:g} to {stop:g} s is not inside the trace")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.interp(t, time, current)
    watts = -float(np.trapezoid(i, t)) / (stop - start) * vdd
    if watts <= 0:
        raise LoopError(f"the supply takes power in ({watts * 1e3:.4f} mW)")
    return watts
