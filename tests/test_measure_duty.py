import pytest

from measure import duty, waveform
from measure.duty import DutyError


@pytest.mark.parametrize("name, expected", [("clock_48.txt", 0.48), ("clock_52.txt", 0.52)])
def test_duty_over_whole_periods(case, name, expected):
    trace = waveform.read(case(name))["v1"]
    assert duty.duty(trace.time, trace.value, 0.35) == pytest.approx(expected, abs=1e-5)


def test_flat_waveform_raises():
    with pytest.raises(DutyError, match="two rising edges"):
        duty.duty([0, 1e-9, 2e-9], [0.7, 0.7, 0.7], 0.35)


def test_garbled_input_raises():
    with pytest.raises(ValueError):
        duty.duty([0, 2e-9, 1e-9], [0, 0.7, 0], 0.35)
