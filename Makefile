#===============================================================================
# Makefile  Build, simulation and test targets for Khavo
#===============================================================================

IVERILOG       = iverilog
IVERILOG_FLAGS = -g2012
TCLSH          = tclsh
SIGNOFF        = signoff
BUILD          = build
CONFIGS        = $(wildcard signoff/*.toml)
RUN_CONFIGS    = $(filter-out %.limits.toml,$(CONFIGS))

RTL_TOP        = khavo_decoder_cosim
RTL_SOURCES    = benches/khavo_decoder_cosim.sv rtl/khavo_decoder.sv
RTL_IMAGE      = $(BUILD)/rtl/$(RTL_TOP).vvp

MODEL_SOURCE   = model/khavo_dac_model.sv
LOGIC_SOURCES  = rtl/khavo_decoder.sv $(MODEL_SOURCE)
LOGIC_OUT      = $(BUILD)/logic
LOGIC_BENCHES  = decoder_tb decoder_reset

STIMULI        = ramp sfdr_lf sfdr_nyq settle
STIMULUS_FILES = $(STIMULI:%=$(BUILD)/stimulus/%.spice)
TYPICAL        = ramp sfdr_lf sfdr_nyq

MAGIC          = magic
MAGICRC        = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON         = $(or $(PYTHON_EXE),python3)
ARRAY_GDS      = $(BUILD)/layout/khavo_array.gds
ARRAY_NETLIST  = $(BUILD)/layout/khavo_array.spice
PLOT_ENV       = $(BUILD)/plot-env
MODEL_RECORDS  = $(BUILD)/model_records/records.csv
JOBS           = 2

.PHONY: all build rtl stimulus layout array-caps flow model-records plots test test-scripts signoff $(TYPICAL) $(LOGIC_BENCHES)

#-------------------------------------------------------------------------------
# Typical whole-DAC simulations
#-------------------------------------------------------------------------------

# The three runs take one core each, so they run side by side. Each keeps
# its output in build/typical/BENCH.log and prints it when it ends.
all:
	@$(MAKE) --no-print-directory -j3 $(TYPICAL)

$(TYPICAL): build
	@mkdir -p $(BUILD)/typical
	@echo "$@: started at $$(date +%T)"
	@status=0; \
	$(SIGNOFF) sim signoff/khavo.toml $@ --corner tt > $(BUILD)/typical/$@.log 2>&1 || status=$$?; \
	echo "$@: ended at $$(date +%T) with status $$status"; \
	cat $(BUILD)/typical/$@.log; \
	exit $$status

#-------------------------------------------------------------------------------
# Built inputs
#-------------------------------------------------------------------------------

build: rtl stimulus layout

# Decoder image for d_cosim
rtl: $(RTL_IMAGE)

$(RTL_IMAGE): $(RTL_SOURCES)
	mkdir -p $(dir $@)
	$(IVERILOG) $(IVERILOG_FLAGS) -s $(RTL_TOP) -o $@ $(RTL_SOURCES)

# Code sequences for the whole-DAC benches
stimulus: $(STIMULUS_FILES)

$(BUILD)/stimulus/%.spice: scripts/stimulus.tcl
	mkdir -p $(dir $@)
	$(TCLSH) scripts/stimulus.tcl $* > $@.tmp
	mv $@.tmp $@

#-------------------------------------------------------------------------------
# Array layout
#-------------------------------------------------------------------------------

layout: $(ARRAY_GDS) $(ARRAY_NETLIST)

# The script prints every tree net's drawn length per layer into the log.
$(ARRAY_GDS): layout/khavo_array.tcl
	mkdir -p $(dir $@)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/khavo_array.tcl \
	    > $(BUILD)/layout/khavo_array.log 2>&1 || (cat $(BUILD)/layout/khavo_array.log; exit 1)
	grep '^length' $(BUILD)/layout/khavo_array.log

# Merged fingers for the simulations, checked against the schematic by signoff
$(ARRAY_NETLIST): $(ARRAY_GDS) layout/khavo_array_extract.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/khavo_array_extract.tcl \
	    > $(BUILD)/layout/khavo_array_extract.log 2>&1 || (cat $(BUILD)/layout/khavo_array_extract.log; exit 1)
	grep -q '^.ends' $@

# Extracted capacitance of the twenty data nets
array-caps: layout
	$(SIGNOFF) extract signoff/khavo_array.toml khavo_array
	$(TCLSH) scripts/net_caps.tcl $(BUILD)/extracted/khavo_array.spice

doc/khavo_array.png: $(ARRAY_GDS) scripts/array_png.py
	$(PYTHON) scripts/array_png.py $(ARRAY_GDS) $@

#-------------------------------------------------------------------------------
# Logic benches
#-------------------------------------------------------------------------------

# Signoff runs these with LOGIC_OUT set to its own run folder.
decoder_tb:    FIGURE = failures
decoder_reset: FIGURE = unknown_outputs

$(LOGIC_BENCHES):
	$(TCLSH) scripts/logic_bench.tcl -out $(LOGIC_OUT) -top $@ -figure $(FIGURE) \
	    benches/$@.sv $(LOGIC_SOURCES)

#-------------------------------------------------------------------------------
# Decoder flow
#-------------------------------------------------------------------------------

# The stock flow on the decoder, run under build/flow, with its figures
flow:
	$(TCLSH) flow/flow.tcl

#-------------------------------------------------------------------------------
# Model records
#-------------------------------------------------------------------------------

# Every tone k/128 fs over 1024 periods, at each corner and for the 20 tt
# mismatch samples, with parameters from the model bench's own runs. Not in
# CI, because it takes about two hours on two cores. JOBS sets the runs at
# a time.
model-records: build
	$(TCLSH) scripts/model_records.tcl -jobs $(JOBS) -periods 1024

#-------------------------------------------------------------------------------
# Datasheet curves
#-------------------------------------------------------------------------------

# Drawn from the run folders of the last whole signoff run and the model
# records, into doc/plots.
plots:
	test -x $(PLOT_ENV)/bin/python || \
	    { python3 -m venv $(PLOT_ENV) && $(PLOT_ENV)/bin/pip install -q matplotlib numpy; }
	$(PLOT_ENV)/bin/python scripts/datasheet_plots.py $(BUILD)/signoff/khavo \
	    $(MODEL_RECORDS) doc/plots

#-------------------------------------------------------------------------------
# Tests
#-------------------------------------------------------------------------------

test: test-scripts signoff

test-scripts:
	$(TCLSH) tests/sfdr_test.tcl
	$(TCLSH) tests/net_caps_test.tcl
	$(TCLSH) tests/logic_bench_test.tcl
	$(TCLSH) tests/decoder_flow_test.tcl
	$(TCLSH) tests/model_test.tcl

# Every configuration runs whole; the last line of each is its verdict.
signoff: build
	@status=0; \
	for config in $(RUN_CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status
