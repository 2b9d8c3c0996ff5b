rosephase-readout datasheet
===========================

rosephase-readout reads out a thermal-diffusivity temperature sensor. It drives the sensor's heater at 30 kHz and measures the phase of the electro-thermal filter's output, which follows the silicon's thermal diffusivity and so the temperature, with no trim of its own. The readout is a first-order, single-bit, fully differential phase-domain delta-sigma modulator on SKY130, built as transistor-level IP to sit at a processor hotspot beside logic.

The filter's offset of up to 16 mV would make the integrator ripple swing over several volts. It is removed without any auto-zero capacitor: a 6-bit SAR trim of an auxiliary transconductor runs at start-up, and a continuous ripple-reduction loop then drives the same auxiliary pair during conversion. Nothing that leaks when hot holds the correction.

Block diagram
-------------

::

            10k             transconductor                  integrator
   filter --/\/\-- inp --+--[ PMOS pair ]--+-- CH1 --+-- vg --[ two-stage ]--+-- outp/outn --> comparator --> bitstream
   (heater) -/\/\-- inn --+  folded cascode |  (NMOS) |        [ Miller OTA ]  |                 (StrongARM
                         [ aux pair ]<-----+         +------- 28 pF ---------+                  + SR latch)
                            ^                                                 |
                 trim DAC --+-- 1/75 ---+                                     | Csense 10 fF (+5.1 pF fast)
                 (6 bit)                |                                     v
                                        +--- ripple OTA + 70 pF <---- CH3 <--+
   ref0, ref1 --> mux (bitstream xor pol, registered on drive_in) --> chopper drivers (CH1 and CH3)
   drive_in ----> xor pol, gated by trim_done --> drive_out (heater)
   clk, rst_n --> trim_sequencer (routed sky130_fd_sc_hd netlist) --> trim code, resets, fast mode, strobe

The bitstream picks, each drive period, which of two reference phases demodulates the transconductor's current. The references lag the drive by 112.5 and 157.5 deg, so the loop balances where the share of ones, mu, satisfies mu sin(phi - 67.5 deg) + (1 - mu) sin(phi - 22.5 deg) = 0 for a filter phase phi. The host counts the ones and inverts this relation.

Operation
---------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Drive periods after reset
     - State
   * - 0
     - Bias and common-mode loops start. Integrators held in reset, CH1 static, heater off.
   * - 1 to 2
     - SAR trim, one bit every three clocks. CH1 is held crossed, so the integrator sees the offset alone.
   * - 3
     - trim_done. The heater drive starts, CH1 follows the selected reference, and the ripple loop runs in fast mode if rrl_en is high. trim_limit rises with trim_done when the code ended at 0 or 63.
   * - 64
     - The ripple loop leaves fast mode.
   * - 96 on
     - The host counts.

The host toggles pol between the two halves of a conversion and reads bitstream xor pol. pol reverses the heater drive and the bitstream-to-reference mapping, so errors that enter after the filter and do not depend on the loop's state change sign between the halves and cancel in their mean. The host drops 32 periods after each toggle. A toggle does not restart the trim.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - vdda, vssa
     - supply
     - analog supply, 1.62 to 1.98 V
   * - vddd, vssd
     - supply
     - logic cells, on the same rail as vdda
   * - inp, inn
     - in
     - filter output, common mode vdda/8, 10 kOhm source per side
   * - clk
     - in
     - master clock, 16 times the drive frequency (480 kHz)
   * - drive_in, ref0, ref1
     - in
     - drive and the two reference phases at 30 kHz, ref0 and ref1 lagging drive_in by 5 and 7 clocks
   * - pol
     - in
     - polarity, registered on the rising edge of drive_in
   * - rst_n
     - in
     - reset, active low; a release starts a new trim
   * - rrl_en
     - in
     - ripple-reduction loop enable
   * - drive_out
     - out
     - heater drive, low until trim_done
   * - bitstream
     - out
     - modulator output, one bit a drive period, registered on drive_in
   * - trim_done
     - out
     - high once the trim has ended
   * - code0 to code5
     - out
     - trim code, binary
   * - trim_limit
     - out
     - high with trim_done when the trim ended on code 0 or 63, where the offset may lie beyond the trim's span (about plus or minus 31 mV at 27 C)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Corner set
   * - Supply
     - 1.62 to 1.98 V
     - ss_cold at 1.62 V, tt at 1.8 V, ff_hot at 1.98 V
   * - Temperature
     - -40 to 125 C
     - ss_cold at -40 C, tt at 27 C, ff_hot at 125 C
   * - Drive frequency
     - 30 kHz
     -
   * - Filter offset
     - up to plus or minus 16 mV (3 sigma)
     -
   * - Filter signal
     - 500 uV pp differential, 36 to 59 deg behind the drive
     - sensor of 24 um spacing

ss_cold also takes the high resistor and capacitor models and ff_hot the low ones.

Results
-------

Every figure below is from the CI run of commit 6970c9a (``.ci/run`` on a clean clone, 2026-12-20) unless the column or the row says otherwise. The phase margins come from the CI run of b5fdd68, after the integrator's nulling resistor was halved, with the integrator's loops opened among the readout's own blocks. "Extracted" means the whole readout with the drawn transconductor core from its extracted layout, every other block from its schematic and the sequencer from its routed netlist. "Schematic" is ``signoff sim signoff/rosephase.toml lag lag_spread noise trim --schematic --samples 0`` on the same circuits (commit 6748915). "Model" is the real-number model with the parameters that its bench characterised at the corner in the CI run. Ranges cover the injected offsets (-16, 0 and +16 mV) or the temperatures (-40, 27 and 125 C) of the row.

.. list-table::
   :header-rows: 1
   :widths: 26 11 21 21 21

   * - Figure
     - Limit
     - Extracted, tt / ss_cold / ff_hot
     - Schematic, tt / ss_cold / ff_hot
     - Model, tt / ss_cold / ff_hot
   * - Offset after trim, ripple loop off (mV)
     - within 1
     - 0.08 to 0.48 / 0.14 to 0.37 / -0.49 to 0.26
     - 0.04 to 0.49 / 0.24 to 0.30 / 0.27 to 0.28
     - code 46 / 46 / 47 at +16 mV (transistors: 46 / 46 / 46)
   * - Offset over 20 mismatch samples at tt (mV)
     - within 1
     - -0.55 to 0.55
     -
     -
   * - Trim done after reset (drive periods)
     - at most 8
     - 3.21 / 3.21 / 3.21
     - 3.21 / 3.21 / 3.21
     -
   * - Ripple in periods 72 to 80, 16 mV (mV pp)
     - under 60 (stretch 20)
     - 4.82 / 5.01 / 13.01
     -
     - 1.11 / 0.29 / 8.31
   * - Ripple over 20 mismatch samples at tt (mV pp, ``make mismatch-ripple``, 072e724)
     -
     - 2.2 to 18.7
     -
     -
   * - Ripple over a whole 1 s conversion (mV pp, noise on)
     - 20, architecture's target
     -
     -
     - 29.8 / 24.1 / 45.1 (2.1 / 2.9 / 9.2 without noise)
   * - Model against transistor ripple (share of max(20 %, 5 mV))
     - at most 1
     - 0.74 / 0.94 / 0.94
     -
     -
   * - Phase lag at 30 kHz, pins to integrator input (mdeg)
     - under 150
     - 12.9 to 14.3 / 15.8 to 17.9 / 10.8 to 12.0
     - 12.4 to 14.2 / 15.4 to 18.7 / 10.2 to 11.6
     -
   * - Phase from the EMF less the fixed lag of the lag_spread bench, 67.669 (mdeg)
     - within 3 (project)
     - -2.5 to 3.4 / -0.2 to 6.3 / -3.8 to 1.7
     - -8.5 to -2.2 / -6.1 to 1.7 / -10.0 to -4.1
     -
   * - Phase error of a 1 s conversion beyond the fixed lag (mdeg)
     - within 10 (stretch 2)
     -
     -
     - 0.01 / 6.93 / -4.65
   * - Phase noise of a 1 s conversion (mdeg rms) and resolution (mK), noise an estimate from .noise
     -
     -
     -
     - 9.1, 67 / 6.7, 48 / 6.3, 48
   * - Supply rejection, worst of 20 samples, DC to 500 kHz (dB)
     - at least 60
     - 60.4 / 44.5 / 62.2
     - 64.1 / 46.4 / 61.4 (before the core was drawn)
     -
   * - Input noise at 30 kHz at the +16 mV code (nV/rtHz, from .noise)
     - at most 18 (project)
     - 18.9 / 16.8 / 20.4
     - 18.8 / 16.8 / 20.4
     - white 13.4 / 12.1 / 14.2 plus K/f, fitted
   * - Analog power, heater excluded (mW)
     - at most 2.4 at tt
     - 1.28 / 0.83 / 2.06
     -
     -
   * - Count error over 64 periods (counts)
     - within 3
     - 0.30 / -0.13 / 2.16
     -
     -
   * - Count error with pol high from reset, ff_hot (counts)
     - within 3 (project)
     - 0.16
     -
     -
   * - Count errors of the two halves with pol toggled in one run, tt (counts, ``make pol-toggle``, 5e1415f)
     -
     - 0.30 and -0.70
     -
     -
   * - drive_out to CH1 gate skew (ps)
     - at most 100 (project)
     - 42 / 77 / 48
     -
     - drive_delay less chopper_delay: -1 / 24 / -15
   * - Worst phase margin of the seven loops, -40 to 125 C (deg, CI run of b5fdd68)
     - at least 45
     - 85.6 / 89.9 / 80.9
     -
     -
   * - Bias start-up after the supply ramp (us)
     - at most 20
     - 6.63 / 7.84 / 5.54
     -
     -
   * - Sequencer: failed checks of the logic bench, unknown outputs after reset
     - 0, 0
     - 0 of 88,257, 0 (RTL and routed netlist)
     -
     -
   * - Sequencer routed on sky130hd: violations, setup and hold slack slow and fast with 5 % derate (ns)
     - 0, at least 0
     - 0; 622.03 and 1.168; 623.96 and 0.194
     -
     -

The drawn core alone (``signoff/transconductor.toml``) passes KLayout's DRC, Magic's full rules and LVS, and its lag on the extracted core is the same as in the table.

Main curves
-----------

The curves are drawn by ``measure/plot_datasheet.py`` (``make datasheet-plots``) from the run folders that the CI run of commit 6970c9a (``.ci/run`` on a clean clone, 2026-12-20) left under ``build/signoff/rosephase``.

.. image:: datasheet_ripple.png
   :width: 80%

The integrator ripple settles from the trim's residual in fast mode and falls under the limit by period 22 at every corner, well before the window of periods 72 to 80. The upper trace is the differential integrator output at tt, where the SAR's resets and railed bits of the first three periods show on the left. The lower plot gives the second difference at every CH1 edge, the quantity whose largest value in the window is the ripple figure.

.. image:: datasheet_count.png
   :width: 80%

The count over the 64 periods of the convert bench at each corner, against the count that the filter phase predicts. The crosses are the model's ones per 64 periods over its 1 s conversion, both halves, at the same corners.

.. image:: datasheet_spectrum.png
   :width: 80%

The spectrum of the first half (0.5 s) of the model's 1 s conversion at tt with noise on. The quantization noise rises with frequency, as in a first-order modulator, and the low-frequency floor is the transconductor's and the source's noise.

.. image:: transconductor_core.png
   :width: 50%

The drawn transconductor core, 112 by 282 um (``doc/layout.rst``).

Model
-----

The real-number model (``model/``, SystemVerilog built with Verilator) has one module a block, each written as its equations, around the sequencer's own RTL. Its parameters come from short decks (``model/decks/``) that ``model/characterise.py`` runs at the bench's corner on the netlist that signoff gives it, the extracted transconductor core included. Nothing is typed in except the bench's own settings (filter offset, 500 uV pp, 10 kOhm a side, 24 um spacing) and the fixed lag, one constant made at tt by ``make model-fixed-lag`` (``model/fixed_lag.txt``, 65.63 mdeg: the source pole with the pins' capacitance, the lag from the pins to the integrator input current, less the ripple loop's lead).

The parameters of the model benches of the CI run of commit b5fdd68 (``.ci/run`` on a clean clone, 2026-12-21), with the transconductor core extracted:

.. list-table::
   :header-rows: 1
   :widths: 16 10 13 13 13 35

   * - Parameter
     - Unit
     - tt
     - ss_cold
     - ff_hot
     - Measured as
   * - gm
     - S
     - 0.001361
     - 0.001238
     - 0.001548
     - main pair, differential current into the virtual grounds per volt at the pins, 30 kHz, at the +16 mV code
   * - gm_lag
     - s
     - 1.242e-09
     - 1.661e-09
     - 9.982e-10
     - phase lag from the pins to the integrator input current at 30 kHz, as a delay
   * - cin
     - F
     - 5.023e-13
     - 5.188e-13
     - 4.912e-13
     - capacitance of one input pin at 30 kHz, mean of inp and inn
   * - rout
     - Ohm
     - 5.525e+06
     - 6.417e+06
     - 3.204e+06
     - transconductor output resistance at the integrator input, differential volts per differential amperes
   * - gm_aux
     - S
     - 9.865e-05
     - 9.185e-05
     - 0.0001044
     - aux pair, the ratio that leaves the measured residual current at the +16 mV code
   * - dac_lsb
     - V
     - -0.01491
     - -0.01448
     - -0.01554
     - aux voltage (auxn - auxp) per code step, a common-slope fit over all 64 codes
   * - dac_zero_search
     - code
     - 31.75
     - 31.75
     - 31.75
     - code of zero aux voltage during the SAR (the half-LSB search offset)
   * - dac_zero
     - code
     - 31.25
     - 31.25
     - 31.25
     - code of zero aux voltage after trim_done
   * - dac_ripple_gain
     - V/V
     - -0.01331
     - -0.0136
     - -0.013
     - aux voltage per volt of ripple OTA output
   * - ch1_charge
     - C
     - 2.09e-16
     - 1.723e-16
     - 1.807e-16
     - differential charge into the integrator input at a CH1 edge
   * - int_gain
     - V/V
     - 1.324e+04
     - 1.175e+04
     - 1.317e+04
     - integrator OTA DC gain, loop opened at its gates as in the stability bench
   * - int_gbw
     - Hz
     - 3.261e+07
     - 2.223e+07
     - 4.334e+07
     - integrator OTA unity-gain frequency with the readout's ripple loop in fast mode on its outputs
   * - c_int
     - F
     - 2.8e-11
     - 3.127e-11
     - 2.488e-11
     - integrating capacitor, one side
   * - int_swing
     - V
     - 1.249
     - 1.168
     - 1.265
     - integrator differential output where its incremental gain halves
   * - c_sense
     - F
     - 1.004e-14
     - 1.216e-14
     - 8.19e-15
     - ripple-loop sense capacitor, one side
   * - c_fast
     - F
     - 5.1e-12
     - 5.708e-12
     - 4.522e-12
     - fast-mode capacitor, one side
   * - c_int2
     - F
     - 7.001e-11
     - 7.814e-11
     - 6.224e-11
     - ripple-loop integrating capacitor, one side
   * - rip_gain
     - V/V
     - 164.6
     - 150.4
     - 180.7
     - ripple OTA DC gain with the trim DAC's ripple input on its outputs
   * - rip_offset
     - V
     - -0.0009449
     - -0.0009968
     - -0.0008959
     - ripple OTA input offset with the DAC's load
   * - ch3_charge
     - C
     - 1.626e-18
     - -4.089e-20
     - 1.872e-18
     - differential charge into the summing nodes at a CH3 edge, less the offset's own pumping
   * - sum_leak
     - A
     - 0
     - 0
     - 0
     - differential leakage at the summing nodes
   * - rip_swing
     - V
     - 1.282
     - 1.209
     - 1.267
     - ripple OTA differential output where its incremental gain halves
   * - cmp_offset
     - V
     - 0
     - 4.883e-06
     - -4.883e-06
     - comparator offset, two 12-step bisections
   * - cmp_noise
     - V
     - 0.0008688
     - 0.0005658
     - 0.001207
     - comparator input noise, rms, an estimate from .noise of its input pair
   * - noise_white
     - V/rtHz
     - 1.337e-08
     - 1.21e-08
     - 1.416e-08
     - transconductor white noise, a fit of .noise at 1 and 30 kHz (estimate)
   * - noise_flicker
     - V2
     - 5.36e-12
     - 4.085e-12
     - 6.445e-12
     - transconductor flicker coefficient of the same fit (estimate)
   * - drive_delay
     - s
     - 4.491e-10
     - 7.407e-10
     - 3.519e-10
     - drive_in to drive_out through phase_logic, both edges and both pol levels
   * - chopper_delay
     - s
     - 4.506e-10
     - 7.168e-10
     - 3.666e-10
     - reference edge to the CH1 gates, chp and chn, both edges
   * - chopper_cross
     - s
     - 2.142e-11
     - 2.717e-11
     - 1.787e-11
     - chn crossing less chp crossing


The 30 kHz signal is carried as a phasor after the source pole and the transconductor's lag, and the chopper integrates the current in closed form between exact edge times. Noise is an estimate: the densities come from ``.noise`` (without KLU) and are turned into seeded sequences, white and flicker for the transconductor, 4kT times 20 kOhm for the source, and one rms draw at each comparator strobe.

The transistor integrator output of the agreement bench at tt carries wiggles of about 1 mV at roughly the clock rate, for which the model has no term, and the model's ripple in the window reads 3.7 to 4.7 mV below the transistors' at every corner. The source of that difference has not been traced. The agreement row is met, with at most 0.94 of its allowance used.

Area and power
--------------

The drawn transconductor core is 112 by 282 um (31,700 um2) and the routed sequencer 90 by 90 um (8,100 um2, 149 cells before fill). The other blocks are not drawn yet. Their MIM capacitors add up to about 0.106 mm2 (two 70 pF in the ripple loop, two 28 pF in the integrator, most of the rest in the integrator's compensation and the fast-mode capacitors), summed from the schematics, so the readout will take about 0.2 mm2 with its resistors, devices and wiring. MOS capacitors for the ripple loop's 70 pF would save about half of that.

The analog power, heater excluded, is 1.28 mW at tt, from the convert bench's supply current over periods 96 to 159 in the CI run of commit 6970c9a (``.ci/run`` on a clean clone, 2026-12-20). The logic cells share the supply and are included. The heater's own drive is outside the IP.

What is not met
---------------

Every row of the specification has its bench and every planted fault exists: two in circuits (the bias start-up slip, caught by the start-up row, and a drive-capacitor slip in phase_logic, caught by the model's phase error at every corner), one in the layout (a swapped sink in the drawn core, caught by LVS) and one in the logic (trim_limit raised only at code 63, caught by the logic bench). The items below are open, and ``signoff/pending`` holds each with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 26 37 37

   * - Item
     - Best figure
     - Why
   * - Supply rejection (specification)
     - 44.5 dB at ss_cold, worst of 20 samples; 60.4 and 62.2 dB at tt and ff_hot
     - the remaining term is inside the drawn core and rises towards 500 kHz (five attempts, ``doc/attempts/psrr.rst``)
   * - Phase spread from the EMF (project, 3 mdeg)
     - -3.8 to +6.3 mdeg
     - the pins carry about 0.50 pF each, so the 10 kOhm source pole moves with the pair's capacitance over temperature and process (``doc/attempts/lag_spread.rst``)
   * - Input noise at 30 kHz (project, 18 nV/rtHz)
     - 18.9 and 20.4 nV/rtHz at tt and ff_hot
     - the bias lines' noise reaches the input through the cancelled offset at the +16 mV code (``doc/attempts/transconductor_noise.rst``)
   * - Virtual-ground range through the SAR (project)
     - 0.698 to 1.277 V at ss_cold against 0.70 to 1.00 V
     - the common-mode loops settle more slowly than a reset clock at ss_cold; the trim is still within 0.5 mV there
   * - Phase error, stretch (2 mdeg)
     - 6.93 mdeg at ss_cold, -4.65 mdeg at ff_hot (model)
     - the lag spread above; the 10 mdeg row is met
   * - Ripple over a whole conversion (architecture, 20 mV)
     - 29.8, 24.1 and 45.1 mV pp with noise (model)
     - the transconductor's flicker noise, which the 1 Hz ripple loop cannot follow
   * - Trim held over temperature (architecture)
     - a code carried from -40 to 125 C is off by up to 1.44 mV against about 0.9 mV of loop range
     - the DAC's temperature shape was fitted to the first transconductor (``doc/attempts/retrim_over_temperature.rst``)
   * - Input capacitance (architecture, 0.35 pF a side)
     - 0.54 and 0.46 pF at inp and inn (tt, model characterisation)
     - the drawn core's input wiring and pair; the inequality turns input common mode into a differential signal
   * - Integrator gain times Rout (architecture, 5e10 Ohm)
     - 4.2e10 Ohm at ff_hot
     - Rout falls to 3.2 MOhm at 125 C; the phase error is met there
   * - Ripple OTA gain (architecture, 60 dB)
     - 44 dB with the DAC's ripple input on its outputs
     - the resistive CMFB sense and the DAC's 2 x 2.35 MOhm input
   * - Chopper drive with every kit cell extracted (project)
     - 114 ps at ss_cold in a run by hand; chp and chn cross 103 ps apart there
     - signoff extracts only the kit cells that a deck instantiates itself (a tool limit), and the kit cells' weak PMOS stretch the rising edges
   * - Crossed corners
     - the regulated reference's common-gate PMOS 54 mV into triode at ff, res high, 125 C, 1.98 V; Rout 2.9 MOhm at ff, res low, 125 C, 1.62 V
     - ``doc/crossed_corners.rst``
   * - CI time (30 minutes)
     - 64.3 min on 8 cores, 372 CPU minutes (about 186 minutes on 2 cores), clean-clone CI run of b5fdd68
     - the agreement bench's transistor runs and the model's characterisations came on top of the trim and conversion runs

