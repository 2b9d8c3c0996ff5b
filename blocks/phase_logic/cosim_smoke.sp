trim sequencer co-simulated with phase_logic and the comparator
.param vdd=1.8
.temp 27
.option num_threads=1
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/comparator.sp
.include ../../spice/phase_logic.sp
.include ../../spice/trim_sequencer_cosim.inc

* clk rises half a clock away from the drive edges
.param tclk={1/480k}
.param tdrive={16*tclk}

vdd vdd 0 {vdd}

* stimulus
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
vdrive drive_src 0 pulse(0 {vdd} {tdrive} 1n 1n {tdrive/2-1n} {tdrive})
vref0 ref0_src 0 pulse(0 {vdd} {tdrive+5*tclk} 1n 1n {tdrive/2-1n} {tdrive})
vref1 ref1_src 0 pulse(0 {vdd} {tdrive+7*tclk} 1n 1n {tdrive/2-1n} {tdrive})
vrst rst_src 0 pwl(0 0 5u 0 5.001u {vdd})
vpol pol_src 0 0
ven rrl_en 0 {vdd}
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xbdrive drive_src 0 0 vdd vdd drive_in sky130_fd_sc_hd__buf_2
xbref0 ref0_src 0 0 vdd vdd ref0 sky130_fd_sc_hd__buf_2
xbref1 ref1_src 0 0 vdd vdd ref1 sky130_fd_sc_hd__buf_2
xbrst rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
xbpol pol_src 0 0 vdd vdd pol sky130_fd_sc_hd__buf_1

* slowly varying integrator outputs, 20 mV peak differential
vcm cm 0 {vdd/2}
vdm dm 0 sin(0 20m 3k)
bp inp 0 v = v(cm) + 0.5 * v(dm)
bn inn 0 v = v(cm) - 0.5 * v(dm)

xseq clk rst_n q drive_in rrl_en seq_trim_done seq_int_rst seq_rip_rst seq_fast seq_strobe
+ seq_code0 seq_code1 seq_code2 seq_code3 seq_code4 seq_code5 seq_trim_limit trim_sequencer_cosim

xlogic vdd 0 rst_n drive_in pol ref0 ref1 q
+ seq_trim_done seq_int_rst seq_rip_rst seq_fast seq_strobe
+ seq_code0 seq_code1 seq_code2 seq_code3 seq_code4 seq_code5 seq_trim_limit
+ drive_out chp chn bitstream trim_done int_rst int_rstb rip_rst rip_rstb fast fastb cmp_clk
+ d0 d1 d2 d3 d4 d5 trim_limit phase_logic

xcmp vdd 0 inp inn cmp_clk q qb comparator

* loads
cchp chp 0 200f
cchn chn 0 200f
cdrive drive_out 0 50f
cir int_rst 0 50f
cirb int_rstb 0 50f
crr rip_rst 0 20f
crrb rip_rstb 0 20f
cfa fast 0 20f
cfab fastb 0 20f
cd0 d0 0 10f
cd1 d1 0 10f
cd2 d2 0 10f
cd3 d3 0 10f
cd4 d4 0 10f
cd5 d5 0 10f
ctl trim_limit 0 10f
cbit bitstream 0 10f

.save v(vdd) v(drive_in) v(trim_done) v(cmp_clk) v(int_rst) v(chp) v(drive_out) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(trim_limit) v(dm)

.control
tran 1n 205u 0 10n
let half = 0.5 * v(vdd)[0]
let tdrive = 16 / 480k

* periods count from the first rise of drive_in after reset
meas tran t_first when v(drive_in)=half rise=1 td=5u
meas tran t_done when v(trim_done)=half rise=1
let done_periods = (t_done - t_first) / tdrive
meas tran strobes_trim integ v(cmp_clk) from=5u to=t_done
meas tran strobes_run integ v(cmp_clk) from=t_done to=205u
meas tran dm_final find v(dm) at=t_done
let code = 0
let code = code + (v(d0)[length(v(d0)) - 1] gt half) + 2 * (v(d1)[length(v(d1)) - 1] gt half)
let code = code + 4 * (v(d2)[length(v(d2)) - 1] gt half) + 8 * (v(d3)[length(v(d3)) - 1] gt half)
let code = code + 16 * (v(d4)[length(v(d4)) - 1] gt half) + 32 * (v(d5)[length(v(d5)) - 1] gt half)
let limit = v(trim_limit)[length(v(trim_limit)) - 1] gt half
* one strobe lasts one clock, so the integral counts strobes
let strobe_count_trim = strobes_trim / (v(vdd)[0] / 480k)
let strobe_count_run = strobes_run / (v(vdd)[0] / 480k)
print done_periods strobe_count_trim strobe_count_run code limit
.endc
.end
