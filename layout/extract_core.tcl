# transconductor_core: Magic's flat capacitance extraction of the drawn GDS
# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/extract_core.tcl
# It writes build/layout/extract/transconductor_core_flat.spice, the input of layout/reduce_netlist.py.
set out build/layout/extract
file mkdir $out

gds read build/layout/transconductor_core.gds
load transconductor_core
select top cell

# The generated devices are subcells. A flat copy gives the couplings between them
# and the wiring above them in one pass.
flatten transconductor_core_flat
load transconductor_core_flat
select top cell

extract path $out
extract all

ext2spice hierarchy off
ext2spice format ngspice
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -p $out -o $out/transconductor_core_flat.spice transconductor_core_flat
quit -noprompt
