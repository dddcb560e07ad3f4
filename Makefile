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
CORE_GDS     := build/gds/kearam_core.gds
CORE_SOURCES := layout/core.py ip/kearam_core.sp ip/kearam_bitcell.sp \
                ip/kearam_cell_replica.sp ip/kearam_precharge.sp \
                ip/kearam_write_driver.sp ip/kearam_sense_amp.sp

export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all build ctrl core-gds core-png levels-check test unit signoff pending \
        write-bench decoder-bench rail-wake-bench hardened-bench standby-strike-bench \
        early-ce-bench march-bench march-plain-bench wake-bench write-mismatch crossings \
        datasheet datasheet-check clean

all: build
	signoff sim signoff/kearam.toml macro --corner tt

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

build: ctrl levels-check core-gds

ctrl: $(CTRL_NETLIST)

core-gds: $(CORE_GDS)

$(CORE_GDS): $(CORE_SOURCES)
	$(PYTHON) layout/core.py $@

# The picture in the README; rerun after the drawing changes.
core-png: $(CORE_GDS)
	$(PYTHON) layout/core.py $(CORE_GDS) --png doc/kearam_core.png

# The gate-level Verilog is for the reset test, the JSON for the netlist
build/ctrl/kearam_ctrl.json: rtl/kearam_ctrl.sv flow/synth_ctrl.tcl
	mkdir -p build/ctrl
	yosys -q -l build/ctrl/kearam_ctrl.yosys.log -c flow/synth_ctrl.tcl

$(CTRL_NETLIST): build/ctrl/kearam_ctrl.json scripts/ctrl_netlist.py
	$(PYTHON) scripts/ctrl_netlist.py $< $@

levels-check:
	$(PYTHON) scripts/gen_levels.py --check
	$(PYTHON) scripts/gen_stimulus.py --check

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: build unit signoff datasheet-check pending

# The datasheet's generator on the run just made, into build/datasheet/
datasheet-check:
	mkdir -p build/datasheet
	cp doc/datasheet.rst doc/kearam_core.png build/datasheet/
	$(PYTHON) scripts/datasheet.py --run "run of make test" --run-dir build/signoff \
	    --doc build/datasheet/datasheet.rst --images build/datasheet

unit:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side. The macro's takes all cores but
# CORE_JOBS, and the core's runs (signoff starts two at a time) take that
# one at the lowest priority, so that they never slow a macro run, whose
# limit is 20 minutes. Each log is printed when all are done.
CORE_JOBS := 1
MACRO_JOBS = $(shell echo $$(( $(JOBS) > $(CORE_JOBS) + 1 ? $(JOBS) - $(CORE_JOBS) : 1 )))

signoff: build
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); jobs=$(MACRO_JOBS); priority=0; \
	    [ $$name = kearam_core ] && jobs=$(CORE_JOBS) && priority=19; \
	    nice -n $$priority signoff run $$config -j $$jobs > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

pending:
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Design benches outside the rows
# ------------------------------------------------------------------------------

# Each corner's output is kept in runs/, failures too.
WRITE_CORNERS    := tt ff_hot sf_cold ss_cold
DECODER_CORNERS  := tt ss_cold ff_hot
HARDENED_CORNERS := tt ff_hot
STANDBY_CORNERS  := tt ff_hot ss_cold sf_cold
EARLY_CE_CORNERS := tt ss_cold ff_hot sf_cold
WAKE_CORNERS     := tt ss_cold ss_hot ff_hot sf_cold

# The summary line of signoff sim leaves out a deck's error count, so a
# bench that prints one has it taken from each corner's log
# $(call run_errors,BENCH,CORNER)
run_errors = grep -H "^errors " build/signoff/kearam.sim.$(1)/spec/$(1)/$(2)/run.log

# $(call design_bench,BENCH,CORNERS,RECORD[,errors])
define design_bench
	mkdir -p runs
	for corner in $(2); do \
	    echo "== $(1) $$corner"; signoff sim signoff/kearam.toml $(1) --corner $$corner; \
	    $(if $(4),$(call run_errors,$(1),$$corner);) \
	done 2>&1 | tee runs/$(3).txt
endef

write-bench: build
	$(call design_bench,writecell,$(WRITE_CORNERS),write_bench)

decoder-bench: build
	$(call design_bench,decoder,$(DECODER_CORNERS),decoder_bench)

# The first write after a 10 us standby, and after a 20 ns one
rail-wake-bench: build
	$(call design_bench,rail_wake,$(WAKE_CORNERS),rail_wake_bench)

hardened-bench: build
	$(call design_bench,hardened,$(HARDENED_CORNERS),hardened_bench)

# Each block's shortest bench at the crossings of process, supply,
# temperature and MIM capacitance; one record a run, joined in runs/.
CROSS_CORNERS := ss_hv_cold ff_lv_hot fs_cold fs_hot sf_hot ss_cold_cmin ff_hot_cmax
CROSS_BENCHES := writecell decoder strike readpath access leakage core

crossings: build
	mkdir -p build/crossings runs
	for bench in $(CROSS_BENCHES); do for corner in $(CROSS_CORNERS); do \
	    echo "$$bench $$corner"; \
	done; done | xargs -P $(JOBS) -L 1 sh -c \
	    'config=crossings/kearam_crossings.toml; \
	     [ $$0 = core ] && config=crossings/kearam_core_crossings.toml; \
	     signoff sim $$config $$0 --corner $$1 --samples 0 \
	        --out build/crossings/$$0_$$1 > build/crossings/$$0_$$1.txt 2>&1; true'
	for bench in $(CROSS_BENCHES); do for corner in $(CROSS_CORNERS); do \
	    echo "== $$bench $$corner"; grep -v '^Not a sign-off' build/crossings/$${bench}_$${corner}.txt; \
	done; done > runs/crossings.txt

# 40 mismatch samples of the write bench at the two cold, 1.08 V corners
write-mismatch: build
	mkdir -p runs
	for corner in ss_cold sf_cold; do \
	    echo "== writecell $$corner, 40 samples"; \
	    signoff sim signoff/kearam.toml writecell --corner $$corner --samples 40 -j $(JOBS); \
	done 2>&1 | tee runs/write_mismatch.txt

standby-strike-bench: build
	$(call design_bench,standby_strike,$(STANDBY_CORNERS),standby_strike_bench)

early-ce-bench: build
	$(call design_bench,early_ce,$(EARLY_CE_CORNERS),early_ce_bench,errors)

# The macro deck under March C-, 166 cycles, at every corner
march-bench: build
	mkdir -p runs
	{ signoff sim signoff/kearam.toml march -j $(JOBS); \
	  $(call run_errors,march,*); } 2>&1 | tee runs/march_bench.txt

# The same with no standby between elements, 161 cycles
march-plain-bench: build
	mkdir -p runs
	{ signoff sim signoff/kearam.toml march_plain -j $(JOBS); \
	  $(call run_errors,march_plain,*); } 2>&1 | tee runs/march_plain_bench.txt

# Power-up and a 10 us standby, each with its first writes, at every
# corner, two runs at a time; the error counts and probed levels follow
WAKE_RUNS := build/signoff/kearam.sim.wake/spec/wake

wake-bench: build
	mkdir -p runs
	signoff sim signoff/kearam.toml wake -j 2 2>&1 | tee runs/wake_bench.txt
	for corner in tt ss_cold ss_hot ff_hot sf_cold; do \
	    echo "== wake $$corner"; \
	    grep -E '^[a-z0-9_]+ += ' $(WAKE_RUNS)/$$corner/run.log | grep -vE '^[cdsw][0-9]+b[0-9]+ '; \
	done 2>&1 | tee -a runs/wake_bench.txt

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

# Rewrites the generated tables of doc/datasheet.rst and its plots from the
# folders that `signoff run` left in RUN_DIR; RUN_LABEL names that run.
RUN_DIR   ?= build/signoff
RUN_LABEL ?=

datasheet:
	@test -n "$(RUN_LABEL)" || { echo 'make datasheet needs RUN_LABEL="...", the name of the run' >&2; exit 1; }
	$(PYTHON) scripts/datasheet.py --run "$(RUN_LABEL)" --run-dir $(RUN_DIR)

clean:
	rm -rf build
