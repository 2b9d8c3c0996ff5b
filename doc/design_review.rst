Design review
=============

The plan was reviewed before any circuit was designed, and a second reading of the plan and the specification added four cases (A1 to A4). Each finding below has its failing case, its severity, the fix, and the test or run that covers it now. "Pending" means the covering run is not built or not met yet, and the item stands in ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 26 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The SAR truncates, leaving up to one LSB, beyond the ripple loop's range
     - tt, +16 mV: up to 0.85 mV left against 0.51 mV of loop range
     - blocks ripple
     - The plan's fixed half-LSB level offset does not round, because the same DAC compares and cancels (design notes). A half unit now sits at auxn during the search and moves to auxp at trim_done, so the search compares half an LSB below the kept level.
     - ``offset`` and ``offset_mismatch`` rows (trim bench at -16, 0 and +16 mV); ``make trim-sweep``, quarter-LSB steps from 15 to 17 mV at ss_cold and ff_hot on the extracted core: residuals from -0.40 to +0.46 mV and from -0.50 to +0.50 mV (``doc/trim_sweep_ss_cold.csv``, ``doc/trim_sweep_ff_hot.csv``)
   * - 2
     - Trim span and LSB track absolute temperature
     - ss_cold, +16 mV plus the transconductor's own offset: span too short
     - blocks offset and ripple
     - Span sized for the cold end. ``blocks/transconductor/trim.sp`` gives plus or minus 30.0, 31.7 and 36.8 mV at ss_cold, tt and ff_hot
     - ``offset`` row at ss_cold and ff_hot; ``make trim-sweep`` (above)
   * - 3
     - Ripple floor of the ripple OTA's offset, and fast mode too short
     - tt with 10 mV of ripple-OTA offset: about 29 mV pp
     - loses margin
     - Cfast 5.1 pF switched at the chopped node, plate tied to the summing-node level when off. Ripple-OTA gain is 54.5 dB, not the planned 60 dB (pending)
     - ``ripple`` row at every corner; ``make mismatch-ripple`` on the extracted core: 2.2 to 18.7 mV pp over 20 samples at tt (``doc/mismatch_ripple.txt``)
   * - 4
     - Integrator leak survives the polarity halves
     - 125 C, 60 dB and 5 MOhm: 3.7 mdeg
     - loses margin
     - Integrator DC gain 80.5 to 82.7 dB and transconductor Rout 5.5 to 6.0 MOhm, so gain times Rout is above 5e10 Ohm at every corner (block decks)
     - ``phase_error`` row of the model at every corner, which takes int_gain and rout from the block decks: -4.7 to +6.9 mdeg. At ff_hot the product is 4.2e10 Ohm (13,200 times 3.2 MOhm), under the 5e10 target (pending as leak_product)
   * - 5
     - Two common-mode loops fight over one node in reset
     - ss_cold, release after a SAR reset: virtual ground leaves its range
     - blocks trim
     - Resets are differential only (outp to outn, vgp to vgn, and the first-stage outputs)
     - trim bench at ss_cold, which prints ``vg_cm_min`` and ``vg_cm_max`` over the SAR
   * - 6
     - Ripple OTA summing nodes have no DC path
     - ff_hot: leakage walks them out of range in 0.2 to 0.3 s
     - blocks the main figure in use
     - Input common-mode loop that senses both summing nodes and can source or sink into each
     - ``make ripple-hot``: the ripple loop alone at ff_hot for 100 ms held its summing nodes between 0.2666 and 0.2672 V, with no mismatch sample, rerun on the current ripple loop (``doc/ripple_hot.txt``); the model's leakage (pending)
   * - 7
     - Filter model gated by trim_done, so the trim never saw the offset
     - any corner, +16 mV: trim finds mid-scale
     - blocks offset, ripple, function
     - The offset and the 10 kOhm are present from t = 0. The AC term is derived from drive_out, which stays low until trim_done
     - ``offset`` row at -16 and +16 mV (codes 16 and 46 at tt)
   * - 8
     - Lag referred to the source, and each corner's own lag subtracted in the model
     - ss_cold: the Cgg pole and the spread never reach phase_error
     - row measured wrongly
     - ``lag`` is measured from the pins through CH1 into the integrator; Cgg is 0.27 to 0.28 pF a pin
     - ``lag`` row; ``phase_error`` against one committed fixed lag (``model/fixed_lag.txt`` from ``make model-fixed-lag`` at tt, 65.63 mdeg with the ripple loop's lead)
   * - 9
     - CI budget left out faults and flow
     - 2 cores: about 115 minutes
     - loses margin
     - Seconds per drive period and the CI wall time are recorded in the README
     - README benchmark table
   * - 10
     - pol not retimed
     - pol toggled between 112.5 and 157.5 deg: runt demodulator pulses
     - minor
     - pol and the bitstream are registered on the rising edge of drive_in in ``phase_logic``
     - the logic bench toggles pol in each of the 16 clock phases around the model; ``function_reversed`` row runs with pol high; ``make pol-toggle`` toggles it inside one whole-circuit conversion at tt
   * - 11
     - DAC fed from the supply puts the supply at the input
     - +16 mV code with the string across vdda: about 38 dB
     - blocks psrr
     - The DAC currents come from the bias, not the supply, through a long mirror (DIBL made its current follow vdda)
     - ``psrr`` row over mismatch, at the +16 mV code found by a SAR search in the deck. Met at tt and ff_hot, 50.0 dB worst at ss_cold (pending, ``doc/attempts/psrr.rst``)
   * - 12
     - Bias start-up target equal to the row limit
     - start-up at 20 us meets the row with no margin
     - minor
     - Target 10 us. ``startup`` gives 7.2 us at tt
     - ``bias_startup`` row; the planted start-up fault
   * - A1
     - A trim found at start-up stops cancelling once the die warms
     - reset at 27 C, 16 mV, then 85 C: the code cancels about 19 mV, and 2 mV is left beyond the loop's range
     - blocks ripple in use
     - Not fixed yet. The remedy is a trim that tracks the main gm over temperature, or a re-trim before each conversion
     - pending: a ripple run at 125 C with the code found at -40 C, and the reverse
   * - A2
     - Drive-to-demodulator delay is in no measured figure
     - ss_cold: 1 ns of extra chopper delay is 10.8 mdeg
     - row can pass falsely
     - ``blocks/phase_logic/timing.sp`` measures drive_out to chp skew for both edges with a 200 fF load. It is 159 ps at ss_cold on the falling edge, against 100 ps
     - drive_delay and chopper_delay are parameters of the model from ``model/decks/timing.sp`` at every corner, so the skew reaches ``phase_error``; the planted drive-capacitor slip moves it by 65 to 165 mdeg
   * - A3
     - Reversed polarity and drive_out never run on the real circuit
     - phase_logic without pol in the reference select: positive feedback with pol high, and every row passes
     - blocks function
     - The bench filter's start, sign and phase come from drive_out through a tuned tank. ``convert_reversed`` runs the whole circuit with pol high from reset
     - ``function_reversed`` row at ff_hot; ``make pol-toggle``: count errors 0.30 and -0.70 in the two halves at tt (``doc/pol_toggle.txt``)
   * - A4
     - The transconductor's own lag spread is not in the phase budget
     - 35 mdeg at tt and 50 at ss_cold: 15 mdeg of phase error
     - blocks phase_error
     - Target: lag within 3 mdeg of typical at every corner. The lag bench gives 11.5 to 24.5 mdeg against 14.5 mdeg at tt and 27 C, a 10.1 mdeg spread at ss_cold and -40 C, so the case holds and is open
     - ``lag_spread`` row (pending while missed) and ``phase_error`` at every corner

Review of the first landing
---------------------------

The first landing was reviewed by reading its netlists, benches and CI waveforms and by short block runs. The plan for the reworked and drawn transconductor was then read once more (C1 to C4). Figures below are from the runs named; "extracted" means the drawn core's extracted netlist in every bench, "schematic" the netlists in ``spice/``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 26 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - CH1 nearly off at ss_cold
     - 16.1 kOhm a path at ss_cold against 1.39 kOhm at tt, 10 mdeg of the 10.3 mdeg lag spread
     - blocks phase_error
     - CH1 is four NMOS switches (w=12 l=0.15), about 1.2 kOhm at ss_cold and 0.3 kOhm at tt, and the transconductor's input pair is PMOS. The lag from the EMF still spreads by more than 3 mdeg, mostly through the pair's Cgg, which falls with temperature in weak inversion (``doc/attempts/lag_spread.rst``)
     - ``lag_spread`` project row at every corner and at -40, 27 and 125 C (pending while missed)
   * - B2
     - psrr miss at ss_cold is systematic
     - tail current 39 %/V, 51.1 dB with only the transconductor's supply moving
     - blocks psrr
     - Cascoded readout bias (0.3 to 0.6 %/V), cascoded DAC reference, regulated PMOS reference in the transconductor (every gm or trim current at most 1.8 %/V). psrr is met at tt and ff_hot and still missed at ss_cold, where the remaining term is inside the core (``doc/attempts/psrr.rst``)
     - ``psrr`` row at every corner over 20 samples (pending at ss_cold); ``blocks/bias/supply.sp`` and ``blocks/transconductor/op.sp`` print every bias current's supply sensitivity
   * - B3
     - Mismatch of multiplied devices drawn from one unit
     - input pair sigma 3.96 mV instead of 0.66 mV, trim codes 8 to 61
     - row measured wrongly
     - ``mult=N`` beside ``m=N`` on every matched device. In the extracted core each finger is its own device with its own draw (``doc/layout.rst``)
     - ``offset_mismatch`` and ``psrr`` rows; ``make mismatch-ripple``
   * - B4
     - The trim does not follow temperature
     - code found at 27 C off by -3.65 mV at 125 C, against about 0.9 mV of loop range
     - blocks ripple in use
     - The DAC current is one core unit plus V_GS / R, starved at the cold end, so with the first-cut transconductor the input-referred step varied by 1.5 to 2.4 % from -40 to 125 C instead of 38 %. With the reworked PMOS pair it varies by 8.6 to 11.5 %, and a carried code misses the loop's range at ff_hot; the DAC shape must be retuned (``doc/attempts/retrim_over_temperature.rst``, pending)
     - ``make retrim-temperature``: the whole readout trimmed at one end of the range and run at the other; tt gave 31.2 mV pp with the -40 C code at 125 C, ff_hot failed the ripple window
   * - B5
     - Input noise 2.6 times the source's
     - 41 to 47 nV/rtHz at 30 kHz, NMOS flicker
     - loses margin
     - PMOS pair (a third of the NMOS flicker at equal area) with degenerated NMOS sinks; 13.7 nV/rtHz at mid-code at tt. At the +16 mV code the bias lines' noise comes through the cancelled offset, and the figure sits near the 18 nV/rtHz target
     - ``transconductor_noise`` project row; ``make noise-shares`` prints each device's share at tt (schematic)
   * - B6
     - Chopper clocks skewed
     - drive_out to chp 159 ps at ss_cold, chn 250 ps behind chp
     - loses margin
     - drive_out, chp and chn each pass a mux2i select, a mux2i trim_done gate, a clkinv_1 and a clkinv_8 into matched loads. Kit cells that a deck instantiates are simulated from their extracted layout; those inside phase_logic are not, which signoff does not do (``signoff/pending``)
     - ``chopper_skew`` project row at every corner, and tests of its measurement
   * - B7
     - function_reversed cannot fail at tt
     - mu(45.5 deg) = 0.51, a dead pol pin reads -1.70 counts
     - row can pass falsely
     - The reversed conversion runs at ff_hot, where mu is 0.79 and a dead pol pin reads 13 counts where 51 are due
     - ``function_reversed`` row at ff_hot; ``make dead-pol`` with ``tests/faults/dead_pol.patch`` (``doc/dead_pol.txt``)
   * - B8
     - Ripple figure passes a railed integrator
     - an output at a rail has no second difference
     - row can pass falsely
     - The figure fails when outp - outn leaves plus or minus 1 V in the window or a chopper gap is not 135, 180 or 225 deg
     - pytest cases with a railed, a missing, a glitched and a cut-short edge train
   * - B9
     - CI times out
     - convert and convert_reversed past 20 minutes, ripple 29 of 30, CI 43 minutes
     - blocks CI
     - Clock edges of 100 ns (the clock feeds only the sequencer's bridge), device bypass, reltol 5e-3 and a 1 us step in the convert decks; 1.55 times less CPU a drive period, short of the 3 times aimed at. Bench limits set from measured times under load
     - README benchmark table
   * - B10
     - Loose ends
     - vg_cm judged nowhere; psrr sweep to 446 kHz; ripple OTA margin of 110 to 139 deg; summing-node loop unshown; no numpy in CI
     - minor
     - vg_cm judged while the integrator integrates linearly against its input range (``blocks/integrator/input_range.sp``); psrr sweeps from 0.5 Hz so 500 kHz is on the grid; the ripple OTA's loop is opened at its input gates, and its margin over 90 deg comes from CH3's on-resistance in series with Cfast, which turns the load resistive near crossover (with CH3 and the fast-mode switch 20 um wide the same bench gives 89.4 deg); the summing-node loop has a row; CI installs numpy
     - ``vg_cm_low`` and ``vg_cm_high`` rows (pending at ss_cold); ``ripple_sum_cm_stability`` row; psrr row
   * - C1
     - The suggested cure for the trim drift was the circuit already in place
     - DAC current and tail on one constant-gm core: a code carried from -40 to 125 C about 6 mV off
     - blocks ripple in use
     - The DAC current now falls with temperature against the main gm (B4)
     - as B4
   * - C2
     - Meeting noise by gate area breaks the phase error
     - 8 times the NMOS area: Cgg 1.8 pF a side, +8.6 and -7.7 mdeg at ss_cold and ff_hot
     - blocks phase_error
     - Noise by device type (PMOS pair), Cgg 0.24 pF a side on the schematic; lag_spread measured from the EMF. The model's characterisation reads 0.50 pF a pin on the extracted core, with inp 0.54 and inn 0.46 pF at tt (pending as input_capacitance)
     - ``lag_spread`` and ``transconductor_noise`` rows
   * - C3
     - CI cannot hold its aim once the extracted core arrives
     - ripple at 29 of 30 minutes under load, 370 more devices
     - blocks a row by time-out
     - Faster decks (B9), and one trim deck timed with the extracted core before its layout key landed: 45 s against 23 s on the schematic at tt. With the model, agreement and flow the longest bench under CI load takes 23.8 of its 70 minutes (convert at ff_hot), but the whole run takes 49 minutes on 8 cores and about 140 on 2 (pending as ci_time)
     - README benchmark table
   * - C4
     - A re-trim in operation lands in counted periods
     - fast mode to period 64 while the host counts from 32 after a toggle
     - loses margin
     - No re-trim in operation: the trim follows temperature instead (B4)
     - ``make retrim-temperature``
   * - D1
     - Integrator margin rests on a load the readout never presents
     - fast mode, ss_cold, 125 C: 31.4 deg
     - blocks stability
     - Nulling resistor from 4.9 to 2.7 kOhm
     - ``integrator_stability`` and ``integrator_slow_stability`` rows, loop opened among the readout's blocks
