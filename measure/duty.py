"""Duty cycle of a clock waveform over whole periods."""
import numpy as np

from measure import edges


class DutyError(ValueError):
    pass


def duty(time, value, threshold, hysteresis=0.0):
    """High time over period, over the whole periods from the first to the last rising edge.

    Partial periods at either end are left out; each period must hold exactly one falling edge.
    """
    rises = edges.rising(time, value, threshold, hysteresis)
    falls = edges.falling(time, value, threshold, hysteresis)
    if len(rises) < 2:
        raise DutyError(f"need two rising edges for a whole period, found {len(rises)}")
    inside = falls[(falls > rises[0]) & (falls < rises[-1])]
    if len(inside) != len(rises) - 1 or np.any(np.searchsorted(rises, inside) != np.arange(1, len(rises))):
        raise DutyError("rising and falling edges do not alternate")
    high = np.sum(inside - rises[:-1])
    return float(high / (rises[-1] - rises[0]))
