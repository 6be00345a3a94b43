# Review table

Where each finding of the plan's design review (DR-1 to DR-10) and of the second review of the plan (cases 1 and 2)
is covered now, with its figure, or which part still owes it. A figure names its run and says whether it comes from
the schematic (transistors), the model or a layout. Runs named `signoff sim ... --corner tt` are the project's
benches; "CI" means the whole `signoff run` of `.ci/run`.

## First review (DR-1 to DR-10)

| # | finding | covered by | status now |
|---|---|---|---|
| DR-1 | bandwidth cancellation assumed f proportional to I | ring bench prints k and Kvco per band (schematic); pump current mirrored from IREF_CP (pll_cp); the model's bw_mhz and pm_deg at every N and lock point | ring bench (whole run): k = 0.71-0.86 at slow 125 C over the bands (budget 0.85 met in the lower bands only), 0.80-0.92 at tt, 0.87-1.04 at fast; Kvco per band printed; model and gain calibration owed by the `model` bench and `pll_seq` (pending) |
| DR-2 | phase margin left out the REF sampling delay and R-C corners | C1/C2 = 25 in pll_lf (32 pF / 1.3 pF); model's linear analysis with e^(-sT/2) and measured delays, and its unit test against a hand-worked case | filter built to the ratio; model and its test owed (pending `model`) |
| DR-3 | floor current drifts and carries noise | pll_vi's floor from a like rppd resistor scaled with VDD; ring bench at -40 C and 125 C of every corner; model drift_margin_pct and rj_ps by source | ring bench runs both temperature ends; drift figure and noise owed by the model (pending) |
| DR-4 | no recovery from drift, loss of lock or a change of N | sequencer retries and CALFAIL; logic-bench cases | owed by `pll_seq` and the `logic` bench (pending); the comparator already re-arms on a register write (comparator test) |
| DR-5 | VCTRL above W lets the ring outrun the divider | pll_vi clamps its current at VCTRL = 0.84 V; divider bench at the clamped top + 10% | clamp built in pll_vi (its knee at 0.85-0.95 V, above the 0.84 V asked: docs/failures.md); the project's row `div_speed` holds the divider to 2.2 GHz at every corner and both temperature ends: 3200 MHz at slow, >= 4000 at tt and fast (whole run) |
| DR-6 | NDIV0..3 cannot encode N = 16 | NDIV[4:0] = {P, S} in pll_swallow and pll_ctrl; reset value 5'b10000 | comparator test checks that reset decodes to N = 16; the project's row `div_count` counts N = 10..16 exactly at every corner and both temperature ends (whole run); a mid-count write was checked by hand at tt (bench/div.sp variant: 16, 14, 11 ... 13, 16, docs/failures.md) |
| DR-7 | the lock aid's charge was unbudgeted | proportional packet, dead band, equal subtracted latency, two quiet rounds, IS mirrored from IREF_CP (K = 64, IS = Icp: docs/design.md) | comparator test (`make test-fc`): no pumping at 0.5%, right sign and growing charge at 3, 10, 30% both ways, hand-over, stopped FB; in the transistor loop it runs as d_cosim |
| DR-8 | band search ran with the pump pushing into the PRE tie | PRE holds the PFD in reset (pll_lf's PRE output); taps buffered in pll_bias | built; the one-search-step transistor run (VCTRL - VMID <= 5 mV) is owed with `pll_seq` |
| DR-9 | the planned band fault could not fail its row | fault: MSB cap doubled, on `band_overlap` | owed (pending `fault_band_msb`) |
| DR-10 | CI time budget did not close | benches budgeted by simulated time: loop 2.5 us, ring one deck | the loop bench prints its wall time (settling run 963-1071 s a corner in the whole run); the whole transistor deck took 45 minutes at tt, over 30, so CI uses the specification's two-run form; the ring bench runs 4.5-5 minutes against 3 (docs/failures.md) |

## Second review of the plan

| case | finding | status |
|---|---|---|
| 1 | a stopped FB clock is never flagged and hangs the sequencer | the comparator now ends a round on a REF-domain time-out (2K REF periods) as a full-scale FB-slow round and raises `stuck` after 8 such rounds (comparator test, case "FB stopped"); the monitor's own time-out (a count not acknowledged within a fixed number of REF cycles is read as zero and flagged) goes into `pll_mon`, which is not built yet and is on the pending list |
| 2 | static phase error and spur are never read with the extracted pump | not built yet: the pump's layout, its configuration of kind analog (DRC, LVS, extraction) and the loop and pump benches on the extracted netlist are on the pending list (`pll_cp_layout`, `pll_cp_analog`) |
