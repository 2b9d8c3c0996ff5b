* a copy of the comparator leaf, which the netlist already holds
.subckt comparator vdda vssa inp inn clk q qb
.ends comparator
