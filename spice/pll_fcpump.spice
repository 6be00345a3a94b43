* placeholder
.subckt pll_fcpump A VDD VSS
R1 A VSS 1k
.ends
