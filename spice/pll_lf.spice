* placeholder
.subckt pll_lf A VDD VSS
R1 A VSS 1k
.ends
