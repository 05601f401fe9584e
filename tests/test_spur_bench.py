import math

import numpy as np
import pytest

from benches import spur

UA = 1e-6
AC = 1e-18
STEP = spur.BALANCE_STEP


def mode(up=(7 * UA, 8 * UA), down=(6 * UA, 8 * UA), zero=(20 * AC, 10 * AC), idle=(0.0, 0.0), count=3):
    """One mode of a part: held currents and the comparisons' charges (on time, early, late, in the
    deck's order) of the integral and proportional pumps; count 1 keeps the on-time one, as a seed's deck."""
    found = {"dc": {}, "charges": {}, "dummy_move": 0.0}
    for index, pump in enumerate(spur.PUMPS):
        found["dc"][pump] = (up[index] + idle[index], idle[index] - down[index], idle[index])
        found["charges"][pump] = (zero[index], zero[index] - down[index] * STEP, zero[index] + up[index] * STEP)[:count]
    return found


# ONE PART
def test_balance_figures_known_answer():
    figures = spur.balance_figures({True: mode(), False: mode()}, True)
    assert figures["i_up_int"] == pytest.approx(7 * UA) and figures["i_dn_int"] == pytest.approx(6 * UA)
    assert figures["q_up_int"] == pytest.approx(7 * UA) and figures["q_dn_int"] == pytest.approx(6 * UA)
    assert figures["i_up_prop"] == pytest.approx(8 * UA) and figures["q_dn_prop"] == pytest.approx(8 * UA)
    # 30 aC taken out on time lies early, on the two DN currents' 14 uA
    assert figures["offset"] == pytest.approx(-30 * AC / (14 * UA), rel=1e-9)
    assert figures["offset_three"] == pytest.approx(figures["offset"], rel=1e-9)


def test_seed_figures_from_the_on_time_comparison_and_dc_currents():
    figures = spur.balance_figures({True: mode(count=1)}, True)
    assert figures["offset"] == pytest.approx(-30 * AC / (14 * UA), rel=1e-9)
    assert figures["i_dn_prop"] == pytest.approx(8 * UA)
    assert "offset_three" not in figures and "q_up_int" not in figures
    # put in on time lies late, on the two UP currents' 15 uA
    late = spur.balance_figures({True: mode(zero=(-20 * AC, -10 * AC), count=1)}, True)
    assert late["offset"] == pytest.approx(30 * AC / (15 * UA), rel=1e-9)


def test_seed_figures_catch_a_factor_of_two_in_the_dc_currents():
    # DN currents twice as large halve the early offset
    figures = spur.balance_figures({True: mode(down=(12 * UA, 16 * UA), count=1)}, True)
    assert figures["offset"] == pytest.approx(-30 * AC / (28 * UA), rel=1e-9)


def test_balance_figures_refuse_two_charges():
    part = mode()
    part["charges"]["int"] = part["charges"]["int"][:2]
    with pytest.raises(spur.BenchError):
        spur.balance_figures({True: part}, True)


def test_balance_figures_put_in_lies_late():
    # 30 aC put in on time lies late, on the two UP currents' 15 uA
    figures = spur.balance_figures({True: mode(zero=(-20 * AC, -10 * AC))}, True)
    assert figures["offset"] == pytest.approx(30 * AC / (15 * UA), rel=1e-9)


def test_balance_figures_idle_current_over_the_mode_period():
    # 1 nA of idle current into VI over 3 ns of fallback's 4 ns, 1 ns of double-edge's 2 ns
    part = {True: mode(zero=(0.0, 0.0), idle=(-1e-9, 0.0)), False: mode(zero=(0.0, 0.0), idle=(-1e-9, 0.0))}
    fallback, double_edge = spur.balance_figures(part, False), spur.balance_figures(part, True)
    assert fallback["offset"] == pytest.approx(3 * AC / (15 * UA), rel=1e-6)
    assert double_edge["offset"] == pytest.approx(1 * AC / (15 * UA), rel=1e-6)
    assert fallback["i_up_int"] == pytest.approx(7 * UA) and fallback["i_dn_int"] == pytest.approx(6 * UA)


def test_balance_figures_refuse_swapped_states():
    part = mode()
    part["dc"]["int"] = (part["dc"]["int"][1], part["dc"]["int"][0], 0.0)
    with pytest.raises(spur.spurs.SpurError):
        spur.balance_figures({True: part}, True)


def test_agreement_sign_and_scale():
    figures = spur.balance_figures({True: mode(), False: mode()}, True)
    reference = {True: figures, False: dict(figures, q_up_int=7.7 * UA, q_dn_prop=4 * UA)}
    found = spur.agreement(reference)
    assert found[True, "i_up_int"] == pytest.approx(0.0, abs=1e-9)
    assert found[False, "i_up_int"] == pytest.approx(10.0)
    assert found[False, "i_dn_prop"] == pytest.approx(-50.0)


# LOG LINES
def test_echoed_reads_the_numbers():
    log = "dc_m1_s1 = 6.77989E-06 7.64111E-06\nstate_m1 = 9.6E-07 9.7E-07 0.246 0.2466\n"
    assert spur.echoed(log, "dc_m1_s1", 2) == [6.77989e-6, 7.64111e-6]
    assert spur.echoed(log, "state_m1", 4)[2] == 0.246


@pytest.mark.parametrize("log", ["dc_m1_s1 =  \n", "dc_m1_s1 = 6.7E-06\n", "dc_m1_s1 = 6.7E-06 nan\n",
                                 "dc_m0_s1 = 6.7E-06 7.6E-06\n", "dc_m1_s1 = 6.7E-06 7.6E-0x6\n"])
def test_echoed_missing_or_garbled_line_fails(log):
    with pytest.raises(spur.BenchError):
        spur.echoed(log, "dc_m1_s1", 2)


# DECK
def test_balance_deck_sets_one_mode_and_the_seed():
    settings = {"vctrl": 0.247, "codes": {True: (17, 19), False: (16, 20)}, "detector_cells": "cells.spice"}
    deck = spur.balance_deck("tt", settings, 7, True)
    lines = deck.splitlines()
    assert lines[1] == ".option seed=7" and deck.count("seed=") == 1
    assert "de=1 icpi=17 icpp=19" in deck and "vctrl=0.24700" in deck
    assert f"step={STEP * 1e12:g}p" in deck and "mm=1" in deck and "comparisons=1" in deck
    assert "tran 1p $&stop 0 2.5p" in deck
    fallback = spur.balance_deck("ff_cold", settings, None, False)
    assert "de=0 icpi=16 icpp=20" in fallback and "mm=0" in fallback and "seed=" not in fallback
    assert "comparisons=3" in fallback and "tran 1p $&stop 0 1.25p" in fallback
    assert "abstol=1e-11" in fallback and "abstol" not in deck


def test_balance_deck_powers_the_detector_from_its_own_ramp():
    settings = {"vctrl": 0.247, "codes": {True: (17, 19), False: (16, 20)}, "detector_cells": "cells.spice"}
    deck = spur.balance_deck("tt", settings, 3, True)
    assert "xpfd ref div up upb dn dnb phok vddpfd 0 pfd" in deck
    assert "vpfd vddpfd 0 pwl(0 0 20p 0 60p {vdd})" in deck


def test_balance_deck_code_bits():
    # the deck's own bit expressions, evaluated as ngspice's floor() does
    text = (spur.DECKS / "spur_balance.sp").read_text()
    for code in (1, 16, 17, 19, 30, 31):
        bits = []
        for bit in range(5):
            line = next(line for line in text.splitlines() if line.startswith(f"vi{bit} "))
            expression = line.split("{", 1)[1].rsplit("}", 1)[0].replace("icpi", str(code)).replace("vdd", "1")
            bits.append(int(eval(expression, {"floor": lambda value: value // 1})))
        assert sum(bit << index for index, bit in enumerate(bits)) == code


# SEEDS
def stats(offsets=None, errors=None, failed=None, agreement=2.0):
    offsets = offsets or {True: 30.0, False: 45.0}
    errors = {**{(flag, key): 10.0 for flag in spur.MODES for key in spur.CURRENTS},
              **(errors or {(True, "i_up_int"): 40.0, (False, "i_dn_prop"): 90.0})}
    nominal = spur.balance_figures({True: mode(), False: mode()}, True)
    return {"nominal": {True: nominal, False: nominal}, "method": {flag: 0.0 for flag in spur.MODES},
            "agreement": {(flag, key): agreement for flag in spur.MODES for key in spur.CURRENTS},
            "failed": failed or {}, "ran": list(range(1, 51)), "repeat_checked": True, "cpu_s": 1.0, "runs": 52,
            "retried": [], "drifting": {True: [], False: [4]},
            "offsets_ps": {flag: np.array([offsets[flag] / 3, -offsets[flag] / 3]) for flag in spur.MODES},
            "offset_3sigma_ps": offsets, "errors": errors}


def figure_lines(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


@pytest.mark.parametrize("offsets", [{True: 30.0, False: 45.0}, {True: 45.0, False: 30.0}])
def test_report_takes_the_worse_mode_either_order(capsys, offsets):
    assert spur.report_seeds("tt", stats(offsets=offsets)) == 0
    assert figure_lines(capsys.readouterr().out)["offset_3sigma_ps"] == "45.000"


@pytest.mark.parametrize("errors", [{(True, "i_up_int"): 40.0, (False, "i_dn_prop"): 90.0},
                                    {(False, "i_dn_prop"): 40.0, (True, "i_up_int"): 90.0}])
def test_report_takes_the_largest_pump_error_either_order(capsys, errors):
    assert spur.report_seeds("tt", stats(errors=errors)) == 0
    assert figure_lines(capsys.readouterr().out)["pump_error_3sigma_pct"] == "90.000"


def test_report_failed_seed_prints_it_and_no_figure(capsys):
    assert spur.report_seeds("tt", stats(failed={8: "Transient op failed"})) == 1
    text = capsys.readouterr().out
    assert "seed 8 failed: Transient op failed" in text and "seeds 8 failed" in text
    assert "offset_3sigma_ps =" not in text and "pump_error_3sigma_pct =" not in text


@pytest.mark.parametrize("value", [10.5, -10.5, math.nan])
def test_report_agreement_miss_fails_the_bench(capsys, value):
    found = stats()
    found["agreement"][False, "i_up_int"] = value
    assert spur.report_seeds("tt", found) == 1
    assert "offset_3sigma_ps =" not in capsys.readouterr().out


@pytest.mark.parametrize("value", [0.3e-12, -0.3e-12, math.nan])
def test_report_method_miss_fails_the_bench(capsys, value):
    found = stats()
    found["method"][True] = value
    assert spur.report_seeds("tt", found) == 1
    text = capsys.readouterr().out
    assert "offset_3sigma_ps =" not in text and "three comparisons' by more than" in text


def test_report_agreement_within_bound_passes(capsys):
    assert spur.report_seeds("tt", stats(agreement=-spur.AGREEMENT_PCT + 0.1)) == 0


# ONE PART'S DECKS
LOG = ("dc_s1 = 7E-06 8E-06\ndc_s2 = -6E-06 -8E-06\nstate = 1E-06 1E-06 0.247 0.2471\n"
       "Total analysis time (seconds) = 20\nspur_balance done\n")


def fake_wave(path):
    time = np.linspace(0, 4e-9, 401)
    return {name: spur.waveform.Trace(time, np.zeros_like(time)) for name in ("i(vvi)", "i(vvp)")}


def fake_modes(monkeypatch, logs):
    ran = []

    def fake(corner, folder, settings, seed, name, double_edge):
        ran.append(double_edge)
        found = logs[double_edge]
        if isinstance(found, Exception):
            found.cpu_s = 30.0
            raise found
        return found, folder, 1, 20.0

    monkeypatch.setattr(spur, "mode_run", fake)
    monkeypatch.setattr(spur.waveform, "read_raw", fake_wave)
    monkeypatch.setattr(spur, "corner_vdd", lambda corner: 0.7)
    return ran


def test_balance_run_reads_each_mode(monkeypatch, tmp_path):
    fake_modes(monkeypatch, {True: LOG, False: LOG.replace("7E-06", "2E-06")})
    part, cpu = spur.balance_run("tt", tmp_path, {}, 3, "balance_seed3")
    assert cpu == 40.0 and part["attempts"] == 1
    assert part[True]["dc"]["int"][:2] == (7e-6, -6e-6) and part[False]["dc"]["int"][0] == 2e-6
    assert part[True]["dc"]["prop"][:2] == (8e-6, -8e-6)


def test_balance_run_skips_fallback_after_a_failed_double_edge_deck(monkeypatch, tmp_path):
    ran = fake_modes(monkeypatch, {True: spur.spicerun.SimulationError("op failed"), False: LOG})
    with pytest.raises(spur.spicerun.SimulationError) as error:
        spur.balance_run("tt", tmp_path, {}, 8, "balance_seed8")
    assert ran == [True] and error.value.cpu_s == 30.0


@pytest.mark.parametrize("log", [LOG.replace("dc_s2 = -6E-06 -8E-06\n", ""), LOG.replace("-6E-06", "-6E-0x6"),
                                 LOG.replace("state = ", "state_m1 = ")])
def test_balance_run_missing_or_garbled_line_fails(monkeypatch, tmp_path, log):
    fake_modes(monkeypatch, {True: LOG, False: log})
    with pytest.raises(spur.BenchError):
        spur.balance_run("tt", tmp_path, {}, 3, "balance_seed3")
