Design review
=============

The plan was reviewed twice by reading, by reviewers who had no part in it. Each finding below
gives its failing case, how severe it is, the fix, and the run or test that now covers it. R1 to
R10 come from the first review of the plan; C1 to C6 from the second, which worked cases through
the revised plan. Figures name the run that made them. A finding whose part is not built yet is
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
       within ±10% by calibration.
     - Continuous-time check in ``gusedge/loopfilter.py`` with the ring's measured 20.3 GHz/V
       (band 1, tt, vco bench): over the four R/C corners and ±10% gain, 1.32 dB peaking and
       12.5 to 23.9 MHz double-edge, 1.41 dB and 6.1 to 12.0 MHz fallback. The model's rows wait
       for the edge-by-edge model (open).
   * - R2
     - Pump current scaled with N counts the ratio twice: 8.3 MHz bandwidth and 2.0 dB peaking at
       2.0 GHz.
     - High
     - Pump codes from mode, ratio and the band's measured Kvco.
     - The loop bench sets ICPI and ICPP from the Kvco and Iref that the vco bench measures at
       its corner. Calibration by the logic waits for the logic (open).
   * - R3
     - At 48% duty the per-comparison error alternates ±40 ps in lock, so a per-comparison 20 ps
       criterion never holds.
     - High
     - Phase error is the mean of each rising/falling comparison pair.
     - ``measure/phase.py`` (``double_edge``) with its tests; the loop bench's lock figure is
       the largest pair mean over the last 32 comparisons. Settling at 48 and 52% duty waits for
       the model (open).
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
       toward lock. A whole recovery to lock from a clamp is left to the model (open).
   * - R6
     - M = 4, S = 1 or the spare DIVM code make ratios outside 4..8 that the search accepts.
     - Medium
     - One code table (``gusedge/codes.py``); the logic refuses other codes.
     - Divider bench: every count is exactly N for N = 4..8 at tt, ss_hot and ff_cold, with the
       codes read from the table; the prescaler works to 28.2 GHz at tt against the ring's 7.9 GHz
       in band 0 at VCTRL 0.1 V. The logic's refusal waits for the logic (open).
   * - R7
     - Counts accepted at 2W ± 1 hide a beat that slips a cycle each window.
     - High
     - PHOK joins the count in the lock detector.
     - Refpath bench (``pfd`` runs): PHOK low for a steady +60 and -60 ps error and for the
       divider leading by 300 ps, high in lock, at tt, ss_hot and ff_cold. The lock detector waits
       for the logic (open).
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
     - Geometric bands, windows of 16 cycles, nearest of three taps.
     - Waits for the logic and the model (open).
   * - R10
     - The duty spur is an impulse train whose fundamental is 0.04 Icp, 5 to 8 dB above the first
       budget.
     - Medium
     - Pole at or below 3.5 fc, budget -36 dBc, judged at 48, 50 and 52% duty.
     - Waits for the spur bench (open).
   * - C1
     - Calibration measures Kvco but not the pump current, and the pumps copy the ring's bias
       current, so Icp rises about 1.5 times at ff_cold and the bandwidth passes 25 MHz.
     - High
     - Calibrate the product Icp·Kvco/N, with the bias current estimated at the target.
     - Not built yet: the calibration is part of the logic and the model (open).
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
     - Not built yet: band search is part of the logic (open).
   * - C5
     - The tile sees an overspeed clock during every band search, since the output buffer has no
       enable.
     - High
     - A glitch-free gate in outbuf (port EN, top-level port CKEN), closed by the sequencer
       before preset and opened after lock.
     - Divider bench: no short or runt pulse and no pulse while disabled at tt, ss_hot and
       ff_cold. The sequencer's use of it waits for the logic (open).
   * - C6
     - DIVM holds 0 to 3 but 4 GHz needs M = 4, and no encoding is defined.
     - High
     - DIVM holds M - 2; one table of N against DIVM and DIVS in ``gusedge/codes.py``.
     - Divider bench reads its codes from that table: exact counts for N = 4..8. Fixed; the
       logic will read the same table.
