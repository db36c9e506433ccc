# spiketime-activator

PYTHON ?= python3
CONFIG := signoff/spiketime.toml
CORNER ?= typical
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: all install rtl logic test check unit bench signoff pending table clean

all: rtl logic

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

# Measurement and trim code
test:
	$(PYTHON) -m pytest -v tests

# Tests, then the whole sign-off
check: all test
	signoff run $(CONFIG)

# Whole circuit at one corner, five held outputs against their taps
unit: all
	signoff sim $(CONFIG) unit --corner $(CORNER)
	grep -A5 'table: point' build/signoff/spiketime.sim.unit/spec/unit/$(CORNER)/command.log

# One bench at one corner: make bench BENCH=offset CORNER=slow_cold
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Every bench at every corner, judged against the specification
signoff: all
	signoff run $(CONFIG)

pending:
	cat signoff/pending

# Stored logistic table (generated)
table:
	$(PYTHON) -m spiketime.tables logistic > tests/cases/logistic.txt

clean:
	rm -rf build
