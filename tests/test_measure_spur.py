import math

import numpy as np
import pytest

from measure import spur
from measure.spur import SpurError

PERIOD = 4e-9


def ripple(components, periods=2, start=0.0, points=3001, drift=0.0):
    """A ripple trace with the given {k: (amplitude, phase)} at k / PERIOD, on an uneven time grid."""
    base = np.linspace(0.0, 1.0, points) ** 1.3
    time = start + base * periods * PERIOD
    value = 0.25 + drift * (time - start)
    for k, (amplitude, phase) in components.items():
        value = value + amplitude * np.cos(2 * np.pi * k * time / PERIOD + phase)
    return time, value


# RIPPLE COMPONENTS
def test_amplitudes_known_answer():
    time, value = ripple({1: (1e-3, 0.3), 2: (4e-4, -1.0)})
    amplitudes = spur.ripple_amplitudes(time, value, PERIOD, 0.0, periods=2, count=4)
    np.testing.assert_allclose(amplitudes, [1e-3, 4e-4, 0, 0], atol=2e-6)


def test_amplitudes_single_period_window_inside_trace():
    time, value = ripple({3: (2e-4, 0.0)}, periods=3)
    amplitudes = spur.ripple_amplitudes(time, value, PERIOD, PERIOD, periods=1, count=3)
    np.testing.assert_allclose(amplitudes, [0, 0, 2e-4], atol=2e-6)


def test_amplitudes_drift_is_not_ripple():
    # 1 mV a period of drift, no ripple: a sawtooth would read 0.32 mV at k = 1
    time, value = ripple({}, drift=1e-3 / PERIOD)
    amplitudes = spur.ripple_amplitudes(time, value, PERIOD, 0.0, periods=2, count=2)
    assert np.all(amplitudes < 1e-7)


@pytest.mark.parametrize("start, periods", [(-1e-9, 1), (0.0, 3), (0.0, 0), (0.0, 1.5)])
def test_amplitudes_window_outside_or_not_whole(start, periods):
    time, value = ripple({1: (1e-3, 0.0)})
    with pytest.raises(SpurError):
        spur.ripple_amplitudes(time, value, PERIOD, start, periods=periods)


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0, 1e-9, 1e-9, 8e-9], [0.1, 0.2, 0.3, 0.4]),
    ([0.0, 4e-9, 8e-9], [0.1, math.nan, 0.2]),
    ([0.0, 4e-9, 8e-9], [0.1, 0.2]),
])
def test_amplitudes_garbled_trace(time, value):
    with pytest.raises(SpurError):
        spur.ripple_amplitudes(time, value, PERIOD, 0.0)


# SIDEBANDS
def test_sideband_known_answer():
    # 20 GHz/V and 1 mV is 20 MHz of deviation; at 500 MHz, 0.02 of the carrier: -33.98 dBc
    assert spur.sideband_dbc(20e9, 1e-3, 500e6) == pytest.approx(-33.979, abs=0.01)
    # twice the ripple is 6 dB more
    assert spur.sideband_dbc(20e9, 2e-3, 500e6) - spur.sideband_dbc(20e9, 1e-3, 500e6) == pytest.approx(6.02, abs=0.01)


def test_sideband_sign_of_kvco_does_not_matter():
    assert spur.sideband_dbc(-17e9, 3e-4, 250e6) == spur.sideband_dbc(17e9, 3e-4, 250e6)


@pytest.mark.parametrize("kvco, amplitude, offset", [(math.nan, 1e-3, 250e6), (1e10, 1e-3, 0.0), (1e10, math.inf, 250e6)])
def test_sideband_refuses(kvco, amplitude, offset):
    with pytest.raises(SpurError):
        spur.sideband_dbc(kvco, amplitude, offset)


def test_largest_spur_either_order():
    # at 250 MHz 1e-4 V gives -48.0 dBc; at 500 MHz 4e-4 V gives -42.0 dBc
    first = spur.largest_spur(20e9, [1e-4, 4e-4], 250e6)
    assert first.harmonic == 2 and first.offset_hz == 500e6
    assert first.dbc == pytest.approx(-41.94, abs=0.02)
    second = spur.largest_spur(20e9, [4e-4, 1e-4], 250e6)
    assert second.harmonic == 1 and second.dbc == pytest.approx(-35.92, abs=0.02)


def test_largest_spur_refuses_empty():
    with pytest.raises(SpurError):
        spur.largest_spur(20e9, [], 250e6)


# CHARGE AND SETTLED PHASE
def test_net_charge_known_answer_and_sign():
    # 50 pF up 1 uV and 0.8 pF down 10 uV: 50 aC - 8 aC
    assert spur.net_charge(50e-12, 0.25, 0.250001, 0.8e-12, 0.25, 0.24999) == pytest.approx(42e-18, rel=1e-6)


def test_net_charge_refuses():
    with pytest.raises(SpurError):
        spur.net_charge(0.0, 0.25, 0.26, 1e-12, 0.25, 0.25)
    with pytest.raises(SpurError):
        spur.net_charge(50e-12, math.nan, 0.26, 1e-12, 0.25, 0.25)


def test_secant_finds_zero_of_a_line():
    # charge falls 32 aC a picosecond and crosses zero at +6.5 ps
    def line(phase):
        return -32e-18 * (phase - 6.5e-12) / 1e-12
    phases = [0.0, 20e-12]
    assert spur.secant_phase(phases, [line(p) for p in phases]) == pytest.approx(6.5e-12, abs=1e-16)
    assert spur.secant_phase(phases[::-1], [line(p) for p in phases[::-1]]) == pytest.approx(6.5e-12, abs=1e-16)


def test_secant_refuses_flat_or_short():
    with pytest.raises(SpurError):
        spur.secant_phase([0.0, 1e-12], [5e-18, 5e-18])
    with pytest.raises(SpurError):
        spur.secant_phase([0.0], [5e-18])


def test_pump_currents_known_answer():
    # DN 8 uA and UP 6 uA over a 15 ps step, 20 aC taken out on time
    dn, up = spur.pump_currents(20e-18 - 120e-18, 20e-18, 20e-18 + 90e-18, 15e-12)
    assert dn == pytest.approx(8e-6, rel=1e-9)
    assert up == pytest.approx(6e-6, rel=1e-9)


def test_zero_charge_phase_side_and_sign():
    step = 15e-12
    # 20 aC taken out on time: the zero lies early, on DN's 8 uA slope, at -2.5 ps
    assert spur.zero_charge_phase(-100e-18, 20e-18, 110e-18, step) == pytest.approx(-2.5e-12, rel=1e-9)
    # 30 aC put in on time: the zero lies late, on UP's 6 uA slope, at +5 ps
    assert spur.zero_charge_phase(-150e-18, -30e-18, 60e-18, step) == pytest.approx(5e-12, rel=1e-9)
    # past the step the line carries on: 240 aC on 8 uA is -30 ps
    assert spur.zero_charge_phase(120e-18, 240e-18, 330e-18, step) == pytest.approx(-30e-12, rel=1e-9)


def test_zero_charge_phase_refuses():
    with pytest.raises(SpurError):
        # the charge falls on the early side, so no zero can be found there
        spur.zero_charge_phase(40e-18, 20e-18, 110e-18, 15e-12)
    with pytest.raises(SpurError):
        spur.zero_charge_phase(1e-18, 2e-18, 3e-18, 0.0)
    with pytest.raises(SpurError):
        spur.zero_charge_phase(1e-18, math.nan, 3e-18, 15e-12)


# STATISTICS
def test_three_sigma_known_answer():
    # mean -2, sample sigma 1: 2 + 3
    assert spur.three_sigma([-3.0, -2.0, -1.0]) == pytest.approx(5.0)
    assert spur.three_sigma([3.0, 2.0, 1.0]) == pytest.approx(5.0)


def test_three_sigma_refuses():
    with pytest.raises(SpurError):
        spur.three_sigma([1.0])
    with pytest.raises(SpurError):
        spur.three_sigma([1.0, math.nan, 2.0])


def test_relative_error_sign_and_scale():
    np.testing.assert_allclose(spur.relative_error_pct([8.8e-6, 7.2e-6], 8e-6), [10.0, -10.0])
    with pytest.raises(SpurError):
        spur.relative_error_pct([1.0], 0.0)


def test_worst_either_order():
    assert spur.worst({"i_up_int": 3.0, "i_dn_prop": 9.5}) == ("i_dn_prop", 9.5)
    assert spur.worst({"i_dn_prop": 9.5, "i_up_int": 3.0}) == ("i_dn_prop", 9.5)
    with pytest.raises(SpurError):
        spur.worst({})
    with pytest.raises(SpurError):
        spur.worst({"i_up_int": math.nan})


def test_tightest_bracket_takes_the_closest_sign_change():
    # the runs of the tt record at duty 0.52 that did not settle: the charge is not monotonic
    phases = [0.0, 22.31e-12, 20.28e-12, 21.01e-12]
    charges = [642.5e-18, -64.3e-18, 36.1e-18, 38.6e-18]
    assert spur.tightest_bracket(phases, charges) == (1, 3)


def test_tightest_bracket_without_a_sign_change():
    assert spur.tightest_bracket([0.0, 1e-12, 2e-12], [3e-18, 2e-18, 1e-18]) is None
    assert spur.tightest_bracket([], []) is None


def test_tightest_bracket_refuses_bad_input():
    with pytest.raises(spur.SpurError):
        spur.tightest_bracket([0.0, 1e-12], [1e-18])
    with pytest.raises(spur.SpurError):
        spur.tightest_bracket([0.0, math.nan], [1e-18, -1e-18])


def test_settled_spur_stops_on_a_narrow_sign_change(monkeypatch):
    from benches import spur as bench
    from measure.waveform import Trace

    # charge falling 50 aC a picosecond through zero at 21.6 ps, with the record's step noise
    noise = iter([0.0, -10e-18, 36e-18, 70e-18, -30e-18, 20e-18])

    def run(corner, folder, settings, duty, double_edge, phase, name, state):
        charge = -50e-18 * (phase - 21.6e-12) / 1e-12 + next(noise)
        return {"phase": phase, "charge": charge, "vctrl": Trace(np.zeros(2), np.zeros(2)), "start": 0.0, "cpu_s": 1.0, "points": 1,
                "vctrl_mean": 0.25}

    monkeypatch.setattr(bench, "spur_run", run)
    monkeypatch.setattr(bench, "pump_current", lambda corner, settings, double_edge: 14.4e-6)
    monkeypatch.setattr(bench, "pump_state", lambda corner, folder, settings, double_edge: {})
    monkeypatch.setattr(bench.spurs, "ripple_amplitudes", lambda *args: [1e-6])
    monkeypatch.setattr(bench.spurs, "largest_spur", lambda *args: "spur")
    found = bench.settled_spur("tt", None, {"kvco": 17e9}, 0.52, True)
    assert found["runs"] <= bench.SEARCH_RUNS
    assert abs(found["phase"] - 21.6e-12) <= bench.SETTLE_PHASE_PS * 1e-12


# WINDOW CHARGES AND HELD CURRENTS
def ringing_trace(level=2e-9, ring=2.4e-6, step=5e-12, stop=3e-9):
    """A held node's current: a level plus a pulse of 7 uA for 100 ps at 1 ns, ringing from step to step."""
    time = np.arange(0.0, stop + step / 2, step)
    current = np.full(len(time), level) + ring * (-1.0) ** np.arange(len(time))
    first = int(round(1.0e-9 / step))
    current[first:first + int(round(100e-12 / step))] += 7e-6
    return time, current


def test_window_charges_known_answer():
    # The ringing's pairs cancel over whole steps; the 100 ps pulse carries 700 aC. The trapezoid
    # puts half of the pulse's first and last steps at its edges (7 uA over 5 ps, 35 aC).
    time, current = ringing_trace()
    charges = spur.window_charges(time, current, [0.5e-9, 1.5e-9, 2.5e-9])
    np.testing.assert_allclose(charges, [700e-18 + 2e-9 * 1e-9, 2e-9 * 1e-9], atol=2.4e-6 * 5e-12 + 1e-21)
    assert charges[0] > 0


def test_window_charges_edge_between_points_reads_no_ringing():
    # an edge 2 ps after a point is taken at that point, so no half step of ringing is added
    time, current = ringing_trace(level=0.0)
    charges = spur.window_charges(time, current, [0.502e-9, 1.502e-9])
    assert abs(charges[0] - 700e-18) <= 2.4e-6 * 5e-12


def test_window_charges_refuses():
    time, current = ringing_trace()
    for edges in ([0.5e-9], [1.5e-9, 0.5e-9], [0.5e-9, 3.5e-9], [0.5e-9, math.nan], [1.0e-9, 1.001e-9]):
        with pytest.raises(SpurError):
            spur.window_charges(time, current, edges)
    with pytest.raises(SpurError):
        spur.window_charges(time[::-1], current, [0.5e-9, 1.5e-9])
    bad = current.copy()
    bad[10] = math.nan
    with pytest.raises(SpurError):
        spur.window_charges(time, bad, [0.5e-9, 1.5e-9])


def test_period_charge_adds_the_idle_current():
    # 0.2 nA of idle current over the 3 ns of a 4 ns period outside a 1 ns window: 0.6 aC
    assert spur.period_charge(5e-18, 0.2e-9, 1e-9, 4e-9) == pytest.approx(5.6e-18, rel=1e-12)
    assert spur.period_charge(5e-18, -0.2e-9, 1e-9, 2e-9) == pytest.approx(4.8e-18, rel=1e-12)
    for args in ((5e-18, 0.2e-9, 1e-9, 0.5e-9), (5e-18, 0.2e-9, 0.0, 2e-9), (math.nan, 0.2e-9, 1e-9, 2e-9)):
        with pytest.raises(SpurError):
            spur.period_charge(*args)


def test_held_currents_known_answer():
    # the tt part without mismatch, integral pump: 6.780 uA UP, 6.781 uA DN, 0.226 nA of leakage
    up, down = spur.held_currents(6.77989e-6, -6.78096e-6, 0.226e-9)
    assert up == pytest.approx(6.77989e-6 - 0.226e-9, rel=1e-12)
    assert down == pytest.approx(6.78096e-6 + 0.226e-9, rel=1e-12)
    # unequal currents come back in UP, DN order
    up, down = spur.held_currents(9e-6, -4.5e-6, 0.0)
    assert (up, down) == (pytest.approx(9e-6), pytest.approx(4.5e-6))


def test_held_currents_refuse_swapped_or_garbled_states():
    with pytest.raises(SpurError):
        spur.held_currents(-6.78e-6, 6.78e-6, 0.0)  # UP and DN states swapped
    with pytest.raises(SpurError):
        spur.held_currents(6.78e-6, 6.78e-6, 0.0)  # DN state read twice as UP
    with pytest.raises(SpurError):
        spur.held_currents(6.78e-6, math.nan, 0.0)


def test_seed_values_in_seed_order():
    np.testing.assert_array_equal(spur.seed_values({2: 4.0, 1: -3.0, 3: 1.5}, [1, 2, 3]), [-3.0, 4.0, 1.5])


def test_seed_values_missing_or_garbled_seed_fails():
    with pytest.raises(SpurError, match="seeds 2 have no result"):
        spur.seed_values({1: 1.0, 3: 2.0}, [1, 2, 3])
    with pytest.raises(SpurError, match="not a finite number"):
        spur.seed_values({1: 1.0, 2: math.inf}, [1, 2])
    with pytest.raises(SpurError, match="not a finite number"):
        spur.seed_values({1: 1.0, 2: "1.0e-12"}, [1, 2])


# ZERO-CHARGE PHASE FROM DC CURRENTS
def test_dc_slope_phase_takes_the_side_the_charge_points_to():
    # 30 aC taken out lies early on 14 uA of DN; 30 aC put in lies late on 15 uA of UP
    assert spur.dc_slope_phase(30e-18, 15e-6, 14e-6) == pytest.approx(-30e-18 / 14e-6)
    assert spur.dc_slope_phase(-30e-18, 15e-6, 14e-6) == pytest.approx(30e-18 / 15e-6)
    assert spur.dc_slope_phase(0.0, 15e-6, 14e-6) == 0.0


@pytest.mark.parametrize("args", [(1e-18, -1e-6, 1e-6), (1e-18, 1e-6, 0.0), (math.nan, 1e-6, 1e-6),
                                  (1e-18, math.inf, 1e-6)])
def test_dc_slope_phase_refuses_bad_currents(args):
    with pytest.raises(SpurError):
        spur.dc_slope_phase(*args)
