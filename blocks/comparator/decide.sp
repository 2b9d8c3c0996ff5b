comparator decisions at plus and minus 1 mV
.param vdd=1.8
.temp 27
.option num_threads=1 reltol=1e-5
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/comparator.sp

vdda vdda 0 {vdd}

* inputs
* The difference alternates every clock so that q toggles at each decision. The first decision
* at 1 us only presets qb.
vcm cm 0 {vdd/2}
vdiff dm 0 pwl(0 -1m 2u -1m 2.001u 1m 4u 1m 4.001u -1m 6u -1m 6.001u 1m 8u 1m 8.001u -1m)
bp inp 0 v = v(cm) + 0.5 * v(dm)
bn inn 0 v = v(cm) - 0.5 * v(dm)

* clock through a kit buffer, rising at 1, 3, 5, 7 and 9 us
vclk clk_src 0 pulse(0 {vdd} 1u 1n 1n 0.999u 2u)
xclk clk_src 0 0 vdda vdda clk sky130_fd_sc_hd__buf_2

xdut vdda 0 inp inn clk q qb comparator

* next-stage loads
xlq q 0 0 vdda vdda q_load sky130_fd_sc_hd__inv_1
xlqb qb 0 0 vdda vdda qb_load sky130_fd_sc_hd__inv_1

* A 1 mV decision needs reltol 1e-5 and a 20 ps step, because the default
* truncation error alone flips the latch by more than 1 mV.
.save v(clk) v(q) v(qb) v(vdda) i(vdda)

.control
tran 0.02n 10u 0 0.02n
let half = 0.5 * v(vdda)[0]
meas tran q_pos1 find v(q) at=3.5u
meas tran q_neg1 find v(q) at=5.5u
meas tran q_pos2 find v(q) at=7.5u
meas tran q_neg2 find v(q) at=9.5u
meas tran delay_pos1 trig v(clk) val=half rise=1 td=2.9u targ v(q) val=half rise=1 td=2.9u
meas tran delay_neg1 trig v(clk) val=half rise=1 td=4.9u targ v(qb) val=half rise=1 td=4.9u
meas tran delay_pos2 trig v(clk) val=half rise=1 td=6.9u targ v(q) val=half rise=1 td=6.9u
meas tran delay_neg2 trig v(clk) val=half rise=1 td=8.9u targ v(qb) val=half rise=1 td=8.9u
meas tran charge integ i(vdda) from=2u to=10u
let decide_pos = (q_pos1 gt half) and (q_pos2 gt half)
let decide_neg = (q_neg1 lt half) and (q_neg2 lt half)
let delays = vector(4)
let delays[0] = delay_pos1
let delays[1] = delay_neg1
let delays[2] = delay_pos2
let delays[3] = delay_neg2
let delay_ns = 1e9 * vecmax(delays)
let power_uw = -charge / 8u * 2 * half * 1e6
print decide_pos decide_neg delay_ns power_uw
.endc
.end
