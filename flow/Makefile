# The logic's flow: stabaud_logic from rtl/ through the stock OpenROAD-flow-scripts on asap7, from synthesis to
# the final report (6_final.odb, 6_final.gds, 6_final.spef, 6_report.log). Run from the project's root:
#   make -f flow/Makefile [FLOW_WORK=build/flow/work] [NUM_CORES=N]
# Everything is written under FLOW_WORK (logs/, objects/, reports/, results/ of ORFS's WORK_HOME); nothing goes
# into $(FLOW_HOME) or the project's sources.

ifeq ($(FLOW_HOME),)
$(error FLOW_HOME is not set: it names OpenROAD-flow-scripts' flow folder, with the asap7 platform)
endif
# the helper that signoff's timing notes have the SDC source (at_mean_arrival): sdc.tcl beside the signoff command's
# own folder, found from the command on PATH
SIGNOFF_SDC_TCL ?= $(abspath $(dir $(realpath $(shell command -v signoff)))/../sdc.tcl)
export SIGNOFF_SDC_TCL
FLOW_WORK ?= build/flow/work
# every core this process may run on, as benches/flow.py takes them (nproc counts the affinity mask, as
# signoff_env.cores() does)
NUM_CORES ?= $(shell nproc)

ORFS = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/config.mk \
       WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=$(NUM_CORES)

.PHONY: all clean-flow
all:
	@mkdir -p $(FLOW_WORK)
	@# Yosys's abc writes its temporary files under TMPDIR: a short folder of its own (mktemp's), removed afterwards
	@t=$$(mktemp -d) && { TMPDIR=$$t $(ORFS) finish; rc=$$?; rm -rf $$t; exit $$rc; }

# removes this flow's work folder only
clean-flow:
	rm -rf $(FLOW_WORK)/logs $(FLOW_WORK)/objects $(FLOW_WORK)/reports $(FLOW_WORK)/results
