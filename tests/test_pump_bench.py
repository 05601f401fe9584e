import pathlib

import pytest

from benches import pump, spicerun

CASES = pathlib.Path(__file__).parent / "cases"
LOG = (CASES / "pump_seeds_log.txt").read_text()


def scaled(states, factor, current):
    """A copy of one part's states with one pump current scaled in every mode."""
    column, state = {"dn_int": (0, 1), "dn_prop": (1, 1), "up_int": (0, 2), "up_prop": (1, 2)}[current]
    out = dict(states)
    for mode in pump.MODES:
        row = list(out[mode, state])
        row[column] *= factor
        out[mode, state] = tuple(row)
    return out


def test_states_and_currents_have_the_right_signs():
    currents = pump.seeds_currents(pump.seeds_states(LOG))
    assert currents[1]["dn_int"] == pytest.approx(6.7e-6)
    assert currents[1]["up_int"] == pytest.approx(6.9e-6)
    assert currents[1]["dn_prop"] == pytest.approx(7.6e-6)
    assert currents[1]["up_prop"] == pytest.approx(7.5e-6)
    assert currents[0]["dn_int"] == pytest.approx(1.6e-6)
    assert currents[0]["up_int"] == pytest.approx(1.5e-6)


@pytest.mark.parametrize("text", [
    LOG.replace("pump_seeds done", ""),
    LOG.replace("seeds_m0_2 = -1.5e-06 -8.1e-06 0.4000 0.4100 0.2460 0.2487\n", ""),
    LOG.replace("seeds_m1_1 = 6.7e-06", "seeds_m1_1 = nan"),
    LOG.replace("seeds_m1_1 = 6.7e-06 7.6e-06", "seeds_m1_1 = 6.7e-06"),
    "",
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(spicerun.SimulationError):
        pump.seeds_states(text)


def test_figure_is_mean_plus_three_sigma_against_the_nominal_part():
    nominal = pump.seeds_states(LOG)
    parts = {1: scaled(nominal, 1.10, "up_int"), 2: scaled(nominal, 0.90, "up_int"), 3: scaled(nominal, 1.03, "up_int")}
    out, checks = pump.seeds_figures("tt", nominal, parts, [])
    # errors +10, -10, +3 %: mean 1, sample sigma 10.15
    assert out["double_edge_up_int_mean_pct"] == pytest.approx(1.0)
    assert out["double_edge_up_int_pct"] == pytest.approx(1.0 + 3 * 10.1489, rel=1e-4)
    assert out["double_edge_dn_int_pct"] == pytest.approx(0.0)
    judged = dict(checks)
    assert not judged["double_edge up_int within 12% at 3 sigma over seeds 1-50"]
    assert judged["double_edge dn_int within 12% at 3 sigma over seeds 1-50"]
    assert out["worst_pct"].endswith("(double_edge up_int)") or out["worst_pct"].endswith("(fallback up_int)")


@pytest.mark.parametrize("order", [("dn_prop", "up_prop"), ("up_prop", "dn_prop")])
def test_worst_current_is_the_larger_in_either_order(order):
    nominal = pump.seeds_states(LOG)
    small, large = order
    parts = {}
    for seed, sign in ((1, 1), (2, -1)):
        part = scaled(nominal, 1 + sign * 0.01, small)
        parts[seed] = scaled(part, 1 + sign * 0.05, large)
    out, _ = pump.seeds_figures("tt", nominal, parts, [])
    assert out["worst_pct"].split("(")[1].rstrip(")").endswith(large)
    assert float(out["worst_pct"].split()[0]) == pytest.approx(3 * 5 * 2 ** 0.5, rel=1e-3)


def test_a_failed_seed_fails_the_record():
    nominal = pump.seeds_states(LOG)
    parts = {1: nominal, 2: nominal}
    out, checks = pump.seeds_figures("tt", nominal, parts, [3])
    judged = dict(checks)
    assert not judged["every seed's operating points run"]
    assert not judged["double_edge dn_int within 12% at 3 sigma over seeds 1-50"]
    assert out["seeds_failed"] == "3"


def test_dummy_node_far_from_vi_fails():
    nominal = pump.seeds_states(LOG)
    far = dict(nominal)
    row = list(far[1, 0])
    row[3] = pump.SEED_POINTS["tt"][0] - 0.045
    far[1, 0] = tuple(row)
    out, checks = pump.seeds_figures("tt", nominal, {1: nominal, 2: far}, [])
    judged = dict(checks)
    assert not judged["double_edge idle dummy_p within 40 mV of VI"]
    assert judged["double_edge idle dummy_i within 40 mV of VI"]
    assert out["double_edge_idle_dummy_p_worst_mv"] == pytest.approx(-45.0)
