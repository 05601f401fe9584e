# Acceptance criteria

We write each criterion here, in a commit of its own, before the run that judges it. A criterion
that is changed after a miss keeps that miss in the design failures, and the new one is judged by
a new run.

## Pump under mismatch

Criteria for the pump's revision (spice/cp.sp) and its bench records.

We judge the revision of unit sinks and the fourfold reference by DC operating points over seeds
1 to 50 (the pump bench's seeds run, `make record-pump_seeds-CORNER`), at tt, ss_hot and
ff_cold. Each seed runs the pump alone with VI and VP held at the corner's VCTRL for 4 GHz and
the codes of each mode at 4 GHz, in three states a mode: idle, DN alone and UP alone.

- Each of the four currents (UP and DN of the integral and proportional pumps) in each mode has
  |mean| + 3σ of its error against the same corner's part without mismatch of at most 12%, the
  specification's limit.
- Every seed's operating points run. A seed that fails with every node shunt is printed and
  fails the record, and it is never left out of a figure.
- In the idle state of each mode and seed both dummy nodes lie within 40 mV of VI and both
  replica nodes within 50 mV of VI, so neither follower nor servo has run out of range.
- The record gives, and does not judge, the integral pump's UP/DN difference times a 50 ps
  overlap as an estimate of the static offset. The static offset row is judged by the seeds
  bench.

The pump bench's own checks keep their criteria. Its DN floor (at most 0.08 µA at code 0) and
the fallback Ii·R at code 8 and 0.665 V (within 5%) are judged at ss_hot as at every corner.

## Seeds bench

Criteria for the spur bench's seeded part (static_offset, pump_mismatch) and its cost.

The seeded part runs one deck a mode for each part (the part without mismatch, seed 1 twice,
then seeds 1 to 50), so every mode's operating points start from a fresh analysis state. Each
deck holds the mode's two DC currents and its three comparisons. We judge these criteria on the
records of `make record-seeds-CORNER`, tt first, then ss_hot and ff_cold.

- Every seed of 1 to 50 runs in both modes. A seed whose run or figures fail is printed, and the
  bench then prints neither figure and fails.
- Every part's two decks run at their first attempt (the record prints the parts that needed
  another).
- Seed 1 run twice repeats every number exactly, and seeds 1 and 2 differ.
- On the part without mismatch, each of the four pump currents read from the charge differences
  of the three comparisons (100 ps step) lies within 10% of its DC value, in both modes. The
  bench fails when one does not.
- On the part without mismatch at tt, each mode's offset lies within 0.5 ps of the former deck,
  which took both modes in one session (-0.53 ps double-edge, -1.24 ps fallback, in a run of
  that deck on this pump that was not recorded).
- Cost at every corner, the ring runs for the operating point left out: the 52 parts (104 decks
  on two threads) take at most 1500 s of CPU.

## Settled lock

Criteria for the settling run's end and the lock rows.

## Logic

Criteria for the sequencer's failed-close count and its bench cases.
