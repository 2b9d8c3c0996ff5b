phase_logic function and drive-to-chopper timing
.param vdd=1.8
.temp 27
.option num_threads=1
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/phase_logic.sp

* The drive period is scaled to 2 us to keep the run short. Edges are what matter here.
.param per=2u

vdd vdd 0 {vdd}

* stimulus sources, each through a kit buffer
vdrive drive_src 0 pulse(0 {vdd} 0.2u 1n 1n {per/2-1n} {per})
vref0 ref0_src 0 pulse(0 {vdd} {0.2u+0.3125*per} 1n 1n {per/2-1n} {per})
vref1 ref1_src 0 pulse(0 {vdd} {0.2u+0.4375*per} 1n 1n {per/2-1n} {per})
vrst rst_src 0 pwl(0 0 0.1u 0 0.101u {vdd})
vq q_src 0 pwl(0 0 5u 0 5.001u {vdd} 9u {vdd} 9.001u 0)
vpol pol_src 0 pwl(0 0 7u 0 7.001u {vdd})
vdone done_src 0 pwl(0 0 2.25u 0 2.251u {vdd})
vint int_src 0 pwl(0 {vdd} 2.25u {vdd} 2.251u 0)
vcode code_src 0 pwl(0 0 3u 0 3.001u {vdd})
xbdrive drive_src 0 0 vdd vdd drive_in sky130_fd_sc_hd__buf_2
xbref0 ref0_src 0 0 vdd vdd ref0 sky130_fd_sc_hd__buf_2
xbref1 ref1_src 0 0 vdd vdd ref1 sky130_fd_sc_hd__buf_2
xbrst rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
xbq q_src 0 0 vdd vdd q sky130_fd_sc_hd__buf_1
xbpol pol_src 0 0 vdd vdd pol sky130_fd_sc_hd__buf_1

xdut vdd 0 rst_n drive_in pol ref0 ref1 q
+ done_src int_src int_src done_src drive_src
+ code_src code_src code_src code_src code_src code_src code_src
+ drive_out chp chn bitstream trim_done int_rst int_rstb rip_rst rip_rstb fast fastb cmp_clk
+ d0 d1 d2 d3 d4 d5 trim_limit phase_logic

* loads: chopper gates, heater driver input, comparator clock and switch gates
cchp chp 0 200f
cchn chn 0 200f
cdrive drive_out 0 50f
cbit bitstream 0 10f
ccmp cmp_clk 0 20f
cir int_rst 0 50f
cirb int_rstb 0 50f
crr rip_rst 0 20f
crrb rip_rstb 0 20f
cfa fast 0 20f
cfab fastb 0 20f
cd0 d0 0 10f
cd5 d5 0 10f
ctl trim_limit 0 10f

.save v(drive_in) v(ref0) v(ref1) v(drive_out) v(chp) v(chn) v(bitstream) v(vdd) v(d0) v(int_rst) v(int_rstb)

.control
tran 0.05n 12u 0 0.05n
let half = 0.5 * v(vdd)[0]
let per = 2u

* function at sampling points: period k starts at 0.2 us + k * per
* expected (sel, pol_reg, done) by period: 0 (0,0,0), 1 (0,0,1), 2 (0,0,1), 3 (1,0,1), 4 (0,1,1), 5 (1,1,1)
let sel_exp = 0 * vector(6)
let sel_exp[3] = 1
let sel_exp[5] = 1
let pol_exp = 0 * vector(6)
let pol_exp[4] = 1
let pol_exp[5] = 1
let done_exp = 0 * vector(6) + 1
let done_exp[0] = 0
let bit_exp = 0 * vector(6)
let bit_exp[3] = 1
let bit_exp[4] = 1
let function_errors = 0
let k = 0
while k < 6
  let t0 = 0.2u + k * per
  meas tran chp_a find v(chp) at=$&t0+0.375*$&per
  meas tran chp_b find v(chp) at=$&t0+0.875*$&per
  meas tran chn_a find v(chn) at=$&t0+0.375*$&per
  meas tran drv_a find v(drive_out) at=$&t0+0.25*$&per
  meas tran drv_b find v(drive_out) at=$&t0+0.75*$&per
  meas tran bit_a find v(bitstream) at=$&t0+0.5*$&per
  let want_a = done_exp[k] * (1 - sel_exp[k])
  let want_b = done_exp[k] * sel_exp[k]
  let want_da = done_exp[k] * (1 - pol_exp[k])
  let want_db = done_exp[k] * pol_exp[k]
  let function_errors = function_errors + ((chp_a gt half) ne want_a) + ((chp_b gt half) ne want_b)
  let function_errors = function_errors + ((chn_a gt half) eq want_a)
  let function_errors = function_errors + ((drv_a gt half) ne want_da) + ((drv_b gt half) ne want_db)
  let function_errors = function_errors + ((bit_a gt half) ne bit_exp[k])
  let k = k + 1
end

* delays in period 2, where drive_out follows drive_in and chp follows ref0
meas tran drive_rise trig v(drive_in) val=half rise=1 td=4u targ v(drive_out) val=half rise=1 td=4u
meas tran drive_fall trig v(drive_in) val=half fall=1 td=4u targ v(drive_out) val=half fall=1 td=4u
meas tran chp_rise trig v(ref0) val=half rise=1 td=4u targ v(chp) val=half rise=1 td=4u
meas tran chp_fall trig v(ref0) val=half fall=1 td=4u targ v(chp) val=half fall=1 td=4u
meas tran chn_fall trig v(ref0) val=half rise=1 td=4u targ v(chn) val=half fall=1 td=4u
meas tran chn_rise trig v(ref0) val=half fall=1 td=4u targ v(chn) val=half rise=1 td=4u
meas tran chp_slew trig v(chp) val=0.2*half rise=1 td=4u targ v(chp) val=1.8*half rise=1 td=4u

let drive_delay_ps = 1e12 * drive_rise
let chp_delay_ps = 1e12 * chp_rise
let skew_rise_ps = 1e12 * (chp_rise - drive_rise)
let skew_fall_ps = 1e12 * (chp_fall - drive_fall)
let chn_skew_rise_ps = 1e12 * (chn_fall - chp_rise)
let chn_skew_fall_ps = 1e12 * (chn_rise - chp_fall)
let chp_slew_ps = 1e12 * chp_slew
print function_errors drive_delay_ps chp_delay_ps skew_rise_ps skew_fall_ps chn_skew_rise_ps chn_skew_fall_ps chp_slew_ps
.endc
.end
