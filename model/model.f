model/readout_model_pkg.sv
model/filter_model.sv
model/transconductor_model.sv
model/chopper_model.sv
model/integrator_model.sv
model/comparator_model.sv
model/trim_dac_model.sv
model/ripple_loop_model.sv
model/phase_logic_model.sv
rtl/trim_sequencer.sv
model/readout_model.sv
model/host_sources.sv
