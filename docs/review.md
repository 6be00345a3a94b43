# Review table

Where each finding of the plan's design review (DR-1 to DR-10), of the second review of the plan (cases 1 and 2)
and of the review of the first loop (RV-1 to RV-6) is covered now, with its figure, or which part still owes it. A
figure names its run and says whether it comes from the schematic (transistors), the model or a layout. "bench run"
means `signoff sim signoff/pll.toml BENCH --corner C` while designing; "CI run" means the whole `signoff run
signoff/pll.toml` of `.ci/run` in a clean clone, here commit 549f2b0 on 2026-12-23 (its figures are in the README's results table and
docs/datasheet.md); an earlier CI run is named by its commit.
The model's figures in the model and loop benches come from block characterisations made in the same command at
the same corner (schematic), run through the C++ model around the Verilated logic.

## Review of the drawn ring (RV-14 to RV-16)

"Bench runs" here are `signoff sim` runs of 2026-12-24 on the circuits of commit 73d11ee, each bench alone at its
corners on a machine shared with other runs, and "CI run" in this section is the clean-clone CI run of that commit.
73d11ee was an earlier session's commit whose work landed as commit 50a4293; its hash is not in this history. The
figures of the latest CI run, commit 6d4735f, are in the README. RV-17
and RV-18 are in the next section, RV-19 is later work (the issue on the tuning path).

| # | finding | fix | test or run, and figure |
|---|---|---|---|
| RV-14 | the extracted cells were simulated without the gate's fringe and overlap charge, faster than silicon | `make extract` writes each drawn cell's slower view (bench/views.py: pre_layout=1 on every MOS line; the kit's LV cards then keep lov and dlq, which pre_layout=0 shortens for an extraction that would carry the gate-to-contact coupling, and a capacitance-only one does not); signoff/pll.toml simulates that view in every bench; the ring, ring_top, pump and cp benches also run the faster view (pre_layout=0, Magic's), side by side, print both, and their rows read the worse (fmax, overlap and the push of the slower view or the worse of the two, fmin the larger, spe and slope the worse); the loop, Kvco, k, the lock point, the drift and the model are the slower view's. Hand check: 31-36 fF more a ring node, the top band 19-24% slower, against -17.5% simulated (docs/failures.md) | tests/test_views.py (the view set on every MOS line, a schematic and garbled values refused); tests/test_ring.py, test_ring_top.py, test_pump.py, test_cp.py (the worse view picked in both orders). Bench runs, slower / faster view: the top band at 0.80 V 976.5 / 1182.8 MHz (tt, -40 C), 852.5 / 1023.3 (slow, 125 C: range_high's margin 6.6%), the bottom band at 0.35 V 275.6 / 291.2 (tt), 228.3 / 239.5 (slow, 125 C); overlap 6.16% worst (slow 125 C, faster view); the 800 MHz lock point band 1 at 608 mV (tt), band 0 at 603-647 mV (slow), band 2 at 509-556 mV (fast); push +0.86% worst (slow -40 C). Pump at slow, 20 samples: spe_pump 46.4 ps (slower view; 43.3 faster), spur -73.7 dBc; cp bench spe_drawn 68.6 ps (fast 125 C, the faster view the worse). Model bench at slow (slower view): pm 58.5-59.8 deg, bw 1.53-1.71 MHz, rj 10.9 ps, lock 3.62 us, drift_margin 0.97% (0.81% with the settled table); trims 5 at every N. Clean-clone CI run of commit 73d11ee, every row met at three corners on the worse view: fmin 359.3 MHz worst (fast 125 C, faster view), fmax 852.5 (slow 125 C, slower view), overlap 6.16%, push +0.86%; lock 3.48 us; bandwidth 1.43-1.85 MHz; phase margin 57.4 deg at slow (RV-19's margin, later work); static phase error 14.6 ps (loop), 46.2 ps (pump, 20 samples); spur -67.7 dBc; random jitter 11.0 ps at slow (estimate); power 2.42 mW; model against transistors 9.8%. The drift margin at slow fell to 0.81% (pending drift_margin_slow: the lock points sit high in W in the fastest bands; the re-centring owed, a ring a few per cent faster at slow, is not made); the trims keep their spread (pending trim_centre). `make loop-full` on the slower view locked at every corner (datasheet) |
| RV-15 | ring frequencies were read before the ring had settled | bench/settle.py: the last 5 periods of a run, taken only where the 5 before agree within 0.05% (settle_pct printed beside the figure); a point that does not settle runs again longer and fails if it still does not; the ring and ring_top benches, the model's oscillator table and drift decks, and the oscillator-path readings of pllbench (lock point, band search, refine) read through it, on PH (CLKOUT's sharp edges jump 5-7 ps a period at 60 steps, numerically); the model's table starts from N1 alone (the rail no longer lifted), COARSE_TMAX 35 ps | tests/test_settle.py (a known settling ramp rejected, a settled record accepted and read within 0.02%, a constant ring read exactly, the sign of the settle figure, garbled records refused); the readers' own tests in test_ring.py, test_ring_top.py, test_pllbench.py, test_modelchar.py. Extracted ring at tt, band 0, 0.80 V: windows ending at rises 16, 21, 26, 31 read 0.23, 0.09, 0.04, 0.02% above rises 81..86. Bench runs: worst settle figures 0.044% (ring bench, fast), 0.029% (ring_top), 0.026% (model table, slow); the model's table read 0-0.31% lower than before |
| RV-16 | start-up released the loop before the ring's current had settled | the sequencer's bias wait sized from a transistor power-up bench: BIAS_CYC 800 -> 2500 REF periods (16 -> 50 us; the settle timer 12 bits, its width from the longest wait); a precharge was not taken (pll_vi has no port that knows BIAS, and a self-timed one would sit in the floor's filter path) | bench powerup (VDD 0 -> the corner's supply in 1 us; pll_bias, pll_vi, pll_lf at the VMID preset, the extracted ring in band 8; run A the ramp and wait without the ring, B/C/D short ring windows with the slow nodes held at their wait-end, settled and earlier values; split check within 0.02%); row powerup_settle <= 0.5% at every corner and both temperature ends. Bench runs: at 16 us the V-to-I current -12.9 / -5.5 (tt), -22.7 / -11.5 (slow), -5.3 / -1.6% (fast) at -40 / 125 C off settled, the ring -10.9 to -1.2%; within 0.5% 19.4-41.1 us after t = 0 (slow -40 C the last); at 50 us 0.121% worst (slow -40 C). tests/test_powerup.py; the sequencer test counts BIAS from the parameter; logic bench and flow hold (36,595 um2, setup +0.597 ns, hold +0.050 ns) |

## Review of the logic's loose ends (RV-10's excursion, RV-17, RV-18)

"Bench runs" here are `signoff sim` runs of 2026-12-24 on the circuits and RTL of commits 5dc68dd and 67cc934; "CI
run" is named in the README.

| # | finding | fix | test or run, and figure |
|---|---|---|---|
| RV-10 (the excursion before the flag) | when REF stopped in lock, the first FB edge with no REF edge set the PFD's DN and the pump sank Icp through R for the 8.6 FB periods before the watchdog's flag: VCTRL fell from 635 to 233 mV (row refloss_vctrl_lo, >= 350 mV) and CLKOUT to 42 MHz under the lock band's floor (refloss_clkout_lo); no logic can act before the missing edge is due | pll_pfd: a pulse limit enabled by LIM, the logic's lock (high only in LOCKED, low with the flag): a flop set for T_LIM (an RC timer: 4.3 ns at tt, 3.3-5.9 ns over corners and -40/125 C) raises KILL, which turns its output off and leaves the flop set, so an edge with no partner gives one pulse of T_LIM, and a partner edge later resets both (the net charge saturates at Icp T_LIM with its sign: a loop that slips past T_LIM is still pulled back). With LIM low the PFD is as before (the output stage's series device and the delay inverter sized so the reset pulse moves 4 ps or less). The loop model carries the same limit; the refloss bench runs the logic on to LOCKED before REF stops and fails if lock is not high there | refloss bench runs (transistors, the drawn pump and ring extracted in their slower view, the logic in d_cosim): VCTRL's lowest 540.0 / 546.8 / 466.3 mV (dips of 103 / 107 / 95 mV from lock points 643 / 654 / 561 mV) at tt / slow / fast, the DN pulse 4.35 / 5.55 / 3.41 ns, CLKOUT 97.3 / 84.3 / 75.5 MHz above the band's frequency at 0.35 V, the flag at 8.58 FB periods; hand figure Icp T_LIM over C2 and the drift on C1: 122 / 126 / 117 mV (within 30%). Pump bench runs (nominal devices): slope 103.6 / 104.5 / 102.2%, dead zone 0, reset pulse 217.5 / 303 / 159.5 ps. Logic bench (model): the REF-loss cases in lock hold VCTRL at 0.519-0.585 V, inside W (they were listed misses); the model's sweep at the design point unchanged byte for byte. CI run of commit 06d071c: the four refloss rows and refloss_flag met at tt (VCTRL 540.0-650.4 mV, CLKOUT +97.3 MHz over the band's floor and +61.2 under its top, the flag at 8.58 FB periods), pump_slope 103.6 / 104.5 / 102.2%, pump_deadzone 0. docs/attempts/refloss_vctrl_lo-2.md |
| RV-17 | the watchdog's `lost`, an FB flop, reached the sequencer's state update unsynchronised: a stop that ends just as the watchdog counts it raises `lost` with REF running again (up to 2 FB periods after REF's first falling edge after the stop), at a phase nothing ties to REF | pll_seq no longer reads `lost` (its port removed): lost_ref, through two flops, alone takes it to LOST, and a done at the edge that enters LOST is dropped. pll_cnt finds a stop in its own synchronised samples: a step of 6 or more FB edges between two consecutive REF samples (a running REF period holds at most 5 at FB up to 3.9 f_ref) begins the window again from the later sample; a step of 4 or 5 (a stop the watchdog can flag steps by at least 4) holds its done back 32 REF periods, until lost_ref can have taken the sequencer to LOST (FB down to 3.2 MHz); a step of 16 or more, read modulo 16, comes only with a flag up at least 15 ns before REF's return, so LOST restarts the window first. The margins take each crossing's bits within 2.8 ns of one another: the SDC bounds every FB-REF crossing at 2.5 ns (was 5 ns). The timing in normal operation is unchanged (no step reaches 4 below about 2.6 f_ref). Headers of pll_cnt, pll_seq, pll_wd and pll_ctrl and the SDC's comments say what is now true, the margins in pll_cnt's | sequencer test (tb_pll_seq, Icarus and Verilator, 59 passed, 2026-12-24): REF stuck high and low in LOCKED for 6 to 11 FB periods in quarter steps, the window ending 2, 3, 4 or 6 REF edges after the last before the stop, 168 runs: every REF edge's transition within the allowed set, no window that counts the stop's FB edges taken, no mon from a window's verdict, band and trim kept, relocked; 165 flagged (LOCKED, LOST, HOLD, ACQ, TRACK, LOCKED), 3 not (the window begun again, lock kept). Stops of 7 to 11 FB periods in a search window and in a CAL_LO window, high and low, 20 runs: each locked with band 10 and trim 2, as a clean start. A stop of 4 FB periods (no flag): the window held back 32 periods, then taken as a count (260, mon and lol for one window, argued in pll_cnt's header). The same bench on the old RTL fails two of the LOCKED groups (a window spanning a 6-FB-period stop taken, count 262, mon). Logic bench (model, tt): output identical line for line with the old RTL's, both built on the same working tree of 2026-12-24 (the ref_lost cases keep their verdicts). Flow bench (tt, 2026-12-24, RTL of this change): 0 route violations, setup +1.832 ns (slow; the worst path now the flag's crossing, lost to ls[0], 0.42 ns of its 2.5), hold +0.057 ns (fast), 37,221 um2 (2,686 cells; +626 um2 for 7 flops and the step's logic, under RV-11's 38,055) |
| RV-18 | a loss of REF during HOLD discarded HOLD's outcome: HOLD's branch cleared hold_direct and hold_fail in the period that entered LOST, so the way back through HOLD went to PRESET (a pending direct write became a fresh search, a due CALFAIL another try) | HOLD clears its two flags and counts its try only when it is left for a state other than LOST (and not when a write restarts it, whose own values stand); LOST returns to HOLD with them kept | sequencer test (Icarus and Verilator, 2026-12-24): the sequencer enters HOLD at the third REF edge after REF's return and lost_ref takes it to LOST at the fourth (REF back 2, 9 and 16 ns before the flag's FB edge): a direct write pending (band 7, trim 5) goes LOCKED, HOLD, LOST, HOLD, ACQ, TRACK, LOCKED with band 7 and trim 5 (3 runs); a failed try at the count's last (the third failed calibration) goes CAL_HI, HOLD, LOST, HOLD, CALFAIL (3 runs). On the old RTL both fail: the write's runs go on to PRESET and a new search (band 10, trim 2); the calibration's runs lose the failed count to the raw flag's mask and take a fourth calibration before CALFAIL |

## Review of the built PLL (RV-7 to RV-13)

RV-7, RV-10 and RV-11 are the logic's (their rows below: the RTL of commit b06eff5, the flow of commit 27857f1,
bench runs of 2026-12-24; the same figures in the CI run of commit da84124), RV-12 the lock aid's (a later issue; row aid_saving on the
pending list). "Bench runs" here are `signoff sim signoff/pll.toml BENCH --corner C` on 2026-12-23 of the circuits
of the commit that adds the filtered floor copy to pll_vi (the slow model bench on a copy of the same tree); the
figures before it are commit 67ea345's.

| # | finding | fix | test or run, and figure |
|---|---|---|---|
| RV-7 | every third loss of lock in a chip's life parked the PLL in CALFAIL | pll_seq: 8 monitor windows in a row in LOCKED with no bad one (41 us, longer than any relock, far shorter than the time between a die's temperature excursions) clear the try count | logic bench (model, design point): four drift excursions past a band edge and back (the table 1 -> 0.65 -> 1, 35%) each lose lock and relock in 37.0 us (bands 0, 4, 0, 4), calfail 0 at the end; with lock held only 15 us between them the third loss ends in CALFAIL (drift_short_hold: the clear is not unconditional). Sequencer test (Icarus and Verilator): four excursions relock in 2109 REF periods each, tries 1 after the loss, 1 after 7 held windows, 0 after 8; three losses after 7 windows each end in CALFAIL. Fault tries_clear (the clear removed) fails the logic bench (caught on a copy) |
| RV-10 | a lost REF was invisible and could run CLKOUT to the V-to-I clamp | pll_wd: a 4-bit Gray count of REF's falling edges sampled on FB; 6 FB edges with no move raise `lost` (within 9 FB periods of REF's last falling edge), ORed into the outputs at once (lock 0, lol and mon 1, FCUP and FCDN 0, PFD held, filter preset to VMID); the sequencer's LOST state takes over with the same values, the watchdog lets go by handshake, and the loop relocks from the band and trim it held (or searches again after a search cut short), with no bias wait; with FB stopped as well, LOST ends on a window with no FB edge (no hang) | sequencer test: REF stopped high and low in LOCKED, ACQ inside a packet, SEARCH, BIAS and CALFAIL: flagged at the 9th FB edge every time, no output off its value until LOST ends, relock by 8 11 9 6 7 8 (LOCKED), 6 11 9 6 7 8 (ACQ), 2 11 1 2 ... 8 (SEARCH), the bias timer run on through LOST; no flag with FB at 195, 50 (edges on REF's falling edges) and 25 MHz over 2000 REF periods each. Logic bench (model): flagged in 9 FB periods (168-202 ns), VCTRL held at VMID (0.575 V) and the oscillator at -0.5% (inside the band's -12.3..+11.1%) from 100 ns after the flag, relock 11.9 us (kept band) or 32.0 us (search) after REF's return; REF and FB lost: CALFAIL with no hang, relock after FB returns and a write; 0 false entries into LOST over 36 runs. Transistors (refloss bench, tt): the flag at the core 8.57 FB periods after REF's last falling edge (row refloss_flag). Not met: before the flag the PFD's DN, set by the first FB edge with no REF edge, sinks Icp through R and VCTRL leaves W (transistors: 260 mV from 680; model: 0.163 V from 0.585), rows refloss_vctrl_lo and refloss_clkout_lo and the logic bench's listed misses on the pending list (ref_loss_excursion); no logic can act before the missing edge is due: the fix owed is analog (made since: the PFD's pulse limit in lock, the RV-10 row of the section above) |
| RV-11 | budgets that did not add up | the calibration's arithmetic serial (one 28-bit adder over CAL_TRIM's 48-period tap wait, four passes of 11 steps: the gain check and the trim's three bits from the signs of (11 + 2m) 1000 D - 2 CAL_G_MILLI S); the flow prints the logic's power at its real clock rates; the README's power row is analog + logic | calibration test (tb_pll_cal, Icarus and Verilator): 0 mismatches against the one-cycle formula over every tie and edge and 5,000 random count pairs at four gains. Flow bench (commit 27857f1): 36,183 um2 against 57,083 (-36.6%; row flow_area <= 38,055), 2,595 cells, setup +0.604 ns, hold +0.049 ns, 0 route violations; power at real rates (REF and FB 50 MHz, inputs idle; the clock network, flops and leakage, data toggles left out: a rough 14 flop toggles a REF period add 4-5%) 0.935 mW slow, 1.420 mW fast, against 1.45 / 2.21 mW at the SDC's rates. CI time printed by step (make test) |
| RV-8 | the phase margin left out the tuning path's lag | the model bench measures the path at N = 16's lock point in its characterisation (modelchar's tune deck: a 20 mV VCTRL step on one of two copies of the oscillator path, their clock edges compared, and an .ac of the V-to-I into the held rail) and fits a pole and delay (slow 4.92 ns pole + 4.88 ns delay, tt 4.01 + 3.66, fast 3.51 + 3.22; tt's fit -4.48 deg against -4.49 measured at the crossover); the linear loop, the event model (one pole of that lag on the oscillator's control) and the settling run's d_osc (an RC of the same lag; the stale Cvbp 60f gone, VBP loaded by a copy of the ring's source) take it; C2 1.3 -> 0.8 pF for the phase; VBN's 0.6 pF removed (with the floor's copy on its own diode it lagged the path to 9.2 ns at slow) | model/test_model.cpp: a hand-worked loop with a 5 ns pole and 2 ns delay (f_c 1.34729 MHz, 3.394 deg lost); tests/test_modelchar.py: a known lag read back, the fit refused when off. pm_deg with the path (model bench runs): 60.06-60.61 deg tt, 59.13-60.23 slow, 58.29-58.57 fast (3.3 deg over the row at fast; 55.5 deg at slow, N = 10, with C2 1.3 pF). The path against its hand figure for VBP alone: within 30% now, but only since VBN's pole joined the measured lag (pending `tune_path_hand_gap`) |
| RV-9 | a loop calibrated at one temperature lost its band at the other | R_vi and R_fl are 77% rppd and 23% rsil in series (+844 ppm/K), so the tuning current falls with VR; R_X 22 kOhm (docs/attempts/drift_margin-1.md); the loop filter's R the same mix, so the bandwidth holds as IREF_CP falls with temperature | ring bench: drift at the lock point over the four ends, span 0.30-0.31% tt, 3.34-3.61% slow, 2.58-2.83% fast (was up to 20.1% at fast), df/dVDD at most 0.05 / 0.14 / 0.05 of Kvco at tt / slow / fast (vdd_sens_ratio; was 0.31); model bench: drift_margin_pct 7.01% tt, 2.43% slow, 4.89% fast (worst N and pair; was -7.7, -5.2, -10.8%), and the ramps from the worst pair's first end to its other (150 us, N = 16 and the worst N) held lock with no search, VCTRL inside W, bw_mhz and pm_deg at the far end inside their rows. Its cost in random jitter at slow (13.05 against 12.18 ps) is mended: 10.66 ps with the floor's copy filtered (docs/attempts/random_jitter-4.md) |
| RV-13 | the random-jitter row read its worst N from N = 16's sources, scaled | the worst scaled N other than 16 gets its own ISF and .noise at its own lock point; the row takes the largest of each N's own (where simulated) or scaled figure | tests/test_rj.py: the selection rule in both orders, garbled figures refused. Model bench runs: own against scaled 10.57 / 10.90 ps at slow (N = 13; the row reads N = 15's scaled 10.66), 10.26 / 10.65 ps at tt (N = 12), 9.12 / 9.17 ps at fast (N = 11); before the filtered floor copy 13.05 / 13.11 ps at slow (N = 12). Since commit cb5072b the own run is made at slow only, the rows' corner (CI time) |

## Review of the first loop (RV-1 to RV-6)

| # | finding | fix | test or run, and figure |
|---|---|---|---|
| RV-1 | near lock the pump did not finish switching within the PFD's pulses: the loop ran at about a fifth of its gain | each pump tail has a cascode of its own, so the pair devices are small switches (3-5 fF of gate) driven rail to rail by the level converters; the differential structure, converters, cascoded mirrors and VDMP follower kept; the UP converter's pull-up is a transmission gate from VHP, so it also switches at ss, -40 C (spice/pll_cp.spice) | pump bench, charge against phase -300..+300 ps with the PFD, drivers and IREF_CP from the V-to-I at the corner: first-cut pump 72.7% of Icp with a 225 ps dead zone (tt, schematic), 57.2% and 150 ps (slow); now 102.5 / 102.0 / 101.1% at tt / slow / fast with nominal devices and 96.9-103.6% over 20 mismatch samples a corner, no dead zone (extracted pump, CI run); at the crossings 100.2-101.6% (make crossings, 2026-12-23). Locked bench (whole transistor PLL, ten REF cycles, both signs): 98.7 / 94.2 / 103.5% of 0.5 ns taken out (CI run), against 25% in the first loop; the model from the same start 99.8 / 94.5 / 104.2% (loop bench, CI run) |
| RV-2 | static phase error read from a loop still moving; the pump's figure read where a dead zone makes it zero | spe only from a settled record (bench/pllmeas.py `settled_phase_error`: the last 25 phase errors within 2 ps/us of slope and VCTRL within 2 mV/us of drift, printed beside it; otherwise no figure, and the row fails as unmeasured), signed; the pump's spe is the zero crossing of its charge sweep with mismatch | loop bench prints spe_signed_ps with its slope and drift: +2.3 / +5.0 / -4.3 ps, slope 0.001 / 0.005 / -0.004 ps/us (CI run); the settling test held spe back at slow in an earlier CI run with a 5.4 us run (-5.5 ps/us), and the run was lengthened (docs/failures.md); the whole transistor loop at slow (make loop-full on commit 4af3642's circuits) was held back the same way (3.4 ps/us); pump bench spe_signed_ps at 20 mismatch samples a corner, extracted pump: -17.4..+25.9 / -8.5..+29.9 / -17.6..+8.3 ps at tt / slow / fast (CI run) |
| RV-3 | the aid and the PFD acted at once with no hand-over; the aid never acted in the loop bench; its rounds did not fit the budget | the PFD is held by a line of its own (pfd_hold into pll_pfd's HOLD) from the start of acquisition until the aid hands over, and released on a falling REF edge; the aid measures one round, pumps one proportional packet and hands over at its end (DHAND); K = 64, dead band one count, IS = 1.5 Icp, chosen with the model | model/explore.sh on the design-point test input (model): worst lock over N = 10..16 from VLO, VMID, VHI and from 0 V and VDD: with a confirming quiet round 4.86 us (taps) and 7.86 us (rails); one packet and hand-over 2.92 and 3.56 us; PFD alone 1.70 and 2.62 us. No rule that holds the PFD while the aid acts was faster than the PFD alone (open: the aid is slower than no aid from the taps). Model bench at each corner prints lock_us and lock_noaid_us from the same starts (CI run: 1.62-2.98 / 1.82-3.44 / 2.12-2.64 us with the aid at tt / slow / fast, 0.56-1.60 / 0.40-2.16 / 0.64-1.18 us without); the loop bench starts from a tap so that the aid acts: one packet at every corner, hand-over at 1.39 / 1.33 / 1.27 us (CI run); at slow the hand-over fell 45 ps from half a REF period and the transistors' PFD slipped a cycle (docs/failures.md) |
| RV-4 | the locked bench's reduction could not decide its row at the slow corner | two runs, from +0.5 ns and -0.5 ns; the reduction from their difference (drift cancels); each run's sign checked by its first VCTRL step and its last phase; the drift printed | locked bench (CI run): reduction 98.7 / 94.2 / 103.5% at tt / slow / fast; the minus run's last phase +136 / +137 / +35 ps; first VCTRL steps +8.3/-8.4, +6.8/-7.4, +8.6/-8.5 mV |
| RV-5 | the armed aid pushed into the preset tie | the aid is held (no rounds, no packets) outside acquisition, and pll_fcpump gates FCUP and FCDN with PRE as a backstop | search bench (one band-search step, real taps, PFD held, trial band 25% fast, FCUP pulsing): VCTRL - VMID = 0.0003 / 0.0084 / 0.00005 mV at tt / slow / fast (CI run; row `search_step` <= 5 mV); with the backstop disconnected by hand at tt (an earlier bench run): 22.3 mV (52 mV at most), so the row can fail |
| RV-6 | figures typed in; supply push not measured; a failed meas reused | the loop bench measures the divider's delay and every block it models at its corner; the pump bench takes IREF_CP and IB_CP from pll_vi and pll_bias at the corner; every ring-bench meas is checked; the V-to-I floor from a filtered VDD-free reference (pole 42-63 kHz, below f_c/20); the ring became current-fed (one PMOS source into the ring's own rail), since the starved ring's own push spread 11% over the corners whatever its bias (docs/attempts/vdd_push-1.md and -2.md) | ring bench, vdd_push_pct at the 800 MHz lock point (schematic, CI run, -40 / 125 C): tt -1.44 / -1.15%, slow -0.86 / -0.60%, fast -2.10 / -1.48%, met (row `vdd_push`, +-5%; first cut +9.6% at tt -40 C; attempt 1 missed at slow -40 C and fast 125 C); at the crossings -2.5..-0.3% (make crossings, 2026-12-23); supply sensitivity -143 to -40 MHz/V (CI run). Divider delay measured in the loop bench: 452 / 631 / 329 ps |

## First review (DR-1 to DR-10)

| # | finding | covered by | status now |
|---|---|---|---|
| DR-1 | bandwidth cancellation assumed f proportional to I | ring bench prints k and Kvco per band; pump current a fixed fraction of IREF_CP; gain calibration in pll_seq (counts at VLO and VHI set the trim; a gain under half of what trim 7 serves fails the try); model bw_mhz and pm_deg at every N and lock point, with the measured Kvco | model bench (CI run): bw_mhz 1.43-1.59 / 1.70-1.84 / 1.39-1.41 MHz at tt / slow / fast; hand check at N = 16: 1.37 / 1.84 / 1.47 MHz without delays against the model's 1.44 / 1.82 / 1.38 with them; the logic bench's calibration cases (a slope of 0.7583/V gives trim 0 as expected; a gain under half of what trim 7 serves ends in CALFAIL, parked) and the sequencer test's. The calibration's target is now drawn for the current-fed ring (CAL_G_MILLI 455, IREF_CP I_vi/3.69): the cold starts pick trim 3-4 at tt, 2 at fast and still 6-7 at slow (7 at N = 13 and 16), so little trim is left for a slower die (pending `trim_centre`) |
| DR-2 | phase margin left out the REF sampling delay and R-C corners | the model's linear analysis with e^(-sT/2), the measured PFD and divider delays, and R, C1, C2 measured at the corner; its unit test against a hand-worked case | `make test-model` (51 passed): f_c 1.3484 MHz and PM 61.67 deg against the hand calculation in the test's comment; model bench pm_deg 61.3-61.5 / 59.7-60.6 / 60.0-60.1 deg at tt / slow / fast (CI run) |
| DR-3 | floor current drifts and carries noise | floor from a VDD-free VGS reference, RC-filtered; ring bench at both temperature ends of each corner; supply push row; the model bench's drift figures | vdd_push met (RV-6 above); drift_margin_pct (model from the oscillator path measured at the four ends): -7.7..-1.5 / -5.2..+0.0 / -10.8..-5.5% at tt / slow / fast in the CI run of commit 549f2b0, now 7.01 / 2.43 / 4.89% (worst N and pair, CI run of commit c834f4e; RV-9); the noise by source (random-jitter estimate, model bench, CI run): the V-to-I, floor path included, gives 7.7 of the 9.9 ps at slow, N = 16 (22.1 of 24.1 before the attempts of docs/attempts/random_jitter-1..4.md; the floor's copy now reaches the ring through an RC-filtered mirror); random_jitter met at 10.66 ps (worst N), its stretch of 12 ps met (CI run of commit c834f4e) |
| DR-4 | no recovery from drift, loss of lock or a change of N | pll_seq: retries on two bad windows, the aid stuck or no lock within 8 windows; a write restarts; CALFAIL after 3 tries | sequencer test (`make test-seq`, 43 passed since RV-7 and RV-10's cases) and logic bench cases (model): drift of -35% after lock relocks (band 3 to 1), N written 16 -> 12 -> 10 -> 16 relocks each time, calibration that cannot succeed ends in CALFAIL and stays parked, FB stopped at start and in lock |
| DR-5 | VCTRL above W lets the ring outrun the divider | pll_vi clamps its current; divider rows at the clamped top + 10%; logic-bench case starting at VCTRL = VDD in the top band | logic bench (model): the start at VDD in band 0 recovers (lock at 74.6 us); divider rows `div_speed` and `div_count` at every corner and both temperature ends (CI) |
| DR-6 | NDIV0..3 could not encode N = 16 | NDIV[4:0] = {P, S}; reset value 5'b10000 | reset test (Icarus, `reset` bench): unknown_outputs = 0, reset_value_errors = 0, ndiv decodes to 16 in BIAS; divider rows (CI); logic bench writes N while locked |
| DR-7 | the aid's charge per decision was unbudgeted | proportional packet, equal subtracted latency, dead band of one count, IS = 1.5 Icp; hand-over after one packet (RV-3) | comparator test (`make test-fc`, 15 passed); logic bench (model): no packet at +-0.5%, a packet of the right sign at +-3, 10, 30%; the 3% case is marginal at K = 64 (one of 40 FB phases gave no packet in a scratch test, docs/failures.md) |
| DR-8 | band search ran with the pump pushing into the PRE tie | PRE and HOLD hold the PFD in reset; the aid held outside acquisition and gated by PRE in pll_fcpump | search bench: VCTRL - VMID <= 0.0084 mV at every corner (row `search_step`) |
| DR-9 | the planned band fault could not fail its row | fault `band_msb`: the MSB cap doubled (16 units of 22.5 fF) on every stage; the ring bench runs a point again with a longer window when its period outgrows the run (with the fault, band 8 at slow -40 C first left its meas unmeasured and the row errored) | CI faults step (CI run): `band_msb` overlap_pct -21.1 to -29.0% at every corner and both temperature ends against >= 1%, caught; `mirror_ratio` 2.49-2.99 MHz against 1-2 MHz, caught; `monitor_sign` 2 missed, caught |
| DR-10 | CI time budget did not close | benches budgeted by simulated time; the loop bench's settling run in the two-run form; the settling run's CLKOUT undriven, shorter oscillator runs, one pump sweep for both benches (docs/failures.md) | CI prints each bench run's wall time (`make times`); the clean-clone run of commit 2c0c607 took 34.0 minutes on 8 cores (spec step 1588 s, faults 396 s), against 46 and 50 before; with the pump drawn (its extraction in every pump run, 63 a CI run) 43.6 minutes (commit 057f717), then the pump sweep cut from 25 phases to 17; with the flow and the jitter estimate added (commit a6579d0) 44.2 minutes unshared, the pump bench's 63 runs 44% of the spec step's CPU time. the clean-clone run of commit 549f2b0 (the oscillator read after its rail settles: the ring runs 316-426 s, the model bench 672-764 s a corner) took 48.7 minutes, its first 13-18 beside two whole-transistor runs (spec step 2022 s, faults 816 s). signoff starts the benches in the order of the rows that read them, so the locked, flow and divider runs (8-11 minutes each) start after the pump's 60 samples and set the spec step's end: not near 30 minutes. The loop bench now characterises only the bands N = 16's start visits (this finding's fix), and the model bench only those the searches visit: the clean-clone run of commit 081b4a7 took 43.0 minutes and 286.5 CPU-minutes, against 57.6 and 383.5 for commit 06d071c (docs/attempts/ci_time-1.md); then, with the logic's stimulus as a vector file, the pump samples' static lines as levels, the ring's points by alter and the jitter at its rows' corner alone, the clean-clone run of commit d72314c took 29.7 minutes and 214.1 CPU-minutes (docs/attempts/ci_time-2.md), and, with the samples' lock point and the settling run's step cut, that of commit 6d4735f 28.1 and 202.8 (ci_time-3.md): the 30 minutes met, the 180 CPU-minutes not |

## Second review of the plan

| case | finding | status |
|---|---|---|
| 1 | a stopped FB clock is never flagged and hangs the sequencer | every FB count is a window timed in the REF domain (a Gray-coded FB counter sampled through two flops), so a stopped FB reads 0 and sets mon; the aid's rounds end on a REF-domain time-out; the sequencer's retries end in CALFAIL. Sequencer test (stopped FB flagged in LOCKED and in the search, then CALFAIL) and logic bench (model): FB stopped at start, CALFAIL at 72.5 us; stopped in lock, flagged after 0.30 us |
| 2 | static phase error and spur are never read with the extracted pump | closed: pll_cp is drawn (layout/pll_cp.py; DRC clean, LVS matched, signoff/cp.toml SIGNOFF PASS in CI) and signoff/pll.toml gives it its layout key, so the pump, loop, locked, model and search benches simulate its extraction. CI run, extracted pump: static phase error at the lock point over 20 mismatch samples -17.4..+25.9 / -8.5..+29.9 / -17.6..+8.3 ps (tt / slow / fast), spur <= -75.4 / -77.5 / -71.2 dBc, settled loop +2.3 / +5.0 / -4.3 ps; the drawn pump alone at VCTRL = 0.35 and 0.80 V (cp bench, -40 and 125 C) within 63.1 ps (spe_drawn, fast 125 C, 0.35 V; 88.0 ps on its schematic). The first extraction missed the pump's slope row (120-123%) and then put the bandwidth at 1.99 MHz at tt: both traced to the switching nets' wiring and mended (docs/failures.md) |
