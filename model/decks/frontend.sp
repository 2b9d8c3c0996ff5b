* model parameters: transconductor gm, lag, pin capacitance, output resistance, aux gm and noise
.include "@HEADER@"
.include "@NETLIST@"
.param vos_mv=16
.csparam vdd_level={vdd}
.include "@ROOT@/benches/ac_fixture.inc"

* Newton from the zero guess never converges on the servo loop, so every operating point
* goes straight to gmin stepping.
.option noopiter

* aux test current, 1 uA differential
Iauxp 0 auxp dc 0 ac 0
Iauxn 0 auxn dc 0 ac 0

* differential integrator input current as a voltage, for the noise output
Hout idiff 0 poly(2) vmp vmn 0 1 -1

.control
set num_threads=1
set numdgt=12
.include "@ROOT@/benches/ac_trim.inc"

* residual current at the code
op
let residual_current = i(vmp) - i(vmn)
print residual_current
destroy

* input path at 30 kHz
ac lin 1 30k 30k
let idiff = i(vmp) - i(vmn)
let gm_pins = idiff / (v(inp) - v(inn))
let gm_emf = idiff / (v(sp) - v(sn))
let pinp_admittance = (v(sp) - v(inp)) / 10e3 / v(inp)
let pinn_admittance = (v(sn) - v(inn)) / 10e3 / v(inn)
let gm_pins_re = real(gm_pins)
let gm_pins_im = imag(gm_pins)
let gm_emf_re = real(gm_emf)
let gm_emf_im = imag(gm_emf)
let pinp_admittance_im = imag(pinp_admittance)
let pinn_admittance_im = imag(pinn_admittance)
print gm_pins_re gm_pins_im gm_emf_re gm_emf_im pinp_admittance_im pinn_admittance_im

* output resistance, 1 V differential at the output side of the ammeters
alter vinp acmag = 0
alter vinn acmag = 0
alter vmp acmag = 0.5
alter vmn acmag = 0.5
alter vmn acphase = 180
ac lin 1 10 10
let rout_ratio = -(v(vgp_gm) - v(vgn_gm)) / (i(vmp) - i(vmn))
let rout_re = real(rout_ratio)
print rout_re

* aux pair, taken in the sense auxn - auxp in which it acts like the input
alter vmp acmag = 0
alter vmn acmag = 0
alter iauxp acmag = 0.5u
alter iauxn acmag = 0.5u
alter iauxn acphase = 180
ac lin 1 10 10
let aux_ratio = (i(vmp) - i(vmn)) / (v(auxn) - v(auxp))
let gm_aux_re = real(aux_ratio)
print gm_aux_re

* input noise without the filter's own 2 x 10 kOhm
alter iauxp acmag = 0
alter iauxn acmag = 0
alter vinp acmag = 1
alter vinn acmag = 0
noise v(idiff) vinp lin 2 1k 30k 1
* The spectrum is the plot before the integrated one.
setplot previous
let gain = onoise_spectrum / inoise_spectrum
let own = onoise_spectrum^2 - onoise_rsp^2 - onoise_rsn^2
let density = sqrt(own) / gain
let noise_low = density[0]
let noise_low_hz = frequency[0]
let noise_30k = density[1]
print noise_low noise_low_hz noise_30k
.endc
.end
