# Acceptance criteria

We write each criterion here, in a commit of its own, before the run that judges it. A criterion
that is changed after a miss keeps that miss in the design failures, and the new one is judged by
a new run.

## Pump under mismatch

Criteria for the pump's revision (spice/cp.sp) and its bench records.

## Seeds bench

Criteria for the spur bench's seeded part (static_offset, pump_mismatch) and its cost.

The seeded part runs one deck a part (the part without mismatch, seed 1 twice, then seeds 1 to
50), and each deck holds both modes' DC currents and comparisons. We judge these criteria on the
records of `make record-seeds-CORNER`, tt first, then ss_hot and ff_cold.

- Every seed of 1 to 50 runs in both modes. A seed whose run or figures fail is printed, and the
  bench then prints neither figure and fails.
- Seed 1 run twice repeats every number exactly, and seeds 1 and 2 differ.
- On the part without mismatch, each of the four pump currents read from the charge differences
  of the three comparisons (100 ps step) lies within 10% of its DC value, in both modes. The
  bench fails when one does not.
- Cost at tt, the ring runs for the operating point left out: the whole seeded run (52 decks on
  two threads) takes at most 1500 s of CPU and 15 minutes of wall time.

## Settled lock

Criteria for the settling run's end and the lock rows.

## Logic

Criteria for the sequencer's failed-close count and its bench cases.
