# Datasheet

500-800 MHz integer-N sampling-clock PLL, IHP SG13G2, 1.2 V core devices. Supply 1.14-1.26 V, -40 to 125 C.
REF 50 MHz, N = 10..16, CLKOUT into 100 fF. The charge pump pll_cp and the ring pll_ring are drawn (layout/pll_cp.py,
layout/pll_ring.py) and every bench that uses them simulates their extracted netlists ("extracted pump", "extracted
ring": devices as drawn with parallel fingers merged, wiring capacitance, no wire resistance) in the slower of two
views (pre_layout=1, RV-14); the ring, ring_top, pump and cp benches also run the faster view (pre_layout=0, as
Magic's extraction writes it) and print both (figures named _slow and _fast), their rows reading the worse; the
other blocks are schematics (transistor netlists with junction areas and estimated wire loads as separate capacitors). Model figures
come from the C++ loop model around the Verilated logic, fed with block characterisations made in the same bench run
at the same corner. Each figure names its run and its source.

Runs:
- **CI run**: `signoff run signoff/cp.toml` and `signoff run signoff/ring.toml` (each SIGNOFF PASS) and `signoff run
  signoff/pll.toml` (SIGNOFF OPEN: 39 of 40 spec items passed; aid_saving, not built yet, fails and is on the
  pending list) by `.ci/run`: the clean-clone CI run of commit 6d4735f, 2026-12-25, exit 0, 28.1 minutes on 8 cores
  (real 28m04s, user 200m52s; the PLL's spec check 1385 s, its faults 216 s, cp.toml and ring.toml beside it; the
  PLL's 4 faults caught, and the pump's and the ring's layout faults caught by LVS). pll_cp and pll_ring are their
  extracted layouts, slower view, in every bench that uses them; the ring, ring_top, pump and cp benches run both
  views. Corners: tt (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 125 C, wcs R and C), fast (ff, 1.26 V, -40 C, bcs R and
  C); the ring, divider, cp and powerup benches and signoff/ring.toml's ring bench at -40 and 125 C of each corner;
  the pump bench at 20 mismatch samples a corner; the random-jitter estimate at slow alone (its rows' corner). The
  lock, cold-start and phase-noise plots are drawn from this run's files by `make plots`' commands.
- **CI runs of commits d72314c and 06453b6**: the same commands, 2026-12-25, exit 0 in 29.7 minutes each (spec
  1473 and 1468 s), the same circuits, every figure of the two the same: as the CI run's but the settling run's
  (spe +4.94 ps at tt and +16.45 at slow, lock 2.88 us and held 4.09 us at slow, held 3.70 us at fast, the model's
  agreement 5.5% at tt: the run's step ceiling and length since) and the mismatch samples' crossings and spurs
  within 0.02 ps and 0.1 dB (their lock point's shorter reads since).
- **CI run of commit 081b4a7**: the same commands, 2026-12-25, exit 0 in 43.0 minutes (spec 2019 s, faults 430 s), the
  same circuits: every row's figure as in the runs of d72314c and 06453b6 at its printed precision but for the lock
  held (4.34 / 5.09 / 4.20 us: its settling run was 1 us longer), the supply push at tt, 125 C (+0.06%) and the
  random-jitter estimate (its ISF from 36 kicks in one deck: 10.78 ps at slow; tt and fast estimated in CI then).
- **rj-corners**: `make rj-corners`' runs at tt and fast (bench/full.toml's model_rj: the model bench with its
  random-jitter estimate; `signoff sim -j 2 bench/full.toml model_rj --corner tt,fast`) of commit d72314c,
  2026-12-25.
- **CI run of commit 06d071c**: the same commands, 2026-12-25, exit 0 in 57.6 minutes (spec 2384 s, faults 942 s), the
  same circuits as the CI run: its benches read every band of the oscillator table and the mirror_ratio fault reran
  the model bench at three corners. Cited where a section says so.
- **CI run of commit 73d11ee**: the same commands, 2026-12-24, exit 0 in 59.7 minutes (spec 2571 s, faults 866 s),
  before the PFD's pulse limit (RV-10) and the pump bench's shorter mismatch samples. 73d11ee and e8af28e were an
  earlier session's commits whose work landed as commit 50a4293; their hashes are not in this history. Cited where a
  row says so: figures the benches no longer print (a sample's slope, held current and mismatch over W; the cp
  bench's slope).
- **CI run of commit ff1054d**: the same commands, 2026-12-24, exit 0 in 49.1 minutes (spec 35.1, faults 11.7), the
  drawn pump and ring in the faster view only and the ring read over rises 11..16 (no settled window); the clean-clone
  run of commit eb149f9 (docs and comments changed only) gave every figure the same in 42.5 minutes. Cited below only
  where a section says so.
- **schematic pump**: the pump and cp benches of commit 6305e84 (the same circuits) with `--schematic` (pll_cp as its
  schematic), nominal devices, `signoff sim ... --corner C --samples 0 --schematic`, 2026-12-23.
- **bench runs**: `signoff sim signoff/pll.toml BENCH --corner C` while designing, 2026-12-23 (and, for the
  powerup bench at the old 16 us wait, 2026-12-24: docs/review.md, RV-16).
- **loop-full**: `make loop-full` (the whole transistor loop), section below.
- **crossings**: `make crossings` (docs/crossings.md).

## Specification rows

| # | row | limit | tt | slow | fast | source, run |
|---|---|---|---|---|---|---|
| 1 | lowest band at VCTRL = 0.35 V, -40 / 125 C (the row reads the faster view, the worse; slower view in brackets) | <= 500 MHz | 291 / 293 (276 / 277) | 245 / 240 (233 / 228) | 350 / 359 (329 / 338) | extracted layout, ring, CI run |
| 1 | highest band at VCTRL = 0.80 V, -40 / 125 C (slower view, the worse; faster view in brackets) | >= 800 MHz | 977 / 974 (1183 / 1176) | 876 / 853 (1055 / 1023) | 1095 / 1112 (1334 / 1351) | extracted layout, ring, CI run |
| 1 | smallest overlap of adjacent bands, -40 / 125 C (faster view, the worse; slower view in brackets) | >= 1% | 11.1 / 8.52 (13.4 / 10.8) | 8.31 / 6.15 (10.8 / 8.53) | 14.1 / 11.1 (16.3 / 13.2) | extracted layout, ring, CI run |
| 2 | lock from a preset band, worst over N = 10..16 and the VLO, VMID, VHI starts | <= 5 us | 2.92 | 3.44 | 2.54 | model (extracted pump and ring), model bench, CI run |
| 3 | bandwidth, every N and lock point (and the drift ramps' far ends) | 1-2 MHz | 1.45-1.75 | 1.62-1.94 | 1.48-1.68 | model (extracted pump and ring), CI run |
| 3 | phase margin, every N and lock point, with the tuning path | >= 55 deg | 59.4-60.3 | 56.6-59.2 | 58.32-58.40 | model (extracted pump and ring), CI run |
| 4 | static phase error, settled transistor loop (signed) | <= 100 ps | +4.9 | +16.4 | +0.8 | extracted pump and ring (settling run), loop, CI run |
| 4 | static phase error, pump with its PFD, 20 mismatch samples (signed range, the worse view of each sample) | <= 100 ps | -13.4..+36.1 | -4.9..+64.7 | -16.7..+21.9 | extracted pump and ring, pump, CI run |
| 4 | static phase error of the drawn pump alone at VCTRL = 0.35 / 0.80 V, untrimmed, -40 C (the worse view) | <= 100 ps | -7.1 / +14.5 | +8.0 / +18.7 | -11.4 / +4.1 | extracted layout, cp (signoff/cp.toml), CI run |
| 4 | the same at 125 C | <= 100 ps | -39.5 / +27.3 | -21.7 / +55.0 | -63.9 / +12.1 | extracted layout, cp, CI run |
| 5 | reference spur, 20 mismatch samples | <= -35 dBc | -73.1..-71.5 | -75.6..-73.6 | -69.7..-67.2 | extracted pump with the extracted ring's measured gain, pump, CI run |
| 6 | random jitter, rms 10 kHz-25 MHz, worst N (each N's own lock point where simulated, else N = 16's sources scaled; at N = 16) | <= 15 ps rms | 9.6 at N = 15 (9.4) | 10.8 at N = 15 (10.0) | 8.9 at N = 11 (8.3) | model estimate (ISF and .noise on the extracted pump and ring, the other blocks schematics), model bench, CI run |
| 7 | frequency monitor: 2% missed / locked loop flagged | 0 / 0 | 0 / 0 | | | model and RTL, logic bench, CI run |
| 8 | power in lock at 800 MHz, 100 fF | <= 9 mW | 2.42 | 2.14 | 2.73 | extracted pump and ring, locked, CI run |
| 8 | the IP in lock: analog above + logic (flow, real clock rates; its slow / fast corner) | <= 9 mW | 2.42 + 0.97..1.47 = 3.39..3.89 | 2.14 + 0.97 = 3.10 | 2.73 + 1.47 = 4.20 | extracted pump and ring; OpenROAD flow of pll_ctrl, CI run |
| - | lock, transistor loop from a tap preset with the aid acting (lock_tt, lock_corners) | <= 4 us | 2.62 | 2.86 | 1.80 | extracted pump and ring (settling run), loop, CI run |
| - | lock held at the end of the run | >= 1 us | 3.34 | 4.11 | 3.20 | extracted pump and ring (settling run), loop, CI run |
| - | ring cycles per FB cycle - 16, ten REF cycles in lock | 0 | 0 | 0 | 0 | extracted pump and ring, locked, CI run |
| - | 0.5 ns taken out in ten REF cycles (two runs, +-0.5 ns) | >= 20% | 100.0 | 94.9 | 104.4 | extracted pump and ring, locked, CI run (model, same start: 102.5 / 98.3 / 106.7) |
| - | model against transistors, phase response after the hand-over | <= 20% | 5.4 | 9.6 | 4.3 | model and transistors (extracted pump and ring), loop, CI run |
| - | logic bench failed checks; reset test unknown outputs | 0; 0 | 0; 0 | | | logic bench; Icarus, CI run |
| - | flow: route violations, setup and hold slack at slow and fast with a 5% derate | 0, >= 0, >= 0 | 0, +1.832 ns, +0.057 ns | | | OpenROAD flow of pll_ctrl, flow bench, CI run |
| - | random jitter, stretch (gates nothing) | <= 12 ps | | 10.8 | | model estimate (extracted pump and ring), CI run: met |
| - | drift margin after calibration at one end of -40..125 C and 1.14..1.26 V, run at the others (row drift_margin, every corner since RV-9) | >= 0% | 4.79 | 0.81 | 4.77 | model (extracted pump and ring) from the oscillator path measured at the four ends, CI run |
| own | divider count error, N = 10..16 at 800 and 1100 MHz | 0 | 0 | 0 | 0 | schematic, div, CI run |
| own | divider top input frequency, -40 / 125 C (the sweep stops at 2800 MHz) | >= 2200 MHz | >= 2800 | >= 2800 | >= 2800 | schematic, div, CI run |
| own | pump slope, nominal devices (the pump rows; the worse view) | 90-110% of Icp | 103.6 | 104.5 | 102.2 | extracted pump and ring, pump, CI run |
| own | pump dead zone, nominal devices | 0 ps | 0 | 0 | 0 | extracted pump and ring, pump, CI run |
| own | pump's current, UP held at the lock point, nominal devices (pump_icp; pll_cp's budget 25 uA +-30%) | 17.5-32.5 uA | 27.2 | 23.9 | 30.2 | extracted pump and ring, pump, CI run |
| own | REF stopped in lock (tt): flag; VCTRL's low / high; CLKOUT less the band's floor; the band's top less CLKOUT (refloss_*) | <= 9 FB periods; >= 350 / <= 800 mV; >= 0; >= 0 MHz | 8.58; 540 / 650; +97.3; +61.2 | | | extracted pump and ring, logic in d_cosim, refloss, CI run |
| own | logic area (flow_area, RV-11) | <= 38,055 um2 | 37,221 | | | OpenROAD flow of pll_ctrl, flow, CI run |
| own | one band-search step: VCTRL - VMID | <= 5 mV | 0.0003 | 0.0084 | 0.00005 | extracted pump (the search bench has no ring), search, CI run |
| own | supply push at the 800 MHz lock point, 1.14-1.26 V, -40 / 125 C (the worse view) | +-5% | +0.37 / +0.07 | +0.86 / +0.49 | -0.10 / -0.28 | extracted layout, ring, CI run |
| own | start-up: the worse of the V-to-I current's and the ring's error at the bias wait's end (50 us), -40 / 125 C (powerup_settle) | <= 0.5% | 0.019 / 0.002 | 0.121 / 0.017 | 0.001 / 0.003 | schematics of pll_bias, pll_vi, pll_lf and the extracted ring (slower view), powerup, CI run |

The model's lock from the same starts with the aid disabled (lock_noaid_us, CI run): 0.66-1.56 us at tt, 0.22-2.26
at slow, 0.64-1.08 at fast: the aid, held to its specification's form (the PFD idle while it acts), is slower than
the PFD alone from the taps (docs/review.md, RV-3). Cold start from reset (bias wait 50 us, BIAS_CYC 2500, RV-16;
then search, calibration, acquisition; model, coldstart_us of the model bench at N = 10..16): 71.5-77.3 us at tt,
71.0-77.8 at slow, 71.1-71.7 at fast, CI run (36.9-43.8 us over N and corners with the 16 us wait, CI run of commit
ff1054d). The pump's slope over the 20 mismatch samples (the worse view of each; CI run of commit 73d11ee, a sample
no longer prints it): 100.9-104.6 / 101.4-105.6 / 97.7-104.1% (extracted pump and ring).

## Loop (model bench, CI run; the parameter file the bench writes at each corner)

| figure | tt | slow | fast |
|---|---|---|---|
| R (kOhm), C1 (pF), C2 (pF), measured on pll_lf | 13.95, 32.0, 0.86 | 16.8, 35.2, 0.94 | 11.8, 28.8, 0.79 |
| taps VLO / VMID / VHI (V) | 0.484 / 0.579 / 0.674 | 0.459 / 0.548 / 0.636 | 0.510 / 0.610 / 0.712 |
| pump slope at VMID, trim 4 (Icp, from the charge sweep over +-150 ps, the PFD's limit on; extracted pump); against the held current | 31.6 uA; 119.7% | 27.8 uA; 122.5% | 36.5 uA; 116.1% |
| lock-aid IS (up) | 38.3 uA | 32.6 uA | 45.5 uA |
| PFD reset pulse; REF edge to half the pump's current | 218 ps; 311 ps | 303 ps; 431 ps | 160 ps; 232 ps |
| PFD pulse limit T_LIM, UP / DN held with LIM high (the model takes the mean) | 4.27 / 4.35 ns | 5.46 / 5.55 ns | 3.35 / 3.42 ns |
| divider CK-to-FB delay (800 MHz, N = 16) | 452 ps | 631 ps | 329 ps |
| tuning path at N = 16's lock point (fitted pole + delay; the V-to-I's lag; phase at f_c measured / fitted) | 4.09 + 3.97 ns; 6.52 ns; -5.05 / -5.02 deg | 5.07 + 5.29 ns; 8.41 ns; -6.05 / -6.04 deg | 3.53 + 3.37 ns; 5.50 ns; -4.57 / -4.54 deg |
| trim the cold start chose, N = 10..16 | 3-4 | 5-6 | 2-3 |
| lock point at N = 16 (band, VCTRL; ring bench, slower view, at the corner's temperature beside it) | band 1, 0.634 V (ring bench: band 1, 0.608 V at -40 C) | band 0, 0.645 V (ring bench: band 0, 0.647 V) | band 2, 0.554 V (ring bench: band 2, 0.556 V) |
| hand calculation at N = 16 (f_c, PM without delays) | 1.52 MHz, 70.4 deg | 1.68 MHz, 71.7 deg | 1.74 MHz, 69.3 deg |
| model at N = 16 (with e^(-sT/2), the delays and the tuning path) | 1.57 MHz, 60.1 deg | 1.76 MHz, 58.1 deg | 1.68 MHz, 58.4 deg |
| frequency at fixed VCTRL at the lock point over the four ends (-40 / 125 C, 1.14 / 1.26 V; ring bench, slower view) | span 0.66-0.69% | span 2.74-2.94% | span 2.66-2.95% |
| supply sensitivity at the lock point against Kvco (vdd_sens_ratio, -40 / 125 C; ring bench, slower view) | 0.061 / 0.011 | 0.148 / 0.095 | 0.012 / 0.042 |

The hand figure leaves out the REF sampling delay, the loop's delays and the tuning path; the model's f_c agrees
with it within 10% at every corner (+3.0, +4.6 and -3.4%). The PFD's pulse limit (RV-10) raised the slope near
zero: at slow, VMID, trim 4, Icp over +-150 ps reads 26.37 uA with the PFD before the limit, 27.35 with the limit's
cell and LIM low, 27.81 with LIM high (hand runs of the model's sweep deck, 2026-12-25), so the bandwidth at slow
rose from 1.56-1.85 (CI run of commit 73d11ee) to 1.64-1.94 MHz (CI run of commit 06d071c; 1.62-1.94 in the CI run,
the low end a drift ramp's far end) and the phase margin fell from 57.4 to 56.5-56.6 deg
(pending bandwidth_margin_slow; docs/failures.md). The loop bench's start (CI run): N = 16, the band and
trim of the model's cold start (tt band 1 trim 3, slow band 0 trim 5, fast band 2 trim 3), VC = VCTRL at the tap the
aid must act from (VLO at tt and slow, 484 and 459 mV; VHI at fast, 712 mV), FB lagging 1 ns, direct mode; the aid
handed over at 1.37 / 1.39 / 1.27 us (one packet at each corner: up at tt and slow, down at fast); the settling test
beside spe: slope -0.006 / -0.240 / -0.025 ps/us (bound 2). With the ring in its slower view the N = 16 lock point at
slow sits in band 0 at 0.645 V, above VMID (0.548 V): the settled loop's static phase error is +16.4 ps there and the
pump bench's, with mismatch, up to +64.7 ps (both inside 100 ps). The drift margin's worst pair at slow is N = 15,
calibrated at -40 C, 1.26 V and run at 125 C, 1.14 V: 0.81% left (model, CI run).

## Random jitter (model estimate, bench/rj.py in the model bench: slow from the CI run, tt and fast from rj-corners)

| figure | tt | slow | fast |
|---|---|---|---|
| rj at the worst N (the row: each N's own lock point where simulated, else N = 16's sources scaled) | 9.58 ps (N = 15, scaled) | 10.75 ps (N = 15, scaled) | 8.92 ps (N = 11, scaled) |
| the worst N other than 16 by the scaled ranking: own / scaled (own at slow only) | N = 15: not simulated / 9.58 ps | N = 13: 10.64 / 11.10 ps | N = 11: not simulated / 8.92 ps |
| rj at N = 16, rms 10 kHz-25 MHz | 9.33 ps | 9.93 ps | 8.26 ps |
| V-to-I (the ring's current: mirror chain and floor) | 7.5 | 7.8 | 6.7 |
| the ring's current source XMS | 4.1 | 4.4 | 3.6 |
| the ring's own devices (white / flicker) | 2.1 (1.8 / 1.2) | 2.5 (2.1 / 1.3) | 1.8 (1.5 / 1.0) |
| pump; bias; filter | 2.8; 0.5; 1.3 | 3.2; 0.7; 1.4 | 2.4; 0.4; 1.2 |
| control path against its hand figure (white FM, first-order loop) | 8.6 / 7.0 | 8.9 / 7.1 | 7.6 / 6.3 |
| ISF rms (three-stage rule of thumb 0.41; the ring is current-fed) | 1.28 | 1.26 | 1.28 |

At slow the worst N by the scaled ranking, N = 13 (11.10 ps), reads 10.64 ps at its own lock point, so the row
reads N = 15's scaled 10.75 ps, under the 15 ps row and the 12 ps stretch (CI run; the CI run of commit 081b4a7, with
the ISF from one kicked deck, read 10.78 ps; that of commit ff1054d, with the ring's faster view, 10.82 ps at N = 12).
CI makes the estimate at slow alone, the rows' corner; tt's and fast's are `make rj-corners`' (run rj-corners).

An estimate, not a measurement: the ring's ISF from 28 kicks of 0.5 fC (24 into a ring node, 4 into its rail)
shared among three transients run beside an unkicked one, the sources by `.noise` at 24 bias points of the cycle (the ring's inverters) and at the held lock
point (V-to-I, bias, the pump on and off weighted by the reset pulse's duty, the filter), each shaped by the linear
loop of model/linear.h with the corner's characterised Icp, Kvco, R, C1, C2, delays and tuning path; other N scale
N = 16's sources (the ring's by (f_N / 800 MHz)^2, the control path's by that N's Kvco) with that N's loop, and at
slow the worst of them is simulated at its own lock point (its band, VCTRL and rail). Phase noise by source at
slow, N = 16: docs/phase_noise_slow.png (drawn from the CI run's rj_pn.txt, the pump and
ring extracted, slower view). The three attempts that took the slow figure from 24.1 ps to 12.2 ps (the V-to-I's mirror chain and the
ring's source at long L, the copies at 2 I_vi, a quieter floor) are in docs/attempts/random_jitter-1..3.md; their
cost is pll_vi's power, 1.23 mW at tt (bench run), over its architecture budget of 0.3 mW and inside the 9 mW row. The fourth (docs/attempts/
random_jitter-4.md) took it from 13.05 ps (after the band held over temperature) to 10.66 ps at no power: the
floor's copy reaches VBP through its own diode and an RC-filtered mirror gate, and the loop filter's R follows
R_vi's temperature law.

## Oscillator (the ring's whole table, make ring-table, -40 / 125 C, extracted layout of the ring)

The ring is current-fed: one PMOS source (gate VBP, 2 I_vi) feeds its own rail VR (2 pF); three inverters between VR
and VSS, 4-bit band bank 22.5/45/90/180 fF on every node; an AC-coupled output stage (40 fF into a VDD inverter held
at its trip point by a replica) gives PH at full swing. Each point is read from a settled window (bench/settle.py,
RV-15: the last five periods against the five before, within 0.05%). CI's ring bench runs what its rows read: every
band at 0.35 and 0.80 V in both views, the bands around 800 MHz at 0.40 and 0.75 V (the lock point) and the push
there (README, CI run). The tables below are the whole table's: `make ring-table` (bench ring_table of
bench/full.toml, `python3 bench/ring.py table`) on commit 73f96e5, 2026-12-25 (the circuits of the CI run; `make
ring-table` on commit 06d071c, 6.9 minutes on 8 cores, read the same tables to their printed precision, and
docs/tuning_tt.png is drawn from it), every
corner at -40 and 125 C; its settle figures read 0.014-0.042% (slower view) and 0.009-0.030% (faster view) in
magnitude, no point run again. Kvco, k, the lock point, power, duty and drift are the slower view's (the loop is
designed from it); the faster view gives its range, overlap, push and lock point beside them. The CI run's ring bench
read the same range, overlap, push, lock point and Kvco as these tables to the precision printed here (the same
points, in other decks).

| figure (extracted layout, slower view) | tt | slow | fast |
|---|---|---|---|
| range: bottom band at 0.35 V / top band at 0.80 V (MHz) | 276 / 977; 277 / 974 | 233 / 876; 228 / 853 | 329 / 1095; 338 / 1112 |
| smallest overlap of adjacent bands | 13.4 / 10.8% | 10.8 / 8.53% | 16.3 / 13.2% |
| lock band and VCTRL of 800 MHz | 1 at 608 / 1 at 599 mV | 0 at 603 / 0 at 647 | 2 at 556 / 2 at 509 |
| Kvco at the lock point | 405 / 370 MHz/V | 385 / 347 | 441 / 406 |
| smallest k = d ln f / d ln I_vi over the bands, low end, high end of W | 0.838, 0.827 / 0.798, 0.785 | 0.846, 0.832 / 0.812, 0.797 | 0.830, 0.818 / 0.782, 0.769 |
| supply sensitivity at the lock point (MHz/V); against Kvco there | +24.5 / +4.3; 0.060 / 0.012 | +57.1 / +32.9; 0.148 / 0.095 | -5.1 / -17.0; 0.012 / 0.042 |
| supply push 1.14-1.26 V at the lock point | +0.37 / +0.06% | +0.86 / +0.49% | -0.08 / -0.25% |
| frequency at fixed VCTRL over the four ends (-40 / 125 C x 1.14 / 1.26 V), from this end's lock point | span 0.66 / 0.69% | 2.75 / 2.94% | 2.65 / 2.95% |
| CLKOUT duty at the lock point (pll_buf's budget 45-55%) | 49.5 / 49.8% | 48.3 / 49.5% | 50.0 / 50.0% |
| ring and buffer power at the band nearest 800 MHz, 0.80 V | 0.78 / 0.76 mW | 0.68 / 0.64 | 0.90 / 0.92 |

| figure (extracted layout, faster view, pre_layout=0) | tt | slow | fast |
|---|---|---|---|
| range: bottom band at 0.35 V / top band at 0.80 V (MHz) | 291 / 1183; 293 / 1176 | 245 / 1055; 240 / 1023 | 350 / 1334; 359 / 1351 |
| smallest overlap of adjacent bands | 11.1 / 8.52% | 8.31 / 6.15% | 14.1 / 11.1% |
| supply push 1.14-1.26 V at its lock point | +0.31 / -0.00% | +0.79 / +0.41% | -0.09 / -0.28% |
| lock band and VCTRL of 800 MHz | 2 at 521 / 2 at 514 mV | 1 at 517 / 1 at 562 | 4 at 621 / 4 at 592 |

The rows read the worse view: the bottom band and the overlap from the faster view, the top band from the slower
one (17-18% under the faster view's at 0.80 V at every corner and temperature end); the push reads the larger
magnitude of the two. k is below the DR-1 budget of 0.85 at every high end;
the gain calibration takes it up with the trim (3-4 at tt, 5-6 at slow, 2-3 at fast over N in the model's cold
starts, CI run), and the model's bandwidth stays inside 1-2 MHz; one or two trim steps are left at slow (pending
`trim_centre`). The frequency at fixed VCTRL holds over temperature and supply within the fine range:
drift_margin_pct in the loop section (0.81% at slow's worst pair).

## Pump (pump bench, CI run, 20 mismatch samples a corner, extracted pump and ring)

A mismatch sample runs what its rows read: its lock point (band and VCTRL of 800 MHz on the sample's own ring), the
crossing of zero net charge in both views (over -25..+50 ps, then the rest of +-100 ps on the side the charge points
to), and the ripple there (ref_spur).

| figure | tt | slow | fast |
|---|---|---|---|
| lock band; VCTRL of 800 MHz | 1; 563-671 mV | 0; 573-686 mV | 2-3; 523-645 mV |
| static phase error at the lock point (signed), slower / faster view | -12.0..+36.1 / -13.4..+34.1 ps | -2.7..+64.7 / -4.9..+61.3 ps | -15.3..+21.9 / -16.7..+20.3 ps |
| reference spur | -73.1..-71.5 dBc | -75.6..-73.6 dBc | -69.7..-67.2 dBc |
| Icp (UP held on) at the sample's lock point (CI run of commit 73d11ee) | 26.0-29.7 uA | 23.0-25.6 uA | 28.7-33.8 uA |
| slope, slower / faster view (CI run of commit 73d11ee) | 100.9-104.6 / 99.8-103.5% | 101.4-105.6 / 100.3-104.4% | 98.3-104.1 / 97.7-103.4% |
| UP/DN mismatch over W (CI run of commit 73d11ee) | 0.70-7.13% | 0.94-6.45% | 0.90-8.05% |

The samples are other dies than those of the CI run of commit 73d11ee (-11.7..+46.2 ps at slow): the PFD's pulse
limit added devices to the netlist, and each sample's draws follow it. The same 20 samples at slow with the PFD
before the limit (a hand run of the pump bench on commit 06d071c with pll_pfd of commit 50a4293, 2026-12-25) read
2.1-50.1 ps, mean 20.9 against this run's 24.9 ps, and no sample near its counterpart in this run: the worst of 20
moved by the draws, not by the new cell (docs/failures.md). The mismatch over W reached 8.1% at the window's ends
in the worst samples of the older run, against the block budget of 2%; the static phase error at the lock point
stays within 65 ps (slow, sample 5, slower view). Nominal devices (CI's pump rows; the ring and pump in each view):

| figure (nominal devices) | tt | slow | fast |
|---|---|---|---|
| lock band and VCTRL (slower view) | 1, 635 mV | 0, 647 mV | 2, 555 mV |
| slope, slower / faster view | 103.6 / 102.6% | 104.5 / 103.2% | 102.2 / 101.4% |
| static phase error (signed), slower / faster view | +8.5 / +6.6 ps | +20.8 / +18.1 ps | +3.2 / +1.1 ps |
| Icp (UP held on); PFD reset pulse, slower / faster view | 27.2 uA; 218 / 219 ps | 23.9 uA; 303 / 306 ps | 30.2 uA; 160 / 161 ps |
| UP/DN mismatch over W; reference spur (printed once) | 0.80%; -72.4 dBc | 0.97%; -75.1 dBc | 1.56%; -68.7 dBc |
| the PFD's pulse limit T_LIM, UP / DN held with LIM high | 4.27 / 4.35 ns | 5.46 / 5.55 ns | 3.35 / 3.42 ns |

## The drawn pump (signoff/cp.toml, CI run)

layout/pll_cp.py (gdstk; `make layout`, build/layout/pll_cp.gds, never committed): DRC clean in the kit's KLayout
deck, LVS matched (Magic's extraction, netgen: 64 devices, 36 nets), the layout fault (one mirror-gate Via1 left
out) caught by LVS (CI run). Area 13164 um2 (90 x 146 um, the five 1 pF MIM capacitors a third of it); wiring
capacitance 419 fF in all (pll_cp.wiring_fF, CI run; VSS 193 and VDD 82 fF of it), VCTRL 25 fF, the switching nets 6-10 fF each (UP 6.7,
PHU1 9.2 fF). Drawing: docs/pll_cp_layout.png; floor plan in docs/design.md.

The cp bench of the CI run (signoff/cp.toml's row spe_drawn reads the worse view: 63.9 ps at worst, fast 125 C,
against 100; the pump alone, untrimmed, driven through the PFD's real edges; extracted layout). It reads the crossing
of zero net charge over -25..+50 ps and, where the charge keeps one sign there, the rest of +-100 ps on its side
(two decks at 125 C, 0.35 V at tt and fast, and at 125 C, 0.80 V at slow; one elsewhere); its slope is no longer
printed (the rows below it are the CI run of commit 73d11ee's):

| figure | tt | slow | fast |
|---|---|---|---|
| static phase error at 0.35 / 0.80 V, -40 C, slower / faster view | -1.7, +14.5 / -7.1, +11.2 ps | +8.0, +18.7 / -2.3, +7.7 ps | -8.8, +4.1 / -11.4, +3.7 ps |
| the same at 125 C | -37.0, +26.7 / -39.5, +27.3 ps | -18.2, +55.0 / -21.7, +51.9 ps | -60.5, +10.7 / -63.9, +12.1 ps |
| slope at 0.35 / 0.80 V, -40 C, slower / faster view (CI run of commit 73d11ee) | 100.2, 102.8 / 99.4, 101.9% | 97.0, 100.8 / 96.4, 99.8% | 100.0, 102.8 / 99.5, 102.2% |
| the same at 125 C (CI run of commit 73d11ee) | 99.5, 102.2 / 98.8, 101.4% | 100.1, 101.6 / 99.3, 100.9% | 95.0, 101.5 / 94.6, 101.1% |

The two views differ by at most 11.0 ps in offset (slow, -40 C, 0.80 V; CI run) and 1.0 point in slope (CI run of
commit 73d11ee). Against the CI run of commit 73d11ee the offsets moved by up to 4.8 ps (fast, 125 C, 0.35 V, faster
view: -63.8 against -68.6 ps): the PFD's pulse limit changed its output stage, and the crossing is now read after nine warm-up
cycles (docs/failures.md).

Extracted beside schematic (nominal devices; "schematic pump": commit 6305e84's benches with `--schematic`; the
extracted column, the faster view, the only one simulated then, from the CI run of commit 549f2b0, the same circuits; both before the V-to-I's rsil mix and filtered
floor copy moved the pump bench's lock point, and not rerun since; the cp bench rows do not depend on the V-to-I):

| figure (nominal devices) | tt: schematic / extracted | slow: schematic / extracted | fast: schematic / extracted |
|---|---|---|---|
| pump slope at the lock point (pump bench) | 100.7 / 102.5% | 101.0 / 102.0% | 100.3 / 101.1% |
| static phase error at the lock point (pump bench) | +10.3 / +7.2 ps | +8.5 / +10.9 ps | -10.1 / -1.6 ps |
| reference spur (pump bench) | -80.6 / -76.5 dBc | -86.2 / -78.5 dBc | -76.7 / -72.0 dBc |
| UP/DN mismatch over W (pump bench) | 0.75 / 0.81% | 1.24 / 1.24% | 1.14 / 1.51% |
| PFD reset pulse (pump bench) | 224 / 220 ps | 311 / 306 ps | 164 / 161 ps |
| pump alone at 0.35 / 0.80 V, -40 C (cp bench) | -17.8, +16.4 / -7.6, +11.3 ps | -1.3, +26.1 / +1.9, +15.5 ps | -23.7, +9.0 / -13.2, +1.1 ps |
| pump alone at 0.35 / 0.80 V, 125 C (cp bench) | -58.4, +35.0 / -39.5, +25.5 ps | -36.3, +62.3 / -21.9, +48.9 ps | -88.0, +17.1 / -63.1, +11.5 ps |

The drawn pump's wiring adds about 1-2% of slope (the charge near zero phase rises faster than Icp while the steering
pairs finish switching) and 4-8 dB of spur (-72 dBc at worst, against -35); its offsets at W's ends are smaller than
the schematic's.

## The drawn ring (signoff/ring.toml, CI run)

layout/pll_ring.py (gdstk; `make layout`, build/layout/pll_ring.gds, never committed): DRC clean in the kit's KLayout
deck, LVS matched (Magic's extraction, netgen: 47 devices, 27 nets, parallel fingers as one), the layout fault (the
Via1 of one band switch's gate left out) caught by LVS. Area 14146 um2 (150 x 94 um; the rail's three MIM caps and
the source array half of it); wiring capacitance 418 fF in all (pll_ring.wiring_fF), each ring node: N1 28.7, N2
29.3, N3 31.8 fF (N3 also reaches the output stage's coupling cap; 3.1 fF between neighbouring nodes on their tracks,
0.5 fF N1-N3, 3.2 fF each to VR), VR 82 fF, VBP 142 fF, the band lines B0..B3 25.7 / 37.9 / 38.4 / 25.1 fF, the output stage's G 6.2 and PH
6.3 fF (extracted layout, Magic). Drawing: docs/pll_ring_layout.png; floor plan in docs/design.md.

Row ring_top_drawn (the extracted ring's fastest band at VCTRL = 0.80 V, its current from the V-to-I, -40 / 125 C;
ring bench of signoff/ring.toml: bench/ring.sp's circuit, pll_ring extracted, the other blocks schematics; both
views, the row reading the slower, the worse; extracted layout, CI run; SIGNOFF PASS):

| view | tt | slow | fast |
|---|---|---|---|
| slower (pre_layout=1; the row) | 976.5 / 974.0 MHz | 876.2 / 852.5 MHz | 1094.9 / 1111.9 MHz |
| faster (pre_layout=0, Magic's own) | 1182.8 / 1175.9 MHz | 1054.9 / 1023.2 MHz | 1333.8 / 1350.5 MHz |
| ring current, slower / faster view | 0.707 / 0.771; 0.691 / 0.752 mA | 0.624 / 0.674; 0.585 / 0.633 mA | 0.822 / 0.900; 0.838 / 0.916 mA |
| settle figure, slower / faster view (bound 0.05%) | -0.001 / +0.001; -0.003 / +0.000% | -0.014 / -0.025; -0.002 / 0.000% | +0.007 / +0.008; +0.002 / +0.006% |

The limit is 800 MHz; the slower view leaves 52.6 MHz (6.6%) at slow, 125 C, where the faster view of the CI run
of commit ff1054d (read over rises 11..16) left 225.1.

The extracted ring beside its schematic, each band's frequency at W's ends, Kvco and k at the 800 MHz lock point,
the ring's power and the random-jitter estimate: docs/tables/ring_drawn.md (generated by docs/ring_table.py from the
ring and model benches of commit 73d11ee run with `--schematic` at tt, slow and fast, and from this CI run; the
schematic model bench failed at fast, pending osc_first_step, so its jitter cells there read "not run"). In short
(tt, -40 C; ring bench, transistors): the top band at 0.80 V 1254.4 MHz on the schematic, 976.5 extracted (slower
view, -22.2%); the bottom band at 0.35 V 298.6 and 291.2 (the row's figure, faster view); Kvco at the lock point 398
and 405 MHz/V (lock band 3 and 1); k in the lock band 0.836 and 0.834; ring and buffer 0.77 and 0.78 mW. The
schematic no longer carries the estimated wire loads and fixed caps that the layout replaced, and its devices take
the kit's default pre_layout=1; the extraction adds 29-32 fF of wiring a node, which the slower view keeps beside
the gate's own charge (RV-14: the faster view dropped part of that charge and ran 8% above the old schematic).
The range holds with margin at every corner and both temperature ends in the worse view: the
bottom band at 0.35 V at most 359.2 MHz (fast, 125 C, faster view; limit 500), the top at 0.80 V at least 852.5
(slow, 125 C, slower view; limit 800), the overlap at least 6.15% (slow, 125 C, faster view; limit 1%), so the bands
were not moved; the lock band at 800 MHz is band 1 at tt in the slower view (band 2 in the faster).

## Divider (div bench, CI run)

Exact N for 10..16 at every corner and both temperature ends; it counts right up to the sweep's top, 2800 MHz, at
every corner and temperature (the sweep stops there, above the row's 2200 MHz and the clamped ring's top).

## Start-up (powerup bench, CI run)

Bench `powerup` (bench/powerup.py, RV-16): VDD ramped from 0 to the corner's supply in 1 us; pll_bias, pll_vi and
pll_lf (at the VMID preset) as schematics, the extracted ring (slower view) in band 8. Run A is the ramp and the
bias wait without the ring; short runs of the whole then read the ring from a settled window with the slow nodes
(VH, VBNFF, VC) held at their wait-end values (B), from the settled operating point (C), and at the time the
current first comes within 3% (D); the ring's time within 0.5% follows from the current's record through the
ring's exponent k = ln(f_D / f_C) / ln(I_D / I_C). The split check (IREF_CP at B's operating point against A's
current at the wait's end, bound 0.05%) read within 0.0001% at every point. The wait is 50 us (BIAS_CYC 2500 REF
periods) at every corner. Errors against settled at the wait's end, and when each came within 0.5% (from t = 0):

| corner, temperature | V-to-I current's error | ring's error | powerup_settle (the worse) | V-to-I within 0.5% | ring within 0.5% |
|---|---|---|---|---|---|
| tt, -40 C | -0.019% | -0.007% | 0.019% | 33.3 us | 32.4 us |
| tt, 125 C | -0.001% | +0.002% | 0.002% | 25.3 us | 24.5 us |
| slow, -40 C | -0.121% | -0.106% | 0.121% | 41.1 us | 40.1 us |
| slow, 125 C | -0.008% | -0.017% | 0.017% | 31.3 us | 30.3 us |
| fast, -40 C | -0.001% | -0.001% | 0.001% | 25.5 us | 24.7 us |
| fast, 125 C | -0.000% | +0.003% | 0.003% | 19.4 us | 18.7 us |

Source: schematic (bias, V-to-I, filter) with the extracted ring, transistors; CI run (22-36 s a run). Row
powerup_settle <= 0.5%: 0.121% at worst (slow, -40 C), which also sets the wait: its slowest point came within 0.5%
at 41.1 us, 8.9 us before the release. At the old 16 us wait (bench runs while designing, docs/review.md RV-16)
the V-to-I current was -12.9 / -5.5% (tt), -22.7 / -11.5% (slow) and -5.3 / -1.6% (fast) off settled at -40 / 125 C
and the ring -10.9 to -1.2%: the loop was released on a ring still moving by up to a tenth of its frequency. The
cold start is 34 us longer for it (model, above).

## Logic (RTL)

`make test-rtl` (CI run): Verilator lint clean (-Wall), comparator test 15 passed, sequencer test 59 passed, calibration test
17 passed (the serial calibration against the one-cycle formula: every tie and edge and 5,000 random count pairs at
four gains, 0 mismatches) (Icarus and Verilator each), reset test unknown_outputs = 0. Logic bench around the model
(`logic`, CI run): 50 cases, 0 failed checks, no listed misses, monitor_missed 0, monitor_false 0 (110 locked windows at
N = 16 and 10), CALFAIL where calibration cannot succeed (no band fits, or a gain too weak to trim), relock after a
drift past a band edge and after writes of N, four drift excursions past a band edge and back each relocked in 37.0
us with calfail 0 at the end (RV-7), recovery from VCTRL = VDD in the top band, the next band taken when the searched
band's lock point lies below VLO; REF stopped high and low in LOCKED, in ACQ inside a packet and in the search:
flagged within 9 FB periods, VCTRL held at VMID and the oscillator inside the band's range from 100 ns after the
flag, relock from the kept band 11.9 us after REF returns (32.0 us through a new search); REF and FB lost together:
CALFAIL with no hang; no false flag over 36 runs. Before the flag, a REF stopped in lock now gives the PFD one DN
pulse of T_LIM (RV-10): VCTRL stays at 0.519-0.585 V, inside W, the oscillator within -2.1% of N f_ref (model; in
ACQ and the search, where the limit is off, 0.408-0.777 V, also inside W).

REF stopped on transistors (`refloss`, tt, CI run; the whole PLL in lock at N = 16, extracted pump and ring in
their slower view, the logic in d_cosim run on to LOCKED before REF stops, REF stuck after three cycles): flag at
the core 8.58 FB periods after REF's last falling edge, stuck low and stuck high (row refloss_flag <= 9); one DN
pulse of 4.35 ns (stuck low; two, 4.54 ns in all, stuck high); VCTRL 643 -> 540 mV (103 mV, against the cell's hand
figure of 120 mV) and 618 mV at the tenth FB period, toward VMID; over the whole run VCTRL 540-650 mV, CLKOUT
785-802 MHz against the lock band's 688-864 MHz over W (band 1): margins +97.3 MHz over the band's floor and +61.2
MHz under its top (rows refloss_vctrl_lo >= 350 mV, refloss_vctrl_hi <= 800 mV, refloss_clkout_lo and
refloss_clkout_hi >= 0, all met; the CI run of commit 73d11ee, before the limit, read 233 mV and -42.1 MHz).

Through the kit's stock OpenROAD flow (bench `flow`; placed and routed, extracted parasitics, 5% derate): route
violations 0, worst setup slack +1.832 ns (slow corner), worst hold slack +0.057 ns (fast corner); 2,686 cells,
37,221 um2 of standard cells (CI run; 2,620 cells and 36,595 um2 in the CI run of commit 73d11ee, before RV-17 and
RV-18's synchroniser and window restart; 2,595 and 36,183 um2 in the CI run of commit ff1054d, before RV-16's bias
wait: BIAS_CYC 2500 and its timer 12 bits; was 57,083 um2 with the one-cycle calibration products: row
flow_area <= 38,055, RV-11; the flop count, 345 in the docs before, is not printed by the flow bench). Power at the logic's real clock rates (REF and FB at 50 MHz, the strobe and every other input
idle; OpenSTA's propagation, so the clock network, the flops' clock pins and leakage, with the data toggles of the
counters that run in lock left out: a rough count of 14 flop toggles a REF period adds 4-5%): 0.968 mW at slow, 1.470
mW at fast; with every clock at its SDC period (FB at 200 MHz) 1.49 and 2.27 mW (CI run). The IP in lock at 800 MHz is the
locked bench's analog power plus this: the README's power row.

## Registers and status (pll_ctrl, rtl/pll_ctrl.sv)

The host's port is one register of 16 bits with a write strobe: each rising edge of `cfg_we` loads every field at
once (a write). Writes must be at least 4 REF periods apart (the write crosses into the REF domain as a toggle and
the held fields are copied two REF periods later). Every write restarts acquisition: it clears the try count, lol
and mon, and goes through HOLD (one REF period) to ACQ (cfg_direct = 1) or to PRESET (cfg_direct = 0; a write
during the bias wait lets the wait finish first). N follows a write two or three REF periods after the strobe.

| field | bits | reset | what it sets |
|---|---|---|---|
| cfg_ndiv | 4:0 | 10000 (N = 16) | {P[3:0], S}, N = 2P + S; N = 10..16 are the ones the loop is designed for |
| cfg_band | 3:0 | 8 | the band used with cfg_band_ovr = 1 or cfg_direct = 1 (0 is the fastest band) |
| cfg_band_ovr | 1 | 0 | 1: no band search, the band from cfg_band (the gain calibration still runs unless cfg_trim_ovr) |
| cfg_trim | 2:0 | 4 | the pump trim used with cfg_trim_ovr = 1 or cfg_direct = 1: Icp = 25 uA (6 + trim)/10 |
| cfg_trim_ovr | 1 | 0 | 1: no gain calibration, the trim from cfg_trim |
| cfg_aid_en | 1 | 1 | 1: the lock aid acts in ACQ before the PFD; 0: the PFD alone from ACQ on |
| cfg_direct | 1 | 0 | 1: the write goes straight to ACQ with cfg_band and cfg_trim, from the filter as it is (no bias wait, preset, search or calibration): re-acquisition with a known band and trim |

Status (outputs of pll_ctrl; flops of the REF domain, but for the REF watchdog's override, below):

| bit | reset | meaning |
|---|---|---|
| lock | 0 | in LOCKED (entered after 2 monitor windows in a row with the FB count of 256 REF periods within 1 of 256) and the last window not bad (within 2) |
| lol | 0 | sticky: a bad window in LOCKED (a count off by 3 or more), or a lost REF, since the last write or reset |
| mon | 0 | the frequency monitor: set by a bad window in LOCKED (cleared by a good one and on entering LOCKED), by any window that counts no FB edge (FB stopped), and while REF is lost and in LOST; cleared by a write |
| calfail | 0 | in CALFAIL: three tries failed without lock holding in between (the try count is cleared by 8 windows, 41 us, of held lock), and the loop is parked: filter at VMID, PFD and aid held, until a write or reset |
| last_count | 0 | 11 bits: FB edges in the last window that ended (64 or 256 REF periods; 0: FB stopped) |
| seq_state | 0 | 4 bits: 0 BIAS, 1 PRESET, 2 SEARCH, 3 CAL_LO, 4 CAL_HI, 5 CAL_TRIM, 6 ACQ, 7 TRACK, 8 LOCKED, 9 HOLD, 10 CALFAIL, 11 LOST (REF was lost) |

A lost REF: the watchdog (pll_wd), on FB, flags REF stopped high or low within 9 FB periods of REF's last falling
edge. At once, and while REF stays stopped, lock = 0, lol = mon = 1, the lock aid's lines low, the PFD held and the
filter preset to VMID, so VCTRL settles inside W and CLKOUT at the band's VMID frequency. When REF returns, with
any phase, the logic passes LOST and relocks from the band and trim it held (HOLD, ACQ, TRACK, LOCKED), or searches
again if the loss cut a search or calibration short; never with a bias wait.

## Corner crossings (make crossings, schematic with the extracted pump, docs/crossings.md)

The run of 2026-12-23 on commit 4af3642's circuits (before the V-to-I's rsil mix and filtered floor copy, the loop
filter's R mix and the tuning path's C2; not rerun since) met every row that
ran at (a) slow transistors cold, (b) fast transistors hot at 1.14 V and (c) R and C opposite the transistors: the
ring (fmin <= 388 MHz, fmax >= 979 MHz, overlap >= 4.7%, supply push -2.5..-0.3%), the divider (0 count errors,
>= 2800 MHz), the pump with nominal devices (slope 100.2-101.6%, spe <= 16.4 ps, spur <= -74.0 dBc), the search step
(<= 0.034 mV) and the locked bench (count 0, reduction 93.2-101.8%, 2.12-2.83 mW). The locked bench at (a) failed
its operating point (the probe's transient op past its 10 minutes), as `make loop-full` did at fast: with the
whole-PLL deck's rshunt at 10 GOhm it ran (count 0, reduction 94.4%, 2.16 mW). The ring figures of that run were
read before the rail settled (up to 2.4% high, inside every margin); docs/crossings.md has each run and its time.

## The whole transistor loop (make loop-full, outside CI)

`make loop-full`: bench `loop_full` of bench/full.toml at tt, slow and fast side by side (one ngspice thread a
corner): the model bench's characterisation at the corner, then the loop bench's start (N = 16, the band and trim
of the model's cold start, VC at a preset tap, FB lagging 1 ns, the aid acting) run as the whole transistor deck:
every block transistors (the drawn pump extracted), the logic Verilated in d_cosim; 1.3 x the model's lock time +
1.5 us, within 4-7 us. No row reads it; the same measurements as the loop bench (bench/model.py, mode `full`).
Source: **schematic** with the **extracted pump**, every block on transistors.

Run of 2026-12-25 on commit 06d071c (the circuits of the CI run: the pump and ring extracted in their slower view,
the PFD with its pulse limit), 03:27-04:20 UTC, the three corners side by side (52.5 minutes, 172 CPU-minutes; no other
simulation ran beside it). Source: **extracted layout** of the pump and ring (slower view),
the other blocks **schematic**, every block on transistors, the logic in d_cosim. The logic's lock flag comes after
these runs' end, so LIM stays low and the pulse limit is off throughout (acquisition and the aid's hand-over, as the
limit intends); the refloss bench runs the whole PLL with LIM high.

| figure | tt | slow | fast |
|---|---|---|---|
| lock band, trim; VC's preset tap | 1, 3; 484 mV | 0, 5; 459 mV | 2, 3; 712 mV |
| lock (FB within 0.1%, phase within 100 ps from then on) / held to the run's end | 2.54 / 2.42 us | 3.44 / 2.53 us | 2.06 / 1.94 us |
| the model's lock from the same start | 2.66 us | 3.44 us | 1.92 us |
| static phase error (signed), settling test (bound 2 ps/us) | -8.9 ps, -0.21 ps/us | +4.3 ps, -0.96 ps/us | -8.3 ps, -0.14 ps/us |
| aid: packets; hand-over | 1 up; 1.37 us | 1 up; 1.39 us | 1 down; 1.29 us |
| model against transistors after the hand-over (step_error_pct; the row's limit 20%) | 7.0% | 4.1% | 3.3% |
| loop transient's wall time; the bench's (run length) | 2740 s; 3133 s (4.96 us) | 2789 s; 3151 s (5.97 us) | 2549 s; 2971 s (4.00 us) |

Each corner locked and held lock to the run's end. Against the CI run's settling run (behavioural ring and
dividers: +4.9 / +16.4 / +0.8 ps) the whole deck's static phase error differs by 14, 12 and 9 ps, as in the runs
below.

Run of 2026-12-24 on commit e8af28e (the drawn pump and ring extracted in their slower view, pre_layout=1, RV-14;
the circuits of the CI run of commit 73d11ee, before the PFD's pulse limit; 73d11ee changed pll_vi's comments and the bias wait (RV-16),
which the loop's direct-mode start does not pass through; the characterisation
read the oscillator table before the settled window of RV-15 came in, which moves the table by 0-0.3%), 17:34-18:41
UTC in a worktree of that commit, beside four benches being designed (load 5-8 on 8 cores, so the times are loaded
ones). Source: **extracted layout** of the pump and ring (slower view), the other blocks **schematic**, every block
on transistors, the logic in d_cosim.

| figure | tt | slow | fast |
|---|---|---|---|
| lock band, trim; VC's preset tap | 1, 4; 484 mV | 0, 5; 459 mV | 2, 3; 712 mV |
| lock (FB within 0.1%, phase within 100 ps from then on) / held to the run's end | 2.54 / 2.21 us | 3.44 / 2.64 us | 2.08 / 1.97 us |
| the model's lock from the same start | 2.50 us | 3.52 us | 1.96 us |
| static phase error (signed), settling test (bound 2 ps/us) | -10.0 ps, 0.03 ps/us | +2.3 ps, -1.25 ps/us | -9.8 ps, 1.43 ps/us |
| aid's hand-over | 1.37 us | 1.39 us | 1.29 us |
| model against transistors after the hand-over (step_error_pct; the row's limit 20%) | 10.7% | 6.2% | 1.7% |
| loop transient's wall time; the bench's (run length) | 3114 s; 3805 s (4.75 us) | 3323 s; 4009 s (6.08 us) | 3042 s; 3788 s (4.05 us) |

Each corner locked and held lock to the run's end. The run of 2026-12-23 below (commit 6305e84) had the drawn pump
alone, in the faster view, and the ring as its schematic.

Run of 2026-12-23 on commit 6305e84 (the oscillator table read after the rail settles, rshunt 10 GOhm; the
circuits before the review of the built PLL's fixes, RV-8 and RV-9, and the filtered floor copy), 05:20-07:26 UTC beside two CI runs (load up to 17 on 8 cores, so the times are loaded
ones): tt and fast were run again at 05:43 with the table's time-out at 14 minutes (their first try timed out in
the oscillator table under that load), slow from the `make loop-full` of 05:20. Its hand-over phases (+3.1, -6.3
and +0.1 ns at tt, slow and fast) are clear of the PFD's wrap, so the comparison's start rule of the next commit
gives the same figures.

| figure | tt | slow | fast |
|---|---|---|---|
| lock (FB within 0.1%, phase within 100 ps from then on) / held to the run's end | 2.50 / 2.85 us | 2.94 / 2.67 us | 2.30 / 2.32 us |
| static phase error (signed), settling test (bound 2 ps/us) | -12.1 ps, 0.10 ps/us | -8.4 ps, -1.63 ps/us | -14.5 ps, 0.96 ps/us |
| aid: packets; hand-over | 1 up; 1.39 us | 1 up; 1.33 us | 1 down; 1.27 us |
| model against transistors after the hand-over (step_error_pct; the row's limit 20%) | 7.6% | 5.7% | 5.1% |
| the operating point | gmin stepping | gmin stepping | gmin stepping (failed with 1 TOhm) |
| loop transient's wall time; the bench's (run length) | 5144 s; 5759 s (5.35 us) | 4726 s; 5463 s (5.61 us) | 5226 s; 5983 s (4.62 us) |

The static phase error of that run's whole deck (-8 to -15 ps) differed from its CI settling run's (+2.3 / +5.0 /
-4.3 ps, behavioural ring and dividers) by 10-14 ps at every corner: within the row's 100 ps, and not chased further
(the ring's and dividers' kicks on VCTRL and the supply are the parts the behavioural run leaves out).

Earlier runs, each recorded as it came out:

| figure | tt | slow | fast |
|---|---|---|---|
| commit 4af3642 (the oscillator table read before the rail settled; 2026-12-23, 03:53-05:20 UTC, beside a CI run and the crossings; its folders removed since, figures as read from its logs): lock / held (us) | 2.50 / 2.69 | 2.92 / 2.12 | no run: the operating point failed (every stepping, then "timestep too small") |
| static phase error (signed), settling test | -13.1 ps, slope 0.89 ps/us (bound 2) | not settled: 3.4 ps/us | |
| aid: packets; hand-over | 1 up; 1.39 us | none; 1.27 us | |
| model against transistors after the hand-over (step_error_pct) | 34.7% | 52.0% | |
| loop transient's wall time; the bench's | 3808 s; 4589 s (5.19 us) | 3285 s; 3971 s (5.04 us) | |
| commit a2bbc04's circuits (2026-12-23, about 49 minutes wall, its folders lost with the machine, figures as read from its logs then): lock / held (us) | 2.52 / 2.00 | 1.88 / 3.05 | 2.28 / 1.87 |
| static phase error (signed) | -11.2 ps (slope -1.2 ps/us) | -6.6 ps | -10.9 ps |
| aid packets; hand-over | 1; 1.37 us | | |
| step_error_pct | 10.6% | 144.6% (a cycle slipped right after the hand-over, at -9.0 ns of phase) | 1.2% |

The model's gap on commit 4af3642 (34.7% at tt, 52.0% at slow, each over the 30% that asks for a cause) was
chased: the phase records after the hand-over decay at the same rate, from frequency errors in the ratio 1.8, and
the whole loop settled at VCTRL 0.553 V (slow) and 0.675 V (tt) where the model's table put 800 MHz at 0.497 and
0.651 V: the model's oscillator table was read before the ring's rail settled (docs/failures.md). With the table
read after 12 ns, the model's lock point at slow is 0.5475 V (model bench run of commit 6305e84, 2026-12-23).
