* lag_spread: phase of the integrator input current against the filter EMF at 30 kHz, less the fixed lag
.param vos_mv=16
* written by benches/fixed_lag.sh from the tt run at 27 C, do not edit by hand
.param lag_fixed_mdeg=67.669
.csparam vdd_level={vdd}
.csparam lag_fixed={lag_fixed_mdeg}
.include ac_fixture.inc

.control
set num_threads=1
.include ac_trim.inc
ac dec 20 1k 1meg

* The EMF is v(sp) - v(sn), ahead of the 10 kOhm per side and the pin capacitance.
let gm_emf = (i(vmp) - i(vmn)) / (v(sp) - v(sn))
let lag_path = -180e3 / pi * cph(gm_emf)
meas ac lag_emf_mdeg find lag_path at=30k
let spread = lag_emf_mdeg - lag_fixed
echo "lag_spread_mdeg = $&spread"
.endc
.end
