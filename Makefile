# Leodub build and test

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all rate netlist layout layout-plot channel ami test lane-tt plots return-loss-plot margin-plot \
	training-plot flow logic-layout-plot signoff crossed crossed-taps ibis clean

all: rate netlist layout channel ami

# bit rate include for the hand-written decks
rate: build/rate.spice

build/rate.spice: leodub/rate.py
	@mkdir -p build
	$(PYTHON) -m leodub.rate --spice $@

# netlist each leaf cell as a subcircuit
netlist: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' --tcl 'set top_is_subckt 1' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; exit 1; }

# drawn blocks
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
layout: build/gds/out_stage.gds

build/gds/out_stage.gds: layout/out_stage.py
	$(KLAYOUT) -r layout/out_stage.py

layout-plot: build/gds/out_stage.gds
	$(KLAYOUT) -r layout/plot_out_stage.py

# channel model and its SPICE view
channel:
	$(PYTHON) -m leodub.channel --out build/channel

# transmit FFE as an IBIS-AMI model
ami: build/ami/leodub_tx.so

build/ami/leodub_tx.so: ami/leodub_tx.cpp
	@mkdir -p build/ami
	g++ -O2 -fPIC -shared -std=c++17 -Wall -Wextra -o $@ $<

test: all
	$(PYTHON) -m pytest -q tests

# lane at the typical corner, figures printed
lane-tt: all
	signoff sim signoff/leodub.toml lane --corner tt

# plots from the last tt lane run and the channel model
LANE_TT := build/signoff/leodub.sim.lane/spec/lane/tt/lane/eye.npz
plots:
	$(PYTHON) -m leodub.channel --out build/channel --plot doc/plots/channel_loss.png
	$(PYTHON) -m leodub.plots --eye $(LANE_TT) --out doc/plots/eye_tt.png \
		--title "Far-end eye at tt, schematic, lane bench (signoff sim lane --corner tt)"

# return loss at the four corners from the return_loss bench's run folders; {corner} names each
# corner's folder, and RL_VIEW says whether the runs simulated the schematic or the extracted stage
RL_RUN ?= build/signoff/leodub/spec/return_loss/{corner}
RL_VIEW ?= schematic
RL_NAME ?= signoff run
return-loss-plot:
	$(PYTHON) -m leodub.plots --return-loss '$(RL_RUN)' --out doc/plots/return_loss.png \
		--title "Differential return loss, $(RL_VIEW), return_loss bench ($(RL_NAME), tt slow fast cold)"

# model margin against phase and error rate from model bench run folders, MARGIN_NAME naming the runs
MARGIN_RUNS ?= build/signoff/leodub/spec/model/tt build/signoff/leodub/spec/model/slow
MARGIN_NAME ?= signoff run
margin-plot:
	$(PYTHON) -m leodub.plots --margin $(MARGIN_RUNS) --out doc/plots/margin.png \
		--title "Model sub-eye margin at the trained codes, model bench ($(MARGIN_NAME))"

# tap codes during training from the logic bench's trace, run here unless TRACE names another
TRACE ?= build/logic/training_trace.csv
build/logic/training_trace.csv: rtl/*.sv benches/logic_tb.sv leodub/logic.py leodub/logic_cases.py leodub/training.py
	$(PYTHON) -m leodub.logic --build build/logic

training-plot: $(TRACE)
	$(PYTHON) -m leodub.plots --training $(TRACE) --case trainable_16db --case h0_above_h1 \
		--out doc/plots/training_trace.png \
		--title "Tap training, trainable_16db and h0_above_h1, logic bench (cocotb on Icarus) around the model"

# logic through the kit's OpenROAD flow in build/flow, two cores unless NUM_CORES says otherwise
flow:
	$(PYTHON) -m flow.run

logic-layout-plot:
	$(PYTHON) -m flow.plot_layout --out doc/plots/logic_layout.png

signoff: all
	signoff run signoff/leodub.toml

# clock and data blocks at the crossed corners, one bench after another within each bench's
# target; 'make -j2 crossed' runs two benches at once
CROSSED_CORNERS := ss_mos_bcs_hbt ff_mos_wcs_hbt hot_low_supply cold_high_supply \
	wcs_passives_fast_devices bcs_passives_slow_devices
CROSSED_BENCHES := cml_clock cml_data cmos_blocks capture

crossed: $(patsubst %,crossed-%,$(CROSSED_BENCHES)) crossed-taps
	@cat $(patsubst %,build/crossed/%.txt,$(CROSSED_BENCHES)) build/crossed/taps.txt

crossed-%: all
	@mkdir -p build/crossed
	@rm -f build/crossed/$*.txt
	@for corner in $(CROSSED_CORNERS); do \
		echo "$* at $$corner" | tee -a build/crossed/$*.txt; \
		signoff sim sweeps/crossed.toml $* --corner $$corner 2>&1 | grep -E "^$* |^row|exited|failed" \
			| tee -a build/crossed/$*.txt; \
	done

# output stage blocks at their own crossed corners, without mismatch samples
crossed-taps: all
	@mkdir -p build/crossed
	signoff sim -j 2 --samples 0 sweeps/crossed_taps.toml tap_headroom taps --out build/signoff/crossed_taps \
		2>&1 | tee build/crossed/taps.txt

clean:
	rm -rf build

# IBIS file from the ibis bench at tt, slow and fast. The bench exits non-zero while the committed file
# is stale, after it has written its tables, so its result is left to the generator.
IBIS_RUN := build/signoff/ibis/spec/ibis/{corner}
ibis: all
	-signoff sim -j 2 signoff/leodub.toml ibis --corner tt,slow,fast --out build/signoff/ibis
	$(PYTHON) -m leodub.ibis write '$(IBIS_RUN)'
