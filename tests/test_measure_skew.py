import numpy as np
import pytest

from measure import skew
from measure.skew import SkewError

VDD = 0.7
PS = 1e-12
TIME = np.arange(0, 4001) * PS


def ramp(time, start, width, low, high):
    return low + (high - low) * np.clip((time - start) / width, 0.0, 1.0)


def reference(first_rise, first_fall):
    """CLK and CLKB with 80 ps ramps; each crossing lies 40 ps after its ramp starts."""
    clk = np.full_like(TIME, 0.0 if first_rise < first_fall else VDD)
    for start, up in sorted([(first_rise - 40 * PS, True), (first_fall - 40 * PS, False)]):
        clk = np.where(TIME >= start, ramp(TIME, start, 80 * PS, 0.0, VDD) if up
                       else ramp(TIME, start, 80 * PS, VDD, 0.0), clk)
    return clk, VDD - clk


def pulses(rises, width=50 * PS, edge=10 * PS):
    """REFP pulses whose rising edge crosses VDD/2 at each given time."""
    value = np.zeros_like(TIME)
    for at in rises:
        start = at - edge / 2
        up = ramp(TIME, start, edge, 0.0, VDD)
        down = ramp(TIME, start + width, edge, 0.0, VDD)
        value += up - down
    return value


def test_known_skew_rising_first():
    clk, clkb = reference(1000 * PS, 3000 * PS)
    refp = pulses([1040 * PS, 3045 * PS])
    value, rise, fall = skew.seed_skew(TIME, clk, clkb, refp, VDD / 2, 200 * PS)
    assert rise == pytest.approx(40 * PS, abs=0.01 * PS)
    assert fall == pytest.approx(45 * PS, abs=0.01 * PS)
    assert value == pytest.approx(-5 * PS, abs=0.01 * PS)


def test_known_skew_falling_first():
    clk, clkb = reference(3000 * PS, 1000 * PS)
    refp = pulses([1045 * PS, 3040 * PS])
    value, rise, fall = skew.seed_skew(TIME, clk, clkb, refp, VDD / 2, 200 * PS)
    assert (rise, fall) == pytest.approx((40 * PS, 45 * PS), abs=0.01 * PS)
    assert value == pytest.approx(-5 * PS, abs=0.01 * PS)


def test_swapped_inputs_change_sign():
    clk, clkb = reference(1000 * PS, 3000 * PS)
    refp = pulses([1040 * PS, 3045 * PS])
    value = skew.seed_skew(TIME, clkb, clk, refp, VDD / 2, 200 * PS)[0]
    assert value == pytest.approx(5 * PS, abs=0.01 * PS)


def test_missing_pulse_raises():
    clk, clkb = reference(1000 * PS, 3000 * PS)
    with pytest.raises(SkewError, match="0 pulse edges"):
        skew.seed_skew(TIME, clk, clkb, pulses([1040 * PS]), VDD / 2, 200 * PS)


def test_late_pulse_raises():
    clk, clkb = reference(1000 * PS, 3000 * PS)
    with pytest.raises(SkewError, match="0 pulse edges"):
        skew.seed_skew(TIME, clk, clkb, pulses([1040 * PS, 3300 * PS]), VDD / 2, 200 * PS)


def test_doubled_pulse_raises():
    clk, clkb = reference(1000 * PS, 3000 * PS)
    refp = pulses([1040 * PS, 1140 * PS, 3045 * PS])
    with pytest.raises(SkewError, match="2 pulse edges"):
        skew.seed_skew(TIME, clk, clkb, refp, VDD / 2, 200 * PS)


def test_pulse_before_reference_raises():
    clk, clkb = reference(1000 * PS, 3000 * PS)
    refp = pulses([500 * PS, 1040 * PS, 3045 * PS])
    with pytest.raises(SkewError, match="before the first reference crossing"):
        skew.seed_skew(TIME, clk, clkb, refp, VDD / 2, 200 * PS)


def test_one_crossing_raises():
    clk = ramp(TIME, 960 * PS, 80 * PS, 0.0, VDD)
    with pytest.raises(SkewError, match="one rising and one falling"):
        skew.seed_skew(TIME, clk, VDD - clk, pulses([1040 * PS]), VDD / 2, 200 * PS)


def test_garbled_time_raises():
    clk, clkb = reference(1000 * PS, 3000 * PS)
    refp = pulses([1040 * PS, 3045 * PS])
    garbled = TIME.copy()
    garbled[[100, 101]] = garbled[[101, 100]]
    with pytest.raises(ValueError):
        skew.seed_skew(garbled, clk, clkb, refp, VDD / 2, 200 * PS)


def test_spread_known_answer():
    # mean 3, sample sigma sqrt(2.5)
    expected = 3 + 3 * np.sqrt(2.5)
    assert skew.spread([1.0, 2.0, 3.0, 4.0, 5.0]) == pytest.approx(expected, rel=1e-12)
    assert skew.spread([-1.0, -2.0, -3.0, -4.0, -5.0]) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")], [[1.0, 2.0], [3.0, 4.0]]])
def test_spread_bad_input_raises(values):
    with pytest.raises(SkewError):
        skew.spread(values)


@pytest.mark.parametrize("values, index, value", [
    ([1.0, -3.0, 2.0], 1, -3.0),
    ([2.0, -3.0, 1.0], 1, -3.0),
    ([3.0, -1.0], 0, 3.0),
    ([-1.0, 3.0], 1, 3.0),
])
def test_worst_in_both_orders(values, index, value):
    assert skew.worst(values) == (index, value)


def test_worst_bad_input_raises():
    with pytest.raises(SkewError):
        skew.worst([])
    with pytest.raises(SkewError):
        skew.worst([1.0, float("inf")])


def test_start_leaves_out_earlier_pulses():
    clk, clkb = reference(1000 * PS, 3000 * PS)
    refp = pulses([500 * PS, 1040 * PS, 3045 * PS])
    value = skew.seed_skew(TIME, clk, clkb, refp, VDD / 2, 200 * PS, start=800 * PS)[0]
    assert value == pytest.approx(-5 * PS, abs=0.01 * PS)


def test_start_outside_run_raises():
    clk, clkb = reference(1000 * PS, 3000 * PS)
    with pytest.raises(SkewError, match="outside the run"):
        skew.seed_skew(TIME, clk, clkb, pulses([1040 * PS, 3045 * PS]), VDD / 2, 200 * PS, start=5000 * PS)
