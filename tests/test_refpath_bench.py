import pytest

from benches import refpath

PS = 1e-12


# PUMP LOAD
def test_steering_counts_each_net(case):
    text = case("cp_steering.sp").read_text()
    subckt, fins = refpath.steering(text)
    assert fins == {"UP": 12, "UPB": 8, "DN": 6, "DNB": 3}
    assert subckt.startswith(".subckt cp_steering UP UPB DN DNB VP VI ")
    assert "Nnbias" not in subckt and "Nx " not in subckt and "$" not in subckt
    assert "Nniup VI UP nsi VSS nmos_slvt l=20n nfin=4" in subckt


@pytest.mark.parametrize("old, new, message", [
    ("Nppdn VP DNB psp VDD", "Nppdn VP DNB vmid VDD", "vmid"),
    ("Nppdum dummy_p DN psp VDD pmos_slvt l=20n nfin=6", "Nppdum dummy_p UP psp VDD pmos_slvt l=20n nfin=6", "DN"),
    ("nfin=3", "w=60n", "no nfin"),
    (".subckt cp ", ".subckt cp2 ", "no subcircuit cp"),
    ("Nppdn VP DNB", "Rppdn VP DNB", "no device"),
])
def test_steering_refuses_a_load_it_cannot_bias(case, old, new, message):
    text = case("cp_steering.sp").read_text()
    assert old in text
    with pytest.raises(refpath.spicerun.SimulationError, match=message):
        refpath.steering(text.replace(old, new, 1))


# GATE CHARGE
FC = 1e-15
SWINGS = {"q_up_rise": -0.38 * FC, "q_up_fall": 0.38 * FC, "q_upb_rise": -0.40 * FC, "q_upb_fall": 0.40 * FC,
          "q_dn_rise": -0.30 * FC, "q_dn_fall": 0.30 * FC, "q_dnb_rise": -0.28 * FC, "q_dnb_fall": 0.28 * FC}


def test_swing_charge_known_answer():
    assert refpath.swing_charge(SWINGS, "up") == pytest.approx(0.38 * FC)
    assert refpath.swing_charge(dict(SWINGS, q_up_fall=0.39 * FC), "up") == pytest.approx(0.385 * FC)


@pytest.mark.parametrize("rise, fall", [(0.38 * FC, -0.38 * FC), (-0.38 * FC, -0.38 * FC), (-0.38 * FC, 0.19 * FC), (0.0, 0.0)])
def test_swing_charge_refuses_a_garbled_swing(rise, fall):
    with pytest.raises(refpath.spicerun.SimulationError):
        refpath.swing_charge({"q_up_rise": rise, "q_up_fall": fall}, "up")


def test_swing_charge_missing():
    with pytest.raises(KeyError):
        refpath.swing_charge({"q_up_rise": -0.38 * FC}, "up")


def test_dummy_fins_both_sides():
    charges = {"up": 0.38 * FC, "upb": 0.40 * FC, "dn": 0.30 * FC, "dnb": 0.28 * FC, "fin": 0.05 * FC}
    assert refpath.dummy_fins(charges) == pytest.approx(2.0)
    heavy = {"up": 0.30 * FC, "upb": 0.28 * FC, "dn": 0.38 * FC, "dnb": 0.40 * FC, "fin": 0.05 * FC}
    assert refpath.dummy_fins(heavy) == pytest.approx(-2.0)


# SWITCH TIMING
EDGES = {
    "up_rise_at": 100 * PS, "up_fall_at": 150 * PS, "upb_fall_at": 101 * PS, "upb_rise_at": 149 * PS,
    "dn_rise_at": 104 * PS, "dn_fall_at": 147 * PS, "dnb_fall_at": 98 * PS, "dnb_rise_at": 153 * PS,
}


def test_switch_timing_known_answer():
    overlap, pairs, mismatch = refpath.switch_timing(EDGES)
    assert overlap == pytest.approx(43 * PS)
    assert pairs["on"] == pytest.approx(2 * PS)
    assert pairs["off"] == pytest.approx(-3 * PS)
    assert pairs["dummy_off"] == pytest.approx(-3 * PS)
    assert pairs["dummy_on"] == pytest.approx(2 * PS)
    assert mismatch == pytest.approx(3 * PS)


def test_switch_timing_sides_swapped():
    swapped = {}
    for key, value in EDGES.items():
        net, edge, _ = key.split("_")
        other = {"up": "dn", "dn": "up", "upb": "dnb", "dnb": "upb"}[net]
        swapped[f"{other}_{edge}_at"] = value
    overlap, pairs, mismatch = refpath.switch_timing(swapped)
    assert overlap == pytest.approx(43 * PS)
    assert pairs["on"] == pytest.approx(3 * PS)
    assert pairs["off"] == pytest.approx(-2 * PS)
    assert pairs["dummy_off"] == pytest.approx(-2 * PS)
    assert pairs["dummy_on"] == pytest.approx(3 * PS)
    assert mismatch == pytest.approx(3 * PS)


def test_switch_timing_picks_the_largest_either_sign():
    late = dict(EDGES, up_rise_at=105 * PS)
    early = dict(EDGES, up_rise_at=91 * PS)
    assert refpath.switch_timing(late)[2] == pytest.approx(7 * PS)
    assert refpath.switch_timing(early)[2] == pytest.approx(7 * PS)


def test_switch_timing_missing_edge():
    edges = dict(EDGES)
    del edges["dnb_rise_at"]
    with pytest.raises(KeyError):
        refpath.switch_timing(edges)
