transconductor gm, aux gm, Rout, Cgg, lag and input noise
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/transconductor_core.sp
.include ../../spice/transconductor_bias.sp
.include ../../spice/transconductor.sp
.param vsup=1.8 auxcm=0.4
.temp 27
.option num_threads=1
.csparam vsup={vsup}

vdd vdda 0 {vsup}
ibias vdda ib 10u
vchp chp 0 {vsup}
vchn chn 0 0

* inputs straight at the pins
vinp inp 0 dc {vsup/8} ac 0.5
vinn inn 0 dc {vsup/8} ac 0.5 180
vauxp auxp 0 dc {auxcm} ac 0
vauxn auxn 0 dc {auxcm} ac 0

* virtual ground, floating common mode
vsensep vgp vcm dc 0 ac 0
vsensen vgn vcm dc 0 ac 0
xdut vdda 0 inp inn auxp auxn chp chn vgp vgn ib transconductor

* differential output current as a voltage, for the noise analysis
hout idiff 0 poly(2) vsensep vsensen 0 1 -1

.control
set wr_singlescale
op
let supply_ua = (-i(vdd) - 10e-6)*1e6
let out_cm_v = v(vcm)
echo supply_ua = $&supply_ua
echo out_cm_v = $&out_cm_v

* main gm and lag from the pins
ac lin 1 1 1
let gm_ms = real(i(vsensep) - i(vsensen))*1e3
echo gm_ms = $&gm_ms
ac lin 1 30k 30k
let idiff30 = i(vsensep) - i(vsensen)
let lag_pins_deg = -cph(idiff30)*180/pi
echo lag_pins_deg = $&lag_pins_deg

* input capacitance per side, inn held
alter vinn acmag=0
alter vinp acmag=1
ac lin 1 1meg 1meg
let cgg_pf = imag(-i(vinp))/(2*pi*1e6)*1e12
echo cgg_pf = $&cgg_pf

* input noise at 30 kHz, inn held
noise v(idiff) vinp lin 1 30k 30k
let noise_nv_rthz = inoise_spectrum*1e9
echo noise_nv_rthz = $&noise_nv_rthz

* aux gm
alter vinp acmag=0
alter vauxp acmag=0.5
alter vauxn acmag=0.5
alter vauxn acphase=180
ac lin 1 1 1
let aux_gm_us = real(i(vsensep) - i(vsensen))*1e6
echo aux_gm_us = $&aux_gm_us

* output resistance per side
alter vauxp acmag=0
alter vauxn acmag=0
alter vsensep acmag=0.5
alter vsensen acmag=0.5
alter vsensen acphase=180
ac lin 1 1 1
let rout_mohm = 0.5/real(-i(vsensep))/1e6
echo rout_mohm = $&rout_mohm
ac lin 1 30k 30k
let cout_pf = imag(-i(vsensep))/0.5/(2*pi*30e3)*1e12
echo cout_pf = $&cout_pf

* sign with CH1 crossed
alter vchp dc=0
alter vchn dc=$&vsup
alter vsensep acmag=0
alter vsensen acmag=0
alter vinp acmag=0.5
alter vinn acmag=0.5
op
ac lin 1 1 1
let gm_crossed_ms = real(i(vsensep) - i(vsensen))*1e3
echo gm_crossed_ms = $&gm_crossed_ms
.endc
.end
