import math
from typing import NamedTuple

import numpy as np


# rounding of VDD - VCTRL to the microvolt may put an operating point just past a band's end
VCTRL_SLACK_V = 1e-6


class OscillatorError(ValueError):
    pass


def _finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise OscillatorError(f"{name} is not finite: {value}")
    return value


# BAND PICK
class Band(NamedTuple):
    band: int
    low: float    # frequency at the high end of VCTRL
    high: float   # frequency at the low end of VCTRL

    @property
    def span(self):
        return self.high - self.low

    def margin(self, frequency):
        """Distance from the nearer edge as a share of the span; negative outside."""
        low = _finite(f"band {self.band} low edge", self.low)
        high = _finite(f"band {self.band} high edge", self.high)
        frequency = _finite("frequency", frequency)
        if not 0.0 < low < high:
            raise OscillatorError(f"band {self.band}: edges {low:.6g} and {high:.6g} Hz are not low then high")
        return min(frequency - low, high - frequency) / (high - low)


def best_band(bands, frequency):
    """The band holding frequency farthest from its edges, and that margin as a share of span."""
    bands = list(bands)
    if not bands:
        raise OscillatorError("no bands")
    margins = [band.margin(frequency) for band in bands]
    chosen = int(np.argmax(margins))
    return bands[chosen], margins[chosen]


def band_margin(bands, outputs):
    """Worst output's margin in its best band, and each output's (band, margin)."""
    bands, outputs = list(bands), list(outputs)
    if not outputs:
        raise OscillatorError("no outputs")
    each = {output: best_band(bands, output) for output in outputs}
    return min(margin for _, margin in each.values()), each


# BAND CURVE
def _curve(vctrl, frequency):
    """One band's points as arrays with VCTRL rising; frequency must fall as VCTRL rises."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape:
        raise OscillatorError(f"VCTRL and frequency must be equal 1-D arrays, got {vctrl.shape} and {frequency.shape}")
    if len(vctrl) < 2:
        raise OscillatorError(f"need two points of the band curve, got {len(vctrl)}")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise OscillatorError("non-finite point on the band curve")
    order = np.argsort(vctrl, kind="stable")
    vctrl, frequency = vctrl[order], frequency[order]
    if np.any(np.diff(vctrl) <= 0):
        raise OscillatorError("two points of the band curve share a VCTRL")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) >= 0):
        raise OscillatorError("frequency does not fall as VCTRL rises")
    return vctrl, frequency


def _fit(vctrl, frequency):
    # The secant for two points, else a quadratic: a band's curve bends too little for more.
    return np.polyfit(vctrl, frequency, min(2, len(vctrl) - 1))


def kvco(vctrl, frequency, at):
    """df/dVCTRL (Hz/V, negative) of one band at each VCTRL in `at`, inside the measured range."""
    vctrl, frequency = _curve(vctrl, frequency)
    at = np.asarray(at, dtype=float)
    if not np.all(np.isfinite(at)):
        raise OscillatorError("operating point is not finite")
    if np.any(at < vctrl[0] - VCTRL_SLACK_V) or np.any(at > vctrl[-1] + VCTRL_SLACK_V):
        raise OscillatorError(f"operating point outside the measured VCTRL {vctrl[0]:.4f} to {vctrl[-1]:.4f} V")
    slope = np.polyval(np.polyder(_fit(vctrl, frequency)), at)
    return float(slope) if slope.ndim == 0 else slope


def vctrl_at(vctrl, frequency, target):
    """VCTRL where one band runs at target, on the same fit as kvco."""
    vctrl, frequency = _curve(vctrl, frequency)
    target = _finite("target frequency", target)
    if not frequency[-1] <= target <= frequency[0]:
        raise OscillatorError(f"curve does not reach {target / 1e9:.3f} GHz")
    roots = [root.real for root in (np.poly1d(_fit(vctrl, frequency)) - target).roots
             if abs(root.imag) < 1e-12 and vctrl[0] - VCTRL_SLACK_V <= root.real <= vctrl[-1] + VCTRL_SLACK_V]
    if len(roots) != 1:
        raise OscillatorError(f"{len(roots)} VCTRL values give {target / 1e9:.3f} GHz")
    return float(roots[0])


# SETTLED RING
class Settled(NamedTuple):
    index: int        # first rising edge of the settled stretch
    time: float       # that edge's time, seconds
    frequency: float  # mean over every whole period from that edge to the run's last edge, Hz
    periods: int      # whole periods in the stretch


def settled(edges, bound, group, least):
    """The earliest stretch to the run's end over which the ring holds its final frequency.

    Every mean of `group` successive periods from the stretch's first edge on lies within
    `bound` (a share) of the mean of the run's last `group` periods, and the stretch holds at
    least `least` periods. A ring still drifting by more than `bound` over its last `least`
    periods has no such stretch, and raises OscillatorError with its largest departure there.
    """
    edges = np.asarray(edges, dtype=float)
    group, least = int(group), int(least)
    if not 0.0 < _finite("bound", bound) < 0.5:
        raise OscillatorError(f"bound {bound} is not a share between 0 and 0.5")
    if group < 1 or least < group:
        raise OscillatorError(f"group {group} and least {least} must satisfy 1 <= group <= least")
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise OscillatorError("edges must be a 1-D array of finite times")
    if len(edges) < least + 1:
        raise OscillatorError(f"{max(len(edges) - 1, 0)} periods in the run, need {least}")
    steps = np.diff(edges)
    if np.any(steps <= 0):
        raise OscillatorError("edges are not in rising time order")
    means = np.convolve(steps, np.ones(group) / group, mode="valid")
    final = means[-1]
    off = np.abs(means / final - 1.0)
    outside = np.flatnonzero(off > bound)
    first = 0 if len(outside) == 0 else int(outside[-1]) + 1
    count = len(steps) - first
    if count < least:
        tail = off[max(0, len(means) - (least - group + 1)):]
        raise OscillatorError(f"not settled: the last {least} periods' {group}-period means depart "
                              f"{np.max(tail):.3%} from the final one, bound {bound:.3%}")
    return Settled(first, float(edges[first]), float(count / (edges[-1] - edges[first])), count)


# SUPPLY
def supply_sensitivity(nominal, raised, lowered, delta):
    """Worse of the raised and lowered supply, as % change of frequency per % of supply."""
    nominal = _finite("nominal frequency", nominal)
    raised = _finite("raised-supply frequency", raised)
    lowered = _finite("lowered-supply frequency", lowered)
    delta = _finite("supply step", delta)
    if min(nominal, raised, lowered) <= 0:
        raise OscillatorError("frequencies must be positive")
    if not 0.0 < delta < 1.0:
        raise OscillatorError(f"supply step {delta} is not a share between 0 and 1")
    change = [abs(frequency / nominal - 1.0) / delta for frequency in (raised, lowered)]
    return max(change)
