# appsampleclock: 500-800 MHz sampling-clock PLL in SG13G2

Clocking IP for the SAR ADC of a sensor-interface chip: an integer-N charge-pump PLL that makes 500 to 800 MHz in
50 MHz steps from a 50 MHz reference (N = 10 to 16), in IHP SG13G2 1.2 V CMOS, designed at transistor level. A
three-stage current-fed ring (inverters on a rail fed by one current source) with a 4-bit band bank, a differential
current-matched charge pump with level converters, a tri-state PFD with delay cells, a passive second-order filter, a
TSPC 2/3 prescaler with a pulse-swallow counter, and a lock-aid frequency comparator of two cross-coupled counters in
SystemVerilog that pumps the filter's main capacitor until the frequencies agree and then hands over to the PFD
(after "Fast Locking and High Accurate Current Matching Phase-Locked Loop", Liu and Shi, Institute of Semiconductors,
Chinese Academy of Sciences).

It meets every row of its specification at the typical, slow and fast corners (supply 1.14-1.26 V, -40 to 125 C),
with the charge pump and the ring drawn and their extracted netlists simulated in the slower of their two views
(pre_layout=1, nearer silicon; the ring, pump and cp benches run both and read the worse): 500-800 MHz covered with
overlapping bands at both temperature ends, lock from a preset band within 5 us, a loop bandwidth of 1-2 MHz with at
least 55 degrees of phase margin at every N, a static phase error within 100 ps with mismatch, a reference spur
under -35 dBc, random jitter (an estimate from device noise and the ring's sensitivity) under 15 ps at the slow
corner, under 9 mW at 800 MHz, and a bias settled within 0.5% before the loop is released after a 1 us supply ramp.
Every analog block is transistors; the logic is synthesisable SystemVerilog (start-up sequencer, band search, gain
calibration, lock and loss-of-lock detection, frequency monitor, a REF watchdog, retries, registers) and goes
through the kit's stock OpenROAD flow (`flow/`); the loop model is C++ around the Verilated logic, fed at each
corner by block characterisations made in the same run. What is not met or not built yet (the lock aid's saving; CI's time against the 30 minutes and 180 CPU-minutes asked of it) is in `signoff/pending`,
which every CI run prints; the findings of the design reviews and their tests are in docs/review.md, the design's
failures and their fixes in docs/failures.md.

## Block diagram

```
  REF 50 MHz --+-------------------------------------------------------------+
               | pll_ctrl (SystemVerilog: sequencer, counts, monitor, aid)   |
               |   FCUP FCDN  PRE1:0  HOLD  B3:0  TRIM2:0  NDIV4:0          |
               |        |          |        |       |         |   (kit buffer cells)
               v        v          v        |       v         |
           pll_pfd   pll_fcpump   pll_lf    |    pll_cp       |
      REF,FB -> UP/UPN,DN/DNN -> pll_cp -> VCTRL (R, C1, C2; IS into C1's plate VC)
                                            |
     pll_bias -> IB, VLO/VMID/VHI    pll_vi (VCTRL -> I, clamped) -> VBP/VBN -> pll_ring (bands B3:0) -> pll_buf -> CLKOUT (100 fF)
                                       IREF_CP -> pll_cp, pll_fcpump                  |
                                                                                      v
                                    FB <- pll_swallow (N = 2P + S) <- pll_div23 <- CKD
```

Leaf cells are in `spice/` (one a file), wired by `spice/pll_core.spice`; the logic is in `rtl/`; benches in
`bench/`; the design point and ports in `docs/design.md`; the review table in `docs/review.md`; design failures and
their fixes in `docs/failures.md`; the loop model in `model/`; the corner crossings run outside CI in
`docs/crossings.md`.

## Results

"Source" says whether a figure comes from the model (the C++ loop model around the Verilated logic, fed with block
characterisations made in the same bench run at that corner), the schematic (transistor netlists with junction
areas and estimated wire loads) or the extracted layout. The charge pump and the ring are drawn: wherever pll_cp
appears (pump, loop, locked, model, refloss and search benches) and wherever pll_ring appears (ring, pump, loop,
locked, model, refloss and powerup benches) its extracted netlist is simulated (devices as drawn with parallel
fingers merged, wiring capacitance) in the slower of its two views (pre_layout=1: the kit's cards keep the gate's
fringe capacitance, which a capacitance-only extraction does not hold; RV-14), the other blocks as schematics;
"extracted pump", "extracted ring" and "extracted pump and ring" mark those figures, "extracted layout" those of a
bench on a drawn block. The ring, ring_top, pump and cp benches also run the faster view (pre_layout=0, as Magic's
extraction writes it) and their rows read the worse of the two: the ring rows give both views, and name the view
where the faster one is the worse (the lowest band and the overlap). Every ring frequency is read from a settled
window (RV-15: the last five periods against the five before, within 0.05%; in this run's ring benches the
settle figures read -0.027 to +0.034%, and the ring bench ran no point again). "CI run" is `signoff run
signoff/cp.toml` and `signoff run signoff/ring.toml` (each SIGNOFF PASS) and `signoff run signoff/pll.toml`
(SIGNOFF OPEN: aid_saving, not built yet, fails and is on the pending list; 39 of 40 spec items passed, the 4 faults
caught) by `.ci/run` in a clean clone: the clean-clone CI run of commit 6d4735f, 2026-12-25 (exit 0, 28.1 minutes on
8 cores: the PLL's spec check 1385 s and its faults 216 s, cp.toml and ring.toml beside it; the lock, cold-start and
phase-noise plots are drawn from the same run by `make plots`' commands); the random-jitter estimate at tt and fast
is `make rj-corners`' (CI makes it at slow, its rows' corner); every bench and corner is in the datasheet, and the review findings with their tests
in the review table. Rows on the pending list are marked so. Commits 73d11ee and e8af28e, named below for older
runs, were an earlier session's commits; their work landed as commit 50a4293, and their hashes are not in this
history.

| row | limit | tt | slow | fast | source | run |
|---|---|---|---|---|---|---|
| 1 lowest band at 0.35 V (-40 / 125 C) | <= 500 MHz | 291 / 293 (fast view; slow view 276 / 277) | 245 / 240 (fast view; slow view 233 / 228) | 350 / 359 (fast view; slow view 329 / 338) | extracted layout, the faster view the worse, ring bench | CI run |
| 1 highest band at 0.80 V (-40 / 125 C) | >= 800 MHz | 977 / 974 (slow view; fast view 1183 / 1176) | 876 / 853 (slow view; fast view 1055 / 1023) | 1095 / 1112 (slow view; fast view 1334 / 1351) | extracted layout, slower view, ring bench | CI run |
| 1 band overlap (-40 / 125 C) | >= 1% | 11.1 / 8.52 (fast view; slow view 13.4 / 10.8) | 8.31 / 6.15 (fast view; slow view 10.8 / 8.53) | 14.1 / 11.1 (fast view; slow view 16.3 / 13.2) | extracted layout, the faster view the worse, ring bench | CI run |
| ring_top_drawn: the drawn ring's fastest band at 0.80 V (own row of signoff/ring.toml, -40 / 125 C) | >= 800 MHz | 976.5 / 974.0 (slow view; fast view 1182.8 / 1175.9) | 876.2 / 852.5 (slow view; fast view 1054.9 / 1023.2) | 1094.9 / 1111.9 (slow view; fast view 1333.8 / 1350.5) | extracted layout, slower view, ring bench of signoff/ring.toml | CI run |
| 2 lock from a preset band, worst N and tap | <= 5 us | 2.92 | 3.44 | 2.54 | model (extracted pump and ring) | CI run |
| 3 bandwidth, every N | 1-2 MHz | 1.45-1.75 | 1.62-1.94 | 1.48-1.68 | model (extracted pump and ring) | CI run |
| 3 phase margin, every N, with the tuning path | >= 55 deg | 59.4 | 56.6 | 58.3 | model (extracted pump and ring) | CI run |
| 4 static phase error, settled loop | <= 100 ps | +4.9 | +16.4 | +0.8 | extracted pump and ring, settling run | CI run |
| 4 static phase error, pump, 20 mismatch samples (the worse view) | <= 100 ps | 36.1 | 64.7 | 21.9 | extracted pump and ring, pump bench | CI run |
| 4 static phase error, drawn pump alone at W's ends (-40 / 125 C; the worse view) | <= 100 ps | 14.5 / 39.5 | 18.7 / 55.0 | 11.4 / 63.9 | extracted layout, cp bench | CI run |
| 5 reference spur, 20 samples | <= -35 dBc | -71.5 | -73.6 | -67.2 | extracted pump and ring, pump bench | CI run |
| 6 random jitter (estimate, worst N; at N = 16) | <= 15 ps | 9.6 at N = 15, scaled (9.3) | 10.8 at N = 15, scaled (9.9) | 8.9 at N = 11, scaled (8.3) | model estimate (ISF and .noise on the extracted pump and ring, the other blocks schematics), model bench | CI run (slow); make rj-corners (tt, fast) |
| 7 monitor: 2% missed / locked flagged | 0 / 0 | 0 / 0 | | | model and RTL, logic bench | CI run |
| 8 power at 800 MHz (the row gates the analog part) | <= 9 mW | 2.42 | 2.14 | 2.73 | extracted pump and ring, locked bench | CI run |
| power of the IP in lock: analog (locked bench) + logic (flow at real clock rates, its slow / fast corner) | <= 9 mW | 2.42 + 0.97..1.47 = 3.39..3.89 | 2.14 + 0.97 = 3.10 | 2.73 + 1.47 = 4.20 | extracted pump and ring, and OpenROAD flow of pll_ctrl | CI run |
| lock on transistors from a tap, aid acting | <= 4 us | 2.62 | 2.86 | 1.80 | extracted pump and ring, settling run | CI run |
| lock held | >= 1 us | 3.34 | 4.11 | 3.20 | extracted pump and ring, settling run | CI run |
| count in lock; 0.5 ns taken out in 10 cycles | 0; >= 20% | 0; 100.0 | 0; 94.9 | 0; 104.4 | extracted pump and ring, locked bench | CI run |
| model against transistors (phase response) | <= 20% | 5.4 | 9.6 | 4.3 | model and transistors (extracted pump and ring), loop bench | CI run |
| logic bench; reset test | 0; 0 | 0; 0 | | | model and RTL; Icarus | CI run |
| flow: route violations, setup and hold slack (slow and fast corners, 5% derate) | 0, >= 0, >= 0 | 0, +1.832 ns, +0.057 ns | | | OpenROAD flow of pll_ctrl (routed, extracted), flow bench | CI run |
| flow: logic area (own row, RV-11: a third under 57,083) | <= 38,055 um2 | 37,221 | | | OpenROAD flow of pll_ctrl, flow bench | CI run |
| REF stopped in lock: flag; VCTRL's low and high; CLKOUT less the band's floor, the band's top less CLKOUT (own rows, RV-10) | <= 9 FB periods; >= 350 and <= 800 mV; >= 0 and >= 0 MHz | 8.58; 540 and 650; +97.3 and +61.2 | | | extracted pump and ring, logic in d_cosim, refloss bench | CI run |
| start-up: the worse of the V-to-I's and the ring's error at the bias wait's end, 50 us (own row powerup_settle, -40 / 125 C) | <= 0.5% | 0.019 / 0.002 | 0.121 / 0.017 | 0.001 / 0.003 | schematics of pll_bias, pll_vi, pll_lf and the extracted ring (slower view), powerup bench | CI run |
| supply push at lock (own row, -40 / 125 C; the worse view) | +-5% | +0.37 / +0.07 | +0.86 / +0.49 | -0.10 / -0.28 | extracted layout, ring bench | CI run |
| pump's current, UP held at the lock point, nominal devices (own row pump_icp, pll_cp's budget 25 uA +-30%) | 17.5-32.5 uA | 27.2 | 23.9 | 30.2 | extracted pump and ring, pump bench | CI run |
| the PFD's pulse limit in lock, UP / DN held with LIM high (T_LIM; the model takes their mean) | no row | 4.27 / 4.35 ns | 5.46 / 5.55 | 3.35 / 3.42 | extracted pump and ring, pump bench | CI run |
| pump slope, nominal devices (own row, the worse view) | 90-110% | 103.6 | 104.5 | 102.2 | extracted pump and ring, pump bench | CI run |
| drawn pump: DRC, LVS; area; wiring capacitance | 0 errors, matched | clean, matched; 13164 um2; 419 fF | | | extracted layout, signoff/cp.toml | CI run |
| drawn ring: DRC, LVS; area; wiring capacitance | 0 errors, matched | clean, matched; 14146 um2; 418 fF | | | extracted layout, signoff/ring.toml | CI run |
| random jitter stretch (12 ps, gates nothing) | <= 12 ps | | 10.75 (worst N = 15, scaled; N = 13 own 10.64) | | model estimate with the tuning path (extracted pump and ring) | CI run (met) |
| drift margin over -40..125 C and 1.14..1.26 V (row drift_margin, every corner since RV-9) | >= 0% | 4.79 | 0.81 | 4.77 | model (extracted pump and ring), from the oscillator path measured at the four ends | CI run |

The drawn pump's figures beside its schematic's (nominal devices; extracted layout, the faster view, the only one
simulated then: the CI run's pump and cp benches of commit 549f2b0; schematic: the same benches of commit 6305e84 (the same circuits) with `--schematic`,
2026-12-23; both before the V-to-I's rsil mix and filtered floor copy, not rerun since;
docs/datasheet.md has the rest):

| figure | tt | slow | fast |
|---|---|---|---|
| pump slope at the lock point, schematic / extracted layout | 100.7 / 102.5% | 101.0 / 102.0% | 100.3 / 101.1% |
| static phase error at the lock point, schematic / extracted layout | +10.3 / +7.2 ps | +8.5 / +10.9 ps | -10.1 / -1.6 ps |
| reference spur, schematic / extracted layout | -80.6 / -76.5 dBc | -86.2 / -78.5 dBc | -76.7 / -72.0 dBc |
| pump alone, worst of W's ends and -40 / 125 C, schematic / extracted layout | 58.4 / 39.5 ps | 62.3 / 48.9 ps | 88.0 / 63.1 ps |

The transistor loop runs in the specification's two-run form in CI: the `loop` bench's settling run has the
oscillator and dividers behavioural (fitted at each corner to the oscillator path's transistor characterisation and
the divider's delay, both made in the same command) and the `locked` bench runs ten REF cycles of the whole
transistor PLL started in lock. The whole transistor deck from the same start is `make loop-full` (outside CI,
8-11 minutes a simulated microsecond; docs/datasheet.md): on commit 06d071c (the circuits of the CI run above) it
locked in 2.54 / 3.44 / 2.06 us at tt / slow / fast, held lock to the run's end, read a static phase error of -8.9 /
+4.3 / -8.3 ps and agreed with the model within 7.0 / 4.1 / 3.3% (make loop-full, 52.5 minutes for the three
corners side by side, 2026-12-25). From a tap preset the lock aid pumps one packet and hands over at 1.27-1.39 us
(CI run's loop bench); with the PFD held while it acts, it is slower than the PFD alone from the
taps (docs/review.md, RV-3).

![tuning curves at tt](docs/tuning_tt.png) ![lock transient at tt](docs/lock_tt.png)

The drawn charge pump (`make layout`, then `make layout-png`: KLayout's view of build/layout/pll_cp.gds, the wells,
active, poly, Metal1 to Metal4 and the MIM shown; 90 x 146 um with its five 1 pF capacitors on the left):

![pll_cp layout](docs/pll_cp_layout.png)

The drawn ring (`make layout`, then `make layout-png`: KLayout's view of build/layout/pll_ring.gds, the same layers;
150 x 94 um: the rail's 2 pF as three MIM capacitors along the top, over the ring's current source; below them the
three alike stage slices, each band switch at its capacitor's bottom plate):

![pll_ring layout](docs/pll_ring_layout.png)

Random jitter is an estimate (bench/rj.py, in the model bench): the ring's impulse sensitivity function from charge
kicks in one transient, each noise source from ngspice `.noise` at the cycle's bias points, shaped by the model's
linear loop with the tuning path and integrated over 10 kHz to 25 MHz; other N scale N = 16's sources with that
N's loop, the worst of them is simulated at its own lock point at slow, and the row reads the worst N. At slow,
N = 16 (CI run): 10.0 ps, of which the V-to-I (the ring's current) 7.8, the ring's current source 4.4, the pump 3.2,
the ring's own devices 2.7, the filter 1.4 and the bias 0.7 ps; the worst N by the scaled ranking, N = 13 (11.14 ps
scaled), reads 10.69 ps at its own lock point, so the row reads N = 15, 10.78 ps (scaled). docs/attempts/random_jitter-1..4.md hold the attempts that took it from 24.1 ps.

![phase noise by source, slow](docs/phase_noise_slow.png)

## Commands

The main job, within minutes on a fresh machine: the whole PLL's cold start in the loop model at the typical
corner, from the blocks' characterisation made in the same command (every block simulated at tt on transistors,
then the model's cold start at every N, lock from the three preset taps with and without the aid, bandwidth and
phase margin at every N = 10..16, and the random-jitter estimate), with the lock plot of the cold start at N = 16
in build/start/cold_start_tt.png (6 minutes 57 seconds on a fresh checkout of commit 549f2b0 here, 2026-12-23, the venv with gdstk and matplotlib and
the model's build included; signoff prints the rows at tt, the two stretch rows missed: random jitter 13.4 ps
at tt's worst N, the drift margin):

    make start

![cold start at tt, model](docs/cold_start_tt.png)

The transistor loop in the two-run form, as CI runs it (the loop bench: the same characterisation, then the
settling run from a tap preset with the aid acting, about 10 minutes; then ten REF cycles of the whole transistor
PLL from +-0.5 ns, about 5 minutes):

    signoff sim signoff/pll.toml loop --corner tt && signoff sim signoff/pll.toml locked --corner tt

The drawn pump: its GDS (`make layout`, gdstk, into build/layout/) and its sign-off (the kit's DRC, Magic's extraction,
netgen's LVS, the cp bench at every corner, both temperature ends and both views, the layout fault; its spec
check took 318 s beside the PLL's in the CI run):

    make layout && signoff run signoff/cp.toml

The tests (the unit tests, the RTL's tests, the model's tests, the layout and its extraction, `signoff run
signoff/cp.toml`, `signoff run signoff/ring.toml` and the whole `signoff run signoff/pll.toml` with their faults, each
bench run's wall time, and the pending list). `make test` prints each step's wall time and its CPU time (user and
system, children included) and their sums. In the clean-clone CI run of commit 6d4735f, 2026-12-25, on 8 cores:
28.1 minutes and 202.8 CPU-minutes (real 28m04s, user 200m52s, sys 1m58s), by step:

| step | wall | CPU (user + system) |
|---|---|---|
| unit (pytest) | 5.5 s | 8.5 s |
| test-rtl (lint, then the comparator, sequencer, calibration and reset tests side by side) | 28.4 s | 88.2 s |
| test-model | 19.6 s | 23.3 s |
| cosim, model, logic, layout, extract | 20.5 s | 23.0 s |
| signoff: pll.toml (spec 1385 s, faults 216 s), with cp.toml (spec 206 s) and ring.toml (spec 80 s) beside it | 1601.9 s | 12018 s (200.3 minutes) |
| bench times, pending | 0.6 s | 0.9 s |

Where the CPU goes (the run's processes sampled every 4 s, which caught 178 of the 203 CPU-minutes): the loop bench
29 CPU-minutes, the pump bench 27 (the 60 mismatch samples and the three nominal runs), the model bench 25 and the
mirror_ratio fault's one rerun of it 8, the locked bench 19, the ring bench 15 and the band_msb fault's six reruns
of it 13, refloss 10, the divider 9, cp.toml's cp bench 5, the flow 5. The PLL's spec check ends with refloss: its
one run starts 16.7 minutes into the run, after every bench run of the locked rows (signoff starts them in row
order), and takes 7.7; the faults then take 3.4. CI's own bound is 30 minutes and 180 CPU-minutes on 8 cores: the
wall time is met, the CPU time is not (the run of commit 18f0c62, the same circuits and figures, 27.1 minutes
and 193.4 CPU-minutes; pending `ci_time`; three recorded attempts, docs/attempts/ci_time-1.md to
ci_time-3.md, the last naming what is left). Earlier runs on the same machine: commits d72314c and 06453b6 29.7
minutes and 214 CPU-minutes; 081b4a7 43.0 and 286.5; b6990cd 48.7 and 324.6 (a slower day); 06d071c 57.6 and
383.5. Older runs: b7db9f3 40.1 minutes, 281 CPU-minutes (a faster machine: the single-thread steps ran 15-45%
faster); 73d11ee 59.7 minutes, 437 CPU-minutes; eb149f9 42.5; ff1054d 49.1; da84124, before the ring was drawn,
45.4.

    make test

The longer transistor runs, outside CI (each records its figures in docs/datasheet.md, failures too):

    make loop-full     # the whole transistor loop (every block transistors, the logic in d_cosim) from the loop
                       # bench's start at tt, slow and fast side by side: 52.5 minutes (commit 06d071c, 2026-12-25)
    make crossings     # each block's shortest bench at the corner crossings (docs/crossings.md): about 70 minutes
                       # (70 minutes beside a CI run, 2026-12-23)
    make rj-corners    # the model bench with its random-jitter estimate at tt, slow and fast side by side (CI
                       # makes it at slow alone, its rows' corner): the datasheet's tt and fast columns
    make ring-table    # the ring's whole table (every band at 0.35, 0.40, 0.75 and 0.80 V in the slower view: Kvco
                       # and k of each band) and the drift over the four ends, every corner and both temperature
                       # ends: 5.8 minutes on 8 cores (commit 73f96e5, 2026-12-25; 6.9 on commit 06d071c, on the
                       # slower machine of its CI run); CI's ring bench runs what its rows read

Other targets: `make flow` (the logic through the kit's stock OpenROAD flow into build/flow/, about 7 minutes on 2
cores), `make test-rtl` (lint, the comparator, sequencer and calibration tests in Icarus and Verilator, the reset test), `make
test-model` (the model's unit tests), `make logic` (the logic bench), `make model-variant K= DEADBAND= QUIET= PMAX=
DHAND=` and `model/explore.sh PARAMS` (the aid's choice), `make plots` (the plots below, from a whole run's build/).

`signoff` is a tool the project needs: the sign-off command installed on the design machine (`signoff help`). Its
last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
the pending list. Also needed: ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog, g++, Python 3.11 with
numpy, pytest and gdstk, Magic, Netgen and KLayout (signoff's DRC, extraction and LVS), and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the Python packages and runs
`make test`.

Plots (`docs/tuning_tt.png`, `docs/lock_tt.png`, `docs/cold_start_tt.png`, `docs/phase_noise_slow.png`) are drawn
by `make plots` from the files that the ring, loop and model benches of a whole run leave in `build/`; they are
committed with their script, `docs/plot.py`, and each names its run. `docs/pll_cp_layout.png` and
`docs/pll_ring_layout.png` are drawn by `make layout-png` (KLayout) from the built GDS.
