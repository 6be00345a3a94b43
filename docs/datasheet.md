# Datasheet

500-800 MHz integer-N sampling-clock PLL, IHP SG13G2, 1.2 V core devices. Supply 1.14-1.26 V, -40 to 125 C.
REF 50 MHz, N = 10..16, CLKOUT into 100 fF. Nothing is laid out yet: every transistor figure is from the schematic
(transistor netlists with junction areas and estimated wire loads as separate capacitors). Model figures come from
the C++ loop model around the Verilated logic, fed with block characterisations made in the same bench run at the
same corner (schematic). Each figure names its run and its source.

Runs:
- **CI run**: `signoff run signoff/pll.toml` in a clean clone by `.ci/run`, 2026-12-22, commit 2c0c607 (34.0 minutes
  in all; spec step 1588 s, faults 396 s; SIGNOFF OPEN). The run of commit 05a03e6 (a refactor of the model
  bench's band rule, checked to give the same bands) gave every figure the same (36.3 minutes). Corners: tt (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 125 C,
  wcs R and C), fast (ff, 1.26 V, -40 C, bcs R and C); the ring and divider benches at -40 and 125 C of each corner;
  the pump bench at 20 mismatch samples a corner. (A clean-clone run of commit 99e8d87 an hour before gave the same
  figures but for the loop bench, whose settling run was then 1.5 us shorter and left spe unsettled at slow, and for
  the band fault, which errored: both mended in between, docs/failures.md.)
- **bench runs**: `signoff sim signoff/pll.toml BENCH --corner C` while designing, 2026-12-22.
- **crossings**: `make crossings` (docs/crossings.md) and the reruns named there.

## Specification rows

| # | row | limit | tt | slow | fast | source, run |
|---|---|---|---|---|---|---|
| 1 | lowest band at VCTRL = 0.35 V, -40 / 125 C | <= 500 MHz | 272 / 324 | 219 / 255 | 338 / 414 | schematic, ring, CI run |
| 1 | highest band at VCTRL = 0.80 V, -40 / 125 C | >= 800 MHz | 1037 / 1221 | 884 / 1012 | 1210 / 1464 | schematic, ring, CI run |
| 1 | smallest overlap of adjacent bands, -40 / 125 C | >= 1% | 8.47 / 3.90 | 6.18 / 2.11 | 10.9 / 5.66 | schematic, ring, CI run |
| 2 | lock from a preset band, worst over N = 10..16 and the VLO, VMID, VHI starts | <= 5 us | 3.00 | 3.58 | 2.56 | model, model bench, CI run |
| 3 | bandwidth, every N and lock point | 1-2 MHz | 1.53-1.66 | 1.44-1.47 | 1.41-1.61 | model, CI run |
| 3 | phase margin, every N and lock point | >= 55 deg | 61.1-61.4 | 61.7-61.9 | 60.1-60.4 | model, CI run |
| 4 | static phase error, settled transistor loop (signed) | <= 100 ps | -1.9 | -4.0 | -8.8 | schematic (settling run), loop, CI run |
| 4 | static phase error, pump with its PFD, 20 mismatch samples (signed range) | <= 100 ps | -10.2..+27.7 | -16.0..+33.7 | -13.7..+11.4 | schematic, pump, CI run |
| 5 | reference spur, 20 mismatch samples | <= -35 dBc | -102.2..-88.7 | -106.6..-89.7 | -95.9..-79.3 | schematic with the ring's measured gain, pump, CI run |
| 6 | random jitter (estimate) | <= 15 ps rms | not built | | | pending |
| 7 | frequency monitor: 2% missed / locked loop flagged | 0 / 0 | 0 / 0 | | | model and RTL, logic bench, CI run |
| 8 | power in lock at 800 MHz, 100 fF | <= 9 mW | 1.93 | 1.73 | 2.13 | schematic, locked, CI run |
| - | lock, transistor loop from a tap preset with the aid acting (lock_tt, lock_corners) | <= 4 us | 2.72 | 2.96 | 2.48 | schematic (settling run), loop, CI run |
| - | lock held at the end of the run | >= 1 us | 3.87 | 3.95 | 3.75 | schematic (settling run), loop, CI run |
| - | ring cycles per FB cycle - 16, ten REF cycles in lock | 0 | 0 | 0 | 0 | schematic, locked, CI run |
| - | 0.5 ns taken out in ten REF cycles (two runs, +-0.5 ns) | >= 20% | 90.4 | 83.6 | 97.1 | schematic, locked, CI run (model, same start: 91.7 / 84.1 / 98.9) |
| - | model against transistors, phase response after the hand-over | <= 20% | 4.2 | 3.1 | 4.6 | model and schematic, loop, CI run |
| - | logic bench failed checks; reset test unknown outputs | 0; 0 | 0; 0 | | | logic bench; Icarus, CI run |
| - | flow (route, setup, hold) | 0, >= 0, >= 0 | not built | | | pending |
| - | drift margin after calibration (stretch, gates nothing) | >= 0% | -13.7..-9.1 | -11.0..-7.7 | -14.5..-9.0 | model from the ring measured at both temperature and supply ends, CI run: missed (pending `drift_after_calibration`) |
| own | divider count error, N = 10..16 at 800 and 1100 MHz | 0 | 0 | 0 | 0 | schematic, div, CI run |
| own | divider top input frequency, -40 / 125 C | >= 2200 MHz | >= 4000 | 3200 | >= 4000 | schematic, div, CI run |
| own | pump slope, nominal devices (the pump rows) | 90-110% of Icp | 100.3 | 100.8 | 99.7 | schematic, pump, CI run |
| own | pump dead zone, nominal devices | 0 ps | 0 | 0 | 0 | schematic, pump, CI run |
| own | one band-search step: VCTRL - VMID | <= 5 mV | 0.0003 | 0.0084 | 0.00004 | schematic, search, CI run |
| own | supply push at the 800 MHz lock point, 1.14-1.26 V, -40 / 125 C | +-5% | +3.29 / +2.59 | +4.36 / +3.42 | +2.34 / +1.80 | schematic, ring, CI run |

The model's lock from the same starts with the aid disabled (lock_noaid_us, CI run): 0.28-1.62 us at tt, 0.28-2.14
at slow, 0.30-1.18 at fast: the aid, held to its specification's form (the PFD idle while it acts), is slower than
the PFD alone from the taps (docs/review.md, RV-3). Cold start from reset (bias wait 16 us, search, calibration,
acquisition; model): 37.2-44.0 us over N and corners. The pump's slope over the 20 mismatch samples: 98.3-102.5 /
99.4-102.6 / 97.1-102.1%.

## Loop (model bench, CI run; the parameter file the bench writes at each corner)

| figure | tt | slow | fast |
|---|---|---|---|
| R (kOhm), C1 (pF), C2 (pF), measured on pll_lf | 14.0, 32.0, 1.31 | 15.7, 35.2, 1.44 | 12.5, 28.8, 1.18 |
| taps VLO / VMID / VHI (V); source resistance through the preset gates | 0.484 / 0.579 / 0.674; 7.05 kOhm | 0.459 / 0.548 / 0.636; 9.10 kOhm | 0.510 / 0.610 / 0.712; 5.18 kOhm |
| pump slope at VMID, trim 4 (Icp, from the charge sweep) | 26.7 uA | 24.8 uA | 30.1 uA |
| lock-aid IS (up) | 37.5 uA | 33.9 uA | 42.8 uA |
| PFD reset pulse; REF edge to half the pump's current | 207 ps; 231 ps | 289 ps; 319 ps | 151 ps; 173 ps |
| divider CK-to-FB delay (800 MHz, N = 16) | 452 ps | 631 ps | 329 ps |
| trim the cold start chose, N = 10..16 | 6-7 | 7 | 4-5 |
| hand calculation at N = 16 (f_c, PM without delays) | 1.60 MHz, 67.4 deg | 1.44 MHz, 67.6 deg | 1.63 MHz, 66.5 deg |
| model at N = 16 (with e^(-sT/2) and the delays) | 1.66 MHz, 61.1 deg | 1.45 MHz, 61.8 deg | 1.61 MHz, 60.4 deg |
| frequency at fixed VCTRL over the four ends (-40 / 125 C, 1.14 / 1.26 V), lock band | -7.1..+13.2% | -13.8..+3.5% | -2.3..+20.6% |

The hand figure leaves out the REF sampling delay and the loop's delays (6.0 deg at 1.66 MHz for e^(-sT/2) alone):
67.4 - 6.0 = 61.4 deg against the model's 61.1 at tt, the rest the PFD's and divider's 0.68 ns (0.4 deg). The loop bench's start (CI run): N = 16, the band and trim of
the model's cold start (tt band 2 trim 7, slow band 1 trim 7, fast band 3 trim 5), VC = VCTRL at VLO (tt, slow) or
VHI (fast), FB lagging 1 ns, direct mode; the aid pumped one packet and handed over at 1.37 / 1.33 / 1.27 us; the
runs lasted 6.6 / 6.9 / 6.2 us; the settling test beside spe: slope -0.006 / 0.009 / -0.007 ps/us and VCTRL drift
0.000 mV/us at every corner (bounds 2 and 2).

## Oscillator (ring bench, CI run, -40 / 125 C)

The ring is current-fed: one PMOS source (gate VBP, 2 I_vi) feeds its own rail VR (2 pF); three inverters between VR
and VSS, 4-bit band bank 22.5/45/90/180 fF on every node; an AC-coupled output stage (40 fF into a VDD inverter held
at its trip point by a replica) gives PH at full swing.

| figure | tt | slow | fast |
|---|---|---|---|
| lock band and VCTRL of 800 MHz | 1 at 515 mV / 3 at 635 mV | 0 at 567 / 1 at 557 | 3 at 592 / 5 at 538 |
| smallest k = d ln f / d ln I_vi over the bands, low / high end of W | 0.85, 0.83 / 0.78, 0.76 | 0.85, 0.83 / 0.79, 0.77 | 0.84, 0.82 / 0.77, 0.75 |
| supply sensitivity at the lock point (MHz/V) | +215 / +171 | +291 / +228 | +153 / +118 |
| CLKOUT duty at the lock point (pll_buf's budget 45-55%) | 49.9 / 50.0% | 49.1 / 49.7% | 50.4 / 50.3% |
| ring and buffer power at the band nearest 800 MHz, 0.80 V | 0.75 / 0.80 mW | 0.62 / 0.66 | 0.89 / 1.01 |

k is below the DR-1 budget of 0.85 at every high end; the gain calibration takes it up with the trim (7 at slow,
6-7 at tt, 4-5 at fast over N in the model's cold starts, CI run), and the model's bandwidth stays inside 1-2 MHz;
no trim is left at slow (pending `trim_centre`). The frequency at fixed VCTRL moves with temperature by more than
the fine range: the model bench's drift figures and drift_margin_pct in the loop section.

## Pump (pump bench, CI run, 20 mismatch samples a corner)

| figure | tt | slow | fast |
|---|---|---|---|
| Icp (UP held on) at the sample's lock point | 24.3-26.8 uA | 22.1-24.1 uA | 26.2-31.0 uA |
| slope of charge against phase | 98.3-102.5% | 99.4-102.6% | 97.1-102.1% |
| UP/DN mismatch over W | 0.43-5.26% | 1.32-5.84% | 0.54-5.73% |

The mismatch over W reaches 5.8% at the window's ends in the worst samples, against the block budget of 2%; the
static phase error at the lock point stays within 34 ps. Nominal devices (CI's pump rows): slope 100.3 / 100.8 /
99.7%, static phase error +1.8 / +3.1 / -6.9 ps, mismatch 0.35 / 1.89 / 0.65%, spur -90.1 / -93.9 / -83.0 dBc.

## Divider (div bench, CI run)

Exact N for 10..16 at every corner and both temperature ends; top input frequency 4000 MHz (tt, fast) and 3200 MHz
(slow); 0.042-0.060 mW for both blocks at 800 MHz, N = 16; CK-to-FB delay 448-459 ps (tt), 619-631 ps (slow),
329-346 ps (fast).

## Logic (RTL)

`make test-rtl`: Verilator lint clean (-Wall), comparator test 15 passed, sequencer test 19 passed (Icarus and
Verilator each), reset test unknown_outputs = 0. Logic bench around the model (`logic`, CI run): 0 failed checks,
monitor_missed 0, monitor_false 0 (110 locked windows at N = 16 and 10), CALFAIL where calibration cannot succeed
(no band fits, or a gain too weak to trim), relock after a drift past a band edge and after writes of N, recovery
from VCTRL = VDD in the top band, the next band taken when the searched band's lock point lies below VLO. The
logic's area and power through the flow are not measured yet (pending).

## Corner crossings (make crossings, schematic, docs/crossings.md)

The first crossing runs met the divider, search step, the ring's coverage and overlap and the locked bench where it
ran, and missed three things, each since mended and run again on the CI run's circuits (docs/crossings.md): the
pump at ss, -40 C (now slope 100.7%, spe +18.1 ps, spur -85.9 dBc nominal), the supply push (now +1.2..+4.7% at the
three crossings, every ring row met) and the whole-PLL deck's operating point at ss, -40 C (now converges: locked
bench count 0, reduction 83.0%, 1.55 mW).
