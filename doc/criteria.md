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
