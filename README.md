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
the Verilated logic, fed at each corner by block characterisations made in the same run. Rows not met yet, and parts
not built yet (the random-jitter estimate, the logic's flow, the drawn pump), are listed in `signoff/pending`, which
every CI run prints.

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
areas and estimated wire loads; nothing is laid out yet) or both. "CI run" is `signoff run signoff/pll.toml` by
`.ci/run` in a clean clone on 2026-12-22 (commit 2c0c607, and again on 05a03e6 with the same figures; SIGNOFF OPEN,
every failure on the pending list); every
bench and corner is in docs/datasheet.md, and the review findings with their tests in docs/review.md. Rows on the
pending list are marked so.

| row | limit | tt | slow | fast | source | run |
|---|---|---|---|---|---|---|
| 1 lowest band at 0.35 V (-40 / 125 C) | <= 500 MHz | 272 / 324 | 219 / 255 | 338 / 414 | schematic, ring bench | CI run |
| 1 highest band at 0.80 V (-40 / 125 C) | >= 800 MHz | 1037 / 1221 | 884 / 1012 | 1210 / 1464 | schematic, ring bench | CI run |
| 1 band overlap (-40 / 125 C) | >= 1% | 8.47 / 3.90 | 6.18 / 2.11 | 10.9 / 5.66 | schematic, ring bench | CI run |
| 2 lock from a preset band, worst N and tap | <= 5 us | 3.00 | 3.58 | 2.56 | model | CI run |
| 3 bandwidth, every N | 1-2 MHz | 1.53-1.66 | 1.44-1.47 | 1.41-1.61 | model | CI run |
| 3 phase margin, every N | >= 55 deg | 61.1 | 61.7 | 60.1 | model | CI run |
| 4 static phase error, settled loop | <= 100 ps | -1.9 | -4.0 | -8.8 | schematic, settling run | CI run |
| 4 static phase error, pump, 20 mismatch samples | <= 100 ps | 27.7 | 33.7 | 13.7 | schematic, pump bench | CI run |
| 5 reference spur, 20 samples | <= -35 dBc | -88.7 | -89.7 | -79.3 | schematic, pump bench | CI run |
| 6 random jitter (estimate) | <= 15 ps | pending | | | | not built |
| 7 monitor: 2% missed / locked flagged | 0 / 0 | 0 / 0 | | | model and RTL, logic bench | CI run |
| 8 power at 800 MHz | <= 9 mW | 1.93 | 1.73 | 2.13 | schematic, locked bench | CI run |
| lock on transistors from a tap, aid acting | <= 4 us | 2.72 | 2.96 | 2.48 | schematic, settling run | CI run |
| lock held | >= 1 us | 3.87 | 3.95 | 3.75 | schematic, settling run | CI run |
| count in lock; 0.5 ns taken out in 10 cycles | 0; >= 20% | 0; 90.4 | 0; 83.6 | 0; 97.1 | schematic, locked bench | CI run |
| model against transistors (phase response) | <= 20% | 4.2 | 3.1 | 4.6 | model and schematic, loop bench | CI run |
| logic bench; reset test | 0; 0 | 0; 0 | | | model and RTL; Icarus | CI run |
| flow: route, setup, hold | 0, >= 0, >= 0 | pending | | | | not built |
| supply push at lock (own row, -40 / 125 C) | +-5% | +3.3 / +2.6 | +4.4 / +3.4 | +2.3 / +1.8 | schematic, ring bench | CI run |
| pump slope, 20 samples (own row) | 90-110% | 98.3-102.5 | 99.4-102.6 | 97.1-102.1 | schematic, pump bench | CI run |
| drift margin after calibration (stretch, gates nothing) | >= 0% | -13.7 | -11.0 | -14.5 | model | CI run (missed; pending `drift_after_calibration`) |

The transistor loop runs in the specification's two-run form: the whole transistor deck takes about an hour a
corner here (the kit's PSP devices cost about 10 us a device and Newton iteration, and the PLL is about 380 of
them), so the `loop` bench's settling run has the oscillator and dividers behavioural (fitted at each corner to the
oscillator path's transistor characterisation and the divider's delay, both made in the same command) and the
`locked` bench runs ten REF cycles of the whole transistor PLL started in lock. From a tap preset the lock aid
pumps one packet and hands over at 1.27-1.37 us; with the PFD held while it acts, it is slower than the PFD alone
from the taps (model: 3.00 against 1.62 us worst at tt; docs/review.md, RV-3).

![tuning curves at tt](docs/tuning_tt.png) ![lock transient at tt](docs/lock_tt.png)

## Commands

The main job, within minutes on a fresh machine: the loop model at the typical corner, from the blocks'
characterisation made in the same command (every block simulated at tt, then the model's cold start, lock from the
three preset taps with and without the aid, and bandwidth and phase margin at every N = 10..16; about 4 minutes):

    make model cosim && signoff sim signoff/pll.toml model --corner tt

The transistor loop in the two-run form, as CI runs it (the loop bench: the same characterisation, then the
settling run from a tap preset with the aid acting, about 10 minutes; then ten REF cycles of the whole transistor
PLL from +-0.5 ns, about 5 minutes):

    signoff sim signoff/pll.toml loop --corner tt && signoff sim signoff/pll.toml locked --corner tt

The tests (the unit tests, the RTL's tests, the model's tests, the whole `signoff run signoff/pll.toml` with its
faults, each bench run's wall time, and the pending list; about 35 minutes on 8 cores):

    make test

Other targets: `make test-rtl` (lint, the comparator and sequencer tests in Icarus and Verilator, the reset test),
`make test-model` (the model's unit tests), `make logic` (the logic bench), `make model-variant K= DEADBAND= QUIET=
PMAX= DHAND=` and `model/explore.sh PARAMS` (the aid's choice), `make crossings` (the corner crossings, outside CI,
about an hour), `make plots`.

`signoff` is a tool the project needs: the sign-off command installed on the design machine (`signoff help`). Its
last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
the pending list. Also needed: ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog, g++, Python 3.11 with
numpy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the Python packages and runs
`make test`.

The whole transistor deck (every block transistors, about an hour a corner) is not part of the loop bench as now
built; its last run (the first loop, 2026-12-21: lock 1.88 us, held 1.62 us at tt) predates the repaired pump and
the new logic.

Plots (`docs/tuning_tt.png`, `docs/lock_tt.png`) are drawn by `make plots` from the files that the ring and loop
benches of the whole run leave in `build/`; they are committed with their script, `docs/plot.py`.
