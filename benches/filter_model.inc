* Electro-thermal filter model, driven by the heater drive
.subckt filter_model drive step outp outn vdd=1.8 vos_mv=0 amp_uv=500 spacing_um=24 drive_hz=30e3

* The tank picks the fundamental of the drive out of the square wave, so the
* filter's phase, sign and start all follow drive_out. The capacitor voltage is
* in phase with the fundamental and the inductor current lags it by 90 deg.
.param q_tank=20 r_tank=1k
Bdrive 0 tank I = 1m * (2 * v(drive) / vdd - 1)
Rtank tank 0 {r_tank}
Ctank tank 0 {q_tank / (6.283185307 * drive_hz * r_tank)}
Ltank tank lsense {r_tank / (6.283185307 * drive_hz * q_tank)}
Vsense lsense 0 0

* phase -s sqrt(pi f / D), D = 0.86 cm2/s (T / 300.15 K)^-1.8
Bphase phase 0 V = spacing_um * 1e-4 * sqrt(pi * drive_hz / (0.86 * pwr((temper + 273.15) / 300.15, -1.8)))
Rphase phase 0 1meg

* EMF: sin(wt - phi) = x cos(phi) + y sin(phi), with x = sin(wt) and y = -cos(wt)
Bemf emf 0 V = vos_mv * 1m + v(step) + amp_uv * 0.5u / (4 / pi * r_tank * 1m) * (v(tank) * cos(v(phase)) + i(Vsense) * r_tank / q_tank * sin(v(phase)))
Bp sp 0 V = vdd / 8 + v(emf) / 2
Bn sn 0 V = vdd / 8 - v(emf) / 2

* thermopile resistance
Rp sp outp 10k
Rn sn outn 10k
.ends filter_model
