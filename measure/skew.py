"""Skew between the reference path's rising- and falling-edge pulses, and its spread over seeds."""
import numpy as np

from measure import edges


class SkewError(ValueError):
    pass


def reference_crossings(time, clk, clkb):
    """Rising and falling zero crossings of the differential reference CLK - CLKB."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(clk, dtype=float) - np.asarray(clkb, dtype=float)
    return edges.rising(time, difference, 0.0), edges.falling(time, difference, 0.0)


def pulse_delays(crossings, pulses, within):
    """Delay from each crossing to the first pulse edge after it.

    Each crossing must find exactly one pulse edge no more than `within` after it, and before
    the next crossing of either direction, so a missing, late or doubled pulse raises.
    """
    crossings = np.sort(np.asarray(crossings, dtype=float))
    pulses = np.asarray(pulses, dtype=float)
    if within <= 0:
        raise SkewError("within must be positive")
    delays = []
    for index, start in enumerate(crossings):
        end = start + within
        if index + 1 < len(crossings):
            end = min(end, crossings[index + 1])
        found = pulses[(pulses > start) & (pulses <= end)]
        if len(found) != 1:
            raise SkewError(f"crossing at {start:.4g} s has {len(found)} pulse edges within {within:.3g} s")
        delays.append(found[0] - start)
    return np.array(delays)


def seed_skew(time, clk, clkb, refp, threshold, within, start=None):
    """Rising-edge delay minus falling-edge delay, from the reference's crossings to REFP's rise.

    Only samples from `start` on are read. There must be exactly one rising and one falling
    reference crossing, and no REFP rising edge that neither owns. Returns (skew, rising delay,
    falling delay) in the time unit given.
    """
    time = np.asarray(time, dtype=float)
    clk, clkb, refp = (np.asarray(values, dtype=float) for values in (clk, clkb, refp))
    if start is not None:
        if not len(time) or not time[0] <= start < time[-1]:
            raise SkewError(f"start {start:.4g} s lies outside the run")
        kept = time >= start
        time, clk, clkb, refp = time[kept], clk[kept], clkb[kept], refp[kept]
    rises, falls = reference_crossings(time, clk, clkb)
    if len(rises) != 1 or len(falls) != 1:
        raise SkewError(f"need one rising and one falling reference crossing, found {len(rises)} and {len(falls)}")
    swing = float(np.max(refp) - np.min(refp)) if len(time) else 0.0
    pulses = edges.rising(time, refp, threshold, hysteresis=0.2 * swing)
    owned = np.sort(np.concatenate([rises, falls]))
    if np.any(pulses <= owned[0]):
        raise SkewError(f"REFP rises at {pulses[pulses <= owned[0]][0]:.4g} s, before the first reference crossing")
    delays = pulse_delays(owned, pulses, within)
    if len(pulses) != len(owned):
        raise SkewError(f"{len(pulses)} REFP edges for {len(owned)} reference crossings")
    rise_delay = delays[0] if rises[0] < falls[0] else delays[1]
    fall_delay = delays[1] if rises[0] < falls[0] else delays[0]
    return float(rise_delay - fall_delay), float(rise_delay), float(fall_delay)


def spread(values):
    """|mean| + 3 sigma, sigma the sample standard deviation (n - 1)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise SkewError(f"need at least two values, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise SkewError("non-finite value")
    return float(abs(np.mean(values)) + 3 * np.std(values, ddof=1))


def worst(skews):
    """Index and value of the skew farthest from zero; the first such on a tie."""
    skews = np.asarray(skews, dtype=float)
    if skews.ndim != 1 or len(skews) == 0 or not np.all(np.isfinite(skews)):
        raise SkewError("need a non-empty list of finite skews")
    index = int(np.argmax(np.abs(skews)))
    return index, float(skews[index])
