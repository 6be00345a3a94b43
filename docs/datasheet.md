# Datasheet

500-800 MHz integer-N sampling-clock PLL, IHP SG13G2, 1.2 V core devices. Supply 1.14-1.26 V, -40 to 125 C.
REF 50 MHz, N = 10..16, CLKOUT into 100 fF. The charge pump pll_cp is drawn (layout/pll_cp.py) and every bench
that uses it simulates its extracted netlist ("extracted pump": devices as drawn, wiring capacitance, no wire
resistance); the other blocks are schematics (transistor netlists with junction areas and estimated wire loads as
separate capacitors). Model figures come from the C++ loop model around the Verilated logic, fed with block
characterisations made in the same bench run at the same corner. Each figure names its run and its source.

Runs:
- **CI run**: `signoff run signoff/cp.toml` (SIGNOFF PASS) and `signoff run signoff/pll.toml` (SIGNOFF OPEN, the
  one failure random jitter, pending) in a clean clone by `.ci/run`, 2026-12-22, commit a6579d0 (44.2 minutes in
  all on 8 cores; spec step 1879 s, faults 646 s). Its figures but the flow's and the jitter estimate's are the same
  as the clean-clone run of commit dbc8fa3 an hour before (47.9 minutes on a machine that two other simulation jobs
  shared). Corners: tt (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 125 C, wcs R and C), fast (ff, 1.26 V, -40 C, bcs R and
  C); the ring, divider and cp benches at -40 and 125 C of each corner; the pump bench at 20 mismatch samples a
  corner. The clean-clone run of commit 057f717 (the pump first drawn, the PFD and converters as before) met every
  row but read the bandwidth at 1.83-1.99 MHz at tt (docs/failures.md); 43.6 minutes.
- **schematic pump**: the pump and cp benches of commit dbc8fa3 (the same circuits) with `--schematic` (pll_cp as its schematic),
  nominal devices, `signoff sim ... --corner C --samples 0 --schematic`, 2026-12-22.
- **bench runs**: `signoff sim signoff/pll.toml BENCH --corner C` while designing, 2026-12-22.
- **crossings**: `make crossings` (docs/crossings.md) and the reruns named there.

## Specification rows

| # | row | limit | tt | slow | fast | source, run |
|---|---|---|---|---|---|---|
| 1 | lowest band at VCTRL = 0.35 V, -40 / 125 C | <= 500 MHz | 272 / 324 | 219 / 255 | 338 / 414 | schematic, ring, CI run |
| 1 | highest band at VCTRL = 0.80 V, -40 / 125 C | >= 800 MHz | 1037 / 1221 | 884 / 1012 | 1210 / 1464 | schematic, ring, CI run |
| 1 | smallest overlap of adjacent bands, -40 / 125 C | >= 1% | 8.47 / 3.90 | 6.18 / 2.11 | 10.9 / 5.66 | schematic, ring, CI run |
| 2 | lock from a preset band, worst over N = 10..16 and the VLO, VMID, VHI starts | <= 5 us | 3.00 | 3.60 | 2.54 | model (extracted pump), model bench, CI run |
| 3 | bandwidth, every N and lock point | 1-2 MHz | 1.64-1.78 | 1.55-1.59 | 1.50-1.72 | model (extracted pump), CI run |
| 3 | phase margin, every N and lock point | >= 55 deg | 60.7-61.2 | 61.2-61.4 | 60.3-60.4 | model (extracted pump), CI run |
| 4 | static phase error, settled transistor loop (signed) | <= 100 ps | +2.8 | +6.1 | -1.3 | schematic and extracted pump (settling run), loop, CI run |
| 4 | static phase error, pump with its PFD, 20 mismatch samples (signed range) | <= 100 ps | -8.2..+25.3 | -6.8..+35.5 | -15.5..+10.1 | extracted pump, pump, CI run |
| 4 | static phase error of the drawn pump alone at VCTRL = 0.35 / 0.80 V, untrimmed, -40 C | <= 100 ps | -7.5 / +11.3 | +3.8 / +18.3 | -12.8 / +1.0 | extracted layout, cp (signoff/cp.toml), CI run |
| 4 | the same at 125 C | <= 100 ps | -39.2 / +26.2 | -22.5 / +51.3 | -59.5 / +11.6 | extracted layout, cp, CI run |
| 5 | reference spur, 20 mismatch samples | <= -35 dBc | -78.0..-76.5 | -81.7..-78.3 | -76.5..-73.0 | extracted pump with the ring's measured gain, pump, CI run |
| 6 | random jitter, rms 10 kHz-25 MHz, N = 16 (worst N, scaled from N = 16's sources) | <= 15 ps rms | 21.5 (24.4) | 24.1 (25.6) | 20.8 (21.2) | model estimate (ISF and .noise on the schematics, extracted pump), model bench, CI run: missed (pending) |
| 7 | frequency monitor: 2% missed / locked loop flagged | 0 / 0 | 0 / 0 | | | model and RTL, logic bench, CI run |
| 8 | power in lock at 800 MHz, 100 fF | <= 9 mW | 1.97 | 1.77 | 2.18 | schematic and extracted pump, locked, CI run |
| - | lock, transistor loop from a tap preset with the aid acting (lock_tt, lock_corners) | <= 4 us | 2.70 | 2.96 | 2.46 | schematic and extracted pump (settling run), loop, CI run |
| - | lock held at the end of the run | >= 1 us | 3.82 | 3.97 | 3.69 | schematic and extracted pump (settling run), loop, CI run |
| - | ring cycles per FB cycle - 16, ten REF cycles in lock | 0 | 0 | 0 | 0 | schematic, locked, CI run |
| - | 0.5 ns taken out in ten REF cycles (two runs, +-0.5 ns) | >= 20% | 92.5 | 85.8 | 99.1 | schematic and extracted pump, locked, CI run (model, same start: 94.3 / 86.9 / 101.0) |
| - | model against transistors, phase response after the hand-over | <= 20% | 3.7 | 3.8 | 4.7 | model and transistors (extracted pump), loop, CI run |
| - | logic bench failed checks; reset test unknown outputs | 0; 0 | 0; 0 | | | logic bench; Icarus, CI run |
| - | flow: route violations, setup and hold slack at slow and fast with a 5% derate | 0, >= 0, >= 0 | 0, +1.70 ns, +0.096 ns | | | OpenROAD flow of pll_ctrl, flow bench, CI run |
| - | drift margin after calibration (stretch, gates nothing) | >= 0% | -13.7..-9.1 | -11.0..-7.7 | -14.5..-9.0 | model from the ring measured at both temperature and supply ends, CI run: missed (pending `drift_after_calibration`) |
| own | divider count error, N = 10..16 at 800 and 1100 MHz | 0 | 0 | 0 | 0 | schematic, div, CI run |
| own | divider top input frequency, -40 / 125 C | >= 2200 MHz | >= 4000 | 3200 | >= 4000 | schematic, div, CI run |
| own | pump slope, nominal devices (the pump rows) | 90-110% of Icp | 102.6 | 102.5 | 101.6 | extracted pump, pump, CI run |
| own | pump dead zone, nominal devices | 0 ps | 0 | 0 | 0 | schematic, pump, CI run |
| own | one band-search step: VCTRL - VMID | <= 5 mV | 0.0003 | 0.0084 | 0.00004 | schematic, search, CI run |
| own | supply push at the 800 MHz lock point, 1.14-1.26 V, -40 / 125 C | +-5% | +3.29 / +2.59 | +4.36 / +3.42 | +2.34 / +1.80 | schematic, ring, CI run |

The model's lock from the same starts with the aid disabled (lock_noaid_us, CI run): 0.26-1.60 us at tt, 0.26-2.18
at slow, 0.30-1.18 at fast: the aid, held to its specification's form (the PFD idle while it acts), is slower than
the PFD alone from the taps (docs/review.md, RV-3). Cold start from reset (bias wait 16 us, search, calibration,
acquisition; model): 37.1-44.0 us over N and corners. The pump's slope over the 20 mismatch samples: 99.6-103.6 /
100.4-103.3 / 98.0-102.9% (extracted pump).

## Loop (model bench, CI run; the parameter file the bench writes at each corner)

| figure | tt | slow | fast |
|---|---|---|---|
| R (kOhm), C1 (pF), C2 (pF), measured on pll_lf | 14.0, 32.0, 1.31 | 15.7, 35.2, 1.44 | 12.5, 28.8, 1.18 |
| taps VLO / VMID / VHI (V); source resistance through the preset gates | 0.484 / 0.579 / 0.674; 7.05 kOhm | 0.459 / 0.548 / 0.636; 9.10 kOhm | 0.510 / 0.610 / 0.712; 5.18 kOhm |
| pump slope at VMID, trim 4 (Icp, from the charge sweep over +-150 ps; extracted pump); against the held current | 28.8 uA; 111.5% | 27.0 uA; 113.9% | 32.2 uA; 109.4% |
| lock-aid IS (up) | 37.5 uA | 33.9 uA | 42.8 uA |
| PFD reset pulse; REF edge to half the pump's current | 220 ps; 266 ps | 306 ps; 370 ps | 161 ps; 198 ps |
| divider CK-to-FB delay (800 MHz, N = 16) | 452 ps | 631 ps | 329 ps |
| trim the cold start chose, N = 10..16 | 6-7 | 7 | 4-5 |
| hand calculation at N = 16 (f_c, PM without delays) | 1.71 MHz, 67.5 deg | 1.55 MHz, 67.5 deg | 1.74 MHz, 66.9 deg |
| model at N = 16 (with e^(-sT/2) and the delays) | 1.77 MHz, 60.7 deg | 1.56 MHz, 61.3 deg | 1.72 MHz, 60.4 deg |
| frequency at fixed VCTRL over the four ends (-40 / 125 C, 1.14 / 1.26 V), lock band | -7.1..+13.2% | -13.8..+3.5% | -2.3..+20.6% |

The hand figure leaves out the REF sampling delay and the loop's delays (6.4 deg at 1.77 MHz for e^(-sT/2) alone):
67.5 - 6.4 = 61.1 deg against the model's 60.7 at tt, the rest the PFD's and divider's 0.72 ns (0.5 deg). The loop bench's start (CI run): N = 16, the band and trim of
the model's cold start (tt band 2 trim 7, slow band 1 trim 7, fast band 3 trim 5), VC = VCTRL at VLO (tt, slow) or
VHI (fast), FB lagging 1 ns, direct mode; the aid pumped one packet and handed over at 1.37 / 1.33 / 1.27 us; the
settling test beside spe: slope 0.045 / -0.041 / -0.008 ps/us (bound 2).

## Random jitter (model estimate, bench/rj.py in the model bench, CI run)

| figure | tt | slow | fast |
|---|---|---|---|
| rj at N = 16, rms 10 kHz-25 MHz | 21.5 ps | 24.1 ps | 20.8 ps |
| V-to-I (the ring's current: mirror chain and floor) | 19.8 | 22.1 | 19.3 |
| the ring's current source XMS | 7.4 | 8.5 | 7.1 |
| the ring's own devices (white / flicker) | 2.1 (1.7 / 1.2) | 2.7 (2.2 / 1.6) | 1.8 (1.5 / 1.0) |
| pump; bias; filter's resistor | 2.1; 1.6; 1.0 | 2.5; 2.1; 1.2 | 2.1; 1.6; 1.0 |
| control path against its hand figure (white FM, first-order loop) | 21.2 / 16.7 | 23.8 / 18.7 | 20.6 / 16.6 |
| ISF rms (three-stage rule of thumb 0.41; the ring is current-fed) | 1.27 | 1.25 | 1.27 |

An estimate, not a measurement: the ring's ISF from 36 kicks of 0.5 fC in one transient (28 into a ring node, 8
into its rail), the sources by `.noise` at 24 bias points of the cycle (the ring's inverters) and at the held lock
point (V-to-I, bias, the pump on and off weighted by the reset pulse's duty, the filter), each shaped by the linear
loop of model/linear.h with the corner's characterised Icp, Kvco, R, C1, C2 and delays. Phase noise by source at
slow: docs/phase_noise_slow.png (drawn from a bench run of the same design, `signoff sim signoff/pll.toml model
--corner slow`, 2026-12-22: the same figures).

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

## Pump (pump bench, CI run, 20 mismatch samples a corner, extracted pump)

| figure | tt | slow | fast |
|---|---|---|---|
| Icp (UP held on) at the sample's lock point | 25.5-27.8 uA | 23.2-24.9 uA | 27.3-32.1 uA |
| slope of charge against phase | 99.6-103.6% | 100.4-103.3% | 98.0-102.9% |
| UP/DN mismatch over W | 0.78-8.77% | 1.05-7.31% | 0.90-10.50% |

The mismatch over W reaches 10.5% at the window's ends in the worst samples (5.8% on the schematic pump of the
previous design), against the block budget of 2%; the static phase error at the lock point stays within 36 ps.
Nominal devices (CI's pump rows): slope 102.6 / 102.5 / 101.6%, static phase error +6.5 / +13.3 / -0.1 ps, mismatch
0.86 / 1.07 / 1.51%, spur -77.4 / -79.3 / -74.0 dBc.

## The drawn pump (signoff/cp.toml, CI run)

layout/pll_cp.py (gdstk; `make layout`, build/layout/pll_cp.gds, never committed): DRC clean in the kit's KLayout
deck, LVS matched (Magic's extraction, netgen: 64 devices, 36 nets), the layout fault (one mirror-gate Via1 left
out) caught by LVS. Area 13164 um2 (90 x 146 um, the five 1 pF MIM capacitors a third of it); wiring capacitance
419 fF in all (pll_cp.wiring_fF; VSS 193 and VDD 82 fF of it), VCTRL 25 fF, the switching nets 6-10 fF each (UP 6.7,
PHU1 9.2 fF). Drawing: docs/pll_cp_layout.png; floor plan in docs/design.md.

Extracted beside schematic (nominal devices; "schematic pump": the same commit's benches with `--schematic`):

| figure (nominal devices) | tt: schematic / extracted | slow: schematic / extracted | fast: schematic / extracted |
|---|---|---|---|
| pump slope at the lock point (pump bench) | 100.7 / 102.6% | 101.1 / 102.5% | 100.3 / 101.6% |
| static phase error at the lock point (pump bench) | +9.2 / +6.5 ps | +13.4 / +13.3 ps | -4.6 / -0.1 ps |
| reference spur (pump bench) | -81.4 / -77.4 dBc | -86.9 / -79.3 dBc | -80.2 / -74.0 dBc |
| UP/DN mismatch over W (pump bench) | 0.75 / 0.86% | 1.22 / 1.07% | 1.15 / 1.51% |
| PFD reset pulse (pump bench) | 224 / 220 ps | 311 / 306 ps | 164 / 161 ps |
| pump alone at 0.35 / 0.80 V, -40 C (cp bench) | -18.1, +16.9 / -7.5, +11.3 ps | +0.2, +29.5 / +3.8, +18.3 ps | -23.0, +9.1 / -12.8, +1.0 ps |
| pump alone at 0.35 / 0.80 V, 125 C (cp bench) | -57.9, +35.2 / -39.2, +26.2 ps | -37.6, +65.4 / -22.5, +51.3 ps | -83.0, +17.0 / -59.5, +11.6 ps |

The drawn pump's wiring adds about 2% of slope (the charge near zero phase rises faster than Icp while the steering
pairs finish switching) and 4-7 dB of spur (-74 dBc at worst, against -35); its offsets at W's ends are smaller than
the schematic's.

## Divider (div bench, CI run)

Exact N for 10..16 at every corner and both temperature ends; top input frequency 4000 MHz (tt, fast) and 3200 MHz
(slow); 0.042-0.060 mW for both blocks at 800 MHz, N = 16; CK-to-FB delay 448-459 ps (tt), 619-631 ps (slow),
329-346 ps (fast).

## Logic (RTL)

`make test-rtl`: Verilator lint clean (-Wall), comparator test 15 passed, sequencer test 19 passed (Icarus and
Verilator each), reset test unknown_outputs = 0. Logic bench around the model (`logic`, CI run): 0 failed checks,
monitor_missed 0, monitor_false 0 (110 locked windows at N = 16 and 10), CALFAIL where calibration cannot succeed
(no band fits, or a gain too weak to trim), relock after a drift past a band edge and after writes of N, recovery
from VCTRL = VDD in the top band, the next band taken when the searched band's lock point lies below VLO. Through
the kit's stock OpenROAD flow (bench `flow`, CI run; placed and routed,
extracted parasitics, 5% derate): route violations 0, worst setup slack +1.70 ns (slow corner, the FB counter's
increment at FB = 200 MHz), worst hold slack +0.096 ns (fast corner); 4,486 cells, 55,733 um2 of standard cells
(370 flops; pll_seq's single-cycle calibration arithmetic is about two thirds of it); power 1.80 mW at slow, 2.74 mW
at fast, with every clock at its SDC period (FB at 200 MHz, its acquisition worst case: about 0.7 mW of the fast
figure is the FB domain) and OpenSTA's default activity. The decks run the logic as a model, so the power row's
1.97 mW leaves it out: with it, lock power is about 3.5-4.5 mW (estimate), under the 9 mW row.

## Corner crossings (make crossings, schematic, docs/crossings.md)

The first crossing runs met the divider, search step, the ring's coverage and overlap and the locked bench where it
ran, and missed three things, each since mended and run again on the CI run's circuits (docs/crossings.md): the
pump at ss, -40 C (now slope 100.7%, spe +18.1 ps, spur -85.9 dBc nominal), the supply push (now +1.2..+4.7% at the
three crossings, every ring row met) and the whole-PLL deck's operating point at ss, -40 C (now converges: locked
bench count 0, reduction 83.0%, 1.55 mW).
