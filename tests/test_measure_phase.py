import numpy as np
import pytest

from measure import edges, phase, waveform
from measure.phase import PhaseError

PS = 1e-12


def rising(traces, name):
    trace = traces[name]
    return edges.rising(trace.time, trace.value, 0.35)


def test_fallback_sign(case):
    traces = waveform.read(case("fallback.txt"))
    reference = rising(traces, "v(ref)")
    late = phase.comparisons(reference, rising(traces, "v(late)"))
    early = phase.comparisons(reference, rising(traces, "v(early)"))
    np.testing.assert_allclose(late.time, 1e-9 + 4e-9 * np.arange(10), atol=0.1 * PS, rtol=0)
    np.testing.assert_allclose(late.error, 30 * PS, atol=0.1 * PS, rtol=0)
    np.testing.assert_allclose(early.error, -20 * PS, atol=0.1 * PS, rtol=0)


def test_nearest_divider_edge_and_ties():
    # 20: 26 is nearer than 13; 30: 26 and 34 tie, the earlier is taken
    result = phase.comparisons([10.0, 20.0, 30.0], [9.0, 13.0, 26.0, 34.0])
    np.testing.assert_allclose(result.error, [-1.0, 6.0, -4.0])


def test_double_edge_pairs_cancel_duty(case):
    traces = waveform.read(case("double_edge.txt"))
    rise, fall, divider = (rising(traces, name) for name in ("v(rp)", "v(fp)", "v(div)"))
    single = phase.comparisons(np.sort(np.concatenate([rise, fall])), divider)
    # reference duty 0.48 moves every falling-edge comparison by 80 ps
    np.testing.assert_allclose(single.error[:4] / PS, [-40, 40, -40, 40], atol=0.1)
    loop = phase.double_edge(rise, fall, divider)
    np.testing.assert_allclose(loop.error / PS, [0, 0, 0, 0, 0, 30, 60, 60, 60, 60], atol=0.1)
    np.testing.assert_allclose(loop.time, 2.92e-9 + 4e-9 * np.arange(10), atol=0.1 * PS, rtol=0)


def test_double_edge_skips_leading_falling_comparison(case):
    traces = waveform.read(case("double_edge.txt"))
    rise, fall, divider = (rising(traces, name) for name in ("v(rp)", "v(fp)", "v(div)"))
    loop = phase.double_edge(rise[1:], fall, divider)
    np.testing.assert_allclose(loop.error / PS, [0, 0, 0, 0, 30, 60, 60, 60, 60], atol=0.1)


def test_double_edge_rejects_pulses_out_of_turn():
    with pytest.raises(PhaseError, match="alternate"):
        phase.double_edge([1.0, 3.0, 4.0], [2.0, 6.0], [1.0, 2.0, 3.0])


@pytest.mark.parametrize("vector", ["v(a)", "v(b)"])
def test_largest_recent_either_order(case, vector):
    trace = waveform.read(case("recent.txt"))[vector]
    assert phase.largest_recent(trace.value, 4) == pytest.approx(12 * PS)
    assert phase.largest_recent(trace.value, 6) == pytest.approx(100 * PS)
    assert phase.lock_error(trace.value, 8, double_edge_mode=True) == pytest.approx(12 * PS)
    assert phase.lock_error(trace.value, 2, double_edge_mode=False) == pytest.approx(9 * PS)


def test_largest_recent_needs_enough_values(case):
    trace = waveform.read(case("recent.txt"))["v(a)"]
    with pytest.raises(PhaseError, match="only 6"):
        phase.largest_recent(trace.value, 7)
    with pytest.raises(PhaseError, match="even"):
        phase.lock_error(trace.value, 5, double_edge_mode=True)


def test_settling_time(case):
    trace = waveform.read(case("settle.txt"))["v1"]
    assert trace.value[12] == 20 * PS
    assert phase.settling_time(trace.time, trace.value, 20 * PS) == pytest.approx(40e-9)
    assert phase.settling_time(trace.time, trace.value, 20 * PS, start=2e-9) == pytest.approx(38e-9)
    assert phase.settling_time(trace.time, trace.value, 30 * PS) == pytest.approx(20e-9)


def test_never_settled_raises(case):
    trace = waveform.read(case("settle_never.txt"))["v1"]
    with pytest.raises(PhaseError, match="not settled"):
        phase.settling_time(trace.time, trace.value, 20 * PS)
    with pytest.raises(PhaseError, match="not settled"):
        phase.settling_time(trace.time, trace.value, 40 * PS, hold=6)


def test_missing_edges_raise():
    with pytest.raises(PhaseError, match="no divider"):
        phase.comparisons([1.0, 2.0], [])
    with pytest.raises(PhaseError, match="order"):
        phase.comparisons([2.0, 1.0], [1.0])


# SETTLED LOCK
TAU = 238.5e-9


def window_mean(sign, first, last):
    index = np.arange(first, last + 1)
    return float(np.mean(-3 * PS + sign * 40 * PS * np.exp(-4e-9 * index / TAU)))


@pytest.mark.parametrize("vector, sign, lock_ps", [("v(falling)", 1, 3.651), ("v(rising)", -1, 9.651)])
def test_tail_settles_at_the_known_pair(case, vector, sign, lock_ps):
    trace = waveform.read(case("tail.txt"))[vector]
    found = phase.first_settled(trace.time, trace.value, 16, 1.5 * PS)
    assert found.index == 122
    assert found.time == pytest.approx(488e-9)
    assert abs(found.drift) <= 1.5 * PS
    assert found.drift * sign < 0
    assert found.offset == pytest.approx(window_mean(sign, 107, 122), abs=1e-4 * PS)
    assert found.lock == pytest.approx(lock_ps * PS, abs=0.01 * PS)
    assert phase.settled_lock(trace.time, trace.value, 16, 1.5 * PS) == found


def test_tail_drift_is_the_least_squares_change():
    time = 4e-9 * np.arange(16)
    error = 1e-12 * (0.25 * np.arange(16) + np.where(np.arange(16) % 2, 0.5, -0.5))
    line = np.polyfit(time, error, 1)[0] * 60e-9
    assert phase.drift(time, error) == pytest.approx(line, rel=1e-9)
    assert phase.drift(time, -error) == pytest.approx(-line, rel=1e-9)
    assert phase.drift(time, error + 7e-12) == pytest.approx(line, rel=1e-9)


def test_tail_before_start_is_not_judged(case):
    trace = waveform.read(case("tail.txt"))["v(falling)"]
    found = phase.first_settled(trace.time, trace.value, 16, 1.5 * PS, start=600e-9)
    assert found.index == 150 + 15
    assert phase.first_settled(trace.time, trace.value, 16, 1.5 * PS, start=750e-9) is None


def test_slow_tail_never_settles(case):
    trace = waveform.read(case("tail_slow.txt"))["v1"]
    assert phase.first_settled(trace.time, trace.value, 16, 1.5 * PS) is None
    with pytest.raises(PhaseError, match="not settled"):
        phase.settled_lock(trace.time, trace.value, 16, 1.5 * PS)
    with pytest.raises(PhaseError, match="fewer than 16"):
        phase.settled_lock(trace.time[:10], trace.value[:10], 16, 1.5 * PS)


@pytest.mark.parametrize("late, early", [(5, -7), (-7, 5), (7, -5), (-5, 7)])
def test_settled_lock_is_the_largest_size_either_order(late, early):
    error = np.full(16, 1.0)
    error[3], error[12] = late, early
    found = phase.first_settled(4e-9 * np.arange(16), error * PS, 16, 10 * PS)
    assert found.lock == pytest.approx(7 * PS)
    assert found.offset == pytest.approx((14 + late + early) / 16 * PS)


@pytest.mark.parametrize("time, error, match", [
    ([0.0, 4e-9, 8e-9], [1e-12, np.nan, 1e-12], "finite"),
    ([0.0, 4e-9, 4e-9], [1e-12, 1e-12, 1e-12], "rise"),
    ([0.0, 4e-9], [1e-12, 1e-12, 1e-12], "equal"),
    ([], [], "fewer than"),
])
def test_garbled_errors_raise(time, error, match):
    with pytest.raises(PhaseError, match=match):
        phase.settled_lock(time, error, 2, 1 * PS)


def test_settled_window_needs_a_window_and_a_bound():
    with pytest.raises(PhaseError, match="two errors"):
        phase.first_settled([0.0, 1.0], [0.0, 0.0], 1, 1 * PS)
    with pytest.raises(PhaseError, match="positive"):
        phase.first_settled([0.0, 1.0], [0.0, 0.0], 2, 0.0)
