* noise_shares: the noise bench with each transconductor device's share, for the schematic
* The extracted core renames its devices, so this bench runs with signoff sim --schematic.
.param vos_mv=16
.csparam vdd_level={vdd}
.include ac_fixture.inc

* differential integrator input current as a voltage, for the noise output
Hout idiff 0 poly(2) vmp vmn 0 1 -1

.control
.include noise_run.inc

* shares of the readout's own output noise power, in percent
let listed = 0
foreach device xinp xinn xtopa xtopb xtopca xtopcb xauxp xauxn xtaila xtailb xcaspa xcaspb xtail
  let part = onoise.m.xgm.xcore.{$device}.msky130_fd_pr__pfet_01v8^2 / own * 100
  echo "share_{$device}_pct = $&part"
  let listed = listed + part
end
foreach device xsinka xsinkb xcasna xcasnb
  let part = onoise.m.xgm.xcore.{$device}.msky130_fd_pr__nfet_01v8^2 / own * 100
  echo "share_{$device}_pct = $&part"
  let listed = listed + part
end
foreach device xrsa xrsb xrdeg
  let part = (onoise_r.xgm.xcore.{$device}.rbody^2 + onoise_r.xgm.xcore.{$device}.rhead^2) / own * 100
  echo "share_{$device}_pct = $&part"
  let listed = listed + part
end
foreach device xnb xnpb xnd
  let part = onoise.m.xgm.xbias.{$device}.msky130_fd_pr__nfet_01v8^2 / own * 100
  echo "share_bias_{$device}_pct = $&part"
  let listed = listed + part
end
foreach device xpb xpnd
  let part = onoise.m.xgm.xbias.{$device}.msky130_fd_pr__pfet_01v8^2 / own * 100
  echo "share_bias_{$device}_pct = $&part"
  let listed = listed + part
end
let rest = 100 - listed
echo "share_rest_pct = $&rest"
.endc
.end
