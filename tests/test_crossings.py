import pytest

from benches import spicerun


def write(tmp_path, text):
    path = tmp_path / "crossings.toml"
    path.write_text(text)
    return path


def test_crossings_move_only_what_they_name():
    base = spicerun.signoff_corners()
    found = spicerun.crossings()
    assert set(found) == {"ss_cold", "ff_hot_low", "ss_passives_low", "ff_passives_high"}
    cold = found["ss_cold"]
    assert (cold["process"], cold["vdd"], cold["temp"]) == ("ss", base["ss_hot"]["vdd"], -40)
    assert cold["params"] == base["ss_hot"]["params"]
    hot = found["ff_hot_low"]
    assert (hot["process"], hot["vdd"], hot["temp"]) == ("ff", 0.665, 125)
    low = found["ss_passives_low"]["params"]
    assert (low["rscale"], low["cscale"]) == (0.8, 0.8)
    assert low["cwire"] == base["ss_hot"]["params"]["cwire"]
    high = found["ff_passives_high"]
    assert (high["params"]["rscale"], high["temp"], high["vdd"]) == (1.2, -40, base["ff_cold"]["vdd"])


def test_signoff_corners_stay_those_of_the_limits_file():
    assert list(spicerun.signoff_corners()) == ["tt", "ss_hot", "ff_cold"]
    assert spicerun.base_corner("ff_hot_low") == "ff_cold"
    assert spicerun.base_corner("tt") == "tt"
    header = spicerun.header("ss_cold")
    assert ".temp -40" in header and "7nm_SS.pm" in header


@pytest.mark.parametrize("text", [
    '[[crossing]]\nname = "tt"\nbase = "ss_hot"\ntemp = -40\n',
    '[[crossing]]\nname = "ss_cold"\nbase = "missing_corner"\ntemp = -40\n',
    '[[crossing]]\nname = "ss_cold"\nbase = "ss_hot"\nprocess = "ff"\n',
])
def test_bad_crossings_fail(tmp_path, monkeypatch, text):
    monkeypatch.setattr(spicerun, "CROSSINGS", write(tmp_path, text))
    with pytest.raises(KeyError):
        spicerun.crossings()


def test_missing_crossings_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "CROSSINGS", tmp_path / "none.toml")
    with pytest.raises(FileNotFoundError):
        spicerun.crossings()
