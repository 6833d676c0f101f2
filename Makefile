# DIBOR build and checks

SIGNOFF ?= signoff
IVERILOG ?= iverilog
PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_CELLS := vref amp iout bias
CORE_GDS := $(CORE_CELLS:%=build/gds/%.gds)
RTL_OUT := build/rtl
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN ?= build/signoff/dibor
CORE_RUN ?= $(RUN)_core
WAVES ?=
PLOT_VENV := build/venv-datasheet

.PHONY: all setup rtl layout layout-png bench-tests rule-tests whole test crossings mismatch simtime datasheet clean

all: rtl

# Install and check the tools
setup:
	bash scripts/setup.sh

# Compile the sequencer for ngspice d_cosim
rtl: $(RTL_OUT)/dibor_seq_cosim.vvp $(RTL_OUT)/trim_search.vvp

$(RTL_OUT)/dibor_seq_cosim.vvp: rtl/dibor_seq.sv rtl/dibor_seq_cosim.sv
	mkdir -p $(RTL_OUT)
	$(IVERILOG) -g2012 -o $@ -s dibor_seq_cosim $^

# Compile the benches' trim search for ngspice d_cosim
$(RTL_OUT)/trim_search.vvp: benches/trim_search.sv
	mkdir -p $(RTL_OUT)
	$(IVERILOG) -g2012 -o $@ -s trim_search $^

# Known-answer test of the trim search: every trip code from none to 31
bench-tests: benches/trim_search.sv benches/trim_search_tb.sv
	mkdir -p $(RTL_OUT)
	$(IVERILOG) -g2012 -o $(RTL_OUT)/trim_search_tb.vvp -s trim_search_tb $^
	vvp -n $(RTL_OUT)/trim_search_tb.vvp | tee $(RTL_OUT)/trim_search_tb.log
	grep -q "^trim_search_tb: PASS" $(RTL_OUT)/trim_search_tb.log

# Draw the reference core with the kit's generators; GDS stays in build/gds
layout: $(CORE_GDS)

# One Magic run draws all four cells. Magic does not fail when the script stops on an
# error, so the old files are removed first and every cell is checked afterwards.
$(CORE_GDS) &: layout/core.tcl layout/resistor_layers.py
	mkdir -p build/gds
	rm -f $(CORE_GDS)
	PYTHON_EXE=$(PYTHON) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $<
	for gds in $(CORE_GDS); do test -s $$gds || exit 1; done

# Picture of the drawn core for the documents
layout-png: layout
	$(PYTHON) scripts/layout_png.py doc/layout.png $(CORE_GDS)

# Known-answer cases of the rule script: tie distance, wide-metal space, unreadable files
rule-tests:
	$(PYTHON) tests/rules/check.py

# Run the whole-circuit bench at typical and print its reset timeline
whole: setup rtl layout
	$(SIGNOFF) sim signoff/dibor.toml whole --corner typ --at temp=27
	grep -h "trimmed: code\|timeline\|errors =" build/signoff/dibor.sim.whole/spec/whole/*/command.log

# Everything that CI runs: signoff on each configuration, whole
test: setup rtl layout bench-tests rule-tests
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# Block benches at the crossings, outside CI; results in build/crossings/summary.txt
crossings: setup rtl
	tclsh scripts/crossings.tcl

# Reference mismatch run, outside CI: 200 seeds of the block bench, then the trimmed trip
# bench on the worst five; results in build/mismatch
mismatch: setup rtl
	tclsh scripts/mismatch.tcl

# Summed simulation time of the last signoff run, by bench
simtime:
	python3 scripts/simtime.py build/signoff/dibor
	python3 scripts/simtime.py build/signoff/dibor_core

# Datasheet table and curves from a finished signoff run; matplotlib goes into a venv under build/
# WAVES can name other run folders (signoff sim) that hold the step and power-up waveforms.
datasheet: $(PLOT_VENV)/installed
	$(PLOT_VENV)/bin/python tests/datasheet/check.py
	$(PLOT_VENV)/bin/python scripts/datasheet.py $(RUN) --core-run $(CORE_RUN) $(WAVES:%=--waves %) \
		$(if $(RUN_LABEL),--label "$(RUN_LABEL)") $(if $(CORE_RUN_LABEL),--core-label "$(CORE_RUN_LABEL)")

$(PLOT_VENV)/installed:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install --quiet matplotlib==3.10.9
	touch $@

clean:
	rm -rf build
