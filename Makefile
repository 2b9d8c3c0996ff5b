# rosephase-readout
SIGNOFF_CONFIG := signoff/rosephase.toml
PYTHON ?= python3
BUILD := build

.PHONY: all build setup sim test logic-test signoff pending trim-sweep mismatch-ripple ripple-hot clean

all: build

setup:
	$(PYTHON) -m pip install --quiet pytest matplotlib

include rtl/Makefile.inc

# co-simulated trim sequencer and the opened loops of the stability bench
build: $(RTL_BUILD)/trim_sequencer_cosim.vvp $(BUILD)/stability/open_loops.inc

$(BUILD)/stability/open_loops.inc: benches/open_loops.py spice/integrator.sp spice/ripple_loop.sp
	$(PYTHON) benches/open_loops.py --out $@

# main job: the whole circuit converting at tt, with a plot of the integrator and the bitstream
sim: build
	signoff sim $(SIGNOFF_CONFIG) convert --corner tt
	$(PYTHON) measure/plot_convert.py $(BUILD)/signoff/rosephase.sim.convert/spec/convert/tt/convert.dat doc/convert_tt.png

logic-test: trim-sequencer-tb

test: build logic-test
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(SIGNOFF_CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
