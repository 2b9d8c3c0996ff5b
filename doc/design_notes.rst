Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures come from the block decks under ``blocks/`` or from ``signoff sim`` runs of the schematic, as named.

Transconductor
--------------

PMOS input pair without headroom at ss_cold
  The first cut used a PMOS pair, as the plan had it. At ss, -40 C and 1.62 V a pfet_01v8 needs a source-gate voltage of about 0.86 V at 95 uA, so with the inputs at 0.81 V the tail would have to sit at 1.67 V, above the supply. The tail fell into triode and the outputs collapsed to 0.04 V. The pair is now NMOS (w=5 l=0.25, 36 fingers a side) on a wide weak-inversion tail that needs only about 0.1 V, folded into PMOS sources at the top. The aux pair stayed PMOS and now injects at the sink nodes below the NMOS cascodes, so the trim DAC's output common mode (about 0.4 V) did not have to move. ``blocks/transconductor/op.sp`` shows every device in saturation at all three corners.

Low output resistance of the folding branch
  With a narrow PMOS cascode-bias diode the top sources sat 0.18 to 0.24 V from the rail and Rout was about 3.4 MOhm. A matched diode under a res_high_po resistor now biases each cascode, and the NMOS cascodes are l=2. Rout is 5.5 to 6.0 MOhm over the corners (``blocks/transconductor/ac.sp``).

CMFB tail at the edge of saturation at ss
  The CMFB tail had 83 mV across it at ss_cold. Wider sense pairs (m=8) raised it to 118 mV.

Input noise far above the plan's 9 nV/rtHz
  ``blocks/transconductor/ac.sp`` gives 41 to 47 nV/rtHz at 30 kHz, mostly flicker noise of the input pair, whose gate area is fixed by the 0.35 pF Cgg limit. It is not a row of the specification, but the plan's noise estimate (5.6 mdeg rms per conversion) rests on 9 nV/rtHz and must be redone with the model.

CH1 nearly off at ss_cold
  The transmission gates sat at the 0.72 V virtual ground, where a pfet_01v8 is off and an NMOS 3 um wide gave 16 kOhm. CH1 is now four NMOS switches (w=12 l=0.15), about 1.2 kOhm at ss_cold and 0.3 kOhm at tt, and the pin-referred lag fell from 11.5-24.5 to 10.0-18.8 mdeg (``lag`` bench, schematic).

Input noise from NMOS flicker
  At equal gate area (45 um2 a side, 30 kHz, tt) ``.noise`` gives 28.0 nV/rtHz for an nfet_01v8 pair and 8.25 for a pfet_01v8 pair, so the pair is PMOS, with the input common mode at vdd/8 where a PMOS pair has headroom at ss_cold. The NMOS sinks carry 0.2 V of res_high_po degeneration, which divides their flicker down.

Noise through the cancelled offset
  At the +16 mV code the pair's imbalance and the aux correction both carry the relative noise of their bias currents. The readout gave 19.6 nV/rtHz at tt against 13.7 at mid-code. The local reference line is now long and in strong inversion (18.75 nV/rtHz). The rest comes from the bias and the trim DAC.

Output resistance limited by the short pair
  With a PMOS pair at L = 0.25 the fold nodes saw about 12 kOhm and Rout was 3.0 MOhm whatever the cascode length. At L = 0.5 it is 4.9 to 6.0 MOhm.

Aux tail in triode at ss_cold
  An aux pair at L = 0.5 raised its V_SG until the aux tail left saturation in the readout bench, and psrr fell to 28 dB at ss_cold. The aux pair is back to w=5 l=0.18 (m=40).

CMFB tails starved at ss_cold
  Tails on the reference line (vdsat about 0.2 V) had -59 mV of margin under the 0.72 V virtual ground. They now hang on their own weak-inversion diode (xncm) and keep 20 mV or more.

Transconductor bias currents followed the supply
  The PMOS reference diode was fed by a plain NMOS with its drain on vbp, which follows vdda, and the PMOS copies added their own channel-length modulation, so the tail moved 4.7 %/V at tt and 6.7 %/V at ss. The reference is now regulated: a common-gate PMOS on vdda/9 holds the reference drain near the tail node and drives vbp, and only a 0.5 uA sink stays on the moving node. The tail now moves 1.1 to 1.8 %/V and every other gm or trim current at most 1.2 %/V (``blocks/transconductor/op.sp``).

Regulated bias reference started late
  With only the 0.5 uA loop sink pulling vbp down, the lines at ss_cold came up 28 us after the end of a 10 us supply ramp, because vbp carries the gates of every PMOS copy. A detector on the reference drain now drives a small pull-down on vbp while the reference is off, and vbp settles within 5 us of the ramp at tt, ss and ff.

Operating-point deck lost its devices in the split
  After the transconductor was split into the drawn core and the schematic bias leaf, ``blocks/transconductor/op.sp`` still addressed ``xdut.DEVICE``. Every probe failed and the deck printed zero sensitivity and no margins. It now addresses ``xdut.xcore`` and ``xdut.xbias``.

Drawn core lost its high-resistance poly
  The first GDS from the layout script was written after Magic's full DRC style was loaded, which also changes the CIF output style. The resistors lost their high-resistance implant and LVS saw res_generic_po. The script now writes the GDS first and removes it again if DRC finds a fault.

Latch-up distance in the wide PMOS rows
  Magic's LU.3 found p-diffusion more than 15 um from an n-tap at the outer corners of the aux-tail row, whose tap bar was only as wide as the narrower row above it. The tap bars of the vdda well now span the widest row. The CMFB tails, first drawn 20 um tall, failed LU.2 the same way and are now two 10 um fingers.

Trim DAC
--------

Switch trees dominated the whole-circuit run time
  The first DAC was a 64-tap res_high_po string with two 6-level switch trees, 335 devices. In the trim bench it took 60 % of the transient time. The DAC is now a binary-weighted PMOS current-steering DAC on res_high_po loads, fed from its own 10 uA bias input. Each bit steers 2^k units of 0.25 uA to auxp when set and to auxn when clear, which gives auxp - auxn = (2 code - 63) R Iu with the half-LSB offset built in. It has 42 devices, is monotonic at every corner (steps 15.71 to 15.87 mV at tt, ``blocks/trim_dac/dac.sp``), and its 1/75 ripple input no longer depends on switch resistance, because the switches carry current from a source.

A fixed half-LSB offset does not make the SAR round
  The plan offsets the DAC levels by half an LSB so that the SAR rounds. The same DAC both compares and cancels, so any fixed offset moves the compare and the kept level together, and the SAR still truncates. The first whole-circuit trim at tt left +0.45, +0.53 and +0.62 mV after trim at -16, 0 and +16 mV. A half unit now sits at auxn during the search and moves to auxp when ``trimmed`` (trim_done) rises, so the search compares half an LSB below the level that is kept. The residuals became +0.35, +0.26 and +0.18 mV, each the nearer of the two codes around it.

DAC current followed the supply
  With the current-steering DAC the psrr row still missed. At the +16 mV code the aux difference moved 37.8 mV per volt of supply, 13 %/V of the DAC current, because the NMOS input mirror runs in weak inversion with its drain on the PMOS reference diode, which follows vdda, and DIBL sets its current. The mirror is now L = 8 um (16.1 mV/V on the same sample), and a 0.8 pF MIM holds the reference gate to vdda at high frequency. The rest of the miss, at ss_cold, is in the transconductor (``doc/attempts/psrr.rst``).

Self-cascode DAC mirror still followed vdda
  A self-cascoded NMOS input mirror (upper device 16 times the W/L of the lower) left the lower drains at 68 to 117 mV. The lower devices were in triode, so the upper device's DIBL still moved the copy by 2 %/V. A 10 kOhm resistor now sets the cascode gates 0.1 V above the mirror gates. The lower drains sit near 0.2 V, and the copy moves 0.3 to 0.5 %/V.

DAC reference and unit sources saw different drain voltages
  The PMOS reference diode's drain was at its gate, while the unit sources' drains sat one switch V_SG below vdda, so their ratio changed with vdda. The reference now closes through a copy of an on switch (gate at vssa), and every steering switch is one unit per source unit, so all drains sit at the same voltage. At ff and 1.98 V the copy leaves saturation, which costs about 0.1 % of the unit current.

Integrator
----------

Unstable common-mode loop
  A high-gain CMFB amplifier driving the two-stage common-mode path gave -39 deg of phase margin. The CMFB amplifier is now diode-loaded, with the load gates on the diode, which gives 63 to 77 deg over the corners and temperatures (stability bench).

Reset left 0.2 V across the outputs
  During reset the OTA kept its full open-loop gain on its own offset. A small switch now shorts the first-stage outputs during reset as well.

Slow reset at ss
  At ss_cold, 0.8 V common mode leaves the NMOS reset switches little overdrive and the PMOS none. The output and virtual-ground shorts are 24 um wide, and the residue after one clock fell from 26 mV to 16 uV.

Margin of 31 deg with the switched fast-mode load
  The stability bench first hung 5.11 pF from each integrator output to ground for Csense and Cfast and read 50 to 59 deg. In the readout Cfast reaches each output through the minimum fast-mode switch and a minimum CH3 switch, so above about 10 MHz the outputs see a few kOhm instead. The nulling resistor (4.9 kOhm, about 4.6/gm2) had put the Miller zero near 21 MHz against the pole of the capacitive load. Without that pole the zero flattened the loop gain, and the crossover rose from 30 to 40 MHz to between 90 and 141 MHz. With the loop opened among the readout's own blocks, fast mode gave 31.4 to 52.6 deg over the corners and temperatures, and slow mode 45.5 deg at ss_cold and 125 C. The nulling resistor is now 2.7 kOhm (w=1 l=7), which puts the zero near 50 MHz, above the crossover. The stability bench gives 87.0 to 98.8 deg in fast mode and 80.9 to 99.0 deg in slow mode, with crossovers of 23 to 49 and 18 to 34 MHz (``signoff sim signoff/rosephase.toml stability``, extracted core). In copies of an earlier version of that deck, with kit buffers on its static controls, the same resistor gave 44.1 to 57.4 deg with 5.11 pF to ground in place of Cfast, and 87.0 to 99.2 deg with no Cfast at all.

Ripple loop
-----------

PMOS summing pair could not bias near 0.6 V
  A pfet_01v8 threshold magnitude of 1.1 to 1.2 V at ss_cold left no room. The summing nodes now sit at 0.25 V, set by 2.5 uA into 100 kOhm of res_high_po, and CH3 and the reset short at the summing nodes are NMOS only.

Ripple OTA gain below 60 dB
  The output CMFB senses through 2 x 6 MOhm of res_high_po, and that load limits the gain to about 54.5 dB. A MOS sense pair cannot cover plus or minus 0.5 V a side at 1.62 V. This is still open (see ``signoff/pending``).

Virtual grounds leave the integrator's input range at ss_cold
  Judged while the integrator integrates in the SAR, the virtual grounds reach 0.697 and 1.28 V at ss_cold, against 0.70 V, where the integrator's tail keeps 75 % of its current, and 1.00 V, where its input pair leaves saturation (``blocks/integrator/input_range.sp``). The low end is the transconductor's CMFB level of 4/9 of vdda, 0.72 V, which the NMOS-only CH1 needs low; the high end is the common-mode recovery after each SAR reset, slower than a reset clock at ss_cold. The trim still lands within 0.5 mV there. Still open (``signoff/pending``).

Trim shape tuned to the first transconductor
  The DAC current's temperature shape was fitted to the first-cut NMOS pair. The reworked PMOS pair changes how the main and aux gm follow temperature, and the input-referred step now varies by 8.6 to 11.5 % from -40 to 125 C, so a code carried over the whole range leaves the loop's range at ff_hot. Still open (``doc/attempts/retrim_over_temperature.rst``).

Summing-node loop margin read 0.5 deg at ss_cold
  The first opening of the summing-node common-mode loop brought the sense gates their DC level through a 1e15 H inductor. At -40 C the loop's pA-level injection is weaker than the current through that inductor, and the bench read an L-C resonance as a crossing at 3.2 Hz with 0.5 deg of margin. The gates now take their DC level from a buffered low-pass, which loads the summing nodes with nothing, and the margin is 91.3 to 91.7 deg at every corner and temperature.

Bias, comparator and logic
--------------------------

Bias start-up stayed on at high supply when cold
  At -40 C and 1.98 V the start-up node sat at 0.61 to 0.66 V, because the detector (w=2 l=1 on vbn) sank no more than the pull-up supplied. The pull-down kept adding current to the core, and the bias current rose 29 % from 1.62 to 1.98 V at ss. The detector is now w=10 l=0.5, about ten times the pull-up, and the start-up node stays under 20 mV at every corner once the core runs.

Bias outputs followed the supply
  The core and output mirrors were single L = 1 devices whose drains moved with vdda, so the outputs moved 17 %/V at tt and 78 %/V at ss_cold. The core now has low-voltage PMOS cascodes in both branches and an NMOS cascode on the K device, the cascode gates sit one V_GS plus a resistor drop from their rails, and every output is cascoded. ``blocks/bias/supply.sp`` gives 0.32 to 0.56 %/V for every output at tt, ss and ff.

NMOS cascode gate left unfed
  In the first cascoded core the PMOS that feeds the NMOS cascode diode had its drain on a spare node. vbnc stayed at 0 V and the core ran on the start-up pull-down alone. A DC sweep of the bias caught it, since the output then followed the supply. The feed now ends on vbnc.

Trim step rose with absolute temperature
  The DAC unit current and the tail both came from the constant-gm core, while the main pair's gm stays flat, so the input-referred step rose 38 % from -40 to 125 C, and a code found cold read about 7 mV off at 125 C. ib_dac is now one core unit plus V_GS / R, with the diode nearly starved when cold so that the current bends down at -40 C against the aux pair's extra gain there. ``blocks/transconductor/trim.sp`` gives a step spread of 1.5 to 2.4 % (``doc/attempts/retrim_over_temperature.rst``).

``mult`` does not multiply a kit device
  In the kit's models ``mult=`` scales only the mismatch term. Devices meant to be multiplied carry ``m=N``, and ``mult=N`` as well where the mismatch of N units must average.

Start-up pull-up too long for the ss model
  An L of 20 um failed the model's parameter check at ss. The pull-up is now L = 15 um, at 0.4 to 1.1 uA.

Comparator latch loaded unequally
  The SR latch sat directly on the StrongARM's latch nodes, whose capacitance then depended on its state. Symmetric inverters now buffer the latch nodes into a NOR SR latch.

SAR found code 0
  The first whole-circuit trim ran every bit to 0. phase_logic holds CH1 crossed (chp low) until trim_done, so a positive offset drives the integrator negative, while the sequencer kept a bit on comp = 1. The sequencer now keeps the trial bit on comp = 0, and its testbench models the crossed chopper.

Falling-edge skew at ss
  The drive_out to chp skew was 159 ps on the falling edge at ss_cold against a 100 ps budget, and chn lagged chp by up to 250 ps (``blocks/phase_logic/timing.sp``). A weaker gate and a separate NAND for chn each made it worse. See the next two entries for the fix.

Chopper drivers skewed against the heater drive
  chp went through a nand2_4 and a clkinv_8 into the chopper net, drive_out through a nand2_4 and a clkinv_2 into 50 fF, and chn through a clkbuf_8 from the same NAND, so neither final stages nor loads matched, and pol high added an inverter to the drive path. drive_out, chp and chn now each pass a mux2i select, a mux2i trim_done gate, a clkinv_1 and a clkinv_8 into the same load, with a 140 fF MIM on drive_out standing in for a chopper net's gates and wire. chn has its own chain from inverted references, so the only designed difference is one clkinv_2. ``benches/chopper_skew.sp`` gives 42, 77 and 48 ps at tt, ss_cold and ff_hot.

Non-inverting muxes and buffers pulled chp and chn apart
  A first matched version used mux2 cells and clkbuf_8 drivers. Every stage slowed the same rising edge, so each path's rise and fall delays differed by 150 ps and chp crossed chn 212 ps apart at tt. Inverting muxes and a clkinv pair put the slow edges on alternate stages. The crossing is 49 ps at tt and 103 ps at ss_cold, where the weak high-Vt PMOS of the kit cells still lengthens every rising edge.

Extracted kit cells stop at the deck's own level
  With ``parasitics = "c"`` in a ``[[cell]]`` entry, signoff simulates the extracted layout only of kit cells that a deck instantiates itself. The cells inside phase_logic come from the kit's SPICE, which has no junction areas. When a deck also instantiates a cell of the same name, the extracted copy is written first and ngspice keeps the first definition, so phase_logic's buf_1 and buf_2 are extracted too. With every kit cell extracted, a run by hand gave 65, 114 and 66 ps of skew at tt, ss_cold and ff_hot, so ss_cold misses the 100 ps budget on layout (``signoff/pending``).

Sequencer aligned to the reset release
  The logic bench around the model released reset while drive_in was high. The edge detector's two registers reset low, so the first sample of drive_in looked like a rise and the phase counter aligned to the release. trim_done then rose 3.5 clocks after a drive rise instead of half a clock, the first heater pulse lasted 9.4 us, the conversion strobe came 2.5 clocks after the drive rise instead of half a clock before it, and with some release phases trim_done switched CH1 on in the middle of a reference pulse. The benches release reset with drive_in low and never showed it. Both registers now reset high, so only a rise after the release counts. The Icarus testbench releases reset in a drive pulse twice (127 failures on the old RTL), and the logic bench checks trim_done and the strobe against the drive edge.

Simulation
----------

Co-simulation stopped with a time-reversal error
  After a rejected time step ngspice backs up, and the Icarus shim reports an error when the step is longer than one Verilog tick. With a 1 ps precision the ripple bench hit it once in 80 periods, and signoff voids any run with an error. The sequencer and its wrapper now use a 10 ns precision. The shim never dates an output before the time it was called, so the coarser tick only quantises the sequencer's own timing, which runs on a 2.08 us clock.

Clock edges set the run time
  In a 10-period profile, 2,200 of 3,000 time points sat on the 32 clock edges a period, and the kit buffer on the clock added about 40 % to the run time. The clock only feeds the sequencer's input bridge, so the benches drive it from a 1 ns source through 100 Ohm.

Whole-circuit decks spent their time on clock edges
  The convert deck took about 1,000 time points and 3,100 Newton iterations a drive period, two thirds of the points on the 32 edges of the 480 kHz clock, which reaches only the sequencer's input bridge. Each PULSE corner cuts the time step to a tenth of the gap to the next corner, so a 1 ns edge cut it to 0.03 ns and cost about 19 points. The clock edges now take 100 ns, device bypass is on, and the convert decks run at a 1 us maximum step and reltol 5e-3. The iterations a period fell by 1.6 times.

A smooth clock made the sequencer late
  A tanh-shaped clock with no corners cut the iterations by 2.2 times, but the input bridge sees a crossing only at the next analog time point, so with 1 us steps the comparator strobe came up to 840 ns after its clock edge, close to the drive edge that registers the bit. The clock keeps PULSE corners, which put a time point on every edge (strobe 22 to 60 ns after the edge).

A 1 us maximum step moved the ripple figure
  In the ripple deck a 1 us maximum step raised ripple_mv at tt from 2.6 to 3.7 mV and saved 4 % of the time, so the ripple deck keeps 100 ns.

Leaving out the tran maximum step shrank the steps
  Without a fourth tran argument ngspice caps the step at the print step (20 ns), and the convert deck took 2.3 times as many points. The maximum step is always given.

KLU ran four times slower
  A 20-period convert run with ``.options klu`` had not finished after 4 minutes, against about 1 minute with the default solver, so the decks keep the default.

Kit cell models set a 1 ps co-simulation tick
  Compiled as shipped, sky130_fd_sc_hd.v and primitives.v (``timescale 1ns / 1ps``) gave the routed netlist's co-simulation a 1 ps precision, which brings back the time-reversal errors. The build copies them without their timescale, so they take the wrapper's 10 ns, and each flip-flop's unit delay is one tick.

Trim residual moves with the netlist's time steps
  Adding trim_limit's buffer moved offset_mv of the trim bench (tt, 16 mV, schematic) from 0.050 to 0.080 mV at the same code (46) and done_periods (3.212); the extra bridge output alone gave 0.045 mV. The figure comes from two integrator slopes and moves by a few tens of uV with the time steps.

Verilator ran the bench's level-sensitive monitors once
  The first logic bench kept edge times in blocks such as ``always @(ref0 or ref1) ref_edge = $realtime``. Verilator takes such a block for combinational logic and reruns it only when the values it reads change, so it ran once at time zero and 3,326 edge checks failed. Every monitor now waits on posedge and negedge.

$realtime times a constant printed as zero
  In a Verilator ``$display``, ``$realtime * 1.0e6`` printed 0.000 while ``$realtime`` alone was right. The logic bench copies the time to a variable before scaling it.

Model
-----

Sequencer never reset in the two-state model
  The first model runs held rst_n low from time 0, as the transistor benches do. A two-state simulation has no x, so the sequencer's asynchronous reset saw no falling edge and the code started at 000000 instead of 100000. The first SAR decision was then taken at the wrong code, and 0 mV and -16 mV both trimmed to code 32, the second with the integrator at its rail, where 31 and 15 are due. The model's host now holds rst_n high at time 0 and pulls it low 1 ns later, and ``tests/test_model.py`` checks the code at six offsets against the SAR rule.

Filter signal outlived the drive
  The model's filter kept its 30 kHz term for up to three drive periods after drive_out stopped, so a reset in mid-run trimmed with the signal still on and found code 16 at -16 mV where 15 is due. The signal now stops one period after the last rising edge of the drive.

Clipped integrator gave a ripple figure
  A trim at the end of its range (40 mV, typed tt figures) left the model's integrator at its clip level, and mode ripple printed 1994 mV as a valid figure, because the output sampled at the chopper edges sat a few mV inside int_swing. The integrator now reports clipping at every recorded edge, and a clipped run fails.

A comment read as a pragma
  Verilator read a comment whose first word was its own name as a pragma and stopped with BADVLTPRAGMA. Comments in the model never start with that word.

Fast mode freezes a signal term
  In fast mode the ripple integrator carries a 4.9 mV term at 30 kHz from the filter signal. Switching c_fast off at period 64 freezes it at whatever phase it had (about 4 uV at the input), and the slow loop removes it only over 0.16 s, which leaves about 3 mV of conversion ripple after period 80 in the model with the tt figures typed for its tests. The circuit does the same.

Summing-node probes tied to the filter source
  The charge deck first named the probed summing nodes of the ripple loop sp and sn, which in the same deck are the filter's source nodes. The summing nodes sat at the input level with 16 mV between them, the ripple OTA integrated that at 23 mV/us, and its aux correction moved the integrator input by 0.3 uA. The probe nodes are now sum_p and sum_n.

Trapezoidal ringing on the ammeter currents
  With ngspice's default integration the currents in the 0 V ammeters at the integrator input and the summing nodes alternated by about 0.2 uA between time points after every chopper edge, and the CH1 charge came out at 2.6 fC an edge. The charge deck runs Gear integration at reltol 1e-4, where the current integral and the integrator's own output step agree within 0.05 fC for CH1 and 0.2 aC for CH3.

DC sweeps restart gmin stepping under signoff
  signoff's .spiceinit sets ngbehavior=hsa, and under it every point of a DC sweep of the opened integrator and ripple OTA started again with gmin stepping: 213 s for two 401-point sweeps against 2.3 s without that setting. The output swings now come from slow transient ramps, 3 to 5 s.

Fast swing ramps read low
  A 2 uA ramp into the summing nodes needed 42 mV at the ripple OTA's input, where its pair compresses, and a 71 mV/us integrator ramp lost gain to the OTA's bandwidth (1.18 V against 1.27 V from a DC sweep). Both ramps now drive 0.25 uA a side.

Printed levels split by ngspice's notes
  ngspice buffers its stdout in blocks when it goes to a file, while its notes go unbuffered to stderr. With both in one file a gmin-stepping note landed inside one of the 128 printed DAC levels, and the level was lost. Each deck's stdout and stderr now go to separate files.

Comparator inputs slower than the strobe
  The first comparator deck fed its inputs through 1 kOhm into the integrator outputs' 28 pF, a 28 ns time constant against a 20 ns strobe period, so each decision followed the previous input. The inputs now come through 10 Ohm.

A comparison in ngspice's control language
  ``let q = v(q)[n] > half`` redirected the output to a file named half and left q as the voltage, so every bisection step read as a high decision. The comparison is written ``gt``.

Small-signal aux gm placed the trim wrongly
  At the +16 mV code both pairs are far from balance, and the aux pair's small-signal gm (97.9 uS at tt) is 0.8 % below the ratio of its current to its input. With it the model's residual after trim was 0.18 mV where the transistors leave 0.06 mV. gm_aux is now the ratio that leaves the measured residual current at the code, and the small-signal value is kept as a check.

Operating points of the servo fixture
  Newton from the zero guess never converges on the AC fixture's servo loop, so every operating point ran a failed Newton attempt before gmin stepping. With ``.option noopiter`` they go straight to gmin stepping, reach the same solution and take half the iterations (2.0 s against 4.2 s at ss_cold).

Delay deck too short for a slow driver
  The phase_logic delay deck first ran a 20 ns drive period, so a heater drive slowed by a wrong load (the planted drive-capacitor slip, 7 to 15 ns) fell outside its measurement windows and the characterisation stopped instead of handing the model a late drive. The deck now runs a 100 ns period and accepts delays up to 25 ns. A 200 ns period stopped at the first ref0 fall with a time step too small.

Simulation, continued
---------------------

A pol edge lost in six digits
  The convert_toggle deck sets its pol source with ``alter @vpol[pwl]`` from control-language vectors, which ngspice writes with six significant digits. At 5.35 ms a 1 ns edge rounded to a zero-width step, and ngspice warned of non-increasing PWL time points. The edge now takes 100 ns, which six digits resolve.

No Newton skip for the whole readout
  ``.option noopiter`` halves the operating points of the AC fixture with the same solution and the same figures (lag_spread, noise and two psrr samples compared), so the AC benches use it. Tried on the whole-readout testbench it saved 2.5 s of a 37 s trim run and moved offset_mv at tt from 0.076 to 0.054 mV at the same code, so the whole-readout decks keep ngspice's default.

Merged resistors lost their multiplier
  The first netlist with the core's fingers merged (``layout/reduce_netlist.py``) kept Magic's fixed-width resistor, sky130_fd_pr__res_high_po_0p35 with ``m=35``. That wrapper passes only ``mult`` to the general resistor, and in a deck with no general resistor of its own instantiated with ``m``, ngspice dropped the multiplier: 35 units at 13 mV drew 0.33 uA instead of 11.4 uA. The sink degeneration was 35 times too large, and a trim at tt left the virtual grounds at 1.46 V and the code at 51. Merged resistors are now written as the general model with the wrapper's width, and a pytest case checks it.

Extraction of the hierarchical core lost couplings
  Magic's extraction of the core as drawn, with each generated device a subcell, held 2.41 pF against the 2.73 pF of signoff's own (vdda 1281 against 1592 fF, chn 8.4 against 9.6 fF). Extracted from a flattened copy, every net carries the same capacitance as in signoff's extraction, so ``layout/extract_core.tcl`` flattens first.

The host clock cost half the time points
  A square clock source with 100 ns edges placed about 11 time points at each of its 32 edges a drive period, because every source corner cuts the next step to a tenth of the gap to the next breakpoint. The host's clock is now a sine through the same 100 Ohm, which crosses half supply at the host's edge times, and a triangle source in the same bench whose corners fall 1 ns after each crossing places one time point there, where the sequencer's input bridge takes the edge (``benches/host_clock.inc``). In 24-period ripple runs side by side at tt that cut a drive period from 583 to 373 time points and from 6.1 to 3.9 CPU seconds.

A digital host clock broke the co-simulation
  Driving the sequencer's clock as an XSPICE digital node from a NAND gate ring placed one time point an edge, but ngspice then rejected analog steps that ended on clock events the sequencer had already taken. Icarus cannot go back, and the shim printed 159 time reversals in one conversion at ff_hot. The conversion read a ones fraction of 0.907 where the same deck with an analog clock read 0.811, a count error of 6.2. With the clock on an analog node through the input bridge there are no reversals, since the bridge posts an edge only at an accepted time point.

A loose tolerance flipped a latched decision
  At ``reltol=5e-3`` the short ripple and conversion runs matched the tightest settings, but one trim of the mismatch run (tt, 0 mV, sample 18) ended on code 48 where ``reltol=2e-3``, ``1e-3`` and ``3e-4`` all give 32. The sequencer raises the comparator's strobe and the integrator's reset on the same clock edge. The comparator latched the right decision, and 30 ns later, in one long step across the reset pulling its inputs together, the solver's next solution had the SR latch in its other state. The whole-readout decks went to ``reltol=2e-3``, and the trim deck later to ``1e-3`` (below).

Sparse pivoting moved the small loops of the stability bench
  With the readout's blocks added to the stability bench, the ripple OTA's margin moved from 107.4 to 108.7 deg at ff_hot and -40 C, and its CMFB loop read a false crossing at 5.5 MHz and 191.5 deg at tt and 125 C, although neither loop shares a node with those blocks. The default Sparse 1.3 solver pivots the whole matrix at once. With ``.options klu`` every one of those loops reads within 0.001 deg of what it read alone, at every corner and temperature, so the stability bench uses KLU. The bench also excites loops that share no node together, one sweep for each pair, and holds every static gate with a level instead of a kit buffer, because the buffers doubled the time of each operating point.

A latched decision flipped again at reltol=2e-3
  With the new nulling resistor, the trim of mismatch sample 6 (tt, 0 mV) ended on code 15 at ``reltol=2e-3``, where ``1e-3`` gives 30, as the previous integrator does at both settings. As with sample 18 at 5e-3, the comparator latched the right decision, and while its strobe was still high and the reset pulled the integrator outputs together, the SR latch came out in its other state about 360 ns later. The trim deck now runs at ``reltol=1e-3``, which took 64 CPU s on that sample against 81 s at 2e-3, and ``make solver-floor`` reruns both samples at each setting.
