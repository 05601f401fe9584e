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
- The revision with the integral servo's replica doubled (64 DN units into 128 sink units) is
  kept only if the fallback integral UP current at ss_hot reads at most 10.5% (from 11.36%),
  every current of both modes stays at or under 12% at tt, ss_hot and ff_cold, and the pump
  bench passes every check at the three corners.
- The record gives, and does not judge, the integral pump's UP/DN difference times a 50 ps
  overlap as an estimate of the static offset. The static offset row is judged by the seeds
  bench.

The pump bench's own checks keep their criteria. Its DN floor (at most 0.08 µA at code 0) and
the fallback Ii·R at code 8 and 0.665 V (within 5%) are judged at ss_hot as at every corner.

## Seeds bench

Criteria for the spur bench's seeded part (static_offset, pump_mismatch) and its cost, on the
deck whose detector is unpowered in every operating point and powers up in the transient before
its reset pulse. The part without mismatch runs three comparisons a mode; a seed runs the on-time
one, and its offset is that charge over the DC current of the side it points to. We judge these
criteria on the records of `make record-seeds-CORNER` at tt, ss_hot and ff_cold, and in the
signoff run. The former criteria of this section, for the deck with the detector powered in its
operating points, were missed on first attempts and cost (Design failures, Loop and benches).

- Every seed of 1 to 50 runs in both modes. A seed whose run or figures fail is printed, and the
  bench then prints neither figure and fails.
- Every part's two decks run at their first attempt (10 Gohm node shunts).
- Seed 1 run twice repeats every number exactly, and seeds 1 and 2 differ.
- On the part without mismatch, each of the four pump currents read from the charge differences
  of the three comparisons (100 ps step) lies within 10% of its DC value, and the offset from the
  on-time comparison and DC currents lies within 0.25 ps of the three comparisons' zero-charge
  phase, in both modes. The bench fails when one does not.
- Cost, the ring runs for the operating point left out: the 52 parts' 104 decks take at most
  1600 s of CPU at tt and at ss_hot, and at most 2400 s at ff_cold, whose step is half the
  others'.
- In the signoff run the three runs without a duty end within the spur bench's minutes, and the
  clean-clone CI stays under 60 minutes.

### Cost of the seeds' decks

Criteria for two changes to the seeded decks that leave the circuit and the step as they are: every
operating point starts from nodesets of the part without mismatch at its idle point (one `op` deck
a mode), and the detector's outputs are released at 0.25 ns with the first window at 0.3 ns
(from 0.4 and 0.5 ns). Trials at tt on seeds 1 to 6 and at ss_hot on seeds 1 to 4 were started
before these criteria; the runs that judge them are the comparison at ff_cold and the three seeds
records.

- On seeds 1 to 4 at ff_cold, run by the bench on main and by the changed bench from
  the same operating point, each seed's offset in each mode moves by at most 0.05 ps and each of
  its four DC currents by at most 0.1%.
- The seeds records (`make record-seeds-CORNER`) of the changed bench give static_offset and
  pump_mismatch within 0.05 ps and 0.05 points of the clean-clone signoff run of commit 20c682b
  (12.19, 14.59 and 10.88 ps; 10.21, 8.86 and 11.43%), with every check of the section above.
- A seed's two decks take at least 30% less CPU than on main at each of the three corners.

### The part without mismatch's decks

Criteria for an absolute current tolerance of 10 pA (`abstol=1e-11`) on the two decks of the part
without mismatch, and for reading the dummy node at the transient's last point. We judge them on
seeds 1 to 4 at tt, ss_hot and ff_cold against the runs of the bench with the nodesets and the
earlier window on the same operating points.

- The part without mismatch passes the agreement (10%) and method (0.25 ps) checks in both modes.
- Each seed's four current errors move by at most 0.05 points, since only the reference currents
  change, and each seed's offset by at most 0.001 ps.
- The fallback deck of the part without mismatch takes at most 40 s of CPU at tt and at ss_hot,
  and runs at its first attempt.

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

## Pulse generator width

Criteria for pgen's revision (spice/pgen.sp) with every wire at its layout load. The plan asks for
a pulse of 40 to 80 ps at every corner with doubled wires, and before the revision pgen gave
102.3 ps at ss_hot and at ss_passives_low. Its falling edge then lay on the opening of the
refpath bench's quiet window, 0.55 ns after t_b, which is the 0.23 V of the ss_passives_low
record. We judge the revision by the refpath records (`make record-refpath-CORNER`) at tt,
ss_hot, ff_cold and ss_passives_low and by the refskew record at ss_hot.

- pgen_width_rise_ps and pgen_width_fall_ps lie between 40 and 80 ps at all four corners.
- pgen_quiet_peak_v is at most 0.01 V at all four. An idle PR sits within a few millivolts of
  ground, so a higher reading means that the pulse or a second one reaches into the window.
- refp_skew_ps is at most 0.02 ps in magnitude at all four, and refp_width_ps and divp_width_ps
  agree within 1 ps, so the divider path stays matched to the reference path.
- phok_lock48 and phok_lock52 read 1, and fallback_refp_peak_v is at most 0.01 V.
- skew_3sigma_ps at ss_hot is at most 5.34 ps, the value with doubled wires before the revision
  (refskew record of commit 262ffda, ss_hot_layout).

## Bias under mismatch

Criteria for the bias revision (spice/bias.sp), in which the amplifier compares VCTRL with VBP
itself and the ring's, buffer's and amplifier's devices are drawn as units, and for the ring
over seeds. We judge the bias by the bias bench's records (`make record-bias-CORNER`) at tt,
ss_hot and ff_cold, and by the vco bench at every corner and temperature of the signoff run,
each at VDD - VCTRL = 0.37 and 0.50 V, on the part without mismatch, with the ring's load gates
on VBP and its tails on VBN.

- VBP lies within 3 mV of VCTRL.
- The regulation loop, opened at the amplifier's VBP input, has at least 30 dB of gain at
  100 kHz, a unity-gain frequency of at least 100 MHz (eight times the loop's crossover, so the
  bias adds under 7° there) and a phase margin of at least 60°.
- The amplifier's and the VBN driver's devices (Ntail, Nap, Nam, Nmo, Nsink, Npm) have VDS at
  or above their VDSSAT at both ends. The buffer's tail and input devices are reported beside
  a ring stage's, which they copy, and are not judged.
- From zero current, with the supply up and EN rising, VBN reaches 90% of its final value
  within 5 ns, VBP lies within 3 mV of VCTRL over the enabled part's last 2 ns, and with EN
  low again the bias draws under 1 µA.

We judge the ring over seeds by the records of `make record-ring_seeds-CORNER` (tt, ss and ff
at -40, 25 and 125 °C). Each record runs the oscillator (ring, bias, both d2s loads) over
seeds 1 to 30 at 2.0 and 4.0 GHz, each at the band and VCTRL that the logic's functions choose
from the same corner's band table without mismatch, with VCTRL held.

- A seed whose run or reading fails is printed and fails the record. No figure leaves it out.
- The shift of each output, |mean| + 3σ of the frequency error against the part without
  mismatch, is at most 5% at every corner and temperature.
- The record gives each output's band margin under mismatch: its band's edges moved by that
  shift either way. The shift counts as uniform over VCTRL when the three seeds farthest from
  the mean, run at both ends of the usable range, keep their error within 1% (of frequency)
  of their error at the output's VCTRL. Where it is not uniform, the margin comes from those
  seeds' band ends.
- Where a margin under mismatch falls under 10%, the band ends are widened by the measured
  shift and the vco bench's band_margin row is run again at every corner.

## Repaired bias in the loop

Criteria for the loop on the repaired bias (design review, B1 to B5). Each bench's own numbers
are added here in a commit of their own before the run that judges them.

- A ring counted or timed by any bench (the loop bench's align runs and its closed runs' closing
  and step, the model's, vco bench's and spur bench's ring runs at every level, the ring seeds)
  is read from its settled stretch alone, as `measure.oscillator.settled` finds it: every mean of
  4 successive periods from the stretch's first edge to the run's end lies within 0.1% of the
  run's last such mean. A run whose ring has no such stretch of the bench's stated length fails
  and prints its largest departure.
- The ring runs at a fixed VCTRL (the vco bench's band table and supply points, the model's ring
  sweep, the spur bench's band ends and Kvco pair, the ring seeds) are written from time zero and
  read from a settled stretch of at least 6 periods (12 for the supply points). The frequency is
  the mean over the stretch, and the powers and VBP - VCTRL are averaged over it.
  - A run stops after its bias allowance plus 7 periods at the slowest frequency it expects.
    The allowance is 6 ns for a pilot point, a ring seeds run and a point run without a pilot.
    The other points take 1.5 times the pilot points' settled time at their VDD - VCTRL (the
    latest at each pilot level, linear between the levels and held outside them), and the supply
    points 1.5 times that of their band's points, at least 1 ns either way.
  - A point without such a stretch runs once more with twice its allowance (the pilot's wide
    frequency window where it has one). A miss after that fails the bench with the point's
    largest departure.
  - The latest settled time of each sweep is printed, and the vco bench prints the corner's.
  - The three supply points are read over one span, each run from its edge nearest the latest
    of their three settled times to its end, and that span must hold 12 periods in each run. A
    point read from its own settled time averages a different part of the bias's tail than the
    other two, and the figure is a difference of a few hundredths of a percent (0.0714 %/% at
    ss_hot in the record `vco_ss_hot` of commit 7193d1d, read that way). A span that began at
    that time exactly left out the first period of the runs whose edge fell a fraction of a
    picosecond before it, which moved the ff_cold figure from 0.0042 to 0.0221 %/% (record
    `vco_ff_cold` of commit db7cab5).
  - These numbers replace a first set (8 periods, 10 periods after a 9 ns pilot allowance, 1.5
    times the pilots' latest settled time and at least 3 ns), which the ring sweep and the vco
    bench at ff_cold met in 284 and 286 s of CPU (the records committed in b4f1ef5 and
    04ae191), against 89 s for the ring sweep at tt and 204 s for the vco bench at ff_cold on
    the fixed windows.
- The bias's start is the time from EN's rise to the first edge of that stretch (the ring within
  0.1% of its settled frequency), recorded at tt, ss_hot and ff_cold at -40 and 125 °C.
- The loop bench's twin without a step stays within 20 ps over its ten cycles at tt, ss_hot and
  ff_cold; the count, correction, power and model agreement rows are judged as before.
- pump_mismatch is at most 12% at every corner in the signoff run, with the integral UP current
  at ss_hot, the worst current, moved by a change to the pump's own units.
- The bias bench times the start from zero current with VCTRL held at mid-range (VDD - VCTRL
  0.435 V), band 0 and EN high for 30 ns. The ring must hold a settled stretch of at least 32
  periods (bound 0.1%, means of 4 periods) whose first edge lies no later than 6 ns after EN's
  rise. This holds at tt (-40, 25 and 125 °C), ss_hot and ff_cold (-40 and 125 °C each) in the
  records of `make record-bias-CORNER`, and a run whose ring has no such stretch fails with its
  largest departure printed. The 6 ns is about twice the previous bias's start (3.1 ns at ss_hot)
  and lies below every start of the slew-limited bias (8.3 to 11.3 ns, design review, B2). It
  replaces the bias bench's VBN-at-90% criterion (Bias under mismatch), whose time is still
  printed.

The loop bench's transistor runs (the align runs and the closed pair) are judged by these numbers.

- The align runs' reference starts at 13 ns, after the bias's start (9.0, 11.3 and 8.3 ns at tt,
  ss_hot and ff_cold in the design review, B1).
- Each align run reads the ring from the rising edges of its d2s output to the prescaler (CKDIV)
  over the settled stretch alone, as `measure.oscillator.settled` finds it with a bound of 0.1%,
  groups of 4 periods and at least 24 periods. A run whose ring has no such stretch fails the
  bench.
- The alignment ends on the first align run whose settled ring frequency lies within 0.05% of
  4 GHz. The closed runs start at that run's VCTRL with the reference moved onto its divider's
  edges. After three align runs without one the bench fails.
- The closed runs' reference starts after the settled time of the align run that they repeat
  (the last one), on that run's edges moved by a whole number of reference cycles, and at least
  one comparison (2 ns) before the pumps take their codes. The pumps take their codes at least
  2 ns after the latest settled time of every align run, and the step comes one reference cycle
  after the closing. Otherwise the bench fails.
- The twin without a step stays within 20 ps over its ten cycles. count_error is 0,
  correction_ok is 1, power is at most 12 mW and model agreement at most 20%, each judged as
  before, and lock (the settling run's settled window) is at most 20 ps, at tt, ss_hot and
  ff_cold.

### The first align run's reference on the divider's edges

The first align run started its reference at 13 ns on no particular phase, so the pumps' floor
current flowed for as long as the reference lay off the divider's edges (251 ps at tt) and lifted
VCTRL by about 0.14 mV more than in the later runs. Its ring then read about 0.06% slow, the second run overshot
4 GHz (+0.062% at tt, +0.061% at ff_cold) and a third run was needed. The first run now halts
before its reference starts, reads the rising edges of its divider output (div) so far, and
starts the reference's rising edges on the first divider edge predicted at or after 13 ns, from
the last edge and the mean spacing of the last four. The settled criteria, the 0.05% bound and
the closing rules are unchanged.

Judged by `make record-loop-tt` against the loop record at tt of commit 0a65562:

- count_error 0 and correction_ok 1.
- The twin within the bench's 20 ps and within 3 ps of the record's 7.4 ps (at most 10.4 ps).
- power_mw within 0.5% of 1.8853 mW (1.8759 to 1.8947 mW).
- model_error_pct within 1.0 point of 1.22% (0.22 to 2.22%).
- lock_error_ps 6.273, since the settling run is unchanged.
- The alignment ends at its second run, and the bench's wall time and CPU are printed beside the
  record's 1297 s of wall time and 2897 s of user CPU (on two jobs).

The records at ss_hot and ff_cold are compared with the loop records of commits 22efa16 and
4c74287, made before the bias was mended, on count, correction, the twin's bound and power's
sense only.

### The bias's lag in the model

The bias's own loop sits between VCTRL and the ring, so the model's ring follows VCTRL through
it. The model bench measures it at its own corner, with no result taken from another bench.

- The response is an AC analysis of the vco bench's ring deck (bias, the four-stage ring, both
  d2s loads and the pump reference load), from VCTRL to VBP, at every preset level (VDD - VCTRL
  0.345 to 0.545 V) and at both ends of the usable range (0.37 and 0.50 V).
- Each level's response is fitted by one pole over 1 to 40 MHz, scaled by its own static gain,
  since the ring's static gain comes from the model's ring runs. The fit must lie within 2° and
  0.5 dB of the response over that span, and the response must follow VCTRL within 1° at
  100 kHz. A level that misses, a missing or garbled response file, or a missing or garbled
  table in the parameters fails the bench.
- The model takes the time constant at its VCTRL, linear between levels and the end value
  outside them, in the edge-by-edge loop and in the continuous-time check.
- The peaking and bandwidth rows are judged with the lag at every ratio, both modes, every R/C
  combination, pump error and duty, and at the band and lock VCTRL of every choice that the
  calibration can make, so at every VCTRL where it can put the loop. Settling is judged with the
  lag too. The limits are the specification's. The bench also prints the worst peaking and
  bandwidth without the lag, for comparison only.
- The records give the lag at each level: the phase at 12 and 25 MHz and the -3 dB frequency.
- The fit is checked once by transient at ss_hot, VDD - VCTRL 0.50 V, band 0
  (`make record-lagcheck-ss_hot`). VCTRL moves by two 3 mV sines at 12.5 and 25 MHz from 20 ns,
  after the ring's 4-period means have held within 0.1% over at least the last half of 12 to
  20 ns. The ring's frequency, read from its edges after 24 ns, must lie within 3° of the fitted
  pole's phase at both frequencies, and its gain at 25 MHz over that at 12.5 MHz within 0.3 dB
  of the pole's.

### The model bench's cost

The model bench runs six times in the clean-clone CI (three corners for the rows, three for the
planted filter fault, which forms the CI's tail). A change that only cuts its cost must leave
every figure it prints where it was. We judge it against a run at tt of the bench as it stood on
commit de9bf4c (`python3 benches/model.py --corner tt --jobs 2`, trial run, not recorded): 921 s
of CPU and 539 s of wall time, with these figures.

| Figure | Before | Step |
|---|---|---|
| peaking_de_db, peaking_fb_db | 1.3782, 1.3971 | 0.02 dB |
| bw_de_min_mhz, bw_de_max_mhz | 14.2902, 20.4186 | 1% |
| bw_fb_min_mhz, bw_fb_max_mhz | 6.7174, 9.6828 | 1% |
| settle_de_us, settle_fb_us | 1.2242, 1.7242 | 2% |

- Every figure of the table, from the same bench at tt with `--jobs 2`, lies within its step of
  the value before.
- The figures printed as information lie within the same steps: peaking and bandwidth without
  the lag (1.3283, 13.6247 to 19.3977 and 1.3766, 6.6064 to 9.4098), settling from gusedge/cal.py
  and the fixed sequence (1.1582 and 1.7162 µs), and both modes' checks at the corner's own
  filter (17.45 MHz and 0.776 dB edge by edge, 17.55 MHz and 0.775 dB in continuous time;
  7.87 MHz and 0.870 dB, 7.79 MHz and 0.867 dB in fallback). The bias's lag table is unchanged.
- The bench's own checks stay as they are: the settled ring windows and allowances (Repaired bias
  in the loop), the lag's fit, the preset's drift, the pump's ramp and direction, the path's
  delays, the filter's fit, and the RTL walks' checks of the logic's choices against
  gusedge/cal.py, with every walk that fails leaving its mode's row without a figure.
- The CPU and the wall time at tt both fall below the values before. The records at tt, ss_hot
  and ff_cold are compared with the records of commits a2cc860 and f3ed17f.
- Each block deck that takes cells with parallel copies merged runs at tt, ss_hot and ff_cold, and
  its parameters agree with the same deck on the cells as drawn at each: pump currents at codes
  16 and 31 within 0.1%, preset levels within 0.01 mV and the preset's time constant within 0.1%.

### The calibration's preferred level

The calibration keeps the loop below the high-current end of the usable range, where the bias's
lag grows fast at ss_hot. Among the bands whose outer counts bracket the target, it takes the one
whose preset level lies nearest level 3 (distance |psel - 3|), the faster band on a tie, in
gusedge/cal.py and in the RTL alike.

- The model bench with the bias's lag meets peaking of at most 1.5 dB in both modes, bandwidth
  of 12 to 25 MHz (6 to 12.5 MHz in fallback) and settling within 1.5 µs (2.5 µs in fallback) at
  tt, ss_hot and ff_cold.
- The logic bench passes with no failure and no unknown output after reset.
- gusedge/cal.py and the RTL choose the same band and level in every case the tests and the
  logic bench try, and the tests give known answers for the new preference, with both orders
  of the table where a tie is picked.
- The bands do not move, so the vco bench's band margin stands as recorded.

The loop bench runs every band at the two outer preset levels and takes the band that
gusedge/cal.py chooses from those counts, as the logic does, in place of the band of largest
margin. Its rows keep the numbers above, and the tt run on the calibration's band 1 judges them;
the twin's power is also printed for each group of blocks (reference path, divider pulse path,
detector, pump, filter, bias, ring, dividers, output), whose sum must lie within 1% of the total.
- The revision of the integral pump's fallback mode switches (the units' and the replica's upper
  and lower resistor switches, the servo feed's and diode's, and the quarter reference's always-off
  switch) from lvt to rvt is kept only if the pump seeds records on it
  (`make record-pump_seeds-CORNER`) read at most 9.0% for fallback integral UP at ss_hot (from
  10.30%), every current of both modes reads at most 11.5% at tt, ss_hot and ff_cold, and every
  seed runs there. The pump bench (`make record-pump-CORNER`) must pass every check at tt,
  ss_hot and ff_cold on the same revision.
- On that revision the spur bench's seeds record at ss_hot (`make record-seeds-ss_hot`) reads
  pump_mismatch at most 11.0% (from 12.075% in the signoff run of commit 90f498e) and
  static_offset at most 20 ps.
