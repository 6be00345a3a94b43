# drift_margin, attempt 1

Row: `drift_margin` (locked, every corner since the review of the built PLL, RV-9): a loop calibrated at any of the
four ends (-40 / 125 C x 1.14 / 1.26 V) keeps its band, with its lock point inside W, at the other three, at every
N (model bench, from the oscillator path measured at the four ends in the same command).

- Before (model bench, CI run of commit 549f2b0; and `signoff sim signoff/pll.toml model --corner fast --out
  build/base_fast`, 2026-12-23, the same figures): -7.7..-1.5% at tt, -5.2..+0.0% at slow, -10.8..-5.5% at fast.
  The frequency at fixed VCTRL at N = 16's lock band moved -4.0..+9.5% (tt), -9.0..+0.0% (slow), -0.0..+18.6%
  (fast) between the four ends.
- Hand analysis first (hand decks of the oscillator path: pll_bias, pll_vi, pll_ring with a 0 V meter on its
  source, pll_buf, pll_div23 as load; band 5, VCTRL 0.35 / 0.575 / 0.80 V, each corner at -40 and 125 C and 1.14 /
  1.26 V). The current-fed ring runs at f = k I / VR. From -40 to 125 C at VCTRL = 0.575 V, 1.14 V:

  | corner | f | I (ring source) | 1/VR | k = f VR / I |
  |---|---|---|---|---|
  | tt | +12.2% | +3.2% | +7.1% | +1.6% |
  | ss | +8.5% | +1.0% | +6.1% | +1.2% |
  | ff | +16.2% | +6.2% | +7.7% | +1.6% |

  VR falls with the thresholds; the tuning current rose as well, because VH (the floor's reference, a VGS at
  10 uA) rises 12-30 mV and rppd rises only +170 ppm/K. A flat frequency asks I to fall as VR does: I(125)/I(-40)
  about 0.92. A dc deck (the V-to-I into a copy of the ring's source, VR held) reproduced the current's ratios
  (1.031 / 1.009 / 1.063 against 1.032 / 1.010 / 1.062 from the transients) and was used to size the cure.
- What changed: R_vi and R_fl in pll_vi are 77% rppd and 23% rsil (TC1 +3100 ppm/K) in series, so both rise
  +844 ppm/K; R_fl 2.95 kOhm keeps I_vi at 27 C, tt, 1.2 V as before (I_MS 327.8 against 327.5 uA, dc); R_X 12.9 ->
  22 kOhm keeps the supply push centred. By hand, f moves as I^0.83 (VR rises with the ring's own current, d ln VR
  / d ln I ~ 0.17 from the tuning points): tt's ratio becomes 1.123 x (0.903 / 1.031)^0.83 = 1.006 against 1.011
  simulated. Hand decks, frequency span over the four ends: 1.1% tt, 2.9% ss, 4.5% ff (was 13.9, 9.3, 18.6%);
  df/dVDD at most 0.13 of Kvco. A 20% mix gave 2.4 / 1.6 / 5.8% and 25% would overshoot at ss: 23% balances ss
  against ff.
- Because I_vi (and with it IREF_CP, the pump's reference) now falls at 125 C, the slow corner's bandwidth fell
  about 10% and its random-jitter estimate rose: 13.05 ps at N = 12 (own lock point) against 12.18 ps for the old
  V-to-I under the same model and filter (model bench at slow, 2026-12-23, both with the tuning path's lag and C2
  0.8 pF, RV-8). A 10% larger pump copy (12.67 ps, but the tt ramp's far-end bandwidth at 1.976 MHz) and 6.5% more
  V-to-I current (12.73 ps, drift margin down to 1.36%) were tried and not kept (docs/failures.md).
- Figure after the change (model bench, schematic, commit 67ea345's circuits, 2026-12-23: `signoff sim
  signoff/pll.toml model --corner C`): drift_margin_pct 4.40..10.06% tt, 3.09..9.12% slow, 3.23..8.02% fast; met at
  every corner; every drift ramp (N = 16 and the worst N) held lock with no search, VCTRL inside W. Ring bench (schematic): drift span at the lock point 1.2-1.3% tt, 2.8-3.1% slow, 4.5-5.3% fast, supply
  sensitivity at most 0.14 of Kvco.
