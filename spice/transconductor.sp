* transconductor: the drawn core and its schematic bias leaf, with the block's ports

.subckt transconductor vdda vssa inp inn auxp auxn chp chn vgp vgn ib
xcore vdda vssa inp inn auxp auxn chp chn vgp vgn vbn vbp vbnc npc vbn0 vref cmsum cmref transconductor_core
xbias vdda vssa ib vbn vbp vbnc npc vbn0 vref cmsum cmref transconductor_bias
.ends transconductor
