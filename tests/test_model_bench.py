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
