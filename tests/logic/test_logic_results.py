import pytest

from benches import logic

CASES = ("cold_start", "mode_change")


# RESULTS
def test_results_pass(case):
    assert logic.parse_results(case("logic_results_pass.xml"), CASES) == {"cold_start": None, "mode_change": None}


def test_results_failure_keeps_its_first_line(case):
    found = logic.parse_results(case("logic_results_fail.xml"), CASES)
    assert found["cold_start"] is None
    assert found["mode_change"] == "mode_change: MODE_DE = 0: no lock within 14.0 us"


def test_results_in_either_order(case):
    found = logic.parse_results(case("logic_results_fail.xml"), ("mode_change", "cold_start"))
    assert list(found) == ["mode_change", "cold_start"]
    assert sum(message is not None for message in found.values()) == 1


@pytest.mark.parametrize("name, cases", [
    ("logic_results_skipped.xml", CASES),
    ("logic_results_truncated.xml", CASES),
    ("logic_results_pass.xml", CASES + ("reference_lost",)),
])
def test_results_that_cannot_pass(case, name, cases):
    with pytest.raises(logic.BenchError):
        logic.parse_results(case(name), cases)


def test_results_missing_file(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.parse_results(tmp_path / "results.xml", CASES)


# RESET TEST
def test_reset_figure(case):
    assert logic.parse_reset(case("logic_reset_pass.txt").read_text()) == 0
    assert logic.parse_reset(case("logic_reset_unknown.txt").read_text()) == 2


@pytest.mark.parametrize("text, returncode", [
    ("released: every output known\n", 0),
    ("reset_unknown_outputs = 0\nreset_unknown_outputs = 0\n", 0),
    ("reset_unknown_outputs = x\n", 0),
    ("reset_unknown_outputs = 0\n", 1),
])
def test_reset_without_a_single_figure(text, returncode):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text, returncode)
