Trim over temperature
=====================

The trim runs once after reset, and the hotspot then warms or cools by up to 165 K. A code found at one end of the temperature range must still leave the input-referred offset inside the ripple loop's range at the other end, with +16 mV injected. The input-referred trim step is the aux current over the main pair's gm. The main pair runs in weak inversion on the constant-gm current, so its gm is nearly flat over temperature (1.43 to 1.51 mS at tt), and the DAC current must be nearly flat too. When both came from the constant-gm core, the step rose with absolute temperature.

Every figure below is from the schematic, from ``blocks/transconductor/trim.sp`` run with ``blocks/run_corner.sh`` at tt, ss and ff (ss and ff with their resistor and capacitor corners). The deck uses the real bias, sweeps -40, 27 and 125 C inside each process corner, and has no mismatch. "Carried" is the offset left with +16 mV injected when the code nearest +16 mV at one end is used at the other end. The loop range is the input-referred shift for 1 V of differential ripple-OTA output.

Starting point
--------------

The DAC unit current was a plain copy of the core current. The trim step (span over 63 codes) grew by 38 to 39 % from -40 to 125 C at every process corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step at -40 / 27 / 125 C
     - Step spread
     - Cold code at 125 C
     - Loop range at 125 C
   * - tt
     - 869 / 1009 / 1261 uV
     - 38.8 %
     - +7.30 mV
     - 0.85 mV
   * - ss
     - 907 / 1044 / 1306 uV
     - 38.2 %
     - +6.83 mV
     - 0.94 mV
   * - ff
     - 849 / 986 / 1229 uV
     - 38.5 %
     - +6.68 mV
     - 0.78 mV

Attempt 1: one core unit plus V_GS / R
--------------------------------------

``ib_dac`` became one unit of the (PTAT) core current plus a current that falls with temperature. Five core units feed an NMOS diode with 85 kOhm of res_high_po across it, six units are sourced into ``ib_dac``, and a copy of the diode current is taken back, which leaves one unit plus V_GS / R. The step spread fell to 1.8, 1.4 and 2.1 % at tt, ss and ff. The carried offsets were -1.03 and +0.58 mV at tt, -0.93 and +1.22 mV at ss, and -0.09 and +0.18 mV at ff, against loop ranges of 0.84 to 1.06 mV. The tt and ss cases missed by up to 0.16 mV.

The step over the whole span is flat, but the aux pair compresses more at -40 C, where its tail current is lowest. The central steps are about 5 % larger at -40 C than at 27 C and the end steps are smaller (0.70 of the mean at -40 C against 0.93 at 125 C), so the codes near +16 mV still read about 0.6 mV high at -40 C.

Attempt 2: more of the core current
-----------------------------------

Two core units plus V_GS / 120 kOhm, with four units into the diode, to tilt the DAC current down at the cold end. This run was made with the earlier DAC reference, which sets the supply dependence but not the temperature shape. The step spread rose to 14.7, 13.6 and 15.4 %, and the cold code read +1.97, +1.91 and +2.14 mV at 125 C. A straight tilt cannot remove a bend that sits at the cold end only.

Attempt 3: starved diode at the cold end
----------------------------------------

As attempt 1, with four units into the diode and five sourced. At -40 C the resistor then takes nearly all of the four units, the diode current drops steeply, and V_GS / R bends down at the cold end only. This is the design now in ``spice/bias.sp``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step at -40 / 27 / 125 C
     - Step spread
     - Span at -40 C
     - Cold code at 125 C
     - Hot code at -40 C
   * - tt
     - 948 / 950 / 967 uV
     - 2.0 %
     - plus or minus 29.9 mV
     - -0.47 mV (0.84)
     - -0.08 mV (0.96)
   * - ss
     - 1025 / 1026 / 1040 uV
     - 1.5 %
     - plus or minus 32.3 mV
     - -0.30 mV (0.91)
     - +0.41 mV (1.06)
   * - ff
     - 887 / 890 / 908 uV
     - 2.4 %
     - plus or minus 27.9 mV
     - -0.53 mV (0.78)
     - +0.50 mV (0.87)

The loop range at that temperature is in parentheses. Every carried offset is inside it, without mismatch. A fixed code moves by 0.39, 0.71 and 0.13 mV from -40 to 125 C at tt, ss and ff (-2.3, -4.3 and -0.8 uV/K). The block figure asked for the step to vary by less than about 1 %, and it still varies by 1.5 to 2.4 %. The remaining bend comes from the aux pair's compression at -40 C, whose tail current is set inside the transconductor.

Status of the first-cut design
------------------------------

The target is met on the schematic at tt, ss and ff without mismatch, with 0.37, 0.61 and 0.25 mV of margin left in the worse direction at tt, ss and ff. The block figure of about 1 % is not met. The codes in the table happen to sit near +16 mV, though, and a die whose code rounds the other way starts up to half a step (0.44 to 0.52 mV) off. Half a step plus the fixed-code drift reaches 0.87 mV at tt and 1.22 mV at ss, above the loop ranges of 0.84 and 0.91 mV. Taking the drift as linear in temperature, one code then holds over about 155 K at tt, 93 K at ss and the whole 165 K at ff. Most of the drift is between -40 and 27 C, so the hold step is longer from 27 C upwards. The carried case has not been run on the whole readout or over mismatch.

After the transconductor rework
-------------------------------

The DAC current above was shaped against the first-cut transconductor (NMOS pair, aux pair injecting below the NMOS cascodes). The reworked transconductor has a PMOS pair whose gm and aux compression follow temperature differently, and with it the same DAC gives an input-referred step that varies by 10.1, 11.5 and 8.6 % from -40 to 125 C at tt, ss and ff (``blocks/transconductor/trim.sp`` through ``blocks/crossed_corners.py``, schematic; figures in ``build/retrim/CORNER/block``). The code found at -40 C leaves +1.23, +0.84 and +0.58 mV at 125 C, against loop ranges of 0.93, 0.98 and 0.89 mV, and the code found at 125 C leaves -0.88, -1.32 and -1.44 mV at -40 C, against 0.97, 1.02 and 0.92 mV.

The whole readout was run with ``make retrim-temperature`` (extracted core, no mismatch), which trims at one end of the range and then steers the SAR onto that code at the other end (``benches/ripple_carried.sp``). Two of the six carried cases finished before the run was stopped to free the machine for CI, the others were not run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code found at -40 C, used at 125 C
     - Code found at 125 C, used at -40 C
   * - tt
     - code 47 (46 at 125 C): ripple 31.2 mV pp, under 60
     - not run
   * - ff_hot
     - code 48 (47 at 125 C): the integrator leaves plus or minus 1 V in the ripple window, failed
     - not run
   * - ss_cold
     - not run (a first try stopped on a fault of the script, fixed since)
     - not run

Status
  The target is missed with the reworked transconductor, and the DAC's temperature shape must be retuned against it (a fourth attempt, not made). From the block deck the fixed code drifts by 6.4 to 6.7 uV/K, so with the trim's own residual at its worst (half a step, 0.5 mV) a code holds over about 60 to 70 K at tt, ss and ff before it leaves the loop's range, and over about 120 K for the +16 mV code at tt, whose own residual is 0.11 mV. ``retrim_over_temperature`` stays in ``signoff/pending`` with these figures.
