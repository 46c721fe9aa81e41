IVERILOG ?= iverilog
PYTHON ?= python3

BUILD := build/rtl
RTL := rtl/tx_sequencer.sv rtl/tx_gain_decoder.sv rtl/tx_control.sv
BENCHES := startup sequence eta pole stab wake chain gain im3 offset noise power

.PHONY: all deps rtl typical plots test signoff rl_array clean

all: rtl

# Python packages of the measurements, tests and plots
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --root-user-action=ignore -r requirements.txt

rtl: $(BUILD)/tx_control.vvp

# The RTL has no timescale of its own and takes the wrapper's, which is
# listed first.
$(BUILD)/tx_control.vvp: benches/tb_control_cosim.sv $(RTL)
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s tb_control_cosim -o $@ $^

# every bench of the whole circuit at tt, six at a time, then their tables
# A bench whose row is missed still prints its figures; one that prints none has failed.
typical: deps rtl
	@mkdir -p build
	@printf '%s\n' $(BENCHES) | xargs -P 6 -I{} sh -c \
		'signoff sim signoff/txmod.toml {} --corner tt > build/typical_{}.log 2>&1; \
		grep -Eq "^{} tt( mismatch)?: [a-z0-9_]*=" build/typical_{}.log \
		|| { echo "bench {} gave no figures, see build/typical_{}.log"; exit 255; }'
	@for bench in $(BENCHES); do head -n 1 build/typical_$$bench.log; done
	@$(PYTHON) tools/typical_table.py $(BENCHES)

plots: deps
	$(PYTHON) tools/plot_curves.py

test: deps rtl
	$(PYTHON) -m pytest -q tests

signoff: deps rtl
	signoff run signoff/txmod.toml

rl_array:
	$(PYTHON) tools/gen_rl_array.py cells/tx_rl_array.spice

clean:
	rm -rf build
