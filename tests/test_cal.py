import math
import re
from fractions import Fraction

import pytest

from gusedge import cal, codes, loopfilter

FILTER = {"r": 4770.0, "c1": 50e-12, "c2": 0.81e-12}
SPAN_V = codes.PRESET_VSG[-1] - codes.PRESET_VSG[0]


def counts_for(gain_per_n):
    """Outer-level counts over COLD_WINDOW for a band of Kvco/N = gain_per_n (Hz/V)."""
    slow = 80
    return slow, slow + gain_per_n * SPAN_V * cal.COLD_WINDOW / codes.REFERENCE_HZ


# COUNTING
@pytest.mark.parametrize("ring_hz, n, window, phase, expected", [
    (4.0e9, 8, 48, 0.0, 96),
    (4.0e9, 8, 48, 0.99, 96),
    (2.0e9, 4, 48, 0.0, 96),
    (4.0e9, 4, 48, 0.0, 192),
    (4.0e9, 8, 16, 0.0, 32),
    (4.01e9, 8, 48, 0.0, 96),   # 96.24 edges
    (4.01e9, 8, 48, 0.8, 97),
    (3.99e9, 8, 48, 0.0, 95),   # 95.76 edges
    (3.99e9, 8, 48, 0.3, 96),
])
def test_count_known_answers(ring_hz, n, window, phase, expected):
    assert cal.count(ring_hz, n, window, phase) == expected


def test_target_count_is_two_per_reference_cycle():
    assert cal.target_count(cal.COLD_WINDOW) == 96
    assert cal.target_count(cal.CONFIRM_WINDOW) == 32


@pytest.mark.parametrize("window", [0, -16, 2.5])
def test_target_count_refuses_bad_window(window):
    with pytest.raises(ValueError):
        cal.target_count(window)


@pytest.mark.parametrize("ring_hz, n, phase", [(0.0, 8, 0.0), (-4e9, 8, 0.0), (math.nan, 8, 0.0),
                                               (4e9, 9, 0.0), (4e9, 3, 0.0), (4e9, 8, 1.0), (4e9, 8, -0.1)])
def test_count_refuses_garbled_input(ring_hz, n, phase):
    with pytest.raises(ValueError):
        cal.count(ring_hz, n, 48, phase)


# PUMP CODES
def test_nominal_filter_read_from_netlist():
    assert cal.nominal_filter() == pytest.approx(FILTER)


def test_nominal_filter_refuses_garbled_netlist(tmp_path):
    deck = tmp_path / "lpf.sp"
    deck.write_text(".subckt lpf VI VP VCTRL VDD VSS\nC1 VI VDD 50p\n.ends\n")
    with pytest.raises(ValueError):
        cal.nominal_filter(deck)
    with pytest.raises(FileNotFoundError):
        cal.nominal_filter(tmp_path / "missing.sp")


@pytest.mark.parametrize("gain_per_n", [1.5e9, 2.5e9, 4.0e9])
def test_double_edge_codes_match_the_loop_design(gain_per_n):
    slow, fast = counts_for(gain_per_n)
    loop = loopfilter.with_currents(FILTER, gain_per_n * 8, 8, *cal.LOOP_SHAPE["double_edge"])
    lsb = codes.PUMP_LSB["double_edge"]
    icpi, icpp = cal.pump_codes(slow, fast, mode_de=True)
    assert icpi == pytest.approx(loop["i_int"] / lsb["int"], abs=0.51)
    assert icpp == pytest.approx(loop["i_prop"] / lsb["prop"], abs=0.51)


@pytest.mark.parametrize("gain_per_n", [1.5e9, 2.5e9, 4.0e9])
def test_fallback_codes_see_twice_the_ratio(gain_per_n):
    slow, fast = counts_for(gain_per_n)
    # the detector sees 2N at 250 MHz, so the loop's gain is half and the current double
    loop = loopfilter.with_currents(FILTER, gain_per_n * 8, 16, *cal.LOOP_SHAPE["fallback"])
    lsb = codes.PUMP_LSB["fallback"]
    icpi, icpp = cal.pump_codes(slow, fast, mode_de=False)
    assert icpi == pytest.approx(loop["i_int"] / lsb["int"], abs=0.51)
    assert icpp == pytest.approx(loop["i_prop"] / lsb["prop"], abs=0.51)


def test_codes_near_16_at_4_ghz_in_both_modes():
    slow, fast = counts_for(2.5e9)
    for mode_de in (True, False):
        assert all(12 <= code <= 20 for code in cal.pump_codes(slow, fast, mode_de))


def test_codes_fall_as_gain_rises():
    low = cal.pump_codes(*counts_for(1.5e9), True)
    high = cal.pump_codes(*counts_for(3.0e9), True)
    assert high[0] < low[0] and high[1] < low[1]


def test_codes_clamp_to_five_bits():
    assert cal.pump_codes(100, 101, True) == (31, 31)
    assert cal.pump_codes(100, 5000, True) == (1, 1)


@pytest.mark.parametrize("slow, fast", [(150, 80), (100, 100), (None, 100), (100, math.nan), (100, "180")])
def test_pump_codes_refuse_swapped_or_garbled_counts(slow, fast):
    with pytest.raises(ValueError):
        cal.pump_codes(slow, fast, True)


def test_codes_round_half_up_as_the_logic_does():
    # K / span exactly n + 1/2 rounds up, never to even
    k = cal.PUMP_K[("double_edge", "int")]
    span = Fraction(2 * k, 33)
    assert cal.pump_codes(0, span, True)[0] == 17


# PRESET LEVEL
@pytest.mark.parametrize("target, expected", [(100, 0), (200, 7), (100 + 100 * Fraction(46, 160), 2),
                                              (100 + 100 * Fraction(91, 160), 4), (100 + 100 * Fraction(80, 160), 3),
                                              (100 + 100 * Fraction(81, 160), 4), (100 + 100 * Fraction(11, 160), 0),
                                              (100 + 100 * Fraction(12, 160), 1)])
def test_preset_level_nearest_interpolated_vctrl(target, expected):
    assert cal.preset_level(100, 200, target) == expected


def test_preset_level_follows_the_unequal_levels():
    # levels sit 29, 28, 29, 28, 29, 28, 29 mV apart; halfway between levels 3 and 4 is 100 mV
    assert cal.LEVEL_MV == (0, 29, 57, 86, 114, 143, 171, 200)
    assert cal.THRESHOLD[3] == 86 + 114


def test_preset_level_refuses_swapped_counts():
    with pytest.raises(ValueError):
        cal.preset_level(200, 100, 150)


# BAND CHOICE
def test_choose_brackets_target():
    table = {0: (150, 250), 1: (110, 190), 2: (60, 100), 3: (20, 70)}
    band, psel = cal.choose(table, 96)
    assert band == 2
    assert psel == cal.preset_level(60, 100, 96)


def test_choose_prefers_level_nearest_three_in_either_order():
    near_edge = (90, 170)   # 96 sits 7.5% up: level 1
    centred = (60, 130)     # 96 sits 51% up: level 4
    for table in ({2: near_edge, 3: centred}, {2: centred, 3: near_edge}):
        expected = [band for band, counts in table.items() if counts == centred][0]
        assert cal.choose(table, 96)[0] == expected
    assert cal.choose(dict(reversed(list({2: near_edge, 3: centred}.items()))), 96)[0] == 3


# 96 sits 30% up (level 2), 46% up (level 3) and 51% up (level 4)
LEVEL_2 = (66, 166)
LEVEL_3 = (50, 150)
LEVEL_4 = (60, 130)


def test_choose_levels_of_the_preference_cases():
    assert [cal.preset_level(*counts, 96) for counts in (LEVEL_2, LEVEL_3, LEVEL_4)] == [2, 3, 4]


@pytest.mark.parametrize("table, expected", [
    ({1: LEVEL_3, 2: LEVEL_4}, (1, 3)),
    ({1: LEVEL_4, 2: LEVEL_3}, (2, 3)),
    ({1: LEVEL_2, 2: LEVEL_3}, (2, 3)),
    ({1: LEVEL_3, 2: LEVEL_2}, (1, 3)),
])
def test_choose_level_three_beats_its_neighbours(table, expected):
    assert cal.choose(table, 96) == expected
    assert cal.choose(dict(reversed(list(table.items()))), 96) == expected


@pytest.mark.parametrize("table, expected", [
    ({1: LEVEL_2, 2: LEVEL_4}, (1, 2)),
    ({1: LEVEL_4, 2: LEVEL_2}, (1, 4)),
])
def test_choose_levels_two_and_four_tie_to_the_faster_band(table, expected):
    # the middle of the eight levels took level 4 here, up to 0.468 V of VDD - VCTRL at ss_hot
    assert cal.choose(table, 96) == expected
    assert cal.choose(dict(reversed(list(table.items()))), 96) == expected


def test_choose_tie_goes_to_the_faster_band():
    table = {5: (60, 130), 4: (60, 130)}
    assert cal.choose(table, 96)[0] == 4


def test_choose_flags_uncovered_target():
    table = {0: (150, 250), 1: (100, 140), 7: (20, 60)}
    assert cal.choose(table, 96) is None
    assert cal.choose({}, 96) is None


def test_choose_skips_a_dead_band():
    assert cal.choose({0: (100, 90), 1: (60, 130)}, 96)[0] == 1


# RTL ARITHMETIC AGAINST THE COUNTS
@pytest.mark.parametrize("n_table", [4, 5, 6, 7, 8])
def test_fine_arithmetic_equals_the_count_functions_at_the_same_ratio(n_table):
    table = {band: (40 + 9 * band, 95 + 13 * band) for band in range(8)}
    fine = {band: cal.entry(slow, fast, n_table) for band, (slow, fast) in table.items()}
    assert cal.choose_fine(fine, n_table) == cal.choose(table, 96)
    band = cal.choose(table, 96)[0]
    mode_codes = [cal.pump_codes(*table[band], mode_de) for mode_de in (True, False)]
    assert [cal.codes_fine(fine[band][1], n_table, mode_de) for mode_de in (True, False)] == mode_codes


@pytest.mark.parametrize("table", [
    {1: LEVEL_2, 2: LEVEL_4}, {1: LEVEL_4, 2: LEVEL_2}, {1: LEVEL_3, 2: LEVEL_4}, {1: LEVEL_4, 2: LEVEL_3},
    {1: LEVEL_2, 2: LEVEL_3}, {1: LEVEL_3, 2: LEVEL_2}, {3: (90, 170), 6: (40, 120)}, {3: (40, 120), 6: (90, 170)},
])
@pytest.mark.parametrize("n_table", [4, 8])
def test_fine_choice_prefers_level_three_as_the_counts_do(table, n_table):
    fine = {band: cal.entry(slow, fast, n_table) for band, (slow, fast) in table.items()}
    assert cal.choose_fine(fine, n_table) == cal.choose(table, 96)


def test_fine_target_scales_with_the_requested_ratio():
    # a table counted at N = 8 serves N = 7 at 7/8 of the count
    fine = {1: cal.entry(70, 110, 8)}
    assert cal.choose_fine(fine, 7) == cal.choose({1: (70, 110)}, Fraction(96 * 7, 8))
    assert cal.choose_fine(fine, 4) is None


def test_confirm_within_tolerance_passes():
    slow_fine, span_ring = cal.entry(60, 130, 8)
    assert cal.confirm_fine(slow_fine, span_ring, 4, 33, 8) == (True, slow_fine, 4)
    assert cal.confirm_fine(slow_fine, span_ring, 4, 31, 8) == (True, slow_fine, 4)


def test_confirm_holds_within_half_a_level():
    # level 4 sits 0.3 level from the target: 34 counts is off by more than the tolerance, yet no
    # other level is nearer, so the preset stays
    slow_fine, span_ring = cal.entry(60, 130, 8)
    assert 2 * cal.SPAN_MV * 3 * 8 * 1 <= span_ring * cal.LEVEL_GAP
    assert cal.confirm_fine(slow_fine, span_ring, 4, 34, 8) == (True, slow_fine, 4)
    assert cal.confirm_fine(slow_fine, span_ring, 4, 30, 8) == (True, slow_fine, 4)


def test_confirm_moves_a_stale_entry_toward_the_slower_level():
    # the ring now runs fast at level 4 (36 counts, not 32), so the target needs a slower level
    slow_fine, span_ring = cal.entry(60, 130, 8)
    passed, moved, psel = cal.confirm_fine(slow_fine, span_ring, 4, 36, 8)
    assert not passed
    assert moved == cal.SPAN_MV * 3 * 36 * 8 - span_ring * cal.LEVEL_MV[4]
    assert moved > slow_fine
    assert psel < 4


def test_confirm_moves_toward_the_faster_level():
    slow_fine, span_ring = cal.entry(60, 130, 8)
    passed, moved, psel = cal.confirm_fine(slow_fine, span_ring, 4, 28, 8)
    assert not passed and moved < slow_fine and psel > 4


def test_confirm_reports_a_band_that_no_longer_brackets():
    slow_fine, span_ring = cal.entry(60, 130, 8)
    passed, _, psel = cal.confirm_fine(slow_fine, span_ring, 0, 60, 8)
    assert not passed and psel is None


# CONSTANTS IN THE RTL
def test_one_failed_close_never_gives_up():
    # a stale table may cost one close, so the sequencer must retry at least once
    assert cal.CLOSE_FAILURES >= 2
    assert f"localparam int CLOSE_FAILURES = {cal.CLOSE_FAILURES};" in cal.package()


def test_rtl_constants_are_current():
    committed = (cal.ROOT / "rtl" / "constants.sv").read_text()
    assert committed == cal.package(), "rtl/constants.sv is stale: python3 -m gusedge.cal --write rtl/constants.sv"


def test_rtl_ratio_table_is_the_shared_one():
    text = (cal.ROOT / "rtl" / "gusedge_mode.sv").read_text()
    rows = re.findall(r"4'd(\d+): begin divm = 2'd(\d); divs = 1'b(\d); end", text)
    assert {int(n): {"divm": int(divm), "divs": int(divs)} for n, divm, divs in rows} == codes.RATIOS
