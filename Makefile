SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/gusedge.toml

.PHONY: all loop test signoff pytest pending tables vco divider refpath pump behav loop-full release plots clean

all: loop

# MAIN JOB: the loop at typical, its table and the lock plot
loop:
	$(PYTHON) benches/loop.py --corner $(CORNER) --plot doc/plots/lock_$(CORNER).png

# TESTS: what CI runs
test: signoff pending pytest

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

behav:
	$(PYTHON) benches/behav_loop.py

# LONG RUNS, recorded in doc/runs
loop-full:
	$(PYTHON) benches/loop.py --corner $(CORNER) --full --record doc/runs/loop_full_$(CORNER).txt

release:
	$(PYTHON) benches/loop.py --corner $(CORNER) --release --record doc/runs/release_$(CORNER).txt

plots:
	$(PYTHON) benches/vco.py --corner tt --plot doc/plots/tuning_tt.png

clean:
	rm -rf build
