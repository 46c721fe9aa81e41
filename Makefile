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
typical: deps rtl extracted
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

# benches with binding rows at the crossings, outside CI, into doc/crossings.md
# CROSSING_BENCHES=pole runs a subset.
.PHONY: crossings
crossings: deps rtl
	$(PYTHON) tools/crossings.py $(CROSSING_BENCHES)

# eta of the quad with ideal gate drive and added source capacitance, at tt, outside CI
# ngspice runs here without signoff, so the start-up file below loads the kit's models itself.
ETA_STUDY := build/eta_study
ETA_OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi

.PHONY: eta_study
eta_study: deps
	@test -n "$(PDK_ROOT)" || { echo "eta_study: PDK_ROOT is not set"; exit 1; }
	@rm -rf $(ETA_STUDY) && mkdir -p $(ETA_STUDY)
	@printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' \
		'setcs sourcepath = ( $$sourcepath $(CURDIR) $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models )' \
		'osdi $(ETA_OSDI)/psp103.osdi' 'osdi $(ETA_OSDI)/psp103_nqs.osdi' \
		'osdi $(ETA_OSDI)/r3_cmc.osdi' 'osdi $(ETA_OSDI)/mosvar.osdi' > $(ETA_STUDY)/.spiceinit
	@cd $(ETA_STUDY) && ngspice -b $(CURDIR)/benches/eta_study.sp > run.log 2>&1 \
		|| { echo "eta_study: ngspice failed, see $(ETA_STUDY)/run.log"; exit 1; }
	@! grep -qi '^error' $(ETA_STUDY)/run.log || { echo "eta_study: errors in $(ETA_STUDY)/run.log"; exit 1; }
	@test "$$(wc -l < $(ETA_STUDY)/studies.txt)" -eq 5 || { echo "eta_study: not every study ran"; exit 1; }
	@printf '%-24s %8s %8s\n' study eta mp_v
	@for study in $$(cat $(ETA_STUDY)/studies.txt); do \
		SIGNOFF_DIR=$(ETA_STUDY)/$$study $(PYTHON) benches/measure.py eta > $(ETA_STUDY)/$$study.txt || exit 1; \
		awk -v name=$$study '$$1 == "eta" {eta = $$3} $$1 == "mp_v" {mp = $$3} \
			END {printf "%-24s %8s %8s\n", name, eta, mp}' $(ETA_STUDY)/$$study.txt; \
	done

rl_array:
	$(PYTHON) tools/gen_rl_array.py cells/tx_rl_array.spice

# model package of the typical corner, fitted from the block runs, for the logic bench
.PHONY: model_params model_records logic flow
model_params: deps rtl extracted
	signoff sim signoff/txmod.toml model_fit --corner tt --out build/model_params
	@test -s build/model_params/spec/model_fit/tt/tx_model_params.sv \
		|| { echo "model_params: the fit wrote no package"; exit 1; }
	cp build/model_params/spec/model_fit/tt/tx_model_params.sv model/tx_model_params_tt.sv

# records of the model too long for CI, beside the transistor runs of every corner, into
# doc/model_records.md and two plots
model_records: deps rtl extracted
	signoff sim signoff/txmod.toml model im3 gain pole -j 8 --out build/model_records
	$(PYTHON) tools/model_records.py build/model_records

# logic bench and reset test, and the stock flow of tx_control, as the sign-off runs them
logic:
	bash benches/logic.sh

flow:
	bash flow/run.sh

# every layout script writes build/layout/CELL.gds with the kit's PCells
# LAYOUTS=layout/tx_rl_array.py draws one.
KLAYOUT ?= klayout
PYTHON_EXE ?= python3
LAYOUTS ?= $(wildcard layout/tx_*.py)

.PHONY: layout layout_plots

layout:
	@test -n "$(LAYOUTS)" || { echo "no layout scripts in layout/"; exit 1; }
	@mkdir -p build/layout
	@for script in $(LAYOUTS); do \
		echo "$$script"; \
		KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r $$script || exit 1; \
	done

# Magic's extraction of every drawn block, with each schematic device's fingers merged back
# into one instance, as the sign-off simulates it. Each block is extracted through its own
# configuration, because signoff/txmod.toml names the merged netlists that this target writes.
DRAWN := $(patsubst layout/%.py,%,$(wildcard layout/tx_*.py))

.PHONY: extracted
extracted: layout
	@mkdir -p build/extracted
	@for cell in $(DRAWN); do \
		signoff extract signoff/$$cell.toml $$cell || exit 1; \
		$(PYTHON) tools/merge_fingers.py $$cell build/extracted/$$cell.spice cells/$$cell.spice \
			build/extracted/$$cell.merged.spice || exit 1; \
	done

# doc/plots/CELL.png of every layout, drawn by tools/plot_layout.py
layout_plots:
	@mkdir -p doc/plots
	@for gds in build/layout/*.gds; do \
		$(PYTHON_EXE) tools/plot_layout.py $$gds doc/plots/$$(basename $$gds .gds).png || exit 1; \
	done

clean:
	rm -rf build
