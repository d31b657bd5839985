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

.PHONY: help setup netlist test pytest channel-check lane lane-step-check pulse-lead-check model-bench logic-bench ctle pi bench signoff sweep-codes plots clean

help:
	@echo "make setup        Python venv (.venv) with the packages in requirements.txt"
	@echo "make netlist      xschem netlists of the leaf blocks into build/netlist/"
	@echo "make test         unit tests of our measurements, bench parts and model, the channel check, the logic's"
	@echo "                  lint, RTL testbenches and reset test (make -j4 test runs them side by side)"
	@echo "make lane         at CORNER (default tt): block runs, the model trained by the logic, then the whole"
	@echo "                  slice on transistors at the codes found: errors, bits, eye, energy, eye_error_pct"
	@echo "make pulse-lead-check  a lane run's isolated-bit pulse (one-way channel) against the channel itself"
	@echo "make model-bench  the model bench at CORNER: train_us, drift_errors, drift_bits, drift_lol, jtol_uipp, rj_ui"
	@echo "make logic-bench  the logic's self-checking bench around the model: failures, lossy_flagged, reset_unknowns"
	@echo "make dfe          the DFE timing bench at CORNER: wrong bits of the d and e buses"
	@echo "make lint, rtl-test, reset-test, model-build, model-speed, train, drift, model-params: see their blocks below"
	@echo "make ctle, pi     the CTLE boost and interpolator linearity benches at CORNER"
	@echo "make signoff      the whole sign-off run (minutes; the last line decides)"
	@echo "make sweep-codes  choose the lane's codes by a sweep of the transistor front end at tt"
	@echo "make plots        plots/channel_loss.png, and plots/eye_tt.png and plots/train_trace.png from make lane"
	@echo "make latch-offset the data latch's fixed-seed offset bench at CORNER"
	@echo "make budget       the power budget block by block at CORNER on BUDGET_CODES (python/stabaud/budget.py)"
	@echo "make ctle-linearity  the CTLE at the pads' swing on long runs against a small signal, at CORNER"
	@echo "make eye-scan     the adaptive sampler as the eye monitor on transistors at CORNER, drawn over the"
	@echo "                  model's bathtub into plots/bathtub_CORNER.png (not a gate)"
	@echo "make wires-table  the slow corner with and without the wire loads doubled, from one sign-off run (RUN)"
	@echo "make flow         the logic through the stock OpenROAD flow on asap7 (about 13 min on 8 cores): route_violations,"
	@echo "                  setup and hold slack at slow and fast, derate_pct; make layout-plot draws plots/logic_layout.png"
	@echo "make datasheet    docs/datasheet.md and plots/jtol.png from one sign-off run (RUN, COMMIT, DATE, DATASHEET_LABEL)"
	@echo "make timeline     each bench run's start, end, wall and CPU in one sign-off run (RUN), each check's core-seconds"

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

# The unit tests of our own measurements, bench parts and model, the channel's own check, and the logic's
# lint, testbenches and reset test (make -j4 test runs them side by side).
test: pytest channel-check lint rtl-test reset-test

pytest: setup netlist
	$(PY) -m pytest tests/python -q

channel-check: setup
	@mkdir -p build/fit_channel
	$(PY) scripts/fit_channel.py --check --work build/fit_channel > build/fit_channel/check.log \
	  || { cat build/fit_channel/check.log; exit 1; }
	@tail -n 1 build/fit_channel/check.log

lane: setup netlist
	signoff sim $(CONFIG) lane --corner $(CORNER)

# The lane at a larger largest step (STEP_CHECK, default 3 ps) against its run at the bench's 2.5 ps, both with KLU,
# at the codes, bits and instant of a lane run folder at CORNER (make lane first; for ss with the wires doubled
# LANE_DIR=build/signoff/stabaud.sim.lane/spec/lane/ss_wscale_2.0): the folder's own run is the reference, the
# candidate runs in its step_check/, and the figures are compared.
LANE_DIR ?= build/signoff/stabaud.sim.lane/spec/lane/$(CORNER)
STEP_CHECK ?= 3e-12
lane-step-check: setup netlist
	@test -f $(LANE_DIR)/lane_summary.json || { echo "no lane run in $(LANE_DIR): make lane CORNER=$(CORNER) first"; exit 1; }
	$(PY) scripts/compare_lane_step.py $(LANE_DIR) --reference --step $(STEP_CHECK)

# The isolated-bit pulse of a lane run's block runs (LANE_DIR, as above; the window's check at Cs 0), made through
# the channel's one-way form, against the same runs through the channel itself, and at other leads LEADS (s, e.g.
# "7.5e-10 1.25e-9"): the largest pulse difference.
pulse-lead-check: setup netlist
	@test -d $(LANE_DIR)/blockruns || { echo "no lane run in $(LANE_DIR): make lane CORNER=$(CORNER) first"; exit 1; }
	$(PY) scripts/compare_pulse_lead.py $(LANE_DIR)/blockruns $(if $(LEADS),--leads $(LEADS))

model-bench: setup netlist
	signoff sim $(CONFIG) model --corner $(CORNER)

logic-bench: setup
	signoff sim $(CONFIG) logic --corner tt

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
	$(PY) scripts/plot_train_trace.py $(LANE_RUN)/model/train/model_train_trace.txt --out plots/train_trace.png \
	  --title "Model training at tt in the lane bench's run (block runs at tt, 20 cm)"

# ---- datapath (begin)
# The data-path modules (deser, pattern_pd, cdr_filter, prbs_check): each testbench in Icarus (its last line
# "N passed, M failed" must show 0 failed), lint with verilator -Wall, Yosys read_slang + synth with no latch.
DATAPATH := deser pattern_pd cdr_filter prbs_check
.PHONY: rtl-datapath
rtl-datapath:
	@mkdir -p build/rtl
	@for m in $(DATAPATH); do \
	  iverilog -g2012 -o build/rtl/tb_$$m.vvp tests/rtl/tb_$$m.sv rtl/$$m.sv; \
	  vvp -n build/rtl/tb_$$m.vvp > build/rtl/tb_$$m.log 2>&1 || { cat build/rtl/tb_$$m.log; exit 1; }; \
	  grep -Eq '^[0-9]+ passed, 0 failed$$' build/rtl/tb_$$m.log || { cat build/rtl/tb_$$m.log; exit 1; }; \
	  echo "tb_$$m: $$(grep -E '^[0-9]+ passed, [0-9]+ failed$$' build/rtl/tb_$$m.log)"; \
	  verilator --lint-only -Wall --top-module $$m rtl/$$m.sv > build/rtl/lint_$$m.log 2>&1 \
	    || { cat build/rtl/lint_$$m.log; exit 1; }; \
	  echo "lint $$m: clean"; \
	  t=$$(mktemp -d); rc=0; TMPDIR=$$t yosys -q -l build/rtl/synth_$$m.log \
	    -p "read_slang rtl/$$m.sv --top $$m; synth -top $$m; select -assert-none t:\$$dlatch* t:\$$_DLATCH*; stat" \
	    > /dev/null 2>&1 || rc=$$?; rm -rf $$t; [ $$rc -eq 0 ] || { tail -n 30 build/rtl/synth_$$m.log; exit 1; }; \
	  if grep -qi 'latch inferred' build/rtl/synth_$$m.log; then echo "synth $$m: latch"; exit 1; fi; \
	  echo "synth $$m: $$(grep -E '^ +[0-9]+ cells$$' build/rtl/synth_$$m.log | tail -n 1 | tr -s ' '), no latch"; \
	done
# ---- datapath (end)

# ---- dfe (begin)
.PHONY: dfe
# The DFE timing bench at CORNER (default tt): wrong bits of the d and e buses, the selector outputs'
# margins to the demux sampling edges.
dfe: setup netlist
	signoff sim $(CONFIG) dfe_timing --corner $(CORNER)
# ---- dfe (end)

# ---- ctle (begin)
.PHONY: ctle-linearity
# The CTLE's linearity at CORNER (default tt), not a sign-off row: first the pads' swing on long runs at the
# corner (an operating point of the bench transmitter's level through its 50 ohm, the bench channel and rx_term:
# 780 / 836 / 716 mVppd at tt / ss / ff), then a 100 MHz sine of that swing at the pads through rx_term and the
# CTLE at Cs codes 0 and 15, against the same run at 10 mVppd: output swing, compression, THD, and the tails'
# lowest drain voltage against their vdssat (scripts/ctle_linearity.py; its run folder
# build/ctle_linearity/CORNER). About 4 minutes of one core (tt and ss side by side, 2026-12-19).
ctle-linearity: setup netlist
	$(PY) scripts/ctle_linearity.py --corner $(CORNER)
# ---- ctle (end)

# ---- blockruns (begin)
.PHONY: model-params model-params-lossy
# 80 cm: on the CTLE resized for the scaled latches the one-tap DFE eye at 60 cm opens at Cs 10 to 15 (33.6 mV at
# best, make model-params-lossy at tt, 2026-12-19), so 60 cm no longer closes it
LOSSY_CM ?= 80
# The model's parameter file at CORNER from block runs on transistors (python/stabaud/blockruns.py):
# tests/cases/model_params_$(CORNER).txt, run folder build/model_params/$(CORNER).
model-params: setup netlist
	$(PY) scripts/make_model_params.py --corner $(CORNER)

# The lossy channel's set (LOSSY_CM cm; it fails unless the one-tap DFE eye is closed at every Cs code): the
# corner's set alone, as no drift runs on it (the logic bench trains on it and must time out).
model-params-lossy: setup netlist
	$(PY) scripts/make_model_params.py --corner $(CORNER) --len-cm $(LOSSY_CM) --check-closed --no-drift-ends
# ---- blockruns (end)

# ---- latch (begin)
.PHONY: latch-offset
# The data latch's offset bench at CORNER (default tt): 30 fixed seeds of dt_latch with delvtrand drawn from
# sigvt_fin/sqrt(nfin); offset_worst_mv, offset_sigma_mv, threshold_gain and samples, and the latch's costs
# (clock pins, clock to q at +-10 mV, energy a decision); each seed's offset in the run folder's
# latch_offset_details.txt (build/signoff/stabaud.sim.latch_offset/spec/latch_offset/$(CORNER)).
latch-offset: setup netlist
	signoff sim $(CONFIG) latch_offset --corner $(CORNER)
# ---- latch (end)

# ---- logic (begin)
# The logic: lint (Icarus compile, Verilator -Wall, Yosys read_slang + synth with no latch), every RTL testbench
# in Icarus, and the reset test. Each recipe fails on a logged error.
LOGIC_BUILD := build/logic
.PHONY: lint rtl-test reset-test
lint:
	@mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -o $(LOGIC_BUILD)/lint.vvp rtl/*.sv > $(LOGIC_BUILD)/lint_iverilog.log 2>&1 \
	  || { cat $(LOGIC_BUILD)/lint_iverilog.log; exit 1; }
	@if grep -Eiq 'error|sorry|warning' $(LOGIC_BUILD)/lint_iverilog.log; then cat $(LOGIC_BUILD)/lint_iverilog.log; exit 1; fi
	@echo "iverilog -g2012 rtl/*.sv: clean"
	verilator --lint-only -Wall --top-module stabaud_logic rtl/*.sv > $(LOGIC_BUILD)/lint_verilator.log 2>&1 \
	  || { cat $(LOGIC_BUILD)/lint_verilator.log; exit 1; }
	@if grep -q '^%' $(LOGIC_BUILD)/lint_verilator.log; then cat $(LOGIC_BUILD)/lint_verilator.log; exit 1; fi
	@echo "verilator --lint-only -Wall: clean"
	@t=$$(mktemp -d); \
	TMPDIR=$$t yosys -q -l $(LOGIC_BUILD)/synth.log -p "read_slang -D SYNTHESIS rtl/*.sv --top stabaud_logic; \
	  synth -top stabaud_logic; check -assert; select -assert-none t:\$$dlatch* t:\$$_DLATCH* t:\$$_SR_* t:\$$sr; stat" \
	  > $(LOGIC_BUILD)/synth.out 2>&1; rc=$$?; rm -rf $$t; \
	if [ $$rc -ne 0 ]; then tail -n 40 $(LOGIC_BUILD)/synth.log; cat $(LOGIC_BUILD)/synth.out; exit 1; fi
	@if grep -Eqi 'latch inferred|^error|[^_]error:' $(LOGIC_BUILD)/synth.log; then \
	  grep -Ei 'latch inferred|error' $(LOGIC_BUILD)/synth.log; exit 1; fi
	@echo "yosys read_slang + synth -top stabaud_logic: $$(grep -E '^ +[0-9]+ cells$$' $(LOGIC_BUILD)/synth.log | tail -n 1 | tr -s ' '), no latch"

# rtl-test: one target a testbench (make -j4 rtl-test runs them side by side). tb_adapt and tb_stabaud_logic
# run in Verilator (--binary, the same testbench and checks; Icarus took minutes on them); the others, and
# tb_reset (the reset test names Icarus), in Icarus. Each must print "N passed, 0 failed" (tb_reset:
# "reset_unknowns = 0") and no error, failure or assertion line.
RTL_TBS := $(sort $(basename $(notdir $(wildcard tests/rtl/tb_*.sv))))
RTL_VL_TBS := tb_adapt tb_stabaud_logic
RTL_TEST_TARGETS := $(addprefix rtl-test-,$(RTL_TBS))
VL_TB_FLAGS := --binary --timing --assert -O3 -Wno-fatal -Wno-lint -Wno-style -j 1
# its own folder, so that make -j4 test runs tb_reset here and in reset-test side by side without a clash
RTL_TEST_DIR := $(LOGIC_BUILD)/rtl-test
.PHONY: $(RTL_TEST_TARGETS)
rtl-test: $(RTL_TEST_TARGETS)
	@test -n "$(RTL_TBS)" || { echo "rtl-test: no tests/rtl/tb_*.sv"; exit 1; }
	@echo "rtl-test: $(words $(RTL_TBS)) testbenches passed"

$(RTL_TEST_TARGETS): rtl-test-%:
	@mkdir -p $(RTL_TEST_DIR)
	@m=$*; log=$(RTL_TEST_DIR)/$$m.log; rm -f $$log; \
	if echo " $(RTL_VL_TBS) " | grep -q " $$m "; then \
	  sim=verilator; rm -rf $(RTL_TEST_DIR)/vl_$$m; \
	  verilator $(VL_TB_FLAGS) --top-module $$m -Mdir $(RTL_TEST_DIR)/vl_$$m tests/rtl/$$m.sv rtl/*.sv \
	    > $(RTL_TEST_DIR)/$$m.build.log 2>&1 && test -x $(RTL_TEST_DIR)/vl_$$m/V$$m \
	    || { tail -n 30 $(RTL_TEST_DIR)/$$m.build.log; echo "$$m: does not build in Verilator"; exit 1; }; \
	  rc=0; $(RTL_TEST_DIR)/vl_$$m/V$$m > $$log 2>&1 || rc=$$?; \
	  [ $$rc -eq 0 ] || { tail -n 20 $$log; echo "$$m: exit $$rc"; exit 1; }; \
	else \
	  sim=icarus; \
	  iverilog -g2012 -s $$m -o $(RTL_TEST_DIR)/$$m.vvp tests/rtl/$$m.sv rtl/*.sv > $(RTL_TEST_DIR)/$$m.build.log 2>&1 \
	    || { cat $(RTL_TEST_DIR)/$$m.build.log; echo "$$m: does not compile"; exit 1; }; \
	  rc=0; vvp -n $(RTL_TEST_DIR)/$$m.vvp > $$log 2>&1 || rc=$$?; \
	  [ $$rc -eq 0 ] || { tail -n 20 $$log; echo "$$m: vvp exit $$rc"; exit 1; }; \
	fi; \
	if grep -Eq '^(ERROR|FATAL|FAIL|ASSERTION)|Assertion|\$$error|%Error' $$log; then \
	  grep -E '^(ERROR|FATAL|FAIL|ASSERTION)|Assertion|%Error' $$log | head -n 20; echo "$$m: errors logged"; exit 1; fi; \
	if [ $$m = tb_reset ]; then \
	  line=$$(grep -E '^reset_unknowns = [0-9]+$$' $$log | tail -n 1); \
	  [ "$$line" = "reset_unknowns = 0" ] || { echo "$$m: '$$line'"; exit 1; }; \
	else \
	  line=$$(grep -E '^[0-9]+ passed, [0-9]+ failed$$' $$log | tail -n 1); \
	  echo "$$line" | grep -Eq '^[0-9]+ passed, 0 failed$$' || { echo "$$m: no clean result line ('$$line')"; exit 1; }; \
	fi; \
	echo "$$m ($$sim): $$line"

reset-test:
	@mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -s tb_reset -o $(LOGIC_BUILD)/tb_reset.vvp tests/rtl/tb_reset.sv rtl/*.sv
	vvp -n $(LOGIC_BUILD)/tb_reset.vvp > $(LOGIC_BUILD)/tb_reset.log 2>&1 || { cat $(LOGIC_BUILD)/tb_reset.log; exit 1; }
	@if grep -Eq '^(ERROR|FATAL)' $(LOGIC_BUILD)/tb_reset.log; then cat $(LOGIC_BUILD)/tb_reset.log; exit 1; fi
	@line=$$(grep -E '^reset_unknowns = [0-9]+$$' $(LOGIC_BUILD)/tb_reset.log | tail -n 1); echo "$$line"; \
	  [ "$$line" = "reset_unknowns = 0" ]
# ---- logic (end)

# ---- model (begin)
.PHONY: model-build model-speed train drift
LENGTH_CM ?= 20
PARAMS ?=
PPM ?= 0
DATA ?= prbs
SEED ?=
MODEL_PY := PYTHONPATH=python $(PY) -m stabaud.model_run
# model-speed trains on the committed tt set
MODEL_SPEED_PARAMS = tests/cases/model_params_tt.txt
# The real-number model around the real logic, verilated into build/model/build/Vmodel_top (a check that it
# builds: model-speed and train each build the model again into their own run folder, and no run takes it).
model-build: setup
	$(MODEL_PY) build --folder build/model/build
# A training run from reset: bits simulated a CPU second (model_mbps, millions) on one core (the build into
# build/model/speed/model_build comes first and is not counted).
model-speed: setup
	@echo "parameter file: $(MODEL_SPEED_PARAMS)"
	$(MODEL_PY) speed $(MODEL_SPEED_PARAMS) --folder build/model/speed
# The model's training at CORNER and LENGTH_CM (5 to 80 cm; scripts/train_length.py) with the transmitter PPM
# faster than the receive clocks (-1000 to 1000; negative: slower): on the committed parameter set of CORNER taken
# at that length (tests/cases/model_params_CORNER.txt at 20 cm, or _lossy.txt at its own length), else on a set
# made first by block runs at that length and corner into build/model_params/ (20 minutes of two ngspice
# processes at tt, 30 cm, beside other runs); PARAMS=FILE trains on that set instead. Prints ppm, then done with
# train_us and the codes, or failed with the step that timed out; a length or offset out of range or not a
# number is an error.
train: setup netlist
	$(PY) scripts/train_length.py --corner '$(CORNER)' --len-cm '$(LENGTH_CM)' --ppm '$(PPM)' \
	  $(if $(PARAMS),--params '$(PARAMS)')
# The drift ramp at CORNER (20 cm, 1e7 bits counted by decisions, whatever the payload) on DATA (prbs, or random:
# the training on PRBS7, then the payload of SEED from done on), PPM as for train, on the committed set of CORNER,
# else on one made first by block runs with the ramp's ends: prints payload_seed, drift_errors, drift_bits (which
# count, said on the next line), the ramp's share reached, the codes' excursions span_cs .. span_pia, then done or
# failed; a bad DATA, SEED or PPM is an error. The losses of lock are read in the model bench (make model-bench).
drift: setup netlist
	$(PY) scripts/train_length.py --drift --corner '$(CORNER)' --data '$(DATA)' --ppm '$(PPM)' \
	  $(if $(SEED),--seed '$(SEED)') $(if $(PARAMS),--params '$(PARAMS)')
# ---- model (end)

# ---- budget (begin)
.PHONY: budget
# The slice's power block by block at the lane's activity (python/stabaud/budget.py): the interpolators in the
# interpolator bench's decks, the rest of rx_slice behind the lane's transmitter and channel with every
# instance on a supply source of its own; the table into build/budget/$(CORNER)/budget_table.md.
# BUDGET_CODES are the lane's trained codes at the corner, from a lane run folder's lane_summary.json. The default
# is the tt lane's codes in the clean-clone CI run of 038b82e (README, section Results), at tt only: another
# corner, or the circuits changed since that run, train other codes.
BUDGET_CODES ?= {"cs": 9, "alpha": 49, "pii": 4, "pia": 9, "dlev": 78, "dlev_neg": 0}
budget: setup netlist
	PYTHONPATH=python $(PY) -m stabaud.budget --corner $(CORNER) --codes '$(BUDGET_CODES)' --dir build/budget/$(CORNER)
# ---- budget (end)

# ---- wires (begin)
.PHONY: wires-table
RUN ?= build/signoff/stabaud
# The slow corner with and without every wire load doubled, figure by figure, from the folders of ONE sign-off
# run (RUN, default build/signoff/stabaud): the lane's eye, margins, horizontal opening and codes, the block runs'
# interpolator delay, clock edges and latch decision time, dfe_timing's settling and margins, ctle_ac's boost.
# WIRES_OUT=FILE writes the table there instead of stdout.
wires-table: setup
	$(PY) scripts/wires_table.py $(RUN) $(if $(WIRES_OUT),--out $(WIRES_OUT))
# ---- wires (end)

# ---- bathtub (begin)
.PHONY: eye-scan
# The adaptive sampler as the eye monitor on transistors at CORNER (not a gate): the lane deck at the trained
# codes with the adaptive interpolator's code stepped through pii + SCAN_STEPS during one run
# (scripts/eye_monitor_scan.py; one ngspice, about 20 to 30 minutes of one core at ss), then
# plots/bathtub_$(CORNER).png: the model's bathtub of the lane run (its bathtub.csv; else the scan's own model
# run at the same codes) with the measured points over it (scripts/plot_bathtub.py). The codes and parameter
# file come from a lane run folder (make lane CORNER=ss first), or SCAN_CODES=cs=9,alpha=62,pii=55,pia=60,
# dlev=78,dlev_neg=0 with SCAN_PARAMS=FILE.
EYE_LANE_DIR ?= build/signoff/stabaud.sim.lane/spec/lane/$(CORNER)
EYE_SCAN_DIR ?= build/eye_scan/$(CORNER)
SCAN_STEPS ?= -5,-4,-3,0,9,10,11
SCAN_CODES ?=
SCAN_PARAMS ?=
eye-scan: setup netlist
	$(PY) scripts/eye_monitor_scan.py --corner $(CORNER) --dir $(EYE_SCAN_DIR) --steps=$(SCAN_STEPS) \
	  $(if $(SCAN_CODES),--codes $(SCAN_CODES) --params $(SCAN_PARAMS),--lane-dir $(EYE_LANE_DIR))
	bt=$(EYE_LANE_DIR)/bathtub.csv; [ -z "$(SCAN_CODES)" ] && [ -f $$bt ] || bt=$(EYE_SCAN_DIR)/model_bathtub.csv; \
	$(PY) scripts/plot_bathtub.py $$bt --transistor $(EYE_SCAN_DIR)/eye_scan.csv \
	  --noisefree $(EYE_SCAN_DIR)/model_noisefree.csv --out plots/bathtub_$(CORNER).png
# ---- bathtub (end)

# ---- datasheet (begin)
.PHONY: datasheet
# The datasheet and the jitter tolerance plot from the folder of ONE sign-off run (RUN, default
# build/signoff/stabaud): every figure from that run's files (scripts/datasheet.py, scripts/plot_jtol.py).
# COMMIT (the commit the run was made on), DATE (the run's date: report.json records none) and DATASHEET_LABEL
# (more words on the run) go into the datasheet's lines on the run; DATASHEET_OUT and JTOL_OUT move the outputs.
COMMIT ?=
DATE ?=
DATASHEET_LABEL ?=
DATASHEET_OUT ?= docs/datasheet.md
JTOL_OUT ?= plots/jtol.png
datasheet: setup
	$(PY) scripts/plot_jtol.py $(RUN) --out $(JTOL_OUT) $(if $(DATASHEET_LABEL),--run '$(DATASHEET_LABEL)')
	$(PY) scripts/datasheet.py $(RUN) --out $(DATASHEET_OUT) $(if $(COMMIT),--commit $(COMMIT)) \
		$(if $(DATE),--date '$(DATE)') $(if $(DATASHEET_LABEL),--label '$(DATASHEET_LABEL)')
# ---- datasheet (end)

# The timeline of a sign-off run: each bench run's start, end, wall and CPU (scripts/costed.py's files in its run
# folders) and each check's core-seconds.
.PHONY: timeline
timeline: setup
	$(PY) scripts/run_timeline.py $(or $(RUN),build/signoff/stabaud)

# ---- flow (begin)
# The logic through the stock OpenROAD flow on asap7 and its bench (benches/flow.py runs flow/Makefile into
# build/flow/work, about 13 minutes on 8 cores, prints the six flow figures, writes build/flow/flow_summary.json);
# the picture of the routed block from that run's GDS, drawn by KLayout's Python module under $PYTHON_EXE.
.PHONY: flow layout-plot
LAYOUT_PY := $(or $(PYTHON_EXE),$(error PYTHON_EXE is not set: the Python with the klayout module))
flow: setup
	$(PY) benches/flow.py --dir build/flow
layout-plot:
	$(LAYOUT_PY) scripts/plot_layout.py --gds build/flow/work/results/asap7/stabaud_logic/base/6_final.gds \
	  --out plots/logic_layout.png
# ---- flow (end)

clean:
	rm -rf build
