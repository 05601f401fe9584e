import pytest

from tools import wires

ROWS = {
    "band_margin": {"name": "band_margin", "min": 10, "unit": "%"},
    "spur_fallback": {"name": "spur_fallback", "max": -35, "unit": "dBc"},
    "lock": {"name": "lock", "min": 0, "max": 20, "unit": "ps"},
}


def values(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_margin_to_the_nearer_limit():
    assert wires.margin(ROWS["band_margin"], 21.6) == pytest.approx(11.6)
    assert wires.margin(ROWS["spur_fallback"], -40.0) == pytest.approx(5.0)
    assert wires.margin(ROWS["spur_fallback"], -30.0) == pytest.approx(-5.0)
    assert wires.margin(ROWS["lock"], 12.0) == pytest.approx(8.0)
    assert wires.margin(ROWS["lock"], 3.0) == pytest.approx(3.0)
    assert wires.margin(ROWS["lock"], None) is None
    with pytest.raises(ValueError):
        wires.margin({"name": "bare"}, 1.0)


def test_moves_in_both_orders(tmp_path):
    low = values(tmp_path, "low.csv", "# run A\nrow,where,value,unit,netlist\nlock,tt,4.0,ps,schematic\n"
                                      "lock,ss_hot,8.0,ps,schematic\n")
    high = values(tmp_path, "high.csv", "row,where,value,unit,netlist\nlock,tt,6.0,ps,schematic\n"
                                        "lock,ss_hot,6.0,ps,schematic\n")
    before, source = wires.read_values(low)
    after, _ = wires.read_values(high)
    assert source == ["run A"]
    lines = wires.compare(before, after, ROWS)
    assert [(line["where"], round(line["moved"], 6)) for line in lines] == [("tt", 2.0), ("ss_hot", -2.0)]
    back = wires.compare(after, before, ROWS)
    assert [round(line["moved"], 6) for line in back] == [-2.0, 2.0]


def test_a_row_missing_on_one_side_has_no_move(tmp_path):
    before, _ = wires.read_values(values(tmp_path, "a.csv", "row,where,value,unit,netlist\nlock,tt,9.9,ps,s\n"))
    after, _ = wires.read_values(values(tmp_path, "b.csv", "row,where,value,unit,netlist\nlock,tt,9.9,ps,s\n"
                                                           "spur_fallback,tt duty=0.5,-41,dBc,s\n"))
    lines = wires.compare(before, after, ROWS)
    spur = [line for line in lines if line["row"] == "spur_fallback"][0]
    assert spur["before"] is None and spur["moved"] is None and spur["margin_after"] == pytest.approx(6.0)
    text = wires.report(lines, ROWS, ["A"], ["B"])
    assert "| spur_fallback | tt duty=0.5 | ≤ -35 dBc | not measured | -41 |" in text


@pytest.mark.parametrize("text", ["", "row,where,value\nlock,tt,1\n", "row,where,value,unit,netlist\nlock,tt,abc,ps,s\n",
                                  "row,where,value,unit,netlist\nlock,tt,nan,ps,s\n"])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(ValueError):
        wires.read_values(values(tmp_path, "bad.csv", text))


def test_unknown_row_and_missing_file_fail(tmp_path):
    other = values(tmp_path, "o.csv", "row,where,value,unit,netlist\nnot_a_row,tt,1,ps,s\n")
    found, _ = wires.read_values(other)
    with pytest.raises(ValueError):
        wires.compare(found, found, ROWS)
    with pytest.raises(FileNotFoundError):
        wires.read_values(tmp_path / "none.csv")


def test_the_limits_file_gives_every_row_a_limit():
    rows = wires.limits()
    assert "ref_skew" in rows and "spur_double_edge" in rows
    for row in rows.values():
        assert "min" in row or "max" in row


def test_other_changes_are_named_only_when_given():
    lines = [{"row": "lock", "where": "tt", "unit": "ps", "before": 9.0, "after": 10.0, "margin_before": 9.0,
              "margin_after": 10.0, "moved": 1.0, "stretch": False}]
    assert "Other changes" not in wires.report(lines, ROWS, ["A"], ["B"])
    text = wires.report(lines, ROWS, ["A"], ["B"], "the logic's parameters")
    assert "Other changes between the two runs: the logic's parameters" in text
