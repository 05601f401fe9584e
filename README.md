# Gusedge

Gusedge is a self-biased ring PLL for ASAP7 that clocks one tile of an AI accelerator at 2.0,
2.5, 3.0, 3.5 or 4.0 GHz from a 250 MHz differential reference, at 0.7 V ±5% from -40 to 125 °C.
Its reference path makes a pulse on both edges of the reference, so the detector compares at
500 MHz (double-edge mode); a fallback mode compares on rising edges only, at 250 MHz.

```
 CLK,CLKB ─► ced_r ─► pgen_r ─┐
             ced_f ─► pgen_f ─┴► pmerge ─REFP─► pfd ─UP/DN─► cp ─VI,VP─► lpf ─VCTRL─► bias ─VBP,VBN─► ring
                                                 │PHOK                                                  │
 DIVP ◄─ pmerge_d ◄─ pgen_d ◄─ ced_d ◄─ DIV ◄─ toggle ◄─ swallow ◄─ presc23 ◄─ d2s ◄──────────────────────┤
                                                 DIVPRE ──► logic            CLKOUT ◄─ outbuf ◄─ d2s ◄────┘
```

Every analog block is a hand-written SPICE subcircuit in `spice/`, one block a file, with the
reason for each device's size beside it. `spice/top.sp` connects them and `spice/ring.sp` holds
the four-stage ring; both are parent levels that decks include. `spice/behav/` holds a
behavioural stand-in for each block with the same name and ports. The control logic, the
edge-by-edge model and the remaining benches are not built yet (see `signoff/pending`).

## Results

Figures are from the schematic (pre-layout). Each names its bench and run; "signoff run" is
`signoff run signoff/gusedge.toml` on this commit, CI's own run.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| band_margin (worst of -40, 25, 125 °C) | ≥ 10% | 37.56% | 27.43% | 21.58% | vco bench, signoff run |
| supply_sensitivity (worst of -40, 25, 125 °C) | ≤ 0.3 %/% | 0.059 | 0.036 | 0.079 | vco bench, signoff run |
| lock (pair-mean error, last 32 comparisons) | ≤ 20 ps | 6.72 ps | 5.37 ps | no figure | loop bench, run settle, signoff run |
| loop_count | 0 | 0 | 0 | no figure | loop bench, run transistor, signoff run |
| loop_correction | 1 | 1 | 1 | no figure | loop bench, runs transistor and transistor_nostep (judged from the signoff run's waveforms) |
| power at 4 GHz | ≤ 12 mW | 1.157 mW | | | loop bench, run transistor_nostep, signoff run |
| ref_skew, spur, peaking, bandwidth, settling, jitter, model_agreement | | open | open | open | not built yet (signoff/pending) |
| logic_failures, reset_unknowns, flow rows | | open | | | not built yet (signoff/pending) |

The loop bench runs two forms, since the whole transistor loop takes over 30 minutes a corner
(about 505 time points and 11 s of CPU a nanosecond at tt, so 0.4 µs of settling is about 202,000 points and 72 minutes on one core; signoff run). Run `settle` holds every block on transistors except the ring and the dividers,
which are one behavioural oscillator fitted to the oscillator bench at that corner; it starts from
preset codes and the VCTRL for 4 GHz with the reference's own phase error and runs 0.4 µs. Run
`transistor` is every block on transistors: after two short runs that put the ring on 4 GHz
and the reference on the divider's edges, the loop closes, and ten reference cycles after a
50 ps reference step are compared with the same run without the step. At ff_cold the settling
run stops with 'timestep too small' at the reference comparators, so the bench gives no figures
there yet; that and every row not built yet stand in `signoff/pending`, which CI prints.

## Use

The main job, the loop at the typical corner with its table and lock plot
(`doc/plots/lock_tt.png`), on a fresh machine too:

    make loop

Both `make loop` and `make test` first run `make setup`, which installs the Python packages in
`requirements.txt` and, through apt-get, Icarus Verilog where `iverilog` is missing. It prints
nothing when everything is there. ngspice and `signoff` can't be installed by it, so it stops
with a message when either is missing.

The tests, which is what CI runs (`signoff run signoff/gusedge.toml`, the open list and pytest):

    make test

CI itself is `bash .ci/run`, which installs what it needs, runs `make test` and prints its wall
time.

Other targets: `make vco`, `make divider`, `make refpath`, `make pump` (one bench at
`CORNER=tt|ss_hot|ff_cold`), `make tables` (the gm/ID and delay tables in `tables/`),
`make plots`, and `make loop-full` (the whole transistor loop, hours on one core, recorded in
`doc/runs/`).

Recorded runs go to `doc/runs/`, failures too, each with a first line naming the command that
wrote it:

| Target | Record | Cost on one core |
|---|---|---|
| `make records` | every `record-divider-CORNER` and `record-refpath-CORNER` below | |
| `make record-divider-CORNER` | `divider_CORNER.txt` | about 11 minutes a corner |
| `make record-refpath-CORNER` | `refpath_CORNER.txt` | about 14 minutes a corner, 8 on two cores |
| `make signoff-table` | `signoff_table.md`, the table of the last `make signoff` on this commit | none |

A refpath run keeps two ngspice processes busy, so run the records without `-j` on a shared
machine.

## Tools

The project needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model under `$PDK_ROOT`, Python 3.11
with the packages in `requirements.txt` (numba for the model, cocotb for the logic bench),
Icarus Verilog, and `signoff`, the project's sign-off command, which must be installed on the
machine. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is on the open list in `signoff/pending`, so the run is not
signed off.

## Documents

- `doc/datasheet.md`: ports, operating point, loop filter and measured figures
- `doc/design_review.rst`: the design review's findings and the runs that answer them
- `doc/failures.md`: design failures met, with cause and fix
