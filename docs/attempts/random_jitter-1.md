# random_jitter, attempt 1

Row: `random_jitter` (specification row 6): at most 15 ps rms over 10 kHz..25 MHz, estimated at the slow corner
(model bench, bench/rj.py); stretch 12 ps. Figures are model estimates from the schematic (ISF and `.noise`).

- Before (`signoff sim signoff/pll.toml model --corner slow --out build/rj0/`, schematic): rj_ps 24.12; by source
  vi 22.12, ringsrc 8.54, ring 2.71, pump 2.53, bias 2.08, filter 1.16 ps. N = 16 lock point 0.5775 V in band 1,
  Kvco 299.6 MHz/V, g_vi 153.6 uA/V, I_ring 312.1 uA, K_I 1.950 MHz/uA.
- Where the noise comes from, by device: the control deck of that run (rj_ctl.raw, one `.noise` generator a device)
  split by instance and each share taken through rj's shaping (K_I^2 S_I / f^2, the N = 16 closed loop,
  10 kHz..25 MHz). Scratch script build/rj0_scratch/devshare.py; table build/rj0_scratch/devshare.txt. The ring's
  current noise (vi + ringsrc + bias) is 23.8 ps, and the four mirror devices between the V-to-I and the ring carry
  67% of its variance:

  | device | ps | flicker / white ps | share | I (uA) | gm/ID | W/L/m (um) | W*L (um^2) |
  |---|---|---|---|---|---|---|---|
  | MPD (VBP diode) | 11.08 | 9.97 / 4.83 | 21.7% | 164 | 6.8 | 8/0.3/3 | 7.2 |
  | MN2 | 9.90 | 9.11 / 3.87 | 17.3% | 164 | 7.7 | 10/0.3/1 | 3.0 |
  | MND (VBN diode) | 9.26 | 8.52 / 3.64 | 15.1% | 161 | 7.7 | 10/0.3/1 | 3.0 |
  | XMS (ring source) | 8.54 | 7.62 / 3.85 | 12.9% | 312 | 6.8 | 8/0.3/6 | 14.4 |
  | MCB (floor copy) | 5.87 | 3.94 / 4.34 | 6.1% | 109 | 9.6 | 10/0.5/6 | 30 |
  | MFB (floor source) | 5.71 | 3.85 / 4.21 | 5.7% | 110 | 9.6 | 10/0.5/6 | 30 |
  | M4B, M3B (OTA B loads) | 5.01, 4.62 | 2.7 / 4.2 each | 8.2% | 5.2 | 13.6 | 8/0.5/1 | 4 |
  | M2B, M1B (OTA B pair) | 3.73, 3.73 | 1.2 / 3.5 each | 4.9% | 5.2 | 21 | 10/0.5/2 | 10 |
  | MLC, MLA (clamps, triode) | 2.78, 2.75 | 0.7 / 2.7 each | 2.7% | 51 | 6.9 | 10/0.5/7 | 35 |
  | MCA, MFA (signal) | 2.40, 2.37 | 1.5 / 1.8 each | 2.0% | 51 | 15.6 | 10/0.3/8 | 24 |
  | resistors (R_vi, R_fl, R_X, R_F) | 3.14 | | 1.7% | | | | |
  | OTA A, pll_bias, the rest | under 1.2 each | | 2.6% | | | | |

  At 1 MHz the mirror devices' current noise is 0.065-0.085 ppm/sqrt(Hz) of the ring's current, 84-87% of it
  flicker. Hand check: a device's relative flicker is (gm/ID)^2 K/(C'ox W L f) and its share in the ring's current
  is its relative noise, whatever the mirror ratio. MND and MN2 (same size and bias) give the same 0.071-0.076
  ppm/sqrt(Hz); XMS, twice MPD's area at the same gm/ID, should give MPD's / sqrt(2) = 0.060 against 0.065 (it sits
  0.12 V from saturation). MND's figure gives an NMOS K of about 2.5e-24 V^2 F (input-referred 8.6 nV/sqrt(Hz) at
  1 MHz for 3 um^2); MPD against MND gives the PMOS K about 4x the NMOS's. So the lever is W*L and gm/ID in the
  four mirror devices, all at L = 0.3 um.
- What changed: the mirror chain at long L. MND and MN2: 10u/0.3u -> 10u/2u m=2 (W*L 3 -> 40 um^2, gm/ID 7.7 ->
  4.7; VBN 0.49 -> 0.58 V at slow, MCA/MCB still 0.36 V from saturation). MPD: 8u/0.3u m=3 -> 8u/1u m=12; XMS
  (pll_ring): 8u/0.3u m=6 -> 8u/1u m=24 (W*L 14.4 -> 192 um^2 at about the same gm/ID, 7.5: the source's headroom,
  VR 0.75 V from VDD 1.14 V, sets it); MCP: 6u/0.3u -> 8u/1u m=3 (I_vi/4 of MPD's m=12). Scratch decks
  (build/rj0_scratch/trial.py, corners.py: the control deck with the candidate, and a dc check at seven
  corner points, VR held at 0.8 V) gave 16.1 ps for the ring's current at the old lock point, and XMS's margin
  to saturation at slow +0.09..+0.11 V against +0.06..+0.08 V before.
- Figure (`signoff sim signoff/pll.toml model --corner slow --out build/rj1/`, schematic, run.log in
  build/rj1/spec/model/slow/command.log): rj_ps 17.96; vi 16.76, ringsrc 4.63, pump 2.69, ring 2.55, bias 2.18,
  filter 1.27 ps. Still missed (limit 15).
- The other figures of that run held: lock_time 1.88..3.48 us (<= 5; before 2.42..3.60), bandwidth
  1.679..1.712 MHz (1..2; before 1.554..1.588), phase margin 60.5..60.7 deg (>= 55; before 61.2..61.4),
  drift_margin -5.66% (stretch row, missed as before: -11.02%). The cold start's trim at N = 16 is 7 (as before).
- Analysis: g_vi rose from 153.6 to 166.7 uA/V (Kvco 299.6 -> 339.8 MHz/V, lock point 0.578 -> 0.533 V): with
  L = 0.3 um, MPD and XMS at different VDS lost about 8% of the gain as I_vi rose (VBP falls, MPD's VDS grows, XMS's
  is held by the ring); at L = 1 um the copy follows. The larger K_I (1.95 -> 2.04 MHz/uA) costs a little of the
  gain in noise. In the scratch deck the rest of the ring's current noise is now the floor (MCB, MFB 5.9, 5.7 ps,
  half white), OTA B (3.7-5.0 ps a device, two thirds white), MPD (5.8 ps, white 5.0: it carries only I_vi), XMS
  4.3, MND/MN2 3.3-3.5 and the signal path's MCA/MFA/MLA/MLC (2.4-2.8 each). Kept.
