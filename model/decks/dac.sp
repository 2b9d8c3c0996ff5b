* model parameters: trim DAC levels and ripple input, and the capacitors at the corner
.include "@HEADER@"
.include "@NETLIST@"

Vsupply vdda 0 {vdd}
.csparam vdd_level={vdd}

* Newton from the zero guess fails at every code, so each operating point goes straight to
* gmin stepping.
.option noopiter

* bias, with its other outputs in resistors at about their diodes' level
Xbias vdda 0 ib_gm ib_int ib_rip ib_dac bias
Rgm ib_gm 0 50k
Rint ib_int 0 50k
Rrip ib_rip 0 50k

* DAC with the ripple OTA outputs at their common mode
Vripp ripp 0 {vdd / 2}
Vripn ripn 0 {vdd / 2}
Vtrimmed trimmed 0 0
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Xdac vdda 0 d0 d1 d2 d3 d4 d5 trimmed ripp ripn auxp auxn ib_dac trim_dac

* one copy of each capacitor, sized as in its leaf
Vcint cint 0 dc 0 ac 1
Xcint cint 0 sky130_fd_pr__cap_mim_m3_1 @C_INT@
Vcsense csense 0 dc 0 ac 1
Xcsense csense 0 sky130_fd_pr__cap_mim_m3_1 @C_SENSE@
Vcfast cfast 0 dc 0 ac 1
Xcfast cfast 0 sky130_fd_pr__cap_mim_m3_1 @C_FAST@
Vcint2 cint2 0 dc 0 ac 1
Xcint2 cint2 0 sky130_fd_pr__cap_mim_m3_1 @C_INT2@

.control
set num_threads=1
set numdgt=12
* every code, searching (trimmed low) and kept (trimmed high)
* Each level is auxn - auxp, the sense in which the aux pair acts like the input.
setplot const
let dac_level = 0
let up = 0
let down = 0
let state = 0
while state < 2
  let level = vdd_level * state
  alter vtrimmed dc = $&level
  let code = 0
  while code < 64
    let rest = code
    let bit = 0
    while bit < 6
      let level = vdd_level * (rest - 2 * floor(rest / 2))
      alter vd{$&bit} dc = $&level
      let rest = floor(rest / 2)
      let bit = bit + 1
    end
    op
    let const.dac_level = v(auxn) - v(auxp)
    destroy
    setplot const
    echo "dac_level $&state $&code $&dac_level"
    let code = code + 1
  end
  let state = state + 1
end

* ripple input, 0.5 V differential each way at mid-scale
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vd5 dc = $&vdd_level
let high = vdd_level / 2 + 0.25
let low = vdd_level / 2 - 0.25
alter vripp dc = $&high
alter vripn dc = $&low
op
let const.up = v(auxn) - v(auxp)
destroy
setplot const
alter vripp dc = $&low
alter vripn dc = $&high
op
let const.down = v(auxn) - v(auxp)
destroy
setplot const
let dac_ripple_gain = (up - down) / 1.0
print dac_ripple_gain

* capacitors at 30 kHz
ac lin 1 30k 30k
let c_int = imag(-i(vcint)) / (2 * pi * 30e3)
let c_sense = imag(-i(vcsense)) / (2 * pi * 30e3)
let c_fast = imag(-i(vcfast)) / (2 * pi * 30e3)
let c_int2 = imag(-i(vcint2)) / (2 * pi * 30e3)
print c_int c_sense c_fast c_int2
.endc
.end
