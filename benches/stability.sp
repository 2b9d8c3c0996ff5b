* stability: loop gains of the integrator, ripple-loop OTA, summing-node common mode and transconductor CMFB
.include ../build/stability/open_loops.inc
.include ../spice/transconductor.sp

* supply, bias and static controls
vdd vdda 0 {vdd}
vhigh hi 0 {vdd}
vlow lo 0 0
xbias vdda 0 gm_ib int_ib rip_ib dac_ib bias

* The trim DAC is not in this bench, so its bias output ends in a resistor at about
* the level of the DAC's diode.
rdac dac_ib 0 50k

* Integrator, both loops opened at the gates. The transconductor output and CH1 load
* the virtual grounds, held at the transconductor's CMFB level of 4/9 of vdda.
xint vdda 0 int_vgp int_vgn int_gp int_gn int_outp int_outn lo hi int_ib int_cmfb int_cmg integrator_open
rint_vgp int_vgp int_vcm 5meg
rint_vgn int_vgn int_vcm 5meg
cint_vgp int_vgp 0 1p
cint_vgn int_vgn 0 1p
vint_vcm int_vcm 0 {4*vdd/9}

* ripple-loop fast-mode load, Csense plus Cfast
cint_outp int_outp 0 5.11p
cint_outn int_outn 0 5.11p

* integrator DC path from the outputs to the virtual grounds, differential only
bint_fp int_sfp 0 v=v(int_vcm)-0.5*(v(int_outp)-v(int_outn))
bint_fn int_sfn 0 v=v(int_vcm)+0.5*(v(int_outp)-v(int_outn))
lint_fp int_sfp int_vgp 1e9
lint_fn int_sfn int_vgn 1e9

* integrator differential loop
lint_bp int_vgp int_gp 1e9
lint_bn int_vgn int_gn 1e9
cint_bp int_gp int_acp 1
cint_bn int_gn int_acn 1
vint_acp int_acp 0 dc 0 ac 0.5
vint_acn int_acn 0 dc 0 ac -0.5

* integrator common-mode loop
lint_bc int_cmfb int_cmg 1e9
cint_bc int_cmg int_acc 1
vint_acc int_acc 0 dc 0 ac 0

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
vrip_acp rip_acp 0 dc 0 ac 0
vrip_acn rip_acn 0 dc 0 ac 0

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

.nodeset v(int_outp)={vdd/2} v(int_outn)={vdd/2}

.control
set num_threads=1
save int_vgp int_vgn int_gp int_gn int_cmfb int_cmg
save rip_sp rip_sn rip_gp rip_gn rip_cmfb rip_cmg
save sum_sp sum_sn sum_acc
save gm_vcm vgm_sensep#branch vgm_sensen#branch

* integrator differential
ac dec 40 1 1g
let loop = -(v(int_vgp)-v(int_vgn))/(v(int_gp)-v(int_gn))
let phase = 180/pi*cph(loop)
meas ac integrator_ugf_hz when vdb(loop)=0 fall=1
meas ac integrator_phase_deg find phase at=integrator_ugf_hz
let margin = 180+integrator_phase_deg
echo "integrator_pm_deg = $&margin"

* integrator common mode
alter vint_acp ac=0
alter vint_acn ac=0
alter vint_acc ac=1
ac dec 40 1 1g
let loop = -v(int_cmfb)/v(int_cmg)
let phase = 180/pi*cph(loop)
meas ac integrator_cm_ugf_hz when vdb(loop)=0 fall=1
meas ac integrator_cm_phase_deg find phase at=integrator_cm_ugf_hz
let margin = 180+integrator_cm_phase_deg
echo "integrator_cm_pm_deg = $&margin"

* ripple OTA differential
alter vint_acc ac=0
alter vrip_acp ac=0.5
alter vrip_acn ac=-0.5
ac dec 40 10 1g
let loop = -(v(rip_sp)-v(rip_sn))/(v(rip_gp)-v(rip_gn))
let phase = 180/pi*ph(loop)
meas ac ripple_ota_ugf_hz when vdb(loop)=0 fall=1
meas ac ripple_ota_phase_deg find phase at=ripple_ota_ugf_hz
let margin = 180+ripple_ota_phase_deg
echo "ripple_ota_pm_deg = $&margin"

* ripple OTA common mode
alter vrip_acp ac=0
alter vrip_acn ac=0
alter vrip_acc ac=1
ac dec 40 10 1g
let loop = -v(rip_cmfb)/v(rip_cmg)
let phase = 180/pi*ph(loop)
meas ac ripple_ota_cm_ugf_hz when vdb(loop)=0 fall=1
meas ac ripple_ota_cm_phase_deg find phase at=ripple_ota_cm_ugf_hz
let margin = 180+ripple_ota_cm_phase_deg
echo "ripple_ota_cm_pm_deg = $&margin"

* summing-node common mode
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

* transconductor common mode against 2 x 29 pF
alter vsum_acc ac=0
alter vgm_drive ac=1
ac dec 40 1k 1g
let admittance = -(i(vgm_sensep)+i(vgm_sensen))/v(gm_vcm)
let loop = admittance/(j(2*pi*frequency)*2*29e-12)
let phase = 180/pi*cph(loop)
let gain = mag(loop)
meas ac transconductor_cm_ugf_hz when gain=1 fall=1
meas ac transconductor_cm_phase_deg find phase at=transconductor_cm_ugf_hz
let margin = 180+transconductor_cm_phase_deg
echo "transconductor_cm_pm_deg = $&margin"
.endc
.end
