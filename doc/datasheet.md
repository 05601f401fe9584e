# Gusedge datasheet

Gusedge is a self-biased ring PLL for ASAP7 that makes a per-tile clock of 2.0 to 4.0 GHz in
steps of 0.5 GHz from a 250 MHz differential reference. Every figure here is from the schematic
(pre-layout, ideal R and C, a wire load on every net) or from the edge-by-edge model, and names
the run that made it. The logic's flow and the jitter estimate are not done yet; their rows stand open
in `signoff/pending`.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK, CLKB | in | 250 MHz differential reference, 48 to 52% duty, 50 ps edges (20 to 80%) |
| EN | in | bias generator and ring on |
| MODE_DE | in | 1: double-edge mode (500 MHz comparisons); 0: fallback (rising edges, 250 MHz) |
| BAND2..BAND0 | in | oscillator band; a higher code is a lower frequency |
| DIVM1..DIVM0, DIVS | in | divider ratio N = 2M + S with M = DIVM + 2 (see below) |
| ICPI4..ICPI0 | in | integral pump current, code × 0.40 µA (0.10 µA in fallback) at R = 4.77 kΩ, a V/R step that follows the filter's resistor |
| ICPP4..ICPP0 | in | proportional pump current, code × 0.40 µA at R = 4.77 kΩ, as ICPI |
| PRESET | in | 1: pumps off, VI and VP driven to the level chosen by PSEL |
| PSEL2..PSEL0 | in | preset level: VDD - VCTRL = 0.345 V (0, slowest) to 0.545 V (7, fastest) in eight equal steps |
| CKEN | in | output clock gate, glitch-free; CLKOUT stays low while CKEN is low |
| CLKOUT | out | output clock into 10 fF |
| DIVPRE | out | divider output before the fallback toggle, for the logic's counters |
| PHOK | out | high unless two successive comparisons exceed the window on the same side |

## Ratios

One table, `gusedge/codes.py`, holds the codes for both modes; the toggle stage adds ÷2 in
fallback mode.

| Output | N | DIVM | DIVS |
|---|---|---|---|
| 2.0 GHz | 4 | 00 | 0 |
| 2.5 GHz | 5 | 00 | 1 |
| 3.0 GHz | 6 | 01 | 0 |
| 3.5 GHz | 7 | 01 | 1 |
| 4.0 GHz | 8 | 10 | 0 |

DIVM = 11 is never set; the logic refuses it.

## Oscillator

The ring holds VDD - VCTRL, and its usable range is VDD - VCTRL = 0.37 to 0.50 V (VCTRL 0.20 to
0.33 V at tt). Eight bands cover the outputs, each about 1.9:1. On the vco bench every output sits
at least 18.37% of a span from its band's edges at every point of the supply and temperature
range that has been run, the least at fast transistors, 125 °C and 0.665 V (crossings records of
commit 812a8b6), and at least 20.34% at each corner's own supply at -40, 25 and 125 °C (signoff
run of commit c990d11). No record holds typical transistors away from 0.70 V, slow transistors at
0.735 V, or fast transistors at 0.665 V below 125 °C.

![Tuning curves at tt](plots/tuning_tt.png)

| Figure | tt 25 °C | worst of nine points |
|---|---|---|
| Band margin (vco bench) | 39.19% | 20.34% (ff_cold 125 °C) |
| Supply sensitivity at 4 GHz (vco bench) | 0.0509 %/% | 0.1365 %/% (tt 125 °C) |

These are from the signoff run of commit c990d11 (`make signoff-table`), whose nine points are the
three corners, each at its own supply, at -40, 25 and 125 °C, with 20 kΩ from each band bank's
node to VSS; the tuning plot above is from an earlier run, before those resistors. The band and
Kvco at 4 GHz at each corner are in the Loop section.

## Bias

The bias holds VBP, which drives the ring's load gates, at VCTRL, and sets VBN so that a copy of
the ring's stages (four stages' conducting side, loads diode-connected) carries at VBP = VCTRL
the current that the stages' loads carry at the low end of their swing. Its amplifier compares
VCTRL with that copy's own output, so the only error between them is the amplifier's offset
(512 pair units and 1024 mirror units, 0.76 mV sigma). The output sets a current that a mirror
feeds into a diode of tail units, which makes VBN a low-impedance node. The ring, the copy and
the amplifier are drawn as one-fin units.

| Figure (bias records of commit 6f5028a, the corner's own temperature) | tt | ss_hot | ff_cold |
|---|---|---|---|
| VBP - VCTRL at VDD - VCTRL 0.37 / 0.50 V | -0.85 / -0.10 mV | -0.79 / 2.12 mV | -0.98 / -0.50 mV |
| Loop gain at 100 kHz, 0.37 / 0.50 V | 41.1 / 36.8 dB | 34.1 / 21.0 dB | 43.3 / 42.7 dB |
| Unity-gain frequency, 0.37 / 0.50 V | 147 / 143 MHz | 106 / 39 MHz | 203 / 338 MHz |
| Phase margin, 0.37 / 0.50 V | 68.9 / 79.6° | 74.8 / 92.8° | 62.1 / 64.5° |
| Current with EN low | 0.05 µA | 0.52 µA | 0.03 µA |

From zero current, with EN rising and VCTRL at mid-range in band 0, the ring holds its final
frequency within 0.1% from the time below after EN (the same records, each corner at both ends
of the temperature range).

| Ring within 0.1% after EN | -40 °C | 25 °C | 125 °C |
|---|---|---|---|
| tt | 3.93 ns | 3.59 ns | 4.41 ns |
| ss_hot | 4.43 ns | | 4.84 ns |
| ff_cold | 4.15 ns | | 3.92 ns |

During start a comparator holds a push on the amplifier's output and a feed into its mirror
diode until VBP is within about 50 to 90 mV of VCTRL, so the output does not slew Cc on the
pair's tail current alone and the mirror does not sag while VBP is high.

At ss_hot and VDD - VCTRL 0.50 V the copy's tail and input devices are in triode, as the
ring's are there, so the loop's gain and bandwidth fall short of the 30 dB and 100 MHz that we
set for it. The 4 GHz output sits at 0.418 V at ss_hot, between the two ends.

Over seeds 1 to 30, with VCTRL held where the logic's counts put each output, the ring moves
by at most 3.04%, 3.03% and 4.16% (|mean| + 3σ) at tt, ss and ff over -40, 25 and 125 °C, and
each output keeps at least 18.00% (tt) and 15.92% (ff) of its band's span under that shift
(ring seeds records of commits 613640a and 65f3044). At ss some seeds' rings hold a balanced
state at VDD - VCTRL 0.50 V, so the ss margin under mismatch is not recorded.

## Loop

The loop is type II, third order, with two pumps. The integral pump charges C1 at VI, the
proportional pump drives VP, R joins them and C2 filters VP; both capacitors return to VDD.

| Element | Value (tt) |
|---|---|
| R | 4.77 kΩ |
| C1 | 50 pF |
| C2 | 0.81 pF |

With a ring gain of 20.3 GHz/V at 4 GHz and N = 8, 6.2 µA proportional and 5.6 µA integral
put the crossover at 11.4 MHz, the zero at 1.27 MHz (fc/9) and the pole at 42 MHz (3.7 fc), for
a phase margin of 68° (continuous-time calculation, `gusedge/loopfilter.py`). In fallback mode
(N = 16) 6.3 µA proportional and 1.3 µA integral give 6.0 MHz with the zero at fc/7.5. The
targets sit below the range's middle since the loaded ring at ss_hot takes a band whose codes
land high (Design failures, Loop model).

The logic sets the pump codes from the Kvco/N that its two outer-level counts give, so the loop
gain holds as the band, ratio and corner change. The model bench gives the closed loop's worst
case over the five ratios, duty 48, 50 and 52%, the four R and C combinations and each pump at
±12%, every wire load at 0.30 fF, with the ring following VCTRL through the bias's measured lag
(model bench records `doc/runs/model_CORNER.txt` of commit 2f5b902; the row without the lag is
from the records of commits a2cc860 and f3ed17f):

| Figure (model) | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Peaking, double-edge / fallback | ≤ 1.5 dB | 1.378 / 1.397 | 1.378 / 1.415 | 1.366 / 1.455 |
| Peaking without the bias's lag (for comparison) | | 1.33 / 1.38 | 1.28 / 1.37 | 1.33 / 1.44 |
| Bandwidth, double-edge | 12 to 25 MHz | 14.3 to 20.4 | 15.3 to 22.2 | 13.6 to 20.2 |
| Bandwidth, fallback | 6 to 12.5 MHz | 6.72 to 9.68 | 7.07 to 10.2 | 6.37 to 9.45 |
| Settling after an adjacent step, double-edge / fallback | ≤ 1.5 / 2.5 µs | 1.22 / 1.72 | 1.17 / 1.70 | 1.49 / 2.00 |

Among the bands that bracket a target, the calibration takes the one whose preset level lies
nearest level 3, the faster band on a tie. This keeps lock below the high-current end of the
usable range, where the bias's lag grows fast at ss_hot (Design failures, Loop model).

The bias's lag from VCTRL to VBP, with the ring and both d2s loads, fitted by one pole at each
level (model bench records above, AC):

| VDD - VCTRL | tt: 12 MHz, 25 MHz, -3 dB | ss_hot: 12 MHz, 25 MHz, -3 dB | ff_cold: 12 MHz, 25 MHz, -3 dB |
|---|---|---|---|
| 0.345 V | -5.1°, -10.6°, 188 MHz | -6.7°, -14.0°, 134 MHz | -3.8°, -7.9°, 265 MHz |
| 0.37 V | -4.1°, -8.6°, 231 MHz | -5.9°, -12.3°, 152 MHz | -2.8°, -5.9°, 346 MHz |
| 0.431 V | -2.9°, -6.1°, 324 MHz | -5.4°, -11.3°, 158 MHz | -1.7°, -3.6°, 551 MHz |
| 0.459 V | -2.9°, -6.0°, 323 MHz | -6.8°, -14.0°, 119 MHz | -1.5°, -3.1°, 619 MHz |
| 0.488 V | -3.7°, -7.6°, 239 MHz | -11.4°, -23.0°, 64 MHz | -1.6°, -3.2°, 602 MHz |
| 0.50 V | -4.6°, -9.5°, 183 MHz | -15.6°, -30.4°, 45 MHz | -1.7°, -3.6°, 542 MHz |
| 0.516 V | -6.8°, -14.1°, 112 MHz | -27.2°, -47.1°, 23 MHz | -2.3°, -4.8°, 408 MHz |
| 0.545 V | -52.9°, -69.8°, 9 MHz | -15.5°, -30.0°, 43 MHz | -6.5°, -13.3°, 120 MHz |

Above 0.50 V the AC operating point (the ring balanced, not running) loses its regulation: VBP
follows VCTRL with a static gain of 0.66 and 0.044 at ss_hot (0.516 and 0.545 V) and 0.46 at tt
(0.545 V). The calibration's lock points lie between 0.387 and 0.456 V at the three corners
(the model's choice over C x0.8 and x1.2 and every ratio, on the parameters of the records
above). A transient with the ring running at ss_hot and 0.50 V read a lag of 14.9° at 12.5 MHz and 27.1°
at 25 MHz, 1.3° and 3.0° less than the fitted pole (record `doc/runs/lagcheck_ss_hot.txt`).

Settling is timed with cocotb driving the RTL around the model, over every adjacent step in both
directions, at the worst duty, R/C combination, pump error and count phase that the model's own
sweep finds.

Closed loop on transistors at 4 GHz, double-edge mode (loop bench; the settling run has the ring
and dividers as one behavioural oscillator fitted to the oscillator bench at its corner, the
other runs are transistors throughout). The band, codes and preset level are the logic's, from
every band's counts at the two outer preset levels (signoff run of commit c990d11):

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Band, VCTRL for 4 GHz, Kvco | 1, 0.291 V, 20.5 GHz/V | 0, 0.243 V, 13.8 GHz/V | 4, 0.301 V, 24.9 GHz/V | oscillator bench inside the loop bench |
| Preset level, codes ICPI / ICPP | 2, 13 / 15 | 3, 23 / 25 | 3, 11 / 12 | the logic's functions |
| Settled after the release | 554 ns | 966 ns | 430 ns | settle |
| Lock error, settled offset | 6.27 ps, +6.02 ps | 2.27 ps, -2.04 ps | 1.84 ps, +0.90 ps | settle |
| Ring cycles per divider cycle | 8 over 21 cycles | 8 | 8 | transistor |
| Twin without the step, largest | 5.2 ps | 10.3 ps | 4.3 ps | transistor_nostep |
| Supply power | 1.89 mW | 1.51 mW | 3.13 mW | transistor_nostep |
| Model against transistors after the step | 0.45% | 5.45% | 1.54% | model and transistor |

At tt the answer to a 50 ps reference step falls from 49.2 to -4.2 ps over ten cycles, with VI
moving -67.7 µV. The transistor runs start from zero current: the bias starts itself and the
ring settles by about 15 ns, and short align runs then read its settled frequency before the
loop closes.

Power by block in lock at 4 GHz, double-edge mode, from the twin's own supply source for each
group of blocks over its last two reference cycles (same signoff run). The VBP buffer of the
repaired bias copies four ring stages, so the bias draws about as much as the ring:

| Block | tt | ss_hot | ff_cold |
|---|---|---|---|
| Reference path (ced, pgen, pmerge of both edges) | 0.064 mW | 0.040 mW | 0.103 mW |
| Divider pulse path (inverter, ced, pgen, pmerge) | 0.018 mW | 0.012 mW | 0.028 mW |
| Detector (pfd) | 0.008 mW | 0.007 mW | 0.010 mW |
| Charge pump (cp) | 0.126 mW | 0.097 mW | 0.173 mW |
| Loop filter clamps (lpf) | 0.002 mW | 0.002 mW | 0.003 mW |
| Bias with its VBP buffer | 0.789 mW | 0.637 mW | 1.349 mW |
| Ring | 0.772 mW | 0.631 mW | 1.328 mW |
| Dividers (d2s, presc23, swallow, toggle) | 0.042 mW | 0.032 mW | 0.057 mW |
| Output (d2s, outbuf, 10 fF load) | 0.066 mW | 0.053 mW | 0.085 mW |
| Total | 1.885 mW | 1.510 mW | 3.135 mW |

The settling run halts every 16 ns and ends once the pair-mean error has stopped drifting: the
drift over the last 32 comparisons must leave at most 1 ps of tail on the filter's zero,
R1·C1·Ip/(Ip + Ii) (126 ns at tt). A run that has not settled 3 R1·C1 after the slew fails. Lock
is the largest pair mean of that settled window, and the settled offset is its mean. With the
first pump (loop records of commits 5fb93b9, bc93d09 and 963c395) the runs settled at 730, 878
and 418 ns at tt, ss_hot and ff_cold, with a settled offset of -3.46, -2.84 and +3.02 ps and
lock at 3.79, 3.04 and 3.89 ps. On the repaired bias (loop records of commits 95d0154, 22efa16
and 4c74287) they settled at 606, 934 and 454 ns after the release, with settled offsets of
-2.43, -2.04 and +0.90 ps and lock at 2.93, 2.24 and 1.73 ps. Those records' transistor runs
held the twin within 9.2, 12.0 and 6.5 ps, drew 2.43, 1.51 and 3.13 mW and met the model within
3.59, 7.14 and 3.32% of the step. The run stopped at a fixed time before, and its 18.3 ps at tt was
the tail (Design failures, Loop and benches). The lock plot below is from the loop record at tt of
commit 0a65562, on the repaired bias and the calibration's band 1.

![Lock at tt](plots/lock_tt.png)

## Charge pump under mismatch

Each pump's UP sinks are one-fin units at 0.2 µA, two a code step, with every bit's units on one
shared resistor of 0.08 V. In fallback the integral sinks run at a quarter of that current on a
series resistor three times larger, which keeps their 0.08 V. A servo holds a replica of 64 DN
units into 128 sink units at VI, so UP matches DN at the operating VCTRL. The V/R references use
four times the devices of the first revision in every group. Every mode switch of the integral
pump is rvt, since an off switch's leak at 125 °C, one draw a switch, moves the fallback currents
as a whole. The pump bench's DC currents over
seeds 1 to 50 at the 4 GHz codes (records `doc/runs/pump_seeds_CORNER.txt`,
`make record-pump_seeds-CORNER`, every seed run) give, as |mean| + 3σ of each current's error
against the part without mismatch:

| Current | tt | ss_hot | ff_cold |
|---|---|---|---|
| Worst of the four, both modes (limit 12%) | 9.35% (double-edge proportional UP) | 8.66% (double-edge proportional UP) | 10.22% (double-edge proportional UP) |
| Fallback integral UP (limit 12%) | 8.57% | 7.98% | 8.39% |
| Nominal, double-edge integral / proportional (tt) | 6.72 / 7.57 µA | | |
| Nominal, fallback integral / proportional (tt) | 1.62 / 7.97 µA | | |

These are the pump's own bench (records of commits 935c8b3 and 9077cb1). The specification's
pump_mismatch and static_offset rows are judged by the spur bench's seeds, which hold the detector
and pumps with their draws over seeds 1 to 50 in both modes. Their records (`make
record-seeds-CORNER`, every seed run) of commit 25dfc96 at tt and ff_cold, on the first bias, and
of commit 1c515be at ss_hot, on the repaired bias, give:

| Figure, \|mean\| + 3σ | tt | ss_hot | ff_cold |
|---|---|---|---|
| Static offset, worse mode (limit 20 ps) | 11.37 ps | 14.59 ps | 10.73 ps |
| Largest pump error, both modes (limit 12%) | 9.63% | 8.86% | 11.27% |

## Register map

The control logic (`rtl/`, top `gusedge_ctrl`) is clocked by the reference. Its register port
is synchronous to CLK: a write takes effect at the edge that samples `we`, and `rdata` follows
`addr` one cycle later. After reset the logic starts the bias, counts every band at the two outer
preset levels (48-cycle windows), and locks at the request in force, which is 4 GHz in
double-edge mode unless another is written while the bias starts (the first 64 cycles).

| Address | Name | Bits | Access | Reset | Function |
|---|---|---|---|---|---|
| 0x0 | REQUEST | [3:0] RATIO, [4] MODE_DE | read, write | 0x18 | ratio N (4 to 8) and mode; a new ratio presets and confirms, a new mode calibrates again |
| 0x1 | DIVIDER | [1:0] DIVM, [2] DIVS | read, write | 0x02 | the same request as divider codes (N = 2 (DIVM + 2) + DIVS) |
| 0x2 | ICPI | [4:0] | read, write | 0x10 | integral pump code in use; a write replaces the calibrated code until the next calibration |
| 0x3 | ICPP | [4:0] | read, write | 0x10 | proportional pump code in use, as ICPI |
| 0x4 | BAND | [2:0] BAND, [6:4] PSEL | read | 0x07 | band and preset level in use |
| 0x5 | STATUS | [0] LOCK, [1] NO_BAND, [2] REF_LOST, [3] CAL_DONE, [4] REFUSED, [5] CLOSE_FAILED | read; write 1 to bit 4 clears REFUSED | 0x00 | see below |

Other addresses read 0 and ignore writes. A write is refused, leaves every register and output
as it was and sets REFUSED when it asks for a ratio outside 4 to 8, DIVM = 3, N = 9 (DIVM = 2
with DIVS = 1), a pump code of 0, or sets a bit above the field.

| Status bit | Set | Cleared |
|---|---|---|
| LOCK | every 16-cycle count is 32 ± 1 and PHOK has stayed high for 32 comparisons | a count misses, or PHOK is low for 8 cycles |
| NO_BAND | no band's outer counts bracket the request; the loop stays open with PRESET high and CKEN low | the next request |
| REF_LOST | the watchdog saw no reference edge for 63 DIVPRE cycles; PRESET is forced and CKEN closed at once, EN stays high | 16 reference cycles after the reference returns |
| CAL_DONE | the band table of the mode in force is complete | a mode change or reset |
| REFUSED | a refused write | a write of 1 to bit 4 |
| CLOSE_FAILED | three closes in a row ended without lock; the sequencer stops retrying and holds PRESET high and CKEN low | a request for another ratio or mode, or reset |

CKEN opens only in lock and closes before any band, level, divider or mode change. A loss of
lock, or the reference's return, presets the chosen level and confirms it with one 16-cycle
count before the loop closes again. A close that has not locked after 512 cycles presets and
confirms again in the same way, and after three such closes in a row the sequencer gives up and
sets CLOSE_FAILED, as a static phase offset beyond PHOK's window would make it do.

## Area

C1 and C2 together are 50.8 pF, about 5100 µm² at 10 fF/µm². The area of the rest is reported
with the layout step.
