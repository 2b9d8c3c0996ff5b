Lag spread (lag_spread row)
===========================

The row holds the phase from the filter EMF to the integrator input current at 30 kHz within 3 mdeg of the fixed lag, at every corner and at -40, 27 and 125 C. The fixed lag is the tt value at 27 C, written into ``benches/lag_spread.sp`` by ``benches/fixed_lag.sh``, so every figure below is relative to the tt 27 C lag of the same design. The lag has two parts: the source pole (10 kOhm per side against the pair's gate capacitance) and the pin lag of the ``lag`` bench (folding node, output node with CH1 and the integrator's virtual ground). Every figure is from the schematic, run with ``signoff sim signoff/rosephase.toml lag_spread --corner C --at temp=-40,27,125``.

Attempt 1: first reworked transconductor
  Result: -4.18 to +6.62 mdeg over the corners and temperatures.

Attempt 2: PMOS pair at vdd/8, degenerated sinks, NMOS-only CH1
  Result: -4.22 to +7.65 mdeg. The source pole falls from 51.3 to 46.8 mdeg between -40 and 125 C at tt because the pair's Cgg (0.235 pF a side) falls with temperature, and the pin lag adds about 4 mdeg between corners.

Attempt 3: CH1 twice as wide
  CH1 went from w=12 to w=24. At ss_cold and -40 C the switch is near threshold with its source at 0.75 V, and its on-resistance against the output node capacitance is the largest corner term of the pin lag. Result: -4.16 to +6.52 mdeg. Only ss_cold moved, by 1.1 mdeg at -40 C.

Attempt 4: shorter input pair
  The pair went from L = 0.5 to L = 0.25 um (w=5, m=36 kept), with CH1 at w=24. Cgg fell to 0.137 pF a side at tt and its drift from -40 to 125 C from 0.038 to 0.015 pF, so the source pole fell to about 28 mdeg with a temperature slope of 1.6 mdeg. Result: -2.91 to +5.58 mdeg. Only ss_cold at -40 C is outside.

Attempt 5: CH1 four times as wide
  CH1 went to w=48 with the short pair. Result below. Each further doubling of CH1 adds as much switch capacitance at the output node as it removes resistance, so w=96 gained only 0.1 mdeg. The ripple bench at tt (``signoff sim signoff/rosephase.toml ripple --corner tt``) rose from 0.07 to 8.47 mV pp with this attempt, still under the 20 mV stretch. CH1 now switches four times the charge, which is the likely cause, but the ripple of attempt 4 was not run to separate it from the pair.

.. list-table:: Attempt 5, lag_spread_mdeg (schematic)
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 2.29
     - 0.00
     - -1.49
   * - ss_cold
     - 5.05
     - 2.08
     - 0.27
   * - ff_hot
     - 0.35
     - -1.63
     - -2.91

Other sizes were run the same way and not kept:

.. list-table:: Size variants on top of attempt 5 (schematic, relative to their own tt 27 C lag)
   :header-rows: 1

   * - Change
     - Range (mdeg)
     - Why not kept
   * - pair L = 0.35, CH1 w=24
     - -3.39 to +5.93
     - wider than attempt 4
   * - pair m=24
     - -2.90 to +4.78
     - gm 1.33 mS, transconductor noise 15.7 nV/rtHz at tt
   * - NMOS cascodes L = 2
     - -3.36 to +5.47
     - flatter over temperature at tt, wider between corners
   * - NMOS cascodes w=20
     - -3.23 to +5.50
     - wider
   * - pair m=24, NMOS cascodes L = 0.5
     - -2.67 to +4.55
     - Rout 2.09 MOhm at tt
   * - as above, PMOS cascodes w=5 l=0.5, CH1 w=96
     - -2.71 to +4.32
     - Rout 2.06 MOhm at tt
   * - pair m=24, sinks w=10 m=31
     - -3.80 to +5.78
     - wider
   * - pair m=24, NMOS cascodes L = 0.15
     - -6.45 to +5.92
     - Rout 0.32 MOhm
   * - pair m=12, NMOS cascodes L = 0.5
     - -2.57 to +4.15
     - gm 1.19 mS, transconductor noise 20.5 nV/rtHz at tt

What attempts 4 and 5 cost, and why the design keeps attempt 2
  The short pair halves the gate area, so its flicker noise rises: ``signoff sim signoff/rosephase.toml noise --corner C`` gives 20.78, 18.90 and 21.38 nV/rtHz at tt, ss_cold and ff_hot, against 18.75, 16.7 and 20.3 with attempt 2. Its drain conductance loads the folding node, and Rout falls from 5.9 to 3.2 MOhm at tt (``blocks/transconductor/ac.sp``), under the 5 MOhm that the integrator-leak budget needs. CH1 at w=48 switches four times the charge, and the ripple at tt rose from 3 to 8.5 mV pp. None of the attempts brings ss_cold at -40 C inside 3 mdeg, so the design keeps attempt 2, which holds Rout, noise and ripple, and the row stays pending with that design's figures.

Analysis
  What is left is the pin lag, which is 16.5 mdeg at ss_cold and -40 C against 9.1 mdeg at ff_hot and 125 C. Three terms make it up, none of which a size in the core can remove:

  - The sinks sit at the edge of saturation. Their drain voltage is the drop of 40 kOhm at the PTAT unit current, 0.155 V at ss_cold and -40 C and 0.29 V at ff_hot and 125 C, and their drain capacitance at the folding node doubles between the two (0.39 against 0.19 pF). A lower cascode V_GS raises them, but a wider or shorter cascode adds more source capacitance or loses Rout than it gains.
  - The folding node's resistance is 1/gm of the NMOS cascodes, which follows the bias current with the resistor corner (1.05 kOhm at ss_cold and -40 C, 0.73 kOhm at ff_hot and 125 C).
  - CH1 at ss_cold is near threshold with the integrator's virtual ground at 0.75 V, and the virtual ground's own resistance rises from 155 to 233 Ohm between ff_hot and ss_cold.

  The next fix lies outside the core's sizes: raise the sinks' drain voltage in the bias (the NMOS cascode gate), or give CH1 more gate drive at ss_cold. The row stays in ``signoff/pending``. The best figure of any attempt is +5.05 mdeg at ss_cold and -40 C (attempt 5); the design as built (attempt 2) gives -4.22 to +7.65 mdeg on the schematic.
