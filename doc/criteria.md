# Acceptance criteria

We write each criterion here, in a commit of its own, before the run that judges it. A criterion
that is changed after a miss keeps that miss in the design failures, and the new one is judged by
a new run.

## Pump under mismatch

Criteria for the pump's revision (spice/cp.sp) and its bench records.

## Seeds bench

Criteria for the spur bench's seeded part (static_offset, pump_mismatch) and its cost.

## Settled lock

Criteria for the settling run's end and the lock rows (lock, lock_typical). The settling run
is the loop bench's run `settle`, with every block on transistors except the ring and dividers.

We judge the run on the pair-mean error, one value a reference cycle, so the last 32 comparisons
are its last 16 values (60 ns from the first to the last).

- **Drift.** The drift of a window is the change of the least-squares line through its 16
  pair means, from its first value to its last.
- **Bound.** After the slew the error decays on the filter's zero. The proportional pump's
  current reaches C1 through R1 as well, so the zero's time constant is
  τz = R1·C1·Ip/(Ip + Ii), with Ip and Ii from the codes that the bench uses at the corner
  (126 ns at tt with ICPI 17 and ICPP 19, against R1·C1 = 238 ns). A tail that decays as
  exp(-t/τz) moves across the window by what is left of it times (exp(60 ns/τz) - 1). The
  bound is 1 ps times that factor, so at most 1 ps of the tail is left when the run counts as
  settled (0.61 ps of drift at tt). The loop's slow closed-loop pole lies above the zero's
  frequency, so the tail decays at least as fast as τz and the 1 ps is an upper bound.
  1 ps is 5% of the lock row's 20 ps.
- **Windows judged.** Only windows that lie wholly after the release plus twice the integral
  pump's slew from the preset level to the lock VCTRL. Before that the error is slewing, and a
  window across its turning point could show a small drift without being settled.
- **End.** The run halts every 16 ns (eight comparisons), and each halt is checked. It ends at
  the halt that finds the first window within the bound. It runs to 3 R1·C1 after the slew at
  most, and a run that reaches that end without a window within the bound fails the bench with
  no lock figure.
- **Figures.** lock_error_ps is the largest |pair mean| of that first settled window, and the
  settled offset is its mean. The settle line prints both.
- **Halts.** A halted and resumed run must give the run that goes straight through. On a 30 ns
  trial at tt (not recorded) the halted run had 9 more time points in 6229 and its pair means
  moved by less than 0.0001 ps.

Cost. Measured before the change (run `settle` to today's stop, 1.5 R1·C1 after the slew, tt,
commit 7ba92b5, on the shared machine at a load of 3 to 5 on 8 cores): 510 ns, 105448 points, 583 s of CPU, lock_error_ps 18.31
with -15.0 ps at the end. In that run the drift over the last window was 6.7 ps, and the error
was still moving by 0.3 ps a reference cycle. The run with the criterion must keep the loop
bench under about 35 minutes of wall time at every corner in CI, and CI under 60 minutes. We
judge that from each record's settling CPU scaled by the CI's CPU rates for the same deck
(1051, 1339 and 1093 s in the clean-clone CI of commit ba35b18 at tt, ss_hot and ff_cold).

## Logic

Criteria for the sequencer's failed-close count and its bench cases.
