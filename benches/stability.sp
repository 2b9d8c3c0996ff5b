* stability: loop gains of the integrator, ripple-loop OTA, summing-node common mode and transconductor CMFB
.param vos_mv=16
.csparam vdd_level={vdd}

* With the readout's blocks in the same matrix, Sparse 1.3's pivoting moved the ripple OTA's
* margin by 1.3 deg at ff_hot and -40 C and put a false crossing into its CMFB loop at tt and
* 125 C. With KLU every loop reads within 0.001 deg of what it reads alone.
.options klu
.include ../build/stability/open_loops.inc
.include ../spice/transconductor.sp
.include integrator_load.inc

* supply, bias and static controls
vdd vdda 0 {vdd}
vhigh hi 0 {vdd}
vlow lo 0 0
xbias vdda 0 gm_ib int_ib rip_ib dac_ib bias

* No loop below takes the integrator and trim DAC outputs of this bias, so they end in
* resistors at about the level of their diodes.
rint int_ib 0 50k
rdac dac_ib 0 50k

* Integrator among the readout's own blocks, wired as spice/readout.sp wires them, with
* both of its loops opened at the gates. +16 mV reaches the pins through 10 kOhm a side,
* CH1 and CH3 stay in one state, and the ripple loop runs, first in fast mode and then in
* slow mode. The trim DAC sits at code 46, which cancels +16 mV at tt and 27 C, where a SAR
* search finds 45 to 47 over the corners and temperatures. Static levels hold every switch
* gate and code input.
vrd_pinp rd_pinp 0 {vdd / 8 + vos_mv * 0.5m}
vrd_pinn rd_pinn 0 {vdd / 8 - vos_mv * 0.5m}
rrd_inp rd_pinp rd_inp 10k
rrd_inn rd_pinn rd_inn 10k
vrd_fast rd_fast 0 {vdd}
vrd_fastb rd_fastb 0 0

xrd_bias vdda 0 rd_ib_gm rd_ib_int rd_ib_rip rd_ib_dac bias
xrd_gm vdda 0 rd_inp rd_inn rd_auxp rd_auxn hi lo rd_vgp rd_vgn rd_ib_gm transconductor
xrd_dac vdda 0 lo hi hi hi lo hi hi rd_ripp rd_ripn rd_auxp rd_auxn rd_ib_dac trim_dac
xrd_int vdda 0 rd_vgp rd_vgn rd_gp rd_gn rd_outp rd_outn lo hi rd_ib_int rd_cmfb rd_cmg integrator_open
xrd_load vdda 0 rd_outp rd_outn rd_fast rd_fastb rd_ripp rd_ripn rd_ib_rip hi lo integrator_load

* wire loads of the top level at the virtual grounds and the aux inputs
crd_vgp rd_vgp 0 30f
crd_vgn rd_vgn 0 30f
crd_auxp rd_auxp 0 20f
crd_auxn rd_auxn 0 20f

* The modulator's feedback, absent here, keeps the integrator in range, so a differential
* servo with a 1e6 s time constant holds its output instead. It takes no part at 1 Hz and above.
erd_sense rd_sdiff 0 rd_outp rd_outn 1
rrd_servo rd_sdiff rd_servo 1meg
crd_servo rd_servo 0 1
grd_servop rd_vgp 0 rd_servo 0 1m
grd_servon 0 rd_vgn rd_servo 0 1m

* integrator loops opened at the gates, differential and common mode
lrd_bp rd_vgp rd_gp 1e9
lrd_bn rd_vgn rd_gn 1e9
crd_bp rd_gp rd_acp 1
crd_bn rd_gn rd_acn 1
vrd_acp rd_acp 0 dc 0 ac 0.5
vrd_acn rd_acn 0 dc 0 ac -0.5
lrd_bc rd_cmfb rd_cmg 1e9
crd_bc rd_cmg rd_acc 1
vrd_acc rd_acc 0 dc 0 ac 0

* Ripple loop in fast mode with CH3 straight, both loops opened at the gates. The
* integrator outputs are held at mid-rail.
xrip vdda 0 rip_outp rip_outn hi lo hi lo lo hi rip_ripp rip_ripn rip_ib rip_gp rip_gn rip_cmfb rip_cmg rip_sp rip_sn rip_sref ripple_loop_open
vrip_outp rip_outp 0 {vdd/2}
vrip_outn rip_outn 0 {vdd/2}

* Ripple-loop DC path from the outputs to the summing nodes, differential only. Larger L
* and C than these make the ss analysis numerically noisy.
brip_fp rip_sfp 0 v=v(rip_sref)-0.5*(v(rip_ripp)-v(rip_ripn))
brip_fn rip_sfn 0 v=v(rip_sref)+0.5*(v(rip_ripp)-v(rip_ripn))
lrip_fp rip_sfp rip_sp 1e6
lrip_fn rip_sfn rip_sn 1e6

* ripple-loop differential loop
lrip_bp rip_sp rip_gp 1e6
lrip_bn rip_sn rip_gn 1e6
crip_bp rip_gp rip_acp 1m
crip_bn rip_gn rip_acn 1m
vrip_acp rip_acp 0 dc 0 ac 0.5
vrip_acn rip_acn 0 dc 0 ac -0.5

* ripple-loop common-mode loop
lrip_bc rip_cmfb rip_cmg 1e6
crip_bc rip_cmg rip_acc 1m
vrip_acc rip_acc 0 dc 0 ac 0

* Ripple loop in slow mode with the summing-node common-mode loop opened at its sense
* gates. The differential DC path is a pair of nA/V currents, equal and opposite, so
* it leaves the summing nodes' common mode to the loop under test. Each sense gate takes
* its summing node's DC level through a buffer and a 1e15 s low-pass, which loads
* nothing at pA level and passes no signal, plus the test signal.
xbias_sum vdda 0 sum_gm_ib sum_int_ib sum_ib sum_dac_ib bias
rsum_gm sum_gm_ib 0 50k
rsum_int sum_int_ib 0 50k
rsum_dac sum_dac_ib 0 50k
xrsum vdda 0 sum_outp sum_outn hi lo lo hi lo hi sum_ripp sum_ripn sum_ib sum_sp sum_sn sum_sref sum_vc sum_gp sum_gn ripple_loop_sum_open
vsum_outp sum_outp 0 {vdd/2}
vsum_outn sum_outn 0 {vdd/2}
gsum_p 0 sum_sp sum_ripn sum_ripp 1n
gsum_n 0 sum_sn sum_ripp sum_ripn 1n
esum_bp sum_bp 0 sum_sp 0 1
esum_bn sum_bn 0 sum_sn 0 1
rsum_fp sum_bp sum_fp 1meg
rsum_fn sum_bn sum_fn 1meg
csum_fp sum_fp 0 1e9
csum_fn sum_fn 0 1e9
esum_gp sum_gp sum_acc sum_fp 0 1
esum_gn sum_gn sum_acc sum_fn 0 1
vsum_acc sum_acc 0 dc 0 ac 0

* Transconductor with CH1 straight. Both virtual grounds are driven together through
* 1 F, so the CMFB sets their DC level and the AC source their common mode. The load
* side (28 pF to a held integrator output plus 1 pF of input per side) is applied in
* the loop-gain expression.
vgm_inp gm_inp 0 {vdd/2}
vgm_inn gm_inn 0 {vdd/2}
vgm_auxp gm_auxp 0 0.4
vgm_auxn gm_auxn 0 0.4
xgm vdda 0 gm_inp gm_inn gm_auxp gm_auxn hi lo gm_vgp gm_vgn gm_ib transconductor
vgm_sensep gm_vgp gm_vcm 0
vgm_sensen gm_vgn gm_vcm 0
cgm_break gm_vcm gm_drive 1
vgm_drive gm_drive 0 dc 0 ac 0


.control
set num_threads=1
save rd_vgp rd_vgn rd_gp rd_gn rd_cmfb rd_cmg
save rip_sp rip_sn rip_gp rip_gn rip_cmfb rip_cmg
save sum_sp sum_sn sum_acc
save gm_vcm vgm_sensep#branch vgm_sensen#branch

* Each sweep reads loops that share no node but the supplies, so it excites them together.

* fast mode: integrator and ripple OTA
ac dec 40 1 1g
let loop = -(v(rd_vgp)-v(rd_vgn))/(v(rd_gp)-v(rd_gn))
let phase = 180/pi*cph(loop)
meas ac integrator_ugf_hz when vdb(loop)=0 fall=1
meas ac integrator_phase_deg find phase at=integrator_ugf_hz
let margin = 180+integrator_phase_deg
echo "integrator_pm_deg = $&margin"

let loop = -(v(rip_sp)-v(rip_sn))/(v(rip_gp)-v(rip_gn))
let phase = 180/pi*ph(loop)
meas ac ripple_ota_ugf_hz when vdb(loop)=0 fall=1 from=10
meas ac ripple_ota_phase_deg find phase at=ripple_ota_ugf_hz
let margin = 180+ripple_ota_phase_deg
echo "ripple_ota_pm_deg = $&margin"

* fast mode: integrator common mode, and transconductor common mode against 2 x 29 pF
alter vrd_acp ac=0
alter vrd_acn ac=0
alter vrip_acp ac=0
alter vrip_acn ac=0
alter vrd_acc ac=1
alter vgm_drive ac=1
ac dec 40 1 1g
let loop = -v(rd_cmfb)/v(rd_cmg)
let phase = 180/pi*cph(loop)
meas ac integrator_cm_ugf_hz when vdb(loop)=0 fall=1
meas ac integrator_cm_phase_deg find phase at=integrator_cm_ugf_hz
let margin = 180+integrator_cm_phase_deg
echo "integrator_cm_pm_deg = $&margin"

let admittance = -(i(vgm_sensep)+i(vgm_sensen))/v(gm_vcm)
let loop = admittance/(j(2*pi*frequency)*2*29e-12)
let phase = 180/pi*cph(loop)
let gain = mag(loop)
meas ac transconductor_cm_ugf_hz when gain=1 fall=1 from=1k
meas ac transconductor_cm_phase_deg find phase at=transconductor_cm_ugf_hz
let margin = 180+transconductor_cm_phase_deg
echo "transconductor_cm_pm_deg = $&margin"

* slow mode: integrator, and ripple OTA common mode
alter vrd_acc ac=0
alter vgm_drive ac=0
alter vrd_acp ac=0.5
alter vrd_acn ac=-0.5
alter vrip_acc ac=1
alter vrd_fast dc=0
alter vrd_fastb dc=$&vdd_level
ac dec 40 1 1g
let loop = -(v(rd_vgp)-v(rd_vgn))/(v(rd_gp)-v(rd_gn))
let phase = 180/pi*cph(loop)
meas ac integrator_slow_ugf_hz when vdb(loop)=0 fall=1
meas ac integrator_slow_phase_deg find phase at=integrator_slow_ugf_hz
let margin = 180+integrator_slow_phase_deg
echo "integrator_slow_pm_deg = $&margin"

let loop = -v(rip_cmfb)/v(rip_cmg)
let phase = 180/pi*ph(loop)
meas ac ripple_ota_cm_ugf_hz when vdb(loop)=0 fall=1 from=10
meas ac ripple_ota_cm_phase_deg find phase at=ripple_ota_cm_ugf_hz
let margin = 180+ripple_ota_cm_phase_deg
echo "ripple_ota_cm_pm_deg = $&margin"

* summing-node common mode
alter vrd_acp ac=0
alter vrd_acn ac=0
alter vrip_acc ac=0
alter vsum_acc ac=1
ac dec 20 1u 10meg
let loop = -0.5*(v(sum_sp)+v(sum_sn))/v(sum_acc)
let phase = 180/pi*cph(loop)
let gain = mag(loop)
meas ac ripple_sum_cm_ugf_hz when gain=1 fall=1
meas ac ripple_sum_cm_phase_deg find phase at=ripple_sum_cm_ugf_hz
let margin = 180+ripple_sum_cm_phase_deg
echo "ripple_sum_cm_pm_deg = $&margin"
.endc
.end
