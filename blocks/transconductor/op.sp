transconductor operating point, headroom, supply current and supply sensitivity of the bias currents
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/transconductor_core.sp
.include ../../spice/transconductor_bias.sp
.include ../../spice/transconductor.sp
.param vsup=1.8 auxcm=0.4
.temp 27
.option num_threads=1

* supplies and bias
vdd vdda 0 {vsup}
ibias vdda ib 10u
vinp inp 0 {vsup/8}
vinn inn 0 {vsup/8}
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
echo vbp_v = $&v(xdut.vbp)
echo vbn_v = $&v(xdut.vbn)
echo cmref_v = $&v(xdut.cmref)
let inpb=@m.xdut.xbias.xnpb.msky130_fd_pr__nfet_01v8[id]*1e6
echo xnpb_ua = $&inpb
echo tail_v = $&v(xdut.xcore.tail)
echo fold_v = $&v(xdut.xcore.bota)
echo top_v = $&v(xdut.xcore.topa)
echo sink_source_v = $&v(xdut.xcore.sinksa)
echo aux_source_v = $&v(xdut.xcore.auxsa)

* saturation margin, vds minus vdsat, in mV
let worst = 1e3
foreach dev xtail xinp xinn xtaila xtailb xauxp xauxn xtopa xtopb xtopca xtopcb xcaspa xcaspb
  let margin = (abs(@m.xdut.xcore.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
  echo {$dev}_margin_mv = $&margin
  if margin < worst
    let worst = margin
  end
end
foreach dev xsinka xsinkb xcasna xcasnb xcmta xcmtb xcmp xcmn xcmra xcmrb
  let margin = (@m.xdut.xcore.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  echo {$dev}_margin_mv = $&margin
  if margin < worst
    let worst = margin
  end
end
foreach dev xpb xpf xpnd xpnc xpcm xpc xcml1 xcml2
  let margin = (abs(@m.xdut.xbias.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
  echo {$dev}_margin_mv = $&margin
  if margin < worst
    let worst = margin
  end
end
foreach dev xnb xnpb xns xnd xnpc xnc xncm
  let margin = (@m.xdut.xbias.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  echo {$dev}_margin_mv = $&margin
  if margin < worst
    let worst = margin
  end
end
echo worst_margin_mv = $&worst

* currents
let tail_ua = -@m.xdut.xcore.xtail.msky130_fd_pr__pfet_01v8[id]*1e6
echo tail_ua = $&tail_ua
let sink_ua = @m.xdut.xcore.xsinka.msky130_fd_pr__nfet_01v8[id]*1e6
echo sink_ua = $&sink_ua
let branch_ua = @m.xdut.xcore.xcasna.msky130_fd_pr__nfet_01v8[id]*1e6
echo branch_ua = $&branch_ua
let cmfb_top_ua = -@m.xdut.xcore.xtopca.msky130_fd_pr__pfet_01v8[id]*1e6
echo cmfb_top_ua = $&cmfb_top_ua

* Supply sensitivity over 1.62 to 1.98 V, in %/V of the current at the low end.
* The CMFB share of the top sources is set by the loop, so it is left out.
save all
foreach dev xtail xtaila xtailb xtopa xtopb
  save @m.xdut.xcore.{$dev}.msky130_fd_pr__pfet_01v8[id]
end
foreach dev xsinka xsinkb xcmta xcmtb
  save @m.xdut.xcore.{$dev}.msky130_fd_pr__nfet_01v8[id]
end
foreach dev xpb xpf xpnd xpnc xpcm xpc xcml1 xcml2
  save @m.xdut.xbias.{$dev}.msky130_fd_pr__pfet_01v8[id]
end
foreach dev xnb xnpb xns xnd xnpc xnc xncm
  save @m.xdut.xbias.{$dev}.msky130_fd_pr__nfet_01v8[id]
end
dc vdd 1.62 1.98 0.36
let worst = 0
foreach dev xtail xtaila xtailb xtopa xtopb
  let current = @m.xdut.xcore.{$dev}.msky130_fd_pr__pfet_01v8[id]
  let sensitivity = abs(current[1] - current[0]) / abs(current[0]) / 0.36 * 100
  echo {$dev}_pct_per_v = $&sensitivity
  if sensitivity > worst
    let worst = sensitivity
  end
end
foreach dev xsinka xsinkb xcmta xcmtb
  let current = @m.xdut.xcore.{$dev}.msky130_fd_pr__nfet_01v8[id]
  let sensitivity = abs(current[1] - current[0]) / abs(current[0]) / 0.36 * 100
  echo {$dev}_pct_per_v = $&sensitivity
  if sensitivity > worst
    let worst = sensitivity
  end
end
echo worst_pct_per_v = $&worst
foreach dev xpb xpf xpnd xpnc xpcm xpc xcml1 xcml2
  let current = @m.xdut.xbias.{$dev}.msky130_fd_pr__pfet_01v8[id]
  let sensitivity = abs(current[1] - current[0]) / abs(current[0]) / 0.36 * 100
  echo {$dev}_pct_per_v = $&sensitivity
end
foreach dev xnb xnpb xns xnd xnpc xnc xncm
  let current = @m.xdut.xbias.{$dev}.msky130_fd_pr__nfet_01v8[id]
  let sensitivity = abs(current[1] - current[0]) / abs(current[0]) / 0.36 * 100
  echo {$dev}_pct_per_v = $&sensitivity
end
.endc
.end
