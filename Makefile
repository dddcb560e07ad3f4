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
        write-bench decoder-bench corner-crossings clean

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

write-bench: build
	$(PYTHON) scripts/run_design_bench.py write

decoder-bench: build
	$(PYTHON) scripts/run_design_bench.py decoder

clean:
	rm -rf build
