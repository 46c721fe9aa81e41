IVERILOG ?= iverilog
PYTHON ?= python3

BUILD := build/rtl
RTL := rtl/tx_sequencer.sv rtl/tx_gain_decoder.sv rtl/tx_control.sv
BENCHES := startup sequence eta pole stab wake chain gain im3 offset noise power

.PHONY: all rtl typical test signoff rl_array clean

all: rtl

rtl: $(BUILD)/tx_control.vvp

# The RTL has no timescale of its own and takes the wrapper's, which is
# listed first.
$(BUILD)/tx_control.vvp: benches/tb_control_cosim.sv $(RTL)
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s tb_control_cosim -o $@ $^

# every bench of the whole circuit at tt, then their tables
typical: rtl
	@for bench in $(BENCHES); do \
		signoff sim signoff/txmod.toml $$bench --corner tt > build/typical_$$bench.log 2>&1 \
			|| { cat build/typical_$$bench.log; exit 1; }; \
		head -n 1 build/typical_$$bench.log; \
	done
	@$(PYTHON) tools/typical_table.py $(BENCHES)

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run signoff/txmod.toml

rl_array:
	$(PYTHON) tools/gen_rl_array.py cells/tx_rl_array.spice

clean:
	rm -rf build
