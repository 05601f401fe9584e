import numpy as np
import pytest

from measure import waveform
from measure.waveform import WaveformError


def test_pairs_without_header(case):
    traces = waveform.read(case("wave_pairs.txt"))
    assert list(traces) == ["v1", "v2"]
    assert len(traces["v1"].time) == 101
    assert traces["v1"].time[50] == pytest.approx(5e-9)
    assert traces["v1"].value[50] == pytest.approx(0.5)
    assert traces["v2"].value[50] == pytest.approx(1.1)


def test_names_from_header_and_argument(case):
    traces = waveform.read(case("wave_named.txt"))
    assert list(traces) == ["v(ref)", "v(div)"]
    assert traces["v(div)"].value[20] == pytest.approx(0.5)
    renamed = waveform.read(case("wave_named.txt"), names=["ref", "div"])
    assert renamed["ref"].value[20] == pytest.approx(0.2)


def test_single_scale_from_header(case):
    traces = waveform.read(case("wave_single.txt"))
    assert list(traces) == ["v(a)", "v(b)", "v(c)"]
    assert traces["v(b)"].value[40] == pytest.approx(1.2)
    assert traces["v(c)"].value[40] == pytest.approx(-0.4)
    assert traces["v(c)"].time[40] == pytest.approx(4e-9)


def test_single_scale_without_header(case):
    with pytest.raises(WaveformError, match="odd column count"):
        waveform.read(case("wave_single_bare.txt"))
    traces = waveform.read(case("wave_single_bare.txt"), single_scale=True)
    assert traces["v1"].value[30] == pytest.approx(0.3)
    assert np.all(traces["v2"].value == 1.0)


@pytest.mark.parametrize("name, message", [
    ("wave_empty.txt", "no data"),
    ("wave_odd.txt", "odd column count"),
    ("wave_text.txt", "not a number"),
    ("wave_backwards.txt", "does not rise"),
    ("wave_repeat.txt", "does not rise"),
    ("wave_ragged.txt", "columns"),
    ("wave_nan.txt", "non-finite"),
    ("wave_scales.txt", "scale of vector 2"),
    ("wave_garbled_header.txt", "not a number"),
])
def test_bad_files_raise(case, name, message):
    with pytest.raises(WaveformError, match=message):
        waveform.read(case(name))


def test_missing_and_zero_byte_files_raise(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        waveform.read(tmp_path / "absent.txt")
    (tmp_path / "zero.txt").write_text("")
    with pytest.raises(WaveformError, match="no data"):
        waveform.read(tmp_path / "zero.txt")


def test_wrong_name_count_raises(case):
    with pytest.raises(WaveformError, match="2 vectors, 3 names"):
        waveform.read(case("wave_pairs.txt"), names=["a", "b", "c"])
