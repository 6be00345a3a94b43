* placeholder
.subckt pll_pfd A VDD VSS
R1 A VSS 1k
.ends
