# ==============================================================================
# Makefile
# Build, test and sign-off of the kearam macro
# ==============================================================================

SHELL   := /bin/bash
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
JOBS    ?= $(shell nproc)

CTRL_NETLIST := build/ctrl/kearam_ctrl.sp

.PHONY: all build ctrl levels-check test unit signoff pending \
        write-bench decoder-bench standby-strike-bench clean

all: build
	signoff sim signoff/kearam.toml macro --corner tt

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

build: ctrl levels-check

ctrl: $(CTRL_NETLIST)

build/ctrl/kearam_ctrl.v: rtl/kearam_ctrl.sv flow/synth_ctrl.tcl
	mkdir -p build/ctrl
	yosys -q -l build/ctrl/kearam_ctrl.yosys.log -c flow/synth_ctrl.tcl

$(CTRL_NETLIST): build/ctrl/kearam_ctrl.v scripts/ctrl_netlist.py
	$(PYTHON) scripts/ctrl_netlist.py $< $@

levels-check:
	$(PYTHON) scripts/gen_levels.py --check
	$(PYTHON) scripts/gen_stimulus.py --check

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: build unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

pending:
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Design benches outside the rows
# ------------------------------------------------------------------------------

# Each corner's output is kept in runs/, failures too.
WRITE_CORNERS   := tt ff_hot sf_cold ss_cold
DECODER_CORNERS := tt ss_cold ff_hot
STANDBY_CORNERS := tt ff_hot ss_cold sf_cold

# $(call design_bench,BENCH,CORNERS,RECORD)
define design_bench
	mkdir -p runs
	for corner in $(2); do \
	    echo "== $(1) $$corner"; signoff sim signoff/kearam.toml $(1) --corner $$corner; \
	done 2>&1 | tee runs/$(3).txt
endef

write-bench: build
	$(call design_bench,writecell,$(WRITE_CORNERS),write_bench)

decoder-bench: build
	$(call design_bench,decoder,$(DECODER_CORNERS),decoder_bench)

standby-strike-bench: build
	$(call design_bench,standby_strike,$(STANDBY_CORNERS),standby_strike_bench)

clean:
	rm -rf build
