Drawn transconductor core
=========================

The transconductor is split in two leaves. ``transconductor_core`` holds every device whose matching or parasitics set the offset, the supply rejection or the lag: the input pair and its tail, the folding sinks with their degeneration, both cascode pairs, the top sources, the aux pair with its tails and degeneration, the CMFB sense pairs and their tails, and CH1. It is drawn by ``layout/transconductor_core.tcl``. ``transconductor_bias`` keeps the bias diodes, the cascode-gate references, the CMFB reference divider and the CMFB loads as a schematic. ``spice/transconductor.sp`` joins the two with the ports the rest of the readout has always used, so the benches did not change.

.. image:: transconductor_core.png
   :width: 60%

The picture is made by ``layout/plot_layout.py`` from the GDS (``make doc/transconductor_core.png``). The cell is 112 by 282 um, 31,700 um2 as signoff measures it, with the NMOS rows (sink degeneration, sinks, NMOS cascodes, CH1, CMFB sense and tails) at the bottom and the PMOS rows (input pair, aux pair, tail, top sources, aux tails, CMFB top sources, PMOS cascodes) above.

How it is drawn
---------------

The script places transistors with the kit's generator (``magic::gencell sky130::sky130_fd_pr__nfet_01v8`` and ``pfet_01v8``, gate contacts at both ends) and resistors with ``sky130_fd_pr__res_high_po_0p35``. It has no router. Every device sits in a row of devices of one width and length, and the wiring follows one pattern in every row:

- each source or drain stripe of metal1 takes a via to a metal2 track that runs across the row over the diffusion, one track per net in that row;
- the gate pads are strapped above and below the fingers and joined at the side, and the strap drops to a metal2 track under the row, one per gate net;
- every track runs out to its net's metal3 column at the side of the cell, with the a-side nets on the left and their b-side twins at the mirrored place on the right, so both halves of each pair see the same wire.

The script stops with an error when two nets would share a track level where their tracks overlap, and it runs Magic's full DRC before it finishes.

Matching structures:

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - input pair
     - common centroid, two rows of A B and B A, with a dummy finger at each end of both rows, in its own n-well on the tail node
   * - aux pair
     - A, B B, A in one row, each half in an n-well on its own source, with its own well tap
   * - folding sinks
     - A B B A, one row
   * - NMOS and PMOS cascodes
     - A B A B A B
   * - top sources, aux tails, CMFB top sources
     - A B B A
   * - tail
     - two rows of two units
   * - CH1
     - the four switches in one row, the chp pair outside and the chn pair inside, a grounded dummy at each end
   * - sink degeneration
     - two arrays of 35 res_high_po units, A beside B

Substrate tap bars run under every NMOS row, and every PMOS row has an n-tap bar in its well. Tap bars under the wide PMOS rows span the whole well, because Magic's latch-up rule (LU.3) wants an n-tap within 15 um of every p-diffusion.

The extracted netlist
---------------------

Magic's extraction holds 363 devices against the schematic's 30. Each finger of a generated device comes out as a transistor of its own, with the finger's width and no ``mult``, and the drawn finger widths are wider than the schematic's units where that saved fingers (the input pair is drawn with 10 um fingers where the schematic has 5 um units). LVS compares the total width of parallel devices, so both views match.

The readout's benches do not simulate that netlist as it is. ``make build`` extracts a flat copy of the core with Magic (``layout/extract_core.tcl``, capacitance only), and ``layout/reduce_netlist.py`` merges every group of fingers with the same model, size, gate, body and channel nets into one device with ``m=N`` and ``mult=N``, with the junction areas and perimeters of the group summed and written per unit. Every capacitor is kept, and the capacitors between the same two nets are summed into one. The result has 32 devices and 226 capacitors. A pytest case compares each net's total capacitance and each group's total width with Magic's netlist, and ``signoff/rosephase.toml`` names the merged netlist in the core's ``extracted`` key, so signoff matches it against the schematic before it simulates it. The flat copy matters: extracted with the generated devices as subcells, Magic found 2.41 pF against 2.73 pF flat, because the couplings between subcells and the wiring over them were lost.

In a mismatch run each merged device takes one draw with the sigma of N units, where the extracted fingers took N draws with the sigma of one unit each. Both give the same spread, but not the same samples, so the offset and psrr samples of the merged netlist differ from those of the finger-by-finger netlist of earlier runs. The schematic reaches the same spread by giving ``mult=N`` to its multiplied devices. ``signoff/transconductor.toml`` still simulates Magic's own extraction finger by finger for its lag row, which gives a check of the merged netlist: both lag rows read the same figures.

Checks and figures
------------------

``signoff run signoff/transconductor.toml`` runs KLayout's DRC on one thread and Magic's full rules, LVS with netgen, the extraction, and the lag row on the extracted core alone (every other block from its schematic). ``signoff/rosephase.toml`` names the same GDS and the merged netlist in a ``[[cell]]`` entry, so every bench of the whole readout simulates the extracted core.

The planted layout fault
------------------------

``tests/faults/core_sink_swap.patch`` ties the source of one b-side sink unit to the a-side degeneration, a wiring slip inside the common-centroid row. The fault entry in ``signoff/transconductor.toml`` rebuilds the layout with the patch and expects LVS to fail.
