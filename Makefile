# rosephase-readout
SIGNOFF_CONFIG := signoff/rosephase.toml
PYTHON ?= python3
BUILD := build
# cores for the design-review runs
SIM_JOBS ?= $(shell nproc)

.PHONY: all build layout model setup sim test logic-test signoff trim-sweep mismatch-ripple ripple-hot crossed-corners retrim-temperature noise-shares dead-pol fixed-lag model-fixed-lag pol-toggle solver-floor datasheet-plots clean

all: build

setup:
	$(PYTHON) -m pip install --quiet numpy pytest matplotlib

include rtl/Makefile.inc

# routed and co-simulated trim sequencer, its bench around the model, the model, the opened
# loops of the stability bench and the drawn core
build: $(GATES_BUILD)/trim_sequencer_cosim.vvp $(LOGIC_BUILD)/logic_bench model $(BUILD)/stability/open_loops.inc layout

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/transconductor_core.gds $(BUILD)/layout/transconductor_core.reduced.spice

$(BUILD)/layout/transconductor_core.gds: layout/transconductor_core.tcl
	$(MAGIC) layout/transconductor_core.tcl > $(BUILD)/layout.log 2>&1 || { tail -20 $(BUILD)/layout.log; exit 1; }

# The netlist that the readout's benches simulate: Magic's flat extraction of the drawn core,
# with the parallel fingers merged into multiplied devices and every capacitor kept.
$(BUILD)/layout/extract/transconductor_core_flat.spice: $(BUILD)/layout/transconductor_core.gds layout/extract_core.tcl
	rm -rf $(BUILD)/layout/extract
	$(MAGIC) layout/extract_core.tcl > $(BUILD)/extract.log 2>&1 || { tail -20 $(BUILD)/extract.log; exit 1; }
	test -s $@ || { tail -20 $(BUILD)/extract.log; exit 1; }

$(BUILD)/layout/transconductor_core.reduced.spice: $(BUILD)/layout/extract/transconductor_core_flat.spice \
  layout/reduce_netlist.py spice/transconductor_core.sp
	$(PYTHON) layout/reduce_netlist.py --extracted-cell transconductor_core_flat $< spice/transconductor_core.sp $@

# picture of the drawn core for the datasheet
doc/transconductor_core.png: $(BUILD)/layout/transconductor_core.gds layout/plot_layout.py
	$${PYTHON_EXE:-$(PYTHON)} layout/plot_layout.py $< $@

# Real-number model of the filter and the readout, with the run host of model/run_model.py.
# model/model.f lists the model's sources for any other bench built around readout_model.
MODEL_BUILD := $(BUILD)/model
MODEL_SOURCES := $(shell cat model/model.f)

model: $(MODEL_BUILD)/model_bench

$(MODEL_BUILD)/model_bench: model/model.f $(MODEL_SOURCES) model/model_bench.sv
	mkdir -p $(MODEL_BUILD)
	verilator --binary --timing -j 2 -Wno-ZERODLY -MAKEFLAGS OPT_FAST=-O2 --top-module model_bench \
	  -Mdir $(MODEL_BUILD)/obj -o ../model_bench -f model/model.f model/model_bench.sv \
	  > $(MODEL_BUILD)/build.log 2>&1 || { tail -20 $(MODEL_BUILD)/build.log; exit 1; }

$(BUILD)/stability/open_loops.inc: benches/open_loops.py spice/integrator.sp spice/ripple_loop.sp
	$(PYTHON) benches/open_loops.py --out $@

# The datasheet's curves, from the run folders of a whole sign-off (CI's, or make signoff)
SIGNOFF_RUN ?= $(BUILD)/signoff/rosephase
datasheet-plots:
	$(PYTHON) measure/plot_datasheet.py $(SIGNOFF_RUN) --doc doc

# Main job: the whole readout at tt from reset for 24 drive periods with a plot of the
# integrator and the bitstream, then the model's 1 s conversion from blocks characterised at tt
sim: build
	signoff sim $(SIGNOFF_CONFIG) convert_short --corner tt --out $(BUILD)/sim/readout
	$(PYTHON) measure/plot_convert.py $(BUILD)/sim/readout/spec/convert_short/tt/convert.dat doc/convert_tt.png
	signoff sim $(SIGNOFF_CONFIG) model --corner tt --out $(BUILD)/sim/model

logic-test: trim-sequencer-tb

test: build logic-test
	$(PYTHON) -m pytest -q tests

signoff: build
	status=0; signoff run $(SIGNOFF_CONFIG) || status=1; signoff run signoff/transconductor.toml || status=1; \
	  echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Design-review runs. Each writes its results, failures too, into doc/.
TRIM_SWEEP_MV := 15,15.25,15.5,15.75,16,16.25,16.5,16.75,17

trim-sweep: build
	for corner in ss_cold ff_hot; do \
	  rm -f $(BUILD)/signoff/rosephase.sim.trim/spec/values.csv; \
	  echo "# written by make trim-sweep" > doc/trim_sweep_$$corner.txt; \
	  signoff sim $(SIGNOFF_CONFIG) -j $(SIM_JOBS) trim --corner $$corner --samples 0 --at vos_mv=$(TRIM_SWEEP_MV) \
	    >> doc/trim_sweep_$$corner.txt 2>&1; echo "exit status $$?" >> doc/trim_sweep_$$corner.txt; \
	  echo "# written by make trim-sweep" > doc/trim_sweep_$$corner.csv; \
	  cat $(BUILD)/signoff/rosephase.sim.trim/spec/values.csv >> doc/trim_sweep_$$corner.csv; \
	done

mismatch-ripple: build
	echo "# written by make mismatch-ripple" > doc/mismatch_ripple.txt
	signoff sim $(SIGNOFF_CONFIG) -j $(SIM_JOBS) ripple --corner tt --samples 20 >> doc/mismatch_ripple.txt 2>&1; \
	  echo "exit status $$?" >> doc/mismatch_ripple.txt

ripple-hot: build
	echo "# written by make ripple-hot" > doc/ripple_hot.txt
	signoff sim $(SIGNOFF_CONFIG) -j $(SIM_JOBS) ripple_hot --corner ff_hot >> doc/ripple_hot.txt 2>&1; \
	  echo "exit status $$?" >> doc/ripple_hot.txt

# Each block's short decks at the crossed corners, and the benches with rows at the locked
# corners with the other end of the supply range.
crossed-corners: build
	$(PYTHON) blocks/crossed_corners.py --out doc/crossed_corners.txt

# A trim code found at -40 C used at 125 C, and the reverse, in the whole readout at each process corner
retrim-temperature: build
	$(PYTHON) blocks/retrim_temperature.py --out doc/retrim_over_temperature.txt

# Noise share of every transconductor device at tt, from the schematic
noise-shares: build
	echo "# written by make noise-shares; schematic, tt" > doc/noise_shares.txt
	signoff sim $(SIGNOFF_CONFIG) noise_shares --corner tt --schematic --out $(BUILD)/noise_shares \
	  >> doc/noise_shares.txt 2>&1; echo "exit status $$?" >> doc/noise_shares.txt

# The whole-readout decks at the kept and at tighter solver settings (doc/solver_floor.rst)
solver-floor: build
	$(PYTHON) benches/solver_floor.py --jobs $(SIM_JOBS) --out doc/solver_floor.txt

# pol toggled by the host inside one conversion at tt: count errors of both halves
pol-toggle: build
	echo "# written by make pol-toggle: convert_toggle at tt" > doc/pol_toggle.txt
	signoff sim $(SIGNOFF_CONFIG) -j $(SIM_JOBS) convert_toggle --corner tt --out $(BUILD)/pol_toggle \
	  >> doc/pol_toggle.txt 2>&1; echo "exit status $$?" >> doc/pol_toggle.txt

# The fixed lag of the lag_spread bench, from its own run at tt and 27 C
fixed-lag: build
	sh benches/fixed_lag.sh

# The model's fixed lag, from the blocks characterised at tt through signoff
model-fixed-lag: build
	signoff sim $(SIGNOFF_CONFIG) model_characterise --corner tt --out $(BUILD)/model_fixed_lag
	$(PYTHON) model/fixed_lag.py $(BUILD)/model_fixed_lag/spec/model_characterise/tt/parameters.txt model/fixed_lag.txt

# The reversed conversion with a deliberate dead-pol patch, in a copy of the project. The
# conversion runs at ff_hot, where mu is 0.79, so a polarity that never reaches the logic
# reads 13 counts where 51 are due.
dead-pol: build
	rm -rf $(BUILD)/dead_pol && mkdir -p $(BUILD)/dead_pol
	git ls-files | tar cf - -T - | tar xf - -C $(BUILD)/dead_pol
	cd $(BUILD)/dead_pol && patch -p1 < tests/faults/dead_pol.patch && $(MAKE) build > /dev/null
	echo "# written by make dead-pol: convert_reversed at ff_hot with tests/faults/dead_pol.patch applied" > doc/dead_pol.txt
	cd $(BUILD)/dead_pol && signoff sim $(SIGNOFF_CONFIG) convert_reversed --corner ff_hot \
	  >> ../../doc/dead_pol.txt 2>&1; echo "exit status $$?" >> ../../doc/dead_pol.txt

clean:
	rm -rf $(BUILD)
