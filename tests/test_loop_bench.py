import math
import re
import shutil
import tomllib

import numpy as np
import pytest

from benches import loop
from conftest import ROOT
from measure import waveform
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
    assert points[0] == (0.0, vdd if invert else 0.0)
    assert len(points) == 1 + 2 * len(clock)
    for index, (when, rising) in enumerate(clock):
        (t1, v1), (t2, v2) = points[1 + 2 * index], points[2 + 2 * index]
        high_after = rising != invert
        assert (v1, v2) == ((0.0, vdd) if high_after else (vdd, 0.0))
        # 50% at the edge; 20-80% in 50 ps
        assert (t1 + t2) / 2 == pytest.approx(when, abs=0.002 * PS)
        assert 0.6 * (t2 - t1) == pytest.approx(50 * PS, abs=0.002 * PS)


def test_clock_pwl_inverted_is_complement():
    clock = loop.reference_edges(0.3e-9, 20e-9)
    plain = pwl_points(loop.clock_pwl(clock, 0.665))
    inverted = pwl_points(loop.clock_pwl(clock, 0.665, invert=True))
    assert [t for t, _ in plain] == [t for t, _ in inverted]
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


# PUMP CODES
def test_pump_codes_lsb_and_floor():
    # Iref 16 uA: 1 uA an LSB above the 1 uA floor
    assert loop.pump_codes({"iref": 16e-6, "i_int": 9e-6, "i_prop": 13.4e-6}) == (8, 12)
    assert loop.pump_codes({"iref": 16e-6, "i_int": 13.6e-6, "i_prop": 9e-6}) == (13, 8)
    # Iref 12 uA: 0.75 uA an LSB
    assert loop.pump_codes({"iref": 12e-6, "i_int": 1e-6 + 7.5e-6, "i_prop": 1e-6 + 15e-6}) == (10, 20)


def test_pump_codes_clamp():
    assert loop.pump_codes({"iref": 16e-6, "i_int": 0.5e-6, "i_prop": 1e-3}) == (1, 31)
    assert loop.pump_codes({"iref": 16e-6, "i_int": 1e-6, "i_prop": 32.4e-6}) == (1, 31)
    assert loop.pump_codes({"iref": 16e-6, "i_int": 31.4e-6, "i_prop": 2.4e-6}) == (30, 1)


def test_pump_codes_refuses_missing_or_garbled():
    with pytest.raises(KeyError):
        loop.pump_codes({"i_int": 9e-6, "i_prop": 9e-6})
    with pytest.raises(ValueError):
        loop.pump_codes({"iref": 16e-6, "i_int": math.nan, "i_prop": 9e-6})


# FILTER VALUES AND PRESET TAPS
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


@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold"])
def test_preset_taps_from_cp(name):
    cp = ROOT / "spice" / "cp.sp"
    ladder = [device_value(cp, f"Rtap{index}") for index in range(1, 5)]
    total = sum(ladder)
    vdd = corner(name)["vdd"]
    expected = [vdd * sum(ladder[:count]) / total for count in (1, 2, 3)]
    taps = loop.preset_taps(name)
    assert taps == pytest.approx(expected, rel=1e-12)
    assert taps[0] < taps[1] < taps[2] < vdd


def test_preset_taps_at_tt_match_cp_comment():
    assert loop.preset_taps("tt") == pytest.approx([0.23, 0.265, 0.30], abs=1e-4)


def test_preset_taps_refuse_garbled_cp(spice_copy):
    path = spice_copy / "cp.sp"
    path.write_text(path.read_text().replace("Rtap2 tapm tapl {35k*rscale}", "Rtap2 tapm tapl {35*rscale}"))
    with pytest.raises(ValueError, match="Rtap2"):
        loop.preset_taps("tt")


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
    assert kept == [name for name in instances(original) if name not in loop.SETTLE_REMOVED] + ["xoscdiv"]
    lines = text.splitlines()
    ends = max(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    added = lines[ends - 3:ends]
    assert added[0].split() == ["xoscdiv", "vbp", "DIVPRE", "VDD", "VSS", "oscdiv"]
    assert added[1].split()[1:3] == ["DIVPRE", "div"]
    assert added[2].split()[1] == "CLKOUT"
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
