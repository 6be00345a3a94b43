# Review table

Where each finding of the plan's design review (DR-1 to DR-10), of the second review of the plan (cases 1 and 2)
and of the review of the first loop (RV-1 to RV-6) is covered now, with its figure, or which part still owes it. A
figure names its run and says whether it comes from the schematic (transistors), the model or a layout. "bench run"
means `signoff sim signoff/pll.toml BENCH --corner C` on 2026-12-22 while designing; "CI" means the whole
`signoff run signoff/pll.toml` of `.ci/run` (its figures are in the README's results table and docs/datasheet.md).
The model's figures in the model and loop benches come from block characterisations made in the same command at
the same corner (schematic), run through the C++ model around the Verilated logic.

## Review of the first loop (RV-1 to RV-6)

| # | finding | fix | test or run, and figure |
|---|---|---|---|
| RV-1 | near lock the pump did not finish switching within the PFD's pulses: the loop ran at about a fifth of its gain | each pump tail has a cascode of its own, so the pair devices are small switches (3-5 fF of gate) driven rail to rail by the level converters; the differential structure, converters, cascoded mirrors and VDMP follower kept (spice/pll_cp.spice) | pump bench, charge against phase -300..+300 ps in 25 ps steps with the PFD, drivers and IREF_CP from the V-to-I at the corner (schematic): first-cut pump 72.7% of Icp with a 225 ps dead zone (tt), 57.2% and 150 ps (slow); repaired 100.1 / 101.1 / 99.4% at tt / slow / fast, no dead zone (bench runs, nominal; rows `pump_slope` 90-110% and `pump_deadzone` at 20 mismatch samples a corner in CI). Locked bench (whole transistor PLL, ten REF cycles, both signs): 94.1 / 81.5 / 103.7% of 0.5 ns taken out (bench runs), against 25% in the first loop and 94% by the review's time-stepped hand calculation; the model's figure for the same start is printed by the loop bench (`model_reduction_pct`) |
| RV-2 | static phase error read from a loop still moving; the pump's figure read where a dead zone makes it zero | spe only from a settled record (bench/pllmeas.py `settled_phase_error`: the last 25 phase errors within 2 ps/us of slope and VCTRL within 2 mV/us of drift, printed beside it; otherwise no figure, and the row fails as unmeasured), signed; the pump's spe is the zero crossing of its charge sweep with mismatch | loop bench prints spe_signed_ps with spe_slope_ps_per_us and vctrl_drift_mv_per_us; pump bench spe_signed_ps at each of 20 mismatch samples a corner (bench runs, 3-4 samples: -8.9 to -42.9 ps; nominal -12.7 / -20.7 / -12.6 ps at tt / slow / fast) |
| RV-3 | the aid and the PFD acted at once with no hand-over; the aid never acted in the loop bench; its rounds did not fit the budget | the PFD is held by a line of its own (pfd_hold into pll_pfd's HOLD) from the start of acquisition until the aid hands over, and released on a falling REF edge; the aid measures one round, pumps one proportional packet and hands over at its end (DHAND); K = 64, dead band one count, IS = 1.5 Icp, chosen with the model | model/explore.sh on the design-point test input (model): worst lock over N = 10..16 from VLO, VMID, VHI and from 0 V and VDD: with a confirming quiet round 4.86 us (taps) and 7.86 us (rails); one packet and hand-over 2.92 and 3.56 us; PFD alone 1.70 and 2.62 us. No rule that holds the PFD while the aid acts was faster than the PFD alone: a K = 64 decision costs about 1.36 us with the PFD idle, and the PFD alone pulls in from any tap within 1.7 us (open: the aid is slower than no aid from the taps). Model bench at each corner prints lock_us and lock_noaid_us from the same starts (tt bench run: 1.88-2.94 us with the aid, 0.86-1.74 us without); the loop bench starts from a tap so that the aid acts and prints its packets |
| RV-4 | the locked bench's reduction could not decide its row at the slow corner | two runs, from +0.5 ns and -0.5 ns; the reduction from their difference (drift cancels); each run's sign checked by its first VCTRL step and its last phase; the drift printed | locked bench (bench runs): reduction 94.1 / 81.5 / 103.7% at tt / slow / fast; drift at cycle 9 +101 / +80 / +130 ps; first VCTRL steps +7.3/-7.0, +6.4/-5.8, +8.8/-8.4 mV |
| RV-5 | the armed aid pushed into the preset tie | the aid is held (no rounds, no packets) outside acquisition, and pll_fcpump gates FCUP and FCDN with PRE as a backstop | search bench (one band-search step, real taps, PFD held, trial band 25% fast, FCUP pulsing): VCTRL - VMID = 0.00026 / 0.0084 / 0.00004 mV at tt / slow / fast (row `search_step` <= 5 mV); with the backstop disconnected by hand at tt: 22.3 mV (52 mV at most), so the row can fail |
| RV-6 | figures typed in; supply push not measured; a failed meas reused | the loop bench measures the divider's delay and every block it models at its corner; the pump bench takes IREF_CP and IB_CP from pll_vi and pll_bias at the corner; every ring-bench meas is checked; the V-to-I floor from a filtered VDD-free reference (pole 42-63 kHz, below f_c/20) | ring bench prints vdd_push_pct at the 800 MHz lock point (schematic, bench runs, -40 / 125 C): tt +2.08 / -1.62%, slow +5.77 / +2.99%, fast -2.64 / -5.92% (first cut: +9.6% at tt -40 C); the project's row `vdd_push` (+-5%) misses at slow -40 C and fast 125 C and stands on the pending list (the ring's own push spreads -5.0% to +6.3% with ideal bias currents, docs/failures.md). Divider delay measured in the loop bench: 452 ps at tt |

## First review (DR-1 to DR-10)

| # | finding | covered by | status now |
|---|---|---|---|
| DR-1 | bandwidth cancellation assumed f proportional to I | ring bench prints k and Kvco per band; pump current a fixed fraction of IREF_CP; gain calibration in pll_seq (counts at VLO and VHI set the trim); model bw_mhz and pm_deg at every N and lock point, with the measured Kvco | model bench (tt bench run): bw_mhz 1.55-1.61 over N = 10..16 with the trim the cold start chose (5), hand check at N = 16: Icp R Kvco C1/((C1 + C2) N 2 pi) = 1.54 MHz from the printed Icp 28.8 uA and Kvco 399 MHz/V; the sequencer test and the logic bench have a case where the trim must move (k = 0.75: trim 6; k = 1.10: trim 2; f_c 1.39-1.42 MHz, model); k at the lock band 0.77 at slow 125 C (ring bench), below the 0.85 budget, covered by the trim |
| DR-2 | phase margin left out the REF sampling delay and R-C corners | the model's linear analysis with e^(-sT/2), the measured PFD and divider delays, and R, C1, C2 measured at the corner; its unit test against a hand-worked case | `make test-model` (51 passed): f_c 1.3484 MHz and PM 61.67 deg against the hand calculation in the test's comment; model bench pm_deg 61.3-61.4 deg at tt (bench run) |
| DR-3 | floor current drifts and carries noise | floor from a VDD-free VGS reference, RC-filtered; ring bench at both temperature ends of each corner; supply push row | vdd_push above (misses at two corner ends, pending); drift_margin_pct and the noise by source owed by the random-jitter estimate (pending) |
| DR-4 | no recovery from drift, loss of lock or a change of N | pll_seq: retries on two bad windows, the aid stuck or no lock within 8 windows; a write restarts; CALFAIL after 3 tries | sequencer test (`make test-seq`, 19 passed) and logic bench cases (model): drift of -35% after lock relocks (band 3 to 1), N written 16 -> 12 -> 10 -> 16 relocks each time, calibration that cannot succeed ends in CALFAIL and stays parked, FB stopped at start and in lock |
| DR-5 | VCTRL above W lets the ring outrun the divider | pll_vi clamps its current; divider rows at the clamped top + 10%; logic-bench case starting at VCTRL = VDD in the top band | logic bench (model): the start at VDD in band 0 recovers (lock at 74.6 us); divider rows `div_speed` and `div_count` at every corner and both temperature ends (CI) |
| DR-6 | NDIV0..3 could not encode N = 16 | NDIV[4:0] = {P, S}; reset value 5'b10000 | reset test (Icarus, `reset` bench): unknown_outputs = 0, reset_value_errors = 0, ndiv decodes to 16 in BIAS; divider rows (CI); logic bench writes N while locked |
| DR-7 | the aid's charge per decision was unbudgeted | proportional packet, equal subtracted latency, dead band of one count, IS = 1.5 Icp; hand-over after one packet (RV-3) | comparator test (`make test-fc`, 15 passed); logic bench (model): no packet at +-0.5%, a packet of the right sign at +-3, 10, 30%; the 3% case is marginal at K = 64 (one of 40 FB phases gave no packet in a scratch test, docs/failures.md) |
| DR-8 | band search ran with the pump pushing into the PRE tie | PRE and HOLD hold the PFD in reset; the aid held outside acquisition and gated by PRE in pll_fcpump | search bench: VCTRL - VMID <= 0.0084 mV at every corner (row `search_step`) |
| DR-9 | the planned band fault could not fail its row | fault `band_msb`: the MSB cap doubled (16 units) on every stage | ring bench on a patched copy at tt (bench run): overlap_pct -24.4% at 125 C and -22.6% at -40 C against >= 1%; a [[fault]] in CI |
| DR-10 | CI time budget did not close | benches budgeted by simulated time; the loop bench's settling run in the two-run form | CI prints each bench run's wall time (`make times`); the clean-clone runs took 46 and 50 minutes on 8 cores (spec step 2067 and 2241 s, faults 622 and 688 s), over the 30 aimed at and the 45 allowed (docs/failures.md) |

## Second review of the plan

| case | finding | status |
|---|---|---|
| 1 | a stopped FB clock is never flagged and hangs the sequencer | every FB count is a window timed in the REF domain (a Gray-coded FB counter sampled through two flops), so a stopped FB reads 0 and sets mon; the aid's rounds end on a REF-domain time-out; the sequencer's retries end in CALFAIL. Sequencer test (stopped FB flagged in LOCKED and in the search, then CALFAIL) and logic bench (model): FB stopped at start, CALFAIL at 58.5 us; stopped in lock, flagged after 0.30 us |
| 2 | static phase error and spur are never read with the extracted pump | not built yet: the pump's layout, its configuration of kind analog (DRC, LVS, extraction) and the benches on the extracted netlist stand on the pending list (`pll_cp_layout`, `pll_cp_analog`) |
