* placeholder
.subckt pll_cp A VDD VSS
R1 A VSS 1k
.ends
