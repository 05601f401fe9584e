import math

import numpy as np
import pytest

from measure import oscillator
from measure.oscillator import Band, OscillatorError

GHZ = 1e9
NAN = math.nan


# BAND MARGIN
def test_margin_share_of_span():
    band = Band(0, 2.0 * GHZ, 3.0 * GHZ)
    assert band.margin(2.5 * GHZ) == pytest.approx(0.5)
    assert band.margin(2.2 * GHZ) == pytest.approx(0.2)
    assert band.margin(2.9 * GHZ) == pytest.approx(0.1)


@pytest.mark.parametrize("frequency, margin", [(3.5 * GHZ, -0.5), (1.8 * GHZ, -0.2)])
def test_margin_negative_outside(frequency, margin):
    assert Band(0, 2.0 * GHZ, 3.0 * GHZ).margin(frequency) == pytest.approx(margin)


@pytest.mark.parametrize("band, frequency", [
    (Band(4, 3.0 * GHZ, 2.0 * GHZ), 2.5 * GHZ),
    (Band(4, 2.0 * GHZ, 2.0 * GHZ), 2.0 * GHZ),
    (Band(4, NAN, 3.0 * GHZ), 2.5 * GHZ),
    (Band(4, 2.0 * GHZ, 3.0 * GHZ), NAN),
    (Band(4, 0.0, 3.0 * GHZ), 2.5 * GHZ),
])
def test_margin_refuses_garbled_band(band, frequency):
    with pytest.raises(OscillatorError):
        band.margin(frequency)


# BEST BAND
SLOW = Band(3, 2.0 * GHZ, 3.0 * GHZ)
FAST = Band(2, 2.4 * GHZ, 3.6 * GHZ)


@pytest.mark.parametrize("bands", [[SLOW, FAST], [FAST, SLOW]])
def test_best_band_takes_largest_margin(bands):
    # 2.9 GHz: 10% in the slow band, 41.7% in the fast one; 2.3 GHz: 30% against -8.3%
    assert oscillator.best_band(bands, 2.9 * GHZ) == (FAST, pytest.approx(0.5 / 1.2))
    assert oscillator.best_band(bands, 2.3 * GHZ) == (SLOW, pytest.approx(0.3))


def test_best_band_outside_every_band_is_negative():
    assert oscillator.best_band([SLOW, FAST], 4.0 * GHZ) == (FAST, pytest.approx(-0.4 / 1.2))


def test_best_band_refuses_no_bands():
    with pytest.raises(OscillatorError, match="no bands"):
        oscillator.best_band([], 3.0 * GHZ)


# WORST OUTPUT
@pytest.mark.parametrize("outputs", [(2.9 * GHZ, 2.1 * GHZ), (2.1 * GHZ, 2.9 * GHZ)])
@pytest.mark.parametrize("bands", [[SLOW, FAST], [FAST, SLOW]])
def test_band_margin_takes_worst_output(bands, outputs):
    # 2.1 GHz: 10% in the slow band; 2.9 GHz: 41.7% in the fast band
    worst, each = oscillator.band_margin(bands, outputs)
    assert worst == pytest.approx(0.1)
    assert each[2.1 * GHZ] == (SLOW, pytest.approx(0.1))
    assert each[2.9 * GHZ] == (FAST, pytest.approx(0.5 / 1.2))


@pytest.mark.parametrize("bands, outputs", [([], (3.0 * GHZ,)), ([SLOW], ()), ([SLOW], (NAN,))])
def test_band_margin_refuses_missing_input(bands, outputs):
    with pytest.raises(OscillatorError):
        oscillator.band_margin(bands, outputs)


# KVCO
# secant: 5.0 GHz at 0.20 V, 3.7 GHz at 0.33 V, so -10 GHz/V
SECANT = ([0.20, 0.33], [5.0 * GHZ, 3.7 * GHZ])


def quadratic(vctrl):
    return 6.0 * GHZ - 12.0 * GHZ * vctrl + 8.0 * GHZ * vctrl**2


QUADRATIC_VCTRL = [0.20, 0.24, 0.28, 0.33]


def test_kvco_secant():
    assert oscillator.kvco(*SECANT, 0.25) == pytest.approx(-10.0 * GHZ, rel=1e-9)


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 1, 0, 2]])
def test_kvco_quadratic_at_each_point(order):
    vctrl = np.array(QUADRATIC_VCTRL)[order]
    # d/dv = -12 + 16 v GHz/V
    slope = oscillator.kvco(vctrl, quadratic(vctrl), [0.20, 0.25, 0.33])
    assert slope == pytest.approx([-8.8 * GHZ, -8.0 * GHZ, -6.72 * GHZ], rel=1e-6)


@pytest.mark.parametrize("vctrl, frequency, at, message", [
    ([0.2], [5.0 * GHZ], 0.2, "two points"),
    ([], [], 0.2, "two points"),
    ([0.2, 0.3], [5.0 * GHZ], 0.2, "equal 1-D"),
    ([0.2, NAN], [5.0 * GHZ, 4.0 * GHZ], 0.2, "non-finite"),
    ([0.2, 0.3], [5.0 * GHZ, NAN], 0.2, "non-finite"),
    ([0.2, 0.2, 0.3], [5.0 * GHZ, 4.9 * GHZ, 4.0 * GHZ], 0.25, "share a VCTRL"),
    ([0.2, 0.3], [4.0 * GHZ, 5.0 * GHZ], 0.25, "does not fall"),
    ([0.2, 0.25, 0.3], [5.0 * GHZ, 4.0 * GHZ, 4.2 * GHZ], 0.25, "does not fall"),
    (*SECANT, 0.35, "outside"),
    (*SECANT, 0.15, "outside"),
    (*SECANT, NAN, "not finite"),
])
def test_kvco_refuses_garbled_curve(vctrl, frequency, at, message):
    with pytest.raises(OscillatorError, match=message):
        oscillator.kvco(vctrl, frequency, at)


# OPERATING POINT
def test_vctrl_at_secant():
    assert oscillator.vctrl_at(*SECANT, 4.35 * GHZ) == pytest.approx(0.265, abs=1e-9)


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [2, 3, 0, 1]])
def test_vctrl_at_quadratic(order):
    vctrl = np.array(QUADRATIC_VCTRL)[order]
    assert oscillator.vctrl_at(vctrl, quadratic(vctrl), quadratic(0.3)) == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("target", [5.1 * GHZ, 3.6 * GHZ, NAN])
def test_vctrl_at_refuses_target_off_the_curve(target):
    with pytest.raises(OscillatorError):
        oscillator.vctrl_at(*SECANT, target)


# SUPPLY SENSITIVITY
@pytest.mark.parametrize("raised, lowered", [(4.008 * GHZ, 3.996 * GHZ), (4.004 * GHZ, 3.992 * GHZ)])
def test_supply_sensitivity_takes_worse_side(raised, lowered):
    # one side moves 0.2% and the other 0.1% for 1% of supply
    assert oscillator.supply_sensitivity(4.0 * GHZ, raised, lowered, 0.01) == pytest.approx(0.2, rel=1e-9)


def test_supply_sensitivity_counts_a_fall_with_rising_supply():
    assert oscillator.supply_sensitivity(4.0 * GHZ, 3.988 * GHZ, 4.004 * GHZ, 0.01) == pytest.approx(0.3, rel=1e-9)


def test_supply_sensitivity_scales_with_step():
    assert oscillator.supply_sensitivity(4.0 * GHZ, 4.008 * GHZ, 3.992 * GHZ, 0.02) == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("nominal, raised, lowered, delta", [
    (NAN, 4.0 * GHZ, 4.0 * GHZ, 0.01),
    (4.0 * GHZ, NAN, 4.0 * GHZ, 0.01),
    (4.0 * GHZ, 4.0 * GHZ, NAN, 0.01),
    (0.0, 4.0 * GHZ, 4.0 * GHZ, 0.01),
    (4.0 * GHZ, 4.0 * GHZ, 4.0 * GHZ, 0.0),
    (4.0 * GHZ, 4.0 * GHZ, 4.0 * GHZ, 1.0),
    (4.0 * GHZ, 4.0 * GHZ, 4.0 * GHZ, NAN),
])
def test_supply_sensitivity_refuses_garbled_input(nominal, raised, lowered, delta):
    with pytest.raises(OscillatorError):
        oscillator.supply_sensitivity(nominal, raised, lowered, delta)


# SETTLED RING
def ring_edges(final_period, start_error, tau, count):
    """Rising edges of a ring whose period starts start_error (a share) off and decays with tau."""
    time, found = 0.0, [0.0]
    for _ in range(count):
        time += final_period * (1.0 + start_error * math.exp(-time / tau))
        found.append(time)
    return np.array(found)


def test_settled_opens_where_the_decay_enters_the_bound():
    edges = ring_edges(250e-12, 0.02, 1.0e-9, 100)
    found = oscillator.settled(edges, 1e-3, 4, 16)
    # the 4-period mean enters 0.1% about tau * ln(20) = 3.0 ns in
    assert 2.5e-9 < found.time < 3.4e-9
    assert found.frequency == pytest.approx(4.0 * GHZ, rel=2e-4)
    assert found.periods == 100 - found.index


def test_settled_bound_moves_the_opening():
    edges = ring_edges(250e-12, 0.02, 1.0e-9, 100)
    loose = oscillator.settled(edges, 1e-2, 4, 16)
    tight = oscillator.settled(edges, 1e-3, 4, 16)
    assert loose.time < tight.time
    assert tight.time - loose.time == pytest.approx(1.0e-9 * math.log(10), rel=0.2)


def test_settled_from_the_start_when_steady():
    edges = np.arange(41) * 500e-12
    found = oscillator.settled(edges, 1e-3, 4, 16)
    assert found.index == 0
    assert found.frequency == pytest.approx(2.0 * GHZ)
    assert found.periods == 40


def test_settled_sees_a_fast_start_as_well_as_a_slow_one():
    slow = oscillator.settled(ring_edges(250e-12, 0.05, 1.0e-9, 100), 1e-3, 4, 16)
    fast = oscillator.settled(ring_edges(250e-12, -0.05, 1.0e-9, 100), 1e-3, 4, 16)
    assert slow.time == pytest.approx(fast.time, rel=0.1)


def test_settled_refuses_a_ring_still_drifting():
    edges = ring_edges(250e-12, 0.05, 20e-9, 60)
    with pytest.raises(OscillatorError, match="not settled"):
        oscillator.settled(edges, 1e-3, 4, 16)


@pytest.mark.parametrize("edges", [
    np.arange(10) * 250e-12,
    np.array([0.0, 1e-9, 0.5e-9] + [2e-9 + i * 250e-12 for i in range(30)]),
    np.array([0.0, NAN] + [1e-9 + i * 250e-12 for i in range(30)]),
    np.ones((2, 20)),
])
def test_settled_refuses_garbled_edges(edges):
    with pytest.raises(OscillatorError):
        oscillator.settled(edges, 1e-3, 4, 16)


@pytest.mark.parametrize("bound, group, least", [(0.0, 4, 16), (NAN, 4, 16), (1e-3, 0, 16), (1e-3, 8, 4)])
def test_settled_refuses_garbled_settings(bound, group, least):
    with pytest.raises(OscillatorError):
        oscillator.settled(np.arange(41) * 250e-12, bound, group, least)
