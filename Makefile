# DIBOR build and checks

SIGNOFF ?= signoff
IVERILOG ?= iverilog
RTL_OUT := build/rtl
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl whole test clean

all: rtl

# Install and check the tools
setup:
	bash scripts/setup.sh

# Compile the sequencer for ngspice d_cosim
rtl: $(RTL_OUT)/dibor_seq_cosim.vvp

$(RTL_OUT)/dibor_seq_cosim.vvp: rtl/dibor_seq.sv rtl/dibor_seq_cosim.sv
	mkdir -p $(RTL_OUT)
	$(IVERILOG) -g2012 -o $@ -s dibor_seq_cosim $^

# Run the whole-circuit bench at typical and print its reset timeline
whole: setup rtl
	$(SIGNOFF) sim signoff/dibor.toml whole --corner typ --at temp=27
	grep -h "trimmed: code\|timeline\|errors =" build/signoff/dibor.sim.whole/spec/whole/*/command.log

# Everything that CI runs: signoff on each configuration, whole
test: setup rtl
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
