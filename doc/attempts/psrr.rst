Supply rejection (psrr row)
===========================

The row asks for at least 60 dB of input-referred rejection of the shared supply from DC to 500 kHz, worst of a 20-sample mismatch run at each corner, with the trim DAC at the code that cancels +16 mV. The bench (``benches/psrr.sp``) finds that code with a SAR search on operating points, then takes the ratio of the integrator input current per volt at the input pins to the same current per volt on the supply. Every figure below is from the schematic.

Attempt 1: resistor-string DAC fed from the bias
  The first trim DAC was a 64-tap res_high_po string fed by a PMOS mirror of its bias input. Run: ``signoff sim signoff/rosephase.toml psrr --corner tt --samples 0``. Result: 43.1 dB at tt with no mismatch, flat from DC. The string current followed the supply, and at the +16 mV code that moves the aux input by 16 mV times the relative change.

Attempt 2: current-steering DAC
  The DAC became a binary-weighted PMOS current-steering DAC (for run time, see the design notes). Same run: 61.0 dB at tt with no mismatch. The first whole ``signoff run`` gave a worst of 54.8 dB, at ss_cold sample 19, with 11 of 60 samples under 60 dB (4 at tt, 6 at ss_cold, 1 at ff_hot). Splitting the supply of that sample by block (plain ngspice, whose mismatch draw differs from signoff's) gave 49.9 dB for the DAC's supply alone and 48.8 dB for the transconductor's alone, at DC, in partial cancellation. The DAC's aux difference moved 37.8 mV per volt of supply, which is 13 %/V of its current: its NMOS input mirror runs in weak inversion with its drain on the PMOS reference diode, which follows vdda, so DIBL sets the current.

Attempt 3: long DAC mirror and a gate capacitor
  The DAC's NMOS mirror went from L = 2 to L = 8 um, and a 0.8 pF MIM holds the PMOS reference gate to vdda at high frequency. On the same sample the aux difference fell to 16.1 mV/V. Runs: ``signoff sim signoff/rosephase.toml psrr --corner tt`` (and ss_cold, ff_hot). Result: met at tt (worst 65.3 dB) and ff_hot (worst 67.3 dB), missed at ss_cold with a worst of 50.0 dB and 7 of 20 samples under 60 dB. The trim codes at ss_cold spread from 35 to 60.

Analysis after attempt 3
  With the DAC term reduced, the transconductor's own term remained. A review of that state found that the term is systematic: without mismatch psrr was already 60.0 dB at ss_cold, and 51.1 dB with only the transconductor's supply moving, because the tail, the top sources and the aux tails all followed the supply (the tail by about 39 %/V from 1.62 to 1.72 V), so the main pair's imbalance at the +16 mV code and its aux correction cancelled only in part. The input-pair cascode that the first analysis proposed aims at the wrong term.

Attempt 4: supply-independent bias, reworked transconductor, regulated PMOS reference
  The readout's bias was cascoded (0.3 to 0.6 %/V on every output, ``blocks/bias/supply.sp``), the DAC reference was cascoded, and the transconductor was reworked (PMOS pair, degenerated sinks). With the new bias alone psrr got worse (50.2 dB at ss_cold without mismatch), because the old bias's supply term had cancelled part of the transconductor's. The transconductor's local PMOS reference diode was fed by a plain NMOS whose drain followed vdda, so every PMOS copy moved 3.4 to 6.7 %/V. The reference is now a loop: a common-gate PMOS on vdda/9 holds the reference drain at about the tail-node voltage and drives vbp, so the reference sees the same source-drain swing as its copies and its NMOS keeps a fixed drain. ``blocks/transconductor/op.sp`` gives 1.12, 1.81 and 0.99 %/V for the tail at tt, ss and ff, and at most 1.19 %/V for the aux tails, top sources and sinks. Runs: ``signoff sim signoff/rosephase.toml psrr --corner C --samples 20`` on the schematic. Result: worst 64.05 dB at tt and 61.43 dB at ff_hot (met), 46.43 dB at ss_cold with all 20 samples under 60 dB.

Attempt 5: gate capacitance on the bias lines
  On ss_cold sample 16 (plain ngspice, whose mismatch draw differs from signoff's) the rejection after attempt 4 is 63.0 dB at DC and falls to 52.1 dB at 500 kHz. An ideal 1 nF from vbp to vdda gave 58.3 dB at 500 kHz but left 59.3 dB at 50 kHz. 10 and 30 pF gave 53.2 and 54.5 dB. The same capacitor on vbn, vbnc, npc, vbn0 or cmref changed nothing, so no capacitor was kept.

Analysis after attempt 5
  Splitting the supply on that sample gives 59.6 dB at DC for the transconductor alone, falling to 50.7 dB at 500 kHz, and 69.3 dB for the rest of the readout, in partial cancellation below 1 kHz. The transconductor's 1.33 uA/V of differential current is about 6.6 %/V of the current that the trim cancels, well above what the bias lines now contribute, so the remaining term is inside the drawn core, depends on mismatch and rises with frequency. At ss_cold the core's devices have the least headroom (the worst saturation margin is 20 mV), which fits a term that appears only there. The row stays pending at ss_cold with a best figure of 46.4 dB (schematic); it is met at tt and ff_hot.
