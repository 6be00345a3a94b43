* pll_div23: TSPC 2/3 dual-modulus prescaler. MC = 1 divides CK by 3, MC = 0 by 2.
*
* Two positive-edge TSPC flops (Yuan-Svensson: clocked-PMOS gate stage, precharged N stage, clocked-N output
* stage; each registers the value of its first-stage gate):
*   FF1: Q1 <= NOR(Q1, Q2 & MC)      (the gate is merged into FF1's first stage)
*   FF2: Q2B <= NOT(Q1), Q2 = NOT(Q2B)
* MC = 0: Q1 toggles (divide by 2). MC = 1: (Q1,Q2) runs 10 -> 01 -> 00 -> 10 (divide by 3). Every start state
* falls into the cycle within two CK edges.
* MC is read at a single CK rising edge of each prescaler cycle, the one that ends the state Q2 = 1, which is two
* CK periods after the CK23 rising edge that opens the cycle. The swallow counter, clocked by CK23 rising, sets MC
* within one CK23 clock-to-output delay of that edge, so a change of MC takes effect cleanly in the cycle that
* follows that CK23 edge (setup window: 2 CK periods minus the CK-to-CK23-to-MC delay; hold: the next change
* comes a whole cycle later).
* CK23 = Q1 buffered: it rises at the start of each prescaler cycle (high for one CK period, low for 1 or 2).
* Sizes: L = 0.13 um throughout (speed); widths from docs/tables/delay_tt.txt so that each stage settles in well
* under half a CK period at 1.3 GHz (385 ps), with the slow corner (ss, 1.14 V, 125 C) at 1.1 GHz in mind.
* 28 devices.
.subckt pll_div23 CK MC CK23 VDD VSS

* --- FF1, first stage: X1 = NOR(Q1, Q2 & MC), transparent while CK is low
XP1a p1a Q2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ 3-high P stack must lift X1 within CK low: 1.0 um each
XP1b p1a MC VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ parallel with Q2's device (Q2 & MC dual)
XP1c p1b Q1 p1a VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ Q1 term of the NOR, same stack width
XP1d X1 CK p1b VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ clock device next to X1: stack nodes isolated from X1 while CK is high
XN1a X1 Q1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u      $ single N pulls X1 low; 0.4 um matches the 3-high P stack
XN1b X1 Q2 n1a VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u      $ 2-high N stack (Q2 & MC): 1.5x width
XN1c n1a MC VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u     $ MC at the rail side: quasi-static input
* --- FF1, second stage: Y1 precharged while CK is low, Y1 = NOT(X1) once CK rises
XP2 Y1 CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u       $ precharge has a whole half period: moderate
XN2a Y1 X1 n1b VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u      $ evaluation is the critical path: fast discharge of Y1 also shortens the output stage's glitch
XN2b n1b CK VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u     $ same as its stack partner
* --- FF1, output stage: Q1 = NOT(Y1) while CK is high, held while CK is low
XP3 Q1 Y1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u       $ drives FF1, FF2 and the CK23 buffer (about 5 fF)
XN3a Q1 CK n1c VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ clock device on the output side keeps n1c off Q1 while held
XN3b n1c Y1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ kept weaker than the P: limits the dip of a held-high Q1 at the clock edge

* --- FF2, first stage: X2 = NOT(Q1)
XP4a p2a Q1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u     $ 2-high P stack, light load (two gates)
XP4b X2 CK p2a VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u      $ clock device next to X2
XN4 X2 Q1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ 2x row of the delay table
* --- FF2, second stage
XP5 Y2 CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ precharge, half a period
XN5a Y2 X2 n2b VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u      $ evaluation: Q2 feeds FF1 within one CK period
XN5b n2b CK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u     $ same as its stack partner
* --- FF2, output stage: Q2B
XP6 Q2B Y2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u      $ load is one inverter
XN6a Q2B CK n2c VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u     $ weaker than the P (held-high dip)
XN6b n2c Y2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u     $ same as its stack partner
* --- Q2 = NOT(Q2B): FF1 needs Q2 true for its N stack (FF2 alone would invert the loop once too often)
XP7 Q2 Q2B VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u      $ drives XP1a (1 um) and XN1b: about 3 fF, 2x-plus inverter
XN7 Q2 Q2B VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u      $ ratio 2:1 for equal edges

* --- CK23 = Q1 through two inverters: keeps the counter's clock load (about 15 fF) off FF1's own feedback
XP8 CKB Q1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u      $ small first stage: 1.3 fF on Q1
XN8 CKB Q1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u      $ 2x inverter of the delay table
XP9 CK23 CKB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u    $ fan-out 2 of the first stage; edges ~60 ps into the counter's clock pins
XN9 CK23 CKB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ 2:1 ratio

* wire load (estimate)
Cw_Q1 Q1 VSS 1.0f
* wire load (estimate)
Cw_Q2 Q2 VSS 0.8f
* wire load (estimate)
Cw_CK CK VSS 1.5f
* wire load (estimate)
Cw_CK23 CK23 VSS 2.5f
.ends pll_div23
