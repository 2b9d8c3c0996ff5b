# trim_sequencer builds, included by the project Makefile from the project root
#
# d_cosim loads build/rtl/trim_sequencer_cosim.vvp through spice/trim_sequencer_cosim.inc, whose
# sim_args path starts with $ROOT. signoff replaces $ROOT with the project root before a deck
# runs. For a run by hand, copy the deck and the .inc with $ROOT replaced (see cosim-smoke).

RTL_BUILD := build/rtl
TRIM_SEQUENCER_RTL := rtl/trim_sequencer.sv

$(RTL_BUILD)/trim_sequencer_cosim.vvp: $(TRIM_SEQUENCER_RTL) rtl/trim_sequencer_cosim.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $@ -s trim_sequencer_cosim $^

$(RTL_BUILD)/trim_sequencer_tb.vvp: $(TRIM_SEQUENCER_RTL) tb/trim_sequencer_tb.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $@ -s trim_sequencer_tb $^

.PHONY: trim-sequencer-cosim trim-sequencer-tb cosim-smoke

trim-sequencer-cosim: $(RTL_BUILD)/trim_sequencer_cosim.vvp

# prints reset_unknowns and failures, exits non-zero on either
trim-sequencer-tb: $(RTL_BUILD)/trim_sequencer_tb.vvp
	vvp -n $<

# The deck's relative includes are rewritten too, because the copy runs in its own folder.
cosim-smoke: $(RTL_BUILD)/trim_sequencer_cosim.vvp
	mkdir -p $(RTL_BUILD)/cosim_smoke
	sed 's|$$ROOT|$(CURDIR)|g' spice/trim_sequencer_cosim.inc > $(RTL_BUILD)/cosim_smoke/trim_sequencer_cosim.inc
	sed -e 's|\.\./\.\./spice/trim_sequencer_cosim.inc|trim_sequencer_cosim.inc|' \
	    -e 's|\.\./\.\./spice/|$(CURDIR)/spice/|' \
	    blocks/phase_logic/cosim_smoke.sp > $(RTL_BUILD)/cosim_smoke/cosim_smoke.sp
	cd $(RTL_BUILD)/cosim_smoke && ngspice -b cosim_smoke.sp
