* chopper_skew: drive_out against chp and chn, both edges, pol low and high
.option num_threads=1

* The drive period is 40 ns to keep the run short. Static CMOS delays do not depend on it.
.param t_drive=40n edge=1n
.param first_edge=20n pol_at=90n

* supplies
Vsupply vsup 0 {vdd}
Rvddd vsup vddd 0.5
Cvddd vddd 0 100p
Vcm vcm 0 0.8

* stimulus: references lag the drive by 112.5 and 157.5 deg
Vdrive drive_src 0 PULSE(0 {vdd} {first_edge} {edge} {edge} {t_drive / 2 - edge} {t_drive})
Vref0 ref0_src 0 PULSE(0 {vdd} {first_edge + 0.3125 * t_drive} {edge} {edge} {t_drive / 2 - edge} {t_drive})
Vref1 ref1_src 0 PULSE(0 {vdd} {first_edge + 0.4375 * t_drive} {edge} {edge} {t_drive / 2 - edge} {t_drive})
Vrst rst_src 0 PWL(0 0 5n 0 {5n + edge} {vdd})
Vpol pol_src 0 PWL(0 0 {pol_at} 0 {pol_at + edge} {vdd})
Vdone done_src 0 PWL(0 0 10n 0 {10n + edge} {vdd})

* kit buffers between the sources and phase_logic
Xbdrive drive_src 0 0 vddd vddd drive_in sky130_fd_sc_hd__buf_4
Xbref0 ref0_src 0 0 vddd vddd ref0 sky130_fd_sc_hd__buf_4
Xbref1 ref1_src 0 0 vddd vddd ref1 sky130_fd_sc_hd__buf_4
Xbrst rst_src 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2
Xbpol pol_src 0 0 vddd vddd pol sky130_fd_sc_hd__buf_2
Xbdone done_src 0 0 vddd vddd seq_trim_done sky130_fd_sc_hd__buf_1

* The bitstream input stays low, so pol low selects ref0 and pol high selects ref1.
Xlogic vddd 0 rst_n drive_in pol ref0 ref1 0
+ seq_trim_done 0 0 0 0
+ 0 0 0 0 0 0 0
+ drive_out chp chn bitstream trim_done int_rst int_rstb rip_rst rip_rstb fast fastb cmp_clk
+ d0 d1 d2 d3 d4 d5 trim_limit phase_logic

* chopper loads: on each net two CH1 switches (transconductor) and two CH3 switches
* (ripple loop), plus wire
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
save v(drive_in) v(ref0) v(ref1) v(drive_out) v(chp) v(chn) v(vddd)
tran 5p 190n 0 20p

let half = 0.5 * v(vddd)[0]
let t_drive = 40n
let late = 3n
let missing = 0

* pol is low in period 1 (from 60 ns) and high in period 3 (from 140 ns). Each delay runs
* from an input edge to the first output edge after it. A missing edge, or one later than
* 3 ns (such as chp following the wrong reference), fails the run.
let period_start = vector(2)
let period_start[0] = 60n
let period_start[1] = 140n
let ref_lag = vector(2)
let ref_lag[0] = 0.3125 * t_drive
let ref_lag[1] = 0.4375 * t_drive
let worst = 0
let cross_worst = 0
let k = 0
while k < 2
  let t_rise = period_start[k] - 1n
  let t_fall = period_start[k] + 0.5 * t_drive - 1n
  let t_ref_rise = period_start[k] + ref_lag[k] - 1n
  let t_ref_fall = t_ref_rise + 0.5 * t_drive

  * drive path; with pol high drive_out rises on the falling edge of drive_in
  let drive_up = -1
  let drive_down = -1
  if k eq 0
    meas tran drive_up trig v(drive_in) val=half rise=1 td=$&t_rise targ v(drive_out) val=half rise=1 td=$&t_rise
    meas tran drive_down trig v(drive_in) val=half fall=1 td=$&t_fall targ v(drive_out) val=half fall=1 td=$&t_fall
  else
    meas tran drive_up trig v(drive_in) val=half fall=1 td=$&t_fall targ v(drive_out) val=half rise=1 td=$&t_fall
    meas tran drive_down trig v(drive_in) val=half rise=1 td=$&t_rise targ v(drive_out) val=half fall=1 td=$&t_rise
  end

  * reference paths, from ref0 with pol low and from ref1 with pol high
  let chp_up = -1
  let chp_down = -1
  let chn_up = -1
  let chn_down = -1
  if k eq 0
    meas tran chp_up trig v(ref0) val=half rise=1 td=$&t_ref_rise targ v(chp) val=half rise=1 td=$&t_ref_rise
    meas tran chp_down trig v(ref0) val=half fall=1 td=$&t_ref_fall targ v(chp) val=half fall=1 td=$&t_ref_fall
    meas tran chn_down trig v(ref0) val=half rise=1 td=$&t_ref_rise targ v(chn) val=half fall=1 td=$&t_ref_rise
    meas tran chn_up trig v(ref0) val=half fall=1 td=$&t_ref_fall targ v(chn) val=half rise=1 td=$&t_ref_fall
  else
    meas tran chp_up trig v(ref1) val=half rise=1 td=$&t_ref_rise targ v(chp) val=half rise=1 td=$&t_ref_rise
    meas tran chp_down trig v(ref1) val=half fall=1 td=$&t_ref_fall targ v(chp) val=half fall=1 td=$&t_ref_fall
    meas tran chn_down trig v(ref1) val=half rise=1 td=$&t_ref_rise targ v(chn) val=half fall=1 td=$&t_ref_rise
    meas tran chn_up trig v(ref1) val=half fall=1 td=$&t_ref_fall targ v(chn) val=half rise=1 td=$&t_ref_fall
  end

  let delays = vector(6)
  let delays[0] = drive_up
  let delays[1] = drive_down
  let delays[2] = chp_up
  let delays[3] = chp_down
  let delays[4] = chn_up
  let delays[5] = chn_down
  let j = 0
  while j < 6
    if delays[j] le 0
      let missing = missing + 1
    end
    if delays[j] ge late
      let missing = missing + 1
    end
    let j = j + 1
  end

  * each CH1 edge against the drive_out edge of the same direction
  let skews = vector(4)
  let skews[0] = 1e12 * (chp_up - drive_up)
  let skews[1] = 1e12 * (chp_down - drive_down)
  let skews[2] = 1e12 * (chn_up - drive_up)
  let skews[3] = 1e12 * (chn_down - drive_down)
  let cross_up = 1e12 * (chn_down - chp_up)
  let cross_down = 1e12 * (chn_up - chp_down)
  if vecmax(abs(skews)) gt worst
    let worst = vecmax(abs(skews))
  end
  if abs(cross_up) gt cross_worst
    let cross_worst = abs(cross_up)
  end
  if abs(cross_down) gt cross_worst
    let cross_worst = abs(cross_down)
  end

  if k eq 0
    let drive_delay_pol0_ps = 1e12 * (drive_up + drive_down) / 2
    let chp_up_skew_pol0_ps = skews[0]
    let chp_down_skew_pol0_ps = skews[1]
    let chn_up_skew_pol0_ps = skews[2]
    let chn_down_skew_pol0_ps = skews[3]
    let cross_rise_pol0_ps = cross_up
    let cross_fall_pol0_ps = cross_down
  else
    let drive_delay_pol1_ps = 1e12 * (drive_up + drive_down) / 2
    let chp_up_skew_pol1_ps = skews[0]
    let chp_down_skew_pol1_ps = skews[1]
    let chn_up_skew_pol1_ps = skews[2]
    let chn_down_skew_pol1_ps = skews[3]
    let cross_rise_pol1_ps = cross_up
    let cross_fall_pol1_ps = cross_down
  end
  let k = k + 1
end

if missing gt 0
  echo "Error: chopper_skew found $&missing missing or late edges"
  quit 1
end

let chopper_skew_ps = worst
let chopper_cross_ps = cross_worst
print drive_delay_pol0_ps drive_delay_pol1_ps
print chp_up_skew_pol0_ps chp_down_skew_pol0_ps chn_up_skew_pol0_ps chn_down_skew_pol0_ps
print chp_up_skew_pol1_ps chp_down_skew_pol1_ps chn_up_skew_pol1_ps chn_down_skew_pol1_ps
print cross_rise_pol0_ps cross_fall_pol0_ps cross_rise_pol1_ps cross_fall_pol1_ps
print chopper_skew_ps chopper_cross_ps
.endc
.end
