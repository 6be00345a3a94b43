# appsampleclock: 500-800 MHz sampling-clock PLL in SG13G2

Clocking IP for the SAR ADC of a sensor-interface chip: an integer-N charge-pump PLL that makes 500 to 800 MHz in
50 MHz steps from a 50 MHz reference (N = 10 to 16), in IHP SG13G2 1.2 V CMOS, designed at transistor level. A
three-stage current-fed ring (inverters on a rail fed by one current source) with a 4-bit band bank, a differential
current-matched charge pump with level converters, a tri-state PFD with delay cells, a passive second-order filter, a
TSPC 2/3 prescaler with a pulse-swallow counter, and a lock-aid frequency comparator of two cross-coupled counters in
SystemVerilog that pumps the filter's main capacitor until the frequencies agree and then hands over to the PFD
(after "Fast Locking and High Accurate Current Matching Phase-Locked Loop", Liu and Shi, Institute of Semiconductors,
Chinese Academy of Sciences).

Every analog block is transistors; the logic is synthesisable SystemVerilog (start-up sequencer, band search, gain
calibration, lock and loss-of-lock detection, frequency monitor, retries, registers); the loop model is C++ around
the Verilated logic, fed at each corner by block characterisations made in the same run. Rows not met yet are listed
in `signoff/pending`, which every CI run prints: random jitter, estimated at 24.1 ps at the slow corner against 15,
is the one row of the specification missed. The charge pump is drawn (`layout/pll_cp.py`, a gdstk script on the
kit's rules; DRC clean in the kit's deck, LVS matched), and every bench that uses it simulates its extracted
netlist. The logic goes through the kit's stock OpenROAD flow (`flow/`).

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
areas and estimated wire loads) or the extracted layout. The charge pump alone is drawn: wherever pll_cp appears
(pump, loop, locked, model and search benches) its extracted netlist is simulated (devices as drawn, wiring
capacitance), the other blocks as schematics; "extracted pump" marks those figures. "CI run" is `signoff run
signoff/cp.toml` (SIGNOFF PASS) and `signoff run signoff/pll.toml` (SIGNOFF OPEN, every failure on the pending list)
by `.ci/run` in a clean clone of commit a6579d0 on 2026-12-22 (44.2 minutes on 8 cores; the run of dbc8fa3 before
it, without the flow and the jitter estimate, gave every other figure the same); every
bench and corner is in docs/datasheet.md, and the review findings with their tests in docs/review.md. Rows on the
pending list are marked so.

| row | limit | tt | slow | fast | source | run |
|---|---|---|---|---|---|---|
| 1 lowest band at 0.35 V (-40 / 125 C) | <= 500 MHz | 272 / 324 | 219 / 255 | 338 / 414 | schematic, ring bench | CI run |
| 1 highest band at 0.80 V (-40 / 125 C) | >= 800 MHz | 1037 / 1221 | 884 / 1012 | 1210 / 1464 | schematic, ring bench | CI run |
| 1 band overlap (-40 / 125 C) | >= 1% | 8.47 / 3.90 | 6.18 / 2.11 | 10.9 / 5.66 | schematic, ring bench | CI run |
| 2 lock from a preset band, worst N and tap | <= 5 us | 3.00 | 3.60 | 2.54 | model (extracted pump) | CI run |
| 3 bandwidth, every N | 1-2 MHz | 1.64-1.78 | 1.55-1.59 | 1.50-1.72 | model (extracted pump) | CI run |
| 3 phase margin, every N | >= 55 deg | 60.7 | 61.2 | 60.3 | model (extracted pump) | CI run |
| 4 static phase error, settled loop | <= 100 ps | 2.8 | 6.1 | -1.3 | schematic, extracted pump, settling run | CI run |
| 4 static phase error, pump, 20 mismatch samples | <= 100 ps | 25.3 | 35.5 | 15.5 | schematic, extracted pump, pump bench | CI run |
| 4 static phase error, drawn pump alone at W's ends (-40 / 125 C) | <= 100 ps | 11.3 / 39.2 | 18.3 / 51.3 | 12.8 / 59.5 | extracted layout, cp bench | CI run |
| 5 reference spur, 20 samples | <= -35 dBc | -76.5 | -78.3 | -73.0 | schematic, extracted pump, pump bench | CI run |
| 6 random jitter (estimate, N = 16; worst N scaled) | <= 15 ps | 21.5 (24.4) | 24.1 (25.6) | 20.8 (21.2) | model estimate (ISF and .noise on the schematics, extracted pump), model bench | CI run (missed; pending) |
| 7 monitor: 2% missed / locked flagged | 0 / 0 | 0 / 0 | | | model and RTL, logic bench | CI run |
| 8 power at 800 MHz | <= 9 mW | 1.97 | 1.77 | 2.18 | schematic, extracted pump, locked bench | CI run |
| lock on transistors from a tap, aid acting | <= 4 us | 2.70 | 2.96 | 2.46 | schematic, extracted pump, settling run | CI run |
| lock held | >= 1 us | 3.82 | 3.97 | 3.69 | schematic, extracted pump, settling run | CI run |
| count in lock; 0.5 ns taken out in 10 cycles | 0; >= 20% | 0; 92.5 | 0; 85.8 | 0; 99.1 | schematic, extracted pump, locked bench | CI run |
| model against transistors (phase response) | <= 20% | 3.7 | 3.8 | 4.7 | model and schematic, extracted pump, loop bench | CI run |
| logic bench; reset test | 0; 0 | 0; 0 | | | model and RTL; Icarus | CI run |
| flow: route violations, setup and hold slack (slow and fast corners, 5% derate) | 0, >= 0, >= 0 | 0, +1.70 ns, +0.096 ns | | | OpenROAD flow of pll_ctrl (routed, extracted), flow bench | CI run |
| supply push at lock (own row, -40 / 125 C) | +-5% | +3.3 / +2.6 | +4.4 / +3.4 | +2.3 / +1.8 | schematic, ring bench | CI run |
| pump slope, nominal devices (own row); 20 samples | 90-110% | 102.6; 99.6-103.6 | 102.5; 100.4-103.3 | 101.6; 98.0-102.9 | schematic, extracted pump, pump bench | CI run |
| drawn pump: DRC, LVS; area; wiring capacitance | 0 errors, matched | clean, matched; 13164 um2; 419 fF | | | extracted layout, signoff/cp.toml | CI run |
| drift margin after calibration (stretch, gates nothing) | >= 0% | -13.7 | -11.0 | -14.5 | model | CI run (missed; pending `drift_after_calibration`) |

The drawn pump's figures beside its schematic's (nominal devices; extracted layout: the CI run's pump and cp
benches; schematic: the same benches of the same commit with `--schematic`; docs/datasheet.md has the rest):

| figure | tt | slow | fast |
|---|---|---|---|
| pump slope at the lock point, schematic / extracted layout | 100.7 / 102.6% | 101.1 / 102.5% | 100.3 / 101.6% |
| static phase error at the lock point, schematic / extracted layout | +9.2 / +6.5 ps | +13.4 / +13.3 ps | -4.6 / -0.1 ps |
| reference spur, schematic / extracted layout | -81.4 / -77.4 dBc | -86.9 / -79.3 dBc | -80.2 / -74.0 dBc |
| pump alone, worst of W's ends and -40 / 125 C, schematic / extracted layout | 57.9 / 39.2 ps | 65.4 / 51.3 ps | 83.0 / 59.5 ps |

The transistor loop runs in the specification's two-run form: the whole transistor deck takes about an hour a
corner here (the kit's PSP devices cost about 10 us a device and Newton iteration, and the PLL is about 380 of
them), so the `loop` bench's settling run has the oscillator and dividers behavioural (fitted at each corner to the
oscillator path's transistor characterisation and the divider's delay, both made in the same command) and the
`locked` bench runs ten REF cycles of the whole transistor PLL started in lock. From a tap preset the lock aid
pumps one packet and hands over at 1.27-1.37 us; with the PFD held while it acts, it is slower than the PFD alone
from the taps (docs/review.md, RV-3).

![tuning curves at tt](docs/tuning_tt.png) ![lock transient at tt](docs/lock_tt.png)

The drawn charge pump (`make layout`, then `make layout-png`: KLayout's view of build/layout/pll_cp.gds, the wells,
active, poly, Metal1 to Metal4 and the MIM shown; 90 x 146 um with its five 1 pF capacitors on the left):

![pll_cp layout](docs/pll_cp_layout.png)

Random jitter is an estimate (bench/rj.py, in the model bench): the ring's impulse sensitivity function from charge
kicks in one transient, each noise source from ngspice `.noise` at the cycle's bias points, shaped by the model's
linear loop and integrated over 10 kHz to 25 MHz. It misses its row: the ring's supply current (the V-to-I's mirror
chain and floor) gives 22 of the 24 ps at slow (docs/failures.md).

![phase noise by source, slow](docs/phase_noise_slow.png)

## Commands

The main job, within minutes on a fresh machine: the loop model at the typical corner, from the blocks'
characterisation made in the same command (every block simulated at tt, then the model's cold start, lock from the
three preset taps with and without the aid, and bandwidth and phase margin at every N = 10..16; about 4 minutes):

    make model cosim && signoff sim signoff/pll.toml model --corner tt

The transistor loop in the two-run form, as CI runs it (the loop bench: the same characterisation, then the
settling run from a tap preset with the aid acting, about 10 minutes; then ten REF cycles of the whole transistor
PLL from +-0.5 ns, about 5 minutes):

    signoff sim signoff/pll.toml loop --corner tt && signoff sim signoff/pll.toml locked --corner tt

The drawn pump: its GDS (`make layout`, gdstk, into build/layout/) and its sign-off (the kit's DRC, Magic's extraction,
netgen's LVS, the cp bench at every corner and both temperature ends, the layout fault; about 2 minutes):

    make layout && signoff run signoff/cp.toml

The tests (the unit tests, the RTL's tests, the model's tests, the layout, `signoff run signoff/cp.toml` and the
whole `signoff run signoff/pll.toml` with their faults, each bench run's wall time, and the pending list; 44 minutes
on 8 cores, the 63 pump runs on the extracted pump over 40% of its CPU time):

    make test

Other targets: `make flow` (the logic through the kit's stock OpenROAD flow into build/flow/, about 7 minutes on 2
cores), `make test-rtl` (lint, the comparator and sequencer tests in Icarus and Verilator, the reset test), `make
test-model` (the model's unit tests), `make logic` (the logic bench), `make model-variant K= DEADBAND= QUIET= PMAX=
DHAND=` and `model/explore.sh PARAMS` (the aid's choice), `make crossings` (the corner crossings, outside CI, about
an hour), `make plots`.

`signoff` is a tool the project needs: the sign-off command installed on the design machine (`signoff help`). Its
last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
the pending list. Also needed: ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog, g++, Python 3.11 with
numpy, pytest and gdstk, Magic, Netgen and KLayout (signoff's DRC, extraction and LVS), and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the Python packages and runs
`make test`.

The whole transistor deck (every block transistors, about an hour a corner) is not part of the loop bench as now
built; its last run (the first loop, 2026-12-21: lock 1.88 us, held 1.62 us at tt) predates the repaired pump and
the new logic.

Plots (`docs/tuning_tt.png`, `docs/lock_tt.png`) are drawn by `make plots` from the files that the ring and loop
benches of the whole run leave in `build/`; they are committed with their script, `docs/plot.py`.
