import math

import numpy as np

from gusedge import loopfilter
from model import loop

SETTLE_S = {True: 2e-6, False: 4e-6}
LOCK_SPREAD_S = 0.5e-12
LOCK_PAIRS = 20


class ResponseError(RuntimeError):
    pass


def locked_loop(params, band, vctrl, icpi, icpp, n, mode_de, duty=0.5, r_scale=1.0, c_scale=1.0,
                pump_scale=(1.0, 1.0), mismatch=0.0, bias_lag=True):
    """A loop closed at band, started at VCTRL with the divider on the reference, run until locked."""
    model = loop.Loop(params, mode_de=mode_de, duty=duty, r_scale=r_scale, c_scale=c_scale, pump_scale=pump_scale,
                      mismatch=mismatch, bias_lag=bias_lag)
    model.set_controls(en=1, band=band, psel=0, preset=0, icpi=icpi, icpp=icpp, n=n, mode_de=mode_de)
    path = params["path"]
    model.set_state(vi=vctrl, vp=vctrl, divider_in=(path["ref_rise_s"] - path["div_s"]) % (0.5 * loop.REFERENCE_PERIOD))
    span = SETTLE_S[bool(mode_de)]
    for _ in range(4):
        model.run_until(model.time + span)
        recent = np.array([error for _, error in model.pair_errors[-LOCK_PAIRS:]])
        if len(recent) == LOCK_PAIRS and np.ptp(recent) < LOCK_SPREAD_S:
            return model
    raise ResponseError(f"no lock within {4 * span * 1e6:.0f} us at band {band}, N {n}: "
                        f"last errors {recent[-3:] * 1e12} ps")


def stepped(model, step, cycles):
    """Pair errors of a locked loop after a reference step at its next rising edge, less those of its twin.

    The step moves every reference edge from then on earlier by `step`.
    """
    twin = model.fork()
    when = (math.floor(model.time / loop.REFERENCE_PERIOD) + 2) * loop.REFERENCE_PERIOD
    model.shift_reference(when - 1e-12, step)
    stop = when + cycles * loop.REFERENCE_PERIOD
    model.run_until(stop)
    twin.run_until(stop)
    mine = np.array([error for time, error in model.pair_errors if time > when - step])
    theirs = np.array([error for time, error in twin.pair_errors if time > when - step])
    count = min(len(mine), len(theirs), cycles)
    if count < cycles:
        raise ResponseError(f"{count} comparison pairs after the step, {cycles} asked for")
    return mine[:count] - theirs[:count]


def step_response(params, band, vctrl, icpi, icpp, n=8, mode_de=True, step=50e-12, cycles=10, **options):
    """Pair-mean phase error (s) of each comparison pair after the reference moves earlier by step,
    started in lock; the same run without the step is subtracted, so only the step's answer remains
    (positive while the reference leads)."""
    model = locked_loop(params, band, vctrl, icpi, icpp, n, mode_de, **options)
    return stepped(model, step, cycles)


# CLOSED-LOOP FIGURES
# From the edge-by-edge loop's answer to a small reference step: the divider's phase is
# y[k] = 1 - e[k] / step at each comparison pair, and H(z) = (1 - 1/z) Y(z) over the pair period.
# The continuous-time loop of gusedge/loopfilter.py with the bias's pole, fed the same measured
# gain and currents, is the check (continuous below, and the tests).
SMALL_STEP = 2e-12
RESPONSE_S = {True: 3e-6, False: 6e-6}
FREQUENCIES = np.logspace(5, math.log10(120e6), 600)


def transfer(errors, step, period, frequencies=FREQUENCIES):
    """Closed-loop transfer from reference to divider phase at frequencies (Hz), from a zero-padded FFT."""
    output = 1.0 - np.asarray(errors) / step
    impulse = np.diff(np.concatenate([[0.0], output]))
    size = 1 << max(16, int(len(impulse) - 1).bit_length())
    spectrum = np.fft.rfft(impulse, size)
    bins = np.fft.rfftfreq(size, period)
    return np.interp(frequencies, bins, spectrum.real) + 1j * np.interp(frequencies, bins, spectrum.imag)


def peaking_bandwidth(errors, step, period, frequencies=FREQUENCIES):
    """Peaking (dB, at least 0) and -3 dB bandwidth (Hz) of a step's answer."""
    residue = abs(errors[-1]) / step
    if residue > 2e-3:
        raise ResponseError(f"step answer not settled: {residue:.1e} of the step left at the end")
    db = 20 * np.log10(np.abs(transfer(errors, step, period, frequencies)))
    below = np.flatnonzero(db < -3.0)
    if len(below) == 0 or below[0] == 0:
        raise ResponseError("closed loop does not cross -3 dB inside the frequency grid")
    i = below[0]
    bandwidth = float(np.interp(-3.0, [db[i], db[i - 1]], [frequencies[i], frequencies[i - 1]]))
    return max(0.0, float(db[:i].max())), bandwidth


def closed_loop(params, band, vctrl, icpi, icpp, n, mode_de, **options):
    """(peaking dB, bandwidth Hz) of the edge-by-edge loop at one setting."""
    model = locked_loop(params, band, vctrl, icpi, icpp, n, mode_de, **options)
    period = loop.REFERENCE_PERIOD
    cycles = int(RESPONSE_S[bool(mode_de)] / period)
    errors = stepped(model, SMALL_STEP, cycles)
    return peaking_bandwidth(errors, SMALL_STEP, period)


# CONTINUOUS TIME
def lag_at(params, vctrl):
    """The bias's time constant at VCTRL, as the edge-by-edge loop takes it."""
    lag_vctrl, lag_taus = loop.lag_table(params)
    return float(np.interp(vctrl, lag_vctrl, lag_taus))


def continuous(values, tau_lag, frequencies=np.logspace(4, 9, 4000)):
    """(peaking dB, bandwidth Hz) of the continuous-time loop whose ring follows VCTRL through a pole.

    G(s) = Z(s) Kvco / (s N (1 + s tau_lag)), with Z(s) the dual pump's filter (gusedge/loopfilter.py).
    """
    s = 2j * np.pi * frequencies
    gain = loopfilter.open_loop(frequencies, values) / (1 + s * tau_lag)
    db = 20 * np.log10(np.abs(gain / (1 + gain)))
    below = np.flatnonzero(db < -3.0)
    if len(below) == 0 or below[0] == 0:
        raise ResponseError("continuous-time loop does not cross -3 dB inside the frequency grid")
    i = below[0]
    bandwidth = float(np.interp(-3.0, [db[i], db[i - 1]], [frequencies[i], frequencies[i - 1]]))
    return max(0.0, float(db[:i].max())), bandwidth
