# trim_sequencer builds, included by the project Makefile from the project root
#
# d_cosim loads build/gates/trim_sequencer_cosim.vvp, the routed netlist in the RTL's wrapper,
# through spice/trim_sequencer_cosim.inc, whose sim_args path starts with $ROOT. signoff
# replaces $ROOT with the project root before a deck runs. For a run by hand, copy the deck
# and the .inc with $ROOT replaced (see cosim-smoke).

RTL_BUILD := build/rtl
GATES_BUILD := build/gates
TRIM_SEQUENCER_RTL := rtl/trim_sequencer.sv
FLOW_RESULTS := build/flow/results/sky130hd/trim_sequencer/base
CELL_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# routed netlist from the kit's stock flow
$(FLOW_RESULTS)/6_final.v: $(TRIM_SEQUENCER_RTL) flow/config.mk flow/trim_sequencer.sdc flow/run.sh
	flow/run.sh

# The kit's cell models set a 1 ps precision, which would become the co-simulation tick and
# bring back the time-reversal errors. They are compiled without their timescale, so they take
# the wrapper's 10 ns, and each flip-flop's unit delay is one tick. Combinational cells have
# no delay in the functional models.
$(GATES_BUILD)/cells.v: $(CELL_VERILOG)/primitives.v $(CELL_VERILOG)/sky130_fd_sc_hd.v
	mkdir -p $(GATES_BUILD)
	sed '/`timescale/d' $^ > $@

$(GATES_BUILD)/trim_sequencer_cosim.vvp: rtl/trim_sequencer_cosim.sv $(FLOW_RESULTS)/6_final.v $(GATES_BUILD)/cells.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $@ -s trim_sequencer_cosim $^

$(RTL_BUILD)/trim_sequencer_tb.vvp: $(TRIM_SEQUENCER_RTL) tb/trim_sequencer_tb.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $@ -s trim_sequencer_tb $^

# self-checking bench around the model, which lists its sources (the sequencer's RTL among
# them) in model/model.f
LOGIC_BUILD := build/logic
LOGIC_MODEL_SOURCES := $(shell cat model/model.f 2>/dev/null)

$(LOGIC_BUILD)/logic_bench: model/model.f $(LOGIC_MODEL_SOURCES) tb/logic_bench.sv
	mkdir -p $(LOGIC_BUILD)
	verilator --binary --timing -j 2 -Wno-ZERODLY -MAKEFLAGS OPT_FAST=-O2 --top-module logic_bench \
	  -Mdir $(LOGIC_BUILD)/obj -o ../logic_bench -f model/model.f tb/logic_bench.sv \
	  > $(LOGIC_BUILD)/build.log 2>&1 || { tail -20 $(LOGIC_BUILD)/build.log; exit 1; }

.PHONY: trim-sequencer-cosim trim-sequencer-tb flow logic-bench cosim-smoke

trim-sequencer-cosim: $(GATES_BUILD)/trim_sequencer_cosim.vvp

flow: $(FLOW_RESULTS)/6_final.v

logic-bench: $(LOGIC_BUILD)/logic_bench

# prints reset_unknowns and failures, exits non-zero on either
trim-sequencer-tb: $(RTL_BUILD)/trim_sequencer_tb.vvp
	vvp -n $<

# The deck's relative includes are rewritten too, because the copy runs in its own folder.
cosim-smoke: $(GATES_BUILD)/trim_sequencer_cosim.vvp
	mkdir -p $(RTL_BUILD)/cosim_smoke
	sed 's|$$ROOT|$(CURDIR)|g' spice/trim_sequencer_cosim.inc > $(RTL_BUILD)/cosim_smoke/trim_sequencer_cosim.inc
	sed -e 's|\.\./\.\./spice/trim_sequencer_cosim.inc|trim_sequencer_cosim.inc|' \
	    -e 's|\.\./\.\./spice/|$(CURDIR)/spice/|' \
	    blocks/phase_logic/cosim_smoke.sp > $(RTL_BUILD)/cosim_smoke/cosim_smoke.sp
	cd $(RTL_BUILD)/cosim_smoke && ngspice -b cosim_smoke.sp
