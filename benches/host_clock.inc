* Host clock of the sequencer
* A square clock costs two breakpoints an edge, and every breakpoint cuts the next time step
* to a tenth of the gap to the next one. This clock is a sine, which crosses half supply at
* the host's edges, and a triangle with its corners 1 ns after each crossing places one time
* point there, where the sequencer's input bridge takes the edge. rise is the time of one
* rising edge.
.subckt host_clock clk vdd=1.8 t_clk=2.0833u rise=0
.param cycles={rise / t_clk - floor(rise / t_clk)}
Vsine sine 0 SIN({vdd / 2} {vdd / 2} {1 / t_clk} 0 0 {360 * (1 - cycles)})
Rclk sine clk 100
Vmark mark 0 PWL(0 0 {t_clk / 2} 1 {t_clk} 0) r=0 td={cycles * t_clk + 1n}
Rmark mark 0 1k
.ends host_clock
