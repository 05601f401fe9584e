import numpy as np
import pytest

from measure import edges, waveform
from measure.edges import EdgeError

PS = 1e-12


def clock(case, name):
    trace = waveform.read(case(name))["v1"]
    return trace.time, trace.value


def test_rising_and_falling_times(case):
    time, value = clock(case, "clock_48.txt")
    rises = edges.rising(time, value, 0.35)
    falls = edges.falling(time, value, 0.35)
    np.testing.assert_allclose(rises, 0.5e-9 + 4e-9 * np.arange(6), atol=0.1 * PS, rtol=0)
    np.testing.assert_allclose(falls, 2.42e-9 + 4e-9 * np.arange(5), atol=0.1 * PS, rtol=0)


def test_threshold_moves_edges_by_slope(case):
    time, value = clock(case, "clock_48.txt")
    # 0.7 V over 83.3 ps: 0.56 V is 16.7 ps after the 0.35 V point on a rise, before it on a fall
    rises = edges.rising(time, value, 0.56)
    falls = edges.falling(time, value, 0.56)
    assert rises[0] == pytest.approx(0.5e-9 + 25 * PS, abs=0.1 * PS)
    assert falls[0] == pytest.approx(2.42e-9 - 25 * PS, abs=0.1 * PS)


def test_period_and_frequency(case):
    time, value = clock(case, "clock_52.txt")
    rises = edges.rising(time, value, 0.35)
    assert edges.period(rises) == pytest.approx(4e-9, rel=1e-6)
    assert edges.frequency(rises) == pytest.approx(250e6, rel=1e-6)
    assert edges.frequency(edges.falling(time, value, 0.35)) == pytest.approx(250e6, rel=1e-6)


def test_bounce_counted_plainly(case):
    time, value = clock(case, "bounce.txt")
    np.testing.assert_allclose(edges.rising(time, value, 0.35) / PS,
                               [1184.2105, 1265.7895, 3225.0, 6100.0], atol=0.01)
    np.testing.assert_allclose(edges.falling(time, value, 0.35) / PS,
                               [1225.0, 3184.2105, 3265.7895, 8100.0], atol=0.01)


def test_bounce_with_hysteresis(case):
    time, value = clock(case, "bounce.txt")
    np.testing.assert_allclose(edges.rising(time, value, 0.35, hysteresis=0.05) / PS,
                               [1265.7895, 6100.0], atol=0.01)
    np.testing.assert_allclose(edges.falling(time, value, 0.35, hysteresis=0.05) / PS,
                               [3265.7895, 8100.0], atol=0.01)


def test_bounce_with_min_spacing(case):
    time, value = clock(case, "bounce.txt")
    # spacing drops the second crossing of one direction; the opposite-direction glitch stays
    np.testing.assert_allclose(edges.rising(time, value, 0.35, min_spacing=200 * PS) / PS,
                               [1184.2105, 3225.0, 6100.0], atol=0.01)
    np.testing.assert_allclose(edges.falling(time, value, 0.35, min_spacing=200 * PS) / PS,
                               [1225.0, 3184.2105, 8100.0], atol=0.01)


def test_bad_input_raises():
    with pytest.raises(EdgeError, match="rise strictly"):
        edges.rising([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(EdgeError, match="equal"):
        edges.rising([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(EdgeError, match="non-finite"):
        edges.rising([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(EdgeError, match="direction"):
        edges.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(EdgeError, match="two edges"):
        edges.period([1e-9])
    with pytest.raises(EdgeError, match="order"):
        edges.period([2e-9, 1e-9])
