Input noise (transconductor_noise row)
======================================

The row holds the input-referred noise at 30 kHz, referred to the filter EMF and without the filter's own 2 x 10 kOhm, at most 18 nV/rtHz at every corner. The bench (``benches/noise.sp``) runs ``.noise`` without KLU at the code that the SAR search in the deck finds for +16 mV. ``make noise-shares`` prints each device's share at tt on the schematic.

Starting point
  The first-cut NMOS pair (L = 0.25, 45 um2 a side) gave 41 to 47 nV/rtHz, mostly its own flicker noise. At equal gate area and current ``.noise`` gives 28.0 nV/rtHz for an nfet_01v8 pair and 8.25 for a pfet_01v8 pair at tt, so the reworked transconductor has a PMOS pair, with degenerated NMOS sinks to divide their flicker down.

Attempt 1: PMOS pair, local bias line in weak inversion
  Run: ``signoff sim signoff/rosephase.toml noise --corner tt`` (schematic). Result: 19.6 nV/rtHz at the +16 mV code, against 13.7 at mid-code. At the +16 mV code the pair's imbalance and the aux correction both carry the relative noise of their bias currents, so the bias lines' noise reaches the input through the 16 mV that the trim cancels.

Attempt 2: local bias line long and in strong inversion
  Same run. Result: 19.1 nV/rtHz, then 18.75 with the final sizes of that line (tt), 16.7 at ss_cold and 20.3 at ff_hot.

Attempt 3: regulated PMOS reference
  The reference that fixed the supply rejection (``doc/attempts/psrr.rst``, attempt 4) changed the noise little: 18.82 nV/rtHz at tt (schematic). With the extracted core the CI run gives 18.9, 16.8 and 20.4 nV/rtHz at tt, ss_cold and ff_hot.

What the lag spread allows
  A larger pair lowers its flicker noise but raises Cgg, whose spread over temperature is already the largest term of the lag spread; a shorter pair, which the lag spread would want, raised the noise to 20.8 nV/rtHz at tt (``doc/attempts/lag_spread.rst``). The phase budget wins, so the row stays pending. The shares at tt (``doc/noise_shares.txt``) put 30 % of the noise power in the pair, 11 % in the sinks and about half in the bias lines, the readout's bias and the trim DAC. The next step is a quieter DAC and bias path at the ends of the trim range, for example a filtered DAC reference, which does not touch the lag.
