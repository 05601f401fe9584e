import math

import numpy as np
import pytest

from measure import loop
from measure.loop import LoopError
from measure.phase import Errors
from measure.waveform import Trace

PS = 1e-12
RING = 0.25e-9     # 4 GHz
DIVIDER = 2e-9     # N = 8


def ring_and_divider(extra_at=None, missing_at=None):
    """Ring edges every 250 ps and divider edges every eighth ring edge; one ring edge added or dropped."""
    ring = list(0.1e-9 + RING * np.arange(90))
    if extra_at is not None:
        ring.append(extra_at)
    if missing_at is not None:
        ring = [t for t in ring if abs(t - missing_at) > 1e-15]
    divider = 0.1e-9 + DIVIDER * np.arange(1, 11) + 10 * PS
    return np.sort(np.array(ring)), divider


# DIVIDER COUNT
def test_counts_exact_n():
    ring, divider = ring_and_divider()
    worst, counts = loop.count_error(ring, divider, 8)
    assert worst == 0
    assert counts == [8] * 9


def test_counts_catch_wrong_n():
    ring, divider = ring_and_divider()
    assert loop.count_error(ring, divider, 4)[0] == 4
    assert loop.count_error(ring, divider, 9)[0] == 1


@pytest.mark.parametrize("order", [0, 1])
def test_counts_take_worst_of_unequal_cycles(order):
    # one cycle with a ninth edge and, elsewhere, one with a seventh: +1 and -1, and a +2 cycle
    extra = [0.1e-9 + 2.5 * DIVIDER + 0.01e-9, 0.1e-9 + 6.5 * DIVIDER + 0.01e-9, 0.1e-9 + 6.5 * DIVIDER + 0.02e-9]
    ring, divider = ring_and_divider()
    ring = np.sort(np.concatenate([ring, extra if order else extra[::-1]]))
    ring = ring[np.abs(ring - (0.1e-9 + 4 * DIVIDER + 4 * RING)) > 1e-15]
    worst, counts = loop.count_error(ring, divider, 8)
    assert worst == 2
    assert sorted(counts)[0] == 7 and sorted(counts)[-1] == 10


def test_counts_from_start_only():
    ring, divider = ring_and_divider(extra_at=0.1e-9 + 1.5 * DIVIDER + 0.01e-9)
    assert loop.count_error(ring, divider, 8)[0] == 1
    worst, counts = loop.count_error(ring, divider, 8, start=divider[1])
    assert worst == 0 and len(counts) == 8


def test_counts_refuse_missing_or_garbled():
    ring, divider = ring_and_divider()
    with pytest.raises(LoopError):
        loop.count_error([], divider, 8)
    with pytest.raises(LoopError):
        loop.count_error(ring, divider[:1], 8)
    with pytest.raises(LoopError):
        loop.count_error(ring, divider[::-1], 8)
    with pytest.raises(LoopError):
        loop.count_error(np.where(ring > 5e-9, np.nan, ring), divider, 8)
    with pytest.raises(LoopError):
        loop.count_error(ring, divider, 0)
    with pytest.raises(LoopError, match="cover"):
        loop.count_error(ring[ring < 10e-9], divider, 8)
    with pytest.raises(LoopError, match="no whole"):
        loop.count_error(ring, divider, 8, start=1e-6)


# PHASE STEP
def pairs(errors, first=10e-9, shift=0.0):
    time = first + 4e-9 * np.arange(len(errors)) + shift
    return Errors(time, np.asarray(errors, dtype=float) * PS)


def test_extra_error_is_step_less_twin():
    stepped = pairs([1, 2, 53, 40, 30, 21, 14], shift=-50 * PS)
    twin = pairs([1, 2, 3, 4, 5, 6, 7])
    extra = loop.extra_error(stepped, twin, step_time=17e-9, pairs=4)
    np.testing.assert_allclose(extra.error / PS, [50, 36, 25, 15])
    np.testing.assert_allclose(extra.time, stepped.time[2:6])


def test_extra_error_refuses_short_or_unaligned_runs():
    stepped = pairs([1, 2, 53, 40, 30])
    twin = pairs([1, 2, 3, 4, 5])
    with pytest.raises(LoopError, match="needed"):
        loop.extra_error(stepped, twin, step_time=17e-9, pairs=4)
    with pytest.raises(LoopError, match="line up"):
        loop.extra_error(stepped, pairs([1, 2, 3, 4, 5], shift=2e-9), step_time=17e-9, pairs=2)
    with pytest.raises(LoopError):
        loop.extra_error(Errors(stepped.time, stepped.error[:-1]), twin, step_time=17e-9, pairs=2)
    with pytest.raises(LoopError):
        loop.extra_error(stepped, Errors(twin.time, np.full(5, np.nan)), step_time=17e-9, pairs=2)


def test_trace_move():
    trace = Trace(np.array([0.0, 1e-9, 2e-9, 3e-9]), np.array([0.30, 0.30, 0.28, 0.26]))
    assert loop.trace_move(trace, 1e-9, 3e-9) == pytest.approx(-0.04)
    assert loop.trace_move(trace, 0.5e-9, 1.5e-9) == pytest.approx(-0.01)
    with pytest.raises(LoopError):
        loop.trace_move(trace, 1e-9, 4e-9)
    with pytest.raises(LoopError):
        loop.trace_move(Trace(trace.time[::-1], trace.value), 1e-9, 2e-9)


def test_predicted_move_known_answer_and_sign():
    # 10 uA for 2 x (50 + 30 + 20) ps = 2 fC on 50 pF: 40 uV, VI falls
    extra = pairs([50, 30, 20])
    assert loop.predicted_vi_move(extra, 10e-6, 50e-12) == pytest.approx(-40e-6, rel=1e-9)
    assert loop.predicted_vi_move(pairs([-50, -30, -20]), 10e-6, 50e-12) == pytest.approx(40e-6, rel=1e-9)
    assert loop.predicted_vi_move(extra, 10e-6, 50e-12, comparisons_per_pair=1) == pytest.approx(-20e-6)


def test_predicted_move_refuses_garbled():
    with pytest.raises(LoopError):
        loop.predicted_vi_move(pairs([50]), 0.0, 50e-12)
    with pytest.raises(LoopError):
        loop.predicted_vi_move(pairs([50]), 10e-6, -1.0)
    with pytest.raises(LoopError):
        loop.predicted_vi_move(Errors(np.array([]), np.array([])), 10e-6, 50e-12)
    with pytest.raises(LoopError):
        loop.predicted_vi_move(pairs([50, math.nan]), 10e-6, 50e-12)


def test_correction_passes_shrinking_error_and_vi_down():
    result = loop.correction(pairs([48, 35, 25, 18, 12, 8, 5, 3, 1, -1]), moved=-30e-6, predicted=-40e-6)
    assert result.ok and result.shrinks and result.follows
    assert result.first_ps == pytest.approx(48)
    assert result.last_ps == pytest.approx(-1)
    assert result.moved_mv == pytest.approx(-0.030)
    assert result.predicted_mv == pytest.approx(-0.040)


def test_correction_catches_vi_moving_the_wrong_way():
    result = loop.correction(pairs([48, 30, 10]), moved=+30e-6, predicted=-40e-6)
    assert not result.ok and result.shrinks and not result.follows


def test_correction_catches_half_sized_move():
    # exactly half passes; a factor of 2 short of that fails
    assert loop.correction(pairs([48, 30, 10]), moved=-20e-6, predicted=-40e-6).ok
    assert not loop.correction(pairs([48, 30, 10]), moved=-10e-6, predicted=-40e-6).ok


def test_correction_catches_error_that_does_not_halve():
    assert loop.correction(pairs([48, 30, 24]), moved=-40e-6, predicted=-40e-6).ok
    result = loop.correction(pairs([48, 30, 25]), moved=-40e-6, predicted=-40e-6)
    assert not result.ok and not result.shrinks and result.follows
    # an overshoot larger than half is no correction either
    assert not loop.correction(pairs([48, 0, -30]), moved=-40e-6, predicted=-40e-6).ok


def test_correction_catches_step_of_wrong_sign():
    # a negative first error means DIVP early: the step went the wrong way
    assert not loop.correction(pairs([-48, -20, -5]), moved=40e-6, predicted=40e-6).ok


def test_correction_refuses_garbled():
    with pytest.raises(LoopError):
        loop.correction(pairs([48]), moved=-1e-5, predicted=-1e-5)
    with pytest.raises(LoopError):
        loop.correction(pairs([48, math.nan]), moved=-1e-5, predicted=-1e-5)
    with pytest.raises(LoopError):
        loop.correction(pairs([48, 20]), moved=math.nan, predicted=-1e-5)
    with pytest.raises(LoopError):
        loop.correction(pairs([48, 20]), moved=-1e-5, predicted=0.0)


# LARGEST ERRORS
@pytest.mark.parametrize("values", [[3, -21, 12, 5], [5, 12, -21, 3]])
def test_largest_error_either_order(values):
    errors = pairs(values)
    worst, count = loop.largest_error(errors, 9e-9, 22.5e-9)
    assert worst == pytest.approx(21 * PS)
    assert count == 4


def test_largest_error_window_only():
    errors = pairs([90, 3, -5, 4])
    assert loop.largest_error(errors, 11e-9, 22.5e-9) == (pytest.approx(5 * PS), 3)
    with pytest.raises(LoopError):
        loop.largest_error(errors, 30e-9, 40e-9)
    with pytest.raises(LoopError):
        loop.largest_error(Errors(errors.time, errors.error[:2]), 9e-9, 22e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_largest_difference_either_order(swap):
    model = [0.9, 0.6, 0.35, 0.2]
    transistor = [1.0, 0.5, 0.3, 0.25]
    first, second = (transistor, model) if swap else (model, transistor)
    assert loop.largest_difference(first, second) == pytest.approx(0.1)


def test_largest_difference_refuses_garbled():
    with pytest.raises(LoopError):
        loop.largest_difference([1, 2], [1])
    with pytest.raises(LoopError):
        loop.largest_difference([], [])
    with pytest.raises(LoopError):
        loop.largest_difference([1, math.nan], [1, 2])


# POWER
def supply(milliamps, stop=10e-9, points=101):
    time = np.linspace(0, stop, points)
    return Trace(time, -np.asarray(milliamps(time)) * 1e-3)


def test_power_known_answer():
    # 2 mA drawn at 0.7 V is 1.4 mW
    assert loop.power(supply(lambda t: np.full_like(t, 2.0)), 0.7, 2e-9, 8e-9) == pytest.approx(1.4e-3, rel=1e-9)


def test_power_averages_over_window_only():
    # 1 mA, then 3 mA from 5 ns: 2 mA over 3-7 ns, 3 mA over 6-9 ns
    trace = supply(lambda t: np.where(t < 5e-9, 1.0, 3.0), points=10001)
    assert loop.power(trace, 0.7, 3e-9, 7e-9) == pytest.approx(1.4e-3, rel=1e-3)
    assert loop.power(trace, 0.7, 6e-9, 9e-9) == pytest.approx(2.1e-3, rel=1e-9)


def test_power_refuses_reversed_current_and_bad_windows():
    with pytest.raises(LoopError, match="takes power"):
        loop.power(supply(lambda t: np.full_like(t, -2.0)), 0.7, 2e-9, 8e-9)
    with pytest.raises(LoopError):
        loop.power(supply(lambda t: np.full_like(t, 2.0)), 0.7, 8e-9, 12e-9)
    with pytest.raises(LoopError):
        loop.power(supply(lambda t: np.full_like(t, 2.0)), 0.7, 8e-9, 8e-9)
    with pytest.raises(LoopError):
        loop.power(supply(lambda t: np.where(t > 5e-9, np.nan, 2.0)), 0.7, 2e-9, 8e-9)
    with pytest.raises(LoopError):
        loop.power(supply(lambda t: np.full_like(t, 2.0)), 0.0, 2e-9, 8e-9)
