# Gusedge datasheet

Gusedge is a self-biased ring PLL for ASAP7 that makes a per-tile clock of 2.0 to 4.0 GHz in
steps of 0.5 GHz from a 250 MHz differential reference. Every figure here is from the schematic
(pre-layout, ideal R and C, 0.15 fF on every net) and names the run that made it. The control
logic, the edge-by-edge model, the spur and mismatch benches are not built yet; their rows stand
open in `signoff/pending`.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK, CLKB | in | 250 MHz differential reference, 48 to 52% duty, 50 ps edges (20 to 80%) |
| EN | in | bias generator and ring on |
| MODE_DE | in | 1: double-edge mode (500 MHz comparisons); 0: fallback (rising edges, 250 MHz) |
| BAND2..BAND0 | in | oscillator band; a higher code is a lower frequency |
| DIVM1..DIVM0, DIVS | in | divider ratio N = 2M + S with M = DIVM + 2 (see below) |
| ICPI4..ICPI0 | in | integral pump current, code × Iref/16 plus about 1 µA of floor |
| ICPP4..ICPP0 | in | proportional pump current, code × Iref/16 plus about 1 µA of floor |
| PRESET | in | 1: pumps off, VCTRL driven to the tap chosen by PSEL |
| PSEL1..PSEL0 | in | preset tap: 00 low, 01 middle, 10 high (11 middle) |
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
0.33 V at tt). At tt the eight bands span 0.945 to 6.73 GHz, each about 1.9:1, and every output
sits 45% of a span or more from its band's edges (vco bench, tt 25 °C).

![Tuning curves at tt](plots/tuning_tt.png)

| Figure (vco bench) | tt 25 °C | worst of nine points |
|---|---|---|
| Band margin | 45.05% | 21.58% (ff_cold 125 °C) |
| Supply sensitivity at 4 GHz | 0.023 %/% | 0.079 %/% (ff_cold 125 °C) |
| Kvco at 4 GHz (band 1) | -20.2 GHz/V | |
| Ring and bias power at 4 GHz | 0.90 and 0.096 mW | |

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

Closed loop at 4 GHz, double-edge mode (loop bench, signoff run; the settling run has the ring and
dividers as one behavioural oscillator fitted to the oscillator bench at its corner, the other
runs are transistors throughout):

| Figure | tt | ss_hot | Run |
|---|---|---|---|
| Band, VCTRL for 4 GHz, Kvco | 1, 0.269 V, 20.2 GHz/V | 0, 0.203 V, 12.4 GHz/V | oscillator bench inside the loop bench |
| Pump codes ICPI / ICPP (Iref) | 8 / 8 (10.6 µA) | 14 / 14 (10.7 µA) | from the nominal filter and the measured Kvco |
| Settled within 20 ps, from the start | 118 ns | 210 ns | settle |
| Lock error, last 32 comparisons | 6.72 ps | 5.37 ps | settle |
| Ring cycles per divider cycle | 8, over 21 cycles | 8, over 21 cycles | transistor |
| Answer to a 50 ps reference step, 10 cycles later | 48.8 to -4.2 ps, VI -0.065 mV | 48.9 to -5.2 ps, VI -0.073 mV | transistor against transistor_nostep |
| Supply power | 1.157 mW | 1.023 mW | transistor_nostep |

The error left after settling is a static phase offset between the detector's inputs; its share
from the detector, the pumps and the two pulse paths is not measured yet. At ff_cold the
settling run does not finish yet (see the failures).

![Lock at tt](plots/lock_tt.png)

## Area

C1 and C2 together are 50.8 pF, about 5100 µm² at 10 fF/µm². The area of the rest is reported
with the layout step.
