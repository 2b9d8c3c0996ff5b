* model parameters: integrator and ripple OTA gain, unity-gain frequency, offset and summing-node leakage
.include "@HEADER@"
.include "@NETLIST@"
.include "@OPEN_LOOPS@"
.include "@ROOT@/benches/integrator_load.inc"
.csparam vdd_level={vdd}

* The offsets come from DC solutions of high-gain loops, which the default tolerances
* leave uncertain by more than the input voltages being read.
.option reltol=1e-6 vntol=1e-10 abstol=1e-15

* supply, bias and static controls
vdd vdda 0 {vdd}
vhigh hi 0 {vdd}
vlow lo 0 0
xbias vdda 0 gm_ib int_ib rip_ib dac_ib bias
rgm gm_ib 0 50k

* Integrator with both loops opened at the gates, as the stability bench opens it. The
* transconductor output and CH1 load the virtual grounds, held at the transconductor's
* CMFB level of 4/9 of vdda, and the outputs carry the readout's ripple loop in fast mode
* and its comparator, on a bias of their own. Nothing takes that ripple loop's output.
xint vdda 0 int_vgp int_vgn int_gp int_gn int_outp int_outn lo hi int_ib int_cmfb int_cmg integrator_open
rint_vgp int_vgp int_vcm 5meg
rint_vgn int_vgn int_vcm 5meg
cint_vgp int_vgp 0 1p
cint_vgn int_vgn 0 1p
vint_vcm int_vcm 0 {4 * vdd / 9}
xbias_load vdda 0 load_gm_ib load_int_ib load_ib load_dac_ib bias
rload_gm load_gm_ib 0 50k
rload_int load_int_ib 0 50k
rload_dac load_dac_ib 0 50k
xload vdda 0 int_outp int_outn hi lo load_ripp load_ripn load_ib hi lo integrator_load

* differential DC path from the outputs to the gates, unity feedback
bint_fp int_sfp 0 v=v(int_vcm)-0.5*(v(int_outp)-v(int_outn))
bint_fn int_sfn 0 v=v(int_vcm)+0.5*(v(int_outp)-v(int_outn))
lint_fp int_sfp int_vgp 1e9
lint_fn int_sfn int_vgn 1e9
lint_bp int_vgp int_gp 1e9
lint_bn int_vgn int_gn 1e9
cint_bp int_gp int_acp 1
cint_bn int_gn int_acn 1
vint_acp int_acp 0 dc 0 ac 0
vint_acn int_acn 0 dc 0 ac 0
lint_bc int_cmfb int_cmg 1e9

* Ripple OTA with its gates opened, in slow mode with CH3 straight and the trim DAC at
* the code that cancels +16 mV on its outputs. The summing nodes are held at their
* reference level, so the current in their sources is the leakage the loop must carry.
xrip vdda 0 rip_outp rip_outn hi lo lo hi lo hi rip_ripp rip_ripn rip_ib rip_gp rip_gn rip_cmfb rip_cmg rip_sp rip_sn rip_sref ripple_loop_open
vrip_outp rip_outp 0 {vdd / 2}
vrip_outn rip_outn 0 {vdd / 2}
erip_sfix rip_sfix 0 rip_sref 0 1
vrip_sp rip_sp rip_sfix 0
vrip_sn rip_sn rip_sfix 0
lrip_bc rip_cmfb rip_cmg 1e6
xdac vdda 0 @CODE_BITS@ hi rip_ripp rip_ripn auxp auxn dac_ib trim_dac

brip_fp rip_sfp 0 v=v(rip_sref)-0.5*(v(rip_ripp)-v(rip_ripn))
brip_fn rip_sfn 0 v=v(rip_sref)+0.5*(v(rip_ripp)-v(rip_ripn))
lrip_fp rip_sfp rip_gp 1e6
lrip_fn rip_sfn rip_gn 1e6
crip_bp rip_gp rip_acp 1m
crip_bn rip_gn rip_acn 1m
vrip_acp rip_acp 0 dc 0 ac 0
vrip_acn rip_acn 0 dc 0 ac 0

.nodeset v(int_outp)={vdd/2} v(int_outn)={vdd/2}

.control
set num_threads=1
set numdgt=12

* offsets and summing-node leakage at rest
op
let int_input_dc = v(int_gp) - v(int_gn)
let int_output_dc = v(int_outp) - v(int_outn)
let rip_input_dc = v(rip_gp) - v(rip_gn)
let rip_output_dc = v(rip_ripp) - v(rip_ripn)
let sum_leak = i(vrip_sp) - i(vrip_sn)
print int_input_dc int_output_dc rip_input_dc rip_output_dc sum_leak
destroy

* integrator: DC gain at 1 Hz and the loop gain's unity crossing
alter vint_acp acmag = 0.5
alter vint_acn acmag = 0.5
alter vint_acn acphase = 180
ac dec 20 1 1g
let gain = (v(int_outp) - v(int_outn)) / (v(int_gp) - v(int_gn))
let int_gain_1hz = mag(gain[0])
let loop = -(v(int_vgp) - v(int_vgn)) / (v(int_gp) - v(int_gn))
meas ac int_loop_unity_hz when vdb(loop)=0 fall=1
print int_gain_1hz
destroy

* ripple OTA: DC gain at 1 Hz
alter vint_acp acmag = 0
alter vint_acn acmag = 0
alter vrip_acp acmag = 0.5
alter vrip_acn acmag = 0.5
alter vrip_acn acphase = 180
ac lin 1 1 1
let gain = (v(rip_ripp) - v(rip_ripn)) / (v(rip_gp) - v(rip_gn))
let rip_gain_1hz = mag(gain)
print rip_gain_1hz
.endc
.end
