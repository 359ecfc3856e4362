# Pukari receiver channel

CONFIG := signoff/pukari.toml
CONFIGS := $(filter-out signoff/scratch%,$(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= detect
CORNER ?= tt
BUILD := build

# ngspice's digital code models read heap memory they never set (valgrind shows
# it in digital.cm), and a d_cosim output such as done could then be lost
# depending on the deck's memory layout. A fixed malloc fill pattern makes each
# run repeat exactly. It is given only to the runs whose transients depend on
# the logic's events through d_cosim (the channel's configuration, which runs no
# Magic): Magic's DRC reads memory of its own that the same pattern turns into a
# crash, so every other run, and every Magic run, goes without it. The channel's
# rail configuration runs Magic's extraction and one small-signal bench, at whose
# operating point the logic sits at reset with a forced code, so it goes without it.
COSIM_CONFIGS := signoff/pukari.toml
LOGIC_FILL := env MALLOC_PERTURB_=165
NO_FILL := env -u MALLOC_PERTURB_

.PHONY: all rtl model sim block signoff pending test unit clean crossings record plots flow dies

all: rtl model extract
	$(LOGIC_FILL) signoff sim $(CONFIG) detect --corner tt

# calibration logic for d_cosim, through Verilator
rtl: $(BUILD)/rtl/pukari_cal_cosim.so

# The installed shim frees its VerilatedContext on leaving Cosim_setup, so the
# model's eval reads freed memory and an output can stay stuck at random. Build
# from a copy that keeps the context for the model's life.
SHIM_SOURCE := $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)
SHIM := $(BUILD)/rtl/shim

$(BUILD)/rtl/pukari_cal_cosim.so: rtl/pukari_cal_cosim.v rtl/pukari_cal.sv
	rm -rf $(BUILD)/rtl && mkdir -p $(SHIM)
	sed -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;/' \
	    -e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' \
	    $(SHIM_SOURCE)/verilator_shim.cpp > $(SHIM)/verilator_shim.cpp
	grep -q 'VerilatedContext \*contextp = new VerilatedContext;' $(SHIM)/verilator_shim.cpp
	grep -q 'new Vlng{contextp}' $(SHIM)/verilator_shim.cpp
	! grep -q 'unique_ptr' $(SHIM)/verilator_shim.cpp
	cp $(SHIM_SOURCE)/verilator_main.cpp $(SHIM)/
	ln -s $(SHIM_SOURCE)/ngspice $(SHIM)/ngspice
	echo "setcs sourcepath = ( $(abspath $(SHIM)) \$$sourcepath )" > $(SHIM)/.spiceinit
	cd $(BUILD)/rtl && SPICE_USERINIT_DIR=$(abspath $(SHIM)) ngspice vlnggen $(abspath $^) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat $(BUILD)/rtl/vlnggen.log; exit 1; }
	grep -q '$(abspath $(SHIM))/verilator_shim.cpp' $(BUILD)/rtl/pukari_cal_cosim_obj_dir/verilator_shim.d

# channel model, compiled from its Verilog-A source by OpenVAF
model: $(BUILD)/model/pukari_channel.osdi

$(BUILD)/model/pukari_channel.osdi: model/pukari_channel.va
	mkdir -p $(BUILD)/model
	openvaf $< -o $@ > $(BUILD)/model/openvaf.log 2>&1 || { cat $(BUILD)/model/openvaf.log; exit 1; }

sim: rtl model extract
	$(LOGIC_FILL) signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# one block bench of benches/blocks, through a generated configuration
block: $(BUILD)/blocks.toml
	$(NO_FILL) signoff sim $< $(BENCH) --corner $(CORNER)

$(BUILD)/blocks.toml: $(wildcard benches/blocks/*.sp) Makefile
	mkdir -p $(BUILD)
	@{ echo 'include = "signoff/pukari.limits.toml"'; \
	   echo '[library]'; \
	   echo 'cells = ["bias", "tia_core", "postamp", "idac6", "comparator"]'; \
	   echo 'schematic = "cells/{cell}.spice"'; \
	   for deck in $(sort $(wildcard benches/blocks/*.sp)); do \
	       echo '[[bench]]'; \
	       echo "name = \"$$(basename $$deck .sp)\""; \
	       echo "deck = \"$$deck\""; \
	   done; } > $@

# each block's shortest bench at the corner crossings, outside CI
crossings: rtl extract
	$(NO_FILL) python3 benches/crossings.py

# routed flow of the calibration logic, in build/flow
flow:
	python3 flow/run.py

# residual offset of 200 model samples at the slow corners, outside CI
record: rtl model extract
	$(LOGIC_FILL) python3 benches/record.py
	python3 doc/plots.py residual

# residual of each fixed-seed die at the slow corners from the last make signoff run,
# outside CI (LABEL=before or after)
LABEL ?= after
dies:
	python3 benches/dies.py $(LABEL) --run $(BUILD)/signoff/pukari/spec/trim_mismatch

# datasheet curves and tables from the last make signoff and make record
plots:
	python3 doc/plots.py

# Block layouts from their Magic scripts, with their LEF, and pictures for doc/ by KLayout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
DRAWN := tia_core postamp idac6 comparator bias
.PHONY: layout layout-picture extract

layout:
	@mkdir -p $(BUILD)/layout
	@for cell in $(DRAWN); do \
	    echo "drawing $(BUILD)/layout/$$cell.gds from layout/$$cell.tcl"; \
	    rm -f $(BUILD)/layout/$$cell.gds; \
	    $(NO_FILL) magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > $(BUILD)/layout/$$cell.log 2>&1 \
	        || { cat $(BUILD)/layout/$$cell.log; exit 1; }; \
	    ! grep -q '^Error' $(BUILD)/layout/$$cell.log || { cat $(BUILD)/layout/$$cell.log; exit 1; }; \
	    test -s $(BUILD)/layout/$$cell.gds || { cat $(BUILD)/layout/$$cell.log; echo "error: no $(BUILD)/layout/$$cell.gds"; exit 1; }; \
	done

# flat extractions with parallel devices merged, which the channel's rows simulate
extract: layout
	@for cell in $(DRAWN); do \
	    echo "extracting build/extracted/merged/$$cell.spice"; \
	    CELL=$$cell $(NO_FILL) magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > $(BUILD)/layout/$$cell.extract.log 2>&1 \
	        || { cat $(BUILD)/layout/$$cell.extract.log; exit 1; }; \
	    python3 layout/netlist.py $(BUILD)/extracted/merged/$$cell.raw.spice cells/$$cell.spice $$cell || exit 1; \
	done

layout-picture: layout
	PYTHON_EXE=$(PYTHON_EXE) python3 doc/plots.py layout

# Every configuration runs, two at a time: a block's configuration simulates its
# four corners at once and leaves cores free, so the channel's long run shares the
# machine with the blocks'. Each run's output goes to build/logs/NAME.log and is
# printed in the order of CONFIGS once all have ended; any failure fails the target.
SIGNOFF_JOBS ?= 2
# the two longest first: the channel, and the TIA core's rail runs on its
# extraction with wire resistance
SIGNOFF_FIRST := $(CONFIG) signoff/tia_core_rails.toml
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-run-%,$(filter $(SIGNOFF_FIRST),$(CONFIGS)) $(filter-out $(SIGNOFF_FIRST),$(CONFIGS)))
.PHONY: $(SIGNOFF_RUNS)

signoff: rtl model extract
	@rm -rf $(BUILD)/logs && mkdir -p $(BUILD)/logs
	@$(MAKE) --no-print-directory -k -j $(SIGNOFF_JOBS) $(SIGNOFF_RUNS); status=$$?; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config"; \
	    cat $(BUILD)/logs/$$name.log || status=1; \
	    test -f $(BUILD)/logs/$$name.ok || status=1; \
	done; \
	exit $$status

$(SIGNOFF_RUNS): signoff-run-%:
	@case " $(COSIM_CONFIGS) " in \
	    *" signoff/$*.toml "*) $(LOGIC_FILL) signoff run signoff/$*.toml > $(BUILD)/logs/$*.log 2>&1;; \
	    *) $(NO_FILL) signoff run signoff/$*.toml > $(BUILD)/logs/$*.log 2>&1;; \
	esac && touch $(BUILD)/logs/$*.ok

pending:
	@echo "Pending items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi

unit:
	python3 -m pytest -q tests

test: rtl model unit pending signoff

clean:
	rm -rf $(BUILD)
