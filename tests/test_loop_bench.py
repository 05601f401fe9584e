import math
import re
import shutil
import tomllib

import numpy as np
import pytest

from benches import loop, spicerun
from conftest import ROOT
from measure import waveform
from measure.phase import PhaseError
from measure.waveform import Trace

PS = 1e-12
PERIOD = 4e-9
UNITS = {"": 1.0, "k": 1e3, "p": 1e-12, "f": 1e-15}


def corner(name):
    with open(ROOT / "signoff" / "gusedge.limits.toml", "rb") as handle:
        return {row["name"]: row for row in tomllib.load(handle)["corner"]}[name]


def device_value(path, name):
    """Value of a passive written `NAME a b {VALUE*scale}`, read token by token."""
    for line in path.read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0] == name:
            number, unit = re.fullmatch(r"\{([0-9.]+)([a-z]?)\*\w+\}", tokens[3]).groups()
            return float(number) * UNITS[unit]
    raise AssertionError(f"{name} not in {path}")


@pytest.fixture
def spice_copy(tmp_path, monkeypatch):
    """A copy of spice/ that the bench reads instead of the project's."""
    shutil.copytree(ROOT / "spice", tmp_path / "spice")
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    return tmp_path / "spice"


# REFERENCE EDGES
def test_reference_edges_count_alternation_duty():
    for duty in (0.48, 0.5, 0.52):
        found = loop.reference_edges(0.3e-9, 39e-9, duty=duty)
        assert len(found) == 20
        assert [rising for _, rising in found] == [True, False] * 10
        times = np.array([when for when, _ in found])
        np.testing.assert_allclose(times[0::2], 0.3e-9 + PERIOD * np.arange(10), atol=1e-6 * PS, rtol=0)
        np.testing.assert_allclose(times[1::2] - times[0::2], duty * PERIOD, atol=1e-6 * PS, rtol=0)


def test_reference_edges_stop_drops_later_edges():
    # the tenth falling edge (38.3 ns) lies past the stop
    found = loop.reference_edges(0.3e-9, 38e-9)
    assert len(found) == 19
    assert found[-1][1] is True
    assert max(when for when, _ in found) < 38e-9


@pytest.mark.parametrize("step", [-50 * PS, 30 * PS])
def test_reference_edges_step_from_step_time_only(step):
    step_time = 20.1e-9
    plain = loop.reference_edges(0.3e-9, 39e-9)
    stepped = loop.reference_edges(0.3e-9, 39e-9, step_time=step_time, step=step)
    assert [rising for _, rising in stepped] == [rising for _, rising in plain]
    for (before, _), (after, _) in zip(plain, stepped):
        assert after == pytest.approx(before + (step if before >= step_time else 0.0), abs=1e-6 * PS)
    moved = sum(before >= step_time for before, _ in plain)
    assert moved == 10


# CLOCK PWL
def pwl_points(text):
    tokens = text.split()
    assert len(tokens) % 2 == 0
    return [(float(tokens[i].rstrip("p")) * PS, float(tokens[i + 1])) for i in range(0, len(tokens), 2)]


@pytest.mark.parametrize("invert", [False, True])
def test_clock_pwl_levels_and_times(invert):
    vdd = 0.7
    clock = loop.reference_edges(0.3e-9, 39e-9, duty=0.52, step_time=20.1e-9, step=-50 * PS)
    points = pwl_points(loop.clock_pwl(clock, vdd, invert=invert))
    times = np.array([t for t, _ in points])
    assert np.all(np.diff(times) > 0)
    # CLKB rises with the supply's 100 ps ramp
    start = [(0.0, 0.0), (100 * PS, vdd)] if invert else [(0.0, 0.0)]
    assert points[:len(start)] == start
    assert len(points) == len(start) + 2 * len(clock)
    for index, (when, rising) in enumerate(clock):
        (t1, v1), (t2, v2) = points[len(start) + 2 * index], points[len(start) + 1 + 2 * index]
        high_after = rising != invert
        assert (v1, v2) == ((0.0, vdd) if high_after else (vdd, 0.0))
        # 50% at the edge; 20-80% in 50 ps
        assert (t1 + t2) / 2 == pytest.approx(when, abs=0.002 * PS)
        assert 0.6 * (t2 - t1) == pytest.approx(50 * PS, abs=0.002 * PS)


def divider_wave(rising, spacing, until, vdd=0.7):
    """v(xtop.div) with rising edges at the given times, high for half a spacing, sampled every ps."""
    time = np.arange(0.0, until, 1 * PS)
    value = np.zeros_like(time)
    for edge in rising:
        value[(time >= edge) & (time < edge + spacing / 2)] = vdd
    return {loop.PLACE_SAVED: Trace(time, value)}


def alter_points(command):
    values = [float(word) for word in command.split("[", 2)[2].strip(" ]").split()]
    return list(zip(values[0::2], values[1::2]))


def test_place_reference_on_the_predicted_divider_edge():
    # the ring still speeds up: the prediction takes the mean of the last four spacings
    rising = [1.46e-9, 3.30e-9, 5.304e-9, 7.310e-9, 9.316e-9, 11.320e-9]
    first, commands = loop.place_reference(divider_wave(rising, 2.005e-9, loop.PLACE_HALT), 0.7, 24.9e-9)
    spacing = (11.320e-9 - 3.30e-9) / 4
    assert first == pytest.approx(11.320e-9 + spacing, abs=1.5 * PS)
    assert first >= loop.TRANSISTOR_FIRST_EDGE
    clock = loop.reference_edges(first, 24.9e-9)
    assert [command.split("=")[0].strip() for command in commands] == ["alter @vclk[pwl]", "alter @vclkb[pwl]"]
    for command, invert in zip(commands, (False, True)):
        expected = [value for point in loop.clock_points(clock, 0.7, invert) for value in point]
        assert [value for point in alter_points(command) for value in point] == pytest.approx(expected, abs=0.002 * PS)


def test_place_reference_skips_edges_before_the_first_edge_time():
    rising = [3.01e-9, 5.01e-9, 7.01e-9, 9.01e-9, 11.01e-9]
    first, _ = loop.place_reference(divider_wave(rising, 2e-9, 11.5e-9), 0.7, 24.9e-9)
    assert first == pytest.approx(13.01e-9, abs=1.5 * PS)
    first, _ = loop.place_reference(divider_wave([edge - 0.02e-9 for edge in rising], 2e-9, 11.5e-9), 0.7, 24.9e-9)
    assert first == pytest.approx(14.99e-9, abs=1.5 * PS)


def test_place_reference_refuses_a_divider_that_did_not_start():
    with pytest.raises(loop.BenchError, match="did not start"):
        loop.place_reference(divider_wave([9e-9, 11e-9], 2e-9, 12e-9), 0.7, 24.9e-9)


def test_run_placed_gives_the_reference_at_the_halt(tmp_path):
    deck = """Placed
.subckt top
Vdiv div 0 pulse(0 0.7 1n 20p 20p 1n 2n)
Rdiv div 0 1k
.ends
Xtop top
Vclk clk_src 0 pwl(0 0)
Rclk clk_src clk 100
.tran 10p 20n 0 10p
.control
save v(clk) v(xtop.div)
stop when time > 8n
run
.endc
.end
"""
    seen = []

    def place(wave):
        seen.append(float(wave[loop.PLACE_SAVED].time[-1]))
        return 9.5e-9, ["alter @vclk[pwl] = [ 0 0 9.5e-09 0 9.6e-09 0.7 ]"]

    wave, first, cost = loop.run_placed("placed", deck, tmp_path, ["v(clk)"], place)
    assert first == 9.5e-9
    assert seen[0] == pytest.approx(8e-9, abs=15 * PS)
    clock = wave["v(clk)"]
    assert clock.time[-1] == pytest.approx(20e-9)
    assert np.interp(9.4e-9, clock.time, clock.value) == pytest.approx(0.0, abs=1e-6)
    assert np.interp(12e-9, clock.time, clock.value) == pytest.approx(0.7, abs=1e-6)
    assert cost["points"] == len(clock.time)


def test_clock_pwl_inverted_is_complement():
    clock = loop.reference_edges(0.3e-9, 20e-9)
    plain = pwl_points(loop.clock_pwl(clock, 0.665))
    inverted = pwl_points(loop.clock_pwl(clock, 0.665, invert=True))
    inverted = inverted[1:]
    assert [t for t, _ in plain[1:]] == [t for t, _ in inverted[1:]]
    assert all(a + b == pytest.approx(0.665) for (_, a), (_, b) in zip(plain, inverted))


# PAIR ERRORS
def wave_with(case, divider):
    traces = waveform.read(case("loop_pairs.txt"))
    wave = {name: traces[name] for name in ("v(xtop.refp)", "v(xtop.pr)", "v(xtop.pf)")}
    wave["v(xtop.divp)"] = traces[divider]
    return wave


def test_pair_errors_late_divider_is_positive(case):
    errors, rise, fall, div = loop.pair_errors(wave_with(case, "v(divp_late)"), 0.7)
    rising = 1e-9 + PERIOD * np.arange(10)
    np.testing.assert_allclose(rise, rising + 25 * PS, atol=0.1 * PS, rtol=0)
    np.testing.assert_allclose(fall, rising + 0.52 * PERIOD + 25 * PS, atol=0.1 * PS, rtol=0)
    assert len(div) == 20
    # rising-edge comparisons +70 ps, falling-edge ones -10 ps: the duty's +-40 ps cancels in each pair
    np.testing.assert_allclose(errors.error / PS, 30.0, atol=0.1)
    np.testing.assert_allclose(errors.time, fall, atol=0.1 * PS, rtol=0)


def test_pair_errors_early_divider_is_negative(case):
    errors, *_ = loop.pair_errors(wave_with(case, "v(divp_early)"), 0.7)
    np.testing.assert_allclose(errors.error / PS, -30.0, atol=0.1)


def test_pair_errors_labels_follow_pulse_generators(case):
    wave = wave_with(case, "v(divp_late)")
    wave["v(xtop.pr)"], wave["v(xtop.pf)"] = wave["v(xtop.pf)"], wave["v(xtop.pr)"]
    _, rise, fall, _ = loop.pair_errors(wave, 0.7)
    assert rise[0] == pytest.approx(1e-9 + 0.52 * PERIOD + 25 * PS, abs=0.1 * PS)
    assert fall[0] == pytest.approx(1e-9 + 25 * PS, abs=0.1 * PS)


def test_pair_errors_refuses_unlabelled_pulse(case):
    wave = wave_with(case, "v(divp_late)")
    pf = wave["v(xtop.pf)"]
    wave["v(xtop.pf)"] = Trace(pf.time, np.zeros_like(pf.value))
    with pytest.raises(ValueError, match="within 100 ps"):
        loop.pair_errors(wave, 0.7)


def test_pair_errors_refuses_missing_vector(case):
    wave = wave_with(case, "v(divp_late)")
    del wave["v(xtop.divp)"]
    with pytest.raises(KeyError):
        loop.pair_errors(wave, 0.7)


# FILTER VALUES
@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold"])
def test_filter_values_from_lpf(name):
    lpf = ROOT / "spice" / "lpf.sp"
    params = corner(name)["params"]
    found = loop.filter_values(name)
    assert found["r"] == pytest.approx(device_value(lpf, "R1") * params["rscale"], rel=1e-12)
    assert found["c1"] == pytest.approx(device_value(lpf, "C1") * params["cscale"], rel=1e-12)
    assert found["c2"] == pytest.approx(device_value(lpf, "C2") * params["cscale"], rel=1e-12)


def test_filter_values_refuses_garbled_lpf(spice_copy):
    path = spice_copy / "lpf.sp"
    text = path.read_text()
    path.write_text(text.replace("{0.81p*cscale}", "0.81p"))
    with pytest.raises(ValueError, match="C2"):
        loop.filter_values("tt")
    path.write_text(text.replace("{4.77k*rscale}", "{4.77meg*rscale}"))
    with pytest.raises(ValueError, match="R1"):
        loop.filter_values("tt")


def test_filter_values_refuses_unknown_corner():
    with pytest.raises(KeyError):
        loop.filter_values("sf")


# SETTLING TOP
def instances(text):
    return [line.split()[0].lower() for line in text.splitlines() if line[:1].lower() == "x"]


def test_settling_top_swaps_oscillator_for_oscdiv(tmp_path):
    original = (ROOT / "spice" / "top.sp").read_text()
    written = loop.settling_top(tmp_path)
    assert written == tmp_path / "top_settle.sp"
    text = written.read_text()
    kept = instances(text)
    assert not set(loop.SETTLE_REMOVED) & set(kept)
    assert kept == [name for name in instances(original) if name not in loop.SETTLE_REMOVED] + ["xoscdiv", "xdivbuf"]
    lines = text.splitlines()
    ends = max(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    added = lines[ends - 4:ends]
    assert added[0].split() == ["xoscdiv", "vbp", "divraw", "VDD", "VSS", "oscdiv"]
    assert added[1].split() == ["xdivbuf", "divraw", "DIVPRE", "VDD", "VSS", "inverter"]
    assert added[2].split()[1:3] == ["DIVPRE", "div"]
    assert added[3].split()[1] == "CLKOUT"
    # the .subckt line and the pump's continuation line survive
    assert text.count(".subckt top") == 1
    cp = next(index for index, line in enumerate(lines) if line.startswith("xcp "))
    assert lines[cp + 1].startswith("+ PRESET")


def test_settling_top_drops_continuation_lines(spice_copy, tmp_path):
    path = spice_copy / "top.sp"
    path.write_text(path.read_text().replace("xring vbp vbn BAND0 BAND1 BAND2 outp outm VDD VSS ring",
                                             "xring vbp vbn BAND0 BAND1 BAND2\n+ outp outm VDD VSS ring"))
    text = loop.settling_top(tmp_path).read_text()
    assert "+ outp outm VDD VSS ring" not in text
    assert "xoscdiv" in text


def test_settling_top_refuses_missing_instance(spice_copy, tmp_path):
    path = spice_copy / "top.sp"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("xoutbuf")))
    with pytest.raises(ValueError, match="xoutbuf"):
        loop.settling_top(tmp_path)


# OSCDIV TABLE
def test_oscdiv_table_divides_and_holds_ends(tmp_path):
    curve = [(0.30, 3.8e9), (0.20, 4.4e9), (0.25, 4.1e9)]
    path = loop.write_oscdiv_table(curve, 8, tmp_path / "table.sp")
    text = path.read_text()
    control = [float(v) for v in re.search(r"cntl_array=\[([^\]]*)\]", text).group(1).split()]
    frequency = [float(v) for v in re.search(r"freq_array=\[([^\]]*)\]", text).group(1).split()]
    assert control == pytest.approx([-0.10, 0.20, 0.25, 0.30, 0.60], abs=1e-5)
    assert frequency == pytest.approx([4.4e9 / 8, 4.4e9 / 8, 4.1e9 / 8, 3.8e9 / 8, 3.8e9 / 8], rel=1e-6)
    assert ".model oscdiv_table d_osc" in text


# SETTLING STEP
def test_settle_step_by_process():
    assert loop.settle_step("tt") == pytest.approx(4.99 * PS, rel=1e-9)
    assert loop.settle_step("ss_hot") == pytest.approx(4.99 * PS, rel=1e-9)
    assert loop.settle_step("ff_cold") == pytest.approx(3.33 * PS, rel=1e-9)


def test_settle_step_refuses_unknown_corner():
    with pytest.raises(KeyError):
        loop.settle_step("nokit")


# TOP PORTS AND CONTROLS
TOP_PORTS = ("CLK CLKB EN MODE_DE BAND0 BAND1 BAND2 DIVM0 DIVM1 DIVS ICPI0 ICPI1 ICPI2 ICPI3 ICPI4 ICPP0 ICPP1"
             " ICPP2 ICPP3 ICPP4 PRESET PSEL0 PSEL1 PSEL2 CKEN CLKOUT DIVPRE PHOK VDD VSS").split()


def test_top_ports_read_with_continuations():
    assert loop.top_ports() == TOP_PORTS


def test_top_ports_refuse_missing_subckt(spice_copy):
    path = spice_copy / "top.sp"
    path.write_text(path.read_text().replace(".subckt top", ".subckt tip"))
    with pytest.raises(ValueError, match="subckt top"):
        loop.top_ports(path)


def test_controls_bits_and_preset():
    settings = {"band": 1, "icpi": 17, "icpp": 6, "psel": 5, "release": None}
    values = loop.controls(settings, 0.7)
    high, low = "pwl(0 0 100p {vdd})", "0"
    assert [values[f"BAND{i}"] for i in range(3)] == [high, low, low]
    assert [values[f"ICPI{i}"] for i in range(5)] == [high, low, low, low, high]
    assert [values[f"ICPP{i}"] for i in range(5)] == [low, high, high, low, low]
    assert [values[f"PSEL{i}"] for i in range(3)] == [high, low, high]
    # 4 GHz is N = 8: M = 4, so DIVM = 2 and DIVS = 0, double-edge mode
    assert [values["DIVM0"], values["DIVM1"], values["DIVS"], values["MODE_DE"]] == [low, high, low, high]
    assert values["PRESET"] == "0"
    released = loop.controls(dict(settings, release=64.3e-9), 0.7)["PRESET"]
    assert released == "pwl(0 0 100p 0.7 64.3000n 0.7 64.3200n 0)"


def test_deck_drives_every_input_port(tmp_path):
    settings = {"band": 1, "icpi": 17, "icpp": 6, "psel": 5, "release": None}
    deck = loop.loop_deck("t", "tt", tmp_path, settings, loop.reference_edges(0.3e-9, 10e-9), 10e-9, False, {},
                          2e-12)
    top = next(line for line in deck.splitlines() if line.startswith("Xtop "))
    assert top.split()[1:-1] == [("0" if port == "VSS" else port) for port in TOP_PORTS]
    for port in TOP_PORTS:
        if port not in ("CLK", "CLKB", "CLKOUT", "DIVPRE", "PHOK", "VDD", "VSS"):
            assert re.search(rf"^V{port.lower()} {port} 0 ", deck, re.MULTILINE), port


def test_deck_refuses_port_without_source(spice_copy, tmp_path):
    path = spice_copy / "top.sp"
    path.write_text(path.read_text().replace("+ CLKOUT DIVPRE PHOK VDD VSS", "+ CLKOUT DIVPRE PHOK IREF VDD VSS", 1))
    settings = {"band": 1, "icpi": 17, "icpp": 6, "psel": 5, "release": None}
    with pytest.raises(loop.BenchError, match="IREF"):
        loop.loop_deck("t", "tt", tmp_path, settings, [], 10e-9, False, {}, 2e-12)


# LOGIC'S CHOICE
LEVEL_HZ = [2.51e9, 2.95e9, 3.40e9, 3.86e9, 4.31e9, 4.78e9, 5.27e9, 5.71e9]


def test_logic_choice_takes_outer_levels_in_order():
    from gusedge import cal
    choice = loop.logic_choice(LEVEL_HZ)
    # 48 cycles at 250 MHz and N = 8: 2.51 GHz counts 60, 5.71 GHz counts 137
    assert choice["counts"] == (60, 137)
    target = cal.target_count(cal.COLD_WINDOW)
    assert choice["psel"] == cal.preset_level(60, 137, target)
    assert (choice["icpi"], choice["icpp"]) == cal.pump_codes(60, 137, True)
    with pytest.raises(loop.BenchError):
        loop.logic_choice(LEVEL_HZ[::-1])


def test_logic_choice_moves_the_level_after_a_failed_confirm():
    # a bent band: the linear pick between the outer counts is level 3 (2.6 GHz), whose confirming
    # count fails; the moved entry picks level 6 (3.9 GHz), which passes
    levels = [2.0e9, 2.2e9, 2.4e9, 2.6e9, 2.8e9, 3.2e9, 3.9e9, 6.0e9]
    choice = loop.logic_choice(levels)
    assert choice["tried"] == [3, 6]
    assert choice["psel"] == 6


def test_logic_choice_refuses_when_no_confirm_passes():
    with pytest.raises(loop.BenchError, match="no confirming count passed"):
        loop.logic_choice([2.0e9, 2.2e9, 2.4e9, 2.6e9, 2.8e9, 3.0e9, 3.6e9, 6.0e9])


def test_logic_choice_refuses_band_that_misses_4ghz():
    with pytest.raises(loop.BenchError, match="no band"):
        loop.logic_choice([f * 0.6 for f in LEVEL_HZ])


@pytest.mark.parametrize("name, expected", [("tt", 6.8e-6), ("ss_hot", 6.8e-6 / 1.2), ("ff_cold", 6.8e-6 / 0.8)])
def test_integral_current_scales_with_resistor(name, expected):
    assert loop.integral_current(17, name) == pytest.approx(expected, rel=1e-9)


# LIMITS TABLE
def test_margin_inside_and_outside():
    assert loop.margin({"min": 0, "max": 20}, 6.72) == pytest.approx(13.28)
    assert loop.margin({"min": 0, "max": 20}, 23.0) == pytest.approx(-3.0)
    assert loop.margin({"min": 0, "max": 0}, 1) == -1
    assert loop.margin({"min": 1, "max": 1}, 0) == -1
    assert loop.margin({"min": 10}, 37.5) == pytest.approx(27.5)


def test_limits_table_rows_by_corner():
    figures = {"lock_error_ps": 6.72, "count_error": 0, "correction_ok": 0, "power_mw": 1.2, "model_error_pct": None}
    runs = {"lock_error_ps": "settle", "count_error": "transistor", "correction_ok": "transistor and twin",
            "power_mw": "transistor_nostep", "model_error_pct": "model"}
    typical = loop.limits_table(figures, runs, "tt")
    names = [line.split()[0] for line in typical[1:]]
    assert sorted(names) == sorted(["lock", "loop_count", "loop_correction", "power", "model_agreement",
                                    "lock_typical", "loop_count_typical", "loop_correction_typical"])
    cold = [line.split()[0] for line in loop.limits_table(figures, runs, "ff_cold")[1:]]
    assert sorted(cold) == ["lock", "loop_correction", "loop_count", "model_agreement"]
    row = next(line for line in typical if line.startswith("loop_correction "))
    assert row.split()[1:4] == ["0", "1", "-1"]
    assert "no figure" in next(line for line in typical if line.startswith("model_agreement"))
    assert not any(" = " in line for line in typical)


# ALIGNMENT MEASUREMENTS
def test_divider_offset_known_and_wrapped():
    refp = 0.4e-9 + 2e-9 * np.arange(8)
    assert loop.divider_offset(refp, refp + 30 * PS) == pytest.approx(30 * PS, abs=0.01 * PS)
    assert loop.divider_offset(refp, refp - 30 * PS) == pytest.approx(-30 * PS, abs=0.01 * PS)
    # 1.95 ns late is 50 ps early on the next comparison
    assert loop.divider_offset(refp, refp + 1.95e-9) == pytest.approx(-50 * PS, abs=0.01 * PS)


def ring_wave(ring_edges, vctrl):
    """A wave with the ring's d2s output pulsing from each edge through 20 ps ramps, and VCTRL from a function of time."""
    points = [(0.0, 0.0)]
    for edge in ring_edges:
        points += [(edge - 10 * PS, 0.0), (edge + 10 * PS, 0.7), (edge + 90 * PS, 0.7), (edge + 110 * PS, 0.0)]
    time, value = map(np.array, zip(*points))
    fine = np.arange(0, ring_edges[-1] + 200 * PS, 1 * PS)
    return {"v(xtop.ckdiv)": Trace(time, value), "v(xtop.vctrl)": Trace(fine, vctrl(fine))}


def starting_ring(final, start_error, tau, start, stop):
    """Edges of a ring that starts at start, start_error (a share of period) off, and settles with tau."""
    found, when = [start], start
    while when < stop:
        when += (1 / final) * (1 + start_error * math.exp(-(when - start) / tau))
        found.append(when)
    return np.array(found[:-1])


def test_settled_ring_skips_the_start_up():
    # 5% short periods from 5 ns decaying with 1 ns enter 0.1% about ln(50) = 3.9 ns later
    wave = ring_wave(starting_ring(4e9, -0.05, 1e-9, 5e-9, 20e-9), lambda t: np.full_like(t, 0.25))
    found, mean = loop.settled_ring(wave, 0.7)
    assert 8e-9 < found.time < 9.5e-9
    assert found.frequency == pytest.approx(4e9, rel=2e-4)
    assert mean == pytest.approx(0.25, abs=1e-6)


def test_settled_ring_mean_vctrl_over_the_stretch_alone():
    steady = 5e-9 + 250 * PS * np.arange(61)
    # VCTRL 0.30 V until 10 ns, then 0.25 V: the stretch opens at 5 ns, so the mean weighs both
    wave = ring_wave(steady, lambda t: np.where(t < 10e-9, 0.30, 0.25))
    found, mean = loop.settled_ring(wave, 0.7)
    assert found.time == pytest.approx(5e-9, abs=1 * PS)
    assert found.frequency == pytest.approx(4e9, rel=1e-4)
    assert mean == pytest.approx((0.30 * 5 + 0.25 * 10) / 15, abs=2e-4)


def test_settled_ring_slow_and_fast_alike():
    slow, _ = loop.settled_ring(ring_wave(starting_ring(4e9, 0.05, 1e-9, 5e-9, 20e-9), np.zeros_like), 0.7)
    fast, _ = loop.settled_ring(ring_wave(starting_ring(4e9, -0.05, 1e-9, 5e-9, 20e-9), np.zeros_like), 0.7)
    assert slow.time == pytest.approx(fast.time, abs=0.3e-9)
    assert slow.frequency == pytest.approx(4e9, rel=2e-4)


def test_settled_ring_refuses_a_ring_still_drifting():
    wave = ring_wave(starting_ring(4e9, 0.05, 10e-9, 5e-9, 20e-9), lambda t: np.full_like(t, 0.25))
    with pytest.raises(loop.BenchError, match="did not settle"):
        loop.settled_ring(wave, 0.7)


def test_settled_ring_refuses_a_stopped_ring():
    wave = ring_wave(5e-9 + 250 * PS * np.arange(10), lambda t: np.full_like(t, 0.25))
    with pytest.raises(loop.BenchError, match="did not start"):
        loop.settled_ring(wave, 0.7)


# CLOSED RUNS' TIMING
def aligned_with(first, *settled):
    return {"first": first, "runs": [{"settled": when} for when in settled]}


STEP_TIME = 13.2e-9 + 3 * PERIOD - 0.1e-9


def test_closed_runs_keep_the_reference_of_a_ring_settled_before_it():
    start, close = loop.closed_timing(aligned_with(13.2e-9, 15e-9, 11e-9), STEP_TIME)
    assert start == pytest.approx(13.2e-9, abs=1e-3 * PS)
    # one reference cycle before the step, midway between comparisons
    assert close == pytest.approx(20.2e-9, abs=1e-3 * PS)


@pytest.mark.parametrize("settled, start", [(13.3e-9, 17.2e-9), (17.1e-9, 17.2e-9), (17.3e-9, 21.2e-9)])
def test_closed_runs_start_the_reference_whole_cycles_later(settled, start):
    step_time = 13.2e-9 + 5 * PERIOD - 0.1e-9
    found, _ = loop.closed_timing(aligned_with(13.2e-9, 11e-9, settled), step_time)
    assert found == pytest.approx(start, abs=1e-3 * PS)


def test_closed_runs_refuse_a_reference_under_a_comparison_before_closing():
    # settled at 16.5 ns: the reference would start at 17.2 ns, 3 ns before the pumps close at 20.2 ns
    assert loop.closed_timing(aligned_with(13.2e-9, 16.5e-9), STEP_TIME)[0] == pytest.approx(17.2e-9, abs=1e-3 * PS)
    step_time = 13.2e-9 + 2 * PERIOD - 0.1e-9
    with pytest.raises(loop.BenchError, match="under a comparison"):
        loop.closed_timing(aligned_with(13.2e-9, 13.5e-9), step_time)


@pytest.mark.parametrize("settled", [(18.5e-9, 11e-9, 12e-9), (11e-9, 18.5e-9, 12e-9)])
def test_closed_runs_refuse_any_align_run_settled_within_the_margin(settled):
    # the pumps close at 20.2 ns, so 18.5 ns leaves 1.7 ns; the latest run counts in either place
    with pytest.raises(loop.BenchError, match="would close"):
        loop.closed_timing(aligned_with(13.2e-9, *settled), STEP_TIME)


# SETTLING RUN'S TAIL, END AND BOUND
def test_settle_times_add_twice_the_slew_then_the_tails():
    # 50 pF across 10 mV at 5 uA is 100 ns of slew; 4.77 kohm with 50 pF is 238.5 ns
    tail, end = loop.settle_times(64e-9, 0.26, 0.27, 5e-6, 50e-12, 4.77e3)
    assert tail == pytest.approx(64e-9 + 200e-9)
    assert end == pytest.approx(tail + loop.SETTLE_TAUS * 238.5e-9)
    assert loop.settle_times(64e-9, 0.28, 0.27, 5e-6, 50e-12, 4.77e3) == pytest.approx((tail, end))


def test_settle_times_follow_the_corner_passives():
    # R and C both 20% up lengthen the tail by 1.44; the slew grows with C alone
    tt = loop.settle_times(0.0, 0.26, 0.27, 5e-6, 50e-12, 4.77e3)
    ss = loop.settle_times(0.0, 0.26, 0.27, 5e-6, 60e-12, 5.724e3)
    assert ss[0] - tt[0] == pytest.approx(40e-9)
    assert ss[1] - tt[1] == pytest.approx(40e-9 + loop.SETTLE_TAUS * 0.44 * 238.5e-9)


@pytest.mark.parametrize("current, c1, r1", [(0.0, 50e-12, 4.77e3), (5e-6, 0.0, 4.77e3), (5e-6, 50e-12, 0.0),
                                             (-5e-6, 50e-12, 4.77e3)])
def test_settle_times_refuse_no_current_or_passive(current, c1, r1):
    with pytest.raises(ValueError):
        loop.settle_times(64e-9, 0.26, 0.27, current, c1, r1)


def test_zero_time_counts_the_proportional_current_into_c1():
    # tt: 4.77 kohm, 50 pF, ICPI 17 and ICPP 19 on equal steps
    assert loop.zero_time(4.77e3, 50e-12, 17, 19) == pytest.approx(238.5e-9 * 19 / 36)
    # the proportional pump alone would leave R1*C1; swapped codes move the zero
    assert loop.zero_time(4.77e3, 50e-12, 17, 19) > loop.zero_time(4.77e3, 50e-12, 19, 17)
    with pytest.raises(ValueError):
        loop.zero_time(4.77e3, 50e-12, 0, 19)


def test_settle_bound_leaves_the_stated_tail():
    # 16 pairs span 60 ns; at tt exp(60 / 125.9) - 1 = 0.6107
    tau = loop.zero_time(4.77e3, 50e-12, 17, 19)
    assert loop.settle_bound(tau) == pytest.approx(0.6107 * loop.SETTLE_TAIL, rel=1e-3)
    assert loop.settle_bound(tau) / math.expm1(60e-9 / tau) == pytest.approx(loop.SETTLE_TAIL)


def test_settle_bound_narrows_with_a_slower_zero():
    tt = loop.settle_bound(125.9e-9)
    assert loop.settle_bound(1.44 * 125.9e-9) < tt < loop.settle_bound(0.64 * 125.9e-9)
    assert loop.settle_bound(2 * 238.5e-9) == pytest.approx(loop.settle_bound(238.5e-9) / 2, rel=0.15)
    with pytest.raises(ValueError):
        loop.settle_bound(0.0)


# SETTLED CRITERION ON A RUN'S TRACES
def cut(wave, end):
    return {name: Trace(trace.time[trace.time <= end], trace.value[trace.time <= end]) for name, trace in wave.items()}


def test_judged_errors_drop_the_pairs_near_a_halt(case):
    wave = wave_with(case, "v(divp_late)")
    falls = 1e-9 + PERIOD * np.arange(10) + 0.52 * PERIOD + 25 * PS
    early = cut(wave, falls[7] + 0.5e-9)
    assert len(loop.pair_errors(early, 0.7)[0].time) == 8
    kept = loop.judged_errors(early, 0.7)
    np.testing.assert_allclose(kept.time, falls[:7], atol=0.1 * PS, rtol=0)
    np.testing.assert_allclose(kept.error / PS, 30.0, atol=0.1)
    assert len(loop.judged_errors(cut(wave, falls[7] + 1.5e-9), 0.7).time) == 8


def test_settled_window_needs_the_whole_window(case):
    wave = wave_with(case, "v(divp_late)")
    # ten flat pairs: a window of 16 is not there yet
    assert loop.settled_window(wave, 0.7, 1 * PS, 0.0) is None


def test_settled_window_refuses_a_missing_or_dead_divider(case):
    wave = wave_with(case, "v(divp_late)")
    divp = wave.pop("v(xtop.divp)")
    with pytest.raises(KeyError):
        loop.settled_window(wave, 0.7, 1 * PS, 0.0)
    wave["v(xtop.divp)"] = Trace(divp.time, np.zeros_like(divp.value))
    with pytest.raises(PhaseError, match="no divider"):
        loop.settled_window(wave, 0.7, 1 * PS, 0.0)


@pytest.mark.parametrize("name", ["raw_garbled.bin", "raw_truncated.bin", "missing.raw"])
def test_settled_window_refuses_a_garbled_raw_file(case, name):
    path = case(name) if name != "missing.raw" else ROOT / "tests" / "cases" / name
    with pytest.raises(waveform.WaveformError):
        loop.settled_window(waveform.read_raw(path), 0.7, 1 * PS, 0.0)


# RUN IN SEGMENTS
SEGMENT_DECK = """Segments
.subckt top vdd
Vrefp refp 0 pulse(0 0.7 1n 20p 20p 100p 2n)
Vpr pr 0 pulse(0 0.7 0.99n 20p 20p 100p 4n)
Vpf pf 0 pulse(0 0.7 2.99n 20p 20p 100p 4n)
Vdivp divp 0 pulse(0 0.7 1.01n 20p 20p 100p 2n)
Rload vdd 0 1k
.ends
Vdd vdd 0 0.7
Xtop vdd top
.tran 10p 40n 0 20p
.control
save v(xtop.refp) v(xtop.pr) v(xtop.pf) v(xtop.divp)
stop when time > 10n
run
.endc
.end
"""


def test_run_segments_halts_until_the_check_answers(tmp_path):
    seen = []

    def check(wave):
        seen.append(float(wave["v(xtop.refp)"].time[-1]))
        return "settled" if len(seen) == 3 else None

    wave, found, cost = loop.run_segments("segments", SEGMENT_DECK, tmp_path, loop.SETTLE_SAVED, 10e-9, 40e-9, check,
                                          segment=5e-9)
    assert found == "settled"
    np.testing.assert_allclose(seen, [10e-9, 15e-9, 20e-9], atol=25 * PS, rtol=0)
    assert wave["v(xtop.divp)"].time[-1] == pytest.approx(20e-9, abs=25 * PS)
    assert [reached for reached, _ in cost["halts"]] == seen
    assert cost["points"] == len(wave["v(xtop.divp)"].time)


def test_run_segments_runs_to_the_end_without_an_answer(tmp_path):
    wave, found, cost = loop.run_segments("segments", SEGMENT_DECK, tmp_path, loop.SETTLE_SAVED, 10e-9, 40e-9,
                                          lambda wave: None, segment=12e-9)
    assert found is None
    assert wave["v(xtop.refp)"].time[-1] == pytest.approx(40e-9)
    assert len(cost["halts"]) == 4


def test_run_segments_loads_on_the_threads_asked_for(tmp_path):
    wave, found, cost = loop.run_segments("segments", SEGMENT_DECK, tmp_path, loop.SETTLE_SAVED, 10e-9, 20e-9,
                                          lambda wave: None, segment=10e-9, threads=2)
    assert "set num_threads=2" in (tmp_path / "segments" / ".spiceinit").read_text()
    assert wave["v(xtop.refp)"].time[-1] == pytest.approx(20e-9, abs=25 * PS)


def test_run_segments_refuses_a_failed_run(tmp_path):
    deck = SEGMENT_DECK.replace("Rload vdd 0 1k", "Rload vdd 0 1k\nNbad vdd 0 0 0 nomodel")
    with pytest.raises(spicerun.SimulationError):
        loop.run_segments("segments", deck, tmp_path, loop.SETTLE_SAVED, 10e-9, 40e-9, lambda wave: None)


def test_run_segments_refuses_a_run_that_quits(tmp_path):
    deck = SEGMENT_DECK.replace("run\n.endc", "run\nquit\n.endc")
    with pytest.raises(spicerun.SimulationError, match="ended"):
        loop.run_segments("segments", deck, tmp_path, loop.SETTLE_SAVED, 10e-9, 40e-9, lambda wave: None)


# MODEL PARAMETERS FOR THE STEP COMPARISON
def narrowed(params, band):
    """A copy of measured parameters holding the ring only where the loop bench measures it."""
    scale = f"{loop.model_scales(params['corner'])[0]:g}"
    ring = {scale: {key: rows for key, rows in params["ring"][scale].items() if int(key) in loop.model_bands(band)}}
    return dict(params, ring=ring)


@pytest.mark.parametrize("name, band, bands", [("tt", 2, [2, 7]), ("ss_hot", 7, [7]), ("ff_cold", 0, [0, 7])])
def test_model_parameters_narrow_the_ring_to_the_corner_scale_and_band(tmp_path, monkeypatch, name, band, bands):
    from model import params as model_params

    asked = {}

    def measure(corner, folder, jobs=1, scales=None, bands=None):
        asked.update(corner=corner, folder=folder, scales=scales, bands=bands)
        return {"ring": {}}

    monkeypatch.setattr(model_params, "measure", measure)
    assert loop.model_parameters(name, tmp_path, band) == {"ring": {}}
    assert asked["scales"] == [corner(name)["params"]["cscale"]]
    assert asked["bands"] == bands
    assert asked["folder"] == str(tmp_path / "model")


def test_model_parameters_failed_run_gives_none(tmp_path, monkeypatch):
    from model import params as model_params

    def measure(*args, **kwargs):
        raise model_params.ParameterError("no ring")

    monkeypatch.setattr(model_params, "measure", measure)
    assert loop.model_parameters("tt", tmp_path, 2) is None


def test_narrowed_parameters_serve_the_model_loop(case):
    import json

    from model import loop as model_loop

    params = json.loads(case("logic_model_params.json").read_text())
    model = model_loop.Loop(narrowed(params, 2))
    model.set_controls(band=2)
    assert sorted(model.curves) == [2, 7]
    # without the opening band the model cannot start
    params["ring"]["1"].pop(str(loop.MODEL_OPENING_BAND))
    with pytest.raises(ValueError):
        model_loop.Loop(narrowed(params, 2))


# MERGED PARALLEL COPIES
CELLS = """* two cells
.subckt a X Y VDD VSS
Nn1 X Y VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ unit
Nn2 X Y VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nn3 X Y VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nn4 X Y VSS VSS nmos_lvt l=20n
+ nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} m=2
Np1 X Y VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
C1 X VSS 1f
.ends a
.subckt b X Y VDD VSS
Nn1 X Y VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
.ends b
"""


def devices(text):
    return [line for line in text.splitlines() if line[:1] in "Nn"]


def test_parallel_copies_become_one_device_with_their_total():
    merged = spicerun.merged_parallel(CELLS)
    found = devices(merged)
    assert found[0] == "Nn1 X Y VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} m=4"
    assert found[1].startswith("Nn3 ") and found[1].endswith(" m=1")
    assert found[2].startswith("Np1 ")
    assert len(found) == 4


def test_copies_in_other_subcircuits_stay_apart():
    found = devices(spicerun.merged_parallel(CELLS))
    assert found[3] == "Nn1 X Y VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} m=1"
    assert "C1 X VSS 1f" in spicerun.merged_parallel(CELLS)


def test_merging_keeps_the_total_fins():
    def fins(text):
        total = 0.0
        for line in devices(text):
            words = line.split("$")[0].split()
            nfin = next(float(w[5:]) for w in words if w.startswith("nfin="))
            count = next((float(w[2:]) for w in words if w.startswith("m=")), 1.0)
            total += nfin * count
        return total

    joined = CELLS.replace("l=20n\n+ nfin=1", "l=20n nfin=1")
    assert fins(spicerun.merged_parallel(CELLS)) == fins(joined) == 8


# SUPPLY BY BLOCK
def test_supplied_top_puts_every_instance_on_its_group_source(tmp_path):
    text = loop.supplied_top(tmp_path).read_text()
    instances = [line.split() for line in text.splitlines() if line.startswith("x")]
    assert instances and all("VDD" not in fields for fields in instances)
    assert "xbias vctrl EN vbp vbn vdd_bias VSS bias" in text
    assert "+ PRESET PSEL0 PSEL1 PSEL2 vi vp vdd_cp VSS cp" in text
    for group in loop.SUPPLY_GROUPS:
        assert f"vsupply_{group} VDD vdd_{group} 0" in text
    assert text.index("vsupply_output") < text.index(".ends top")


def test_supplied_top_refuses_an_instance_in_no_group(tmp_path):
    top = tmp_path / "top.sp"
    original = (loop.ROOT / "spice" / "top.sp").read_text()
    top.write_text(original.replace(".ends top", "xspare a b VDD VSS inverter\n.ends top"))
    with pytest.raises(loop.BenchError, match="xspare"):
        loop.supplied_top(tmp_path, top)


def test_supplied_top_refuses_a_missing_instance(tmp_path):
    top = tmp_path / "top.sp"
    original = (loop.ROOT / "spice" / "top.sp").read_text()
    top.write_text("\n".join(line for line in original.splitlines() if not line.startswith("xoutbuf")))
    with pytest.raises(loop.BenchError, match="xoutbuf"):
        loop.supplied_top(tmp_path, top)
