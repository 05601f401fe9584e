import numpy as np
import pytest

from measure import waveform
from measure.waveform import WaveformError


@pytest.mark.parametrize("name", ["raw_tran.bin", "raw_padded.bin"])
def test_known_vectors_in_order(case, name):
    traces = waveform.read_raw(case(name))
    assert list(traces) == ["v(xtop.refp)", "v(b)", "i(vdd)"]
    time = traces["v(b)"].time
    assert len(time) == 41
    assert time[0] == 0.0
    assert time[20] == pytest.approx(2e-9, rel=1e-12)
    assert time[40] == pytest.approx(4e-9, rel=1e-12)
    assert traces["v(xtop.refp)"].value[20] == pytest.approx(0.35, rel=1e-12)
    assert traces["v(xtop.refp)"].value[40] == pytest.approx(0.7, rel=1e-12)
    assert traces["v(b)"].value[20] == pytest.approx(0.25, rel=1e-12)
    assert traces["v(b)"].value[40] == pytest.approx(0.15, rel=1e-12)
    assert traces["i(vdd)"].value[0] == pytest.approx(-1e-4, rel=1e-12)
    assert traces["i(vdd)"].value[40] == pytest.approx(-2e-4, rel=1e-12)
    assert np.allclose(traces["v(b)"].value, 0.35 - 0.2 * time / 4e-9, rtol=0, atol=1e-15)


def test_names_pick_vectors_in_asked_order(case):
    traces = waveform.read_raw(case("raw_tran.bin"), names=["I(VDD)", "v(xtop.refp)"])
    assert list(traces) == ["i(vdd)", "v(xtop.refp)"]
    assert traces["i(vdd)"].value[20] == pytest.approx(-1.5e-4, rel=1e-12)
    assert traces["v(xtop.refp)"].value[10] == pytest.approx(0.175, rel=1e-12)


def test_unknown_or_repeated_names_raise(case):
    with pytest.raises(WaveformError, match=r"no vector v\(c\); the file has v\(xtop.refp\), v\(b\), i\(vdd\)"):
        waveform.read_raw(case("raw_tran.bin"), names=["v(b)", "v(c)"])
    with pytest.raises(WaveformError, match="repeated names"):
        waveform.read_raw(case("raw_tran.bin"), names=["v(b)", "V(B)"])


@pytest.mark.parametrize("name, message", [
    ("raw_truncated.bin", r"data truncated: 1211 bytes, header promises 1312 \(41 points of 4 variables\)"),
    ("raw_no_binary.bin", "no Binary: line after the variables"),
    ("raw_ascii_tag.bin", "ASCII raw file"),
    ("raw_more_names.bin", "No. Variables: 3, but more variable lines listed"),
    ("raw_fewer_names.bin", "No. Variables: 5, but 4 variable lines listed"),
    ("raw_same_names.bin", "repeated vector names"),
    ("raw_garbled.bin", "garbled header line"),
    ("raw_backwards.bin", r"time does not rise at point 8 \(6e-10 then 5e-10\)"),
    ("raw_repeat.bin", r"time does not rise at point 5 \(3e-10 then 3e-10\)"),
    ("raw_nan.bin", r"non-finite value at point 10, variable v\(b\)"),
    ("raw_complex.bin", "complex data"),
    ("raw_dc.bin", "scale is v-sweep .* not a transient plot"),
    ("raw_two_plots.bin", "a second plot"),
])
def test_bad_files_raise(case, name, message):
    with pytest.raises(WaveformError, match=message):
        waveform.read_raw(case(name))


def test_missing_empty_and_text_files_raise(case, tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        waveform.read_raw(tmp_path / "absent.raw")
    (tmp_path / "zero.raw").write_bytes(b"")
    with pytest.raises(WaveformError, match="empty file"):
        waveform.read_raw(tmp_path / "zero.raw")
    with pytest.raises(WaveformError, match="garbled header line"):
        waveform.read_raw(case("wave_named.txt"))
