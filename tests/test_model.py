import math
import pathlib

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from gusedge import loopfilter
from model import loop, params, response

LSB = 0.4e-6
FLOOR = 1e-6
FILTER = {"r": 4.77e3, "c1": 50e-12, "c2": 0.81e-12}


def synthetic(kvco=20e9, dn_ratio=1.0, reset=50e-12, lag=0.0):
    """Parameters of a loop with a straight ring curve and flat pump currents: 4 GHz at 0.3 V in band 1,
    the ring following VCTRL through a bias pole of time constant lag."""
    grid = np.linspace(0.1, 0.45, 36)

    def flat(share, ratio):
        return {str(code): list(np.full(len(grid), (FLOOR + code * LSB * share) * ratio)) for code in (0, 16, 31)}

    pump = {"vctrl": list(grid), "codes": [0, 16, 31]}
    for mode, share in (("double_edge", 1.0), ("fallback", 0.25)):
        pump[mode] = {"int": {"up": flat(share, 1.0), "dn": flat(share, dn_ratio)},
                      "prop": {"up": flat(1.0, 1.0), "dn": flat(1.0, dn_ratio)}}
    bands = {str(b): [[v, 4e9 * 1.2 ** (1 - b) - kvco * 1.2 ** (1 - b) * (v - 0.3)] for v in (0.2, 0.3, 0.4)]
             for b in range(8)}
    return {"corner": "synthetic", "vdd": 0.7, "temp": 25, "rscale": 1.0, "cscale": 1.0,
            "ring": {"1": bands, "0.8": bands, "1.2": bands}, "pump": pump,
            "preset": {"levels_v": [0.345 - 0.023 * p for p in range(8)], "tau_s": 50e-9},
            "path": {"ref_rise_s": 44e-12, "ref_fall_s": 44e-12, "div_s": 44e-12, "ref_to_up_s": 33e-12,
                     "div_to_dn_s": 33e-12, "reset_s": reset},
            "filter": dict(FILTER), "lag": {"vctrl": [0.1, 0.45], "tau_s": [lag, lag]}}


def locked(parameters, **options):
    model = loop.Loop(parameters, **options)
    model.set_controls(en=1, band=1, n=8, icpi=16, icpp=16, preset=0)
    model.set_state(vi=0.30, vp=0.30, divider_in=1e-12)
    model.run_until(2e-6)
    return model


# FILTER
def test_filter_state_matches_integrated_charge():
    r, c1, c2 = FILTER["r"], FILTER["c1"], FILTER["c2"]
    into_vi, into_vp, span = -3e-6, 5e-6, 7e-9

    def slope(_, v):
        return [(into_vi + (v[1] - v[0]) / r) / c1, (into_vp - (v[1] - v[0]) / r) / c2]

    exact = solve_ivp(slope, (0, span), [0.30, 0.28], rtol=1e-10, atol=1e-13).y[:, -1]
    vi, vp = loop.filter_state(0.30, 0.28, into_vi, into_vp, r, c1, c2, span)
    assert vi == pytest.approx(exact[0], abs=1e-7)
    assert vp == pytest.approx(exact[1], abs=1e-7)
    # charge step: C1 dVI + C2 dVP is the charge put in
    assert c1 * (vi - 0.30) + c2 * (vp - 0.28) == pytest.approx((into_vi + into_vp) * span, rel=1e-9)


def test_filter_path_is_vp_along_the_segment():
    path = loop.filter_path(0.30, 0.28, 2e-6, -1e-6, 4.77e3, 50e-12, 0.81e-12)
    for s in (0.0, 1e-9, 5e-9):
        expected = loop.filter_state(0.30, 0.28, 2e-6, -1e-6, 4.77e3, 50e-12, 0.81e-12, s)[1]
        assert loop.vctrl_at(s, path) == pytest.approx(expected, abs=1e-12)


def test_fit_filter_recovers_values():
    f = np.logspace(4, 9, 51)
    s = 2j * np.pi * f
    r, c1, c2 = 4.77e3, 50e-12, 0.81e-12
    total, cs = c1 + c2, c1 * c2 / (c1 + c2)
    z_vi = 1 / (s * total * (1 + s * r * cs))
    z_vp = z_vi * (1 + s * r * c1)
    fitted = params.fit_filter(f, z_vp, z_vi)
    assert fitted["r"] == pytest.approx(r, rel=1e-3)
    assert fitted["c1"] == pytest.approx(c1, rel=1e-3)
    assert fitted["c2"] == pytest.approx(c2, rel=1e-3)
    with pytest.raises(params.ParameterError):
        params.fit_filter(f, z_vi, z_vp)


def test_read_columns_refuses_garbled_and_missing(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("0.1 1e-6 2e-6\n0.2 1e-6 2e-6\n0.3 1e-6 2e-6\n")
    assert params.read_columns(good, 2).shape == (3, 3)
    bad = tmp_path / "bad.dat"
    bad.write_text("0.1 1e-6 2e-6\n0.2 1e-6\n0.3 1e-6 2e-6\n")
    with pytest.raises(params.ParameterError):
        params.read_columns(bad, 2)
    with pytest.raises(params.ParameterError):
        params.read_columns(tmp_path / "none.dat", 2)


def preset_log(drift):
    lines = [f"level{p} = {0.35 - 0.03 * p:.6e}" for p in range(8)]
    lines += [f"early{p} = {0.35 - 0.03 * p + (drift if p == 5 else 0.0):.6e}" for p in range(8)]
    lines += ["start = 3.5e-01", "final = 1.4e-01", "t10 = 4.02e-07", "t90 = 4.46e-07", "model_preset done"]
    return "\n".join(lines) + "\n"


def test_preset_levels_read_and_drift_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(params.spicerun, "run", lambda deck, folder, name: preset_log(0.1e-3))
    found = params.preset_levels("tt", tmp_path)
    assert found["levels_v"][7] == pytest.approx(0.14)
    assert found["tau_s"] == pytest.approx(44e-9 / math.log(9.0))
    monkeypatch.setattr(params.spicerun, "run", lambda deck, folder, name: preset_log(-0.5e-3))
    with pytest.raises(params.ParameterError):
        params.preset_levels("tt", tmp_path)
    monkeypatch.setattr(params.spicerun, "run", lambda deck, folder, name: preset_log(0.0).replace("early3", "x"))
    with pytest.raises(params.spicerun.SimulationError):
        params.preset_levels("tt", tmp_path)
    monkeypatch.setattr(params.spicerun, "run",
                        lambda deck, folder, name: preset_log(0.0).replace("model_preset done", ""))
    with pytest.raises(params.ParameterError):
        params.preset_levels("tt", tmp_path)


def test_ring_points_split_into_parts_of_equal_time_points():
    windows = [params.vco.Window(0.0, stop * 1e-12, 1e-12) for stop in (9000, 3000, 8000, 2000, 7000, 1000)]
    groups = params.split_points(windows, 2)
    assert sorted(index for group in groups for index in group) == list(range(6))
    assert all(group == sorted(group) for group in groups)
    loads = [sum(windows[i].stop for i in group) for group in groups]
    assert max(loads) - min(loads) <= 1000e-12
    assert params.split_points(windows[:1], 4) == [[0]]
    assert params.split_points(windows, 1) == [list(range(6))]


def test_cscale_replaced_once():
    assert ".param cscale=0.8" in params.with_cscale("* x\n.param cscale=1.2\n", 0.8)
    with pytest.raises(params.ParameterError):
        params.with_cscale("* x\n.param rscale=1.2\n", 0.8)



# PULSE PATHS AND DETECTOR
PS = 1e-12
PATH_MEASURES = {"ref_rise": 44, "ref_fall": 45, "div_rise": 46, "ref_to_up": 33, "ref_to_up_lag": 35,
                 "div_to_dn": 34, "div_to_dn_lead": 38, "reset_up": 44, "reset_dn": 48}


def cells_from(monkeypatch, tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    monkeypatch.setattr(params.spicerun, "cells", lambda folder, drop=(), merged=False: path)


def test_steering_load_from_the_cells_file(monkeypatch, tmp_path, case):
    cells_from(monkeypatch, tmp_path, case("cp_steering.sp").read_text())
    load = params.steering_load(tmp_path)
    assert load.startswith(".param vsg_load=0.435 i_load=6.4e-06\n.subckt cp_steering UP UPB DN DNB VP VI ")
    assert "Nppdn VP DNB psp VDD pmos_slvt l=20n nfin=3" in load
    assert "Nnbias" not in load and "Nx " not in load


@pytest.mark.parametrize("gate, removed", [
    ("UP", ["Nnpup VP UP nsp VSS nmos_slvt l=20n nfin=8 $ a comment with DN in it\n",
            "Nniup VI UP nsi VSS nmos_slvt\n+ l=20n nfin=4\n"]),
    ("UPB", ["Nnpdum dummy_p UPB nsp VSS nmos_slvt l=20n nfin=8\n"]),
    ("DN", ["Nppdum dummy_p DN psp VDD pmos_slvt l=20n nfin=6\n"]),
    ("DNB", ["Nppdn VP DNB psp VDD pmos_slvt l=20n nfin=3\n"]),
])
def test_steering_load_missing_a_switch(monkeypatch, tmp_path, case, gate, removed):
    text = case("cp_steering.sp").read_text()
    for line in removed:
        assert line in text
        text = text.replace(line, "")
    cells_from(monkeypatch, tmp_path, text)
    with pytest.raises(params.ParameterError, match=rf"no pump device on {gate}$"):
        params.steering_load(tmp_path)


def test_steering_load_without_a_pump(monkeypatch, tmp_path, case):
    cells_from(monkeypatch, tmp_path, case("cp_steering.sp").read_text().replace(".subckt cp ", ".subckt cp2 "))
    with pytest.raises(params.ParameterError, match="no subcircuit cp"):
        params.steering_load(tmp_path)


def path_log(values):
    return "".join(f"{key} = {value * PS:.6e}\n" for key, value in values.items())


def test_pulse_paths_known_answer_and_load(monkeypatch, tmp_path, case):
    cells_from(monkeypatch, tmp_path, case("cp_steering.sp").read_text())
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        return path_log(PATH_MEASURES)
    monkeypatch.setattr(params.spicerun, "run", run)
    found = params.pulse_paths("tt", tmp_path)
    expected = {"ref_rise_s": 44, "ref_fall_s": 45, "div_s": 46, "ref_to_up_s": 34, "div_to_dn_s": 36, "reset_s": 46}
    assert found == pytest.approx({key: value * PS for key, value in expected.items()})
    deck = decks[0]
    assert deck.count(".subckt cp_steering ") == 1
    assert deck.index(".include ") < deck.index(".subckt cp_steering ") < deck.index("Xpfd ")
    assert "Xload UP UPB DN DNB VP VI dummy_p dummy_i nsp psp nsi psi VDD 0 cp_steering" in deck
    assert " MID " not in deck


@pytest.mark.parametrize("key, value", [("reset_dn", -3), ("div_rise", 1200), ("ref_to_up_lag", 0)])
def test_pulse_paths_refuses_a_delay_out_of_range(monkeypatch, tmp_path, case, key, value):
    cells_from(monkeypatch, tmp_path, case("cp_steering.sp").read_text())
    changed = dict(PATH_MEASURES, **{key: value})
    monkeypatch.setattr(params.spicerun, "run", lambda deck, folder, name: path_log(changed))
    with pytest.raises(params.ParameterError, match=key):
        params.pulse_paths("tt", tmp_path)


def test_pulse_paths_missing_measure(monkeypatch, tmp_path, case):
    cells_from(monkeypatch, tmp_path, case("cp_steering.sp").read_text())
    missing = {key: value for key, value in PATH_MEASURES.items() if key != "div_to_dn_lead"}
    monkeypatch.setattr(params.spicerun, "run", lambda deck, folder, name: path_log(missing))
    with pytest.raises(params.spicerun.SimulationError, match="div_to_dn_lead"):
        params.pulse_paths("tt", tmp_path)

# RING
def test_ring_curve_and_lock_point():
    curve = loop.ring_curve([(0.3, 4e9), (0.2, 6e9)])
    assert loop.ring_hz(0.25, curve) == pytest.approx(5e9)
    assert loop.ring_hz(0.1, curve) == pytest.approx(8e9)  # tangent past the measured end
    assert loop.lock_vctrl(curve, 4.5e9) == pytest.approx(0.275, abs=1e-9)
    quadratic = loop.ring_curve([(0.2, 6e9), (0.3, 4e9), (0.4, 3e9)])
    assert loop.ring_hz(0.4, quadratic) == pytest.approx(3e9)
    with pytest.raises(ValueError):
        loop.ring_curve([(0.2, 6e9), (0.2, 5e9)])


def test_ring_stops_with_enable_low():
    model = locked(synthetic())
    model.set_controls(en=0)
    events = model.run_until(model.time + 100e-9)
    assert not [event for event in events if event[1] == "divpre"]
    model.set_controls(en=1)
    events = model.run_until(model.time + 100e-9)
    assert len([event for event in events if event[1] == "divpre"]) == pytest.approx(50, abs=2)


# LOOP
def test_lock_and_duty_pairs():
    model = locked(synthetic(), duty=0.48)
    events = model.run_until(model.time + 1e-6)
    divpre = [when for when, name, _ in events if name == "divpre"]
    assert 8 * (len(divpre) - 1) / (divpre[-1] - divpre[0]) == pytest.approx(4e9, rel=1e-5)
    single = np.array([error for _, error, _ in model.comparisons[-20:]])
    # the falling edge comes 80 ps early, so single comparisons alternate about +-40 ps
    assert np.abs(single) == pytest.approx(np.full(20, 40e-12), abs=2e-12)
    assert abs(model.pair_errors[-1][1]) < 1e-12


def test_step_answer_has_the_loop_sign():
    parameters = synthetic()
    model = locked(parameters)
    twin = model.fork()
    errors = response.stepped(model, 50e-12, 10)
    # the reference moved earlier, so the divider is late (positive) and the ring speeds up
    assert errors[0] == pytest.approx(50e-12, rel=0.05)
    assert abs(errors[-1]) < errors[0] / 2
    twin.run_until(model.time)
    assert model.vctrl < twin.vctrl


def test_swapped_pump_is_caught():
    parameters = synthetic()
    pump = parameters["pump"]["double_edge"]
    for name in ("int", "prop"):
        pump[name]["up"], pump[name]["dn"] = pump[name]["dn"], pump[name]["up"]
    for code in ("0", "16", "31"):
        for name in ("int", "prop"):
            pump[name]["up"][code] = list(-np.array(pump[name]["up"][code]))
            pump[name]["dn"][code] = list(-np.array(pump[name]["dn"][code]))
    with pytest.raises(response.ResponseError):
        response.step_response(parameters, 1, 0.30, 16, 16)


def test_mismatch_gives_static_offset():
    # DN 10% strong: UP must stay on longer, so the reference leads by reset * 10%
    model = locked(synthetic(dn_ratio=1.1))
    offset = model.pair_errors[-1][1]
    assert offset == pytest.approx(0.1 * 50e-12 / 1.0, rel=0.15)


def test_preset_time_constant():
    model = loop.Loop(synthetic())
    model.set_controls(en=1, band=1, preset=1, psel=7)
    model.set_state(vi=0.345, vp=0.345)
    model.run_until(50e-9)
    level = 0.345 - 0.023 * 7
    assert model.vi - level == pytest.approx((0.345 - level) * math.exp(-1), rel=1e-6)


def test_fallback_compares_at_250mhz():
    model = locked(synthetic(), mode_de=False)
    before = len(model.comparisons)
    model.run_until(model.time + 1e-6)
    assert len(model.comparisons) - before == pytest.approx(250, abs=1)


# CLOSED LOOP
@pytest.mark.parametrize("mode_de, n, tolerance", [(True, 8, 0.03), (False, 4, 0.10)])
def test_bandwidth_against_continuous_time(mode_de, n, tolerance):
    peaking, bandwidth = response.closed_loop(synthetic(), 1, 0.30, 16, 16, n, mode_de)
    share = 1.0 if mode_de else 0.25
    ct = dict(FILTER, i_int=FLOOR + 16 * LSB * share, i_prop=FLOOR + 16 * LSB, kvco=20e9, n=8)
    assert bandwidth == pytest.approx(loopfilter.bandwidth_hz(ct), rel=tolerance)
    assert peaking == pytest.approx(loopfilter.peaking_db(ct), abs=0.1)


def test_peaking_bandwidth_refuses_unsettled():
    with pytest.raises(response.ResponseError):
        response.peaking_bandwidth(np.full(100, 1e-12), 2e-12, 4e-9)


@pytest.mark.parametrize("lag", [0.0, 3e-9])
def test_short_calls_match_one_long_call(lag):
    parameters = synthetic(lag=lag)
    whole = loop.Loop(parameters, duty=0.52, jitter=2e-12, seed=3)
    parts = loop.Loop(parameters, duty=0.52, jitter=2e-12, seed=3)
    for model in (whole, parts):
        model.set_controls(en=1, band=1, n=8, icpi=16, icpp=16)
        model.set_state(vi=0.302, vp=0.302, divider_in=0.3e-9)
    whole.run_until(400e-9)
    for k in range(1, 101):
        parts.run_until(4e-9 * k)
    assert len(whole.pair_errors) == len(parts.pair_errors) > 90
    assert np.allclose(np.array(whole.pair_errors), np.array(parts.pair_errors), rtol=0, atol=1e-15)
    # a split segment sums the ring phase over other Gauss intervals, so edges agree to far below 1 fs
    first = np.array([e[0] for e in whole.events if e[1] == "divpre"])
    second = np.array([e[0] for e in parts.events if e[1] == "divpre"])
    assert len(first) == len(second) and np.allclose(first, second, rtol=0, atol=1e-15)


# BIAS LAG
@pytest.mark.parametrize("tau_lag", [0.0, 1.5e-9, 3.3e-9])
def test_lagged_path_follows_its_equation(tau_lag):
    r, c1, c2 = FILTER["r"], FILTER["c1"], FILTER["c2"]
    vp_path = loop.filter_path(0.30, 0.28, 2e-6, -1e-6, r, c1, c2)
    # a lag equal to the filter's own time constant takes the nudged closed form
    for lag in (tau_lag, vp_path[3]):
        path = loop.lagged_path(vp_path, 0.29, lag)
        if lag == 0.0:
            assert [loop.vctrl_at(s, path) for s in (0.0, 2e-9)] == pytest.approx(
                [loop.vctrl_at(s, vp_path) for s in (0.0, 2e-9)], abs=1e-12)
            continue
        exact = solve_ivp(lambda s, v: [(loop.vctrl_at(s, vp_path) - v[0]) / lag], (0, 10e-9), [0.29],
                          t_eval=[0.0, 1e-9, 4e-9, 10e-9], rtol=1e-10, atol=1e-13).y[0]
        found = [loop.vctrl_at(s, path) for s in (0.0, 1e-9, 4e-9, 10e-9)]
        assert found == pytest.approx(list(exact), abs=2e-7)


def test_ring_follows_the_preset_step_through_the_lag():
    lag, level, start = 4e-9, 0.30, 0.25
    parameters = synthetic(lag=lag)
    model = loop.Loop(parameters)
    model.set_controls(en=1, band=1, n=8, preset=1, psel=2)
    level = parameters["preset"]["levels_v"][2]
    model.set_state(vi=start, vp=start, divider_in=0.1e-9)
    tau = parameters["preset"]["tau_s"]
    for t in (3e-9, 10e-9, 40e-9):
        model.run_until(t)
        expected = level + (start - level) * (tau * math.exp(-t / tau) - lag * math.exp(-t / lag)) / (tau - lag)
        assert model.vbias == pytest.approx(expected, abs=1e-7)
        assert model.vp == pytest.approx(level + (start - level) * math.exp(-t / tau), abs=1e-7)
        assert model.ring_hz() == pytest.approx(loop.ring_hz(expected, model.curve), rel=1e-6)
    # without the lag the ring takes VP itself
    plain = loop.Loop(parameters, bias_lag=False)
    plain.set_controls(en=1, band=1, n=8, preset=1, psel=2)
    plain.set_state(vi=start, vp=start, divider_in=0.1e-9)
    plain.run_until(10e-9)
    assert plain.vbias == pytest.approx(plain.vp, abs=1e-12)


def test_lag_is_read_at_vctrl_between_levels():
    parameters = synthetic()
    parameters["lag"] = {"vctrl": [0.2, 0.4], "tau_s": [1e-9, 3e-9]}
    assert response.lag_at(parameters, 0.25) == pytest.approx(1.5e-9)
    assert response.lag_at(parameters, 0.1) == pytest.approx(1e-9)
    assert response.lag_at(parameters, 0.5) == pytest.approx(3e-9)


@pytest.mark.parametrize("table", [None, {"vctrl": [0.1, 0.45]}, {"vctrl": [0.1, 0.45], "tau_s": [1e-9]},
                                   {"vctrl": [0.45, 0.1], "tau_s": [1e-9, 1e-9]},
                                   {"vctrl": [0.1, 0.45], "tau_s": [1e-9, math.nan]},
                                   {"vctrl": [0.1, 0.45], "tau_s": [1e-9, -1e-9]},
                                   {"vctrl": [0.1, 0.45], "tau_s": ["fast", 1e-9]}, "garbled"])
def test_missing_or_garbled_lag_table_refused(table):
    parameters = synthetic()
    if table is None:
        del parameters["lag"]
    else:
        parameters["lag"] = table
    with pytest.raises(ValueError, match="bias lag table"):
        loop.Loop(parameters)


def polynomial_peaking(values, tau_lag):
    """Peaking of the same loop from its transfer polynomials, N(s) / (N(s) + D(s))."""
    from scipy import signal

    r, c1, c2 = values["r"], values["c1"], values["c2"]
    cs = c1 * c2 / (c1 + c2)
    k = values["kvco"] / values["n"]
    numerator = np.array([k * values["i_prop"] * r * c1, k * (values["i_prop"] + values["i_int"])])
    denominator = np.polymul(np.polymul([(c1 + c2), 0, 0], [r * cs, 1]), [tau_lag, 1])
    _, answer = signal.freqs(numerator, np.polyadd(denominator, numerator), worN=2 * np.pi * np.logspace(4, 9, 4000))
    return float(20 * np.log10(np.abs(answer)).max())


@pytest.mark.parametrize("tau_lag", [0.0, 1.5e-9, 4e-9])
def test_continuous_time_lag_known_answer(tau_lag):
    values = dict(FILTER, i_int=FLOOR + 16 * LSB, i_prop=FLOOR + 16 * LSB, kvco=20e9, n=8)
    peaking, bandwidth = response.continuous(values, tau_lag)
    assert peaking == pytest.approx(polynomial_peaking(values, tau_lag), abs=0.01)
    if tau_lag == 0.0:
        assert peaking == pytest.approx(loopfilter.peaking_db(values), abs=0.01)
        assert bandwidth == pytest.approx(loopfilter.bandwidth_hz(values), rel=0.002)
    # the pole takes exactly atan(w tau) off the phase margin at the crossover, where it leaves the gain at one
    f = np.array([loopfilter.crossover(values)])
    lagged = loopfilter.open_loop(f, values) / (1 + 2j * np.pi * f * tau_lag)
    extra = np.degrees(np.angle(lagged / loopfilter.open_loop(f, values)))[0]
    assert extra == pytest.approx(-math.degrees(math.atan(2 * math.pi * f[0] * tau_lag)), abs=1e-9)


@pytest.mark.parametrize("mode_de, n", [(True, 8), (False, 4)])
def test_edge_by_edge_peaking_rises_with_the_lag_as_continuous_time_says(mode_de, n):
    share = 1.0 if mode_de else 0.25
    values = dict(FILTER, i_int=FLOOR + 16 * LSB * share, i_prop=FLOOR + 16 * LSB, kvco=20e9, n=8)
    plain, _ = response.closed_loop(synthetic(), 1, 0.30, 16, 16, n, mode_de)
    lagged, bandwidth = response.closed_loop(synthetic(lag=4e-9), 1, 0.30, 16, 16, n, mode_de)
    expected, expected_bandwidth = response.continuous(values, 4e-9)
    rise = expected - response.continuous(values, 0.0)[0]
    assert rise > 0.5
    assert lagged - plain == pytest.approx(rise, abs=0.1)
    assert lagged == pytest.approx(expected, abs=0.1)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=0.03)
    # the same loop run without its lag gives the old answer
    assert response.closed_loop(synthetic(lag=4e-9), 1, 0.30, 16, 16, n, mode_de, bias_lag=False)[0] == \
        pytest.approx(plain, abs=1e-6)


# BIAS LAG MEASUREMENT
def one_pole(frequency, tau, static=0.98):
    return static / (1 + 2j * np.pi * np.asarray(frequency) * tau)


def test_fit_lag_known_answer_and_refusals():
    f = np.logspace(5, 9, 161)
    tau, static, phase_error, gain_error = params.fit_lag(f, one_pole(f, 2.0e-9))
    assert tau == pytest.approx(2.0e-9, rel=1e-4) and static == pytest.approx(0.98, rel=1e-6)
    assert phase_error < 0.1 and gain_error < 0.01
    phase_12, phase_25, corner = params.lag_figures(f, one_pole(f, 1e-9), 0.98)
    assert phase_12 == pytest.approx(-math.degrees(math.atan(2 * math.pi * 12e6 * 1e-9)), abs=0.01)
    assert phase_25 == pytest.approx(-math.degrees(math.atan(2 * math.pi * 25e6 * 1e-9)), abs=0.01)
    assert corner == pytest.approx(1 / (2 * math.pi * 1e-9), rel=0.01)
    # two poles at 20 MHz are no single pole
    _, _, phase_error, _ = params.fit_lag(f, one_pole(f, 8e-9) / (1 + 2j * np.pi * f * 8e-9))
    assert phase_error > params.LAG_MAX_PHASE_ERROR_DEG
    # inverted, short or out of span
    with pytest.raises(params.ParameterError, match="does not follow"):
        params.fit_lag(f, -one_pole(f, 2e-9))
    with pytest.raises(params.ParameterError):
        params.fit_lag(f[:2], one_pole(f[:2], 2e-9))
    with pytest.raises(params.ParameterError, match="misses the fit span"):
        params.fit_lag(f[f < 20e6], one_pole(f[f < 20e6], 2e-9))


def lag_run(monkeypatch, response_of, finish=True, garble=None):
    def run(deck, folder, name):
        assert deck.count(" ac 1") == 1 and deck.count("\nac dec ") == len(params.LAG_VSG)
        f = np.logspace(5, 9, 161)
        pathlib.Path(folder).mkdir(parents=True, exist_ok=True)
        for index, vsg in enumerate(params.LAG_VSG):
            answer = response_of(f, vsg)
            lines = [f"{x:.8e} {a.real:.8e} {a.imag:.8e} 1.0 0.0" for x, a in zip(f, answer)]
            if garble == index:
                lines[40] = lines[40].rsplit(" ", 1)[0]
            if garble != ("missing", index):
                (pathlib.Path(folder) / f"lag_{index}.dat").write_text("\n".join(lines) + "\n")
        return "lag done\n" if finish else ""
    monkeypatch.setattr(params.spicerun, "run", run)
    monkeypatch.setattr(params, "corner_values", lambda corner: {"vdd": 0.7})
    monkeypatch.setattr(params.vco, "deck", lambda *args: "* ring\nVcontrol VDD control 0.435\n.control\n.endc\n.end\n")


def test_bias_lag_known_answer(monkeypatch, tmp_path):
    lag_run(monkeypatch, lambda f, vsg: one_pole(f, 10e-9 * (vsg - 0.2)))
    found = params.bias_lag("tt", tmp_path)
    assert found["vctrl"] == sorted(found["vctrl"]) and len(found["vctrl"]) == len(params.LAG_VSG)
    assert found["vsg"][0] == max(params.LAG_VSG) and found["vctrl"][0] == pytest.approx(0.7 - found["vsg"][0])
    for vsg, tau in zip(found["vsg"], found["tau_s"]):
        assert tau == pytest.approx(10e-9 * (vsg - 0.2), rel=1e-4)


@pytest.mark.parametrize("fault", ["unfinished", "garbled", "missing", "two poles"])
def test_bias_lag_refusals(monkeypatch, tmp_path, fault):
    response_of = (lambda f, vsg: one_pole(f, 8e-9) / (1 + 2j * np.pi * f * 8e-9)) if fault == "two poles" else \
        (lambda f, vsg: one_pole(f, 1e-9))
    garble = {"garbled": 3, "missing": ("missing", 5)}.get(fault)
    lag_run(monkeypatch, response_of, finish=fault != "unfinished", garble=garble)
    with pytest.raises(params.ParameterError):
        params.bias_lag("tt", tmp_path)


def modulated_ring(tau, drift=0.0):
    """A 5 GHz ring that slows by 14 GHz/V of VCTRL seen through a pole tau, VCTRL moved by the check's sines."""
    time = np.arange(0.0, params.CHECK_STOP_S, 0.5e-12)
    on = time >= params.CHECK_START_S
    vctrl = np.full_like(time, 0.165)
    seen = np.zeros_like(time)
    for hz in params.CHECK_HZ:
        w = 2 * np.pi * hz
        late = time[on] - params.CHECK_START_S
        vctrl[on] += params.CHECK_AMPLITUDE_V * np.sin(w * late)
        pole = 1 / (1 + 1j * w * tau)
        seen[on] += params.CHECK_AMPLITUDE_V * abs(pole) * np.sin(w * late + np.angle(pole))
    frequency = 5e9 - 14e9 * seen - 5e9 * drift * np.clip((params.CHECK_START_S - time) / 8e-9, 0, 1)
    phase = np.cumsum(frequency) * 0.5e-12
    return time, 0.3 * np.sin(2 * np.pi * phase), vctrl, vctrl - 0.01


def test_lag_check_reads_a_known_ring():
    ring, bias, mean = params.ring_response(*modulated_ring(1.5e-9))
    for hz, found in zip(params.CHECK_HZ, ring):
        assert abs(found) == pytest.approx(14e9 / math.hypot(1, 2 * math.pi * hz * 1.5e-9), rel=0.01)
        assert math.degrees(np.angle(found)) == pytest.approx(-math.degrees(math.atan(2 * math.pi * hz * 1.5e-9)),
                                                              abs=0.3)
    assert all(abs(b - 1) < 1e-6 for b in bias)
    assert mean == pytest.approx(5e9, rel=1e-3)


def test_lag_check_refuses_an_unsettled_or_stopped_ring():
    with pytest.raises(params.ParameterError, match="not settled"):
        params.ring_response(*modulated_ring(1.5e-9, drift=0.01))
    time, diff, vctrl, vbp = modulated_ring(1.5e-9)
    with pytest.raises(params.ParameterError, match="no oscillation"):
        params.ring_response(time, diff * 0.1, vctrl, vbp)
