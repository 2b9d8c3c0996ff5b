Crossed corners
===============

The locked corners pair slow transistors with cold and low supply, and fast with hot and high supply. ``make crossed-corners`` (``blocks/crossed_corners.py``) runs each block's short deck at four crossings that the specification's ranges also allow, and the benches with rows at the two locked corners with the other end of the supply. Everything below is from that run (``doc/crossed_corners.txt``), with the drawn core extracted in the signoff benches and every block deck on its schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transconductor (gm, Rout, noise, worst saturation margin)
     - Other blocks
   * - ss, -40 C, 1.98 V, res and cap high
     - 1.66 mS, 8.2 MOhm, 10.9 nV/rtHz, 111 mV (sinks)
     - all work: integrator swing 0.96 V a side, ripple OTA plus or minus 1.88 V, comparator 0.47 ns, DAC step 17.4 mV, bias outputs 0.85 %/V at worst
   * - ff, 125 C, 1.62 V, res and cap low
     - 1.09 mS, **2.9 MOhm**, 15.6 nV/rtHz, 27 mV (sinks)
     - all work: integrator swing 0.75 V a side, ripple OTA plus or minus 1.49 V, comparator 0.62 ns
   * - ff, 125 C, 1.98 V, res and cap high
     - 1.13 mS, 5.6 MOhm, 15.0 nV/rtHz, **-54 mV (xpf, bias leaf)**
     - all work
   * - ss, -40 C, 1.62 V, res and cap low
     - 1.63 mS, 4.7 MOhm, 11.4 nV/rtHz, 29 mV (CMFB tails)
     - all work: comparator 1.38 ns

At ss_cold with 1.98 V and at ff_hot with 1.62 V the start-up, the six stability margins (worst 51.2 deg), the lag (at most 0.0162 deg) and the chopper skew (44 and 58 ps) are met. lag_spread misses there as it does at the locked corners (4.6 mdeg at ss_cold and -40 C, -3.4 mdeg at ff_hot and 125 C).

What failed
  At ff transistors with high resistors, 125 C and 1.98 V, the common-gate PMOS of the transconductor's regulated reference (xpf in ``spice/transconductor_bias.sp``) is 54 mV into triode, because its gate sits at a resistor-divided fraction of vdda while the reference drain follows the transistors. At ff transistors, 125 C and 1.62 V the transconductor's output resistance falls to 2.9 MOhm, under the 5 MOhm that the integrator-leak budget of the architecture assumes, and the sinks keep only 27 mV of saturation margin. Neither is a row of the specification; both stand in ``signoff/pending``. The locked corners were not changed.
