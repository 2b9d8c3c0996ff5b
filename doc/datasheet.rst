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

@RESULTS@

Main curves
-----------

The curves are drawn by ``measure/plot_datasheet.py`` (``make datasheet-plots``) from the run folders that @RUN_NAME@ left under ``build/signoff/rosephase``.

.. image:: datasheet_ripple.png
   :width: 80%

The integrator ripple settles from the trim's residual in fast mode and stays under the limit long before the window of periods 72 to 80. The upper trace is the differential integrator output at tt, where the SAR's resets and railed bits of the first three periods show on the left. The lower plot gives the second difference at every CH1 edge, the quantity whose largest value in the window is the ripple figure.

.. image:: datasheet_count.png
   :width: 80%

The count over the 64 periods of the convert bench at each corner, against the count that the filter phase predicts. The crosses are the model's ones per 64 periods over its 1 s conversion, both halves, at the same corners.

.. image:: datasheet_spectrum.png
   :width: 80%

The spectrum of the first half (0.5 s) of the model's 1 s conversion at tt with noise on. The quantization noise rises at 20 dB a decade, as in a first-order modulator, and the low-frequency floor is the transconductor's and the source's noise.

.. image:: transconductor_core.png
   :width: 50%

The drawn transconductor core, 112 by 282 um (``doc/layout.rst``).

Model
-----

The real-number model (``model/``, SystemVerilog built with Verilator) has one module a block, each written as its equations, around the sequencer's own RTL. Its parameters come from short decks (``model/decks/``) that ``model/characterise.py`` runs at the bench's corner on the netlist that signoff gives it, the extracted transconductor core included. Nothing is typed in except the bench's own settings (filter offset, 500 uV pp, 10 kOhm a side, 24 um spacing) and the fixed lag, one constant made at tt by ``make model-fixed-lag`` (``model/fixed_lag.txt``, 65.63 mdeg: the source pole with the pins' capacitance, the lag from the pins to the integrator input current, less the ripple loop's lead).

@PARAMETERS@

The 30 kHz signal is carried as a phasor after the source pole and the transconductor's lag, and the chopper integrates the current in closed form between exact edge times. Noise is an estimate: the densities come from ``.noise`` (without KLU) and are turned into seeded sequences, white and flicker for the transconductor, 4kT times 20 kOhm for the source, and one rms draw at each comparator strobe.

The model has no term for the clock-rate disturbances of about 1 mV that the transistor integrator output carries, and its ripple in the window reads 3.7 to 4.7 mV below the transistors' at every corner in the agreement bench. The agreement row is met, with at most 0.94 of its allowance used.

Area and power
--------------

@AREA_POWER@

What is not met
---------------

@NOT_MET@
