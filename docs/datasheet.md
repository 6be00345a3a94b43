# Datasheet

500-800 MHz integer-N sampling-clock PLL, IHP SG13G2, 1.2 V core devices. Supply 1.14-1.26 V, -40 to 125 C.
REF 50 MHz, N = 10..16, CLKOUT into 100 fF. The charge pump pll_cp and the ring pll_ring are drawn (layout/pll_cp.py,
layout/pll_ring.py) and every bench that uses them simulates their extracted netlists ("extracted pump", "extracted
ring": devices as drawn with parallel fingers merged, wiring capacitance, no wire resistance); the other blocks are
schematics (transistor netlists with junction areas and estimated wire loads as separate capacitors). Model figures
come from the C++ loop model around the Verilated logic, fed with block characterisations made in the same bench run
at the same corner. Each figure names its run and its source.

Runs:
- **CI run**: `signoff run signoff/cp.toml` and `signoff run signoff/ring.toml` (each SIGNOFF PASS) and `signoff run
  signoff/pll.toml` (SIGNOFF OPEN: aid_saving, not built yet, and the own rows refloss_vctrl_lo and
  refloss_clkout_lo, not met, fail; all three are on the pending list) in a clean clone by `.ci/run`, commit
  ff1054d, 2026-12-24, 49.1 minutes on 8 cores (spec check 35.1, faults 11.7; the PLL's 4 faults caught, and the
  pump's and the ring's layout faults caught by LVS). pll_cp and pll_ring are their extracted layouts in every bench
  that uses them (the CI run of commit da84124, before the ring was drawn, had pll_ring as its schematic with
  estimated wire loads). Corners: tt (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 125 C, wcs R and C), fast (ff, 1.26 V,
  -40 C, bcs R and C); the ring, divider and cp benches and signoff/ring.toml's ring bench at -40 and 125 C of each
  corner; the pump bench at 20 mismatch samples a corner. The plots are drawn from this run's files by `make
  plots`. The clean-clone run of commit eb149f9 (docs and comments changed only) gave every figure the same, exit 0
  in 42.5 minutes (spec 30.1, faults 10.4).
- **schematic pump**: the pump and cp benches of commit 6305e84 (the same circuits) with `--schematic` (pll_cp as its
  schematic), nominal devices, `signoff sim ... --corner C --samples 0 --schematic`, 2026-12-23.
- **bench runs**: `signoff sim signoff/pll.toml BENCH --corner C` while designing, 2026-12-23.
- **loop-full**: `make loop-full` (the whole transistor loop), section below.
- **crossings**: `make crossings` (docs/crossings.md).

## Specification rows

| # | row | limit | tt | slow | fast | source, run |
|---|---|---|---|---|---|---|
| 1 | lowest band at VCTRL = 0.35 V, -40 / 125 C | <= 500 MHz | 291 / 293 | 245 / 240 | 350 / 359 | extracted layout, ring, CI run |
| 1 | highest band at VCTRL = 0.80 V, -40 / 125 C | >= 800 MHz | 1185 / 1181 | 1056 / 1028 | 1337 / 1358 | extracted layout, ring, CI run |
| 1 | smallest overlap of adjacent bands, -40 / 125 C | >= 1% | 11.1 / 8.46 | 8.30 / 6.08 | 14.1 / 11.0 | extracted layout, ring, CI run |
| 2 | lock from a preset band, worst over N = 10..16 and the VLO, VMID, VHI starts | <= 5 us | 2.90 | 3.82 | 2.58 | model (extracted pump and ring), model bench, CI run |
| 3 | bandwidth, every N and lock point (and the drift ramp's far end) | 1-2 MHz | 1.36-1.63 | 1.53-1.82 | 1.29-1.58 | model (extracted pump and ring), CI run |
| 3 | phase margin, every N and lock point, with the tuning path | >= 55 deg | 59.7-60.3 | 57.4-59.7 | 58.0-58.7 | model (extracted pump and ring), CI run |
| 4 | static phase error, settled transistor loop (signed) | <= 100 ps | -0.1 | +6.1 | -2.4 | extracted pump and ring (settling run), loop, CI run |
| 4 | static phase error, pump with its PFD, 20 mismatch samples (signed range) | <= 100 ps | -18.2..+18.0 | -19.5..+31.6 | -15.8..+11.8 | extracted pump and ring, pump, CI run |
| 4 | static phase error of the drawn pump alone at VCTRL = 0.35 / 0.80 V, untrimmed, -40 C | <= 100 ps | -7.7 / +11.2 | +1.4 / +14.8 | -12.3 / +2.1 | extracted layout, cp (signoff/cp.toml), CI run |
| 4 | the same at 125 C | <= 100 ps | -42.4 / +26.1 | -23.0 / +52.2 | -68.6 / +11.3 | extracted layout, cp, CI run |
| 5 | reference spur, 20 mismatch samples | <= -35 dBc | -73.7..-72.1 | -76.4..-73.9 | -72.5..-68.2 | extracted pump with the extracted ring's measured gain, pump, CI run |
| 6 | random jitter, rms 10 kHz-25 MHz, worst N (each N's own lock point where simulated, else N = 16's sources scaled; at N = 16) | <= 15 ps rms | 10.4 at N = 14 (9.6) | 10.8 at N = 12 (10.6) | 9.4 at N = 14 (8.7) | model estimate (ISF and .noise on the extracted pump and ring, the other blocks schematics), model bench, CI run |
| 7 | frequency monitor: 2% missed / locked loop flagged | 0 / 0 | 0 / 0 | | | model and RTL, logic bench, CI run |
| 8 | power in lock at 800 MHz, 100 fF | <= 9 mW | 2.34 | 2.07 | 2.81 | extracted pump and ring, locked, CI run |
| 8 | the IP in lock: analog above + logic (flow, real clock rates; its slow / fast corner) | <= 9 mW | 2.34 + 0.94..1.42 = 3.28..3.76 | 2.07 + 0.94 = 3.01 | 2.81 + 1.42 = 4.23 | extracted pump and ring; OpenROAD flow of pll_ctrl, CI run |
| - | lock, transistor loop from a tap preset with the aid acting (lock_tt, lock_corners) | <= 4 us | 2.56 | 3.04 | 2.34 | extracted pump and ring (settling run), loop, CI run |
| - | lock held at the end of the run | >= 1 us | 4.68 | 3.97 | 4.46 | extracted pump and ring (settling run), loop, CI run |
| - | ring cycles per FB cycle - 16, ten REF cycles in lock | 0 | 0 | 0 | 0 | extracted pump and ring, locked, CI run |
| - | 0.5 ns taken out in ten REF cycles (two runs, +-0.5 ns) | >= 20% | 99.4 | 95.6 | 103.7 | extracted pump and ring, locked, CI run (model, same start: 101.2 / 97.0 / 105.0) |
| - | model against transistors, phase response after the hand-over | <= 20% | 6.0 | 4.1 | 2.4 | model and transistors (extracted pump and ring), loop, CI run |
| - | logic bench failed checks; reset test unknown outputs | 0; 0 | 0; 0 | | | logic bench; Icarus, CI run |
| - | flow: route violations, setup and hold slack at slow and fast with a 5% derate | 0, >= 0, >= 0 | 0, +0.604 ns, +0.049 ns | | | OpenROAD flow of pll_ctrl, flow bench, CI run |
| - | random jitter, stretch (gates nothing) | <= 12 ps | | 10.8 | | model estimate (extracted pump and ring), CI run: met |
| - | drift margin after calibration at one end of -40..125 C and 1.14..1.26 V, run at the others (row drift_margin, every corner since RV-9) | >= 0% | 5.42 | 2.94 | 6.60 | model (extracted pump and ring) from the oscillator path measured at the four ends, CI run |
| own | divider count error, N = 10..16 at 800 and 1100 MHz | 0 | 0 | 0 | 0 | schematic, div, CI run |
| own | divider top input frequency, -40 / 125 C (the sweep stops at 2800 MHz) | >= 2200 MHz | >= 2800 | >= 2800 | >= 2800 | schematic, div, CI run |
| own | pump slope, nominal devices (the pump rows) | 90-110% of Icp | 101.8 | 102.5 | 101.7 | extracted pump and ring, pump, CI run |
| own | pump dead zone, nominal devices | 0 ps | 0 | 0 | 0 | extracted pump and ring, pump, CI run |
| own | one band-search step: VCTRL - VMID | <= 5 mV | 0.0003 | 0.0084 | 0.00005 | extracted pump (the search bench has no ring), search, CI run |
| own | supply push at the 800 MHz lock point, 1.14-1.26 V, -40 / 125 C | +-5% | +0.30 / -0.07 | +0.80 / +0.32 | -0.10 / -0.32 | extracted layout, ring, CI run |

The model's lock from the same starts with the aid disabled (lock_noaid_us, CI run): 0.28-1.60 us at tt, 0.28-2.42
at slow, 0.38-1.36 at fast: the aid, held to its specification's form (the PFD idle while it acts), is slower than
the PFD alone from the taps (docs/review.md, RV-3). Cold start from reset (bias wait 16 us, search, calibration,
acquisition; model): 36.9-43.8 us over N and corners. The pump's slope over the 20 mismatch samples: 98.7-102.6 /
100.0-103.6 / 98.3-102.7% (extracted pump and ring).

## Loop (model bench, CI run; the parameter file the bench writes at each corner)

| figure | tt | slow | fast |
|---|---|---|---|
| R (kOhm), C1 (pF), C2 (pF), measured on pll_lf | 13.95, 32.0, 0.86 | 16.8, 35.2, 0.94 | 11.8, 28.8, 0.79 |
| taps VLO / VMID / VHI (V) | 0.484 / 0.579 / 0.674 | 0.459 / 0.547 / 0.636 | 0.509 / 0.610 / 0.711 |
| pump slope at VMID, trim 4 (Icp, from the charge sweep over +-150 ps; extracted pump); against the held current | 29.4 uA; 111.3% | 25.9 uA; 114.1% | 34.3 uA; 109.1% |
| lock-aid IS (up) | 38.3 uA | 32.6 uA | 45.5 uA |
| PFD reset pulse; REF edge to half the pump's current | 220 ps; 265 ps | 306 ps; 370 ps | 161 ps; 198 ps |
| divider CK-to-FB delay (800 MHz, N = 16) | 452 ps | 631 ps | 329 ps |
| tuning path at N = 16's lock point (fitted pole + delay; the V-to-I's lag; phase at f_c measured / fitted) | 4.12 + 4.14 ns; 6.73 ns; -4.86 / -4.85 deg | 5.09 + 5.51 ns; 8.68 ns; -5.87 / -5.85 deg | 3.39 + 3.12 ns; 5.22 ns; -4.03 / -4.01 deg |
| trim the cold start chose, N = 10..16 | 3-4 | 5-6 | 2-3 |
| lock point at N = 16 (band, VCTRL; ring bench at the corner's temperature beside it) | band 2, 0.547 V (ring bench: 0.520 V at -40 C) | band 1, 0.555 V (ring bench: 0.555 V) | band 4, 0.618 V (ring bench: 0.620 V) |
| hand calculation at N = 16 (f_c, PM without delays) | 1.66 MHz, 70.9 deg | 1.66 MHz, 71.7 deg | 1.40 MHz, 66.9 deg |
| model at N = 16 (with e^(-sT/2), the delays and the tuning path) | 1.63 MHz, 59.7 deg | 1.66 MHz, 58.8 deg | 1.40 MHz, 58.4 deg |
| frequency at fixed VCTRL at N = 16's lock point over the four ends (-40 / 125 C, 1.14 / 1.26 V; ring bench) | span 0.74-0.76% | span 2.57-2.76% | span 1.85-2.01% |
| supply sensitivity at the lock point against Kvco (vdd_sens_ratio, -40 / 125 C; ring bench) | 0.046 / 0.011 | 0.132 / 0.058 | 0.015 / 0.054 |

The hand figure leaves out the REF sampling delay, the loop's delays and the tuning path; the model's f_c agrees
with it within 10% at every corner (-2, +0.3 and +0.4%). The loop bench's start (CI run): N = 16, the band and trim
of the model's cold start (tt band 2 trim 4, slow band 1 trim 5, fast band 4 trim 2), VC = VCTRL at the tap the aid
must act from (VHI at tt, VLO at slow and fast), FB lagging 1 ns, direct mode; the aid handed over at 1.27 / 1.33 /
1.35 us (one packet at each corner: down at tt, up at slow and fast); the settling test beside spe: slope -0.006 /
-0.077 / +0.040 ps/us (bound 2). With the extracted ring the N = 16 lock point at slow sits at 0.555 V, near VMID
(0.74 V, near W's top, with the schematic ring): the settled loop's static phase error is +6.1 ps there and the pump
bench's, with mismatch, up to +31.6 ps (both inside 100 ps).

## Random jitter (model estimate, bench/rj.py in the model bench, CI run)

| figure | tt | slow | fast |
|---|---|---|---|
| rj at the worst N (the row: each N's own lock point where simulated, else N = 16's sources scaled) | 10.4 ps (N = 14, scaled) | 10.8 ps (N = 12, scaled) | 9.4 ps (N = 14, scaled) |
| worst N other than 16 by the scaled ranking: own / scaled (own at slow only; tt and fast: the CI run of commit c834f4e) | 10.26 / 10.65 ps (N = 12) | 10.79 / 10.85 ps (N = 11) | 9.12 / 9.17 ps (N = 11) |
| rj at N = 16, rms 10 kHz-25 MHz | 9.6 ps | 10.6 ps | 8.7 ps |
| V-to-I (the ring's current: mirror chain and floor) | 7.7 | 8.3 | 7.1 |
| the ring's current source XMS | 4.2 | 4.7 | 3.8 |
| the ring's own devices (white / flicker) | 2.3 (2.0 / 1.2) | 2.8 (2.4 / 1.5) | 2.0 (1.6 / 1.1) |
| pump; bias; filter | 2.7; 0.5; 1.4 | 3.3; 0.7; 1.5 | 2.5; 0.5; 1.2 |
| control path against its hand figure (white FM, first-order loop) | 8.8 / 7.2 | 9.5 / 7.6 | 8.1 / 6.7 |
| ISF rms (three-stage rule of thumb 0.41; the ring is current-fed) | 1.29 | 1.29 | 1.29 |

An estimate, not a measurement: the ring's ISF from 36 kicks of 0.5 fC in one transient (28 into a ring node, 8
into its rail), the sources by `.noise` at 24 bias points of the cycle (the ring's inverters) and at the held lock
point (V-to-I, bias, the pump on and off weighted by the reset pulse's duty, the filter), each shaped by the linear
loop of model/linear.h with the corner's characterised Icp, Kvco, R, C1, C2, delays and tuning path; other N scale
N = 16's sources (the ring's by (f_N / 800 MHz)^2, the control path's by that N's Kvco) with that N's loop, and at
slow the worst of them is simulated at its own lock point (its band, VCTRL and rail). Phase noise by source at
slow, N = 16: docs/phase_noise_slow.png (drawn from this CI run's rj_pn.txt, the pump and ring
extracted). The three attempts that took the slow figure from 24.1 ps to 12.2 ps (the V-to-I's mirror chain and the
ring's source at long L, the copies at 2 I_vi, a quieter floor) are in docs/attempts/random_jitter-1..3.md; their
cost is pll_vi's power, 1.23 mW at tt (bench run), over its architecture budget of 0.3 mW and inside the 9 mW row. The fourth (docs/attempts/
random_jitter-4.md) took it from 13.05 ps (after the band held over temperature) to 10.66 ps at no power: the
floor's copy reaches VBP through its own diode and an RC-filtered mirror gate, and the loop filter's R follows
R_vi's temperature law.

## Oscillator (ring bench, CI run, -40 / 125 C, extracted ring)

The ring is current-fed: one PMOS source (gate VBP, 2 I_vi) feeds its own rail VR (2 pF); three inverters between VR
and VSS, 4-bit band bank 22.5/45/90/180 fF on every node; an AC-coupled output stage (40 fF into a VDD inverter held
at its trip point by a replica) gives PH at full swing. Each point is read over the ring's rises 11..16, after its
rail has settled (docs/failures.md).

| figure | tt | slow | fast |
|---|---|---|---|
| lock band and VCTRL of 800 MHz | 2 at 520 mV / 2 at 510 mV | 1 at 515 / 1 at 555 | 4 at 620 / 4 at 589 |
| smallest k = d ln f / d ln I_vi over the bands, low / high end of W | 0.85, 0.84 / 0.81, 0.80 | 0.85, 0.84 / 0.82, 0.81 | 0.84, 0.83 / 0.79, 0.78 |
| supply sensitivity at the lock point (MHz/V); against Kvco there | +19.8 / -4.4; 0.046 / 0.011 | +53.6 / +21.2; 0.132 / 0.058 | -6.6 / -21.4; 0.015 / 0.054 |
| frequency at fixed VCTRL over the four ends (-40 / 125 C x 1.14 / 1.26 V), from this end's lock point | span 0.74 / 0.76% | 2.57 / 2.76% | 1.85 / 2.01% |
| CLKOUT duty at the lock point (pll_buf's budget 45-55%) | 49.6 / 49.9% | 48.4 / 49.6% | 50.3 / 50.3% |
| ring and buffer power at the band nearest 800 MHz, 0.80 V | 0.80 / 0.77 mW | 0.69 / 0.64 | 0.92 / 0.93 |

k is below the DR-1 budget of 0.85 at every high end; the gain calibration takes it up with the trim (3-4 at tt,
5-6 at slow, 2-3 at fast over N in the model's cold starts, CI run), and the model's bandwidth stays inside 1-2 MHz;
one or two trim steps are left at slow (pending `trim_centre`). The frequency at fixed VCTRL holds over temperature
and supply within the fine range: drift_margin_pct in the loop section.

## Pump (pump bench, CI run, 20 mismatch samples a corner, extracted pump and ring)

| figure | tt | slow | fast |
|---|---|---|---|
| Icp (UP held on) at the sample's lock point | 24.7-29.7 uA | 22.0-24.5 uA | 30.0-34.8 uA |
| slope of charge against phase | 98.7-102.6% | 100.0-103.6% | 98.3-102.7% |
| UP/DN mismatch over W | 0.75-7.16% | 0.95-6.45% | 0.92-8.09% |

The mismatch over W reaches 8.1% at the window's ends in the worst samples, against the block budget of 2%; the
static phase error at the lock point stays within 32 ps (slow). Nominal devices (CI's pump rows): slope 101.8 /
102.5 / 101.7%, static phase error +4.2 / +11.3 / +0.1 ps, mismatch 0.81 / 1.05 / 1.53%, spur -72.6 / -74.8 / -69.9
dBc.

## The drawn pump (signoff/cp.toml, CI run)

layout/pll_cp.py (gdstk; `make layout`, build/layout/pll_cp.gds, never committed): DRC clean in the kit's KLayout
deck, LVS matched (Magic's extraction, netgen: 64 devices, 36 nets), the layout fault (one mirror-gate Via1 left
out) caught by LVS. Area 13164 um2 (90 x 146 um, the five 1 pF MIM capacitors a third of it); wiring capacitance
419 fF in all (pll_cp.wiring_fF; VSS 193 and VDD 82 fF of it), VCTRL 25 fF, the switching nets 6-10 fF each (UP 6.7,
PHU1 9.2 fF). Drawing: docs/pll_cp_layout.png; floor plan in docs/design.md.

Extracted beside schematic (nominal devices; "schematic pump": commit 6305e84's benches with `--schematic`; the
extracted column from the CI run of commit 549f2b0, the same circuits; both before the V-to-I's rsil mix and filtered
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
ring bench of signoff/ring.toml: bench/ring.sp's circuit, pll_ring extracted, the other blocks schematics):
1183.5 / 1178.2 MHz at tt, 1055.3 / 1025.1 at slow, 1335.0 / 1353.8 at fast (limit >= 800 MHz; extracted
layout, CI run; SIGNOFF PASS).

The extracted ring beside its schematic (estimated wire loads, fixed caps), each band's frequency at W's ends, Kvco
and k at the 800 MHz lock point, the ring's power and the random-jitter estimate: docs/tables/ring_drawn.md
(generated by docs/ring_table.py from the CI run of commit 01ae828 for the schematic and this CI run for the
extracted layout). In short (tt, -40 C; ring bench, transistors): the top band at 0.80 V 1094.9 MHz on the schematic,
1185.3 extracted (+8.3%); the bottom band at 0.35 V 285.5 and 291.2 (+2.0%); Kvco at the lock point 400 and 427
MHz/V; k 0.836 and 0.840; ring and buffer 0.77 and 0.80 mW. The drawn ring is faster at the top although its
wiring (29-32 fF a node) outweighs the estimates (3 fF): the fixed caps (12 fF on N1 and N2, 26 fF on N3) left with
the layout, the drawn inverters' shared drain columns carry less junction than the schematic's estimated areas,
and the extracted devices drop the pre-layout overlap estimate. The range holds with margin at every corner and
both temperature ends: the bottom band at 0.35 V at most 359.2 MHz (fast, 125 C) (limit 500), the top at 0.80 V at least
1028.5 (slow, 125 C; limit 800), the overlap at least 6.08% (slow, 125 C; limit 1%), so the bands were not moved; the lock
band at 800 MHz stays band 2 at tt.

## Divider (div bench, CI run)

Exact N for 10..16 at every corner and both temperature ends; it counts right up to the sweep's top, 2800 MHz, at
every corner and temperature (the sweep stops there, above the row's 2200 MHz and the clamped ring's top).

## Logic (RTL)

`make test-rtl`: Verilator lint clean (-Wall), comparator test 15 passed, sequencer test 43 passed, calibration test
17 passed (the serial calibration against the one-cycle formula: every tie and edge and 5,000 random count pairs at
four gains, 0 mismatches) (Icarus and Verilator each), reset test unknown_outputs = 0. Logic bench around the model
(`logic`, CI run): 0 failed checks, 2 listed misses (below), monitor_missed 0, monitor_false 0 (110 locked windows at
N = 16 and 10), CALFAIL where calibration cannot succeed (no band fits, or a gain too weak to trim), relock after a
drift past a band edge and after writes of N, four drift excursions past a band edge and back each relocked in 37.0
us with calfail 0 at the end (RV-7), recovery from VCTRL = VDD in the top band, the next band taken when the searched
band's lock point lies below VLO; REF stopped high and low in LOCKED, in ACQ inside a packet and in the search:
flagged within 9 FB periods, VCTRL held at VMID and the oscillator inside the band's range from 100 ns after the
flag, relock from the kept band 11.9 us after REF returns (32.0 us through a new search); REF and FB lost together:
CALFAIL with no hang; no false flag over 36 runs. Listed misses (signoff/pending, ref_loss_excursion): before the
flag, a REF stopped in lock leaves the PFD's DN on and VCTRL falls to 0.163-0.180 V, 142-168 ns under W (model).

REF stopped on transistors (`refloss`, tt, CI run; the whole PLL in lock at N = 16, extracted pump and ring, REF
stuck after three cycles, logic in d_cosim): flag at the core 8.57 FB periods after REF's last falling edge (row
refloss_flag <= 9); over the next ten FB periods VCTRL 557 -> 177 mV (stuck low; 187 stuck high) before the flag and
465 mV at the tenth, toward VMID; CLKOUT 648-774 MHz against the lock band's 717-902 MHz over W (rows
refloss_vctrl_lo and refloss_clkout_lo not met: pending).

Through the kit's stock OpenROAD flow (bench `flow`; placed and routed, extracted parasitics, 5% derate): route
violations 0, worst setup slack +0.604 ns (slow corner), worst hold slack +0.049 ns (fast corner); 2,595 cells,
36,183 um2 of standard cells (345 flops; was 57,083 um2 with the one-cycle calibration products: row flow_area
<= 38,055, RV-11). Power at the logic's real clock rates (REF and FB at 50 MHz, the strobe and every other input
idle; OpenSTA's propagation, so the clock network, the flops' clock pins and leakage, with the data toggles of the
counters that run in lock left out: a rough count of 14 flop toggles a REF period adds 4-5%): 0.935 mW at slow, 1.420
mW at fast; with every clock at its SDC period (FB at 200 MHz) 1.45 and 2.21 mW. The IP in lock at 800 MHz is the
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

Run of 2026-12-23 on commit 6305e84 (the oscillator table read after the rail settles, rshunt 10 GOhm; the
circuits before the review of the built PLL's fixes, RV-8 and RV-9, and the filtered floor copy: not rerun since), 05:20-07:26 UTC beside two CI runs (load up to 17 on 8 cores, so the times are loaded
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

The static phase error of the whole deck (-8 to -15 ps) differs from the CI settling run's (+2.3 / +5.0 / -4.3 ps,
behavioural ring and dividers) by 10-14 ps at every corner: within the row's 100 ps, and not chased further here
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
