import json
import os
import pathlib
import random
import sys

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from gusedge import cal, codes  # noqa: E402

CHUNK = 1e-9  # the model runs this far ahead of the RTL's outputs
LOCK_SETTLED = 20e-12
COLD_LOCK_TIMEOUT = 14e-6
STEP_LOCK_TIMEOUT = 3e-6
TEMPERATURE_SCALE = 0.95
TRACE = bool(os.environ.get("GUSEDGE_LOGIC_TRACE"))  # ring speed over 100 K at a fixed VCTRL
# A count reads DIVPRE edges through the Gray synchronizer and the edges register, so a window that
# starts on reference edge k counts from edge k - WINDOW_LEAD.
WINDOW_LEAD = 3

# STATE CODES
CAL = {"IDLE": 0, "SETTLE": 1, "COUNT": 2, "SEARCH": 3, "CHOSEN": 4, "PRESET_WAIT": 5, "CONFIRM": 6, "CHECK": 7}
SEQ = {"OFF": 0, "BIAS": 1, "COLD": 2, "STEP": 3, "CLOSE": 4, "LOCKED": 5, "NO_BAND": 6, "LOST": 7, "CHANGE": 8,
       "GAVE_UP": 9}

# REGISTERS
REQUEST, DIVIDER, ICPI, ICPP, BAND, STATUS = range(6)
LOCK, NO_BAND, REFERENCE_LOST, CAL_DONE, REFUSED, CLOSE_FAILED = (1 << bit for bit in range(6))


# MODEL
def load_model():
    """The edge-by-edge model's Loop class, and its parameters from the file the runner names."""
    from model.loop import Loop
    with open(os.environ["GUSEDGE_LOGIC_PARAMS"]) as handle:
        return Loop, json.load(handle)


LOOP_CLASS, PARAMS = load_model()


def scaled_params(speed):
    """Parameters with every ring frequency times speed."""
    params = json.loads(json.dumps(PARAMS))
    for bands in params["ring"].values():
        for rows in bands.values():
            for row in rows:
                row[1] *= speed
    return params


def ring_hz(params, band, vctrl):
    """The model's own ring frequency in a band at a VCTRL."""
    loop = LOOP_CLASS(params)
    loop.set_controls(en=1, band=band, psel=0, preset=1)
    set_voltages(loop, vctrl, vctrl)
    return loop.ring_hz()


def set_voltages(loop, vi, vp):
    loop.set_state(vi=vi, vp=vp)


def unpack(value, width, count, signed=False):
    entries = []
    for index in range(count):
        entry = (value >> (width * index)) & ((1 << width) - 1)
        if signed and entry >> (width - 1):
            entry -= 1 << width
        entries.append(entry)
    return entries


# BENCH
class Bench:
    def __init__(self, dut, params=None, mode_de=True, reference=True, loop_options=None, count_phase=None):
        self.dut = dut
        self.ctrl = dut.dut
        self.loop = LOOP_CLASS(params or PARAMS, mode_de=mode_de, **(loop_options or {}))
        self.count_phase = count_phase  # DIVPRE phase forced at the start of every counting window
        self.phase_at = None
        self.window_due = None
        self.windows = []
        self.offset = get_sim_time("ps") * 1e-12
        self.reference = reference
        self.phok_forced = None
        self.problems = []
        self.controls = None
        self.divpre_edges = 0
        self.phok = 0
        self.swap = None
        self.next_rising = None
        self.decisions = 0
        self.chosen_bands = []
        self.choices = []  # (table, ratio, band and level chosen) at each search
        self.cycles = 0
        self.entered = []  # (reference cycle, time, sequencer state) at each state change
        self.running = True
        self.traced = None
        dut.CLK.value = 0
        dut.PHOK.value = 0
        dut.divpre_event.value = 0
        dut.reset.value = 1
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0

    def check(self, ok, message):
        if not ok:
            self.problems.append(message)
            self.dut._log.error(message)
        return ok

    def now(self):
        return get_sim_time("ps") * 1e-12 - self.offset

    async def until(self, when):
        target = round((when + self.offset) * 1e12)
        now = get_sim_time("ps")
        if target > now:
            await Timer(target - now, unit="ps")

    def outputs(self):
        ctrl = self.dut
        if not all(signal.value.is_resolvable for signal in (ctrl.EN, ctrl.BAND, ctrl.PSEL, ctrl.PRESET, ctrl.ICPI,
                                                              ctrl.ICPP, ctrl.DIVM, ctrl.DIVS, ctrl.MODE_DE)):
            return None
        return {"en": int(ctrl.EN.value), "band": int(ctrl.BAND.value), "psel": int(ctrl.PSEL.value),
                "preset": int(ctrl.PRESET.value), "icpi": int(ctrl.ICPI.value), "icpp": int(ctrl.ICPP.value),
                "n": 2 * (int(ctrl.DIVM.value) + 2) + int(ctrl.DIVS.value), "mode_de": int(ctrl.MODE_DE.value)}

    # DRIVER
    async def drive(self):
        """Runs the model a chunk ahead and plays its edges into the RTL."""
        while self.running:
            controls = self.outputs()
            if controls is not None and controls != self.controls:
                self.loop.set_controls(**controls)
                self.controls = controls
            end = self.loop.time + CHUNK
            boundary = None
            if self.swap is not None and self.next_rising is not None and self.next_rising <= end:
                boundary = end = self.next_rising
            shift = None
            if boundary is None and self.phase_at is not None and self.phase_at <= end:
                shift = end = self.phase_at
            for when, name, value in self.loop.run_until(end):
                if name == "ref":
                    if value:
                        self.next_rising = when + 1 / codes.REFERENCE_HZ
                    if not self.reference:
                        continue
                    await self.until(when)
                    self.dut.CLK.value = int(value)
                elif name == "divpre":
                    await self.until(when)
                    self.divpre_edges += 1
                    self.dut.divpre_event.value = self.divpre_edges & 1
                elif name == "phok":
                    level = int(value) if self.phok_forced is None else self.phok_forced
                    if level != self.phok:
                        await self.until(when)
                        self.phok = level
                        self.dut.PHOK.value = level
            await self.until(end)
            if boundary is not None:
                # the new loop starts on a rising reference edge, so the reference runs on unbroken
                self.offset += boundary
                set_voltages(self.swap, self.loop.vi, self.loop.vp)
                self.loop = self.swap
                self.swap = None
                self.controls = None
                self.next_rising = None
            if shift is not None:
                self.force_phase(shift)

    def force_phase(self, when):
        """Puts the next DIVPRE edge (1 - count_phase) of a DIVPRE period after `when`."""
        self.phase_at = None
        self.check(int(self.dut.PRESET.value) == 1, f"{when * 1e6:.3f} us: count phase forced with PRESET low")
        ring = self.loop.ring_hz()
        self.loop.set_state(divider_in=(1 - self.count_phase) * self.loop.n / ring)
        self.windows.append((when, self.loop.band, self.loop.psel, ring))

    async def swap_loop(self, params):
        """Goes on with a new model loop (other parameters) from the next rising reference edge."""
        self.swap = LOOP_CLASS(params, mode_de=bool(self.outputs()["mode_de"]))
        while self.swap is not None:
            await Timer(1, unit="ns")

    # MONITOR
    async def monitor(self):
        """Each reference cycle: the output rules, and every calibration decision against gusedge/cal.py."""
        ctrl = self.ctrl
        last = None
        checked_state = None
        codes_expected = None
        while self.running:
            await RisingEdge(self.dut.CLK)
            await ReadOnly()
            self.cycles += 1
            sequencer = ctrl.seq.state.value
            if sequencer.is_resolvable and (not self.entered or self.entered[-1][2] != int(sequencer)):
                self.entered.append((self.cycles, self.now(), int(sequencer)))
            out = self.outputs()
            if out is None:
                reset_now = self.ctrl.rst_n.value
                self.check(not reset_now.is_resolvable or int(reset_now) == 0,
                           f"{self.now() * 1e6:.3f} us: unknown output after reset")
                last = None
                continue
            out["cken"] = int(self.dut.CKEN.value)
            state = int(ctrl.cal.state.value)
            lock = int(ctrl.lockdet.lock.value)
            if self.count_phase is not None:
                self.plan_window(state)
            if last is not None:
                moved = any(out[key] != last[key] for key in ("band", "psel", "n", "mode_de"))
                if moved:
                    self.check(out["cken"] == 0 and last["cken"] == 0,
                               f"{self.now() * 1e6:.3f} us: band, level or divider changed with CKEN open")
                    self.check(out["preset"] == 1 and last["preset"] == 1,
                               f"{self.now() * 1e6:.3f} us: band, level or divider changed with PRESET low")
                if out["cken"] and not last["cken"]:
                    self.check(last["lock"] == 1, f"{self.now() * 1e6:.3f} us: CKEN opened without lock")
                if out["cken"]:
                    self.check(out["en"] == 1 and out["preset"] == 0, f"{self.now() * 1e6:.3f} us: CKEN open with EN low or PRESET high")
            out["lock"] = lock

            if TRACE:
                trace = (int(ctrl.seq.state.value), state, out["band"], out["psel"], out["n"], out["cken"], lock)
                if trace != self.traced:
                    self.dut._log.info(f"{self.now() * 1e6:8.3f} us seq {trace[0]} cal {trace[1]} band {trace[2]} "
                                       f"psel {trace[3]} n {trace[4]} cken {trace[5]} lock {trace[6]} "
                                       f"count {int(ctrl.lockdet.window_count.value)} run {int(ctrl.lockdet.high_run.value)}")
                    self.traced = trace

            # DECISIONS
            ratio = int(ctrl.ratio.value)
            if checked_state is not None:
                previous, snapshot = checked_state
                if previous == CAL["CHOSEN"]:
                    expected = cal.choose_fine(snapshot["table"], snapshot["ratio"])
                    got = None if state == CAL["IDLE"] and int(ctrl.cal.no_band.value) else (out["band"], out["psel"])
                    self.decisions += 1
                    if got is not None:
                        self.chosen_bands.append((snapshot["ratio"], got[0], snapshot["mode_de"]))
                    self.choices.append((snapshot["table"], snapshot["ratio"], got))
                    self.check(got == expected, f"{self.now() * 1e6:.3f} us: search chose {got}, gusedge/cal.py {expected} (ratio {snapshot['ratio']})")
                    if expected is not None:
                        codes_expected = cal.codes_fine(snapshot["table"][expected[0]][1], snapshot["ratio"], snapshot["mode_de"])
                if previous == CAL["CHECK"]:
                    band = snapshot["band"]
                    slow, span = snapshot["table"][band]
                    passed, moved_entry, new_psel = cal.confirm_fine(slow, span, snapshot["psel"], snapshot["count"], snapshot["ratio"])
                    table = self.table()
                    if passed:
                        got_state = state == CAL["IDLE"] and out["psel"] == snapshot["psel"]
                    elif new_psel is None:
                        got_state = state == CAL["SEARCH"]
                    else:
                        got_state = state == CAL["PRESET_WAIT"] and out["psel"] == new_psel
                    self.decisions += 1
                    self.check(got_state and table[band][0] == moved_entry,
                               f"{self.now() * 1e6:.3f} us: confirm of {snapshot['count']} at level {snapshot['psel']} gave state {state}, "
                               f"level {out['psel']}, entry {table[band][0]}; gusedge/cal.py {passed}, {new_psel}, {moved_entry}")
            checked_state = None
            if state in (CAL["CHOSEN"], CAL["CHECK"]):
                checked_state = (state, {"table": self.table(), "ratio": ratio, "band": out["band"], "psel": out["psel"],
                                         "count": int(ctrl.cal.window_count.value), "mode_de": out["mode_de"]})
            if codes_expected is not None and not int(ctrl.cal.codes_pending.value) and state != CAL["CHOSEN"]:
                self.check((out["icpi"], out["icpp"]) == codes_expected,
                           f"{self.now() * 1e6:.3f} us: codes {(out['icpi'], out['icpp'])}, gusedge/cal.py {codes_expected}")
                codes_expected = None
            last = out

    def plan_window(self, state):
        """Schedules the forced phase one cycle ahead when a counting window starts WINDOW_LEAD + 1 edges on."""
        period = 1 / codes.REFERENCE_HZ
        if self.window_due is not None and state in (CAL["COUNT"], CAL["CONFIRM"]):
            self.check(abs(self.now() - self.window_due) < period / 4,
                       f"{self.now() * 1e6:.3f} us: window started off the forced phase's edge")
            self.window_due = None
        timer = int(self.ctrl.cal.timer.value)
        confirming = state == CAL["PRESET_WAIT"] and int(self.ctrl.cal.tries.value) < cal.CONFIRM_TRIES
        if timer == WINDOW_LEAD + 1 and (state == CAL["SETTLE"] or confirming):
            when = round(self.now() / period + 1) * period
            self.check(self.phase_at is None and self.window_due is None and when > self.loop.time,
                       f"{self.now() * 1e6:.3f} us: count phase planned too late")
            self.phase_at = when
            self.window_due = when + WINDOW_LEAD * period

    def table(self):
        slow = unpack(int(self.ctrl.cal.slow_fine.value), 24, 8, signed=True)
        span = unpack(int(self.ctrl.cal.span_ring.value), 13, 8)
        return {band: (slow[band], span[band]) for band in range(8)}

    # REGISTER PORT
    async def write(self, addr, data):
        await RisingEdge(self.dut.CLK)
        self.dut.addr.value = addr
        self.dut.wdata.value = data
        self.dut.we.value = 1
        await RisingEdge(self.dut.CLK)
        self.dut.we.value = 0
        await ReadOnly()

    async def read(self, addr):
        await RisingEdge(self.dut.CLK)
        self.dut.addr.value = addr
        await RisingEdge(self.dut.CLK)
        await RisingEdge(self.dut.CLK)
        await ReadOnly()
        value = int(self.dut.rdata.value)
        await RisingEdge(self.dut.CLK)
        return value

    # WAITS
    async def wait_for(self, condition, timeout, step=10e-9):
        """Time from now until condition() holds, or None at the timeout."""
        start = self.now()
        while self.now() - start < timeout:
            if condition():
                return self.now() - start
            await Timer(round(step * 1e12), unit="ps")
        return None

    def cken(self):
        return int(self.dut.CKEN.value) == 1

    def seq_state(self):
        return int(self.ctrl.seq.state.value)

    async def start(self, reset_time=100e-9):
        cocotb.start_soon(self.drive())
        cocotb.start_soon(self.monitor())
        self.dut.reset.value = 1
        await Timer(round(reset_time * 1e12), unit="ps")
        self.dut.reset.value = 0

    async def lock(self, timeout, what):
        taken = await self.wait_for(self.cken, timeout)
        self.check(taken is not None, f"{what}: no lock within {timeout * 1e6:.1f} us")
        return taken

    async def settled_error(self, what, hold=0.5e-6):
        """Largest pair-mean phase error over `hold` once CKEN is open."""
        await Timer(round(hold * 1e12), unit="ps")
        since = self.loop.time - hold / 2
        errors = [abs(error) for when, error in self.loop.pair_errors if when >= since]
        self.check(bool(errors), f"{what}: the model gave no comparisons")
        worst = max(errors) if errors else float("inf")
        self.check(worst <= LOCK_SETTLED, f"{what}: phase error {worst * 1e12:.1f} ps after lock")
        self.check(self.cken(), f"{what}: CKEN closed while settled")
        return worst

    def closes(self):
        """(cycles in CLOSE, state entered next) of every close that has ended."""
        ended = []
        for (cycle, _, state), (next_cycle, _, next_state) in zip(self.entered, self.entered[1:]):
            if state == SEQ["CLOSE"]:
                ended.append((next_cycle - cycle, next_state))
        return ended

    async def failed_close(self, what, timeout):
        """Waits for the next close to end, and checks that it timed out into a new step."""
        before = len(self.closes())
        ended = await self.wait_for(lambda: len(self.closes()) > before, timeout, step=4e-9)
        if not self.check(ended is not None, f"{what}: no close ended within {timeout * 1e6:.1f} us"):
            return False
        cycles, state = self.closes()[before]
        return self.check(state == SEQ["STEP"] and abs(cycles - cal.LOCK_TIMEOUT) <= 2,
                          f"{what}: close ended into state {state} after {cycles} cycles, expected a step after "
                          f"{cal.LOCK_TIMEOUT}")

    async def request(self, ratio, mode_de):
        await self.write(REQUEST, ratio | (int(mode_de) << 4))

    def finish(self, name):
        self.running = False
        self.dut._log.info(f"{name}: {self.decisions} decisions checked against gusedge/cal.py")
        assert not self.problems, f"{name}: " + "; ".join(self.problems)


async def cold_lock(bench, what="cold start"):
    await bench.start()
    return await bench.lock(COLD_LOCK_TIMEOUT, what)


# CASES
@cocotb.test()
async def cold_start(dut):
    bench = Bench(dut)
    cocotb.start_soon(bench.drive())
    cocotb.start_soon(bench.monitor())
    dut.reset.value = 1
    await Timer(100, unit="ns")
    reset_outputs = bench.outputs()
    bench.check(reset_outputs["en"] == 0 and reset_outputs["band"] == 7 and reset_outputs["psel"] == 0
                and reset_outputs["preset"] == 1 and int(dut.CKEN.value) == 0,
                f"reset outputs {reset_outputs}, CKEN {int(dut.CKEN.value)}")
    dut.reset.value = 0
    taken = await bench.lock(COLD_LOCK_TIMEOUT, "cold start")
    if taken is not None:
        dut._log.info(f"cold start: lock after {taken * 1e6:.2f} us")
        status = await bench.read(STATUS)
        bench.check(status & LOCK and status & CAL_DONE and not status & NO_BAND, f"status {status:#04x} after lock")

        # the table against the ring's own counts at the outer levels
        table = bench.table()
        levels = PARAMS["preset"]["levels_v"]
        for band in range(8):
            slow_hz = ring_hz(PARAMS, band, levels[0])
            fast_hz = ring_hz(PARAMS, band, levels[-1])
            slow_count = slow_hz / 8 * cal.COLD_WINDOW / codes.REFERENCE_HZ
            fast_count = fast_hz / 8 * cal.COLD_WINDOW / codes.REFERENCE_HZ
            got_slow = table[band][0] / (cal.SPAN_MV * 8)
            got_fast = got_slow + table[band][1] / 8
            bench.check(abs(got_slow - slow_count) <= 2 and abs(got_fast - fast_count) <= 2,
                        f"band {band}: counted {got_slow:.0f}/{got_fast:.0f}, ring gives {slow_count:.1f}/{fast_count:.1f}")
        await bench.settled_error("cold start")
    bench.finish("cold_start")


async def adjacent_steps(dut, mode_de, name):
    bench = Bench(dut, mode_de=mode_de)
    await bench.start()
    if not mode_de:
        await bench.wait_for(lambda: bench.seq_state() == SEQ["BIAS"], 1e-6, step=4e-9)
        await bench.request(8, False)
    if await bench.lock(COLD_LOCK_TIMEOUT, f"{name} cold start") is None:
        bench.finish(name)
        return
    times, settled = [], []
    for ratio in (7, 6, 5, 4, 5, 6, 7, 8):
        asked = bench.loop.time
        await bench.request(ratio, mode_de)
        closed = await bench.wait_for(lambda: not bench.cken(), 100e-9, step=2e-9)
        bench.check(closed is not None, f"{name} to N = {ratio}: CKEN stayed open")
        taken = await bench.lock(STEP_LOCK_TIMEOUT, f"{name} to N = {ratio}")
        if taken is None:
            break
        times.append(taken)
        await bench.settled_error(f"{name} to N = {ratio}", hold=0.3e-6)
        outside = [when for when, error in bench.loop.pair_errors if when > asked and abs(error) > LOCK_SETTLED]
        settled.append((outside[-1] if outside else asked) - asked)
    dut._log.info(f"{name}: request to CKEN open " + ", ".join(f"{t * 1e6:.2f}" for t in times) + " us")
    dut._log.info(f"{name}: request to pair-mean error within 20 ps for good "
                  + ", ".join(f"{t * 1e6:.2f}" for t in settled) + " us (information, judged by the model bench)")
    bench.finish(name)


@cocotb.test()
async def steps_double_edge(dut):
    await adjacent_steps(dut, True, "steps_double_edge")


@cocotb.test()
async def steps_fallback(dut):
    await adjacent_steps(dut, False, "steps_fallback")


@cocotb.test()
async def no_band_covers(dut):
    # a ring too slow for 4 GHz in band 0 at its fastest level: calibration can't succeed
    fastest = ring_hz(PARAMS, 0, PARAMS["preset"]["levels_v"][-1])
    bench = Bench(dut, params=scaled_params(0.9 * 4e9 / fastest))
    await bench.start()
    flagged = await bench.wait_for(lambda: int(bench.ctrl.cal.no_band.value) == 1, COLD_LOCK_TIMEOUT)
    bench.check(flagged is not None, "no-band flag not raised for 4 GHz")
    status = await bench.read(STATUS)
    bench.check(status & NO_BAND and not status & LOCK, f"status {status:#04x}, expected no band and no lock")
    await Timer(2, unit="us")
    bench.check(not bench.cken() and int(dut.PRESET.value) == 1, "loop closed or CKEN open with no band")
    bench.check(bench.seq_state() == SEQ["NO_BAND"], f"sequencer in state {bench.seq_state()}, expected NO_BAND")
    # a covered request afterwards locks
    await bench.request(4, True)
    await bench.lock(STEP_LOCK_TIMEOUT, "2 GHz after no band")
    status = await bench.read(STATUS)
    bench.check(not status & NO_BAND, f"no-band flag still set after a covered request, status {status:#04x}")
    bench.finish("no_band_covers")


@cocotb.test()
async def refused_values(dut):
    bench = Bench(dut)
    if await cold_lock(bench) is None:
        bench.finish("refused_values")
        return
    before = bench.outputs()
    request = await bench.read(REQUEST)
    # every ratio outside 4..8 in both modes, DIVM 3, N = 9, zero codes, bits above each field
    refused = [(REQUEST, mode | ratio) for mode in (0x00, 0x10) for ratio in (*range(4), *range(9, 16))]
    refused += [(REQUEST, 0x28), (REQUEST, 0x98), (REQUEST, 0x48)]
    refused += [(DIVIDER, value) for value in (0x03, 0x07, 0x06, 0x0a, 0x42, 0x82)]
    refused += [(ICPI, 0x00), (ICPP, 0x00), (ICPI, 0x20), (ICPP, 0xe0), (ICPI, 0x30), (ICPP, 0x50)]
    for addr, value in refused:
        await bench.write(addr, value)
        status = await bench.read(STATUS)
        bench.check(status & REFUSED, f"write {value:#04x} to {addr} not flagged")
        now = bench.outputs()
        bench.check(now == before, f"write {value:#04x} to {addr} changed the outputs {before} -> {now}")
        bench.check(await bench.read(REQUEST) == request, f"write {value:#04x} to {addr} changed the request")
        bench.check(bench.cken(), f"write {value:#04x} to {addr} closed the loop")
        await bench.write(STATUS, REFUSED)
        bench.check(not (await bench.read(STATUS)) & REFUSED, "refused flag did not clear")
    # accepted codes and divider
    await bench.write(ICPI, before["icpi"] + 1)
    bench.check(bench.outputs()["icpi"] == before["icpi"] + 1, "a legal ICPI write was not applied")
    bench.check(not (await bench.read(STATUS)) & REFUSED, "a legal ICPI write was flagged")
    await bench.write(DIVIDER, 0x05)  # DIVM 1, DIVS 1: N = 7
    bench.check(await bench.read(REQUEST) == 0x17, "a legal divider write did not request N = 7")
    await bench.lock(STEP_LOCK_TIMEOUT, "after a divider write")
    bench.finish("refused_values")


@cocotb.test()
async def reference_lost(dut):
    bench = Bench(dut)
    if await cold_lock(bench) is None:
        bench.finish("reference_lost")
        return
    edges = bench.divpre_edges
    bench.reference = False
    lost_at = bench.now()
    forced = await bench.wait_for(lambda: int(dut.PRESET.value) == 1 and not bench.cken(), 1e-6, step=5e-9)
    bench.check(forced is not None, "PRESET not forced or CKEN not closed within 1 us of the reference stopping")
    if forced is not None:
        dut._log.info(f"reference lost: preset forced after {forced * 1e9:.0f} ns")
    while bench.now() - lost_at < 5e-6:
        await Timer(50, unit="ns")
        bench.check(int(dut.EN.value) == 1, "EN fell while the reference was lost")
        bench.check(int(dut.PRESET.value) == 1 and not bench.cken(), "PRESET released or CKEN opened while the reference was lost")
    bench.check(bench.divpre_edges - edges > 1000, f"DIVPRE stopped while the reference was lost ({bench.divpre_edges - edges} edges)")
    bench.reference = True
    status = await bench.read(STATUS)
    bench.check(status & REFERENCE_LOST, f"reference-lost status not seen on return, status {status:#04x}")
    taken = await bench.lock(STEP_LOCK_TIMEOUT, "after the reference returned")
    if taken is not None:
        dut._log.info(f"reference lost: lock {taken * 1e6:.2f} us after its return")
        await bench.settled_error("after the reference returned")
    bench.finish("reference_lost")


@cocotb.test()
async def power_up_without_reference(dut):
    bench = Bench(dut, reference=False)
    await bench.start()
    await Timer(5, unit="us")
    out = bench.outputs()
    bench.check(out["en"] == 0 and out["band"] == 7 and out["psel"] == 0 and out["preset"] == 1 and not bench.cken(),
                f"outputs without reference {out}, CKEN {int(dut.CKEN.value)}")
    bench.check(bench.divpre_edges == 0, f"{bench.divpre_edges} DIVPRE edges with EN low")
    bench.reference = True
    await bench.lock(COLD_LOCK_TIMEOUT, "after the reference started")
    bench.finish("power_up_without_reference")


async def temperature_step(dut, table_speed, step_speed, name):
    bench = Bench(dut, params=scaled_params(table_speed))
    if await cold_lock(bench) is None:
        bench.finish(name)
        return
    decisions = bench.decisions
    await bench.request(7, True)
    await bench.swap_loop(scaled_params(step_speed))
    taken = await bench.lock(STEP_LOCK_TIMEOUT, name)
    if taken is not None:
        dut._log.info(f"{name}: request to CKEN open {taken * 1e6:.2f} us, {bench.decisions - decisions} decisions")
        await bench.settled_error(name)
    bench.finish(name)


@cocotb.test()
async def step_after_heating(dut):
    await temperature_step(dut, 1.0, TEMPERATURE_SCALE, "step_after_heating")


@cocotb.test()
async def step_after_cooling(dut):
    await temperature_step(dut, TEMPERATURE_SCALE, 1.0, "step_after_cooling")


@cocotb.test()
async def loss_of_lock(dut):
    bench = Bench(dut)
    if await cold_lock(bench) is None:
        bench.finish("loss_of_lock")
        return
    # the ring jumps 8% slower, as after a supply step
    await bench.swap_loop(scaled_params(0.92))
    closed = await bench.wait_for(lambda: not bench.cken(), 1e-6, step=5e-9)
    bench.check(closed is not None, "CKEN stayed open after the ring jumped")
    if closed is not None:
        dut._log.info(f"loss of lock: CKEN closed {closed * 1e9:.0f} ns after the jump")
    taken = await bench.lock(STEP_LOCK_TIMEOUT, "after loss of lock")
    if taken is not None:
        await bench.settled_error("after loss of lock")
    bench.finish("loss_of_lock")


@cocotb.test()
async def lock_needs_phok(dut):
    """Counts right with PHOK held low, as a loop slipping a cycle now and then would give."""
    bench = Bench(dut)
    if await cold_lock(bench) is None:
        bench.finish("lock_needs_phok")
        return
    bench.phok_forced = 0
    closed = await bench.wait_for(lambda: not bench.cken(), 200e-9, step=4e-9)
    bench.check(closed is not None, "CKEN stayed open with PHOK low")
    held = bench.now()
    while bench.now() - held < 3e-6:
        await Timer(20, unit="ns")
        bench.check(not bench.cken(), "CKEN opened with PHOK low")
        if bench.cken():
            break
    bench.phok_forced = None
    await bench.lock(STEP_LOCK_TIMEOUT, "after PHOK came back")
    bench.finish("lock_needs_phok")


@cocotb.test()
async def mode_change(dut):
    bench = Bench(dut)
    if await cold_lock(bench) is None:
        bench.finish("mode_change")
        return
    for mode_de in (False, True):
        await bench.request(8, mode_de)
        recalibrating = await bench.wait_for(lambda: int(bench.ctrl.cal.table_valid.value) == 0, 200e-9, step=4e-9)
        bench.check(recalibrating is not None, f"no new calibration for MODE_DE = {int(mode_de)}")
        if await bench.lock(COLD_LOCK_TIMEOUT, f"MODE_DE = {int(mode_de)}") is None:
            break
        bench.check(int(dut.MODE_DE.value) == int(mode_de), f"MODE_DE output {int(dut.MODE_DE.value)}")
        await bench.settled_error(f"MODE_DE = {int(mode_de)}")
    bench.finish("mode_change")


@cocotb.test()
async def codes_every_band_and_ratio(dut):
    """Tables written into the RTL so that each band in turn is the one that brackets each ratio."""
    bench = Bench(dut)
    if await cold_lock(bench) is None:
        bench.finish("codes_every_band_and_ratio")
        return
    draw = random.Random(7)
    wanted = []
    for mode_de in (True, False):
        if not mode_de:
            await bench.request(8, False)
            await bench.wait_for(lambda: not bench.cken(), 1e-6, step=4e-9)
            await bench.lock(COLD_LOCK_TIMEOUT, "fallback calibration")
        for band in range(8):
            for ratio in (4, 5, 6, 7, 8):
                target = cal.fine_target(ratio)
                table = {}
                for other in range(8):
                    span = draw.randint(200, 4000)
                    if other == band:
                        share = draw.uniform(0.05, 0.95)
                        slow = target - round(share * cal.SPAN_MV * span)
                    elif draw.random() < 0.5:
                        slow = target + draw.randint(1, 200000)
                    else:
                        slow = target - cal.SPAN_MV * span - draw.randint(1, 200000)
                    table[other] = (slow, span)
                wanted.append((ratio, band, int(mode_de)))
                await bench.wait_for(lambda: bench.seq_state() in (SEQ["CLOSE"], SEQ["LOCKED"], SEQ["NO_BAND"]), 5e-6, step=4e-9)
                slow_bits = sum((table[b][0] & 0xFFFFFF) << (24 * b) for b in range(8))
                span_bits = sum(table[b][1] << (13 * b) for b in range(8))
                bench.ctrl.cal.slow_fine.value = slow_bits
                bench.ctrl.cal.span_ring.value = span_bits
                await bench.request(ratio, mode_de)
                await bench.wait_for(lambda: bench.seq_state() == SEQ["STEP"], 1e-6, step=4e-9)
    await bench.wait_for(lambda: bench.seq_state() in (SEQ["CLOSE"], SEQ["LOCKED"], SEQ["NO_BAND"]), 5e-6, step=4e-9)
    chosen = set(bench.chosen_bands)
    missing = [pair for pair in wanted if pair not in chosen]
    bench.check(not missing, f"band and ratio pairs never chosen: {sorted(set(missing))}")
    bench.finish("codes_every_band_and_ratio")


@cocotb.test()
async def choice_prefers_level_three(dut):
    """Tables written into the RTL with two bands bracketing the target, each at a chosen level."""
    bench = Bench(dut)
    if await cold_lock(bench) is None:
        bench.finish("choice_prefers_level_three")
        return
    level_pairs = ((2, 4), (4, 2), (3, 4), (4, 3), (2, 3), (3, 2), (1, 5), (5, 1), (0, 6), (6, 0))
    trials = []
    for faster, slower in ((1, 2), (4, 6)):
        for levels in level_pairs:
            # the ratio alternates from the cold start's 8, since a request for the ratio in use starts no search
            ratio = 8 if len(trials) % 2 else 7
            target = cal.fine_target(ratio)
            table = {band: (target + 1000 * (band + 1), 1000) for band in range(8)}
            for band, level, span in ((faster, levels[0], 1500), (slower, levels[1], 2100)):
                table[band] = (target - cal.LEVEL_MV[level] * span, span)
            expected = min(((abs(level - 3), band), (band, level)) for band, level in zip((faster, slower), levels))[1]
            trials.append((table, ratio, expected, f"bands {faster} and {slower} at levels {levels[0]} and {levels[1]}"))

            await bench.wait_for(lambda: bench.seq_state() in (SEQ["CLOSE"], SEQ["LOCKED"], SEQ["NO_BAND"]), 5e-6, step=4e-9)
            bench.ctrl.cal.slow_fine.value = sum((table[b][0] & 0xFFFFFF) << (24 * b) for b in range(8))
            bench.ctrl.cal.span_ring.value = sum(table[b][1] << (13 * b) for b in range(8))
            await bench.request(ratio, True)
            await bench.wait_for(lambda: bench.seq_state() == SEQ["STEP"], 1e-6, step=4e-9)
    await bench.wait_for(lambda: bench.seq_state() in (SEQ["CLOSE"], SEQ["LOCKED"], SEQ["NO_BAND"]), 5e-6, step=4e-9)

    # known answers: nearest level 3, the faster band on a tie
    for table, ratio, expected, what in trials:
        got = [chosen for seen, seen_ratio, chosen in bench.choices if seen == table and seen_ratio == ratio]
        bench.check(got == [expected], f"ratio {ratio}, {what}: search chose {got}, expected {expected}")
    bench.finish("choice_prefers_level_three")


@cocotb.test()
async def phok_low_in_fallback(dut):
    """PHOK held low from reset in fallback, as a static offset beyond the detector's window gives."""
    bench = Bench(dut, mode_de=False)
    bench.phok_forced = 0
    await bench.start()
    await bench.wait_for(lambda: bench.seq_state() == SEQ["BIAS"], 1e-6, step=4e-9)
    asked = bench.now()
    await bench.request(8, False)

    # every close but the last retries
    for attempt in range(1, cal.CLOSE_FAILURES):
        timeout = COLD_LOCK_TIMEOUT if attempt == 1 else STEP_LOCK_TIMEOUT
        if not await bench.failed_close(f"close {attempt}", timeout):
            bench.finish("phok_low_in_fallback")
            return
    started = await bench.wait_for(lambda: bench.seq_state() == SEQ["CLOSE"], 1e-6, step=4e-9)
    bench.check(started is not None, f"close {cal.CLOSE_FAILURES} did not start")
    status = await bench.read(STATUS)
    bench.check(not status & CLOSE_FAILED, f"close-failed flag set before close {cal.CLOSE_FAILURES} ended, status {status:#04x}")

    # the last one gives up
    gave_up = await bench.wait_for(lambda: bench.seq_state() != SEQ["CLOSE"], STEP_LOCK_TIMEOUT, step=4e-9)
    closes = bench.closes()
    bench.check(gave_up is not None and len(closes) == cal.CLOSE_FAILURES
                and closes[-1][1] == SEQ["GAVE_UP"] and abs(closes[-1][0] - cal.LOCK_TIMEOUT) <= 2,
                f"closes {closes}, expected {cal.CLOSE_FAILURES} of {cal.LOCK_TIMEOUT} cycles, the last into GAVE_UP")
    flagged_at = bench.now()
    stepped = next(when for _, when, state in bench.entered if state == SEQ["STEP"])
    dut._log.info(f"phok_low_in_fallback: {len(closes)} closes, flag {(flagged_at - asked) * 1e6:.2f} us after the request, "
                  f"{(flagged_at - stepped) * 1e6:.2f} us after the first step")
    status = await bench.read(STATUS)
    bench.check(status & CLOSE_FAILED and not status & LOCK, f"status {status:#04x}, expected the close-failed flag and no lock")

    # held: no step, no preset move, gate shut
    held = bench.outputs()
    entered = len(bench.entered)
    while bench.now() - flagged_at < 6e-6:
        await Timer(20, unit="ns")
        now = bench.outputs()
        if not bench.check(now == held and not bench.cken() and int(bench.ctrl.lockdet.lock.value) == 0
                           and int(bench.ctrl.cal.state.value) == CAL["IDLE"],
                           f"{bench.now() * 1e6:.3f} us: outputs {now} (held {held}), CKEN {int(dut.CKEN.value)} after the flag"):
            break
    bench.check(held["preset"] == 1 and held["en"] == 1, f"held outputs {held}, expected PRESET and EN high")
    bench.check(len(bench.entered) == entered, f"sequencer moved after the flag: {bench.entered[entered - 1:]}")

    # a new request starts again
    bench.phok_forced = None
    await bench.request(7, False)
    taken = await bench.lock(STEP_LOCK_TIMEOUT, "N = 7 after the flag")
    status = await bench.read(STATUS)
    bench.check(not status & CLOSE_FAILED, f"close-failed flag still set after a new request, status {status:#04x}")
    if taken is not None:
        await bench.settled_error("N = 7 after the flag")
    bench.finish("phok_low_in_fallback")


@cocotb.test()
async def close_retried_once(dut):
    """The first close fails and the second locks; after that lock the count starts from zero."""
    bench = Bench(dut)
    bench.phok_forced = 0
    await bench.start()
    if not await bench.failed_close("first close", COLD_LOCK_TIMEOUT):
        bench.finish("close_retried_once")
        return
    bench.phok_forced = None
    taken = await bench.lock(STEP_LOCK_TIMEOUT, "second close")
    if taken is None:
        bench.finish("close_retried_once")
        return
    dut._log.info(f"close_retried_once: CKEN open {taken * 1e6:.2f} us after the first close timed out")
    status = await bench.read(STATUS)
    bench.check(status & LOCK and not status & CLOSE_FAILED, f"status {status:#04x} after the second close")
    await bench.settled_error("second close")

    # as many failures as are allowed, counted from the lock
    bench.phok_forced = 0
    for attempt in range(1, cal.CLOSE_FAILURES):
        if not await bench.failed_close(f"close {attempt} after the lock", STEP_LOCK_TIMEOUT):
            break
    bench.phok_forced = None
    await bench.lock(STEP_LOCK_TIMEOUT, f"after {cal.CLOSE_FAILURES - 1} failed closes")
    status = await bench.read(STATUS)
    bench.check(status & LOCK and not status & CLOSE_FAILED, f"status {status:#04x} after the retries")
    bench.finish("close_retried_once")
