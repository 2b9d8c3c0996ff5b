Supply rejection (psrr row)
===========================

The row asks for at least 60 dB of input-referred rejection of the shared supply from DC to 500 kHz, worst of a 20-sample mismatch run at each corner, with the trim DAC at the code that cancels +16 mV. The bench (``benches/psrr.sp``) finds that code with a SAR search on operating points, then takes the ratio of the integrator input current per volt at the input pins to the same current per volt on the supply. Every figure below is from the schematic.

Attempt 1: resistor-string DAC fed from the bias
  The first trim DAC was a 64-tap res_high_po string fed by a PMOS mirror of its bias input. Run: ``signoff sim signoff/rosephase.toml psrr --corner tt --samples 0``. Result: 43.1 dB at tt with no mismatch, flat from DC. The string current followed the supply, and at the +16 mV code that moves the aux input by 16 mV times the relative change.

Attempt 2: current-steering DAC
  The DAC became a binary-weighted PMOS current-steering DAC (for run time, see the design notes). Same run: 61.0 dB at tt with no mismatch. The first whole ``signoff run`` gave a worst of 54.8 dB, at ss_cold sample 19, with 11 of 60 samples under 60 dB (4 at tt, 6 at ss_cold, 1 at ff_hot). Splitting the supply of that sample by block (plain ngspice, whose mismatch draw differs from signoff's) gave 49.9 dB for the DAC's supply alone and 48.8 dB for the transconductor's alone, at DC, in partial cancellation. The DAC's aux difference moved 37.8 mV per volt of supply, which is 13 %/V of its current: its NMOS input mirror runs in weak inversion with its drain on the PMOS reference diode, which follows vdda, so DIBL sets the current.

Attempt 3: long DAC mirror and a gate capacitor
  The DAC's NMOS mirror went from L = 2 to L = 8 um, and a 0.8 pF MIM holds the PMOS reference gate to vdda at high frequency. On the same sample the aux difference fell to 16.1 mV/V. Runs: ``signoff sim signoff/rosephase.toml psrr --corner tt`` (and ss_cold, ff_hot). Result: met at tt (worst 65.3 dB) and ff_hot (worst 67.3 dB), missed at ss_cold with a worst of 50.0 dB and 7 of 20 samples under 60 dB. The trim codes at ss_cold spread from 35 to 60.

Analysis and next step
  With the DAC term reduced, the transconductor's own term remains. Its NMOS input pair is short (L = 0.25 um) and in weak inversion, and its drains sit on the folding nodes, which follow vdda. DIBL then moves each device's current with the supply, and a mismatch in DIBL between the two devices is an input offset that follows the supply. At -40 C the thermal voltage is smallest, so the same DIBL moves the current most, which fits the miss at ss_cold alone. The next fix is an NMOS cascode on each input device, biased from the tail node so that it follows the input common mode, which holds the pair's drain voltage still. The row stays in ``signoff/pending`` with its best figure until then.
