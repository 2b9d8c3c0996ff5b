small deck for the crossed-corner rewrite
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/bias.sp
.param vsup=1.8 auxcm=0.4
.temp 27
vdd vdda 0 {vsup}
.end
