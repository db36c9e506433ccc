# spiketime-activator

PYTHON ?= python3
CONFIG := signoff/spiketime.toml
CORNER ?= typical
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: all install rtl logic logic_bench logic_reset flow test check unit bench signoff pending table crossings noise transfer clean

all: rtl logic layout

# Python packages of the measurement code
install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Sequencer for d_cosim (Icarus)
rtl: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/sequencer.sv rtl/sequencer_cosim.sv

# Synthesised sequencer for the logic power estimate
logic: build/logic/sequencer_netlist.v

build/logic/sequencer_netlist.v: rtl/sequencer.sv flow/synth_power.tcl
	mkdir -p $(@D)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) yosys -q -l build/logic/synth.log -c flow/synth_power.tcl

# Sequencer benches in Icarus, with the real-number model
logic_bench logic_reset:
	$(PYTHON) -m spiketime.logic $@

# Sequencer through the stock flow, routed and timed at the slow and fast corners
flow:
	$(PYTHON) -m spiketime.flow build/flow

# Drawn cells, one klayout.db script each
LAYOUT_CELLS := comparator sampler
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/drawing.py spice/%.spice
	mkdir -p $(@D)
	$(LAYOUT_PYTHON) layout/$*.py $@

# Measurement and trim code
test:
	$(PYTHON) -m pytest -v tests

# Tests, then the whole sign-off of every configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: all test signoff

# Whole circuit at one corner, five held outputs against their taps
unit: all
	signoff sim $(CONFIG) unit --corner $(CORNER)
	grep -A5 'table: point' build/signoff/spiketime.sim.unit/spec/unit/$(CORNER)/command.log

# One bench at one corner: make bench BENCH=offset CORNER=slow_cold
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Every bench at every corner, judged against the specification; the
# configurations run side by side, each into its own log, printed whole after
signoff: all
	mkdir -p build
	status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/signoff-$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/signoff-$$(basename $$config .toml).log; done; \
	exit $$status

pending:
	cat signoff/pending

# Shortest bench of each block at the corner crossings, and the whole unit at
# the low supply on the fast die, outside CI (make -j4 crossings)
CROSSING_CORNERS := ff_low_supply_hot ss_high_supply_cold ss_passives_low ff_passives_high sf_cold fs_cold fast_hot_low_supply
CROSSING_BENCHES := ramp_loop startup offset droop latch_race buffer_ac
CROSSING_UNITS := fast_hot_low_supply ff_low_supply_hot
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).log)) \
	$(CROSSING_UNITS:%=build/crossings/unit.%.log)

crossings: all
	rm -rf build/crossings
	$(MAKE) -k $(CROSSING_LOGS); status=$$?; grep -h '^row ' $(CROSSING_LOGS); exit $$status

# A failed run keeps its log and fails the target, after the other runs
build/crossings/%.log:
	mkdir -p $(@D)
	signoff sim benches/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) --samples 0 --out build/crossings/$* > $@ 2>&1

# Noise estimate from .noise at a few corners, outside CI
# A device with a negative or undefined noise total fails the run, because
# some kit models give negative thermal noise when fully on.
NOISE_CORNERS ?= typical slow_hot fast_hot

noise: layout
	rm -rf build/noise
	for corner in $(NOISE_CORNERS); do \
	  folder=build/noise/$$corner/spec/noise/$$corner; \
	  signoff sim benches/noise.toml noise --corner $$corner --samples 0 --out build/noise/$$corner -j 1 || exit 1; \
	  for part in comparator hold_00 hold_31; do test -s $$folder/contributions_$$part.txt || exit 1; done; \
	  if grep -iE '= (-|nan|inf)' $$folder/contributions_*.txt; then echo "negative noise total at $$corner"; exit 1; fi; \
	  echo "noise at $$corner:"; grep -E '^[a-z0-9_]+ = ' $$folder/run.log || exit 1; \
	done

# Transfer error at the 32 step centres from the model, outside CI (make -j4 transfer)
TRANSFER_CORNERS := typical slow_cold slow_hot fast_hot

transfer: $(TRANSFER_CORNERS:%=build/transfer/%.log)
	$(PYTHON) -m spiketime.transfer build/transfer

build/transfer/%.log:
	mkdir -p $(@D)
	signoff sim $(CONFIG) model --corner $* --samples 0 --out build/transfer/$* > $@ 2>&1

# Stored tables (generated)
table:
	$(PYTHON) -m spiketime.tables logistic > tests/cases/logistic.txt
	$(PYTHON) -m spiketime.tables chaotic > tests/cases/chaotic.txt

clean:
	rm -rf build
