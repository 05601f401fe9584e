"""Continuous-time loop: dual-pump filter, open- and closed-loop response, and the filter design."""
import math

import numpy as np
from scipy.optimize import brentq


def filter_impedance(s, r, c1, c2, i_int, i_prop):
    """VCTRL per unit of detector output for the dual pump.

    The integral pump drives C1 at VI, the proportional pump drives C2 at VP, R joins them:
    VP = [Ip (1 + s R C1) + Ii] / [s (C1 + C2) (1 + s R Cs)], with Cs = C1 C2 / (C1 + C2).
    """
    cs = c1 * c2 / (c1 + c2)
    return (i_prop * (1 + s * r * c1) + i_int) / (s * (c1 + c2) * (1 + s * r * cs))


def open_loop(f, loop):
    """Open-loop gain at frequencies f (Hz). Kvco in Hz/V, N the total ratio at the detector."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z = filter_impedance(s, loop["r"], loop["c1"], loop["c2"], loop["i_int"], loop["i_prop"])
    return z * loop["kvco"] / (s * loop["n"])


def closed_loop(f, loop):
    gain = open_loop(f, loop)
    return gain / (1 + gain)


def crossover(loop):
    return brentq(lambda f: abs(open_loop(f, loop)) - 1.0, 1e3, 1e10)


def phase_margin(loop):
    """180 degrees plus the open-loop phase at crossover, summed factor by factor so it never wraps:
    the zero's lead, two integrators, and the pole's lag."""
    w = 2 * math.pi * crossover(loop)
    r, c1, c2 = loop["r"], loop["c1"], loop["c2"]
    cs = c1 * c2 / (c1 + c2)
    lead = math.atan2(w * loop["i_prop"] * r * c1, loop["i_prop"] + loop["i_int"])
    return math.degrees(lead - math.atan(w * r * cs))


def response(loop, f_low=1e4, f_high=1e9, points=4000):
    f = np.logspace(math.log10(f_low), math.log10(f_high), points)
    db = 20 * np.log10(np.abs(closed_loop(f, loop)))
    return f, db


def peaking_db(loop):
    _, db = response(loop)
    return max(0.0, float(db.max()))


def bandwidth_hz(loop):
    f, db = response(loop)
    above = np.nonzero(db >= -3.0)[0]
    last = above[-1]
    if last + 1 >= len(f):
        raise ValueError("closed loop does not fall to -3 dB below 1 GHz")
    return float(np.interp(-3.0, [db[last + 1], db[last]], [f[last + 1], f[last]]))


def design(fc, zero_ratio, pole_ratio, c1, kvco, n, int_share):
    """R, C2 and pump currents for a crossover fc, zero at fc/zero_ratio and pole at fc*pole_ratio.

    int_share = Ii / Ip. The zero sits at (Ip + Ii) / (2 pi Ip R C1), so R follows from C1.
    """
    wc = 2 * math.pi * fc
    wz = wc / zero_ratio
    wp = wc * pole_ratio
    r = (1 + int_share) / (wz * c1)
    cs = 1 / (r * wp)
    if cs >= c1:
        raise ValueError(f"pole at {fc * pole_ratio:.3g} Hz is below 1/(2 pi R C1)")
    c2 = cs * c1 / (c1 - cs)
    k = wc**2 * abs(1 + 1j * wc / wp) / abs(1 + 1j * wc / wz)
    total = k * n * (c1 + c2) / kvco
    i_prop = total / (1 + int_share)
    return {"r": r, "c1": c1, "c2": c2, "i_prop": i_prop, "i_int": total - i_prop, "kvco": kvco, "n": n}


def with_currents(filter_values, kvco, n, fc, zero_ratio):
    """Pump currents that put the crossover at fc and the zero at fc/zero_ratio for a fixed filter."""
    r, c1, c2 = filter_values["r"], filter_values["c1"], filter_values["c2"]
    wz = 2 * math.pi * fc / zero_ratio
    share = wz * r * c1 - 1
    if share <= 0:
        raise ValueError(f"zero at {fc / zero_ratio:.3g} Hz is below 1/(2 pi R C1)")
    # First guess from the asymptotes at crossover, then a few corrections on the exact response.
    wc = 2 * math.pi * fc
    wp = (c1 + c2) / (r * c1 * c2)
    k = wc**2 * abs(1 + 1j * wc / wp) / abs(1 + 1j * wc / wz)
    scale = k * n * (c1 + c2) / kvco / (1 + share)
    loop = {"r": r, "c1": c1, "c2": c2, "kvco": kvco, "n": n, "i_prop": scale, "i_int": share * scale}
    for _ in range(30):
        trial = dict(loop, i_prop=scale, i_int=share * scale)
        step = fc / crossover(trial)
        scale *= step
        if abs(step - 1) < 1e-6:
            break
    return dict(loop, i_prop=scale, i_int=share * scale)
