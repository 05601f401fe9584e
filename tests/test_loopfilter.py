import math

import numpy as np
import pytest

from gusedge import loopfilter

TWO_PI = 2 * math.pi


def zero_hz(loop):
    # node equations: VP numerator Ii + Ip (1 + s R C1)
    return (loop["i_prop"] + loop["i_int"]) / (TWO_PI * loop["r"] * loop["c1"] * loop["i_prop"])


def pole_hz(loop):
    # node determinant s (C1 + C2) / R + s^2 C1 C2
    return (loop["c1"] + loop["c2"]) / (TWO_PI * loop["r"] * loop["c1"] * loop["c2"])


def second_order(zeta, fn_hz, c1=50e-12, kvco=20e9, n=8, share=1.0):
    """C2 = 0: G = K (1 + s/wz) / s^2, closed loop (2 zeta s/wn + 1) / (s^2/wn^2 + 2 zeta s/wn + 1)."""
    wn = TWO_PI * fn_hz
    total = wn**2 * n * c1 / kvco
    i_prop = total / (1 + share)
    wz = wn / (2 * zeta)
    r = (1 + share) / (c1 * wz)
    return {"r": r, "c1": c1, "c2": 0.0, "i_prop": i_prop, "i_int": total - i_prop, "kvco": kvco, "n": n}


# DESIGN
DESIGNS = [
    (12e6, 9, 3.5, 50e-12, 20e9, 8, 1.0),
    (6e6, 6, 4.0, 30e-12, 12e9, 16, 0.5),
    (20e6, 12, 2.5, 80e-12, 30e9, 4, 3.0),
]


@pytest.mark.parametrize("fc, zero_ratio, pole_ratio, c1, kvco, n, share", DESIGNS)
def test_design_places_crossover_zero_and_pole(fc, zero_ratio, pole_ratio, c1, kvco, n, share):
    loop = loopfilter.design(fc, zero_ratio, pole_ratio, c1, kvco, n, share)
    assert loop["c1"] == c1 and loop["kvco"] == kvco and loop["n"] == n
    assert min(loop["r"], loop["c2"], loop["i_prop"], loop["i_int"]) > 0
    assert loop["i_int"] / loop["i_prop"] == pytest.approx(share)
    assert loopfilter.crossover(loop) == pytest.approx(fc, rel=0.01)
    assert zero_hz(loop) == pytest.approx(fc / zero_ratio, rel=0.01)
    assert pole_hz(loop) == pytest.approx(fc * pole_ratio, rel=0.01)


def test_design_refuses_pole_below_filter_corner():
    with pytest.raises(ValueError):
        loopfilter.design(12e6, 9, 0.05, 50e-12, 20e9, 8, 1.0)


# WITH CURRENTS
FILTER = {"r": 4770.0, "c1": 50e-12, "c2": 0.81e-12}


@pytest.mark.parametrize("kvco, n, fc, zero_ratio", [(20e9, 8, 12e6, 9), (10e9, 16, 8e6, 6), (15e9, 8, 15e6, 12)])
def test_with_currents_hits_crossover_and_zero(kvco, n, fc, zero_ratio):
    loop = loopfilter.with_currents(FILTER, kvco, n, fc, zero_ratio)
    assert {key: loop[key] for key in FILTER} == FILTER
    assert loopfilter.crossover(loop) == pytest.approx(fc, rel=0.01)
    assert zero_hz(loop) == pytest.approx(fc / zero_ratio, rel=0.01)
    assert loop["i_prop"] > 0 and loop["i_int"] > 0


@pytest.mark.parametrize("kvco, n, scale", [(20e9, 4, 1.0), (22e9, 8, 0.8)])
def test_with_currents_high_gain(kvco, n, scale):
    # 2 GHz (N = 4) with the tt filter; 4 GHz with ff_cold's rscale = cscale = 0.8 and Kvco 22 GHz/V
    values = {key: value * scale for key, value in FILTER.items()}
    loop = loopfilter.with_currents(values, kvco, n, 12e6, 9)
    assert loopfilter.crossover(loop) == pytest.approx(12e6, rel=0.01)


def test_with_currents_scale_inversely_with_gain():
    slow = loopfilter.with_currents(FILTER, 10e9, 8, 12e6, 9)
    fast = loopfilter.with_currents(FILTER, 20e9, 8, 12e6, 9)
    assert slow["i_prop"] == pytest.approx(2 * fast["i_prop"], rel=1e-4)
    assert slow["i_int"] == pytest.approx(2 * fast["i_int"], rel=1e-4)


def test_with_currents_refuses_zero_below_filter_corner():
    # 1 MHz / 9 is below 1 / (2 pi 4.77k 50p) = 667 kHz
    with pytest.raises(ValueError):
        loopfilter.with_currents(FILTER, 20e9, 8, 1e6, 9)


def test_with_currents_refuses_missing_value():
    with pytest.raises(KeyError):
        loopfilter.with_currents({"r": 4770.0, "c1": 50e-12}, 20e9, 8, 12e6, 9)


# PHASE MARGIN
def test_phase_margin_of_design():
    loop = loopfilter.design(12e6, 9, 3.5, 50e-12, 20e9, 8, 1.0)
    expected = math.degrees(math.atan(9) - math.atan(1 / 3.5))
    assert loopfilter.phase_margin(loop) == pytest.approx(expected, abs=0.1)
    assert expected == pytest.approx(67.7, abs=0.1)


def test_phase_margin_negative_when_zero_above_pole():
    # Ii / Ip = 4 > C1 / C2 = 1 puts the zero above the pole: the phase never comes back above -180
    loop = {"r": 5e3, "c1": 10e-12, "c2": 10e-12, "i_prop": 1e-6, "i_int": 4e-6, "kvco": 20e9, "n": 8}
    wc = TWO_PI * loopfilter.crossover(loop)
    expected = math.degrees(math.atan(wc / (TWO_PI * zero_hz(loop))) - math.atan(wc / (TWO_PI * pole_hz(loop))))
    assert expected < -10
    assert loopfilter.phase_margin(loop) == pytest.approx(expected, abs=0.1)


def test_phase_margin_falls_as_zero_moves_in():
    margins = [loopfilter.phase_margin(loopfilter.design(12e6, ratio, 3.5, 50e-12, 20e9, 8, 1.0))
               for ratio in (2, 4, 9)]
    assert margins[0] < margins[1] < margins[2]


# PEAKING AND BANDWIDTH
def closed_form(zeta, fn_hz):
    """Peak (dB) and -3 dB frequency of (2 zeta s + 1) / (s^2 + 2 zeta s + 1), s in units of wn.

    |H|^2 = (1 + b u) / ((1 - u)^2 + b u), u = (w/wn)^2, b = 4 zeta^2: the peak is at
    b u^2 + 2 u - 2 = 0, the -3 dB point at u^2 - (2 + b) u - 1 = 0.
    """
    b = 4 * zeta**2
    peak = (math.sqrt(1 + 2 * b) - 1) / b
    gain = (1 + b * peak) / ((1 - peak) ** 2 + b * peak)
    corner = ((2 + b) + math.sqrt((2 + b) ** 2 + 4)) / 2
    return 10 * math.log10(gain), fn_hz * math.sqrt(corner)


@pytest.mark.parametrize("zeta", [0.5, 0.7, 1.0, 2.0])
def test_peaking_and_bandwidth_against_second_order(zeta):
    loop = second_order(zeta, 5e6)
    peak_db, bandwidth = closed_form(zeta, 5e6)
    assert loopfilter.peaking_db(loop) == pytest.approx(peak_db, abs=0.01)
    assert loopfilter.bandwidth_hz(loop) == pytest.approx(bandwidth, rel=0.005)


def test_second_order_known_figures():
    # zeta 1: 1.25 dB at wn / sqrt(2), -3 dB at 2.48 wn
    peak_db, bandwidth = closed_form(1.0, 1.0)
    assert peak_db == pytest.approx(10 * math.log10(4 / 3), abs=1e-9)
    assert bandwidth == pytest.approx(math.sqrt(3 + math.sqrt(10)), rel=1e-9)


def test_bandwidth_scales_with_natural_frequency():
    low = loopfilter.bandwidth_hz(second_order(0.7, 3e6))
    high = loopfilter.bandwidth_hz(second_order(0.7, 6e6))
    assert high / low == pytest.approx(2.0, rel=0.005)


def test_peaking_falls_with_damping():
    peaks = [loopfilter.peaking_db(second_order(zeta, 5e6)) for zeta in (0.5, 1.0, 2.0, 4.0)]
    assert all(a > b for a, b in zip(peaks, peaks[1:]))
    assert peaks[-1] > 0


def test_bandwidth_refuses_loop_above_1_ghz():
    with pytest.raises(ValueError):
        loopfilter.bandwidth_hz(second_order(0.7, 2e9))


# FILTER IMPEDANCE
@pytest.mark.parametrize("i_int, i_prop", [(1.0, 0.0), (0.0, 1.0), (2e-6, 7e-6)])
def test_filter_impedance_matches_node_equations(i_int, i_prop):
    r, c1, c2 = 4770.0, 50e-12, 0.81e-12
    s = 2j * math.pi * 5e6
    # VI: Ii = s C1 VI + (VI - VP) / R;  VP: Ip = s C2 VP + (VP - VI) / R
    matrix = np.array([[s * c1 + 1 / r, -1 / r], [-1 / r, s * c2 + 1 / r]])
    _, vp = np.linalg.solve(matrix, np.array([i_int, i_prop], dtype=complex))
    got = loopfilter.filter_impedance(s, r, c1, c2, i_int, i_prop)
    assert abs(got - vp) <= 1e-9 * abs(vp)
