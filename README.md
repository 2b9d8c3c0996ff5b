# rosephase-readout

rosephase-readout is a phase-domain delta-sigma readout for a thermal-diffusivity temperature sensor, built as SKY130 transistor-level IP for processor hotspots. A folded-cascode transconductor turns the electro-thermal filter's 30 kHz output into a current, a chopper (CH1) demodulates it with one of two reference phases into a two-stage Miller integrator, and a StrongARM comparator picks the reference for the next drive period. The filter's offset of up to 16 mV is removed without any auto-zero capacitor: a 6-bit SAR trim of an auxiliary transconductor runs at start-up, and a continuous ripple-reduction loop then drives the same auxiliary pair during conversion, so nothing that leaks when hot holds the correction.

```
          10k              transconductor                  integrator
 filter --/\/\-- inp --+--[ PMOS pair ]--+-- CH1 --+-- vg --[ two-stage ]--+-- outp/outn --> comparator --> bitstream
 model  --/\/\-- inn --+  folded cascode |  (NMOS) |        [ Miller OTA ]  |                 (StrongARM
 (CM vdd/8)            [ aux pair ]<-----+         +------- 28 pF ---------+                  + SR latch)
                          ^                                                 |
               trim DAC --+-- 1/75 ---+                                     | Csense 10 fF (+5.1 pF fast)
               (6 bit, current         |                                    v
                steering)              +--- ripple OTA + 70 pF <---- CH3 <--+
 ref0, ref1 --> mux (bitstream xor pol, registered on drive_in) --> matched chopper drivers (CH1 and CH3)
 drive_in ----> xor pol, gated by trim_done --> drive_out (heater)
 clk, rst_n --> trim_sequencer (routed sky130_fd_sc_hd netlist, co-simulated) --> trim code, trim_limit, resets, fast mode, strobe
```

The transconductor's core (pair, folding branches, aux pair, CMFB sense and CH1) is drawn in layout and every bench simulates its extracted netlist; `doc/layout.rst` describes it. The trim sequencer goes through the kit's stock OpenROAD flow, and the whole-circuit benches co-simulate its routed netlist with the kit's cell models. A real-number SystemVerilog model of the filter and the readout, with its parameters from block decks at each corner, gives the phase error of a 1 s conversion. The datasheet is `doc/datasheet.rst`.

## Results

The extracted columns come from `.ci/run` on a clean clone of commit b5fdd68 on 2026-12-21 (`signoff run` of both configurations: `rosephase` ended in SIGNOFF OPEN with every failing row in `signoff/pending`, `transconductor` in SIGNOFF PASS). In that run every bench simulates the drawn transconductor core from its extracted layout, every other block from its schematic, and the sequencer from its routed netlist. The model rows come from the model and agreement benches of the same run, whose parameters were characterised on those netlists. The schematic column comes from `signoff sim signoff/rosephase.toml lag lag_spread noise trim --schematic --samples 0` on the circuits of b5fdd68 (build/schematic_run for lag, lag_spread and noise, build/schematic_trim for trim), and the psrr entry there from `signoff sim signoff/rosephase.toml psrr --corner C --samples 20` on the schematic before the core was drawn and the integrator's nulling resistor was halved. The limits are the specification's; rows marked "project" are the project's own. Power at ss_cold and ff_hot is printed by the convert bench (0.83 and 2.06 mW) but judged at tt only.

| Row | Limit | tt | ss_cold (1.62 V, -40 C) | ff_hot (1.98 V, 125 C) | Schematic, tt / ss_cold / ff_hot | Status |
|---|---|---|---|---|---|---|
| offset, -16 / 0 / +16 mV injected (mV) | within 1 | 0.06 to 0.48 | 0.16 to 0.37 | -0.50 to 0.26 | 0.04 to 0.49 / 0.23 to 0.30 / 0.26 to 0.27 | met |
| offset_mismatch, 20 samples x 3 offsets (mV) | within 1 | -0.48 to 0.52 | | | | met |
| trim_time (drive periods) | at most 8 | 3.21 | 3.21 | 3.21 | 3.21 | met |
| ripple, periods 72 to 80 (mV pp) | under 60 | 1.01 | 0.60 | 8.43 | | met, stretch (20) met too |
| ripple_floor, periods 72 to 80 (mV pp, project) | at most 0.5 | 0.0021 | 0.0010 | 0.0097 | | met |
| lag at 30 kHz, -40 to 125 C (deg) | under 0.15 | 0.0129 to 0.0143 | 0.0158 to 0.0179 | 0.0108 to 0.0120 | 0.0124 to 0.0142 / 0.0154 to 0.0187 / 0.0102 to 0.0116 | met |
| lag_spread from the EMF, -40 to 125 C (mdeg, project) | within 3 of 67.669 | -2.50 to 3.35 | -0.17 to 6.31 | -3.84 to 1.73 | -8.52 to -2.23 / -6.07 to 1.67 / -9.98 to -4.10 (against the extracted fixed lag) | missed (pending) |
| psrr, worst of 20 samples (dB) | at least 60 | 60.4 | 46.6 | 62.9 | 64.1 / 46.4 / 61.4 | missed at ss_cold (pending) |
| transconductor_noise at 30 kHz, +16 mV code (nV/rtHz, project) | at most 18 | 18.9 | 16.8 | 20.4 | 18.8 / 16.8 / 20.4 | missed at tt and ff_hot (pending) |
| power, heater excluded (mW) | at most 2.4 | 1.284 | | | | met |
| function_typical, count error (counts) | within 3 | 1.30 | | | | met |
| function, count error (counts) | within 3 | 1.30 | 1.87 | 1.16 | | met |
| function_reversed, pol high, at ff_hot (counts, project) | within 3 | | | 1.16 | | met |
| chopper_skew, drive_out to each CH1 gate (ps, project) | at most 100 | 42 | 77 | 48 | | met (kit cells inside phase_logic not extracted, pending) |
| vg_cm_low / vg_cm_high through the SAR while linear (V, project) | at least 0.70 / at most 1.00 | 0.787 / 0.824 | 0.698 / 1.325 | 0.879 / 0.921 | 0.804 / 0.843, 0.723 / 1.122, 0.886 / 0.931 | missed at ss_cold (pending) |
| integrator phase margin, ripple loop in fast mode, worst of three temperatures (deg) | at least 45 | 91.5 | 95.1 | 87.0 | | met |
| integrator phase margin, ripple loop in slow mode (deg, project) | at least 45 | 85.6 | 90.8 | 80.9 | | met |
| integrator CMFB phase margin, fast mode (deg) | at least 45 | 87.0 | 89.9 | 83.9 | | met |
| ripple OTA phase margin (deg) | at least 45 | 109.2 | 115.2 | 107.4 | | met |
| ripple OTA CMFB phase margin (deg) | at least 45 | 94.3 | 95.8 | 93.8 | | met |
| summing-node common-mode loop margin (deg, project) | at least 45 | 91.4 | 91.4 | 91.3 | | met |
| transconductor CMFB phase margin (deg) | at least 45 | 93.6 | 93.5 | 89.2 | | met |
| bias start-up, from the start of the ramp (us) | at most 20 | 6.63 | 7.84 | 5.54 | | met |
| phase_error of a 1 s conversion beyond the fixed lag (mdeg, model) | within 10 (stretch 2) | 0.01 | 6.93 | -4.65 | | met, stretch missed at ss_cold and ff_hot |
| model_agreement, model against transistor ripple (share of the allowance) | at most 1 | 0.02 (1.11 against 1.01 mV) | 0.06 (0.29 against 0.60 mV) | 0.02 (8.31 against 8.43 mV) | | met |
| logic_bench, failed checks of the bench around the model | 0 | 0 of 88,257 | | | | met |
| logic_reset, unknown outputs after reset in Icarus, RTL and routed netlist | 0 | 0 | | | | met |
| flow_routing, route violations | 0 | 0 | | | | met |
| flow setup / hold slack, slow corner with 5 % derate (ns) | at least 0 | 622.03 / 1.168 | | | | met |
| flow setup / hold slack, fast corner with 5 % derate (ns) | at least 0 | 623.96 / 0.194 | | | | met |
| lag on the drawn core alone (`transconductor.toml`, deg) | under 0.15 | 0.0129 to 0.0143 | 0.0158 to 0.0179 | 0.0108 to 0.0120 | | met |

The model bench also prints, with noise on (an estimate from `.noise`), a phase noise of 8.7, 7.6 and 8.4 mdeg rms a 1 s conversion at tt, ss_cold and ff_hot, that is a resolution of 64, 54 and 63 mK, and an integrator ripple over the whole conversion of 29.8, 21.1 and 45.1 mV pp (2.1, 2.9 and 9.2 mV without noise, pending as conversion_ripple against the 20 mV target). `doc/datasheet.rst` gives the model's parameters at each corner.

The drawn core passes KLayout's DRC, Magic's full rules and LVS, and its planted layout fault (`tests/faults/core_sink_swap.patch`) is caught by LVS. The three planted faults of `rosephase.toml` are caught in the same run: the start-up slip (`tests/faults/bias_startup_slip.patch`) by `bias_startup`, the drive-capacitor slip in phase_logic (`tests/faults/drive_cap_slip.patch`) by the model's `phase_error` at every corner (90.6, 164.5 and 64.9 mdeg in a run by hand), and the sequencer slip that flags only code 63 (`tests/faults/trim_limit_top_only.patch`) by the logic bench (6 failures in a run by hand). With the deliberate dead-pol patch, the reversed conversion at ff_hot counts 12 where 50.8 are due (`make dead-pol`, `doc/dead_pol.txt`, before the sequencer was routed).

Design-review runs, each from its make target, on the extracted core unless marked:

| Run | Result |
|---|---|
| `make retrim-temperature` | stopped after two of six cases to free the machine for CI: at tt the code found at -40 C gave 31.2 mV pp at 125 C, at ff_hot it left the integrator's range (`doc/attempts/retrim_over_temperature.rst`) |
| `make crossed-corners` | `doc/crossed_corners.txt`, summarised in `doc/crossed_corners.rst` |
| `make noise-shares` (schematic) | the pair 30 % of the noise power at tt, the sinks 11 %, the bias lines, the readout's bias and the trim DAC about half (`doc/noise_shares.txt`) |
| `make pol-toggle` (5e1415f) | pol toggled by the host inside one conversion at tt: 33 ones where 32.70 are due with pol low, and 32 with pol high in the host's bitstream xor pol, 32 periods dropped after the toggle (`doc/pol_toggle.txt`) |
| `make mismatch-ripple` (072e724, RTL sequencer) | ripple at tt over 20 mismatch samples: 2.2 to 18.7 mV pp, all under 60 and 20 (`doc/mismatch_ripple.txt`) |
| `make trim-sweep` (5e1415f) | residuals of -0.40 to +0.46 mV at ss_cold and -0.50 to +0.50 mV at ff_hot for offsets from 15 to 17 mV in quarter-LSB steps (`doc/trim_sweep_*.csv`) |
| `make ripple-hot` (072e724) | the ripple loop alone at ff_hot for 100 ms keeps its summing nodes between 0.2666 and 0.2672 V (`doc/ripple_hot.txt`) |

## Using it

Two commands do all the set-up on a fresh machine with the tools of the `chip` image (ngspice 45 with d_cosim and Icarus, the `signoff` command, the SKY130 PDK under `$PDK_ROOT`):

| Command | What it does |
|---|---|
| `make setup sim` | installs the Python packages, builds, runs the whole readout at tt from reset for 24 drive periods (trim, fast-mode settling, bitstream) and writes `doc/convert_tt.png`, then characterises the blocks at tt and runs the model's 1 s conversion, which prints its phase error and counts |
| `make setup test` | installs the Python packages, builds everything (the sequencer through the flow, the model, the drawn core), then passes the tests: the sequencer's Icarus testbench and the pytest tests of the measurement code and the model |

Other targets: `make flow` (the sequencer through ORFS into `build/flow`), `make model` (the Verilator model), `make logic-bench`, `make model-fixed-lag` (the committed fixed lag of the model), `make solver-floor` (the whole-readout decks at the kept and at tighter solver settings), `make datasheet-plots` (the datasheet's curves from a sign-off run's folders).

`make signoff` runs the whole sign-off and prints `signoff/pending`. The project needs the `signoff` command, which is the sign-off: only a last line of `SIGNOFF PASS` is signed off. While `signoff/pending` holds rows, a run ends in `SIGNOFF OPEN` at best.

One bench at one corner while designing: `signoff sim signoff/rosephase.toml BENCH --corner tt`.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one leaf subcircuit a file (transconductor_core, transconductor_bias, trim_dac, integrator, ripple_loop, comparator, bias, phase_logic), the top level `readout.sp`, the wrapper `transconductor.sp` that joins the transconductor's two leaves, and the co-simulation wrapper of the sequencer |
| `layout/` | the Magic Tcl script that draws `transconductor_core` from the kit's device generators, the script that extracts it flat, the generator of the merged netlist that the readout's benches simulate, and the generator of its picture |
| `rtl/`, `tb/` | `trim_sequencer` in SystemVerilog and its d_cosim wrapper; its Icarus testbench (reset test) and the self-checking logic bench around the model |
| `flow/` | the ORFS configuration, SDC and scripts that route the sequencer on sky130hd and report its violations and slack |
| `model/` | the real-number model (one SystemVerilog module a block, the Verilator host and `run_model.py`), its characterisation decks and script, and the committed fixed lag |
| `benches/` | the signoff benches: plain ngspice decks, the filter model, and the generator of the opened loops for the stability bench |
| `measure/` | the figures that the benches compute in Python (ripple, count error, residual offset, virtual-ground level), the plot of a convert run and the datasheet's curves |
| `blocks/` | characterisation decks of each block, written for tt and run at another corner with `blocks/run_corner.sh blocks/BLOCK/DECK.sp ss`, and the scripts of the crossed-corner and carried-trim runs |
| `signoff/` | `rosephase.toml` (kind models, the whole readout), `transconductor.toml` (kind analog, the drawn core), the locked limits (unchanged copies), and `pending` |
| `doc/` | the datasheet, the drawn core, design notes, the design review table, attempts at missed rows, and the results of the design-review make targets |
| `tests/` | pytest tests, their cases, and the planted faults |

`make build` routes the sequencer and compiles its gate-level co-simulation, builds the model and the logic bench with Verilator, writes the opened loops of the stability bench and draws the core into `build/layout/transconductor_core.gds`; Magic's full DRC runs in the same script and a fault stops the build. Magic then extracts a flat copy of the core, and `layout/reduce_netlist.py` merges its parallel fingers into devices with `m=N` and `mult=N` and keeps every capacitor, summed between each pair of nets (`build/layout/transconductor_core.reduced.spice`, 32 devices against Magic's 363). `signoff/rosephase.toml` names that netlist in the core's `extracted` key, and signoff matches it against the schematic before any bench uses it.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| trim | whole readout from reset, ripple loop off, references held so CH1 stays static; the residual comes from the integrator slope before and after a 1 mV input step 3 us after trim_done | offset_mv, done_periods, trim_code, vg_cm_min, vg_cm_max, and vg_cm_linear_min and _max while the integrator integrates within its linear range |
| ripple | whole readout, 16 mV, filter signal off, 80 periods; second difference of outp - outn at every CH1 edge in periods 72 to 80, failed when the integrator leaves plus or minus 1 V or the edges are irregular; the same second difference of what the half-period slopes leave after the part that follows the chopper | ripple_mv, ripple_floor_mv |
| convert | whole readout, 16 mV, filter on, 137 periods; bits of periods 72 to 135 against 64 mu(phi); the spread of the integrator's step over a period among periods of one bit; the count with the integrator's end states taken out | count_error, power_mw, step_scatter_mv, count_error_balance |
| convert_reversed | as convert with pol high from reset, at ff_hot where mu is 0.79; the host's count is of bitstream xor pol | count_error |
| lag, lag_spread, psrr, noise | bias, transconductor with CH1 static, trim DAC at the code a SAR search in the deck finds for +16 mV, integrator held by a slow differential servo; lag from the pins, lag_spread from the filter EMF less the fixed lag of tt at 27 C, psrr from 0.5 Hz to 500 kHz, noise from `.noise` without the filter's own 2 x 10 kOhm | lag_deg, lag_spread_mdeg, psrr_db, noise_nv_rthz |
| chopper_skew | phase_logic alone with the CH1 and CH3 gates and wire on chp and chn; drive_out against each chopper edge, both edges, pol low and high | chopper_skew_ps, chopper_cross_ps |
| stability | loop gains of the integrator and its CMFB, opened at their gates among the readout's own blocks with the ripple loop in fast mode (the integrator in slow mode as well), of the ripple OTA, its CMFB and its summing-node common-mode loop, and of the transconductor CMFB | seven phase margins |
| startup | bias from a 10 us supply ramp | start_us |
| model (command) | every block characterised at the corner by `model/characterise.py` (seven short decks on the netlist that signoff gives it), then the model's 1 s conversion in two opposite-polarity halves, 32 periods dropped after the toggle, noise off, then four seeded conversions with noise on | phase_error_mdeg, phase_noise_mdeg_rms, resolution_mk, ripple_conversion_mv, and every parameter as model_NAME |
| agreement (command) | the same characterisation, the model's 80 periods, and the ripple bench's own deck and measure at the same corner | ripple_model_mv, ripple_transistor_mv, ripple_agreement |
| logic (command, no corners) | the sequencer's Icarus reset test on the RTL and on the routed netlist, and the self-checking bench around the model: reset in mid-run, pol toggled in each of the 16 clock phases, rrl_en changed in mid-run, trims at and beyond both ends of the span | reset_unknowns, failures |
| flow (command, no corners) | the routed sequencer from `make build`: the router's DRC report, and OpenSTA on the final database with its SPEF at the slow and fast corners with a 5 % derate | route_violations, setup and hold slack at slow and fast |
| lag (transconductor.toml) | the lag bench on the extracted core alone, every other block from its schematic | lag_deg |

The filter model is a bench element. A tank tuned to 30 kHz picks the fundamental out of drive_out, and its capacitor voltage and inductor current give sin and cos, which are mixed to the phase -s sqrt(pi f / D(T)) of the temperature. So the signal's start, sign and phase all come from the heater drive, and the 16 mV offset and the 10 kOhm per side are present from t = 0. Its common mode is vdd/8, where the PMOS input pair has headroom at ss_cold.

The clock feeds only the sequencer's input bridge. It is a sine through 100 Ohm that crosses half supply at the host's edge times, and a triangle source in the bench places a time point 1 ns after each crossing, where the bridge takes the edge (`benches/host_clock.inc`). drive_in, ref0 and ref1 come through kit buffers with 1 ns edges, and rst_n, pol and rrl_en straight from the host's levels. Every whole-readout deck runs with device bypass off and `reltol=2e-3`, and the trim deck at `reltol=1e-3`, where the comparator's latched decisions in the SAR hold (`benches/readout_bench.inc`); `make solver-floor` compares each with tighter settings. Steps are up to 1 us long (250 ns in the trim bench, whose slope windows are 1 us long).

Design-review runs, each a make target that writes its results into `doc/`, failures too: `trim-sweep`, `mismatch-ripple`, `ripple-hot`, `crossed-corners` (each block's short decks at the crossed corners, and the benches with rows at ss_cold with 1.98 V and ff_hot with 1.62 V), `retrim-temperature` (the whole readout trimmed at one end of the temperature range and run at the other), `noise-shares` (each device's share of the input noise, schematic), `dead-pol` (the reversed conversion with a deliberate dead-pol patch) `fixed-lag` (the committed fixed lag of the lag_spread bench) and `pol-toggle` (pol toggled by the host inside one whole-circuit conversion at tt).

## Benchmark

| What | Figure | How it was measured |
|---|---|---|
| CPU time a drive period, old and new deck side by side | 9.8 s and 6.3 s, 1.55 times less | 20 periods of convert at tt, the deck of the first landing and the new one run at the same time on a loaded machine, schematic core |
| trim run with the drawn core | 45 s extracted against 23 s schematic | `signoff sim signoff/rosephase.toml trim --corner tt --samples 0 --at vos_mv=16`, with and without `--schematic`, side by side, before the layout key landed |
| model against transistors, wall time a drive period | model 31 us (0.92 s for the 30,000 periods of a 1 s conversion, noise off); transistor ripple deck 11.8 s (944 s for 80 periods, about 354,000 s a simulated second) | the CI run of 6970c9a at tt, model bench and agreement bench, under the full CI load |
| characterisation of the model's parameters | 59 to 81 CPU seconds a corner | the same run's model benches (characterise_cpu_s) |
| longest bench under the full CI load | convert at ss_cold, 31 of its 70 min, and convert at tt and ff_hot and convert_reversed at ff_hot, 30 each, all over a third of their limit (pending, ci_time); agreement 19 of its 60; ripple at ff_hot 16 of its 60; model 2 of its 8; stability at most 79 s a run | the CI run of b5fdd68, from the times of each run's files |
| CI wall time on a clean clone | 64 min 16 s on 8 cores | the CI run of b5fdd68, with a two-core schematic trim run beside it for its first 13 minutes (6970c9a took 49 min 25 s alone) |
| CPU time of the whole run | 372 CPU minutes, about 186 minutes on 2 cores | user and system time of the run of b5fdd68, halved for 2 cores; the run of 6970c9a took 281 and the run of 6632c00 193 |

CI misses its 30-minute aim on 8 cores, and on a 2-core machine it would pass the 120-minute limit (`signoff/pending`, ci_time). Since 6970c9a the whole-readout decks run with device bypass off, and the stability bench solves four operating points of the whole front end in each of its nine runs. The agreement bench's three 80-period transistor runs (about 45 CPU minutes, the same deck as the ripple bench), the model's characterisation at three corners and under the planted fault, and the flow in the build came on top of the 193 CPU minutes of the last landing, of which 69 trim runs and the four 160-period conversions are the largest shares.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the sign-off (installed on the machine) |
| ngspice 45 | every simulation, with d_cosim running Icarus for the sequencer |
| Icarus Verilog 13 | the sequencer's reset test and its co-simulation, RTL and routed netlist |
| Verilator 5 | the real-number model and the logic bench around it |
| OpenROAD flow scripts (Yosys, OpenROAD) | the sequencer on sky130hd, and the timing report of the flow bench |
| Magic 8.3 | the drawn core, from the kit's device generators, with its full DRC |
| KLayout's Python module | the picture of the layout |
| Python 3 with NumPy, pytest, matplotlib | measurements, tests, plots |

The thesis that the design starts from is "A Phase-Domain Readout for Thermal-Diffusivity Based Temperature Sensors" (T. Kaur, MSc thesis, Delft University of Technology, 2024), in particular sections 2.4 and 2.5 on offset and the ripple-reduction loop.
