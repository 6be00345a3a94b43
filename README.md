# appsampleclock: 500-800 MHz sampling-clock PLL in SG13G2

Clocking IP for the SAR ADC of a sensor-interface chip: an integer-N charge-pump PLL that makes 500 to 800 MHz in
50 MHz steps from a 50 MHz reference (N = 10 to 16), in IHP SG13G2 1.2 V CMOS, designed at transistor level. A
three-stage current-starved ring with a 4-bit band bank, a differential current-matched charge pump with level
converters, a tri-state PFD with delay cells, a passive second-order filter, a TSPC 2/3 prescaler with a
pulse-swallow counter, and a lock-aid frequency comparator of two cross-coupled counters in SystemVerilog that pumps
the filter's main capacitor until the frequencies agree and then hands over to the PFD (after "Fast Locking and High
Accurate Current Matching Phase-Locked Loop", Liu and Shi, Institute of Semiconductors, Chinese Academy of Sciences).

This is a first cut: every analog block is transistors, and the whole loop locks at the typical corner. Rows not
met yet, and parts not built yet, are listed in `signoff/pending` (printed by every CI run).

## Block diagram

```
  REF 50 MHz --+-------------------------------------------------------------+
               |   pll_ctrl (SystemVerilog: lock-aid comparator, registers)  |
               |     FCUP FCDN   PRE1:0   B3:0   TRIM2:0   NDIV4:0           |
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
their fixes in `docs/failures.md`.

## Results

Every figure is from the schematic (transistor netlists with junction areas and estimated wire loads; nothing is
laid out yet). "Run" names the command that made it; `whole run` is `signoff run signoff/pll.toml` of 2026-12-21
(the loop benches there ran 3.0 us; they now run 3.5 us). Rows not listed here are not measured yet and stand in
`signoff/pending`. The loop rows are from the 3.5 us runs (`signoff sim signoff/pll.toml loop --corner C`) made
after that change. The full table, with every corner, is in `docs/datasheet.md`.

| row | limit | tt | slow | fast | source | run |
|---|---|---|---|---|---|---|
| 1 coverage: lowest band at 0.35 V | <= 500 MHz | 341 / 372 | 250 / 285 | 448 / 463 | transistors, ring bench (-40 / 125 C) | whole run |
| 1 coverage: highest band at 0.80 V | >= 800 MHz | 1390 / 1608 | 1054 / 1270 | 1771 / 1860 | transistors, ring bench (-40 / 125 C) | whole run |
| 1 band overlap | >= 1% | 6.05 / 8.97 | 7.41 / 8.89 | 7.14 / 8.71 | transistors, ring bench (-40 / 125 C) | whole run |
| 4 static phase error, loop | <= 100 ps | 11.0 | 8.9 | 16.7 | settling run: behavioural ring and dividers, the rest transistors | 3.5 us runs |
| 4 static phase error, whole transistor loop | <= 100 ps | 53.6 | - | - | transistors, pll_ctrl RTL in d_cosim (3.5 us run) | `make loop-full` |
| 8 power at 800 MHz | <= 9 mW | 1.95 | 1.61 | 2.35 | transistors, locked bench | whole run |
| lock_tt / lock_corners | <= 4 us | 1.50 | 2.30 | 1.08 | settling run (two-run form) | 3.5 us runs |
| lock, whole transistor loop (held 1.62 us) | <= 4 us | 1.88 | - | - | transistors, pll_ctrl RTL in d_cosim (3.5 us run) | `make loop-full` |
| lock_held | >= 1 us | 2.00 | 1.20 | 2.42 | settling run (0.70 at slow in the whole run's 3.0 us, docs/attempts) | 3.5 us runs |
| locked_count | 0 | 0 | 0 | 0 | transistors, ten REF cycles in lock | whole run |
| locked_correction | >= 20% | 25.2 | 21.2 | 39.6 | transistors, ten REF cycles, 0.5 ns start | whole run |
| divider count, N = 10..16 (own row) | 0 | 0 | 0 | 0 | transistors, divider bench | whole run |
| divider speed (own row) | >= 2200 MHz | >= 4000 | 3200 | >= 4000 | transistors, divider bench | whole run |
| lock-aid comparator test | all pass | 14 passed, 0 failed | | | RTL (Icarus and Verilator) | `make test-fc` |

The whole transistor deck takes about an hour a corner on this machine (3.5 us in 62 minutes at tt) (the kit's PSP devices cost about 10 us a
device and Newton iteration, and the PLL is about 380 of them), more than the specification's 30 minutes; so the
loop rows come from its two-run form: the `loop` bench's settling run, with the oscillator and dividers
behavioural (fitted at each corner to the oscillator path's transistor characterisation, made in the same
run, and to the divider's CK-to-FB delay, typed in from the divider bench at that corner),
and the `locked` bench, ten REF cycles of the whole transistor PLL started in lock. `make loop-full` runs the whole
transistor deck at tt through the same bench.

![tuning curves at tt](docs/tuning_tt.png) ![lock transient of the whole transistor loop at tt](docs/lock_tt.png)

## Commands

The main job, the whole transistor loop locking at the typical corner (the logic runs as a d_cosim model of the
Verilated RTL; about an hour):

    make loop-full

(its exit status stays non-zero while the loop bench's model_agreement row, which waits for the model, is
unmeasured; the figures it prints are the run's.)

and its two-run form, as CI runs it (the settling run, then ten REF cycles on transistors):

    make cosim && signoff sim signoff/pll.toml loop --corner tt && signoff sim signoff/pll.toml locked --corner tt

The tests (the unit tests, the comparator's test, then `signoff run signoff/pll.toml` whole and the pending list):

    make test

`signoff` is a tool the project needs: the sign-off command installed on the design machine (`signoff help`). Its
last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
the pending list. Also needed: ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog, Python 3.11 with
numpy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the Python packages and runs
`make test`.

Plots (`docs/tuning_tt.png`, `docs/lock_tt.png`) are drawn by `make plots` from the files that the ring and loop
benches leave in `build/`; they are committed with their script, `docs/plot.py`.
