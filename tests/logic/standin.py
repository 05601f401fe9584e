import math

import numpy as np

from gusedge import codes

REFERENCE_PERIOD = 1 / codes.REFERENCE_HZ
PHOK_WINDOW = 30e-12


def synthetic_params(speed=1.0, vdd=0.7):
    """Ring bands of the frequency plan (0.945 to 6.73 GHz, 1.9:1 a band over 0.37 to 0.50 V)."""
    step = (6.73 / 0.945 / 1.9) ** (1 / 7)
    ring = {}
    for band in range(8):
        fast = 6.73e9 / step**band
        rows = []
        for vsg in np.linspace(0.33, 0.54, 8):
            hz = fast / 1.9 * 1.9 ** ((vsg - 0.37) / 0.13)
            rows.append([vdd - vsg, hz * speed])
        ring[str(band)] = sorted(rows)
    levels = [vdd - vsg for vsg in codes.PRESET_VSG]
    return {"corner": "standin", "vdd": vdd, "ring": {"1": ring},
            "preset": {"levels_v": levels, "tau_s": 40e-9},
            "filter": {"r": 4770.0, "c1": 50e-12, "c2": 0.81e-12}}


class Loop:
    """Behavioural loop with the edge-by-edge model's interface: per-comparison charge, preset by
    a first-order lag, ring frequency from the band curves."""

    def __init__(self, params, mode_de=True, duty=0.5, r_scale=1.0, c_scale=1.0, pump_scale=(1.0, 1.0), seed=1):
        self.params = params
        self.vdd = params["vdd"]
        curves = params["ring"]["1"]
        self.curves = {int(b): (np.array([vsg for vsg, _ in rows]), np.array([hz for _, hz in rows]))
                       for b, rows in curves.items()}
        self.r = params["filter"]["r"] * r_scale
        self.c1 = params["filter"]["c1"] * c_scale
        self.duty = duty
        self.pump_scale = pump_scale
        self.controls = {"en": 0, "band": 7, "psel": 0, "preset": 1, "icpi": 16, "icpp": 16, "n": 8,
                         "mode_de": int(mode_de)}
        self.time = 0.0
        self.vi = self.vdd - codes.PRESET_VSG[0]
        self.vp = self.vi
        self.ring_cycles = 0.0
        self.divpre_count = 0
        self.next_ref_index = 0
        self.up_since = None
        self.dn_since = None
        self.pair_errors = []
        self.last_error = None
        self.ring_scale = 1.0

    @property
    def vctrl(self):
        return self.vp

    def set_controls(self, **controls):
        unknown = set(controls) - set(self.controls)
        if unknown:
            raise TypeError(f"unknown controls {sorted(unknown)}")
        self.controls.update({key: int(value) for key, value in controls.items()})

    def ring_hz(self):
        if not self.controls["en"]:
            return 0.0
        vctrl, hz = self.curves[self.controls["band"]]
        return float(np.interp(self.vp, vctrl, hz)) * self.ring_scale

    def _advance(self, until):
        dt = until - self.time
        if dt <= 0:
            return
        self.ring_cycles += self.ring_hz() * dt
        if self.controls["preset"]:
            level = self.params["preset"]["levels_v"][self.controls["psel"]]
            decay = math.exp(-dt / self.params["preset"]["tau_s"])
            self.vi = level + (self.vi - level) * decay
            self.vp = self.vi
        self.time = until

    def _ref_edge_time(self, index):
        period, rising = divmod(index, 2)
        return (period + (self.duty if rising else 0.0)) * REFERENCE_PERIOD

    def _charge(self, width, up):
        # UP lowers VCTRL (capacitors return to VDD), so the ring runs faster
        sign = -1.0 if up else 1.0
        lsb = codes.PUMP_LSB["double_edge" if self.controls["mode_de"] else "fallback"]
        i_int = self.controls["icpi"] * lsb["int"] * self.pump_scale[0]
        i_prop = self.controls["icpp"] * lsb["prop"] * self.pump_scale[1]
        compare = REFERENCE_PERIOD / (2 if self.controls["mode_de"] else 1)
        self.vi += sign * i_int * width / self.c1
        self.vp = self.vi + sign * i_prop * self.r * width / compare

    def _compare(self, error, events):
        self.pair_errors.append((self.time, error if self.last_error is None else (error + self.last_error) / 2))
        self.last_error = error
        events.append((self.time, "phok", int(abs(error) < PHOK_WINDOW)))

    def run_until(self, t):
        events = []
        while True:
            ref_time = self._ref_edge_time(self.next_ref_index)
            hz = self.ring_hz()
            n = self.controls["n"]
            div_time = math.inf
            if hz > 0:
                next_edge = (math.floor(self.ring_cycles / n + 1e-9) + 1) * n
                div_time = self.time + (next_edge - self.ring_cycles) / hz
            when = min(ref_time, div_time)
            if when > t:
                self._advance(t)
                return events
            self._advance(when)
            closed = not self.controls["preset"]
            if ref_time <= div_time:
                rising = self.next_ref_index % 2 == 0
                self.next_ref_index += 1
                events.append((when, "ref", int(rising)))
                if closed and (rising or self.controls["mode_de"]):
                    if self.dn_since is not None:
                        width = when - self.dn_since
                        self.dn_since = None
                        self._charge(width, up=False)
                        self._compare(-width, events)
                    else:
                        self.up_since = when
            else:
                self.ring_cycles = round(self.ring_cycles)
                self.divpre_count += 1
                events.append((when, "divpre", 1))
                counts = self.controls["mode_de"] or self.divpre_count % 2 == 0
                if closed and counts:
                    if self.up_since is not None:
                        width = when - self.up_since
                        self.up_since = None
                        self._charge(width, up=True)
                        self._compare(width, events)
                    else:
                        self.dn_since = when
            if not closed:
                self.up_since = self.dn_since = None
