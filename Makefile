SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
export PDK := ihp-sg13g2

.PHONY: all cosim table sources test logic signoff demo clean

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

signoff: cosim
	mkdir -p $(BUILD)
	signoff run signoff/ratrim.toml | tee $(BUILD)/signoff.log; \
	status=$${PIPESTATUS[0]}; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	grep -q '^SIGNOFF FAIL' $(BUILD)/signoff.log && exit 1; \
	grep -q '^SIGNOFF ERROR' $(BUILD)/signoff.log && exit 1; \
	exit $$status

test: cosim logic signoff

demo: cosim
	signoff sim signoff/ratrim.toml angle --corner tt --at theta_deg=44.0

clean:
	rm -rf $(BUILD)
