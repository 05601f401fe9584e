import pytest

from benches import vco
from benches.vco import Band, MeasureError, Point, Result, Window

GHZ = 1e9


# BAND MARGIN
def test_margin_share_of_span():
    band = Band(0, 2.0 * GHZ, 3.0 * GHZ)
    assert band.span == pytest.approx(1.0 * GHZ)
    assert band.margin(2.5 * GHZ) == pytest.approx(0.5)
    assert band.margin(2.2 * GHZ) == pytest.approx(0.2)
    assert band.margin(2.9 * GHZ) == pytest.approx(0.1)
    assert band.margin(2.0 * GHZ) == pytest.approx(0.0)


@pytest.mark.parametrize("frequency, margin", [(3.5 * GHZ, -0.5), (1.8 * GHZ, -0.2)])
def test_margin_negative_outside(frequency, margin):
    assert Band(0, 2.0 * GHZ, 3.0 * GHZ).margin(frequency) == pytest.approx(margin)


# BEST BAND
SLOW = Band(3, 2.0 * GHZ, 3.0 * GHZ)
FAST = Band(2, 2.4 * GHZ, 3.6 * GHZ)


@pytest.mark.parametrize("bands", [[SLOW, FAST], [FAST, SLOW]])
def test_best_band_either_order(bands):
    # 2.9 GHz: 10% in the slow band, 41.7% in the fast one; 2.3 GHz: 30% against -8.3%
    band, margin = vco.best_band(bands, 2.9 * GHZ)
    assert band == FAST and margin == pytest.approx(0.5 / 1.2)
    band, margin = vco.best_band(bands, 2.3 * GHZ)
    assert band == SLOW and margin == pytest.approx(0.3)


def test_best_band_outside_every_band_is_negative():
    band, margin = vco.best_band([SLOW, FAST], 4.0 * GHZ)
    assert band == FAST and margin == pytest.approx(-0.4 / 1.2)


def test_best_band_refuses_no_bands():
    with pytest.raises(MeasureError):
        vco.best_band([], 3.0 * GHZ)


@pytest.mark.parametrize("outputs", [(2.9 * GHZ, 2.1 * GHZ), (2.1 * GHZ, 2.9 * GHZ)])
@pytest.mark.parametrize("bands", [[SLOW, FAST], [FAST, SLOW]])
def test_band_margin_takes_worst_output(bands, outputs):
    # 2.1 GHz: 10% in the slow band; 2.9 GHz: 41.7% in the fast band
    worst, each = vco.band_margin(bands, outputs)
    assert worst == pytest.approx(0.1)
    assert each[2.1 * GHZ] == (SLOW, pytest.approx(0.1))
    assert each[2.9 * GHZ] == (FAST, pytest.approx(0.5 / 1.2))


def test_band_margin_refuses_no_bands():
    with pytest.raises(MeasureError):
        vco.band_margin([])


# BANDS FROM RESULTS
def result(band, vsg, frequency, supply=1.0):
    return Result(Point(band, vsg, supply), 0.7 - vsg, frequency, 0.0, 0.0, 0.0, 0.0)


def full_table():
    return [result(band, vsg, (5.0 - 0.4 * band) * GHZ * (1 if vsg == vco.VSG_HIGH else 0.7))
            for band in range(vco.BANDS) for vsg in (vco.VSG_LOW, vco.VSG_HIGH)]


def test_bands_of_low_end_is_low_vsg():
    bands = vco.bands_of(full_table() + [result(0, vco.VSG_HIGH, 9 * GHZ, supply=1.01)])
    assert bands[0] == Band(0, 3.5 * GHZ, 5.0 * GHZ)
    assert [band.band for band in bands] == list(range(vco.BANDS))


def test_bands_of_refuses_missing_end():
    table = [row for row in full_table() if not (row.point.band == 5 and row.point.vsg == vco.VSG_LOW)]
    with pytest.raises(MeasureError, match="band 5"):
        vco.bands_of(table)


# MEASURE
POINT = Point(1, 0.44)
SPAN = Window(0.0, 4e-9, 1e-12)


def test_measure_reads_frequency_power_and_bias(case):
    found = vco.measure(case("vco_ring.txt"), POINT, 0.7, SPAN)
    assert found.point == POINT
    assert found.frequency == pytest.approx(2.0 * GHZ, rel=1e-4)
    assert found.vctrl == pytest.approx(0.26)
    assert found.ring_w == pytest.approx(0.7 * 100e-6)
    assert found.bias_w == pytest.approx(0.7 * 20e-6)
    assert found.iref == pytest.approx(15e-6)
    assert found.vbp_error == pytest.approx(0.002)


def test_measure_at_raised_supply(case):
    found = vco.measure(case("vco_ring.txt"), Point(1, 0.44, 1.01), 0.7, SPAN)
    assert found.vctrl == pytest.approx(0.707 - 0.44)
    assert found.ring_w == pytest.approx(0.707 * 100e-6)


@pytest.mark.parametrize("name, span, periods, message", [
    ("vco_flat.txt", SPAN, 6, "no oscillation"),
    ("vco_chirp.txt", SPAN, 6, "not settled"),
    ("vco_ring.txt", SPAN, 20, "periods in the window"),
    ("vco_ring.txt", Window(0.0, 4e-9, 10e-12), 6, "too coarse"),
    ("loop_pairs.txt", SPAN, 6, "names given"),
])
def test_measure_refuses_doubtful_reading(case, name, span, periods, message):
    with pytest.raises(MeasureError, match=message):
        vco.measure(case(name), POINT, 0.7, span, periods)


def test_measure_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        vco.measure(tmp_path / "missing.txt", POINT, 0.7, SPAN)
