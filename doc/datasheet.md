# Gusedge datasheet

Gusedge is a self-biased ring PLL for ASAP7 that makes a per-tile clock of 2.0 to 4.0 GHz in
steps of 0.5 GHz from a 250 MHz differential reference. Every figure here is from the schematic
(pre-layout, ideal R and C, 0.15 fF on every net) or from the edge-by-edge model, and names the
run that made it. The spur and mismatch benches, the logic's flow and the jitter estimate are not
built yet; their rows stand open in `signoff/pending`.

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
0.33 V at tt). Eight bands cover the outputs, each about 1.9:1, and every output sits 21% of a
span or more from its band's edges at every corner and temperature (vco bench).

![Tuning curves at tt](plots/tuning_tt.png)

| Figure | tt 25 °C | worst of nine points |
|---|---|---|
| Band margin (vco bench) | 38.58% | 21.62% (ff_cold 125 °C) |
| Supply sensitivity at 4 GHz (vco bench) | 0.0023 %/% | 0.122 %/% (ss_hot -40 °C) |
| Band and Kvco at 4 GHz (loop bench's oscillator runs) | band 2, -17.7 GHz/V | |

These are from the signoff run of commit dc71620 (`doc/runs/signoff_table.md`), with 20 kΩ from
each band bank's node to VSS. The tuning plot above is from an earlier run, before those
resistors.

## Loop

The loop is type II, third order, with two pumps. The integral pump charges C1 at VI, the
proportional pump drives VP, R joins them and C2 filters VP; both capacitors return to VDD.

| Element | Value (tt) |
|---|---|
| R | 4.77 kΩ |
| C1 | 50 pF |
| C2 | 0.81 pF |

With the ring's 20.3 GHz/V at 4 GHz (band 1) and N = 8, pump currents of 6.5 µA each put the
crossover at 12.0 MHz, the zero at 1.33 MHz (fc/9) and the pole at 42 MHz (3.5 fc), for a phase
margin of 68° (continuous-time calculation, `gusedge/loopfilter.py`). In fallback mode (N = 16)
6.9 µA proportional and 1.5 µA integral give 6.5 MHz with the zero at fc/8.

The logic sets the pump codes from the Kvco/N that its two outer-level counts give, so the loop
gain holds as the band, ratio and corner change. The model bench gives the closed loop's worst
case over the five ratios, duty 48, 50 and 52%, the four R and C combinations and each pump at
±12% (model bench records `doc/runs/model_tt.txt`, `model_ss_hot.txt`, `model_ff_cold.txt`):

| Figure (model) | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Peaking, double-edge / fallback | ≤ 1.5 dB | 1.29 / 1.29 | 1.33 / 1.34 | 1.30 / 1.32 |
| Bandwidth, double-edge | 12 to 25 MHz | 15.1 to 21.1 | 14.5 to 23.0 | 14.9 to 20.7 |
| Bandwidth, fallback | 6 to 12.5 MHz | 7.56 to 10.5 | 7.11 to 11.4 | 7.45 to 10.8 |
| Settling after an adjacent step, double-edge / fallback | ≤ 1.5 / 2.5 µs | 0.98 / 1.48 | 1.10 / 1.63 | 1.14 / 1.68 |

Settling is timed with cocotb driving the RTL around the model, over every adjacent step in both
directions, at the worst duty, R/C combination, pump error and count phase that the model's own
sweep finds.

Closed loop on transistors at 4 GHz, double-edge mode (loop bench; the settling run has the ring
and dividers as one behavioural oscillator fitted to the oscillator bench at its corner, the
other runs are transistors throughout). The codes and the preset level are the logic's:

| Figure | tt (`doc/runs/loop_tt.txt`, commit 994cccd) | Run |
|---|---|---|
| Band, VCTRL for 4 GHz, Kvco | 2, 0.252 V, 17.7 GHz/V | oscillator bench inside the loop bench |
| Preset level, codes ICPI / ICPP | 4, 20 / 20 | the logic's functions |
| Ring cycles per divider cycle | 8, over 21 cycles | transistor |
| Answer to a 50 ps reference step, 10 cycles later | 48.5 to -4.7 ps, VI -82.9 µV | transistor against transistor_nostep |
| Twin without the step | +5.5 to +9.4 ps, largest 10.2 ps (bench bound 20 ps) | transistor_nostep |
| Supply power | 1.30 mW | transistor_nostep |
| Model against transistors after the step | 3.84% of the step | model and transistor |

The settling run of that record lasted 0.3 µs and was released 11 mV from lock, and its error
still read 64 ps at the end (lock error 114 ps), with a tail of about 105 ns. The run now lasts
twice the integral pump's slew from the level plus 1.5 times R1*C1 after the release: in the
signoff run of commit dc71620 it ran to 559 ns at tt, settled 354 ns after the release and held
9.95 ps (static offset -6.1 ps); at ss_hot it ran to 788 ns and held 12.3 ps, and at ff_cold to
369 ns and held 11.6 ps. The lock plot below is from an earlier record, on the pump before its
V/R reference.

![Lock at tt](plots/lock_tt.png)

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
| 0x5 | STATUS | [0] LOCK, [1] NO_BAND, [2] REF_LOST, [3] CAL_DONE, [4] REFUSED | read; write 1 to bit 4 clears REFUSED | 0x00 | see below |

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

CKEN opens only in lock and closes before any band, level, divider or mode change. A loss of
lock, or the reference's return, presets the chosen level and confirms it with one 16-cycle
count before the loop closes again.

## Area

C1 and C2 together are 50.8 pF, about 5100 µm² at 10 fF/µm². The area of the rest is reported
with the layout step.
