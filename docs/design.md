# Design point and interfaces

The numbers every block is built to, and the ports that join them. The limits are the specification's; the
architecture's budgets and the review's fixes (DR-n) are cited by number. Figures here are design targets worked
by hand from the loop equations below; measured figures live in the datasheet and name their run.

## Loop equations (design targets)

- Reference 50 MHz, N = 10..16, CLKOUT 500..800 MHz. NDIV[4:0] = {P[3:0], S}, P = N >> 1, S = N & 1 (DR-6):
  NDIV0 = S, NDIV1..NDIV4 = P[0..3]. N = 16 is NDIV = 5'b10000.
- Tuning window W = [0.35, 0.80] V of VCTRL. VMID = 0.575 V, VLO = VMID - 0.1 V, VHI = VMID + 0.1 V, each a fixed
  fraction of VDD at 1.2 V (0.396, 0.479, 0.563 of VDD), buffered, source resistance <= 1 kOhm (DR-8).
- V-to-I: I_vi = (VCTRL + V_fl)/R_vi, R_vi = 10 kOhm rppd, so g_vi = 1/R_vi = 100 uS. The floor V_fl/R_vi is built
  from a like rppd resistor and scales with VDD (V_fl = 0.96 VDD, 1.15 V at 1.2 V; DR-3), so I_vi = 150..195 uA
  over W (172 uA at VMID). The current is clamped at its value at VCTRL = 0.80 V + 5% (DR-5).
- The ring runs on a mirrored copy A * I_vi (VBP for its PMOS starving devices, VBN for its NMOS ones); A is the
  ring designer's, since the loop gain does not depend on it.
- k = d ln f / d ln I_vi at the lock point (measured, ring bench); Kvco = k * f * g_vi / I_vi in Hz/V.
- IREF_CP = I_vi / 4 (43 uA at VMID, tt), sourced by pll_vi into an NMOS diode inside pll_cp; pll_fcpump mirrors
  the same diode's gate.
- Pump: Icp = IREF_CP * (25/43) * (6 + TRIM)/10, so Icp = 25 uA at VMID, tt, TRIM = 4 (reset value). M = I_vi/Icp
  = 6.9 at TRIM = 4. TRIM steps are 10% of nominal, 0.6x to 1.3x.
- Loop filter: R = 14 kOhm rppd, C1 = 32 pF, C2 = 1.3 pF cap_cmim (C1/C2 = 25, DR-2). Zero 1/(2 pi R C1) = 0.355 MHz.
- Crossover f_c = k (R/R_vi) f_ref C1/(C1+C2) / (2 pi M) = 1.41 MHz at k = 0.9 (DR-1); PM >= 57 deg with
  e^(-sT/2) and the measured PFD and divider delays.
- Lock aid (DR-7): two counters of length K = 64 (REF and FB), restarted together each round through synchronisers
  of equal latency on both sides. d = the count difference at the first terminal count, in REF periods; one count
  is 1/64 = 1.56% of frequency. |d| <= 1 pumps nothing (so 0.5% never pumps and 3% does); otherwise a packet of
  |d| REF periods of IS into VC (C1's top plate, never through R), capped at 16 periods. With IS = 25 uA (= Icp
  nominal, mirrored from IREF_CP) a packet moves VC by 15.6 mV a count against the 29.5 mV a count needs: 0.53 of
  the error a round. Two quiet rounds (|d| <= 1) hand over to the PFD. A round whose FB terminal count has not come
  within 2K REF periods ends on that time-out as a full-scale "FB slow" round, so a stopped FB clock still ends
  rounds (second review, case 1). K = 64 and IS ~ Icp replace the plan's K = 16 and IS ~ 5 Icp: with K = 16 one
  count is 6.25%, and a one-count dead band would leave a 3% error unpumped.

- Logic (pll_ctrl, first cut): the lock-aid comparator and a register block of band, trim and N. The register block
  is written on the host's strobe (cfg_we's rising edge, reset by rst_n alone), so a write right after reset is
  never lost in the REF domain's reset release; the write re-arms the comparator through a two-flop synchroniser.
  Reset values: N = 16, band 8, trim 4, comparator armed, PRE = 00. In decks it runs as a d_cosim model of the
  Verilated RTL (one input and one output vector) and reaches the core through kit sg13g2_buf_1 cells.

## Ports (each leaf also has VDD VSS, last)

| cell | ports in order | notes |
|---|---|---|
| pll_bias | IB_VI IB_CP VLO VMID VHI VDD VSS | IB_* are 10 uA sinks (NMOS mirror drains) into the user's PMOS diode; taps as above |
| pll_vi | VCTRL IB_VI VBP VBN IREF_CP VDD VSS | VBP, VBN: gate voltages of the ring's starving mirrors; IREF_CP sources I_vi/4 |
| pll_ring | VBP VBN B0 B1 B2 B3 PH VDD VSS | B = 0 is the fastest band; each code adds cap (binary, B3 the MSB) |
| pll_buf | PH CLKOUT CKD VDD VSS | CLKOUT drives 100 fF; CKD is the divider's copy |
| pll_div23 | CK MC CK23 VDD VSS | MC = 1 divides by 3, MC = 0 by 2 |
| pll_swallow | CK23 NDIV0 NDIV1 NDIV2 NDIV3 NDIV4 FB MC VDD VSS | FB period = N CK periods exactly (N = 2P + S) |
| pll_pfd | REF FB PRE UP UPN DN DNN VDD VSS | PRE = 1 holds both flops in reset |
| pll_cp | UP UPN DN DNN IREF_CP IB_CP TRIM0 TRIM1 TRIM2 VCTRL VDD VSS | UP sources into VCTRL, DN sinks |
| pll_fcpump | FCUP FCDN IREF_CP VC VDD VSS | FCUP sources IS = 25 uA into VC, FCDN sinks it |
| pll_lf | VCTRL VC VLO VMID VHI PRE0 PRE1 PRE VDD VSS | {PRE1,PRE0}: 00 free, 01 VLO, 10 VMID, 11 VHI (ties VCTRL and VC); PRE = PRE0 or PRE1 out, to the PFD |

Polarity: UP and FCUP raise VCTRL; higher VCTRL gives higher frequency (checked in the review).

## Conventions in `spice/`

- One leaf a file, `.subckt` with the ports above. Devices: `sg13_lv_nmos`, `sg13_lv_pmos`, `rppd`
  (terminals a b body), `cap_cmim`. No ideal source, switch, delay or amplifier inside the IP.
- Every MOS has its junction areas and perimeters: for ng = 1, as = ad = w * 0.34 um, ps = pd = 2 (w + 0.34 um);
  use `m` for parallel copies.
- Estimated wire loads are separate capacitors named `Cw_<net>`, marked `* wire load (estimate)`, 0.5 fF plus
  0.1 fF per um of estimated route.
- A short comment beside each device gives the reason for its size (from the gm/ID and delay tables of
  `bench/char_tables.py` or the block's own bench).
