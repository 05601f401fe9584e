Design review
=============

The plan was reviewed twice by reading, by reviewers who had no part in it. Each finding below
gives its failing case, how severe it is, the fix, and the run or test that now covers it. R1 to
R10 come from the first review of the plan; C1 to C6 from the second, which worked cases through
the revised plan; D, V and L findings from the review of the first transistor loop; P findings
from the review of the plan's third revision; M findings from the review of the layout step, with
every wire load doubled; B findings from the review of the repaired bias inside the loop. Figures name the run or record that made them
(records are in ``doc/runs/``, each naming its command and commit). A finding whose part is not built yet is
listed as open, and its rule stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run or test, and result
   * - R1
     - R and C both -20% with the zero at fc/5: fc falls while the zero rises, 1.95 dB of peaking
       and 11.9 MHz of bandwidth at the -25% gain end.
     - High
     - fc 12 MHz, zero at fc/9, pole at 3.5 fc; fallback fc 6.5 MHz, zero at fc/8; loop gain held
       within ±10% by calibration. On the doubled wire loads the targets became 11.4 MHz (zero
       at fc/9) and 6.0 MHz (zero at fc/7.5), since at ss_hot the loaded ring's band lands its
       codes high (Design failures, Loop model).
     - Continuous-time check in ``gusedge/loopfilter.py`` with the ring's measured 20.3 GHz/V
       (band 1, tt, vco bench), on the first targets: over the four R/C corners and ±10% gain,
       1.32 dB peaking and 12.5 to 23.9 MHz double-edge, 1.41 dB and 6.1 to 12.0 MHz fallback.
       The edge-by-edge model's records of commit fcee376 at tt, ss_hot and ff_cold, worst over
       the R/C corners, duty and pump error: peaking 1.26 to 1.38 dB, 13.6 to 24.2 MHz
       double-edge and 6.80 to 12.0 MHz fallback. Fixed.
   * - R2
     - Pump current scaled with N counts the ratio twice: 8.3 MHz bandwidth and 2.0 dB peaking at
       2.0 GHz.
     - High
     - Pump codes from mode, ratio and the band's measured Kvco.
     - The logic sets ICPI and ICPP from the Kvco/N that its two outer-level counts give
       (``gusedge/cal.py`` mirrors its arithmetic). Logic bench (``doc/runs/logic_tt.txt``,
       case ``codes_every_band_and_ratio``): the RTL's codes equal the Python functions' for every
       band, ratio and mode. The model bench uses the same codes over the five ratios. Fixed.
   * - R3
     - At 48% duty the per-comparison error alternates ±40 ps in lock, so a per-comparison 20 ps
       criterion never holds.
     - High
     - Phase error is the mean of each rising/falling comparison pair.
     - ``measure/phase.py`` (``double_edge``) with its tests; the loop bench's lock figure is
       the largest pair mean over the last 32 comparisons. The model bench's settling rows take
       the worst of 48, 50 and 52% duty (``doc/runs/model_*.txt``). Fixed.
   * - R4
     - Band 0 tops out near 4.06 GHz at ss_hot, so 4.0 GHz sits 5% of a span from the edge.
     - High
     - Eight near-geometric bands, each at least 1.45:1, judged at nine oscillator points.
     - vco bench at tt 25 °C: the eight bands span 0.945 to 6.73 GHz (wider than the plan's
       1.45 to 6.1 GHz, because the capacitors that set every band move with cscale), each
       1.91 to 2.00:1, neighbours overlapping by 59% or more; every output 45% of a span from an
       edge. Over the nine oscillator points the worst margin is 21.6% (ff_cold 125 °C, 2.0 GHz
       in band 7). Met.
   * - R5
     - With no reference, DN holds and VCTRL rises until the ring and the pumps carry no current.
     - High
     - VCTRL clamp, pump floor current, bias start-up.
     - Pump bench at tt: floor current 0.89 µA with Iref off, clamps at 0.092 and 0.557 V. The
       bias starts from zero current in the loop bench's runs, which start with every node at
       0 V (``uic``).
       Release run (``make release``, tt, transistors, 30 ns from each clamp): from 0.092 V VI
       rises to 0.107 V with the ring at 6.24 GHz; from 0.557 V it falls to 0.549 V. Both move
       toward lock. The reference watchdog now forces PRESET when the reference stops: logic
       bench case ``reference_lost`` (PRESET forced 135 ns after the last edge, EN and DIVPRE
       kept, lock again 0.89 µs after the reference returns). Fixed.
   * - R6
     - M = 4, S = 1 or the spare DIVM code make ratios outside 4..8 that the search accepts.
     - Medium
     - One code table (``gusedge/codes.py``); the logic refuses other codes.
     - Divider bench: every count is exactly N for N = 4..8 at tt, ss_hot and ff_cold, with the
       codes read from the table; the prescaler works to 28.2 GHz at tt against the ring's 7.9 GHz
       in band 0 at VCTRL 0.1 V. Logic bench case ``refused_values``: every ratio outside 4 to 8
       in both modes, DIVM 3, N = 9, zero pump codes and bits above a field are flagged and change
       nothing. Fixed.
   * - R7
     - Counts accepted at 2W ± 1 hide a beat that slips a cycle each window.
     - High
     - PHOK joins the count in the lock detector.
     - Refpath bench (``pfd`` runs): PHOK low for a steady +60 and -60 ps error and for the
       divider leading by 300 ps, high in lock, at tt, ss_hot and ff_cold (refpath records of
       commit b0cd31b). With the layout wires (records of commit 3c6d701) the window is 65 ps at
       ss_hot, so PHOK stays high there for a steady ±60 ps (Design failures, Open). Logic bench
       case ``lock_needs_phok``: with the counts right and PHOK held low, CKEN stays low. Fixed.
   * - R8
     - The whole transistor loop may not fit CI.
     - Medium
     - Measure it; where a corner needs over 30 minutes, the two-run form serves.
     - Loop bench at tt (signoff run): the transistor run takes about 505 time points and 11 s of
       CPU a nanosecond, so the whole transistor loop over the 0.4 µs that settling needs is
       about 202,000 points and 72 minutes on one core (68 at ss_hot). The two-run form serves at
       every corner: 641 s of CPU for the settling run and about 10 minutes for each of the two
       closed transistor runs. The whole run stays ``make loop-full``; it was not run here.
   * - R9
     - Search windows and the lock from the middle tap exceed 1.5 µs.
     - High
     - Geometric bands, windows of 16 cycles, nearest of three taps; since the third revision,
       every band counted once at cold start and a step made of one preset and one count.
     - Model bench records, settle_de_us and settle_fb_us with cocotb driving the RTL around the
       model: 0.98 and 1.48 µs at tt, 1.10 and 1.63 µs at ss_hot, 1.14 and 1.68 µs at ff_cold
       (``doc/runs/model_*.txt``). Fixed.
   * - R10
     - The duty spur is an impulse train whose fundamental is 0.04 Icp, 5 to 8 dB above the first
       budget.
     - Medium
     - Pole at or below 3.5 fc, budget -36 dBc, judged at 48, 50 and 52% duty.
     - Spur bench (reference path, detector, pumps, filter and bias on transistors, settled
       VCTRL ripple, the ring's gain measured at the corner). Largest spur over the three
       duties, double-edge and fallback: -40.7 and -61.8 dBc at tt (record of commit a093b26),
       -43.2 and -64.4 dBc at ss_hot (record of commit 7ab20ba), -37.2 and -63.3 dBc at ff_cold
       (record of commit cfaddb6). The double-edge spur is the 250 MHz line at 48 and 52% duty
       (238 to 273 µV of ripple), about 28 dB above its level at 50%. Met, with the -36 dBc
       budget too (1.2 dB to spare at ff_cold, where Kvco is 25.2 GHz/V).
   * - C1
     - Calibration measures Kvco but not the pump current, and the pumps copy the ring's bias
       current, so Icp rises about 1.5 times at ff_cold and the bandwidth passes 25 MHz.
     - High
     - Calibrate the product Icp·Kvco/N, with the bias current estimated at the target.
     - Superseded by L1: the pump step is now a V/R current, so Kvco/N is all the codes need.
   * - C2
     - At a legal 48 or 52% duty in double-edge mode, PHOK with a fixed window falls every second
       comparison, so lock is never declared.
     - High
     - PHOK goes low only when two successive comparisons both exceed the window in the same
       direction; the window is 37 ps at tt.
     - Refpath bench (``lock48``, ``lock52`` and ``lock`` runs): PHOK high at 48 and 52% duty
       and with ±12 ps of added skew at tt, ss_hot and ff_cold. Fixed.
   * - C3
     - With the divider leading by 300 ps, UP and DN look the same at the sampling instant as at
       zero error, so PHOK reads good.
     - High
     - A second sampler takes DN, delayed by the window, at the REF edge.
     - Refpath bench: PHOK low with the divider leading 300 ps and with the reference leading
       300 ps at all three corners. Fixed.
   * - C4
     - Counting windows of 16 reference cycles read Kvco up to 15% low, so the pump is set 18%
       high.
     - High
     - Windows of about 48 cycles for the two Kvco counts.
     - The logic counts both outer levels over 48 reference cycles (``COLD_WINDOW``). The model
       bench picks its codes at the worst count phase that a sweep of the phase finds. Fixed.
   * - C5
     - The tile sees an overspeed clock during every band search, since the output buffer has no
       enable.
     - High
     - A glitch-free gate in outbuf (port EN, top-level port CKEN), closed by the sequencer
       before preset and opened after lock.
     - Divider bench: no short or runt pulse and no pulse while disabled at tt, ss_hot and
       ff_cold. Logic bench: a monitor checks every reference cycle that CKEN opens only in lock
       and that no band, level or divider change happens with CKEN open. Fixed.
   * - C6
     - DIVM holds 0 to 3 but 4 GHz needs M = 4, and no encoding is defined.
     - High
     - DIVM holds M - 2; one table of N against DIVM and DIVS in ``gusedge/codes.py``.
     - Divider bench reads its codes from that table: exact counts for N = 4..8. Fixed; the
       logic will read the same table.
   * - D1
     - Pump bits of single l=80n devices give about 17 ps of static offset at 1σ, and PHOK's
       28 ps window at ff_cold stays low for about 13% of parts.
     - High
     - A servo trims the UP sinks to DN at VI; code bits of unit devices; a static_offset row
       over 50 seeds.
     - The servo first watched the dummy node, which the detector's pulses move, and it kept the
       loop from locking. It now holds an always-on replica unit at VI, and a follower holds each
       dummy node at VI. Pump bench records on commit 7fad9a4 (``doc/runs/pump_*.txt``): the
       loop offset from the pumps' balance is -2.7 to -0.05 ps at tt, -1.0 to +0.14 ps at ss_hot
       and -0.25 to +1.0 ps at ff_cold over the usable range, against the bench's 5 ps. The
       integral servo latches in fallback at VDD - VCTRL 0.50 V at ss_hot (trial runs), a point
       the bench does not judge. The spur bench's open-loop charge balance over seeds 1 to 50
       (seeds records of commit fcee376): 72.0 ps at tt over the 40 seeds that ran, 77.1 ps at
       ss_hot over 49 and 63.5 ps at ff_cold over 4, against 20 ps. A mismatched pump's DC
       operating point fails at most seeds at ff_cold, at 10 at tt and at seed 23 at ss_hot, and
       where it converges it depends on the start: in trial runs a .nodeset from
       the part without mismatch moved a seed's comparison charges by up to 47 aC at ss_hot (Design
       failures, Loop and benches). The UP sinks follow
       one replica fin, and the dummy nodes' followers do not hold the idle UP/DN difference.
       The unit-sink revision (M1, M2) gives every seed one DC state in the pump bench's own
       deck, with the dummy nodes within 20 mV of VI and an offset estimate of 2.3 to 4.0 ps
       from the UP/DN difference over a 50 ps overlap (``doc/runs/pump_seeds_*.txt``). The
       spur bench's seeded charge balance (M3) gives static_offset 11.37, 14.11 and 10.73 ps at
       tt, ss_hot and ff_cold over all 50 seeds, the fallback mode the worse, against 20 ps
       (seeds records of commit 25dfc96; the signoff run of commit 2611481). Fixed.
   * - D2
     - The VBP buffer's replica against the amplifier's moves the ring 12 to 17% at fixed VCTRL.
     - High
     - VBP buffer inside the amplifier's loop, unit devices, band ends widened by the measured
       3σ shift.
     - The amplifier now compares VCTRL with the buffer's own output, and the ring, the buffer
       (four stages' conducting side), the pair (512 units) and the mirror (1024 units) are
       drawn as units. Over seeds 1 to 30 at 2.0 and 4.0 GHz, at -40, 25 and 125 °C and VCTRL
       held, the ring's \|mean\| + 3σ shift is at most 3.04% at tt, 3.03% at ss_hot and
       4.16% at ff_cold against 5% (ring seeds records; tt and ss_hot of commit 613640a,
       ff_cold of commit 65f3044). Each output's band margin under that shift is at least
       18.00% at tt and 15.92% at ff_cold, so no band end needed widening. At ss the
       band-end runs of the seeds farthest out failed: seeds 8, 15 and 29 hold a balanced ring
       at VDD - VCTRL 0.50 V after the bench's kicks, so the ss margin under mismatch is not
       recorded (Design failures, Open). The bias loop misses its own gain and bandwidth at
       ss_hot's high-current end (bias record of commit 812a8b6). On the bias with its start
       mended (B2) the ring seeds records of commit dc2f98b give at most 3.07, 3.04 and 4.21%
       and margins under mismatch of at least 18.12% (tt) and 15.93% (ff); at ss seeds 4, 16,
       18 and 6 again hold a balanced ring at 0.50 V. Open: ss margin and the bias loop's
       high-current end.
   * - D3
     - Reference skew is estimated at 7.9 ps (3σ) at ss_hot and 9.1 ps with doubled wires.
     - High
     - ced's pair, mirror and output as unit devices, the mirror eight units a side and the tail
       eight times larger, so that the slewing devices' offsets average out; refskew bench at
       every corner.
     - refskew bench, \|mean\| + 3σ over seeds 1 to 200 (``doc/runs/refskew_*.txt``). The first ced
       gave 7.33, 7.96 and 6.84 ps at tt, ss_hot and ff_cold, and 9.22 ps at ss_hot with every
       wire load doubled (commit 294f478). The repaired ced gives 4.19, 4.70 and 3.90 ps, and
       5.34 ps with doubled wires (commit 262ffda). In the signoff run of commit a3fa402, with
       every wire load doubled, it is 4.64, 5.34 and 4.25 ps. Planted fault
       ``circuit_ced_mirror_fin`` (one fin for the output-side mirror device): 12.99 ps at ss_hot,
       and caught in that run. Fixed.
   * - D4
     - The high clamp leaves VDD - VCTRL at 0.15 V, where the ring stops.
     - High
     - High clamp where the ring still runs; release judged on the pumps' share.
     - The clamp is at 0.593·VDD (VDD - VCTRL 0.28 V at tt, 0.265 V at ss_hot). Pump bench
       records at tt, ss_hot and ff_cold (``doc/runs/pump_*.txt``, commit 7fad9a4): the ring runs
       at the clamp at -40 and 125 °C, and the pumps move VI toward lock by at least half the
       expected charge at each corner. Fixed.
   * - D5
     - The detector drives 4 to 6 times the load it was sized for, with unequal UP and DN loads.
     - High
     - The present pump puts two 8-fin slvt switches on every output, 16 fins a net, NMOS on UP
       and UPB and PMOS on DN and DNB. The outputs taper near 3 a stage (a 3-fin first inverter,
       a 6-fin output), a 2-fin NMOS dummy gate on DN and DNB makes their charge a swing equal to
       that of UP and UPB, and each true branch's first inverter has two P fins so that it keeps
       up with the pass-gate branch. The refpath bench drives the steering switches taken from
       the pump's netlist, at code 16 and VDD - VCTRL 0.435 V. Two devices were added.
     - Refpath records (``doc/runs/refpath_*.txt``). Before the change (commit 8b1d424) UP fell
       3.06, 4.60 and 2.12 ps after DNB rose at tt, ss_hot and ff_cold. After it (commit
       b0cd31b) the largest difference between matching UP-side and DN-side switch edges is
       0.91, 0.85 and 0.81 ps, every 20-80% edge is 2.7 to 8.4 ps against an overlap of 47.9,
       61.7 and 37.3 ps, the dummy fins that equal the charge read 2.25, 2.01 and 2.29, and the
       PHOK window is at least 37.75, 48.75 and 28.25 ps, above the 15 ps static offset budget. Fixed for
       the detector. The pump's share of the static offset is judged by its own bench.
   * - V1
     - loop_correction was judged by a criterion changed after it failed.
     - High
     - A bounded criterion, written before its run: the step's extra error falls to at most half
       its first value within ten cycles, and VI moves against the twin the way that reduces it,
       by at least half of what the integral pump's charge predicts.
     - ``measure/loop.py`` (``correction``) with its tests, committed before the run that judged
       it. Loop bench records (``doc/runs/loop_*.txt``): correction_ok 1 at tt (extra error 48.5
       to -4.7 ps, VI -82.9 µV against -40.8 µV predicted, commit 994cccd), ss_hot (commit
       9ecf43e) and ff_cold (commit 0b16f44).
   * - V2
     - A swapped sign, min for max or a factor of 2 in the loop's figures left every test passing.
     - High
     - The figures' computations as functions on traces with known-answer tests.
     - ``measure/loop.py`` (count error, step correction, power) and ``measure/oscillator.py``
       (supply sensitivity, Kvco, band pick) with ``tests/test_measure_loop.py`` and
       ``tests/test_measure_oscillator.py``: known answers, worst picks in both orders, garbled
       input refused. Fixed.
   * - V3
     - A row pending at one corner hides misses at the others.
     - High
     - Rows at tt alone (lock_typical, loop_count_typical, loop_correction_typical); ff_cold
       mended.
     - The three rows are in the limits and gate CI at tt. ff_cold's settling run finishes with
       3.33 ps steps. Signoff run of commit dc71620: lock 9.95, 12.3 and 11.6 ps at tt, ss_hot and
       ff_cold, count 0 and correction 1 at each, model_agreement 2.08 to 3.83%. Fixed.
   * - V4
     - Figures in the documents that no committed run backs.
     - Medium
     - Each such run is a make target whose output is recorded, failures too.
     - ``doc/runs/`` holds records of the divider, refpath, pump, model, logic and loop benches at
       their corners, each with the command and commit that made it, failures included. Fixed.
   * - V5
     - The settling run starts at the answer, and the transistor run's start is never judged.
     - High
     - Start from PRESET at the logic's level and codes and release; fail the bench when the twin
       without the step leaves 20 ps.
     - Loop bench: the settling run starts from the pump's PRESET operating point at the level
       that ``gusedge/cal.py`` chooses after its confirming counts, holds PRESET for the 16-cycle
       confirming count and releases it; the bench fails a corner whose twin leaves 20 ps. The
       twin first drifted with the ring's start-up (+23.5 ps at tt, commit 9ecf43e); with the
       band banks' resistors it held within 10.2 ps at tt (commit 994cccd), 14.1 ps at ss_hot and
       16.2 ps at ff_cold (the latter two before that repair). Signoff run of commit dc71620:
       the twin within 10.2, 9.0 and 16.0 ps at tt, ss_hot and ff_cold, and lock from PRESET met
       at all three, after the settling run's length took the corner's R1*C1 (ss_hot had missed
       by 1.2 ps at 673 ns in the run of commit 59fab1f). Fixed.
   * - L1
     - Iref follows VDD - VCTRL, so the counts see Kvco but not Icp, and the bandwidth spans
       11.1 to 26.1 MHz.
     - High
     - Pump step from V/R on the filter's resistor type; codes from Kvco/N.
     - Pump bench records on commit 7fad9a4: Ip·R and Ii·R within 2.6% of the design value at
       tt and 1.9% at ff_cold for every code and supply judged. At ss_hot the double-edge steps
       sit within 3.7%, and the fallback integral step, once +26 to +28% from an slvt mode
       switch, is -1.0 to +2.6% at codes 16 and 31 with lvt switches, but +8.7% at code 8 and
       0.665 V, where the 31 off units leak 2.6 nA each (``signoff/pending``, pump-repairs).
       The ff_cold record predates the reference's start-up pull-down, and the bench's preset
       deck does not run at ff_cold on the present pump. Signoff run of commit dc71620: the
       model's double-edge bandwidth is 15.3 to 21.7 MHz at tt, 14.7 to 23.9 MHz at ss_hot and
       14.9 to 20.7 MHz at ff_cold.
   * - L2
     - Three presets and four counts take an adjacent step to 1.45 to 2.8 µs.
     - High
     - Every band counted once at cold start; a step is one preset, one confirming count and lock.
     - Logic bench cases ``steps_double_edge`` and ``steps_fallback`` around the model; model
       bench records, settling with cocotb driving the RTL around the model at the worst cases
       that the model's sweep finds: settle_de_us 0.98, 1.10 and 1.14 µs and settle_fb_us 1.48,
       1.63 and 1.68 µs at tt, ss_hot and ff_cold.
   * - L3
     - Taps as fractions of VDD cannot bracket 4 GHz at ss_hot.
     - High
     - Eight preset levels as offsets below VDD, outer levels beyond the range's ends.
     - Levels at VDD - VCTRL 0.345 to 0.545 V. Pump bench records on commit 7fad9a4: the outer
       levels lie beyond the usable range's ends by their 3σ estimate at 0.665 and 0.735 V at tt,
       ss_hot and ff_cold, and C1 settles to 1 mV from the farthest level within 109 ns at tt and
       234 ns at ss_hot. Fixed.
   * - L4
     - DIVPRE as a clock can stop, or start at 2.55 GHz from an all-zero reset.
     - High
     - Watchdog forces PRESET; asynchronous reset with synchronised release; reset to the
       slowest band and level; counters of at least 10 bits.
     - RTL ``gusedge_divcount`` (10 bits, Gray crossing) and ``gusedge_lockdet``. Logic bench
       cases ``power_up_without_reference`` (outputs known, band 7, PSEL 0, CKEN low) and
       ``reference_lost``; Icarus reset test, reset_unknown_outputs 0. The counter's timing at the
       fastest DIVPRE waits for the flow.
   * - L5
     - CI would take 2 to 3 times its aim.
     - High
     - Cheaper benches, longest chains first, CI measured.
     - Costs measured before each bench joined: model 12 to 16 CPU-minutes a corner with its RTL
       walks, logic about 2 minutes. The loop bench is the longest chain: its transistor runs
       now go beside the settling run, whose length follows the start's distance from lock and
       the corner's R1*C1. The clean-clone CI runs of commits dc71620 and 2ed5255 took 77.3
       and 80.7 minutes, that of commit 341f64f, with the refskew and spur benches, 91.2
       minutes, and that of commit a3fa402, on the doubled wire loads and with other simulations
       sharing the machine, 113.4 minutes, over the 60-minute bound. Its transistor runs now take
       2.99 ps steps, its model runs only the corner's capacitor scale, and its settling deck
       merges parallel copies of a device (about 25% less CPU, figures within the step's own
       noise; Design failures, Loop and benches). The clean-clone CI of commit ba35b18 took 42.0
       minutes (2522 s), SIGNOFF OPEN, with the loop bench's settling runs at 1051 to 1339 s of
       CPU. With the unit-sink pump (2.6 times the pump's devices), the settled criterion (M5) and
       parallel copies merged in every deck that starts from uic, that of commit 057b527 took
       59.4 minutes (3565 s), two other mismatch runs sharing the machine, and that of commit
       0199b93, alone, 60.6 minutes (3634 s, about 18,000 s of CPU); the longest chain is the
       loop bench at ss_hot, 2149 s. On the repaired bias that of commit 20c682b took 65.7
       minutes. With the seeds' decks starting from nodesets, the model's pump and preset decks
       merged and the alignment in two runs, that of commit c990d11 took 58.3 minutes (3495 s,
       26,439 s of CPU), SIGNOFF OPEN; the longest chain is the loop bench at ss_hot, 2056 s.
       Fixed for the 60-minute bound, by under two minutes; the 30-minute aim is not reached.
   * - P1
     - The watchdog stops its own clock when it takes EN low.
     - High
     - EN stays high at the forced preset; a counter on the reference sees it return.
     - Logic bench cases ``reference_lost`` (5 µs) and ``power_up_without_reference``. Fixed.
   * - P2
     - A cold-start table taken at one temperature makes the first step after 100 K miss 1.5 µs.
     - Medium
     - Move the preset by the count error over Kvco and confirm again.
     - Logic bench cases ``step_after_heating`` and ``step_after_cooling`` (ring moved ±5%): the
       entry is moved by the measured count, keeping its span, and the step locks. Fixed.
   * - P3
     - Calibration cannot see pump mismatch.
     - High
     - pump_mismatch row; unit code bits; model rows held with ±12% pump error.
     - Model rows include each pump at ±12%. Unit sources estimated at 8.8% (3σ) beside the
       devices in ``spice/cp.sp``. The spur bench's seeds (records of commit fcee376, the
       seeds that ran, D1): the larger pump error's \|mean\| + 3σ is 165.3% at tt, 125.6% at
       ss_hot and 145.1% at ff_cold against 12%, with the dummy nodes running off in most
       seeds. With the unit sinks (M1) the pump bench's DC currents over seeds 1 to 50 give
       9.35, 11.36 and 10.22% at tt, ss_hot and ff_cold. The spur bench's seeds read 12.58% at
       ss_hot and 12.27% at ff_cold on the fallback integral UP current; with the integral
       servo's replica doubled they give pump_mismatch 9.63, 11.79 and 11.27% over all 50 seeds
       (seeds records of commit 25dfc96; the signoff run of commit 2611481). Fixed, by 0.2% at
       ss_hot.
   * - P4
     - At ss_hot a legal 4 GHz request can fall outside the outer levels' bracket.
     - High
     - Outer levels beyond the range's ends by their 3σ error; bias amplifier of unit devices.
     - Levels widened to 0.345 and 0.545 V against a 3σ estimate of 17 and 26 mV (pump bench at
       ss_hot). With the repaired bias, 4 GHz at ss_hot 125 °C sits in band 0 at VDD - VCTRL
       0.422 V with 37.47% of the band's span to its nearer edge, and the ring over seeds moves
       it by 1.86% at 3σ (ring seeds record of commit 613640a, ss_hot), so the request no longer
       sits near the range's end. The seeded level error stays open.
   * - P5
     - The mismatch benches would break the CI cap.
     - Medium
     - A cost budget a bench, each measured on one seed before it joins.
     - The model and logic benches joined within their budgets (see L5). The refskew bench joined
       at 1.8 to 2.8 s of CPU a seed, 365 to 555 s a corner on two workers (records
       ``doc/runs/refskew_*.txt``), against 6 s and a budget of 20 minutes a corner. The spur
       bench's spur runs take 650 to 1010 s of CPU a corner over the three duties, and joined;
       its open-loop charge balance now takes about 50 s of CPU a seed on the on-time comparison
       (80 s at ff_cold), and in the signoff run the seeds run at low priority beside the loop
       bench, whose settling run loads on four threads (the signoff run of commit 2611481).
   * - M1
     - Each UP sink bit was one device, so bit 4 moved UP 25% at tt like the one-fin servo replica;
       DC over 30 to 40 seeds gave UP errors of 65 to 123% at 3σ and 26 to 33 ps of offset.
     - High
     - UP sinks of one-fin units at 0.2 µA, two a LSB, each bit's units on one shared resistor
       of 0.08 V, the integral pump's fallback quarter current on a series resistor that a
       MODE_DE switch shorts; servo replica of 32 DN units into 64 sink units, diode of 16;
       the integral servo's replica later doubled (64 into 128).
     - Pump bench's DC currents over seeds 1 to 50 at the 4 GHz codes of both modes
       (``make record-pump_seeds-CORNER``, ``doc/runs/pump_seeds_*.txt``): every seed ran, and
       the worst \|mean\| + 3σ of the four currents is 9.35% at tt (double-edge proportional UP),
       11.36% at ss_hot (fallback integral UP) and 10.22% at ff_cold, against 12%. The pump
       bench passes every check at the three corners (``doc/runs/pump_*.txt``). Fixed on the
       pump's own bench; the signoff figure waits for the seeds bench (M3).
   * - M2
     - The V/R reference alone gave DN 12.2 to 16.6% at 3σ.
     - High
     - Four times the devices in every reference group (vref diodes and feeds, amplifier pairs
       and loads, pass units); DN units, pass units, feeds and replicas rvt, so that off units
       leak a sixth of what lvt units leak at 125 °C.
     - Same records as M1: the DN currents read 6.1 to 7.2% at tt. DN floors at ss_hot 0.026
       to 0.046 µA (0.079 to 0.103 before, limit 0.08) and fallback Ii·R within +2.2% (+8.7%
       before, limit 5%), pump record at ss_hot. Fixed on the pump's own bench.
   * - M3
     - The seeds bench's currents were not the pump currents (8.52 against 6.78 µA on the
       nominal part), a rerun with another header read 4.83 µA, and seeds failed their
       operating point with only the detector mismatched.
     - High
     - Currents from DC operating points with the detector's outputs held, the offset from
       three comparisons (100 ps step, on time first) started from a reset with the outputs
       held, both modes in one deck a seed, every seed counted, and a check that the
       charge-difference currents agree with DC within 10% on the part without mismatch.
     - Seeds records on the first pump: the agreement check met at tt and ss_hot (+1.5 to +4.6%),
       seed 1 repeats exactly; 13 of 50 seeds failed their operating point at tt and 1 at
       ss_hot (``doc/runs/seeds_tt.txt``, ``seeds_ss_hot.txt``). On the revised pump one deck a
       mode lets the part without mismatch run first time, but seeds 8, 11, 13, 21 and 23 at tt
       find no operating point through the detector's own draws, and a stopped tt run (not a
       record) gave 27.7 ps of fallback offset over the 22 parts that ran (Design failures, Loop
       and benches). The detector is now unpowered in every operating point and powers up in
       the transient before its reset pulse, so every operating point is the pump's; a seed runs
       the on-time comparison at 2.5 ps steps (1.25 ps at ff, where 5 ps moved an offset by
       2 ps), and its offset is that charge over the DC current of the side it points to, checked
       against the three comparisons on the part without mismatch (within 0.025 ps). Every seed
       ran at every corner, and the seeds are back in the signoff runs (records
       ``doc/runs/seeds_*.txt`` of commit 25dfc96; the signoff run of commit 2611481). Fixed.
   * - M4
     - With PHOK held low the sequencer cycled from CLOSE to STEP every 512 cycles without end,
       CKEN shut and no status bit set.
     - High
     - Three failed closes in a row stop the retries with PRESET held and CKEN low, and set
       STATUS bit 5 (CLOSE_FAILED); a lock clears the count, a new request the flag. The
       quarter-current integral sinks are part of M1.
     - Logic bench cases ``phok_low_in_fallback`` (flag after exactly three closes, nothing moves
       for 6 µs after) and ``close_retried_once`` (lock on the second close, no flag), record
       ``doc/runs/logic_tt.txt``: 15 cases, failures 0, no unknown output after reset. Fixed.
   * - M5
     - The settling run stopped at a time set in advance while the error still decayed, so the
       tt lock figure (18.3 ps) and its -15.0 ps "offset" were the tail.
     - High
     - The run halts every 16 ns and ends when the pair-mean error's drift over the last 32
       comparisons leaves at most 1 ps of tail on the filter's zero, R1·C1·Ip/(Ip + Ii); a run
       that reaches 3 R1·C1 after the slew without it fails the bench.
     - Loop records on the first pump (``doc/runs/loop_*.txt``): settled offset -3.46, -2.84 and
       +3.02 ps and lock_error_ps 3.79, 3.04 and 3.89 at tt, ss_hot and ff_cold; the settling
       run costs 1.41, 1.28 and 1.00 times its former CPU. On the unit-sink pump the signoff run
       of commit 057b527 judged lock at every corner on the criterion: 3.26, 3.02 and 4.23 ps,
       settled offsets -2.77, -2.81 and +3.16 ps, settled 694, 1018 and 362 ns after the release.
       Fixed.
   * - B1
     - The loop bench's align runs counted DIVPRE from 4 ns while the ring on the repaired bias
       starts at 3.5 to 5.5 ns and settles near 8 ns, so the closed runs started up to 7% fast
       and the twin without a step drifted 157.5, 922.7 and 189.5 ps.
     - High
     - Every window that counts or times a ring opens on the settled stretch that
       ``measure.oscillator.settled`` finds (4-period means within 0.1% of the run's last one).
       The align runs read it, repeat until the settled ring lies within 0.05% of 4 GHz, and
       the closed runs' reference and closing come after it. The loop bench takes the band that
       the calibration chooses.
     - Loop records: twin within 7.4 ps at tt (commit 0a65562, the calibration's band 1),
       12.0 ps at ss_hot (commit 22efa16) and 6.5 ps at ff_cold (commit 4c74287), count error 0
       and correction 1 at each. Tests of the settled measure with known decays, a drifting
       ring and garbled edges (``tests/test_measure_oscillator.py``). The signoff run of commit
       20c682b: twin within 7.4, 9.4 and 6.9 ps at tt, ss_hot and ff_cold, count error 0,
       correction 1, lock 6.27, 2.27 and 1.84 ps, 1.89 mW at tt (``doc/runs/signoff_table.md``).
       Fixed.
   * - B2
     - The bias's start is slew-limited: the ring reaches 0.1% of its frequency 9.0, 11.3 and
       8.3 ns after EN, while VBN at 90% passes at 3.9 to 6.7 ns.
     - Medium
     - The start is judged by the ring's settled stretch, at most 6 ns after EN. A comparator of
       VBP against VCTRL holds a push on the amplifier's output and a feed into the mirror diode
       until VBP is within about nVt ln 8 of VCTRL; IREF and its device are removed.
     - Bias records of commit 6f5028a: the ring settles 3.93, 3.59 and 4.41 ns after EN at tt
       (-40, 25, 125 °C), 4.43 and 4.84 ns at ss_hot and 4.15 and 3.92 ns at ff_cold (-40,
       125 °C), against 8.69 to 13.03 ns before the mend. Open: the range ends, 7.5 and 10.2 ns
       at ss -40 °C in trial runs (``signoff/pending``, bias-start-ends).
   * - B3
     - The model's ring sweep read the bias's recovery: at ff_cold, band 4 and VDD - VCTRL
       0.345 V the period stood 1.1% off for 3 ns, and the model bench failed there.
     - High
     - As B1: every ring run at a fixed VCTRL (vco bench, model, spur bench, ring seeds) is read
       from its settled stretch, its stop sized from the pilot points' settled times, and a run
       that does not settle fails.
     - Record ``ring_curves_ff_cold`` of commit e3998f6: every band measured, the latest ring
       settled at 3.13 ns. The model bench gives every row at ff_cold (record of commit a2cc860).
       vco records of commits 793639f and f7bd7e2: band margin 39.19, 29.31 and 33.19% at tt,
       ss_hot and ff_cold, within 0.2 points of the fixed windows. The signoff run of commit
       20c682b gives every model row at every corner. Fixed.
   * - B4
     - The bias loop's lag sits inside the PLL loop and the model left it out; a hand check gave
       2.2 dB of peaking at ss_hot and VDD - VCTRL 0.50 V.
     - High
     - The model bench measures VCTRL to VBP by AC with the ring and d2s loads at every preset
       level and fits one pole, which the edge-by-edge loop and the continuous-time check both
       carry. With it ss_hot read 1.5084 dB at VDD - VCTRL 0.468 V, so the calibration now
       prefers preset level 3 (the faster band on a tie) and keeps lock below the high-current
       end.
     - Model records of commits f3ed17f and a2cc860: peaking 1.377 / 1.397, 1.380 / 1.415 and
       1.368 / 1.454 dB (double-edge / fallback) at tt, ss_hot and ff_cold, bandwidth and
       settling met. A transient with the ring running at ss_hot and 0.50 V lags 14.9 and
       27.1° at 12.5 and 25 MHz against the pole's 16.2 and 30.1° (record ``lagcheck_ss_hot``).
       Logic bench case ``choice_prefers_level_three``, record ``logic_tt`` of commit 124a108.
       The signoff run of commit 20c682b: peaking 1.38 / 1.40, 1.38 / 1.41 and 1.37 / 1.45 dB,
       and the planted filter fault caught. Fixed.
   * - B5
     - pump_mismatch read 12.075% at ss_hot on the repaired bias, and the bias drove an unloaded
       IREF device.
     - High
     - The integral pump's fallback mode switches and the quarter reference's off switch in rvt,
       since each switch is one draw whose lvt leak moved every fallback integral current at
       ss_hot. Niref and the IREF port removed from the bias, the top level and the benches.
     - Pump seeds records: fallback integral UP at ss_hot 7.98% (from 10.30%), worst current
       9.35, 8.66 and 10.22% at tt, ss_hot and ff_cold; the pump bench passes every check at the
       three corners. Seeds record at ss_hot of commit 1c515be: pump_mismatch 8.86%,
       static_offset 14.59 ps. The signoff run of commit 20c682b: pump_mismatch 10.21, 8.86 and
       11.43% and static_offset 12.19, 14.59 and 10.88 ps at tt, ss_hot and ff_cold. Open:
       ff_cold's worst current keeps 0.57 points of margin and does not come from the switches'
       leak, and the pump bench's seed points hold old codes (``signoff/pending``,
       pump-seed-points).
