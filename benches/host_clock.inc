* Host clock of the sequencer, a digital node
* The clock reaches only the co-simulated sequencer, so the host drives it as an event node.
* A NAND gate with half a clock of delay, fed back on itself, toggles exactly every half clock
* once run rises at start, and places no analog breakpoints. Rising edges fall at
* start + k t_clk, k >= 1; before start the clock is high.
.subckt host_clock clk vdd=1.8 t_clk=2.0833u start=0
Vrun run_src 0 PWL(0 0 {start - 1n} 0 {start} {vdd})
arun [run_src] [run] clock_run
.model clock_run adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
aring [run clk] clk clock_ring
.model clock_ring d_nand(rise_delay={t_clk / 2} fall_delay={t_clk / 2})
.ends host_clock
