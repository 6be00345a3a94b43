* pll_swallow: pulse-swallow counter behind pll_div23. FB period = N periods of the prescaler's input clock,
* N = 2P + S, N = 10..16, NDIV[4:0] = {P[3:0], S}: NDIV0 = S, NDIV1..NDIV4 = P0..P3.
*
* A 4-bit Johnson (twisted-ring) counter J3..J0, clocked by CK23 rising, counts P prescaler cycles. Its terminal
* state T = 0000 (J3 = J0 = 0, an adjacent pair: decoded without a hazard) reloads it with the first state of a run
* of P states that ends at T:
*   P = 5: 1111   P = 6: 0111   P = 7: 0011   P = 8: 0001 (the plain Johnson successor)
*   T   = /J3 /J0
*   J0' = /J3 + J1 /J2              (the J1 /J2 term makes the counter self-correcting for P = 8)
*   J1' = J0 + T /P3 = J0 + /J3 /P3 (the /J0 of T is absorbed by the J0 term)
*   J2' = J1 + T c2,  c2 = (P = 5 or 6) = NOR(P3, P1 P0)
*   J3' = J2 + T c3,  c3 = (P = 5)      = P0 /P1
* Outside T the plain Johnson shift runs (J1 = 0 and J2 = 0 in T, so the T terms are the whole reload).
* NDIV enters only through the T terms and the MC flop, so the whole NDIV word is sampled at one CK23 edge, the
* reload edge that ends T (DR-6): a change in mid-count takes effect at the next counter run. NDIV3 (P2) is not
* needed to tell 5..8 apart and is left unused.
* Every one of the 16 start states joins the P-cycle for each P in 5..8 (checked by enumeration).
* MC = S & T registered at the CK23 edge that ends T (the reload edge): when S = 1 the prescaler divides by 3 in
* the first cycle of each run and by 2 in the other P - 1, so the FB period is 3S + 2(P - S) = 2P + S input periods.
* FB = J1 buffered: high for 2..4 prescaler cycles (4..8 input periods), low for at least 3 cycles (6 input
* periods): >= 3 ns high and low up to 1.3 GHz in. FB rises at the reload edge for P = 5..7 and one prescaler
* cycle (2 input periods) later for P = 8, so the one FB period that straddles a change of N to or from 16 is
* 2 input periods short or long; the counter's runs themselves are exact.
* TSPC flops (clocked-PMOS gate stage, precharged N stage, clocked-N output stage); each registers the value of
* its first-stage complex gate. Stored polarities: A0 = /J0, J1, A2 = /J2, J3; I0 = J0 and I3 = /J3 by inverters.
* The clock never stops in use, so every dynamic node is refreshed each CK23 period (2 or 3 input periods).
* Sizes: L = 0.13 um; N 0.3 um (one more 0.15 um per series device above two), P stacks 0.6-0.8 um so that a
* 4-high P stack lifts its node within the shortest CK23 low time (one input period, 770 ps at 1.3 GHz); from
* docs/tables/delay_tt.txt (2x row: ~50 ps into 5 fF). 91 devices.
.subckt pll_swallow CK23 NDIV0 NDIV1 NDIV2 NDIV3 NDIV4 FB MC VDD VSS

* --- decode of P (static; read only in T)
* c2 = NOR(P3, P1 & P0) = NOR(NDIV4, NDIV2 & NDIV1)
XPc2a pc2 NDIV4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ static control, speed irrelevant: small
XPc2b C2 NDIV2 pc2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ small
XPc2c C2 NDIV1 pc2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ small
XNc2a C2 NDIV4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ minimum
XNc2b C2 NDIV2 nc2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ minimum
XNc2c nc2 NDIV1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum
* c3b = NOT(P0 & /P1) = NAND(NDIV1, P1B)
XPp1 P1B NDIV2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ static inverter: minimum
XNp1 P1B NDIV2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ minimum
XPc3a C3B NDIV1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ static NAND: small
XPc3b C3B P1B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ small
XNc3a C3B NDIV1 nc3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum
XNc3b nc3 P1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ minimum

* --- flop 0: A0 <= /J0' = NOT(/J3 + J1 & /J2) = NOT(I3 + J1 & A2)
XP0a p0a I3 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u      $ 3-high P stack (I3, J1|A2, clock): 0.8 um
XP0b p0b J1 p0a VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u       $ same stack
XP0c p0b A2 p0a VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u       $ same stack
XP0d X0 CK23 p0b VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u      $ clock device next to X0
XN0a X0 I3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        $ single device: 2x row
XN0b X0 J1 n0a VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u        $ 2-high stack: wider
XN0c n0a A2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u       $ 2-high stack: wider
XP0e Y0 CK23 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u      $ precharge: half a CK23 period
XN0e Y0 X0 n0e VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ fast evaluation: short output dip
XN0f n0e CK23 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ same as its stack partner
XP0g A0 Y0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u        $ fan-out: flops 1, 2, MC gate, inverter I0 (~5 fF)
XN0g A0 CK23 n0g VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u      $ weaker than the P: held-high dip
XN0h n0g Y0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ same as its stack partner

* --- flop 1: J1 <= NOT(/J0 & (J3 + /c1)) = NOT(A0 & (J3 + P3)),  P3 = NDIV4
XP1a p1a A0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u      $ A0 branch: 2-high with the clock device
XP1b p1b NDIV4 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u    $ static P3 at the rail
XP1c p1a J3 p1b VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u       $ 3-high branch (P3, J3, clock)
XP1d X1 CK23 p1a VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u      $ clock device next to X1
XN1a X1 A0 n1a VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u        $ 2-high stack
XN1b n1a J3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u       $ 2-high stack
XN1c n1a NDIV4 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u    $ static P3
XP1e Y1 CK23 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u      $ precharge
XN1e Y1 X1 n1e VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ fast evaluation
XN1f n1e CK23 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ same as its stack partner
XP1g J1 Y1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u        $ fan-out: flops 0, 2, FB buffer (~5 fF)
XN1g J1 CK23 n1g VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u      $ weaker than the P
XN1h n1g Y1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ same as its stack partner

* --- flop 2: A2 <= /J2' = NOT(J1 + /J3 & /J0 & c2) = NOT(J1 + I3 & A0 & C2)
XP2a p2a I3 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u      $ 3-high P stack (I3|A0|C2, J1, clock)
XP2b p2a A0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u      $ same stack
XP2c p2a C2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u      $ same stack
XP2d p2b J1 p2a VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u       $ same stack
XP2e X2 CK23 p2b VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u      $ clock device next to X2
XN2a X2 J1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        $ single device
XN2b X2 I3 n2a VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u       $ 3-high stack: 1.5x
XN2c n2a A0 n2b VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u      $ 3-high stack
XN2d n2b C2 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u      $ static c2 at the rail
XP2f Y2 CK23 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u      $ precharge
XN2f Y2 X2 n2f VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ fast evaluation
XN2g n2f CK23 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ same as its stack partner
XP2h A2 Y2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ fan-out: flops 0 and 3 (~3 fF)
XN2h A2 CK23 n2h VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u      $ weaker than the P
XN2i n2h Y2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ same as its stack partner

* --- flop 3: J3 <= NOT(/J2 & (J3 + J0 + /c3)) = NOT(A2 & (J3 + I0 + C3B))
XP3a p3a A2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u      $ A2 branch: 2-high with the clock device
XP3b p3b C3B VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u      $ static c3b at the rail; 4-high branch
XP3c p3c I0 p3b VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u       $ 4-high branch (C3B, I0, J3, clock)
XP3d p3a J3 p3c VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u       $ 4-high branch
XP3e X3 CK23 p3a VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u      $ clock device next to X3
XN3a X3 A2 n3a VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u        $ 2-high stack
XN3b n3a J3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u       $ 2-high stack
XN3c n3a I0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u       $ 2-high stack
XN3d n3a C3B VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u      $ static c3b
XP3f Y3 CK23 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u      $ precharge
XN3f Y3 X3 n3f VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ fast evaluation
XN3g n3f CK23 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ same as its stack partner
XP3h J3 Y3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u        $ fan-out: flops 1, 3 and inverter I3 (~4 fF)
XN3h J3 CK23 n3h VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u      $ weaker than the P
XN3i n3h Y3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ same as its stack partner

* --- complements: I0 = J0, I3 = /J3
XPi0 I0 A0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u        $ 2x inverter: one flop input, ~2 fF
XNi0 I0 A0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        $ 2x inverter
XPi3 I3 J3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u        $ 2x inverter: flops 0, 2 and the MC gate, ~4 fF
XNi3 I3 J3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        $ 2x inverter

* --- MC flop: MCR <= NAND(S, /J3, /J0) = NAND(NDIV0, I3, A0), MC = NOT(MCR). S is sampled at the same CK23 edge
* that reloads P (the edge ending T), and the prescaler divides by 3 in the first cycle of the new run: the whole
* of NDIV is read at that one edge.
XPm1 pm1 NDIV0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ three parallel P in series with the clock device
XPm2 pm1 I3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u       $ same
XPm3 pm1 A0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u       $ same
XPm4 XM CK23 pm1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u      $ clock device next to XM
XNm1 XM NDIV0 nm1 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u    $ 3-high stack: 1.5x
XNm2 nm1 I3 nm2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u      $ 3-high stack
XNm3 nm2 A0 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u      $ 3-high stack
XPm5 YM CK23 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u      $ precharge
XNm5 YM XM nm5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ fast evaluation
XNm6 nm5 CK23 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ same as its stack partner
XPm7 MCR YM VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ load is one inverter
XNm7 MCR CK23 nm7 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ weaker than the P
XNm8 nm7 YM VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ same as its stack partner
XPm9 MC MCR VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u       $ drives 1 um + 0.6 um gates in the prescaler (~3 fF)
XNm9 MC MCR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ 2x inverter

* --- FB = J1 through two inverters: full swing into the PFD and the bridge (~10 fF), and the held node J1 is
* never loaded by the outside wire
XPf1 FBB J1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u       $ 2x inverter, ~2 fF next stage
XNf1 FBB J1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ 2x inverter
XPf2 FB FBB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u       $ 4x: ~60 ps edges into 10-15 fF
XNf2 FB FBB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u       $ 4x

* wire load (estimate)
Cw_CK23 CK23 VSS 2.5f
* wire load (estimate)
Cw_A0 A0 VSS 1.0f
* wire load (estimate)
Cw_J1 J1 VSS 1.0f
* wire load (estimate)
Cw_J3 J3 VSS 1.0f
* wire load (estimate)
Cw_MC MC VSS 1.0f
* wire load (estimate)
Cw_FB FB VSS 1.5f
.ends pll_swallow
