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
 clk, rst_n --> trim_sequencer (RTL, co-simulated) --> trim code, resets, fast mode, comparator strobe
```

The transconductor's core (pair, folding branches, aux pair, CMFB sense and CH1) is drawn in layout and every bench simulates its extracted netlist; ``doc/layout.rst`` describes it.

## Results

Every figure in the first table comes from `.ci/run` on a clean clone of commit 6a12601 on 2026-12-20, whose `signoff run` ended in SIGNOFF OPEN (earlier clean-clone runs of commits 164749b and 10845e3 gave the same figures) (every failing item is in `signoff/pending`). All figures are from the schematic, since no block is drawn yet. The limits are the specification's. Power at ss_cold and ff_hot is printed by the convert bench but judged at tt only, so it stands in parentheses.

| Row | Limit | tt | ss_cold (1.62 V, -40 C) | ff_hot (1.98 V, 125 C) | Status |
|---|---|---|---|---|---|
| offset, -16 / 0 / +16 mV injected (mV) | within 1 | 0.278 / 0.261 / 0.258 | -0.329 / 0.230 / -0.155 | -0.120 / 0.319 / -0.530 | met |
| offset_mismatch, 20 samples x 3 offsets (mV) | within 1 | -0.529 to 0.622 | | | met |
| trim_time (drive periods) | at most 8 | 3.21 | 3.21 | 3.21 | met |
| ripple, periods 72 to 80 (mV pp) | under 60 | 1.71 | 4.05 | 10.07 | met |
| ripple_stretch (mV pp) | under 20 | 1.71 | 4.05 | 10.07 | met (stretch) |
| lag at 30 kHz, at -40 / 27 / 125 C (deg) | under 0.15 | 0.0142 / 0.0145 / 0.0144 | 0.0245 / 0.0194 / 0.0180 | 0.0115 / 0.0119 / 0.0119 | met |
| psrr, worst of 20 samples (dB) | at least 60 | 65.3 | 50.0 | 67.3 | missed at ss_cold (pending) |
| power, heater excluded (mW) | at most 2.4 | 1.136 | (0.717) | (1.837) | met at tt |
| function_typical, count error (counts) | within 3 | 0.30 (33 of 32.70) | | | met |
| function, count error (counts) | within 3 | 0.30 | -0.13 (20 of 20.13) | 0.16 (51 of 50.84) | met |
| function_reversed (project row), pol high (counts) | within 3 | 0.30 | | | met |
| integrator phase margin, worst of three temperatures (deg) | at least 45 | 54.7 | 60.0 | 49.6 | met |
| integrator CMFB phase margin (deg) | at least 45 | 70.3 | 76.4 | 63.3 | met |
| ripple OTA phase margin (deg) | at least 45 | 110.7 | 116.0 | 109.5 | met |
| ripple OTA CMFB phase margin (deg) | at least 45 | 94.5 | 95.9 | 94.0 | met |
| transconductor CMFB phase margin (deg) | at least 45 | 77.3 | 78.5 | 76.0 | met |
| bias start-up, from the start of the ramp (us) | at most 20 | 7.24 | 8.11 | 6.56 | met |
| phase_error, model_agreement, logic and flow rows | | | | | not built (pending) |

The planted start-up fault (`tests/faults/bias_startup_slip.patch`) is caught by `bias_startup` at every corner (60 us, the bias never starts).

Design-review runs, each from its make target on the same design (schematic):

| Run | Result |
|---|---|
| `make trim-sweep`, +15 to +17 mV in 0.25 mV steps | residual -0.41 to +0.35 mV at ss_cold and -0.53 to +0.52 mV at ff_hot |
| `make mismatch-ripple`, 20 samples at tt | 1.4 to 14.4 mV pp |
| `make ripple-hot`, ripple loop alone at ff_hot for 100 ms | summing nodes held between 0.2667 and 0.2672 V |

## Using it

Two commands do all the set-up on a fresh machine with the tools of the `chip` image (ngspice 45 with d_cosim and Icarus, the `signoff` command, the SKY130 PDK under `$PDK_ROOT`):

| Command | What it does |
|---|---|
| `make setup sim` | installs the Python packages, then runs the whole circuit at tt for 160 drive periods and writes `doc/convert_tt.png` (integrator output and bitstream) |
| `make setup test` | installs the Python packages, then passes the tests: the sequencer's Icarus testbench and the measurement code's pytest tests |

`make signoff` runs the whole sign-off and prints `signoff/pending`. The project needs the `signoff` command, which is the sign-off: only a last line of `SIGNOFF PASS` is signed off. While `signoff/pending` holds rows, a run ends in `SIGNOFF OPEN` at best.

One bench at one corner while designing: `signoff sim signoff/rosephase.toml BENCH --corner tt`.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one leaf subcircuit a file (transconductor_core, transconductor_bias, trim_dac, integrator, ripple_loop, comparator, bias, phase_logic), the top level `readout.sp`, the wrapper `transconductor.sp` that joins the transconductor's two leaves, and the co-simulation wrapper of the sequencer |
| `layout/` | the Magic Tcl script that draws `transconductor_core` from the kit's device generators, and the generator of its picture |
| `rtl/`, `tb/` | `trim_sequencer` in SystemVerilog, its d_cosim wrapper, and its Icarus testbench |
| `benches/` | the signoff benches: plain ngspice decks, the filter model, and the generator of the opened loops for the stability bench |
| `measure/` | the figures that the benches compute in Python (ripple, count error, residual offset, virtual-ground level) and the plot of a convert run |
| `blocks/` | characterisation decks of each block, written for tt and run at another corner with `blocks/run_corner.sh blocks/BLOCK/DECK.sp ss`, and the scripts of the crossed-corner and carried-trim runs |
| `signoff/` | `rosephase.toml` (kind models, the whole readout), `transconductor.toml` (kind analog, the drawn core), the locked limits (unchanged copies), and `pending` |
| `doc/` | the drawn core, design notes, the design review table, attempts at missed rows, and the results of the design-review make targets |
| `tests/` | pytest tests, their cases, and the planted faults |

`make build` compiles the sequencer, writes the opened loops of the stability bench and draws the core into `build/layout/transconductor_core.gds`; Magic's full DRC runs in the same script and a fault stops the build.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| trim | whole readout from reset, ripple loop off, references held so CH1 stays static; the residual comes from the integrator slope before and after a 1 mV input step 3 us after trim_done | offset_mv, done_periods, trim_code, vg_cm_min, vg_cm_max, and vg_cm_linear_min and _max while the integrator integrates within its linear range |
| ripple | whole readout, 16 mV, filter signal off, 80 periods; second difference of outp - outn at every CH1 edge in periods 72 to 80, failed when the integrator leaves plus or minus 1 V or the edges are irregular | ripple_mv |
| convert | whole readout, 16 mV, filter on, 160 periods; bits of periods 96 to 159 against 64 mu(phi) | count_error, power_mw |
| convert_reversed | as convert with pol high from reset, at ff_hot where mu is 0.79; the host's count is of bitstream xor pol | count_error |
| lag, lag_spread, psrr, noise | bias, transconductor with CH1 static, trim DAC at the code a SAR search in the deck finds for +16 mV, integrator held by a slow differential servo; lag from the pins, lag_spread from the filter EMF less the fixed lag of tt at 27 C, psrr from 0.5 Hz to 500 kHz, noise from `.noise` without the filter's own 2 x 10 kOhm | lag_deg, lag_spread_mdeg, psrr_db, noise_nv_rthz |
| chopper_skew | phase_logic alone with the CH1 and CH3 gates and wire on chp and chn; drive_out against each chopper edge, both edges, pol low and high | chopper_skew_ps, chopper_cross_ps |
| stability | loop gain of the integrator, its CMFB, the ripple OTA, its CMFB, the ripple loop's summing-node common-mode loop and the transconductor CMFB | six phase margins |
| startup | bias from a 10 us supply ramp | start_us |
| lag (transconductor.toml) | the lag bench on the extracted core alone, every other block from its schematic | lag_deg |

The filter model is a bench element. A tank tuned to 30 kHz picks the fundamental out of drive_out, and its capacitor voltage and inductor current give sin and cos, which are mixed to the phase -s sqrt(pi f / D(T)) of the temperature. So the signal's start, sign and phase all come from the heater drive, and the 16 mV offset and the 10 kOhm per side are present from t = 0. Its common mode is vdd/8, where the PMOS input pair has headroom at ss_cold.

The clock reaches the readout through 100 Ohm from a source with 100 ns edges, since it feeds only the sequencer's input bridge and 1 ns edges cost most of the time points. Every other input comes through a kit buffer with 1 ns edges. The convert benches run with `reltol=5e-3` and a 1 us maximum step, the others at ngspice's default tolerances, and every whole-circuit deck with device bypass.

Design-review runs, each a make target that writes its results into `doc/`, failures too: `trim-sweep`, `mismatch-ripple`, `ripple-hot`, `crossed-corners` (each block's short decks at the crossed corners, and the benches with rows at ss_cold with 1.98 V and ff_hot with 1.62 V), `retrim-temperature` (the whole readout trimmed at one end of the temperature range and run at the other), `noise-shares` (each device's share of the input noise, schematic), `dead-pol` (the reversed conversion with a deliberate dead-pol patch) and `fixed-lag` (the committed fixed lag of the lag_spread bench).

## Benchmark

| What | Figure | How it was measured |
|---|---|---|
| whole-circuit deck at tt, seconds per drive period | 3.6 s | `signoff sim signoff/rosephase.toml convert --corner tt`: 572 s for 160 periods, one core, with reltol 2e-3 |
| the same under the full CI load | about 7 s | the convert runs took about 20 minutes each inside the CI run, sharing 8 cores with the other benches |
| CI wall time | 19 min 37 s to 25 min 22 s, 20 min 37 s in the final run | `.ci/run` on three clean clones, 8 cores (the longest shared the machine with two profiling runs of ngspice) |
| longest single bench | convert, 9.5 min alone at tt | the same `signoff sim` run |

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the sign-off (installed on the machine) |
| ngspice 45 | every simulation, with d_cosim running Icarus for the sequencer |
| Icarus Verilog 13 | the sequencer's testbench and its co-simulation |
| Magic 8.3 | the drawn core, from the kit's device generators, with its full DRC |
| KLayout's Python module | the picture of the layout |
| Python 3 with NumPy, pytest, matplotlib | measurements, tests, plots |

The thesis that the design starts from is "A Phase-Domain Readout for Thermal-Diffusivity Based Temperature Sensors" (T. Kaur, MSc thesis, Delft University of Technology, 2024), in particular sections 2.4 and 2.5 on offset and the ripple-reduction loop.
