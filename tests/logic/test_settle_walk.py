import importlib
import math
import sys

import pytest

from gusedge import cal

LOGIC = str(__import__("pathlib").Path(__file__).resolve().parent)


@pytest.fixture
def walk(monkeypatch, case):
    monkeypatch.setenv("GUSEDGE_LOGIC_PARAMS", str(case("logic_model_params.json")))
    monkeypatch.syspath_prepend(LOGIC)
    for name in ("bench_settle", "bench_logic"):
        sys.modules.pop(name, None)
    return importlib.import_module("bench_settle")


def cold_windows(ratio):
    """Band b at 2.0 + 0.25 b GHz at the slow level and 0.9 GHz more at the fast one, counted slow first."""
    windows = []
    for band in range(8):
        for psel in (0, 7):
            windows.append((0.0, band, psel, 2.0e9 + 0.25e9 * band + (0.9e9 if psel else 0.0)))
    return windows


def counted_table(windows, ratio, count_phase):
    counts = {(band, psel): cal.count(ring, ratio, cal.COLD_WINDOW, count_phase) for _, band, psel, ring in windows}
    return {band: cal.entry(counts[(band, 0)], counts[(band, 7)], ratio) for band in range(8)}


# COLD TABLE
def test_cold_table_known_answer(walk):
    windows = cold_windows(8)
    table = counted_table(windows, 8, 0.75)
    # band 2 gives 60 edges at the slow level and 81.6 at the fast one, 82 with three quarters gone
    assert table[2] == (cal.SPAN_MV * 60 * 8, 22 * 8)
    assert walk.cold_table_problems(windows, table, 8, 0.75) == []


def test_cold_table_off_by_a_phase(walk):
    windows = cold_windows(8)
    table = counted_table(windows, 8, 0.0)
    problems = walk.cold_table_problems(windows, table, 8, 0.75)
    assert problems and all(problem.startswith("band") for problem in problems)


def test_window_counts_take_either_side_of_a_tie(walk):
    # 231 DIVPRE periods of a 9.625 GHz ring at N = 8 fill the 48-cycle window exactly
    assert walk.window_counts(9.625e9, 8, 0.0) == {231, 230}
    assert walk.window_counts(9.625e9 * 1.000001, 8, 0.0) == {231, 230}
    assert walk.window_counts(9.625e9 * 1.01, 8, 0.0) == {233}
    assert walk.window_counts(9.600e9, 8, 0.5) == {230}
    # 73.98 periods: the edge just after the end may fall inside
    assert walk.window_counts(3.0696e9, 8, 0.3125) == {73, 74}


def test_cold_table_missing_a_window(walk):
    windows = cold_windows(8)
    table = counted_table(windows, 8, 0.5)
    assert walk.cold_table_problems(windows[:-1], table, 8, 0.5) == ["band 7: no cold window at both outer levels"]


# SETTLING
def test_settled_from_the_request(walk):
    times = [1e-6 + 2e-9 * k for k in range(200)]
    errors = [60e-12 if t < 1.3e-6 else 5e-12 for t in times]
    settled = walk.settled_after(list(zip(times, errors)), asked=0.8e-6, close=1.1e-6)
    assert settled == pytest.approx(0.5e-6)


def test_errors_before_the_close_are_ignored(walk):
    times = [1e-6 + 2e-9 * k for k in range(200)]
    errors = [90e-12 if t < 1.1e-6 else 5e-12 for t in times]
    assert walk.settled_after(list(zip(times, errors)), asked=1e-6, close=1.1e-6) == pytest.approx(0.102e-6)


@pytest.mark.parametrize("errors", [[5e-12] * 20 + [-30e-12] * 20, [-30e-12] * 40, []])
def test_never_settled(walk, errors):
    pairs = [(1e-6 + 2e-9 * k, error) for k, error in enumerate(errors)]
    assert walk.settled_after(pairs, asked=0.9e-6, close=0.95e-6) == math.inf
