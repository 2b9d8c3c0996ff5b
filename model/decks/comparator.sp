* model parameters: comparator offset, integration time and input noise density
.include "@HEADER@"
.include "@NETLIST@"
.csparam vdd_level={vdd}

Vsupply vdda 0 {vdd}

* The inputs come from the integrator outputs, whose 28 pF capacitors take the kickback.
* Each run decides twice: first on -20 mV or +20 mV to set the latch, then on the trial level.
Vcm cm 0 {vdd / 2}
Vtrial trial 0 0
Vpreset preset 0 -20m
Vwindow window 0 PWL(0 1 19n 1 20n 0)
Bdiff dm 0 V = v(trial) + v(preset) * v(window)
Bp sp 0 V = v(cm) + 0.5 * v(dm)
Bn sn 0 V = v(cm) - 0.5 * v(dm)
Rp sp inp 10
Rn sn inn 10
Cp inp 0 28p
Cn inn 0 28p

* strobe through the kit buffer that drives it in phase_logic, rising at 5 ns and 25 ns
Vclk clk_src 0 PULSE(0 {vdd} 5n 1n 1n 9n 20n)
Xbclk clk_src 0 0 vdda vdda clk sky130_fd_sc_hd__buf_2
Cw_clk clk 0 10f

Xcmp vdda 0 inp inn clk q qb comparator
Cw_q q 0 10f
Xload q 0 0 vdda vdda q_load sky130_fd_sc_hd__buf_2

* The noise estimate needs the pair as it starts to integrate, with its drains still at
* vdda, which no operating point of the latch has. A copy of the pair and its tail,
* sized as in the leaf, stands in for it.
Vrclk rclk 0 {vdd}
Xrtail rtail rclk 0 0 @CMP_TAIL@
Xrinp rdp rinp rtail 0 @CMP_PAIR@
Xrinn rdn rinn rtail 0 @CMP_PAIR@
Vrdp vdda rdp 0
Vrdn vdda rdn 0
Vrinp rinp 0 dc {vdd / 2} ac 1
Vrinn rinn 0 {vdd / 2}
Hrout rdiff 0 poly(2) vrdp vrdn 0 1 -1

.control
set num_threads=1
set numdgt=12
let half = vdd_level / 2

* Bisection on the trial level for each preset. The decision is read at 40 ns.
setplot const
let span = 0.02
let steps = 12
let thresholds = vector(2)
let q_high = 0
let side = 0
while side < 2
  let preset_level = 0.02 * (2 * side - 1)
  alter vpreset dc = $&preset_level
  let low = -span
  let high = span
  let k = 0
  while k < steps
    let middle = (low + high) / 2
    alter vtrial dc = $&middle
    tran 50p 41n 0 100p
    let const.q_high = v(q)[length(v(q)) - 1] gt half
    destroy
    setplot const
    if q_high
      let high = middle
    else
      let low = middle
    end
    let k = k + 1
  end
  let thresholds[side] = (low + high) / 2
  let side = side + 1
end
let cmp_threshold_after_low = thresholds[0]
let cmp_threshold_after_high = thresholds[1]
print cmp_threshold_after_low cmp_threshold_after_high

* integration time at 1 mV, from the strobe to the pair drains at half supply
alter vtrial dc = 1m
alter vpreset dc = -20m
tran 5p 41n 0 5p
meas tran cmp_integration_s trig v(clk) val=half rise=2 targ v(xcmp.dinp) val=half fall=2
meas tran cmp_decision_s trig v(clk) val=half rise=2 targ v(q) val=half rise=1
destroy
setplot const

* input noise density of the pair, two points so that the spectrum is the previous plot
noise v(rdiff) vrinp lin 2 100meg 200meg
setplot previous
let cmp_noise_density = inoise_spectrum[0]
print cmp_noise_density
.endc
.end
