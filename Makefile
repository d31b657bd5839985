# Stabaud: netlists, benches, plots and tests. `make help` lists the targets.
SHELL := /bin/bash
.SHELLFLAGS := -e -o pipefail -c
PYTHON ?= python3
PY := .venv/bin/python
CELLS := rx_term ctle_stage dt_latch dfe_sel rdac7 pi_slice clkbuf div2 demux2
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM_HOME := build/xschem-home
CONFIG := signoff/stabaud.toml
CORNER ?= tt

.PHONY: help setup netlist test lane ctle pi bench signoff sweep-codes plots clean

help:
	@echo "make setup        Python venv (.venv) with the packages in requirements.txt"
	@echo "make netlist      xschem netlists of the leaf blocks into build/netlist/"
	@echo "make test         unit tests of the project's own measurements and bench parts"
	@echo "make lane         the whole slice on transistors at CORNER (default tt): errors, bits, eye, energy"
	@echo "make ctle, pi     the CTLE boost and interpolator linearity benches at CORNER"
	@echo "make signoff      the whole sign-off run (minutes; the last line decides)"
	@echo "make sweep-codes  choose the lane's codes by a sweep of the transistor front end at tt"
	@echo "make plots        plots/channel_loss.png, and plots/eye_tt.png from the lane run of make lane"

setup: .venv/done
.venv/done: requirements.txt
	$(PYTHON) -m venv .venv
	.venv/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

netlist: $(NETLISTS)

# xschem needs a writable HOME with a .xschem folder, or some runs exit 1 with no netlist.
build/netlist/%.spice: circuits/%.sch xschem/xschemrc $(wildcard xschem/symbols/*.sym)
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $< > $(@D)/$*.log 2>&1 \
	  || { cat $(@D)/$*.log; exit 1; }
	@if grep -q 'IS MISSING' $@; then grep 'IS MISSING' $@; rm -f $@; exit 1; fi
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

test: setup netlist
	$(PY) -m pytest tests/python -q

lane: setup netlist
	signoff sim $(CONFIG) lane --corner $(CORNER)

ctle: setup netlist
	signoff sim $(CONFIG) ctle_ac --corner $(CORNER)

pi: setup netlist
	signoff sim $(CONFIG) pi_lin --corner $(CORNER)

signoff: setup netlist
	signoff run $(CONFIG)

sweep-codes: setup netlist
	$(PY) scripts/sweep_codes.py

# The eye comes from the lane's run folder at tt: run `make lane` first.
LANE_RUN := build/signoff/stabaud.sim.lane/spec/lane/tt
plots: setup
	$(PY) scripts/plot_channel.py
	@test -f $(LANE_RUN)/lane_summary.json || { echo "no lane run in $(LANE_RUN): make lane first"; exit 1; }
	$(PY) scripts/plot_eye.py $(LANE_RUN)

clean:
	rm -rf build
