# Datasheet

500-800 MHz integer-N sampling-clock PLL, IHP SG13G2, 1.2 V core devices. Supply 1.14-1.26 V, -40 to 125 C.
REF 50 MHz, N = 10..16, CLKOUT into 100 fF. Nothing is laid out yet: every transistor figure is from the schematic
(transistor netlists with junction areas and estimated wire loads as separate capacitors). Model figures come from
the C++ loop model around the Verilated logic, fed with block characterisations made in the same bench run at the
same corner (schematic). Each figure names its run and its source.

Runs:
- **CI run**: `signoff run signoff/pll.toml` in a clean clone by `.ci/run`, 2026-12-22, commit cf30078 (its spec step
  took 2241 s). Corners: tt (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 125 C, wcs R and C), fast (ff, 1.26 V, -40 C, bcs
  R and C); the ring and divider benches at -40 and 125 C of each corner; the pump bench at 20 mismatch samples a
  corner. (An earlier clean-clone run of the same benches, commit b1e0858, gave the same figures but for one slow
  pump sample whose band search stopped it; mended in between, docs/failures.md.)
- **bench runs**: `signoff sim signoff/pll.toml BENCH --corner C` while designing, 2026-12-22.
- **crossings**: `make crossings` (docs/crossings.md).

## Specification rows

| # | row | limit | tt | slow | fast | source, run |
|---|---|---|---|---|---|---|
| 1 | lowest band at VCTRL = 0.35 V, -40 / 125 C | <= 500 MHz | 322 / 367 | 269 / 308 | 366 / 414 | schematic, ring, CI run |
| 1 | highest band at VCTRL = 0.80 V, -40 / 125 C | >= 800 MHz | 1203 / 1362 | 998 / 1127 | 1386 / 1526 | schematic, ring, CI run |
| 1 | smallest overlap of adjacent bands, -40 / 125 C | >= 1% | 9.23 / 6.61 | 7.15 / 3.30 | 14.4 / 12.9 | schematic, ring, CI run |
| 2 | lock from a preset band, worst over N = 10..16 and the VLO, VMID, VHI starts | <= 5 us | 2.94 | 3.44 | 2.66 | model, model bench, CI run |
| 3 | bandwidth, every N and lock point | 1-2 MHz | 1.53-1.61 | 1.39-1.52 | 1.55-1.61 | model, CI run |
| 3 | phase margin, every N and lock point | >= 55 deg | 61.3-61.5 | 61.6-62.1 | 60.4 | model, CI run |
| 4 | static phase error, settled transistor loop (signed) | <= 100 ps | -17.0 | -30.3 | -15.1 | schematic (settling run), loop, CI run |
| 4 | static phase error, pump with its PFD, 20 mismatch samples (signed range) | <= 100 ps | -52.3..+1.6 | -50.7..+3.3 | -33.7..-1.5 | schematic, pump, CI run |
| 5 | reference spur, 20 mismatch samples | <= -35 dBc | -79.9..-77.3 | -77.3..-74.2 | -85.9..-81.9 | schematic with the ring's measured gain, pump, CI run |
| 6 | random jitter (estimate) | <= 15 ps rms | not built | | | pending |
| 7 | frequency monitor: 2% missed / locked loop flagged | 0 / 0 | 0 / 0 | | | model and RTL, logic bench, CI run |
| 8 | power in lock at 800 MHz, 100 fF | <= 9 mW | 2.02 | 1.81 | 2.32 | schematic, locked, CI run |
| - | lock, transistor loop from a tap preset with the aid acting (lock_tt, lock_corners) | <= 4 us | 2.68 | 3.14 | 2.46 | schematic (settling run), loop, CI run |
| - | lock held at the end of the run | >= 1 us | 3.14 | 2.16 | 2.82 | schematic (settling run), loop, CI run |
| - | ring cycles per FB cycle - 16, ten REF cycles in lock | 0 | 0 | 0 | 0 | schematic, locked, CI run |
| - | 0.5 ns taken out in ten REF cycles (two runs, +-0.5 ns) | >= 20% | 94.1 | 82.8 | 103.6 | schematic, locked, CI run (model, same start: 95.4 / 83.5 / 105.0) |
| - | model against transistors, phase response after the hand-over | <= 20% | 1.6 | 1.7 | 3.4 | model and schematic, loop, CI run |
| - | logic bench failed checks; reset test unknown outputs | 0; 0 | 0; 0 | | | logic bench; Icarus, CI run |
| - | flow (route, setup, hold) | 0, >= 0, >= 0 | not built | | | pending |
| own | divider count error, N = 10..16 at 800 and 1100 MHz | 0 | 0 | 0 | 0 | schematic, div, CI run |
| own | divider top input frequency, -40 / 125 C | >= 2200 MHz | >= 4000 | 3200 | >= 4000 | schematic, div, CI run |
| own | pump slope, 20 mismatch samples | 90-110% of Icp | 97.3-102.0 | 99.0-102.9 | 96.8-101.4 | schematic, pump, CI run |
| own | pump dead zone, 20 samples | 0 ps | 0 | 0 | 0 | schematic, pump, CI run |
| own | one band-search step: VCTRL - VMID | <= 5 mV | 0.0003 | 0.0084 | 0.00004 | schematic, search, CI run |
| own | supply push at the 800 MHz lock point, 1.14-1.26 V, -40 / 125 C | +-5% | +2.08 / -1.62 | +5.77 / +2.99 | -2.64 / -5.92 | schematic, ring, CI run: missed at two ends, pending |

The model's lock from the same starts with the aid disabled (lock_noaid_us, CI run): 0.68-1.70 us at tt, 1.02-2.28
at slow, 0.60-1.20 at fast: the aid, held to its specification's form (the PFD idle while it acts), is slower than
the PFD alone from the taps (docs/review.md, RV-3). Cold start from reset (bias wait 16 us, search, calibration,
acquisition; model): 37.5-38.5 us over N and corners.

## Loop (model bench, CI run; the parameter file the bench writes at each corner)

| figure | tt | slow | fast |
|---|---|---|---|
| R (kOhm), C1 (pF), C2 (pF), measured on pll_lf | 14.0, 32.0, 1.31 | 15.7, 35.2, 1.44 | 12.5, 28.8, 1.18 |
| taps VLO / VMID / VHI (V); source resistance through the preset gates | 0.484 / 0.579 / 0.674; 7.05 kOhm | -; 9.10 kOhm | -; 5.18 kOhm |
| pump slope at VMID, trim 4 (Icp, from the charge sweep) | 26.8 uA | 24.9 uA | 30.1 uA |
| lock-aid IS (up) | 37.5 uA | 33.9 uA | 42.8 uA |
| PFD reset pulse; REF edge to pump | 207 ps; 152 ps | 290 ps; 215 ps | 151 ps; 112 ps |
| divider CK-to-FB delay (800 MHz, N = 16) | 452 ps | 631 ps | 329 ps |
| hand calculation at N = 16 (f_c, PM without delays) | 1.59 MHz, 67.4 deg | 1.49 MHz, 67.5 deg | 1.66 MHz, 66.6 deg |
| model at N = 16 (with e^(-sT/2) and the delays) | 1.55 MHz, 61.4 deg | 1.45 MHz, 61.9 deg | 1.60 MHz, 60.4 deg |

The hand figure leaves out the REF sampling delay and the loop's delays (about 5.6 deg at 1.56 MHz for e^(-sT/2)):
67.4 - 5.6 = 61.8 deg against the model's 61.4 at tt. The loop bench's start (CI run): N = 16, the band and trim of
the model's cold start (tt band 3 trim 5, slow band 2 trim 7, fast band 4 trim 3), VC = VCTRL at VHI, FB lagging
1 ns, direct mode; the aid pumped one packet (FCDN) and handed over at 1.27 us at every corner; the settling test
beside spe: slope -0.23 / 1.80 / -0.00 ps/us and VCTRL drift -0.007 / 0.059 / 0.000 mV/us (bounds 2 and 2).

## Oscillator (ring bench, CI run, -40 / 125 C)

| figure | tt | slow | fast |
|---|---|---|---|
| lock band and VCTRL of 800 MHz | 3 at 642 mV / 4 at 563 mV | 1 at 573 / 2 at 511 | 4 at 560 / 5 at 516 |
| smallest k = d ln f / d ln I_vi over the bands, low / high end of W | 0.89, 0.82 / 0.90, 0.79 | 0.85, 0.80 / 0.78, 0.70 | 1.02, 0.93 / 1.09, 0.97 |
| supply sensitivity at the lock point (MHz/V) | +137 / -109 | +385 / +199 | -181 / -420 |
| ring and buffer power at the band nearest 800 MHz, 0.80 V | 0.90 / 1.03 mW | 0.73 / 0.79 | 1.12 / 1.32 |

k is below the DR-1 budget of 0.85 at the slow corner's high end; the gain calibration covers it (trim 7 at slow in
the CI run's cold start, and the model's bandwidth stays inside 1-2 MHz).

## Pump (pump bench, CI run, 20 mismatch samples a corner)

| figure | tt | slow | fast |
|---|---|---|---|
| Icp (UP held on) at the sample's lock point | 20.6-25.5 uA | 21.5-23.4 uA | 23.8-28.8 uA |
| UP/DN mismatch over W | 0.41-5.25% | 1.33-5.82% | 0.55-5.72% |

The mismatch over W reaches 5.8% at the window's ends in the worst samples, against the block budget of 2%; the
static phase error at the lock point stays within 53 ps. Nominal devices (bench runs): slope 100.1 / 101.1 / 99.4%,
static phase error -12.7 / -20.7 / -12.6 ps, mismatch 0.35 / 1.9 / 0.65%. At the slow corner the window's ends show
-95 ps (0.35 V) and +61 ps (0.80 V) with nominal devices (bench run; docs/failures.md).

## Divider (div bench, CI run)

Exact N for 10..16 at every corner and both temperature ends; top input frequency 4000 MHz (tt, fast) and 3200 MHz
(slow); 0.042-0.060 mW for both blocks at 800 MHz, N = 16; CK-to-FB delay 448-459 ps (tt), 618-631 ps (slow),
329-346 ps (fast).

## Logic (RTL)

`make test-rtl`: Verilator lint clean (-Wall), comparator test 15 passed, sequencer test 19 passed (Icarus and
Verilator each), reset test unknown_outputs = 0. Logic bench around the model (`logic`, CI run): 0 failed checks,
monitor_missed 0, monitor_false 0 (110 locked windows at N = 16 and 10), CALFAIL where calibration cannot succeed,
relock after a drift past a band edge and after writes of N, recovery from VCTRL = VDD in the top band. The logic's
area and power through the flow are not measured yet (pending).

## Corner crossings (make crossings, schematic, docs/crossings.md)

Met at every crossing run: divider, search step, the ring's coverage and overlap, the locked bench where it ran,
the pump at three of four crossings. Missed: the pump at ss, -40 C (slope 89.0%, static phase error 116.6 ps with
nominal devices), the supply push (-5.84% at ff 125 C 1.14 V, +5.45% and -8.09% with R and C at the opposite
corner), and the whole-PLL deck's operating point at ss, -40 C. Each stands on the pending list.
