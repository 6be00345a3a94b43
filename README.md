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

RESULTS_TABLE

## Commands

The main job, the whole transistor loop locking at the typical corner (the logic runs as a d_cosim model of the
Verilated RTL):

    make cosim && signoff sim signoff/pll.toml loop --corner tt

The tests (the unit tests, the comparator's test, then `signoff run signoff/pll.toml` whole and the pending list):

    make test

`signoff` is a tool the project needs: the sign-off command installed on the design machine (`signoff help`). Its
last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
the pending list. Also needed: ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog, Python 3.11 with
numpy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the Python packages and runs
`make test`.

Plots (`docs/tuning_tt.png`, `docs/lock_tt.png`) are drawn by `make plots` from the files that the ring and loop
benches leave in `build/`; they are committed with their script, `docs/plot.py`.
