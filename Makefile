SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/gusedge.toml

.PHONY: all loop test signoff pytest pending tables vco divider refpath pump behav model loop-full release plots clean

all: loop

# MAIN JOB: the loop at typical, its table and the lock plot
loop:
	$(PYTHON) benches/loop.py --corner $(CORNER) $(if $(filter tt,$(CORNER)),--plot doc/plots/lock_tt.png)

# SET-UP: packages that the benches, the model and the logic bench import
.PHONY: setup
loop: setup

setup:
	@$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@command -v ngspice >/dev/null || { echo "setup: ngspice 45 is missing and must be installed by hand"; exit 1; }
	@command -v signoff >/dev/null || { echo "setup: signoff is missing and must be installed by hand"; exit 1; }
	@command -v iverilog >/dev/null || { apt-get update -qq && apt-get install -y -qq iverilog >/dev/null; }

# TESTS: what CI runs
test: setup signoff pending pytest

signoff:
	mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

# TABLES
tables:
	$(PYTHON) tools/tables.py

# BENCHES, one corner
vco:
	$(PYTHON) benches/vco.py --corner $(CORNER)

divider:
	$(PYTHON) benches/divider.py --corner $(CORNER)

refpath:
	$(PYTHON) benches/refpath.py --corner $(CORNER)

pump:
	$(PYTHON) benches/pump.py --corner $(CORNER)

spur:
	$(PYTHON) benches/spur.py --corner $(CORNER)

behav:
	$(PYTHON) benches/behav_loop.py

model:
	$(PYTHON) benches/model.py --corner $(CORNER)

.PHONY: refskew
refskew:
	$(PYTHON) benches/refskew.py --corner $(CORNER)

# LOGIC: the reset test and the bench around the model, synthesis, generated inputs
.PHONY: logic logic-synth logic-params rtl-constants record-logic
logic:
	$(PYTHON) benches/logic.py

record-logic:
	$(call record,logic,tt,$(PYTHON) benches/logic.py)

logic-synth:
	mkdir -p build/logic
	yosys -q -p "read_slang rtl/*.sv; synth -top gusedge_ctrl; tee -o build/logic/synth_stat.txt stat"

# FLOW: the logic through the stock OpenROAD flow for asap7, in FLOW_WORK outside the repository
.PHONY: flow record-flow record-flow-generic
FLOW_WORK ?= /tmp/flow/orfs
FLOW_TARGET ?= finish

flow:
	FLOW_WORK=$(FLOW_WORK) tools/flow.sh $(FLOW_TARGET)

# Cell count of a generic synthesis, before the kit's mapping
record-flow-generic:
	$(call record,flow,generic,yosys -q -c flow/generic.tcl)

record-flow:
	@mkdir -p doc/runs
	@{ echo "# written by make record-flow from $(FLOW_WORK) on commit $$(git rev-parse --short HEAD)"; \
	  $(PYTHON) tools/flow_record.py $(FLOW_WORK) 2>&1; echo "exit_status = $$?"; } > doc/runs/flow.txt; \
	  status=$$(sed -n 's/^exit_status = //p' doc/runs/flow.txt); cat doc/runs/flow.txt; exit $${status:-1}

logic-params:
	$(PYTHON) benches/logic.py --measure-params

rtl-constants:
	$(PYTHON) -m gusedge.cal --write rtl/constants.sv

# RECORDS, failures too, in doc/runs
# Each refpath run keeps two ngspice processes busy, so run the records one at a time.
CORNERS := tt ss_hot ff_cold
BENCH_RECORDS := $(foreach bench,divider refpath model,$(CORNERS:%=record-$(bench)-%))
.PHONY: records signoff-table $(BENCH_RECORDS)

records: $(BENCH_RECORDS)

$(filter record-divider-%,$(BENCH_RECORDS)): record-divider-%:
	$(call record,divider,$*,$(PYTHON) benches/divider.py --corner $* --folder build/divider)

$(filter record-refpath-%,$(BENCH_RECORDS)): record-refpath-%:
	$(call record,refpath,$*,$(PYTHON) benches/refpath.py --corner $* --folder build/refpath/$*)

$(filter record-model-%,$(BENCH_RECORDS)): record-model-%:
	$(call record,model,$*,$(PYTHON) benches/model.py --corner $* --folder build/model/$*)

# The transient check of the model's bias lag at the top of the usable range, about 4 minutes.
LAGCHECK_RECORDS := $(CORNERS:%=record-lagcheck-%)
.PHONY: $(LAGCHECK_RECORDS)
$(LAGCHECK_RECORDS): record-lagcheck-%:
	$(call record,lagcheck,$*,$(PYTHON) benches/model.py --corner $* --folder build/model/$* --lag-check 0.50)

# Each refskew run keeps two ngspice processes busy.
REFSKEW_RECORDS := $(CORNERS:%=record-refskew-%)
.PHONY: $(REFSKEW_RECORDS)

$(REFSKEW_RECORDS): record-refskew-%:
	$(call record,refskew,$*,$(PYTHON) benches/refskew.py --corner $* --folder build/refskew/$*)

# Each pump run keeps two ngspice processes busy; -k records every corner, failures too.
PUMP_RECORDS := $(CORNERS:%=record-pump-%)
.PHONY: pump-record $(PUMP_RECORDS)

pump-record:
	$(MAKE) -k $(PUMP_RECORDS)

# The loop bench at one corner, 19 to 27 minutes on two cores with LOOP_JOBS=2, which keeps at most
# two ngspice runs going at once; tt also draws the lock plot.
LOOP_JOBS ?=
LOOP_RECORDS := $(CORNERS:%=record-loop-%)
.PHONY: $(LOOP_RECORDS)
$(LOOP_RECORDS): record-loop-%:
	$(call record,loop,$*,$(PYTHON) benches/loop.py --corner $* $(if $(LOOP_JOBS),--jobs $(LOOP_JOBS)) \
	  $(if $(filter tt,$*),--plot doc/plots/lock_tt.png))

$(PUMP_RECORDS): record-pump-%:
	$(call record,pump,$*,$(PYTHON) benches/pump.py --corner $*)

# The pump's four currents over seeds 1 to 50 from DC operating points at the 4 GHz codes, both
# modes; about 15 CPU-minutes a corner, two ngspice processes.
PUMP_SEEDS_RECORDS := $(CORNERS:%=record-pump_seeds-%)
.PHONY: pump_seeds-record $(PUMP_SEEDS_RECORDS)

pump_seeds-record:
	$(MAKE) -k $(PUMP_SEEDS_RECORDS)

$(PUMP_SEEDS_RECORDS): record-pump_seeds-%:
	$(call record,pump_seeds,$*,$(PYTHON) benches/pump.py --corner $* --seeds)

# The bias with the ring as its load at one corner: VBP against VCTRL, the regulation loop opened at
# the amplifier's VBP input, each device's headroom at both ends of the usable range, and start-up;
# about 40 s a temperature on one core. The record runs the corner at both ends of the temperature
# range and, at tt, at 25 C.
BIAS_RECORDS := $(CORNERS:%=record-bias-%)
.PHONY: bias $(BIAS_RECORDS)
bias:
	$(PYTHON) benches/bias.py --corner $(CORNER)

$(BIAS_RECORDS): record-bias-%:
	$(call record,bias,$*,$(PYTHON) benches/bias.py --corner $* --temp $(if $(filter tt,$*),-40 25 125,-40 125) \
	  --folder build/bias/$*)

# The oscillator (ring, bias, both d2s loads) over seeds 1 to 30 at 2.0 and 4.0 GHz, at the corner's
# process and supply at -40, 25 and 125 C, VCTRL held where the logic's counts put each output;
# 2025 to 2725 s of CPU a corner in the ring seeds records, on RING_SEEDS_JOBS ngspice processes.
RING_SEEDS_JOBS ?= 2
RING_SEEDS_RECORDS := $(CORNERS:%=record-ring_seeds-%)
.PHONY: ring-seeds $(RING_SEEDS_RECORDS)
ring-seeds:
	$(MAKE) -k $(RING_SEEDS_RECORDS)

$(RING_SEEDS_RECORDS): record-ring_seeds-%:
	$(call record,ring_seeds,$*,$(PYTHON) benches/ring_seeds.py --corner $* --jobs $(RING_SEEDS_JOBS) --folder build/ring_seeds/$*)

# The vco bench at one corner (band table, margins, supply sensitivity and the bias's figures).
VCO_RECORDS := $(CORNERS:%=record-vco-%)
.PHONY: $(VCO_RECORDS)
$(VCO_RECORDS): record-vco-%:
	$(call record,vco,$*,$(PYTHON) benches/vco.py --corner $* --folder build/vco/$*)

# The model's ring sweep alone at one corner and its own capacitor scale, and the spur bench's ring
# runs for its operating point; one ngspice process each (two for the spur bench).
RING_CURVES_RECORDS := $(CORNERS:%=record-ring_curves-%)
SPUR_RING_RECORDS := $(CORNERS:%=record-spur_ring-%)
.PHONY: $(RING_CURVES_RECORDS) $(SPUR_RING_RECORDS)
$(RING_CURVES_RECORDS): record-ring_curves-%:
	$(call record,ring_curves,$*,$(PYTHON) tools/ring_runs.py model --corner $* --folder build/ring_runs/model_$*)

$(SPUR_RING_RECORDS): record-spur_ring-%:
	$(call record,spur_ring,$*,$(PYTHON) tools/ring_runs.py spur --corner $* --folder build/ring_runs/spur_$*)

# CROSSINGS: every block's shortest bench once at each crossing of benches/crossings.toml,
# outside CI; -k records every one, failures too (about two hours on two cores).
CROSSINGS := ss_cold ff_hot_low ss_passives_low ff_passives_high
CROSSING_RECORDS := $(foreach bench,vco divider refpath pump,$(CROSSINGS:%=record-$(bench)-%))
.PHONY: crossings $(CROSSING_RECORDS)

crossings:
	$(MAKE) -k $(CROSSING_RECORDS)

$(filter record-vco-%,$(CROSSING_RECORDS)): record-vco-%:
	$(call record,vco,$*,$(PYTHON) benches/vco.py --corner $* --folder build/crossings/vco_$*)

$(filter record-divider-%,$(CROSSING_RECORDS)): record-divider-%:
	$(call record,divider,$*,$(PYTHON) benches/divider.py --corner $* --folder build/crossings/divider_$*)

$(filter record-refpath-%,$(CROSSING_RECORDS)): record-refpath-%:
	$(call record,refpath,$*,$(PYTHON) benches/refpath.py --corner $* --folder build/crossings/refpath_$*)

$(filter record-pump-%,$(CROSSING_RECORDS)): record-pump-%:
	$(call record,pump,$*,$(PYTHON) benches/pump.py --corner $*)

# The spur bench at one corner: every duty and both modes, then the 50 seeds; two ngspice processes.
SPUR_RECORDS := $(CORNERS:%=record-spur-%)
.PHONY: spur $(SPUR_RECORDS)
$(SPUR_RECORDS): record-spur-%:
	$(call record,spur,$*,$(PYTHON) benches/spur.py --corner $* --folder build/spur/$*)

# The spur bench's seeds alone at one corner (static_offset and pump_mismatch): the ring runs for
# the codes, then the 52 parts' balance decks, one a mode, on SEED_JOBS ngspice processes (2).
SEED_JOBS ?= 2
SEEDS_RECORDS := $(CORNERS:%=record-seeds-%)
.PHONY: $(SEEDS_RECORDS)
$(SEEDS_RECORDS): record-seeds-%:
	$(call record,seeds,$*,$(PYTHON) benches/spur.py --corner $* --skip-spurs --jobs $(SEED_JOBS) --folder build/seeds/$*)

# The bench's own exit status ends the record and then the target.
define record
	@mkdir -p doc/runs
	@{ echo "# written by make record-$(1)-$(2) ($(3)) on commit $$(git rev-parse --short HEAD)"; \
	  export PYTHONUNBUFFERED=1 TIMEFORMAT="cpu_seconds = %U user + %S system, wall_seconds = %R"; \
	  time $(3) 2>&1; status=$$?; echo "exit_status = $$status"; } > doc/runs/$(1)_$(2).txt 2>&1; \
	  status=$$(sed -n 's/^exit_status = //p' doc/runs/$(1)_$(2).txt); \
	  tail -n 3 doc/runs/$(1)_$(2).txt; exit $${status:-1}
endef

# The signoff table and values of the last whole signoff run, named by the commit that HEAD was when
# it started. signoff empties its folder first, so its oldest file gives the start; --only and
# --early runs are refused. SIGNOFF_RECORD names the pair (doc/runs/NAME_table.md, NAME_values.csv).
SIGNOFF_OUT ?= build/signoff/gusedge
SIGNOFF_RECORD ?= signoff

signoff-table:
	@test -f $(SIGNOFF_OUT)/report.json -a -f $(SIGNOFF_OUT)/spec/table.md -a -f $(SIGNOFF_OUT)/spec/values.csv \
	  || { echo "signoff-table: no report.json, spec/table.md and spec/values.csv in $(SIGNOFF_OUT), run make signoff first"; exit 1; }
	@verdict=$$($(PYTHON) -c "import json, sys; print(json.load(open(sys.argv[1]))['verdict'])" $(SIGNOFF_OUT)/report.json); \
	  case "$$verdict" in PASS|OPEN|FAIL) ;; *) echo "signoff-table: verdict $$verdict is no whole run"; exit 1;; esac; \
	  started=$$(find $(SIGNOFF_OUT) -type f -printf '%T@\n' | sort -n | head -n 1 | cut -d. -f1); \
	  commit=$$(git log -1 --before=@$$started --format=%h); \
	  source="signoff run $(CONFIG), started on commit $$commit, verdict SIGNOFF $$verdict"; \
	  { echo "# written by make signoff-table from $$source"; \
	    echo; cat $(SIGNOFF_OUT)/spec/table.md; } > doc/runs/$(SIGNOFF_RECORD)_table.md; \
	  { echo "# written by make signoff-table from $$source"; \
	    cat $(SIGNOFF_OUT)/spec/values.csv; } > doc/runs/$(SIGNOFF_RECORD)_values.csv; \
	  echo "doc/runs/$(SIGNOFF_RECORD)_table.md and _values.csv: commit $$commit, SIGNOFF $$verdict"

# Each row's move when the wire loads double: the values recorded before the switch
# (make signoff-table SIGNOFF_RECORD=wires_015ff) against the last signoff record.
.PHONY: wires
WIRES_BETWEEN := the logic bench's model parameters were measured again (they predated the ring's bank \
  resistors), the spur bench's run without a duty stops at once, and its seeded part changed, which the \
  signoff runs leave out; the crossover targets were lowered to 11.4 and 6.0 MHz (Design failures, Loop \
  model), which moves every model row and the loop's codes; the settling run merges parallel copies of a \
  device; the spur bench's search settles inside the closest sign change of the net charge; the first \
  signoff run on the doubled loads, before the crossover change, was that of commit a3fa402 (SIGNOFF FAIL \
  on the highest bandwidths at ss_hot, Design failures, Loop model)
wires:
	$(PYTHON) tools/wires.py doc/runs/wires_015ff_values.csv doc/runs/signoff_values.csv --out doc/wires.md \
	  --between "$(WIRES_BETWEEN)"

# LONG RUNS, recorded in doc/runs
loop-full:
	$(PYTHON) benches/loop.py --corner $(CORNER) --full --record doc/runs/loop_full_$(CORNER).txt

release:
	$(PYTHON) benches/loop.py --corner $(CORNER) --release --record doc/runs/release_$(CORNER).txt

plots:
	$(PYTHON) benches/vco.py --corner tt --plot doc/plots/tuning_tt.png

clean:
	rm -rf build
