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
reason for each device's size beside it. Nothing analog is drawn on ASAP7, so the layout step
puts the limits file's `cwire_layout` (0.30 fF, twice the schematic's `cwire`) on every local
net of every block and bench deck. `spice/top.sp` connects them and `spice/ring.sp` holds
the four-stage ring; both are parent levels that decks include. `spice/behav/` holds a
behavioural stand-in for each block with the same name and ports. The control logic
(`gusedge_ctrl`, SystemVerilog in `rtl/`) is clocked by the reference: it starts the bias, counts
every band at the two outer preset levels, presets VCTRL, sets the pump codes from the counted
Kvco/N, closes the loop and opens the output gate only in lock. `gusedge/cal.py` is the Python
mirror of its arithmetic, so benches and model use exactly the logic's choices. `model/` is the
edge-by-edge loop model (numpy, scipy, numba), whose parameters come from block runs at each
corner. Its ring follows VCTRL through the bias's own loop, a pole measured at each preset level.

## Results

Figures are from the schematic (pre-layout) or the model, as the table says, with every wire load
at the layout step's 0.30 fF. "Signoff run" is `signoff run signoff/gusedge.toml`, CI's own
command; its table for a commit is recorded by `make signoff-table` in `doc/runs/signoff_table.md`.
Rows not met or not built stand in `signoff/pending`, which CI prints. Every figure below is from
the signoff run of commit c990d11 (clean clone, `bash .ci/run`, SIGNOFF OPEN), in which every
row of the specification that is built is met at every corner on the repaired bias (the VBP
buffer inside the amplifier's loop). `doc/wires.md` (`make wires`) gives every row's figure and
margin at 0.15 and 0.30 fF from the signoff runs of commits e316dee and ba35b18 (the first pump).

| Row | Limit | tt | ss_hot | ff_cold | From |
|---|---|---|---|---|---|
| band_margin (worst of -40, 25, 125 °C) | ≥ 10% | 33.77% | 29.32% | 20.34% | vco bench |
| supply_sensitivity (worst of -40, 25, 125 °C) | ≤ 0.3 %/% | 0.137 | 0.095 | 0.064 | vco bench |
| lock (largest pair-mean error of the settled window) | ≤ 20 ps | 6.27 ps | 2.27 ps | 1.84 ps | loop bench, run settle |
| settled offset (mean of that window) | | +6.02 ps | -2.04 ps | +0.90 ps | loop bench, run settle |
| loop_count | 0 | 0 | 0 | 0 | loop bench, run transistor |
| loop_correction | 1 | 1 | 1 | 1 | loop bench, runs transistor and transistor_nostep |
| twin without the step (bench bound) | ≤ 20 ps | 5.2 ps | 10.3 ps | 4.3 ps | loop bench, run transistor_nostep |
| power at 4 GHz | ≤ 12 mW | 1.89 mW | 1.51 mW | 3.13 mW | loop bench, run transistor_nostep (tt judged) |
| model_agreement (50 ps step, ten cycles) | ≤ 20% | 0.45% | 5.45% | 1.54% | loop bench, model against the transistor runs |
| peaking, double-edge / fallback | ≤ 1.5 dB | 1.38 / 1.40 | 1.38 / 1.415 | 1.37 / 1.45 | model bench, with the bias's lag |
| bandwidth, double-edge | 12 to 25 MHz | 14.3 to 20.4 | 15.3 to 22.2 | 13.6 to 20.2 | model bench |
| bandwidth, fallback | 6 to 12.5 MHz | 6.72 to 9.68 | 7.07 to 10.2 | 6.37 to 9.45 | model bench |
| settling after an adjacent step, double-edge / fallback | ≤ 1.5 / 2.5 µs | 1.22 / 1.72 | 1.17 / 1.70 | 1.49 / 2.00 | model bench, cocotb driving the RTL around the model |
| logic_failures, reset_unknowns | 0, 0 | 0, 0 | | | logic bench (RTL in Icarus around the model) |
| ref_skew (\|mean\| + 3σ over 200 seeds) | ≤ 8 ps | 4.48 ps | 5.08 ps | 4.10 ps | refskew bench |
| spur, double-edge / fallback (worst of 48, 50, 52% duty) | ≤ -30 / -35 dBc | -41.8 / -65.2 | -44.6 / -71.3 | -39.2 / -66.0 | spur bench |
| static_offset (\|mean\| + 3σ, worse mode) | ≤ 20 ps | 12.19 ps | 14.59 ps | 10.88 ps | spur bench's 50 seeds |
| pump_mismatch (worst current of both modes) | ≤ 12% | 10.21% | 8.86% | 11.43% | as static_offset |
| jitter, flow rows | | open | | | not built yet (`signoff/pending`) |

The crossover targets sit at 11.4 and 6.0 MHz, below the middle of the bandwidth ranges, since at
ss_hot the loaded ring's band lands its codes high (Design failures, Loop model). The calibration
prefers preset level 3, which keeps lock below the high-current end of the usable range, where
the bias's own loop lags most at ss_hot (Design failures, Loop model). Power by block at 4 GHz is
in the datasheet.

The loop bench runs two forms, since the whole transistor loop takes over 30 minutes a corner.
Run `settle` holds every block on transistors except the ring and the dividers, which are one
behavioural oscillator fitted to the oscillator bench at that corner. It starts in PRESET at the
level and codes that the logic's functions choose after their confirming counts, with the pump
at its own PRESET operating point, holds PRESET for the 16-cycle confirming count, releases it
and runs until it has settled: it halts every 16 ns, and ends once the pair-mean error's drift
over the last 32 comparisons leaves at most 1 ps of tail on the filter's zero (Acceptance
criteria, Settled lock). A run that has not settled 3 R1*C1 after the slew fails the bench. Runs `transistor` and `transistor_nostep` are every block on transistors, with the
pump started at its idle operating point. Short align runs with the pumps at code 0 come first.
Each reads the ring only over its settled stretch, after the bias's start from zero current,
and they repeat until one puts the ring within 0.05% of 4 GHz. The first starts its reference on
its own divider's predicted edges, so the pumps' floor current does not lift VCTRL, and two runs
of 25 ns have sufficed at every corner (loop records of commits e14668b, b642b32 and ed467f9).
The closed runs repeat that run with the reference on its divider's edges, close the loop and
follow ten reference cycles, one run with a 50 ps reference step and its twin without. They run
beside the settling run. The bench fails a corner whose ring does not settle, or whose twin
leaves 20 ps.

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
time. The clean-clone run of commit c990d11, alone on 8 cores, took 58.3 minutes (3495 s:
signoff's rows 3032 s, its three planted faults 438 s, all caught) and 26,439 s of CPU, inside
the 60-minute bound by less than two minutes and twice the 30-minute aim. Its longest chain is
the loop bench at ss_hot (2056 s, started 14.4 minutes in), whose settling run settles 966 ns
after the release; the spur bench's seeds, which run at the lowest priority beside the loop
benches, end 2 minutes after it. The run of commit 20c682b took 65.7 minutes and 28,237 s of CPU.

Other targets: `make vco`, `make divider`, `make refpath`, `make pump`, `make refskew`,
`make spur` (one bench at `CORNER=tt|ss_hot|ff_cold`), `make tables` (the gm/ID and delay tables
in `tables/`), `make plots`, `make loop-full` (the whole transistor loop, hours on one core,
recorded in `doc/runs/`) and `make wires` (`doc/wires.md`, each row's figure and margin at the
two wire loads, from two recorded signoff runs' values, by `tools/wires.py`).

Recorded runs go to `doc/runs/`, failures too, each with a first line naming the command that
wrote it:

| Target | Record | Cost |
|---|---|---|
| `make records` | every `record-divider-CORNER`, `record-refpath-CORNER` and `record-model-CORNER` below | |
| `make record-divider-CORNER` | `divider_CORNER.txt` | about 11 CPU-minutes a corner |
| `make record-refpath-CORNER` | `refpath_CORNER.txt` | 8 to 12 CPU-minutes a corner with one job (`REFPATH_JOBS=1`) |
| `make record-pump-CORNER` | `pump_CORNER.txt` | 20 to 33 CPU-minutes a corner, 20 to 33 minutes with `PUMP_WORKERS=1` (records of commits 1c515be, 1aacda4 and 28e3a8d) |
| `make record-pump_seeds-CORNER` | `pump_seeds_CORNER.txt`, the four pump currents of both modes over seeds 1 to 50 from DC operating points | 7 to 17 CPU-minutes a corner, one process |
| `make record-model-CORNER` | `model_CORNER.txt` | 558 to 743 s of CPU a corner, 5 to 6 minutes on two cores (records of commit 2f5b902) |
| `make record-lagcheck-CORNER` | `lagcheck_CORNER.txt`, the model's bias lag at VDD - VCTRL 0.50 V checked by a transient with the ring running | about 200 s of CPU |
| `make record-loop-CORNER` | `loop_CORNER.txt` (tt also draws `doc/plots/lock_tt.png`) | 20 to 25 minutes of wall time and 2960 to 3680 s of CPU a corner with `LOOP_JOBS=2` on a loaded machine (records of commits e14668b, b642b32 and ed467f9) |
| `make record-refskew-CORNER` | `refskew_CORNER.txt`, skew over seeds 1 to 200 | 6 to 9 CPU-minutes a corner, 3 to 5 minutes on two cores |
| `make record-spur-CORNER` | `spur_CORNER.txt`, spurs at three duties and both modes, then the 50 seeds' charge balance | 19 to 55 CPU-minutes a corner in the records; at tt and ss_hot they stopped at a seed whose operating point failed, and the ff_cold run was stopped at 30 minutes among failing seeds |
| `make record-seeds-CORNER` | `seeds_CORNER.txt`, the spur bench's 50 seeds alone: both modes' DC currents at held detector states and the on-time charge balance | 1142 to 1915 s of CPU and 10 to 17 minutes a corner with `SEED_JOBS=2` on a loaded machine (records of commit 4f5b33c) |
| `make record-vco-CORNER` | `vco_CORNER.txt`, the vco bench at tt, ss_hot or ff_cold: band margin, supply sensitivity, the bias's figures and the latest settled ring | 188 to 206 s of CPU a corner, one process (records of commits 793639f and f7bd7e2) |
| `make record-ring_curves-CORNER` | `ring_curves_CORNER.txt`, the model's ring sweep alone at the corner's capacitor scale, with each run's latest settled ring | 170 to 190 s of CPU, one process (records of commits e3998f6 and 7193d1d) |
| `make record-spur_ring-CORNER` | `spur_ring_CORNER.txt`, the spur bench's ring runs alone: band, counts, VCTRL for 4 GHz and Kvco | 103 to 170 s of CPU and 57 to 99 s of wall time a corner on two processes (records of commits ac252da, 2d41ae0 and 794bb2d) |
| `make record-bias-CORNER` | `bias_CORNER.txt`, the bias with the ring as its load: VBP against VCTRL, the regulation loop's gain, unity-gain frequency and phase margin, each device's headroom at both ends of the usable range, and the start (EN to the ring within 0.1%), at -40 and 125 °C and, at tt, 25 °C | 80 s of CPU at ss_hot and ff_cold, 140 s at tt |
| `make ring-seeds` | `ring_seeds_CORNER.txt`, the oscillator over seeds 1 to 30 at 2.0 and 4.0 GHz at -40, 25 and 125 °C: each output's 3σ shift and band margin under mismatch | 3508 to 3856 s of CPU a corner on one job (ring seeds records of commit dc2f98b; their wall time of about 2 hours includes 66 minutes held stopped while a CI run had the machine) |
| `make crossings` | `BENCH_CROSSING.txt` for the vco, divider, refpath and pump benches at the four crossings of `benches/crossings.toml` (slow and cold, fast and hot at 0.665 V, passives -20% at ss and +20% at ff) | about two hours on two cores |
| `make record-logic` | `logic_tt.txt` | about 2 CPU-minutes |
| `make flow`, then `make record-flow` | `flow.txt`, the logic through the stock OpenROAD flow for asap7 (`tools/flow.sh`, run folder `/tmp/flow/orfs`): cells, area, each stage's time, route violations and slack by corner; `make record-flow-generic` gives `flow_generic.txt`, the generic synthesis's cell count | 17.2 minutes and 2668 s of CPU on 4 cores (record of commit 87f14e0); the flow's `make lvs` fails as installed and is not called |
| `make signoff-table` | `signoff_table.md` and `signoff_values.csv`, the table and values of the last `make signoff` (`SIGNOFF_RECORD=NAME` for another name) | none |

`make logic-params` measures the model's parameters at tt again into
`tests/cases/logic_model_params.json`, which the logic bench reads (about 9 CPU-minutes).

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

- `doc/datasheet.md`: ports, register map, operating point, loop filter and measured figures
- `doc/design_review.rst`: the design review's findings and the runs that answer them
- `doc/failures.md`: design failures met, with cause and fix
