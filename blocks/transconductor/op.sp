transconductor operating point, headroom and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/transconductor.sp
.param vsup=1.8 auxcm=0.4
.temp 27
.option num_threads=1

* supplies and bias
vdd vdda 0 {vsup}
ibias vdda ib 10u
vinp inp 0 {vsup/2}
vinn inn 0 {vsup/2}
vauxp auxp 0 {auxcm}
vauxn auxn 0 {auxcm}
vchp chp 0 {vsup}
vchn chn 0 0

* virtual ground with floating common mode
vsensep vgp vcm 0
vsensen vgn vcm 0

xdut vdda 0 inp inn auxp auxn chp chn vgp vgn ib transconductor

.control
op
let supply_ua = (-i(vdd) - 10e-6)*1e6
echo supply_ua = $&supply_ua
echo out_cm_v = $&v(vcm)
echo tail_v = $&v(xdut.tail)
echo fold_v = $&v(xdut.folda)
echo sink_v = $&v(xdut.bota)
echo aux_source_v = $&v(xdut.auxsa)

* saturation margin, vds minus vdsat
let tail_margin_mv = (@m.xdut.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xtail.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo tail_margin_mv = $&tail_margin_mv
let inp_margin_mv = (@m.xdut.xinp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xinp.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo inp_margin_mv = $&inp_margin_mv
let sinka_margin_mv = (@m.xdut.xsinka.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsinka.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo sinka_margin_mv = $&sinka_margin_mv
let sinkca_margin_mv = (@m.xdut.xsinkca.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsinkca.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo sinkca_margin_mv = $&sinkca_margin_mv
let casna_margin_mv = (@m.xdut.xcasna.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcasna.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo casna_margin_mv = $&casna_margin_mv
let cmta_margin_mv = (@m.xdut.xcmta.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcmta.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo cmta_margin_mv = $&cmta_margin_mv
let topa_margin_mv = (abs(@m.xdut.xtopa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xtopa.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo topa_margin_mv = $&topa_margin_mv
let caspa_margin_mv = (abs(@m.xdut.xcaspa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcaspa.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo caspa_margin_mv = $&caspa_margin_mv
let taila_margin_mv = (abs(@m.xdut.xtaila.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xtaila.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo taila_margin_mv = $&taila_margin_mv
let tail_ua = @m.xdut.xtail.msky130_fd_pr__nfet_01v8[id]*1e6
echo tail_ua = $&tail_ua
let cmfb_sink_ua = @m.xdut.xsinkca.msky130_fd_pr__nfet_01v8[id]*1e6
echo cmfb_sink_ua = $&cmfb_sink_ua
.endc
.end
