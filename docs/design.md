# Design point and interfaces

The numbers every block is built to, and the ports that join them. The limits are the specification's; the
architecture's budgets and the review's fixes (DR-n) are cited by number. Figures here are design targets worked
by hand from the loop equations below; measured figures live in the datasheet and name their run.

## Loop equations (design targets)

- Reference 50 MHz, N = 10..16, CLKOUT 500..800 MHz. NDIV[4:0] = {P[3:0], S}, P = N >> 1, S = N & 1 (DR-6):
  NDIV0 = S, NDIV1..NDIV4 = P[0..3]. N = 16 is NDIV = 5'b10000.
- Tuning window W = [0.35, 0.80] V of VCTRL. VMID = 0.575 V, VLO = VMID - 0.1 V, VHI = VMID + 0.1 V, each a fixed
  fraction of VDD at 1.2 V (0.396, 0.479, 0.563 of VDD), buffered, source resistance <= 1 kOhm (DR-8).
- V-to-I: I_vi = VCTRL/R_vi + I_fl, R_vi = 10 kOhm at 27 C, so g_vi = 1/R_vi = 100 uS. R_vi and R_fl are 77% rppd
  and 23% rsil in series (+844 ppm/K): I_vi falls about 10% from -40 to 125 C, as the ring's rail VR does, so the
  frequency at fixed VCTRL holds within 1-5% over the temperature and supply ends (RV-9; pll_vi's header). The floor I_fl = VH/R_fl -
  (VDD - VH)/R_X (about 100 uA at tt) is set by VH, the VGS of a diode at a copy of the bias current, RC-filtered
  (pole 42-63 kHz, below f_c/20; DR-3), across a resistor like R_vi; R_X from VDD sets the floor's supply slope so as
  to centre the ring's own supply push over the corners (RV-6; pll_vi's header has the figures). I_vi is about 135..180 uA
  over W at tt (the floor plus 35..80 uA). The current is clamped near its value at VCTRL = 0.80 V: at VCTRL = VDD it
  is at most 1.12x that (DR-5).
- The copies of the signal and floor currents (2x each) meet at VBP: the signal's through the diode MND (VBN) and
  MN2, the floor's through its own diode MNDF and MN2F, whose gate is RC-filtered (~300 kOhm, ~10 pF: ~50 kHz). The
  floor is dc, so its devices' noise above that pole no longer reaches the ring (random-jitter stretch).
- The ring is current-fed: one PMOS source (gate VBP, 2x the V-to-I's PMOS diode) feeds 2 * I_vi into the ring's own
  rail VR (2 pF), and three inverters run between VR and VSS; a level shifter brings the third node to PH at full
  VDD swing. VDD reaches the ring only through the source's output conductance (RV-6: supply push +1.0..+4.7% at
  every corner, ring bench). VBN is not used by the ring (the port stays). The loop gain does not depend on the
  ring's current ratio.
- k = d ln f / d ln I_vi at the lock point (measured, ring bench); Kvco = k * f * g_vi / I_vi in Hz/V.
- IREF_CP = I_vi / 3.69 (about 43 uA at VMID, tt; I_vi / 4 before the gain calibration was redrawn), sourced by pll_vi into an NMOS diode inside pll_cp; pll_fcpump mirrors
  the same diode's gate.
- Pump: Icp = IREF_CP * (25/43) * (6 + TRIM)/10, about 25 uA at VMID, tt, TRIM = 4 (reset value; 26.4 uA
  held, 31.6 uA as the charge sweep's slope over +-150 ps, in the CI runs of commits 06d071c and 081b4a7). M = I_vi/Icp
  = 6.9 at TRIM = 4. TRIM steps are 10% of nominal, 0.6x to 1.3x.
- Loop filter: R = 14 kOhm at 27 C, R_vi's 77% rppd / 23% rsil mix (so R/R_vi, and with it f_c, holds over
  temperature while IREF_CP falls with I_vi), C1 = 32 pF, C2 = 0.8 pF cap_cmim (C1/C2 = 40; 1.3 pF and 25 before RV-8, DR-2).
  Zero 1/(2 pi R C1) = 0.355 MHz.
- Crossover f_c = k (R/R_vi) f_ref C1/(C1+C2) / (2 pi M) = 1.41 MHz at k = 0.9 (DR-1); PM >= 56.5 deg (56.6 in the CI run of commit 081b4a7; RV-19's 60 deg is owed) with
  e^(-sT/2), the measured PFD and divider delays and the tuning path's lag (VCTRL to the ring's frequency through
  the V-to-I, VBP's gate and the rail: 5-8 ns, measured at each corner by the model bench; RV-8).
- Lock aid (DR-7, RV-3): two counters of length K = 64 (REF and FB), restarted together each round through
  synchronisers of equal latency on both sides. d = the count difference at the first terminal count, in REF
  periods; one count is 1/64 = 1.56% of frequency. |d| <= 1 (DEADBAND) pumps nothing (so 0.5% never pumps and 3%
  does); otherwise a packet of min(|d|, PMAX = 31) REF periods of IS into VC (C1's top plate, never through R). IS =
  1.5 Icp (37.5 uA at tt, VMID; mirrored from IREF_CP): per round the packet corrects 66.5 x 20 ns x IS x Kvco /
  (C1 f) = 0.77 of the error (Kvco = 394 MHz/V, C1 = 32 pF, f = 800 MHz). Hand-over: the first round measures; a
  quiet round, or a round with |d| <= DHAND = 30 once its packet ends, hands over to the PFD, which the logic holds
  idle by its own line (pfd_hold, pll_pfd's HOLD) from the start of acquisition and releases on a falling REF edge,
  half a period before the PFD's first REF edge (released on a rising edge it missed that edge and gave a
  wrong-sign DN pulse of nearly a period). Rounds at the cap (|d| >= PMAX, the REF-domain time-out of 2K REF
  periods that a stopped FB gives) follow one another, and 8 such rounds one way raise `stuck`.
  Chosen with the model (model/explore.sh on the design-point test input, table in docs/review.md, RV-3): a
  confirming quiet round (the first build) gave a worst lock of 4.86 us from the taps and 7.86 us from the rails,
  one measuring round and one packet gives 2.92 and 3.56 us; the PFD alone gives 1.70 and 2.62 us. No rule that
  holds the PFD while the aid acts is faster than the PFD alone here: a K = 64 decision costs about 1.36 us with
  the PFD idle, while the PFD alone pulls in from any tap within 1.7 us. K = 64 with a dead band of one count is what
  DR-7's cases ask (no packet at 0.5%, a packet of the right sign at 3%); K = 32 is faster but misses the 3% case.

- Logic (pll_ctrl; its top comment is its specification): a register block written on the host's strobe (cfg_we's
  rising edge, reset by rst_n alone) with N, band and trim and their overrides, aid enable and direct start; a
  sequencer (pll_seq): BIAS (800 REF cycles, PRE = VMID, PFD and aid held) -> PRESET -> SEARCH (binary, MSB first,
  count FB over 64 REF cycles at each trial band, keep the bit if the count >= 64) -> CAL (counts over 256 REF cycles
  at VLO and VHI; the next slower band if the count at VLO is above 256; a gain under half of what trim 7 serves
  fails the try; trim t minimising |(6 + t)(hi - lo) 1000 - 455 (hi + lo)|: trim 4 at tt for the current-fed ring, 522 before it) ->
  ACQ (PRE = 00, aid, PFD held) -> TRACK (two windows with |count - 256| <= 1: lock) -> LOCKED (monitor: a window
  with |count - 256| >= 3 sets mon and lol; two in a row, the aid stuck, or no lock within 8 windows: a retry; after
  3 tries CALFAIL, parked with PRE = VMID). FB counts (pll_cnt) are windows timed in the REF domain: a Gray-coded FB
  counter sampled through two flops, so a stopped FB reads 0 and is flagged (second review, case 1). A write
  restarts acquisition; with cfg_direct it goes straight to ACQ with the band and trim written (the start the loop
  bench and the model use). Reset values: N = 16, band 8, trim 4, aid enabled. In decks it runs as a d_cosim model of
  the Verilated RTL (one input and one output vector) and reaches the core through kit sg13g2_buf_1 cells.

## Ports (each leaf also has VDD VSS, last)

| cell | ports in order | notes |
|---|---|---|
| pll_bias | IB_VI IB_CP VLO VMID VHI VDD VSS | IB_* are 10 uA sinks (NMOS mirror drains) into the user's PMOS diode; taps as above |
| pll_vi | VCTRL IB_VI VBP VBN IREF_CP VDD VSS | VBP: gate voltage of the ring's current source (VBN: its NMOS copy, unused by the ring); IREF_CP sources I_vi/3.69 |
| pll_ring | VBP VBN B0 B1 B2 B3 PH VDD VSS | B = 0 is the fastest band; each code adds cap (binary, B3 the MSB) |
| pll_buf | PH CLKOUT CKD VDD VSS | CLKOUT drives 100 fF; CKD is the divider's copy |
| pll_div23 | CK MC CK23 VDD VSS | MC = 1 divides by 3, MC = 0 by 2 |
| pll_swallow | CK23 NDIV0 NDIV1 NDIV2 NDIV3 NDIV4 FB MC VDD VSS | FB period = N CK periods exactly (N = 2P + S) |
| pll_pfd | REF FB PRE HOLD UP UPN DN DNN VDD VSS | PRE or HOLD = 1 holds both flops in reset; HOLD is the logic's own hold while the lock aid acts (RV-3) |
| pll_cp | UP UPN DN DNN IREF_CP IB_CP TRIM0 TRIM1 TRIM2 VCTRL VDD VSS | UP sources into VCTRL, DN sinks |
| pll_fcpump | FCUP FCDN PRE IREF_CP VC VDD VSS | FCUP sources IS into VC, FCDN sinks it; PRE = 1 (the filter's preset) gates both off, a backstop to the logic's own hold (RV-5) |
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

## The drawn pump (`layout/pll_cp.py`)

pll_cp is the IP's first drawn block: a gdstk script draws it to the kit's rules (`make layout` writes
build/layout/pll_cp.gds; the GDS is never committed) and signoff/cp.toml signs it off (the kit's KLayout DRC,
Magic's extraction and netgen's LVS, and the cp bench's row); signoff/pll.toml gives pll_cp its `layout` key, so
the pump, loop, locked, model and search benches simulate the extracted netlist (devices as drawn, wiring
capacitance; no wire resistance). Its estimated wire loads are gone from the schematic.

- Rows, bottom to top: the four rppd resistors; N2 (NG mirrors, the VDMP amplifier's input pair ABBA ABBA, the DN
  converters' NMOS); N1 (trim bank, DN mirror ABBA, cascodes TC CD CD TC, the DN pair ABBA, the UP converters' NMOS);
  P1, flipped so that its drains face N1's (mirrors as pairs A B C C B A with VDD dummies, cascodes beside their
  references, the UP pair ABBA, the DN converters' PMOS); P2, flipped (PG mirrors, the amplifier's loads, the UP
  converters' PMOS). The five 1 pF MIM capacitors stand in a column on the left. Dummies at the arrays' ends have
  every terminal on their rail (LVS drops them).
- Wiring: each device terminal reaches its net's Metal2 track in the channel beside its row by a straight Metal1
  stub and a Via1; a net in two channels, or on a capacitor, has a Metal3 riser near its terminals. The switching
  nets (UP, UPN, DN, DNN, PHU1/2, PHD1/2) keep an empty track and twice the riser pitch to their neighbours, and the
  switching cluster is lined up: the DN pair sits column for column under the UP pair, so VCTRL and VDMP drop
  straight between them, and each converter sits beside its pair (docs/failures.md: the first extraction's slope
  of 120%). `python3 layout/pll_cp.py OUT.gds --wires` prints each net's wire length.
- Device widths in the schematic are those drawn, on the kit's 5 nm grid (the trim bank's 0.25, 0.53 and 1.07 um).

## The drawn ring (`layout/pll_ring.py`)

pll_ring is the second drawn block, in the pump's manner (the same script-drawn devices: layout/pll_ring.py takes the
pump script's Island and Tap). `make layout` writes build/layout/pll_ring.gds (never committed); signoff/ring.toml
signs it off (the kit's KLayout DRC, Magic's extraction and netgen's LVS, and row ring_top_drawn from the ring bench's
deck around the extracted ring); signoff/pll.toml gives pll_ring its `layout` key, so the ring, loop, locked, pump,
model and refloss benches and the random-jitter estimate simulate the extracted ring (the search bench has no ring).

- Three identical slices, 45 um apart, one a stage, so that every node sees the same devices and wiring; the output
  stage is a fourth slice at the right. Bottom to top in each slice: the band bank (its four caps, tops aligned,
  each bottom plate's Metal5 tab stacked down to Metal1 straight under its switch's drain: the switch at the cap's
  bottom plate); the band switches; the inverter's NMOS; the three node tracks; the inverter's PMOS; the rail VR
  (Metal2, 1.2 um wide, between the source's drains and the inverters' sources: wide and short); the source's third
  (16 fingers of 8 um x 2 um, a VDD dummy at each end); one of the rail's three 0.67 pF caps over it (the schematic's
  one 2 pF cap is three of a third the area, drawn one a slice).
- The node tracks run the same length over all three slices (each node's wiring the same): a stage's gates drop
  from the PMOS and rise from the NMOS to the track of the node before, so each gate's stub has the same total
  length whichever track it meets. The tracks are 1.8 um apart with no shields: VSS shields 0.3 um either side took
  each node's extracted wiring from 30 to 38 fF, against 0.5-3.1 fF to the next node without them.
- Extracted wiring: N1 28.7, N2 29.3, N3 31.8 fF (N3 also reaches the output stage's coupling cap), VR 82 fF, the
  band lines 25-38 fF. The fixed caps (12 fF on N1 and N2, 26 fF on N3) left the schematic with the layout: the
  wiring does their work (the fixed part of each node that keeps a band step inside a band's tuning range).
- Each port is labelled on metal in the top cell; VBN, which the ring does not use, on a lone piece of Metal2.
  `python3 layout/pll_ring.py OUT.gds --wires` prints each net's drawn wire length.
