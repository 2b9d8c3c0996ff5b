* model parameters: heater drive and chopper delays through phase_logic
.include "@HEADER@"
.include "@NETLIST@"
.option num_threads=1

* The drive period is 100 ns to keep the run short. Static CMOS delays do not depend on it,
* and each window leaves room for a delay of 25 ns. At 200 ns the ref0 fall of the first
* period stopped the run with a time step too small.
.param t_drive=100n edge=1n
.param first_edge=25n pol_at=50n

* supplies
Vsupply vsup 0 {vdd}
Rvddd vsup vddd 0.5
Cvddd vddd 0 100p
Vcm vcm 0 0.8

* stimulus: references lag the drive by 112.5 and 157.5 deg
Vdrive drive_src 0 PULSE(0 {vdd} {first_edge} {edge} {edge} {t_drive / 2 - edge} {t_drive})
Vref0 ref0_src 0 PULSE(0 {vdd} {first_edge + 0.3125 * t_drive} {edge} {edge} {t_drive / 2 - edge} {t_drive})
Vref1 ref1_src 0 PULSE(0 {vdd} {first_edge + 0.4375 * t_drive} {edge} {edge} {t_drive / 2 - edge} {t_drive})
Vrst rst_src 0 PWL(0 0 1n 0 {1n + edge} {vdd})
Vpol pol_src 0 PWL(0 0 {pol_at} 0 {pol_at + edge} {vdd})
Vdone done_src 0 PWL(0 0 2n 0 {2n + edge} {vdd})

* host drivers as in the readout testbench
Xbdrive drive_src 0 0 vddd vddd drive_in sky130_fd_sc_hd__buf_4
Xbref0 ref0_src 0 0 vddd vddd ref0 sky130_fd_sc_hd__buf_4
Xbref1 ref1_src 0 0 vddd vddd ref1 sky130_fd_sc_hd__buf_4
Xbrst rst_src 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2
Xbpol pol_src 0 0 vddd vddd pol sky130_fd_sc_hd__buf_2
Xbdone done_src 0 0 vddd vddd seq_trim_done sky130_fd_sc_hd__buf_2

* The bitstream input stays low, so pol low selects ref0 and pol high selects ref1.
Xlogic vddd 0 rst_n drive_in pol ref0 ref1 0
+ seq_trim_done 0 0 0 0
+ 0 0 0 0 0 0 0
+ drive_out chp chn bitstream trim_done int_rst int_rstb rip_rst rip_rstb fast fastb cmp_clk
+ d0 d1 d2 d3 d4 d5 trim_limit phase_logic

* chopper loads: two CH1 and two CH3 switches on each net, and the readout's wire estimate
xl1 vcm chp vcm 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 m=2 as=3.48 ad=3.48 ps=24.58 pd=24.58
xl2 vcm chp vcm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
xl3 vcm chn vcm 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 m=2 as=3.48 ad=3.48 ps=24.58 pd=24.58
xl4 vcm chn vcm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
Cwchp chp 0 150f
Cwchn chn 0 150f

* the other outputs, loaded as in the readout testbench
Cdrive drive_out 0 50f
Cbit bitstream 0 20f
Cdone trim_done 0 20f

.control
set num_threads=1
set numdgt=12
save v(drive_in) v(ref0) v(ref1) v(drive_out) v(chp) v(chn) v(vddd)
tran 10p 330n 0 40p
let half = 0.5 * v(vddd)[0]

* pol is low in the first period and high in the third, one period after the register took it
meas tran drive_rise_pol0 trig v(drive_in) val=half rise=1 td=20n targ v(drive_out) val=half rise=1 td=20n
meas tran drive_fall_pol0 trig v(drive_in) val=half fall=1 td=70n targ v(drive_out) val=half fall=1 td=70n
meas tran chp_rise_pol0 trig v(ref0) val=half rise=1 td=50n targ v(chp) val=half rise=1 td=50n
meas tran chp_fall_pol0 trig v(ref0) val=half fall=1 td=100n targ v(chp) val=half fall=1 td=100n
meas tran chn_fall_pol0 trig v(ref0) val=half rise=1 td=50n targ v(chn) val=half fall=1 td=50n
meas tran chn_rise_pol0 trig v(ref0) val=half fall=1 td=100n targ v(chn) val=half rise=1 td=100n

* With pol high drive_out rises on the falling edge of drive_in.
meas tran drive_rise_pol1 trig v(drive_in) val=half fall=1 td=270n targ v(drive_out) val=half rise=1 td=270n
meas tran drive_fall_pol1 trig v(drive_in) val=half rise=1 td=220n targ v(drive_out) val=half fall=1 td=220n
meas tran chp_rise_pol1 trig v(ref1) val=half rise=1 td=260n targ v(chp) val=half rise=1 td=260n
meas tran chp_fall_pol1 trig v(ref1) val=half fall=1 td=310n targ v(chp) val=half fall=1 td=310n
meas tran chn_fall_pol1 trig v(ref1) val=half rise=1 td=260n targ v(chn) val=half fall=1 td=260n
meas tran chn_rise_pol1 trig v(ref1) val=half fall=1 td=310n targ v(chn) val=half rise=1 td=310n
.endc
.end
