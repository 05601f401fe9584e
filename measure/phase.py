"""Phase error between reference and divider pulse edges, lock error and settling time.

Sign: positive when the reference leads, i.e. the divider edge is late.
"""
from typing import NamedTuple

import numpy as np


class PhaseError(ValueError):
    pass


class Errors(NamedTuple):
    time: np.ndarray
    error: np.ndarray


def _edges(name, edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) == 0:
        raise PhaseError(f"no {name} edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise PhaseError(f"{name} edges must be finite and in rising time order")
    return edges


def comparisons(reference, divider):
    """Each reference edge paired with the nearest divider edge: (reference times, divider - reference).

    An equal distance either side takes the earlier divider edge.
    """
    reference = _edges("reference", reference)
    divider = _edges("divider", divider)
    after = np.clip(np.searchsorted(divider, reference, side="left"), 0, len(divider) - 1)
    before = np.clip(after - 1, 0, len(divider) - 1)
    late = divider[after] - reference
    early = divider[before] - reference
    error = np.where(np.abs(early) <= np.abs(late), early, late)
    return Errors(reference, error)


def double_edge(rise_pulses, fall_pulses, divider):
    """Loop error in double-edge mode: the mean of each rising/falling comparison pair.

    rise_pulses and fall_pulses are the rising edges of the pulses made on the reference's rising
    and falling edges; they must alternate. Each comparison is paired with the next one (a
    rising-edge comparison then the falling-edge one after it); a leading falling-edge comparison
    and a trailing rising-edge one are left out. Times are those of each pair's second comparison.
    """
    rise_pulses = _edges("rising-edge pulse", rise_pulses)
    fall_pulses = _edges("falling-edge pulse", fall_pulses)
    times = np.concatenate([rise_pulses, fall_pulses])
    kinds = np.concatenate([np.zeros(len(rise_pulses), int), np.ones(len(fall_pulses), int)])
    order = np.argsort(times, kind="stable")
    times, kinds = times[order], kinds[order]
    if np.any(np.diff(times) <= 0):
        raise PhaseError("rising- and falling-edge pulses coincide")
    if np.any(np.diff(kinds) == 0):
        raise PhaseError("rising- and falling-edge reference pulses do not alternate")
    single = comparisons(times, divider)
    first = 1 if kinds[0] == 1 else 0
    count = (len(times) - first) // 2
    if count == 0:
        raise PhaseError("no complete rising/falling comparison pair")
    error = single.error[first:first + 2 * count].reshape(count, 2).mean(axis=1)
    return Errors(times[first + 1:first + 2 * count:2], error)


def largest_recent(error, count):
    """Largest |error| over the last count values; fewer than count values raises."""
    error = np.asarray(error, dtype=float)
    if count < 1:
        raise PhaseError("count must be at least 1")
    if len(error) < count:
        raise PhaseError(f"only {len(error)} errors, {count} asked for")
    return float(np.max(np.abs(error[-count:])))


def lock_error(error, comparisons_count, double_edge_mode):
    """Largest |loop error| over the last comparisons_count comparisons.

    In double-edge mode error holds pair means, two comparisons each, so the window is the last
    comparisons_count / 2 pairs (an odd count raises); in fallback mode one error is one comparison.
    """
    if double_edge_mode:
        if comparisons_count % 2:
            raise PhaseError("double-edge mode needs an even number of comparisons")
        return largest_recent(error, comparisons_count // 2)
    return largest_recent(error, comparisons_count)


def settling_time(time, error, bound, start=0.0, hold=1):
    """Time from start to the first error after which |error| stays within bound.

    Errors before start are ignored. At least hold errors must lie in the final in-bound run;
    otherwise (never settled, or settled only at the very end) it raises.
    """
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    if time.shape != error.shape or time.ndim != 1:
        raise PhaseError("time and error must be equal 1-D arrays")
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(error)):
        raise PhaseError("times must rise strictly and errors be finite")
    if bound <= 0:
        raise PhaseError("bound must be positive")
    keep = time >= start
    time, error = time[keep], error[keep]
    if len(error) == 0:
        raise PhaseError("no errors after start")
    outside = np.flatnonzero(np.abs(error) > bound)
    first = 0 if len(outside) == 0 else outside[-1] + 1
    if len(error) - first < max(hold, 1):
        raise PhaseError(f"not settled within {bound:g}: last |error| {abs(error[-1]):g},"
                         f" {len(error) - first} in-bound values at the end, {hold} needed")
    return float(time[first] - start)


# SETTLED LOCK
class Settled(NamedTuple):
    index: int       # last error of the first settled window
    time: float
    drift: float     # change of the window's least-squares line, first to last error
    offset: float    # mean error over the window
    lock: float      # largest |error| over the window


def _series(time, error):
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    if time.ndim != 1 or time.shape != error.shape:
        raise PhaseError("time and error must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(error))):
        raise PhaseError("times and errors must be finite")
    if np.any(np.diff(time) <= 0):
        raise PhaseError("times must rise strictly")
    return time, error


def drift(time, error):
    """Change of the least-squares line through the errors, from the first time to the last."""
    time, error = _series(time, error)
    if len(error) < 2:
        raise PhaseError("drift needs at least two errors")
    centred = time - time.mean()
    slope = float(np.sum(centred * (error - error.mean())) / np.sum(centred ** 2))
    return slope * float(time[-1] - time[0])


def first_settled(time, error, count, bound, start=-np.inf):
    """The first window of count successive errors, all at or after start, whose drift is within bound.

    None while no window has settled, so a run can be checked as it goes.
    """
    time, error = _series(time, error)
    if count < 2:
        raise PhaseError("a window needs at least two errors")
    if not bound > 0:
        raise PhaseError("bound must be positive")
    first = int(np.searchsorted(time, start, side="left"))
    for last in range(first + count - 1, len(error)):
        window = slice(last - count + 1, last + 1)
        moved = drift(time[window], error[window])
        if abs(moved) <= bound:
            return Settled(last, float(time[last]), moved, float(np.mean(error[window])),
                           float(np.max(np.abs(error[window]))))
    return None


def settled_lock(time, error, count, bound, start=-np.inf):
    """As first_settled, but a trace that never settles raises."""
    found = first_settled(time, error, count, bound, start)
    if found is None:
        time, error = _series(time, error)
        seen = [abs(drift(time[index - count + 1:index + 1], error[index - count + 1:index + 1]))
                for index in range(max(int(np.searchsorted(time, start)) + count - 1, count - 1), len(error))]
        least = f"least drift {min(seen):g}" if seen else f"fewer than {count} errors after {start:g}"
        raise PhaseError(f"not settled: no {count} successive errors drift within {bound:g} ({least})")
    return found
