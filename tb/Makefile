# Calibration FSM builds and benches

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec

ROOT     := $(abspath ..)
BUILD    := $(ROOT)/build/fsm
IVERILOG := iverilog -g2012 -Wall

RTL   := $(ROOT)/rtl/cal_fsm.sv
MODEL := $(ROOT)/model/frontend_lin.sv

.PHONY: build bench lint

RESET_RUNS := default p1 p3

build: $(BUILD)/cal_fsm.vvp $(BUILD)/cal_fsm_tb.vvp $(RESET_RUNS:%=$(BUILD)/cal_fsm_reset_tb_%.vvp) \
       $(BUILD)/cal_search_tb.vvp

$(BUILD):
	mkdir -p $@

# RTL alone for d_cosim
$(BUILD)/cal_fsm.vvp: $(RTL) | $(BUILD)
	$(IVERILOG) -s cal_fsm -o $@ $^

$(BUILD)/cal_fsm_tb.vvp: $(RTL) $(MODEL) cal_fsm_tb.sv | $(BUILD)
	$(IVERILOG) -s cal_fsm_tb -o $@ $^

# The pass counter's width follows PASSES, so reset is tested at the default and at one and three passes
$(BUILD)/cal_fsm_reset_tb_default.vvp: $(RTL) cal_fsm_reset_tb.sv | $(BUILD)
	$(IVERILOG) -s cal_fsm_reset_tb -o $@ $^

$(BUILD)/cal_fsm_reset_tb_p%.vvp: $(RTL) cal_fsm_reset_tb.sv | $(BUILD)
	$(IVERILOG) -s cal_fsm_reset_tb -Pcal_fsm_reset_tb.PASSES=$* -o $@ $^

$(BUILD)/cal_search_tb.vvp: $(RTL) $(MODEL) cal_search_tb.sv | $(BUILD)
	$(IVERILOG) -s cal_search_tb -o $@ $^

# Run every bench, then fail if a run failed or a figure is missing
bench: build
	status=0; \
	echo "running cal_fsm_tb"; \
	vvp -n $(BUILD)/cal_fsm_tb.vvp | tee $(BUILD)/cal_fsm_tb.log || status=1; \
	grep -q '^failures = [0-9][0-9]*$$' $(BUILD)/cal_fsm_tb.log \
	  || { echo "cal_fsm_tb gave no failure count" >&2; status=1; }; \
	for run in $(RESET_RUNS); do \
	  echo "running cal_fsm_reset_tb_$$run"; \
	  vvp -n $(BUILD)/cal_fsm_reset_tb_$$run.vvp | tee $(BUILD)/cal_fsm_reset_tb_$$run.log \
	    || status=1; \
	  grep -q '^reset_unknowns = [0-9][0-9]*$$' $(BUILD)/cal_fsm_reset_tb_$$run.log \
	    || { echo "cal_fsm_reset_tb_$$run gave no unknown count" >&2; status=1; }; \
	done; \
	exit $$status

lint:
	verilator --lint-only -Wall $(RTL)
	verilator --lint-only -Wall -GPASSES=3 $(RTL)
