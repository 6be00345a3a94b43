# vdd_push, attempt 2

Row: `vdd_push` (the project's own, DR-3 and RV-6): the oscillator's frequency at fixed VCTRL, at the 800 MHz lock
point, moves at most +-5% from 1.14 to 1.26 V, at both temperature ends of every corner (ring bench, schematic).

- Before (attempt 1, rerun 2026-12-22 with this tree, `signoff sim signoff/pll.toml ring --corner C --out
  build/h_ring/base_C`, -40 / 125 C): tt +2.08 / -1.62%, slow +5.77 / +2.99%, fast -2.64 / -5.92%.
- Hand analysis (decks in build/h_ring/hand, ideal bias currents into copies of the VBN and VBP diodes, the lock
  band and I_vi of each corner): the starved ring alone moves +6.3% (ss -40 C) to -4.5% (ff 125 C). With its
  starving devices replaced by ideal current sources (no output conductance, no drain capacitance) it moves -0.4%
  (ss -40 C) to -11.4% (ff 125 C): the same 11% spread, only shifted. So the spread is not the starving devices'
  VDS: it comes from the inverters (their thresholds against the swing: at ss -40 C a node's ramp has reached the
  rail before the next stage switches, at ff 125 C it has not, and f goes as 1/VDD), and the starving nodes SP/SN
  (precharged to the rail, dumped into the output at each edge) add about +7% everywhere. Longer starving devices
  (L = 0.6 um) made it worse (+18..+26%); weaker inverters and smaller starving devices brought the spread over six
  corner points and two R/C crossings from 13.4% to 9%, not enough for +-5% with any floor slope. A five-stage ring
  gave 8.7%.
- What changed: pll_ring became a current-fed ring. One PMOS source MS (gate VBP, 2x the V-to-I's diode MPD, same
  L) feeds the ring's own rail VR (2 pF cap_cmim); the three inverters run between VR and VSS, with no starving
  devices. The ring settles VR where it draws the source's current (0.73-0.84 V in the hand decks), so VDD reaches
  it only through MS's output conductance. Ideal bias: +0.3..+2.4% at every one of those eight points. The band
  caps are 1.5x (22.5/45/90/180 fF) for the range the faster ring needs. PH is now the output of a cross-coupled
  level shifter to VDD (from the third ring node N3 and its complement on VR), so that pll_buf's PMOS turns off
  (VR is 0.3-0.5 V below VDD). VBN is not used by the ring (the port stays). pll_vi: comments only.
- Figure after the change (`signoff sim signoff/pll.toml ring --corner C -j 2 --out build/h_ring/a2f_C`, schematic,
  -40 / 125 C): tt +3.27 / +2.51%, slow +4.37 / +3.32%, fast +2.31 / +1.72%. Met at every corner. Crossings (run
  with the shifter's PMOS loads at 0.5 um, before they went to 0.4 um for duty; the ring itself was the same, and
  the corner runs moved by at most 0.02%): fast 125 C 1.14 V +1.74% (`--corner fast --at temp=125 --at vdd=1.14
  --out build/h_ring/a2_xb`), ss_rcbcs +4.72 / +4.12% and ff_rcwcs +1.99 / +1.00% (`signoff sim
  bench/crossings.toml ring --corner X --out build/h_ring/a2_xss`, `a2_xff`). Met, with 0.28% to spare at
  ss_rcbcs -40 C.
- The other ring rows, same runs (-40 / 125 C; before in brackets): fmin tt 271.6 / 324.6 (322.3 / 366.9), slow
  219.3 / 255.4 (269.4 / 308.3), fast 336.9 / 414.5 (366.0 / 414.1) MHz, all <= 500; fmax tt 1043.0 / 1236.2
  (1203.3 / 1362.2), slow 889.3 / 1026.1 (998.0 / 1127.0), fast 1214.7 / 1478.4 (1385.8 / 1525.9) MHz, all >= 800;
  overlap tt 7.97 / 3.19 (9.23 / 6.61), slow 5.72 / 1.43 (7.15 / 3.30), fast 10.33 / 5.01 (14.43 / 12.91) %, all
  >= 1. Kvco at the lock point (the lock band's 0.40-0.75 V slope) tt 387 / 308 (386 / 366), slow 358 / 303
  (352 / 304), fast 391 / 328 (479 / 460) MHz/V. ring_mw (ring and buffer) tt 0.77 / 0.78 (0.90 / 1.03), slow
  0.65 / 0.67 (0.73 / 0.79), fast 0.88 / 0.94 (1.12 / 1.32) mW. Divider bench at tt (`--out
  build/h_ring/a2_div_tt`): count_error 0, fmax 4000 MHz (it drives the divider from its own source, so it does
  not see PH). Hand check of the output (hand decks, nominal devices, pll_buf with 100 fF): PH and CLKOUT swing
  0..VDD; CLKOUT duty 42.5-53.8% over seven corner points (45.0-53.8% but 42.5% at tt -40 C 1.26 V), against
  50.6-51.1% for the starved ring and the architecture's 45-55% for pll_buf.
- Analysis: the row is met everywhere, with the push now positive at every point (+1.0..+4.7%): the ring alone
  gives +0.3..+2.4% (the source's L = 0.3 um output conductance), the V-to-I the rest. Open: (1) Kvco at fast
  125 C is 29% under today's (fast -40 C 18%, tt 125 C 16%): a current-fed ring's frequency rises slower than its
  current (its rail rises with the current), k = dlnf/dlnI about 0.7 against about 1.05 for the starved ring at
  ff; the loop bandwidth (1.55-1.61 MHz at fast in the datasheet) would fall toward 1.1 MHz there. (2) Overlap at
  slow 125 C fell to 1.43%. (3) The margin at ss_rcbcs -40 C is 0.28%. (4) The level shifter's duty: one point
  at 42.5% (a shifter with matched edges, or one whose two outputs are recombined, would fix it). Next (attempt 3, not made): raise the
  V-to-I's gain about 1.25x (R_vi 10 -> 8 kOhm, floor and clamp MLA/MLC rescaled, DR-5 dc sweep again), which also
  widens every band's range (overlap), and a stronger R_X (about -2.5% more) to centre the push.
