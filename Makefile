SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
export PDK := ihp-sg13g2

.PHONY: all cosim table sources test logic scripts layout extracted signoff cost crossings demo clean

all: cosim

table: rtl/ratrim_angle_table.svh

rtl/ratrim_angle_table.svh: scripts/gen_angle_table.py
	$(PYTHON) scripts/gen_angle_table.py --radix 0.52 --output $@

# Clock, power-up and square-wave sources of the benches as explicit PWL lists
sources: scripts/gen_sources.py
	$(PYTHON) scripts/gen_sources.py

# Icarus models of the FSM, the tester and the radix sequencer for ngspice's d_cosim
cosim:
	sh scripts/build_cosim.sh $(BUILD)/cosim

logic:
	sh tests/logic/run.sh $(BUILD)/logic

# GDS of the staircase and the accumulator from their Magic scripts
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout:
	mkdir -p $(BUILD)/layout
	for block in staircase accumulator; do \
	  rm -f $(BUILD)/layout/$$block.gds; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$block.tcl < /dev/null > $(BUILD)/layout/$$block.log 2>&1; \
	  test -s $(BUILD)/layout/$$block.gds || { cat $(BUILD)/layout/$$block.log; exit 1; }; \
	done

# Magic's netlists of the drawn blocks, then one device for each set of parallel fingers
extracted: layout
	for block in staircase accumulator; do \
	  signoff extract signoff/ratrim_$$block.toml $$block || exit 1; \
	done
	$(PYTHON) scripts/merge_fingers.py staircase accumulator

# Tests of the project's own scripts
scripts:
	$(PYTHON) -m unittest tests/cost/test_cost_table.py tests/merge/test_merge_fingers.py \
	  tests/measure/test_angle_measure.py

# Every configuration in signoff/ whole, then the open list and the cost of the runs
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: cosim extracted
	mkdir -p $(BUILD)
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config | tee $(BUILD)/signoff_$$name.log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	  grep -q '^SIGNOFF \(FAIL\|ERROR\)' $(BUILD)/signoff_$$name.log && status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	echo; echo "Cost of the runs (scripts/cost_table.py):"; \
	$(PYTHON) scripts/cost_table.py $(BUILD)/signoff > $(BUILD)/cost.md || status=1; \
	cat $(BUILD)/cost.md; \
	exit $$status

# Block benches once at the crossings of the ranges, outside CI
CROSSINGS := slow_hot_bcs fast_cold_wcs fast_hot_wcs
CROSSING_BENCHES := stability comparator comparator_decision radix swdrv clockgen bias

crossings: cosim
	status=0; \
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim tests/crossings/crossings.toml $$bench --corner $$corner --samples 0 \
	      --out $(BUILD)/crossings/$$bench-$$corner || status=1; \
	  done; \
	done; \
	exit $$status

# Cost table of the last signoff run
cost:
	$(PYTHON) scripts/cost_table.py $(BUILD)/signoff

test: cosim logic scripts layout signoff

# One trim and the first conversion of each angle row at tt, about ten minutes
demo: cosim extracted
	signoff sim signoff/ratrim.toml angle --corner tt --samples 0 --at conversions=1 --out $(BUILD)/demo
	@for run in $(BUILD)/demo/spec/angle/*/; do \
	  grep -h '^tester: trim' $$run/run.log; grep -h '^conversion' $$run/post.log; \
	done

clean:
	rm -rf $(BUILD)
