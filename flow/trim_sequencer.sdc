# trim_sequencer: 480 kHz master clock, 5 % derate
set period [expr {1.0e9 / 480.0e3}]
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# The SAR register takes the comparator on the falling edge. Its paths from and to the
# rising-edge registers have half a period, which is still 1 us.

# host controls change on the falling clock edge, as drive_in does
set host_inputs [get_ports {drive_in rrl_en rst_n}]
set_input_delay -clock clk -clock_fall [expr {0.1 * $period}] $host_inputs

# The comparator answers the strobe, which rises on a rising edge, and its bit is taken on
# the next falling edge. We allow a fifth of the clock for the strobe buffer, the StrongARM
# decision and the SR latch.
set_input_delay -clock clk [expr {0.2 * $period}] [get_ports comp]

# outputs drive kit buffers in phase_logic and the analog switches behind them
set_output_delay -clock clk [expr {0.2 * $period}] [all_outputs]
set_load 0.005 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
