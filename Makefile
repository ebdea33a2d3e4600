# eldstep_ldo build and checks

BUILD := build
COSIM := $(BUILD)/cosim/ldo_seq_cosim.so
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
PYTHON ?= python3
# cores for signoff; empty lets signoff choose
JOBS ?=

.PHONY: all cosim dac layout layout-plots datasheet crossings wake block logic logic-reset flow unit signoff test clean

all: cosim

# SEQUENCER FOR D_COSIM
# vlnggen names the library after the first .v file and writes it to the current folder.
$(COSIM): rtl/ldo_seq.sv cosim/ldo_seq_cosim.v
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module ldo_seq_cosim \
		../../rtl/ldo_seq.sv ../../cosim/ldo_seq_cosim.v > vlnggen.log 2>&1 \
		|| (tail -30 vlnggen.log; exit 1)
	test -f $(COSIM)

cosim: $(COSIM)

# GENERATED NETLIST
dac:
	$(PYTHON) tools/gen_ldo_dac.py spice/ldo_dac.spice

# DRAWN CORE
# Each script writes its own GDS, which is never committed.
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
LAYOUT_CELLS := ldo_dac ldo_mux
LAYOUT_GDS := $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)

# ldo_dac.py places the devices that it reads from the schematic.
$(BUILD)/layout/%.gds: layout/%.py layout/devices.py spice/%.spice
	mkdir -p $(BUILD)/layout
	$(LAYOUT_PYTHON) layout/$*.py $@

layout: $(LAYOUT_GDS)

# The plots need matplotlib beside klayout, which the pip klayout package gives.
layout-plots: $(LAYOUT_GDS)
	for cell in $(LAYOUT_CELLS); do \
		$(PYTHON) tools/plot_layout.py $(BUILD)/layout/$$cell.gds doc/plots/$${cell}_layout.png || exit 1; \
	done

# DATASHEET, OUTSIDE CI
# Reads the folders that the last whole signoff runs left in build/signoff, so run
# `signoff run` on each configuration first.
datasheet: layout-plots
	$(PYTHON) tools/make_datasheet.py

# CROSSINGS, OUTSIDE CI
# The report is written even when signoff fails, so that misses are recorded, and the
# target still fails afterwards.
CROSSINGS_RUN := $(BUILD)/signoff/crossings

crossings: $(COSIM) $(LAYOUT_GDS)
	status=0; \
	signoff run -j 2 benches/crossings/crossings.toml || status=$$?; \
	$(PYTHON) tools/crossings_report.py $(CROSSINGS_RUN) doc/crossings.md || exit 1; \
	exit $$status

# MAIN JOB: THE WAKE AT TYPICAL
wake: $(COSIM) $(LAYOUT_GDS)
	signoff sim signoff/eldstep_ldo.toml wake --corner tt --at iload=0.005 --samples 0
	$(PYTHON) tools/plot_wake.py $(BUILD)/signoff/eldstep_ldo.sim.wake/spec/wake/tt_iload_0.005/wake.dat \
		$(BUILD)/wake_tt_5ma.png

# ONE BLOCK BENCH AT ONE CORNER
BENCH ?= ldo_ea_dc
CORNER ?= tt
block:
	signoff sim benches/blocks/blocks.toml $(BENCH) --corner $(CORNER)

# SEQUENCER RESET TEST IN ICARUS
logic-reset:
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -o $(BUILD)/logic/reset.vvp rtl/ldo_seq.sv tests/logic/ldo_seq_reset_tb.sv
	vvp -n $(BUILD)/logic/reset.vvp

# SEQUENCER BENCHES IN ICARUS
# Each log is printed and then searched for its figures, so that a bench that ends without
# them fails here.
LOGIC_BENCHES := reset sequence

logic:
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -o $(BUILD)/logic/reset.vvp rtl/ldo_seq.sv tests/logic/ldo_seq_reset_tb.sv
	iverilog -g2012 -o $(BUILD)/logic/sequence.vvp rtl/ldo_seq.sv tests/logic/ldo_seq_tb.sv
	for bench in $(LOGIC_BENCHES); do \
		vvp -n $(BUILD)/logic/$$bench.vvp > $(BUILD)/logic/$$bench.log 2>&1; \
		status=$$?; \
		cat $(BUILD)/logic/$$bench.log; \
		[ $$status -eq 0 ] || exit 1; \
	done
	grep -q '^reset_unknowns = [0-9]' $(BUILD)/logic/reset.log
	grep -q '^reset_wrong = [0-9]' $(BUILD)/logic/reset.log
	grep -q '^failures = [0-9]' $(BUILD)/logic/sequence.log

# SEQUENCER THROUGH ORFS
FLOW_CORES ?= 2

flow:
	$(PYTHON) tools/run_flow.py --cores $(FLOW_CORES)

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

signoff: $(COSIM) $(LAYOUT_GDS)
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $(if $(JOBS),-j $(JOBS)) $$config > $(BUILD)/signoff_$$(basename $$config .toml).log 2>&1; \
		code=$$?; \
		cat $(BUILD)/signoff_$$(basename $$config .toml).log; \
		last=$$(tail -n 1 $(BUILD)/signoff_$$(basename $$config .toml).log); \
		case "$$last" in \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$code -eq 0 ] || status=1 ;; \
			*) status=1 ;; \
		esac; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

test: unit signoff

clean:
	rm -rf $(BUILD)
