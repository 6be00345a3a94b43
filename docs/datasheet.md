# Datasheet (first cut)

500-800 MHz integer-N sampling-clock PLL, IHP SG13G2, 1.2 V core devices. Supply 1.14-1.26 V, -40 to 125 C.
REF 50 MHz, N = 10..16, CLKOUT into 100 fF. Every figure here is from the schematic (transistor netlists with
junction areas and estimated wire loads as separate capacitors); nothing is laid out or extracted yet, and no
figure comes from the model, which is not built yet. Each figure names its run.

Runs:
- **whole run**: `signoff run signoff/pll.toml` on 2026-12-21 (the loop benches then ran 3.0 us; now 3.5 us).
- **3.5 us runs**: `signoff sim signoff/pll.toml loop --corner C` after the change to 3.5 us.
- **loop-full**: `make loop-full` (the whole transistor deck at tt, LOOP_FORM=full).
- **block runs**: block decks run by hand while designing (bench/div.sp, bench/pump_char.sp, bench/pfd_char.sp and
  decks in scratch folders), at tt (1.2 V, 27 C), slow (ss, 1.14 V, 125 C, wcs R and C) and fast (ff, 1.26 V, -40 C,
  bcs R and C).

## Specification rows

| # | row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|---|
| 1 | lowest band at VCTRL = 0.35 V, -40 / 125 C | <= 500 MHz | 340.6 / 371.8 | 249.6 / 285.4 | 448.0 / 463.5 | whole run, ring |
| 1 | highest band at VCTRL = 0.80 V, -40 / 125 C | >= 800 MHz | 1390.3 / 1608.0 | 1054.1 / 1270.2 | 1770.9 / 1859.6 | whole run, ring |
| 1 | smallest overlap of adjacent bands, -40 / 125 C | >= 1% | 6.05 / 8.97 | 7.41 / 8.89 | 7.14 / 8.71 | whole run, ring |
| 2 | lock time (model) | <= 5 us | not measured | | | model bench not built |
| 3 | bandwidth, phase margin (model) | 1-2 MHz, >= 55 deg | not measured | | | model bench not built |
| 4 | static phase error, loop (settling run) | <= 100 ps | 11.0 | 8.9 | 16.7 | 3.5 us runs (whole run, 3.0 us: 4.3, 46.2, 18.0) |
| 4 | static phase error, whole transistor loop | <= 100 ps | 53.6 (FB leading) | | | loop-full (3.5 us) |
| 4 | static phase error, pump bench with mismatch | <= 100 ps | not measured | | | pump bench not built |
| 5 | reference spur | <= -35 dBc | not measured | | | pump bench not built |
| 6 | random jitter (estimate, model) | <= 15 ps rms | not measured | | | model bench not built |
| 7 | frequency monitor | 0 missed, 0 false | not measured | | | monitor not built |
| 8 | power in lock at 800 MHz, 100 fF | <= 9 mW | 1.95 | 1.61 | 2.35 | whole run, locked |
| - | lock, two-run form (settling run) | <= 4 us | 1.50 | 2.30 | 1.08 | 3.5 us runs (the same in the whole run) |
| - | lock, whole transistor loop | <= 4 us | 1.88 (held 1.62 us) | | | loop-full (3.5 us, 62 min) |
| - | lock held at the end of the run | >= 1 us | 2.00 | 1.20 | 2.42 | 3.5 us runs (whole run, 3.0 us: 1.50, 0.70, 1.92) |
| - | count in lock (ring cycles per FB cycle - 16) | 0 | 0 | 0 | 0 | whole run, locked |
| - | 0.5 ns phase error taken out in ten REF cycles | >= 20% | 25.2 | 21.2 | 39.6 | whole run, locked |
| own | divider count error, N = 10..16 at 800 and 1100 MHz | 0 | 0 | 0 | 0 | whole run, div |
| own | divider top input frequency, -40 / 125 C | >= 2200 MHz | >= 4000 | 3200 | >= 4000 | whole run, div |

Lock points found by the loop bench (band, VCTRL for 800 MHz, whole run): tt band 4 at 531 mV, slow band 2 at
496 mV, fast band 6 at 459 mV; all inside the tuning window W = [0.35, 0.80] V.

## Oscillator (ring bench, whole run, and block runs)

- Ring gain slope k = d ln f / d ln I_vi over W (ring bench `k_b<band>`): tt 0.80 (band 0) to 0.92 (band 15);
  slow 125 C 0.71 to 0.86; fast 0.87 to 1.04. The DR-1 budget k >= 0.85 at the slow corner holds in the lower
  bands only (smallest near the top of W at slow 125 C: 0.67).
- Kvco around VMID: tt -40 C 564 MHz/V (band 0) to 200 MHz/V (band 15); slow 125 C 514 to 182; fast -40 C 736 to
  265 (ring bench `kvco_b<band>_mhzv`).
- g_vi over W: 97.2 uS at tt (ring bench, `gvi_us`), R_vi = 10 kOhm; I_vi 151-195 uA over W at tt.
- Ring and buffer power at the band nearest 800 MHz, VCTRL = 0.80 V: 0.94 mW at tt -40 C (ring bench, band 4).
- Bias: 10.4 uA a branch at tt, settles from 0 V in about 100 ns, 0.145 mW (block runs); taps 0.404 / 0.484 /
  0.562 of VDD with 3.5-5 kOhm source resistance, against the budget's 1 kOhm (open, docs/failures.md).

## Divider (block runs, bench/div.sp by hand, and the whole run)

- Exact N for 10..16 at every corner and both temperature ends; 0.048 mW (tt), 0.057-0.060 mW (fast) for both
  blocks at 800 MHz, N = 16; CK-to-FB delay 452 ps (tt), 631 ps (slow), 329 ps (fast); FB high 10.0 ns at N = 16.

## Pump side (block runs: bench/pump_char.sp, bench/pfd_char.sp by hand)

| figure | tt | slow | fast |
|---|---|---|---|
| Icp at TRIM = 4, IREF_CP = 43 uA | 25.01 uA | 24.53 uA | 26.12 uA |
| UP/DN mismatch over W | 0.78% | 1.02% | 0.77% |
| level-converter swing at the pair gates | 326 mV | 335 mV | 322 mV |
| PFD reset pulse (UP / DN) | 207 / 211 ps | 290 / 295 ps | 150 / 154 ps |
| UP/UPN and DN/DNN skew, worst | 11.5 ps | 15.5 ps | 9.6 ps |
| REF to UP delay | 145 ps | 204 ps | 107 ps |
| net charge at zero phase; as phase error | -0.002 fC; 0.07 ps | 0.35 fC; 14 ps | -0.056 fC; 2.2 ps |
| lock-aid pump IS (up / down) at VMID | 24.9 / 24.7 uA | 24.2 / 24.6 uA | 26.1 / 25.0 uA |
| lock-aid pump off leakage, worst over W | 0.14 nA | 0.84 nA | 0.023 nA |
| loop filter R | 14.0 kOhm | 15.7 kOhm | 12.5 kOhm |

In the closed loop the pump delivers about 60% of the ideal charge for a 0.5 ns net pulse (docs/failures.md):
the loop's gain near lock is lower than the 1.41 MHz design crossover.

## Logic (make test-fc)

Lock-aid comparator, K = 64, dead band |d| <= 1 count (1.56% a count): no pumping at +-0.5%; the right sign and a
packet that grows with the error at 3, 10 and 30% both ways (2.0, 7.3, 16.0 REF periods a round with FB slow;
1.7-2.0, 6.0, 15.3 with FB fast); hand-over after two quiet rounds; a stopped FB ends rounds on the time-out and
raises `stuck` after 8; reset values decode to N = 16, band 8, trim 4 (Icarus, no unknown output). 14 passed, 0
failed in both Icarus and Verilator. In the loop decks the RTL runs as a d_cosim model (Verilator through
ngspice's vlnggen) and reaches the core through the kit's sg13g2_buf_1 cells.
