"""Reference spurs from the control voltage's ripple, the settled divider phase, and mismatch statistics."""
import math
from typing import NamedTuple

import numpy as np

# samples of a window's resampled ripple, per reference period
SAMPLES_PER_PERIOD = 4000


class SpurError(ValueError):
    pass


class Spur(NamedTuple):
    dbc: float
    harmonic: int
    offset_hz: float


def _trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise SpurError("a trace needs equal-length time and value arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SpurError("a trace holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise SpurError("trace time must rise")
    return time, value


def ripple_amplitudes(time, value, period, start, periods=1, count=8):
    """Peak amplitude of the ripple's component at k / period, k = 1..count, over whole periods from start.

    The straight line between the window's ends is taken out first, so that a residual drift of
    the control voltage is not read as ripple.
    """
    time, value = _trace(time, value)
    if not (period > 0 and math.isfinite(period)) or int(periods) != periods or periods < 1:
        raise SpurError("the window must be a positive whole number of positive periods")
    if int(count) != count or count < 1:
        raise SpurError("count must be a positive whole number")
    stop = start + periods * period
    if start < time[0] or stop > time[-1]:
        raise SpurError(f"window {start:.4g} to {stop:.4g} s lies outside the trace ({time[0]:.4g} to {time[-1]:.4g} s)")
    samples = int(periods) * SAMPLES_PER_PERIOD
    grid = start + (stop - start) * np.arange(samples + 1) / samples
    wave = np.interp(grid, time, value)
    wave = wave - (wave[0] + (wave[-1] - wave[0]) * np.arange(samples + 1) / samples)
    wave = wave[:-1]
    spectrum = np.fft.rfft(wave) / samples
    harmonics = np.arange(1, int(count) + 1) * int(periods)
    if harmonics[-1] >= len(spectrum):
        raise SpurError("count reaches past the resampled window's band")
    return 2 * np.abs(spectrum[harmonics])


def sideband_dbc(kvco, amplitude, offset_hz):
    """Narrow-band FM sideband: 20 log10(Kvco * A / (2 f)), Kvco in Hz/V, A the ripple's peak volts."""
    for name, item in (("Kvco", kvco), ("amplitude", amplitude), ("offset", offset_hz)):
        if not math.isfinite(item):
            raise SpurError(f"{name} {item} is not finite")
    if offset_hz <= 0:
        raise SpurError(f"offset {offset_hz} Hz is not positive")
    deviation = abs(kvco) * abs(amplitude)
    if deviation == 0:
        return -math.inf
    return 20 * math.log10(deviation / (2 * offset_hz))


def largest_spur(kvco, amplitudes, reference_hz):
    """The largest sideband of the ripple components at k * reference_hz (k from 1, as amplitudes)."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.ndim != 1 or len(amplitudes) == 0:
        raise SpurError("no ripple components")
    if not reference_hz > 0:
        raise SpurError(f"reference {reference_hz} Hz is not positive")
    spurs = [Spur(sideband_dbc(kvco, amplitude, k * reference_hz), k, k * reference_hz)
             for k, amplitude in enumerate(amplitudes, start=1)]
    return max(spurs, key=lambda spur: spur.dbc)


def net_charge(c1, vi_start, vi_end, c2, vp_start, vp_end):
    """Charge that the pumps left on the filter's two capacitors over a window (C, positive into VI and VP)."""
    values = (c1, vi_start, vi_end, c2, vp_start, vp_end)
    if not all(math.isfinite(item) for item in values):
        raise SpurError("a capacitor or voltage is not finite")
    if c1 <= 0 or c2 <= 0:
        raise SpurError("capacitors must be positive")
    return c1 * (vi_end - vi_start) + c2 * (vp_end - vp_start)


def secant_phase(phases, charges):
    """Divider phase where the net charge crosses zero, on the secant through the last two runs."""
    if len(phases) != len(charges) or len(phases) < 2:
        raise SpurError("the secant needs two phases and their charges")
    (phase_a, phase_b), (charge_a, charge_b) = phases[-2:], charges[-2:]
    if not all(math.isfinite(item) for item in (phase_a, phase_b, charge_a, charge_b)):
        raise SpurError("a phase or charge is not finite")
    if charge_a == charge_b or phase_a == phase_b:
        raise SpurError("two runs with equal phase or equal charge give no secant")
    return phase_b - charge_b * (phase_b - phase_a) / (charge_b - charge_a)


def tightest_bracket(phases, charges):
    """Indices (i, j) of the closest two runs whose net charges have opposite signs, or None.

    The zero-charge phase lies between them wherever the charge is continuous in phase.
    """
    if len(phases) != len(charges):
        raise SpurError("each phase needs its charge")
    if not all(math.isfinite(item) for item in (*phases, *charges)):
        raise SpurError("a phase or charge is not finite")
    best = None
    for i, (phase_i, charge_i) in enumerate(zip(phases, charges)):
        for j in range(i + 1, len(phases)):
            if charge_i * charges[j] < 0:
                width = abs(phases[j] - phase_i)
                if best is None or width < best[0]:
                    best = (width, i, j)
    return None if best is None else best[1:]


def pump_currents(lead, zero, lag, step):
    """(DN, UP) current of one pump from the charge it takes out of its filter node in three comparisons.

    The divider pulse comes a step early (lead), on time (zero) and a step late (lag). A step
    early lengthens DN by the step and a step late lengthens UP, so each current is a charge
    difference over the step. A pump that works gives two positive currents.
    """
    if not all(math.isfinite(item) for item in (lead, zero, lag, step)) or step <= 0:
        raise SpurError("three finite charges and a positive step are needed")
    return (zero - lead) / step, (lag - zero) / step


def zero_charge_phase(lead, zero, lag, step):
    """Divider phase (positive late) at which the net charge taken out over a comparison is zero.

    The charge is piecewise linear in phase, with the DN current's slope on the early side and
    the UP current's on the late side; the side that the on-time charge points to is used, and
    past a step the line is carried on.
    """
    dn, up = pump_currents(lead, zero, lag, step)
    if zero == 0:
        return 0.0
    slope = dn if zero > 0 else up
    if slope <= 0:
        raise SpurError(f"the charge falls with phase on the {'early' if zero > 0 else 'late'} side")
    return -zero / slope


def dc_slope_phase(zero, up, down):
    """Divider phase (positive late) at which the net charge taken out over a comparison is zero,
    from the on-time comparison's charge and the DC currents.

    A step early lengthens DN, a step late UP, so the charge falls with phase at the DN current
    on the early side and at the UP current on the late side; the side that the on-time charge
    points to is used.
    """
    if not all(math.isfinite(item) for item in (zero, up, down)):
        raise SpurError("a finite charge and two finite currents are needed")
    if up <= 0 or down <= 0:
        raise SpurError(f"UP {up:.4g} A and DN {down:.4g} A: both currents must be positive")
    if zero == 0:
        return 0.0
    return -zero / (down if zero > 0 else up)


def window_charges(time, current, edges):
    """Charge that a current carries in each window between consecutive edges (C, trapezoid rule).

    The current through a source that holds a node alternates in sign from one trapezoidal step to
    the next, and over whole steps that ringing cancels. Each edge is therefore moved to the
    nearest time point, and no current is read between points.
    """
    time, current = _trace(time, current)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise SpurError("the windows need two or more rising, finite edges")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise SpurError(f"windows {edges[0]:.4g} to {edges[-1]:.4g} s lie outside the trace ({time[0]:.4g} to {time[-1]:.4g} s)")
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    points = np.array([int(np.argmin(np.abs(time - edge))) for edge in edges])
    if np.any(np.diff(points) <= 0):
        raise SpurError("two edges fall on one time point")
    return np.diff(cumulative[points])


def period_charge(window_charge, idle_current, window, period):
    """A comparison's charge over a whole reference period, from its window and the idle current.

    The window holds the comparison and its settling, and the rest of the period carries the
    pump's idle current alone.
    """
    values = (window_charge, idle_current, window, period)
    if not all(math.isfinite(item) for item in values):
        raise SpurError("a charge, current or time is not finite")
    if window <= 0 or period < window:
        raise SpurError(f"window {window} s must be positive and within the period {period} s")
    return window_charge + idle_current * (period - window)


def held_currents(up_state, down_state, idle_state):
    """(UP, DN) current of one pump from the current it takes out of its held node in three DC states.

    UP held sinks the UP current and DN held sources the DN current, each beside the idle
    state's leakage, which is taken out. A pump that works gives two positive currents.
    """
    values = (up_state, down_state, idle_state)
    if not all(math.isfinite(item) for item in values):
        raise SpurError("three finite currents are needed")
    up, down = up_state - idle_state, idle_state - down_state
    if up <= 0 or down <= 0:
        raise SpurError(f"UP {up:.4g} A and DN {down:.4g} A: a held state gives no current of its sign")
    return up, down


def seed_values(found, seeds):
    """One figure's values in the order of seeds, from {seed: value}; a seed missing or not finite fails."""
    seeds = list(seeds)
    missing = [seed for seed in seeds if seed not in found]
    if missing:
        raise SpurError(f"seeds {', '.join(map(str, missing))} have no result")
    bad = [seed for seed in seeds if not isinstance(found[seed], (int, float)) or not math.isfinite(found[seed])]
    if bad:
        raise SpurError(f"seeds {', '.join(map(str, bad))} have a result that is not a finite number")
    return np.array([float(found[seed]) for seed in seeds])


def three_sigma(values):
    """|mean| + 3 sigma (sample standard deviation) of one figure over seeds."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise SpurError("statistics need two values or more")
    if not np.all(np.isfinite(values)):
        raise SpurError("a seed's value is not finite")
    return float(abs(np.mean(values)) + 3 * np.std(values, ddof=1))


def relative_error_pct(values, nominal):
    """Each value's error against the nominal value, in percent."""
    values = np.asarray(values, dtype=float)
    if not math.isfinite(nominal) or nominal == 0:
        raise SpurError(f"nominal {nominal} is zero or not finite")
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise SpurError("values must be one finite row")
    return 100 * (values - nominal) / nominal


def worst(figures):
    """(name, value) of the largest figure in a {name: value} mapping."""
    if not figures:
        raise SpurError("no figures")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SpurError(f"figure {name} is not finite")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]
