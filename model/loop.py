import copy
import math

import numba
import numpy as np

from gusedge import codes

REFERENCE_PERIOD = 1 / codes.REFERENCE_HZ
INF = math.inf

# The detector's PHOK window at tt. The model's own rows never read PHOK; the logic's lock
# detector does, so PHOK follows the detector's pair rule with this window.
PHOK_WINDOW_S = 37e-12

# Ring frequency never falls below this, so a VCTRL far past the measured range still moves the phase.
RING_FLOOR_HZ = 1e8

# Longest stretch of the ring phase integral taken in one Gauss-Legendre rule.
PHASE_STRIDE_S = 250e-12

# STATE SLOTS
# VB is VCTRL as the ring follows it, through the bias's lag (VBP in the transistors).
T, VI, VP, REMAINING, UP_AT, UP_REFP, DN_AT, DN_DIVP, RESET_AT, UP_EDGE, DN_EDGE, VB = range(12)
FLOATS = 12
UP, DN, UP_PENDING_KIND, UP_KIND, TOGGLE, REF_INDEX = range(6)
INTEGERS = 6

# CONTROL SLOTS
(C_EN, C_PRESET, C_MODE_DE, C_N, C_R, C_C1, C_C2, C_PRESET_LEVEL, C_PRESET_TAU,
 C_REF_RISE, C_REF_FALL, C_DIV, C_REF_TO_UP, C_DIV_TO_DN, C_RESET) = range(15)
CONTROLS = 15

GAUSS_X = np.array([-0.8611363115940526, -0.3399810435848563, 0.3399810435848563, 0.8611363115940526])
GAUSS_W = np.array([0.3478548451374538, 0.6521451548625461, 0.6521451548625461, 0.3478548451374538])


# RING
@numba.njit
def ring_hz(vctrl, curve):
    """Band frequency at VCTRL: the fitted quadratic inside the measured span, its end tangents outside.

    curve = (a, b, c, v_low, v_high): f = a v^2 + b v + c.
    """
    a, b, c, low, high = curve[0], curve[1], curve[2], curve[3], curve[4]
    v = min(max(vctrl, low), high)
    hz = a * v * v + b * v + c + (2 * a * v + b) * (vctrl - v)
    return max(hz, RING_FLOOR_HZ)


@numba.njit
def vctrl_at(s, path):
    """A voltage along a segment: a0 + a1 s + a2 exp(-s / tau) + a3 exp(-s / tau_lag).

    path = (a0, a1, a2, tau, a3, tau_lag); VP's own path has a3 = 0.
    """
    value = path[0] + path[1] * s + path[2] * math.exp(-s / path[3])
    if path[4] != 0.0:
        value += path[4] * math.exp(-s / path[5])
    return value


# BIAS LAG
@numba.njit
def lag_tau(vctrl, lag_vctrl, lag_taus):
    """The bias's time constant at VCTRL, between the measured levels (the end values outside them)."""
    return np.interp(vctrl, lag_vctrl, lag_taus)


@numba.njit
def lagged_path(vp_path, vb, tau_lag):
    """VB along a segment, where tau_lag dVB/ds = VP - VB and VP follows vp_path.

    With VP = a0 + a1 s + a2 exp(-s/tau), VB = a0 + a1 (s - tau_lag) + a2 tau / (tau - tau_lag) exp(-s/tau)
    + a3 exp(-s/tau_lag), a3 set by VB at the segment's start.
    """
    path = np.zeros(6)
    path[3] = vp_path[3]
    path[5] = 1.0
    if tau_lag <= 0.0:
        path[:4] = vp_path[:4]
        return path
    tau = vp_path[3]
    # Equal time constants make the closed form 0/0, so the lag is moved by a part in 10^4.
    if abs(tau - tau_lag) < 1e-4 * tau:
        tau_lag = tau * (1 + 1e-4)
    path[0] = vp_path[0] - vp_path[1] * tau_lag
    path[1] = vp_path[1]
    path[2] = vp_path[2] * tau / (tau - tau_lag)
    path[4] = vb - path[0] - path[2]
    path[5] = tau_lag
    return path


@numba.njit
def cycles_between(s0, s1, path, curve):
    half = 0.5 * (s1 - s0)
    middle = 0.5 * (s1 + s0)
    total = 0.0
    for k in range(4):
        total += GAUSS_W[k] * ring_hz(vctrl_at(middle + half * GAUSS_X[k], path), curve)
    return total * half


@numba.njit
def ring_advance(span, remaining, path, curve):
    """Ring cycles over a segment of length span, or the time within it when `remaining` cycles are done.

    Returns (hit, time of the hit or span, cycles done).
    """
    done = 0.0
    s = 0.0
    while s < span:
        s1 = min(s + PHASE_STRIDE_S, span)
        step = cycles_between(s, s1, path, curve)
        if done + step >= remaining:
            # Newton on the phase, bracketed by [s, s1]
            low, high = s, s1
            guess = s + (remaining - done) / max(step, 1e-30) * (s1 - s)
            for _ in range(30):
                value = done + cycles_between(s, guess, path, curve) - remaining
                if value > 0:
                    high = guess
                else:
                    low = guess
                slope = ring_hz(vctrl_at(guess, path), curve)
                trial = guess - value / slope
                if not (low < trial < high):
                    trial = 0.5 * (low + high)
                if abs(trial - guess) < 1e-16:
                    guess = trial
                    break
                guess = trial
            return True, guess, remaining
        done += step
        s = s1
    return False, span, done


# FILTER
@numba.njit
def filter_path(vi, vp, into_vi, into_vp, r, c1, c2):
    """VP(s) = a0 + a1 s + a2 exp(-s/tau) for constant pump currents into VI and VP.

    Charge Q = C1 VI + C2 VP rises at the total current; the difference d = VP - VI relaxes
    to tau (Ip/C2 - Ii/C1) with tau = R C1 C2 / (C1 + C2).
    """
    total = c1 + c2
    tau = r * c1 * c2 / total
    charge = c1 * vi + c2 * vp
    d0 = vp - vi
    d_end = tau * (into_vp / c2 - into_vi / c1)
    path = np.zeros(6)
    path[0] = (charge + c1 * d_end) / total
    path[1] = (into_vi + into_vp) / total
    path[2] = c1 * (d0 - d_end) / total
    path[3] = tau
    path[5] = 1.0
    return path


@numba.njit
def filter_state(vi, vp, into_vi, into_vp, r, c1, c2, s):
    """Exact VI and VP after s seconds of constant pump currents."""
    total = c1 + c2
    tau = r * c1 * c2 / total
    charge = c1 * vi + c2 * vp + (into_vi + into_vp) * s
    d_end = tau * (into_vp / c2 - into_vi / c1)
    d = d_end + (vp - vi - d_end) * math.exp(-s / tau)
    return (charge - c2 * d) / total, (charge + c1 * d) / total


# PUMPS
@numba.njit
def pump_into(vi, vp, up, dn, grid, currents):
    """Currents into VI and VP: DN sources, UP sinks, each read at its own node's voltage.

    currents rows: integral UP, integral DN, proportional UP, proportional DN (amps on grid).
    """
    into_vi = 0.0
    into_vp = 0.0
    if dn:
        into_vi += np.interp(vi, grid, currents[1])
        into_vp += np.interp(vp, grid, currents[3])
    if up:
        into_vi -= np.interp(vi, grid, currents[0])
        into_vp -= np.interp(vp, grid, currents[2])
    return into_vi, into_vp


# EDGE BY EDGE
@numba.njit
def run_kernel(state, flags, control, curve, grid, currents, lag_vctrl, lag_taus, ref_times, ref_kinds, t_end,
               divpre_out, compare_out):
    """Advance the loop from state to t_end, edge by edge.

    Writes DIVPRE rising edges to divpre_out and each finished comparison (reset time, REFP time,
    DIVP time, kind of the reference edge) to compare_out; returns how many of each.
    """
    divpres = 0
    compares = 0
    r, c1, c2 = control[C_R], control[C_C1], control[C_C2]
    while True:
        t = state[T]
        index = flags[REF_INDEX]
        next_ref = ref_times[index] if index < len(ref_times) else INF
        target = max(t, min(next_ref, state[UP_AT], state[DN_AT], state[RESET_AT], t_end))
        span = target - t
        into_vi = 0.0
        into_vp = 0.0

        # ANALOG STATE OVER THE SEGMENT
        if control[C_PRESET] > 0.5:
            level = control[C_PRESET_LEVEL]
            tau = control[C_PRESET_TAU]
            path = np.array([level, 0.0, state[VP] - level, tau, 0.0, 1.0])
        else:
            into_vi, into_vp = pump_into(state[VI], state[VP], flags[UP], flags[DN], grid, currents)
            path = filter_path(state[VI], state[VP], into_vi, into_vp, r, c1, c2)
        ring_path = lagged_path(path, state[VB], lag_tau(state[VB], lag_vctrl, lag_taus))
        hit = False
        if control[C_EN] > 0.5 and span > 0:
            hit, span, cycles = ring_advance(span, state[REMAINING], ring_path, curve)
            state[REMAINING] -= cycles
        if span > 0:
            state[VB] = vctrl_at(span, ring_path)
            if control[C_PRESET] > 0.5:
                decay = math.exp(-span / control[C_PRESET_TAU])
                state[VI] = control[C_PRESET_LEVEL] + (state[VI] - control[C_PRESET_LEVEL]) * decay
                state[VP] = control[C_PRESET_LEVEL] + (state[VP] - control[C_PRESET_LEVEL]) * decay
            else:
                state[VI], state[VP] = filter_state(state[VI], state[VP], into_vi, into_vp, r, c1, c2, span)
        t = t + span
        state[T] = t

        # DIVIDER EDGE
        if hit:
            state[REMAINING] = control[C_N]
            if divpres < len(divpre_out):
                divpre_out[divpres] = t
            divpres += 1
            rising_div = True
            if control[C_MODE_DE] < 0.5:
                flags[TOGGLE] = 1 - flags[TOGGLE]
                rising_div = flags[TOGGLE] == 1
            if rising_div and state[DN_AT] == INF:
                state[DN_DIVP] = t + control[C_DIV]
                state[DN_AT] = state[DN_DIVP] + control[C_DIV_TO_DN]
            continue

        # REFERENCE EDGE
        if t >= next_ref:
            kind = ref_kinds[index]
            flags[REF_INDEX] = index + 1
            if (kind == 1 or control[C_MODE_DE] > 0.5) and state[UP_AT] == INF:
                delay = control[C_REF_RISE] if kind == 1 else control[C_REF_FALL]
                state[UP_REFP] = t + delay
                state[UP_AT] = state[UP_REFP] + control[C_REF_TO_UP]
                flags[UP_PENDING_KIND] = kind
            continue

        # DETECTOR
        if t >= state[UP_AT]:
            state[UP_AT] = INF
            if flags[UP] == 0:
                flags[UP] = 1
                state[UP_EDGE] = state[UP_REFP]
                flags[UP_KIND] = flags[UP_PENDING_KIND]
                if flags[DN] == 1 and state[RESET_AT] == INF:
                    state[RESET_AT] = t + control[C_RESET]
            continue
        if t >= state[DN_AT]:
            state[DN_AT] = INF
            if flags[DN] == 0:
                flags[DN] = 1
                state[DN_EDGE] = state[DN_DIVP]
                if flags[UP] == 1 and state[RESET_AT] == INF:
                    state[RESET_AT] = t + control[C_RESET]
            continue
        if t >= state[RESET_AT]:
            state[RESET_AT] = INF
            flags[UP] = 0
            flags[DN] = 0
            if compares < len(compare_out):
                compare_out[compares, 0] = t
                compare_out[compares, 1] = state[UP_EDGE]
                compare_out[compares, 2] = state[DN_EDGE]
                compare_out[compares, 3] = flags[UP_KIND]
            compares += 1
            continue
        if t >= t_end:
            break
    return divpres, compares


# PARAMETERS
def ring_curve(rows):
    """(a, b, c, v_low, v_high) of a band from its measured (VCTRL, Hz) points."""
    rows = sorted(rows)
    vctrl = np.array([row[0] for row in rows])
    hz = np.array([row[1] for row in rows])
    if len(rows) < 2 or np.any(np.diff(vctrl) <= 0):
        raise ValueError("a band needs two or more distinct VCTRL points")
    if len(rows) == 2:
        fit = np.array([0.0, *np.polyfit(vctrl, hz, 1)])
    else:
        fit = np.polyfit(vctrl, hz, 2)
    return np.array([fit[0], fit[1], fit[2], vctrl[0], vctrl[-1]])


def ring_table(params, c_scale):
    """The ring's curves at the corner's capacitor scale times c_scale."""
    absolute = params["cscale"] * c_scale
    for key, bands in params["ring"].items():
        if abs(float(key) - absolute) < 1e-6:
            return {int(band): ring_curve(rows) for band, rows in bands.items()}
    raise ValueError(f"ring not measured at capacitor scale {absolute:g} (have {sorted(params['ring'])})")


def pump_table(params, mode_de, icpi, icpp, r_scale, pump_scale, mismatch):
    """Rows (integral UP, integral DN, proportional UP, proportional DN) on the VCTRL grid.

    Each current is interpolated between the measured codes. Both the LSB and the floor are V/R
    currents on resistors of the filter's type, so a resistor scale divides them all.
    """
    pump = params["pump"]
    mode = "double_edge" if mode_de else "fallback"
    measured = np.array(pump["codes"], dtype=float)
    rows = []
    for name, code, scale in (("int", icpi, pump_scale[0]), ("prop", icpp, pump_scale[1])):
        for side in ("up", "dn"):
            table = np.array([pump[mode][name][side][str(c)] for c in pump["codes"]])
            current = np.array([np.interp(code, measured, table[:, k]) for k in range(table.shape[1])])
            current = current * scale / r_scale
            if side == "dn":
                current = current * (1 + mismatch)
            rows.append(current)
    return np.array(pump["vctrl"], dtype=float), np.array(rows)


def lag_table(params):
    """(VCTRL, tau) of the bias's lag in rising VCTRL; a missing, short or garbled table raises."""
    table = params.get("lag")
    if not isinstance(table, dict) or "vctrl" not in table or "tau_s" not in table:
        raise ValueError("the parameters hold no bias lag table (vctrl, tau_s)")
    try:
        vctrl = np.array(table["vctrl"], dtype=float)
        taus = np.array(table["tau_s"], dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"bias lag table unreadable ({error})") from None
    if vctrl.ndim != 1 or vctrl.shape != taus.shape or len(vctrl) < 2:
        raise ValueError(f"bias lag table of {vctrl.shape} levels and {taus.shape} time constants")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(taus))) or np.any(np.diff(vctrl) <= 0):
        raise ValueError("bias lag table: VCTRL must rise and every value be finite")
    if np.any(taus < 0) or np.any(taus > 1e-6):
        raise ValueError(f"bias lag table: time constants {taus} outside 0 to 1 us")
    return vctrl, taus


def lock_vctrl(curve, hz):
    """VCTRL where a band's curve gives hz, by bisection over a wide span (the curve falls with VCTRL)."""
    low, high = curve[3] - 0.2, curve[4] + 0.2
    if not ring_hz(high, curve) <= hz <= ring_hz(low, curve):
        raise ValueError(f"band does not reach {hz / 1e9:.3f} GHz")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if ring_hz(middle, curve) > hz:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# LOOP
class Loop:
    """Gusedge's loop, edge by edge, from one corner's measured parameters.

    r_scale and c_scale multiply the corner's own filter (and the ring's band capacitors);
    pump_scale is (integral, proportional); mismatch is DN's share over UP beyond the measured one.
    The ring follows VCTRL through the bias's measured lag; bias_lag=False drops it.
    """

    def __init__(self, params, mode_de=True, duty=0.5, r_scale=1.0, c_scale=1.0, pump_scale=(1.0, 1.0), seed=1,
                 jitter=0.0, mismatch=0.0, phok_window=PHOK_WINDOW_S, bias_lag=True):
        self.params = params
        self.duty = duty
        self.r_scale, self.c_scale = r_scale, c_scale
        self.pump_scale = tuple(pump_scale)
        self.mismatch = mismatch
        self.jitter = jitter
        self.phok_window = phok_window
        self.random = np.random.default_rng(seed)
        self.offsets = np.zeros(0)
        self.shifts = []
        self.curves = ring_table(params, c_scale)
        self.lag_vctrl, self.lag_taus = lag_table(params)
        if not bias_lag:
            self.lag_taus = np.zeros_like(self.lag_taus)
        self.state = np.full(FLOATS, INF)
        self.flags = np.zeros(INTEGERS, dtype=np.int64)
        self.state[T] = 0.0
        self.control = np.zeros(CONTROLS)
        self.filter = params["filter"]
        path = params["path"]
        self.control[C_R] = self.filter["r"] * r_scale
        self.control[C_C1] = self.filter["c1"] * c_scale
        self.control[C_C2] = self.filter["c2"] * c_scale
        self.control[C_PRESET_TAU] = params["preset"]["tau_s"]
        self.control[C_REF_RISE] = path["ref_rise_s"]
        self.control[C_REF_FALL] = path["ref_fall_s"]
        self.control[C_DIV] = path["div_s"]
        self.control[C_REF_TO_UP] = path["ref_to_up_s"]
        self.control[C_DIV_TO_DN] = path["div_to_dn_s"]
        self.control[C_RESET] = path["reset_s"]
        self.en, self.band, self.psel, self.preset = 1, 7, 0, 0
        self.icpi, self.icpp, self.n, self.mode_de, self.cken = 16, 16, 8, bool(mode_de), 0
        self.state[VI] = self.state[VP] = self.state[VB] = params["preset"]["levels_v"][0]
        self.state[REMAINING] = self.n
        self.ref_index = 0
        self.events = []
        self.pair_errors = []
        self.comparisons = []
        self._pending_rise = None
        self._previous = None
        self._apply()

    # CONTROLS
    def set_controls(self, en=None, band=None, psel=None, preset=None, icpi=None, icpp=None, n=None,
                     mode_de=None, cken=None):
        for name, value in (("en", en), ("band", band), ("psel", psel), ("preset", preset), ("icpi", icpi),
                            ("icpp", icpp), ("n", n), ("cken", cken)):
            if value is not None:
                setattr(self, name, int(value))
        if mode_de is not None:
            self.mode_de = bool(mode_de)
        self._apply()

    def _apply(self):
        if self.band not in self.curves:
            raise ValueError(f"band {self.band} not measured")
        if self.n not in codes.RATIOS:
            raise ValueError(f"ratio {self.n} is not one of {sorted(codes.RATIOS)}")
        self.curve = self.curves[self.band]
        self.grid, self.currents = pump_table(self.params, self.mode_de, self.icpi, self.icpp, self.r_scale,
                                              self.pump_scale, self.mismatch)
        self.control[C_EN] = float(self.en)
        self.control[C_PRESET] = float(self.preset)
        self.control[C_MODE_DE] = float(self.mode_de)
        self.control[C_N] = float(self.n)
        self.control[C_PRESET_LEVEL] = self.params["preset"]["levels_v"][self.psel]

    def set_state(self, vi=None, vp=None, divider_in=None):
        """Filter voltages, and the time until the next DIVPRE edge at the present ring frequency.

        A new VP leaves the bias settled on it.
        """
        if vi is not None:
            self.state[VI] = vi
        if vp is not None:
            self.state[VP] = self.state[VB] = vp
        if divider_in is not None:
            self.state[REMAINING] = divider_in * ring_hz(self.state[VB], self.curve)

    def shift_reference(self, time, amount):
        """Every reference edge from time on comes amount seconds earlier."""
        self.shifts.append((time, amount))

    def fork(self):
        """An independent copy that shares the parameters; its event list starts empty."""
        twin = copy.copy(self)
        twin.state, twin.flags, twin.control = self.state.copy(), self.flags.copy(), self.control.copy()
        twin.random = copy.deepcopy(self.random)
        twin.shifts = list(self.shifts)
        twin.events, twin.pair_errors, twin.comparisons = [], list(self.pair_errors), list(self.comparisons)
        return twin

    # REFERENCE
    def _reference(self, t_end):
        """CLK edges (times, 1 rising / 0 falling) from the next unused one up to t_end."""
        count = 2 * (int(math.ceil(t_end / REFERENCE_PERIOD)) + 2)
        if len(self.offsets) < count:
            extra = self.random.standard_normal(count - len(self.offsets)) * self.jitter
            self.offsets = np.concatenate([self.offsets, extra])
        index = np.arange(self.ref_index, count)
        nominal = (index // 2) * REFERENCE_PERIOD + (index % 2) * self.duty * REFERENCE_PERIOD
        times = nominal + self.offsets[self.ref_index:count]
        for when, amount in self.shifts:
            times = times - amount * (nominal >= when)
        kinds = (1 - index % 2).astype(np.int64)
        keep = times <= t_end
        return times[keep], kinds[keep]

    # RUN
    def run_until(self, t_end):
        """Advance to t_end; returns the new events (time, name, value)."""
        if t_end < self.state[T]:
            raise ValueError(f"time {t_end} is before the loop's time {self.state[T]}")
        times, kinds = self._reference(t_end)
        self.flags[REF_INDEX] = 0
        span = t_end - self.state[T]
        capacity = int(span / 1e-10) + 16
        divpre = np.zeros(capacity)
        compare = np.zeros((capacity, 4))
        divpres, compares = run_kernel(self.state, self.flags, self.control, self.curve, self.grid, self.currents,
                                       self.lag_vctrl, self.lag_taus, times, kinds, t_end, divpre, compare)
        if divpres > capacity or compares > capacity:
            raise RuntimeError("event buffers overflowed")
        used = int(self.flags[REF_INDEX])
        self.ref_index += used
        when, refp, divp, kind = compare[:compares].T
        error = divp - refp
        when, error, kind = when.tolist(), error.tolist(), kind.astype(np.int64).tolist()
        self.comparisons += zip(when, error, kind)
        phok = self._phoks(error)
        self._pairs(when, error, kind)
        # every event in time order, those at one time in the order ref, divpre, phok
        order = np.argsort(np.concatenate([times[:used], divpre[:divpres], compare[:compares, 0]]),
                           kind="stable").tolist()
        listed = [*zip(times[:used].tolist(), ["ref"] * used, kinds[:used].tolist()),
                  *zip(divpre[:divpres].tolist(), ["divpre"] * divpres, [1] * divpres),
                  *zip(when, ["phok"] * compares, phok)]
        events = [listed[index] for index in order]
        self.events += events
        return events

    def _phoks(self, errors):
        """_phok of each comparison in turn."""
        return [self._phok(error) for error in errors]

    def _pairs(self, whens, errors, kinds):
        """_pair of each comparison in turn."""
        for when, error, kind in zip(whens, errors, kinds):
            self._pair(when, error, kind)

    def _phok(self, error):
        """Low when this and the previous comparison both exceed the window on the same side."""
        previous, self._previous = self._previous, error
        if previous is None:
            return 1
        same = (error > self.phok_window and previous > self.phok_window) or \
               (error < -self.phok_window and previous < -self.phok_window)
        return 0 if same else 1

    def _pair(self, when, error, kind):
        """Pair-mean error: a rising-edge comparison and the falling-edge one after it; fallback
        mode compares rising edges alone, so each comparison is its own error."""
        if not self.mode_de:
            self.pair_errors.append((when, error))
            return
        if kind == 1:
            self._pending_rise = error
        elif self._pending_rise is not None:
            self.pair_errors.append((when, 0.5 * (self._pending_rise + error)))
            self._pending_rise = None

    # READ-OUTS
    @property
    def time(self):
        return float(self.state[T])

    @property
    def vi(self):
        return float(self.state[VI])

    @property
    def vp(self):
        return float(self.state[VP])

    @property
    def vctrl(self):
        return float(self.state[VP])

    @property
    def vbias(self):
        """VCTRL as the ring follows it, after the bias's lag."""
        return float(self.state[VB])

    def ring_hz(self):
        return float(ring_hz(self.state[VB], self.curve)) if self.en else 0.0
