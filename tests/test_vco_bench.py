import pytest

from benches import vco
from benches.vco import Band, MeasureError, Point, Result, Window

GHZ = 1e9


# MEASUREMENT REFUSALS AS BENCH ERRORS
SLOW = Band(3, 2.0 * GHZ, 3.0 * GHZ)
FAST = Band(2, 2.4 * GHZ, 3.6 * GHZ)


@pytest.mark.parametrize("bands", [[SLOW, FAST], [FAST, SLOW]])
def test_band_margin_through_bench(bands):
    worst, each = vco.band_margin(bands, (2.9 * GHZ, 2.1 * GHZ))
    assert worst == pytest.approx(0.1)
    assert vco.best_band(bands, 2.9 * GHZ) == (FAST, pytest.approx(0.5 / 1.2))


def test_best_band_refuses_no_bands():
    with pytest.raises(MeasureError, match="no bands"):
        vco.best_band([], 3.0 * GHZ)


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


def test_kvco_and_preset_from_results():
    # band 0 runs 3.5 GHz at VCTRL 0.33 V and 5.0 GHz at 0.20 V: -11.54 GHz/V
    own = [row for row in full_table() if row.point.band == 0]
    assert vco.kvco(own) == pytest.approx([-1.5 * GHZ / 0.13] * 2)
    assert vco.kvco(own, 0.25) == pytest.approx(-1.5 * GHZ / 0.13)
    band, vctrl = vco.preset(full_table(), 4.25 * GHZ)
    assert band == 0 and vctrl == pytest.approx(0.265)


def test_vctrl_at_refuses_unreached_frequency():
    with pytest.raises(MeasureError, match="band 0: curve does not reach"):
        vco.vctrl_at(full_table(), 0, 6.0 * GHZ)


def test_bands_of_refuses_missing_end():
    table = [row for row in full_table() if not (row.point.band == 5 and row.point.vsg == vco.VSG_LOW)]
    with pytest.raises(MeasureError, match="band 5"):
        vco.bands_of(table)


# MEASURE
POINT = Point(1, 0.44)
SPAN = Window(0.0, 8e-9, 1e-12)


def test_measure_reads_frequency_power_and_bias(case):
    found = vco.measure(case("vco_ring.txt"), POINT, 0.7, SPAN)
    assert found.point == POINT
    assert found.frequency == pytest.approx(2.0 * GHZ, rel=1e-4)
    assert found.vctrl == pytest.approx(0.26)
    assert found.ring_w == pytest.approx(0.7 * 100e-6)
    assert found.bias_w == pytest.approx(0.7 * 20e-6)
    assert found.iref == pytest.approx(15e-6)
    assert found.vbp_error == pytest.approx(0.002)
    assert found.settled < 1e-9


def test_measure_reads_the_settled_stretch_alone(case):
    found = vco.measure(case("vco_settling.txt"), POINT, 0.7, SPAN)
    # the 2% fast start ends at 3 ns; the period that spans it is 0.2% fast, its mean in the bound
    assert 2.8e-9 <= found.settled < 3.6e-9
    assert found.frequency == pytest.approx(2.0 * GHZ, rel=5e-4)
    assert found.ring_w == pytest.approx(0.7 * 100e-6, rel=0.01)
    assert found.vbp_error == pytest.approx(0.002, rel=0.05)


def test_measure_at_raised_supply(case):
    found = vco.measure(case("vco_ring.txt"), Point(1, 0.44, 1.01), 0.7, SPAN)
    assert found.vctrl == pytest.approx(0.707 - 0.44)
    assert found.ring_w == pytest.approx(0.707 * 100e-6)


@pytest.mark.parametrize("name, span, periods, message", [
    ("vco_flat.txt", SPAN, 8, "no oscillation"),
    ("vco_chirp.txt", SPAN, 8, "not settled"),
    ("vco_settling.txt", SPAN, 12, "not settled"),
    ("vco_ring.txt", SPAN, 20, "periods in the run"),
    ("vco_ring.txt", Window(0.0, 8e-9, 10e-12), 8, "too coarse"),
    ("loop_pairs.txt", SPAN, 8, "names given"),
])
def test_measure_refuses_doubtful_reading(case, name, span, periods, message):
    with pytest.raises(MeasureError, match=message):
        vco.measure(case(name), POINT, 0.7, span, periods)


def test_measure_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        vco.measure(tmp_path / "missing.txt", POINT, 0.7, SPAN)


# WINDOWS
def test_window_holds_the_allowance_and_the_settled_periods():
    span = vco.window_for(POINT, 2.0 * GHZ, 0.8, 1.25, settle=4e-9)
    assert span.start == 0.0
    periods = (vco.SETTLED_PERIODS + vco.SPARE_PERIODS) / (0.8 * 2.0 * GHZ)
    assert span.stop == pytest.approx(4e-9 + periods, abs=span.step)
    assert span.step <= 1.0 / (1.25 * 2.0 * GHZ * vco.STEPS_PER_PERIOD)


def settled_at(time, vsg=0.44):
    return Result(Point(1, vsg), 0.7 - vsg, 2.0 * GHZ, 0.0, 0.0, 0.0, 0.0, time)


@pytest.mark.parametrize("times", [(2e-9, 4e-9), (4e-9, 2e-9)])
def test_settle_after_takes_the_latest_with_margin(times):
    assert vco.settle_after([settled_at(time) for time in times]) == pytest.approx(vco.SETTLE_MARGIN * 4e-9)


def test_settle_after_keeps_its_floor():
    assert vco.settle_after([settled_at(0.1e-9)]) == vco.MIN_SETTLE_S


def test_settle_after_refuses_a_result_without_a_settled_time():
    with pytest.raises(MeasureError):
        vco.settle_after([settled_at(2e-9), Result(POINT, 0.26, 2.0 * GHZ, 0.0, 0.0, 0.0, 0.0)])


@pytest.mark.parametrize("levels", [((0.37, 4e-9), (0.50, 1e-9)), ((0.50, 1e-9), (0.37, 4e-9))])
def test_settle_after_interpolates_between_levels(levels):
    found = [settled_at(time, vsg) for vsg, time in levels]
    assert vco.settle_after(found, 0.37) == pytest.approx(vco.SETTLE_MARGIN * 4e-9)
    assert vco.settle_after(found, 0.435) == pytest.approx(vco.SETTLE_MARGIN * 2.5e-9)
    # held at the nearer level outside them
    assert vco.settle_after(found, 0.345) == pytest.approx(vco.SETTLE_MARGIN * 4e-9)


def test_settle_after_takes_the_latest_at_a_level():
    found = [settled_at(2e-9, 0.37), settled_at(3e-9, 0.37), settled_at(0.5e-9, 0.50)]
    assert vco.settle_after(found, 0.37) == pytest.approx(vco.SETTLE_MARGIN * 3e-9)
