# Acceptance criteria

We write each criterion here, in a commit of its own, before the run that judges it. A criterion
that is changed after a miss keeps that miss in the design failures, and the new one is judged by
a new run.

## Pump under mismatch

Criteria for the pump's revision (spice/cp.sp) and its bench records.

## Seeds bench

Criteria for the spur bench's seeded part (static_offset, pump_mismatch) and its cost.

## Settled lock

Criteria for the settling run's end and the lock rows.

## Logic

Criteria for the sequencer's failed-close count and its bench cases.

The sequencer counts closes that time out without lock and gives up after CLOSE_FAILURES of them
in a row (3, set in gusedge/cal.py with its reason). We judge the revision by one run of
`make record-logic` (doc/runs/logic_tt.txt) and by the checks below.

- The record gives `failures = 0` and `reset_unknown_outputs = 0`, with every case of the bench
  passing, the two new ones included.
- phok_low_in_fallback: with PHOK forced low by the bench from reset, in fallback at N = 8, the
  sequencer enters CLOSE exactly CLOSE_FAILURES times, each close lasts LOCK_TIMEOUT cycles
  (within 2 cycles), and STATUS bit 5 (CLOSE_FAILED) reads 1 after the last one and 0 before it.
  For 6 µs after the flag the sequencer never leaves its held state, BAND, PSEL, ICPI and ICPP do
  not move, PRESET and EN stay high, and CKEN and LOCK stay low. A new request with PHOK released
  then clears the flag and opens CKEN within 3 µs.
- close_retried_once: with PHOK forced low until the first close times out and released after it,
  the second close locks within 3 µs of the first one's end, CKEN opens, CLOSE_FAILED reads 0,
  and the pair-mean error stays within 20 ps once settled. After that lock, CLOSE_FAILURES - 1
  further failed closes in a row still raise no flag, which shows that the lock cleared the
  count.
- `make logic-synth` (Yosys, read_slang) completes without error.
- The planted fault (CKEN opened before lock), applied to a copy of the revised RTL, makes the
  logic bench report `failures` above 0.
- `python3 -m pytest -q tests` passes.
