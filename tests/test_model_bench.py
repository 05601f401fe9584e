import json
import math

import pytest

from benches import model as bench
from model import loop
from tests.test_model import synthetic


def test_keep_worst_both_orders():
    for values in ((1.2, 0.7), (0.7, 1.2)):
        worst = {"high": (-math.inf, None), "low": (math.inf, None)}
        for value in values:
            bench.keep_worst(worst, "high", value, f"case {value}", larger=True)
            bench.keep_worst(worst, "low", value, f"case {value}", larger=False)
        assert worst["high"] == (1.2, "case 1.2")
        assert worst["low"] == (0.7, "case 0.7")


def test_calibrations_pick_a_bracketing_band():
    parameters = synthetic()
    curves = loop.ring_table(parameters, 1.0)
    levels = parameters["preset"]["levels_v"]
    found = bench.calibrations(curves, levels, 8, True)
    assert None not in found
    for band, psel, icpi, icpp in found:
        slow, fast = (loop.ring_hz(levels[0], curves[band]), loop.ring_hz(levels[-1], curves[band]))
        assert slow <= 4e9 <= fast
        assert 0 <= psel <= 7 and 1 <= icpi <= 31 and 1 <= icpp <= 31


def test_no_band_is_reported():
    parameters = synthetic()
    curves = loop.ring_table(parameters, 1.0)
    # every band far too slow
    slow = {band: curve * [1, 1, 0.1, 1, 1] for band, curve in curves.items()}
    for band in slow:
        slow[band][0:2] *= 0.1
    assert bench.calibrations(slow, parameters["preset"]["levels_v"], 8, True) == {None}


def test_adjacent_step_settles():
    parameters = synthetic()
    curves = loop.ring_table(parameters, 1.0)
    levels = parameters["preset"]["levels_v"]
    before = sorted(bench.calibrations(curves, levels, 7, True))[0]
    start = (before[0], bench.lock_point(curves[before[0]], 7), before[2], before[3])
    choice = sorted(bench.calibrations(curves, levels, 8, True))[0]
    settled, confirm = bench.settle_case(parameters, True, 7, 8, 0.5, 1.0, 1.0, (1.0, 1.0), start, choice)
    # preset and confirm take 0.364 us; lock follows
    assert 0.364e-6 < settled < 1.5e-6
    assert confirm == pytest.approx(32, abs=3)


# RTL SETTLING
ICARUS = pytest.mark.skipif(bench.shutil.which("iverilog") is None, reason="Icarus missing")


def test_phases_cover_every_choice():
    parameters = synthetic()
    curves = loop.ring_table(parameters, 1.0)
    levels = parameters["preset"]["levels_v"]
    found = bench.calibration_phases(curves, levels, 6, False)
    assert set(found) == bench.calibrations(curves, levels, 6, False)
    assert sorted(phase for phases in found.values() for phase in phases) == list(bench.COUNT_PHASES)


def corner(duty, phase=0.25):
    return {"duty": duty, "r": 0.8, "c": 1.2, "pump_scale": [0.88, 1.12], "count_phase": phase}


def test_walk_corners_keep_each_distinct_one_once():
    steps = {step: (1e-6, "", corner(0.48)) for step in bench.WALK}
    steps[(5, 4)] = (1.2e-6, "", corner(0.52))
    steps[(4, 5)] = (1.1e-6, "", corner(0.48, phase=0.5))
    assert bench.walk_corners(steps) == [corner(0.48), corner(0.52), corner(0.48, phase=0.5)]


def test_fallback_walks_differing_in_duty_alone_are_one():
    steps = {step: (1e-6, "", corner(0.48)) for step in bench.WALK}
    steps[(5, 4)] = (1.2e-6, "", corner(0.52))
    steps[(4, 5)] = (1.1e-6, "", corner(0.50, phase=0.5))
    assert bench.walk_corners(steps, mode_de=False) == [corner(0.48), corner(0.50, phase=0.5)]
    assert bench.walk_corners(steps, mode_de=True) == [corner(0.48), corner(0.52), corner(0.50, phase=0.5)]


def test_walk_groups_balance_the_model_time():
    walks = [(0, True, "a"), (1, True, "b"), (2, False, "c"), (3, False, "d"), (4, False, "e")]
    groups = bench.walk_groups(walks, 2)
    assert sorted(walk for group in groups for walk in group) == walks
    assert all(group == sorted(group) for group in groups)
    loads = [sum(bench.RUN_S[mode_de] for _, mode_de, _ in group) for group in groups]
    assert max(loads) - min(loads) <= bench.RUN_S[False]
    assert bench.walk_groups(walks[:1], 4) == [walks[:1]]
    assert bench.walk_groups([], 2) == []


def test_walk_case_scales_from_the_corner_own_r_and_c():
    case = bench.walk_case({"rscale": 1.25, "cscale": 0.8}, False, corner(0.52))
    assert case["r_scale"] == pytest.approx(0.64)
    assert case["c_scale"] == pytest.approx(1.5)
    assert case["mode_de"] is False and case["duty"] == 0.52 and case["count_phase"] == 0.25


def walk_file(path, settled, mode_de=True):
    import json
    steps = [{"from": a, "to": b, "settled_s": value, "band": 3, "psel": 4, "icpi": 18, "icpp": 18}
             for (a, b), value in zip(bench.WALK, settled)]
    path.write_text(json.dumps({"case": {"mode_de": mode_de}, "steps": steps}))
    return path


def test_walk_result_known_answer(tmp_path):
    settled = [0.6e-6, 0.7e-6, 0.8e-6, 0.5e-6, None, 0.9e-6, 0.6e-6, 0.4e-6]
    found = bench.parse_walk(walk_file(tmp_path / "walk.json", settled), True)
    assert found[(5, 4)][0] == 0.5e-6 and found[(4, 5)][0] == math.inf
    assert found[(6, 7)][1]["band"] == 3


@pytest.mark.parametrize("settled, mode_de", [
    ([0.6e-6] * 7, True),
    ([0.6e-6] * 7 + ["0.6"], True),
    ([0.6e-6] * 7 + [-1e-9], True),
    ([0.6e-6] * 8, False),
])
def test_walk_results_that_give_no_figure(tmp_path, settled, mode_de):
    with pytest.raises(bench.BenchError):
        bench.parse_walk(walk_file(tmp_path / "walk.json", settled), mode_de)


def test_walk_result_missing_or_garbled(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.parse_walk(tmp_path / "walk.json", True)
    (tmp_path / "walk.json").write_text('{"case": {"mode_de": true}, "steps": [')
    with pytest.raises(bench.BenchError):
        bench.parse_walk(tmp_path / "walk.json", True)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_rtl_settling_keeps_the_worst_walk(monkeypatch, tmp_path, order):
    walks = [{step: (0.6e-6, {"band": 1, "psel": 2, "icpi": 3, "icpp": 4}) for step in bench.WALK} for _ in range(2)]
    walks[1][(6, 5)] = (1.3e-6, {"band": 5, "psel": 2, "icpi": 3, "icpp": 4})
    walks = [walks[index] for index in order]
    monkeypatch.setattr(bench.shutil, "which", lambda tool: "/usr/bin/" + tool)
    monkeypatch.setattr(bench, "run_walk", lambda folder, params, case, index: walks[index])
    steps = {step: (1e-6, "", corner(0.48)) for step in bench.WALK}
    steps[(4, 5)] = (1.1e-6, "", corner(0.52))
    (settled, text), count = bench.rtl_settling(tmp_path, tmp_path / "params.json", {"rscale": 1.0, "cscale": 1.0},
                                                True, steps, [])
    assert count == 2 and settled == 1.3e-6
    assert "N 6 to 5" in text and "band 5" in text


def test_rtl_settling_without_icarus(monkeypatch, tmp_path):
    monkeypatch.setattr(bench.shutil, "which", lambda tool: None)
    steps = {step: (1e-6, "", corner(0.48)) for step in bench.WALK}
    with pytest.raises(bench.BenchError):
        bench.build_walks(tmp_path)
    with pytest.raises(bench.BenchError):
        bench.rtl_settling(tmp_path, tmp_path / "params.json", {"rscale": 1.0, "cscale": 1.0}, True, steps, [])


@ICARUS
def test_walk_without_a_build(tmp_path):
    with pytest.raises(bench.BenchError, match="failed"):
        bench.run_walk(tmp_path, tmp_path / "params.json", bench.walk_case({"rscale": 1, "cscale": 1}, True, corner(0.5)), 0)


@ICARUS
def test_walk_that_times_out(monkeypatch, tmp_path):
    # The walk's process is one that outlives the time-out: a walk without a build fails within
    # about a second, so on a fast machine it ended before a 1 s time-out.
    started = bench.subprocess.Popen
    monkeypatch.setattr(bench.subprocess, "Popen", lambda command, **kwargs: started(["sleep", "60"], **kwargs))
    monkeypatch.setattr(bench, "WALK_TIMEOUT_S", 1)
    with pytest.raises(bench.BenchError, match="timed out"):
        bench.run_walk(tmp_path, tmp_path / "params.json", bench.walk_case({"rscale": 1, "cscale": 1}, True, corner(0.5)), 0)
    assert not (tmp_path / "walk_0.json").exists()


@ICARUS
def test_walk_that_crashes(tmp_path):
    # no parameters file: the cocotb module can't load the model
    bench.build_walks(tmp_path)
    with pytest.raises(bench.BenchError, match="failed"):
        bench.run_walk(tmp_path, tmp_path / "params.json", bench.walk_case({"rscale": 1, "cscale": 1}, True, corner(0.5)), 0)


# BENCH'S MAIN, WITH THE SWEEPS STUBBED
LAG = {"vsg": [0.5, 0.37], "vctrl": [0.2, 0.33], "tau_s": [1.05e-9, 0.95e-9], "static": [0.988, 0.995],
       "phase_12_deg": [-4.5, -4.1], "phase_25_deg": [-9.4, -8.6], "corner_hz": [184e6, 232e6],
       "phase_error_deg": [0.2, 0.4], "gain_error_db": [0.1, 0.2]}


def stub_sweeps(monkeypatch, tmp_path):
    """Parameters file and stand-ins for the closed-loop and settling sweeps; main then runs in a moment."""
    params = tmp_path / "given.json"
    params.write_text(json.dumps({"corner": "tt", "vdd": 0.7, "rscale": 1.0, "cscale": 1.0, "lag": LAG}))
    worst = {"peaking": (1.25, "case p"), "low": (14.0e6, "case l"), "high": (22.0e6, "case h")}
    monkeypatch.setattr(bench, "closed_cases", lambda parameters, mode_de, log, bias_lag=True: worst)
    monkeypatch.setattr(bench, "continuous_check", lambda parameters, mode_de: "agrees")
    steps = {step: (1e-6, "case s", corner(0.5)) for step in bench.WALK}
    monkeypatch.setattr(bench, "settle_cases", lambda parameters, mode_de, log: steps)
    return params


@pytest.mark.parametrize("failing", ["de", "fb"])
def test_failed_walk_leaves_its_settling_row_out_and_keeps_the_others(monkeypatch, tmp_path, capsys, failing):
    params = stub_sweeps(monkeypatch, tmp_path)
    monkeypatch.setattr(bench, "build_walks", lambda folder: None)
    monkeypatch.setattr(bench.shutil, "which", lambda tool: "/usr/bin/" + tool)
    record = {"band": 1, "psel": 2, "icpi": 3, "icpp": 4}

    def walks(folder, params_path, listed):
        return {index: bench.BenchError(f"RTL walk {index} failed: codes differ")
                if case["mode_de"] == bench.MODES[failing] else {step: (1.5e-6, record) for step in bench.WALK}
                for index, case in listed}

    monkeypatch.setattr(bench, "run_walks", walks)
    assert bench.main(["--params", str(params), "--folder", str(tmp_path / "run")]) == 0
    out = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.out.splitlines() if " = " in line and not line.startswith("#"))
    kept = "fb" if failing == "de" else "de"
    assert figures[f"peaking_{failing}_db"] == "1.2500" and figures[f"bw_{failing}_min_mhz"] == "14.0000"
    assert figures[f"settle_{kept}_us"] == "1.5000"
    assert f"settle_{failing}_us" not in figures
    index = 0 if failing == "de" else 1
    assert f"settle_{failing}_us not measured: RTL walk {index} failed" in out.out
    assert "not measured" in out.err


def test_walks_that_do_not_build_leave_both_settling_rows_out(monkeypatch, tmp_path, capsys):
    params = stub_sweeps(monkeypatch, tmp_path)
    monkeypatch.setattr(bench.shutil, "which", lambda tool: None)
    assert bench.main(["--params", str(params), "--folder", str(tmp_path / "run")]) == 0
    out = capsys.readouterr().out
    assert "settle_de_us =" not in out and "settle_fb_us =" not in out
    assert "peaking_de_db = 1.2500" in out and "peaking_fb_db = 1.2500" in out
    assert out.count("not measured: Icarus") == 2


@pytest.mark.parametrize("lag", [None, {"vctrl": [0.2, 0.33]}, dict(LAG, tau_s=[1e-9]), dict(LAG, vctrl=[0.33, 0.2]),
                                 dict(LAG, tau_s=["x", 1e-9]), dict(LAG, tau_s=[-1e-9, 1e-9])])
def test_missing_or_garbled_lag_table_fails_the_bench(monkeypatch, tmp_path, capsys, lag):
    params = stub_sweeps(monkeypatch, tmp_path)
    given = json.loads(params.read_text())
    if lag is None:
        del given["lag"]
    else:
        given["lag"] = lag
    params.write_text(json.dumps(given))
    monkeypatch.setattr(bench.shutil, "which", lambda tool: None)
    assert bench.main(["--params", str(params), "--folder", str(tmp_path / "run")]) == 1
    assert "bias lag table" in capsys.readouterr().err
