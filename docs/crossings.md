# Corner crossings (outside CI)

The sign-off corners are tt (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 125 C, R/C/HBT wcs) and fast (ff, 1.26 V, -40 C,
R/C/HBT bcs). The specification's ranges (1.14-1.26 V, -40-125 C) also allow these crossings, run here once each,
outside CI, with each block's shortest bench:

- (a) slow transistors, cold: the slow corner at -40 C (`--corner slow --at temp=-40`);
- (b) fast transistors, hot, low supply: the fast corner at 125 C and 1.14 V (`--corner fast --at temp=125 --at vdd=1.14`);
- (c) R and C opposite the transistors: `ss_rcbcs` (ss, 1.14 V, 125 C, R and C bcs, HBT wcs) and `ff_rcwcs`
  (ff, 1.26 V, -40 C, R and C wcs, HBT bcs), the two corners of `bench/crossings.toml`. That file includes
  `signoff/pll.toml` whole (same cells, benches and rows; no limit changed) and only adds the two corners. The
  included file fixes its name to `pll`, so every run of it gives `--out`.

`make crossings` runs them all (one bench at a time, at most two ngspice runs at once).

## Run of 23 Dec 2026 on the circuits of commit 4af3642 (the design as it stands)

`make crossings` in a clean worktree of commit 4af3642, 03:53-05:03 UTC, with the Makefile of this commit (which
builds the drawn pump first; docs/failures.md), beside a CI run and `make loop-full` (load 6-15 on 8 cores, so the
run times below are loaded ones). Every figure is from the **schematic**, with the drawn pump's **extracted**
netlist wherever pll_cp is simulated (pump, search, locked). Run time: the run folder's wall time, from its header
to its newest file. The ring and the divider at (a) are CI's own slow runs at -40 C and were not repeated; the pump
ran with `--samples 0` (nominal devices), so `spe_pump` and `ref_spur` (20 samples a corner) are shown for
information; `power` is a tt row, shown as the crossing's run judged it. The divider's sweep now stops at 2800 MHz,
so its top frequency reads "2800" where the circuit counts right at every point of the sweep.

| Bench | Crossing | Figures the rows read (limit) | Met | Run time |
|---|---|---|---|---|
| ring | (b) fast 125 C 1.14 V | fmin 387.7 MHz (<= 500), fmax 1430.6 MHz (>= 800), overlap 7.18 % (>= 1), vdd_push -1.73 % (-5..5) | met | 181 s |
| ring | (c) ss_rcbcs, -40 / 125 C | fmin 331.8 / 371.8 MHz, fmax 1181.7 / 1300.9 MHz, overlap 9.23 / 4.70 %, vdd_push -0.59 / -0.33 % | met | 217 / 185 s |
| ring | (c) ff_rcwcs, -40 / 125 C | fmin 222.4 / 258.5 MHz, fmax 979.4 / 1154.8 MHz, overlap 11.18 / 5.12 %, vdd_push -2.47 / -2.41 % | met | 121 / 110 s |
| div | (b) | count_error 0 (<= 0), fmax >= 2800 MHz (>= 2200) | met | 236 s |
| div | (c) ss_rcbcs, -40 / 125 C | count_error 0 / 0, fmax >= 2800 / >= 2800 MHz | met | 227 / 228 s |
| div | (c) ff_rcwcs, -40 / 125 C | count_error 0 / 0, fmax >= 2800 / >= 2800 MHz | met | 159 / 155 s |
| pump | (a) slow -40 C | slope 100.2 % (90..110), dead zone 0 ps (<= 0); nominal: spe 12.2 ps, mismatch 2.67 %, spur -76.3 dBc | met | 221 s |
| pump | (b) | slope 100.7 %, dead zone 0 ps; nominal: spe 0.13 ps, mismatch 2.41 %, spur -75.7 dBc | met | 100 s |
| pump | (c) ss_rcbcs | slope 100.9 %, dead zone 0 ps; nominal: spe 16.4 ps, mismatch 1.96 %, spur -74.0 dBc | met | 98 s |
| pump | (c) ff_rcwcs | slope 101.6 %, dead zone 0 ps; nominal: spe 2.46 ps, mismatch 1.70 %, spur -78.1 dBc | met | 70 s |
| search | (a) / (b) / ss_rcbcs / ff_rcwcs | search_step 1.0e-5 / 0.034 / 0.0086 / 4.9e-5 mV (<= 5) | met | 86 / 41 / 39 / 24 s |
| locked | (a) slow -40 C | **none**: the probe's operating point ran past the bench's 10 minutes (transient op) | **failed** (not measured) | 737 s |
| locked | (a), rerun with rshunt 10 GOhm (05:03-05:07 UTC) | count_error 0 (<= 0), error_reduction 94.4 % (>= 20), power 2.161 mW; the probe's operating point by gmin stepping | met | 255 s |
| locked | (b) | count_error 0 (<= 0), error_reduction 100.5 % (>= 20), power 2.610 mW (<= 9, a tt row) | met | 526 s |
| locked | (c) ss_rcbcs | count_error 0, error_reduction 93.2 %, power 2.832 mW | met | 243 s |
| locked | (c) ff_rcwcs | count_error 0, error_reduction 101.8 %, power 2.124 mW | met | 292 s |

The ring bench of this run read each frequency over the ring's rises 3..8, before its rail had settled: up to
2.4% high in the fastest bands (docs/failures.md); the ring bench now reads rises 11..16, and these ring figures
were not run again with it (the margins above are 23% and more on fmin and fmax, 3.7% on the overlap).

Commands: as in the Makefile's `crossings` target, each with `--out build/crossings/BENCH_CROSSING`; the rerun at
(a) is `signoff sim -j 2 signoff/pll.toml locked --corner slow --at temp=-40 --out build/crossings/locked_a2` on
this commit's bench/pllbench.py (rshunt 10 GOhm).

An earlier run, on the circuits of commit a2bbc04 (before the random-jitter V-to-I and the new calibration target;
2026-12-23, its run folders lost with the machine that ran it, its figures as read from its logs then), met every
row but one: the locked bench at (b) could not judge error_reduction_pct (a common drift of -20 to -647 ps over the
ten cycles, and the minus run not moving toward zero); the locked bench read 85.1 % at (a), 86.6 % at ss_rcbcs and
95.1 % at ff_rcwcs, power 1.58-2.20 mW; pump slopes 100.2-102.5 %. On the present circuits (b) reads 100.5 %, both
runs moving toward zero.

The failure at (a): the whole-PLL deck's operating point at ss, 1.14 V, -40 C failed every stepping again once the
V-to-I's mirrors went to long L (random_jitter attempts), as it had before rshunt (section 3 below); the same
happened to `make loop-full` at the fast corner (ff, -40 C). Copies of both probe decks cut to 50 ps converge by
gmin stepping in seconds with rshunt 10 or 100 GOhm and not with 1 TOhm; the whole-PLL deck now uses 10 GOhm
(100 pA at 1 V; on VCTRL about 0.06 ps of static phase error). docs/failures.md has the entry.

## Runs of 22 Dec 2026

The figures below come from
the runs of 22 Dec 2026, 05:24-06:05 UTC, each through the same `signoff sim` command as the target's (with `-j 1`
and two benches side by side instead of `-j 2`, one at a time). Every figure is from the **schematic** (transistors,
kit models at the crossing; no layout). The ring and divider rows hold at -40 and 125 C at every corner, so at the
corners of (c) they ran at both temperatures; at (b) the `--at temp=125` takes one. The ring and the divider at (a)
are CI's own slow runs at -40 C (rows `at = {temp = [-40, 125]}`) and were not repeated here. The pump ran with
`--samples 0` (nominal devices): its mismatch rows `spe_pump` and `ref_spur` (20 samples a corner) were left out,
and their nominal figures are shown for information only. `power` is a tt row; it is shown as the crossing's run
judged it. Skipped: `model`, `loop` (long; CI runs them at the sign-off corners); `logic` and `reset` have no
corners.

Run time is the wall time of the one `signoff sim` command (from `date` before and after), with `-j 1`.

| Bench | Crossing | Figures the rows read (limit) | Met | Run time | Command |
|---|---|---|---|---|---|
| ring | (b) fast 125 C 1.14 V | fmin 445.2 MHz (<= 500), fmax 1554.9 MHz (>= 800), overlap 9.66 % (>= 1), vdd_push **-5.84 %** (-5..5) | vdd_push missed | 106 s | `signoff sim signoff/pll.toml ring --corner fast --at temp=125 --at vdd=1.14 --out build/crossings/ring_b` |
| ring | (c) ss_rcbcs, -40 / 125 C | fmin 376.9 / 436.4 MHz (<= 500), fmax 1196.6 / 1336.1 MHz (>= 800), overlap 8.02 / 3.44 % (>= 1), vdd_push **+5.45** / +4.42 % (-5..5) | vdd_push missed at -40 C | 292 s | `signoff sim bench/crossings.toml ring --corner ss_rcbcs --out build/crossings/ring_ss_rcbcs` |
| ring | (c) ff_rcwcs, -40 / 125 C | fmin 251.1 / 269.3 MHz (<= 500), fmax 1105.5 / 1165.5 MHz (>= 800), overlap 13.80 / 14.83 % (>= 1), vdd_push -4.24 / **-8.09 %** (-5..5) | vdd_push missed at 125 C | 255 s | `signoff sim bench/crossings.toml ring --corner ff_rcwcs --out build/crossings/ring_ff_rcwcs` |
| div | (b) fast 125 C 1.14 V | count_error 0 (<= 0), fmax 4000 MHz (>= 2200) | met | 221 s | `signoff sim signoff/pll.toml div --corner fast --at temp=125 --at vdd=1.14 --out build/crossings/div_b` |
| div | (c) ss_rcbcs, -40 / 125 C | count_error 0 / 0 (<= 0), fmax 3200 / 3200 MHz (>= 2200) | met | 408 s | `signoff sim bench/crossings.toml div --corner ss_rcbcs --out build/crossings/div_ss_rcbcs` |
| div | (c) ff_rcwcs, -40 / 125 C | count_error 0 / 0 (<= 0), fmax 4000 / 4000 MHz (>= 2200) | met | 523 s | `signoff sim bench/crossings.toml div --corner ff_rcwcs --out build/crossings/div_ff_rcwcs` |
| pump | (a) slow -40 C | slope **89.0 %** (90..110), deadzone 0 ps (<= 0); nominal: spe **116.6 ps** (spe_pump <= 100), spur -61.6 dBc (ref_spur <= -35) | slope missed; spe over its row's limit | 100 s | `signoff sim signoff/pll.toml pump --corner slow --at temp=-40 --samples 0 --out build/crossings/pump_a` |
| pump | (b) fast 125 C 1.14 V | slope 99.5 % (90..110), deadzone 0 ps (<= 0); nominal: spe 23.6 ps, spur -82.1 dBc | met | 117 s | `signoff sim signoff/pll.toml pump --corner fast --at temp=125 --at vdd=1.14 --samples 0 --out build/crossings/pump_b` |
| pump | (c) ss_rcbcs | slope 100.1 %, deadzone 0 ps; nominal: spe 24.4 ps, spur -72.3 dBc | met | 102 s | `signoff sim bench/crossings.toml pump --corner ss_rcbcs --samples 0 --out build/crossings/pump_ss_rcbcs` |
| pump | (c) ff_rcwcs | slope 100.1 %, deadzone 0 ps; nominal: spe 16.1 ps, spur -83.9 dBc | met | 119 s | `signoff sim bench/crossings.toml pump --corner ff_rcwcs --samples 0 --out build/crossings/pump_ff_rcwcs` |
| search | (a) slow -40 C | search_step 7.6e-6 mV (<= 5) | met | 23 s | `signoff sim signoff/pll.toml search --corner slow --at temp=-40 --out build/crossings/search_a` |
| search | (b) fast 125 C 1.14 V | search_step 0.034 mV (<= 5) | met | 24 s | `signoff sim signoff/pll.toml search --corner fast --at temp=125 --at vdd=1.14 --out build/crossings/search_b` |
| search | (c) ss_rcbcs | search_step 0.0085 mV (<= 5) | met | 26 s | `signoff sim bench/crossings.toml search --corner ss_rcbcs --out build/crossings/search_ss_rcbcs` |
| search | (c) ff_rcwcs | search_step 4.2e-5 mV (<= 5) | met | 25 s | `signoff sim bench/crossings.toml search --corner ff_rcwcs --out build/crossings/search_ff_rcwcs` |
| locked | (a) slow -40 C | count_error, error_reduction_pct, power_mw: **none** (the whole deck's operating point failed) | **failed** (not measured) | 54 s | `signoff sim signoff/pll.toml locked --corner slow --at temp=-40 --out build/crossings/locked_a` |
| locked | (b) fast 125 C 1.14 V | count_error 0 (<= 0), error_reduction 100.3 % (>= 20), power 2.315 mW (<= 9, a tt row) | met | 318 s | `signoff sim signoff/pll.toml locked --corner fast --at temp=125 --at vdd=1.14 --out build/crossings/locked_b` |
| locked | (c) ss_rcbcs | count_error 0, error_reduction 81.1 %, power 2.188 mW | met | 225 s | `signoff sim bench/crossings.toml locked --corner ss_rcbcs --out build/crossings/locked_ss_rcbcs` |
| locked | (c) ff_rcwcs | count_error 0, error_reduction 103.8 %, power 1.937 mW | met | 329 s | `signoff sim bench/crossings.toml locked --corner ff_rcwcs --out build/crossings/locked_ff_rcwcs` |

## Since these runs: the three misses mended

Each item below was mended after the runs above, and the crossings were run again on the circuits of commit
2c0c607 (the CI run's) with the same commands, `--out build/crossings2/...`, 2026-12-22, 18:50 UTC (schematic):

- Pump at (a): the UP converter's pull-up is now a transmission gate from VHP (docs/failures.md). Pump bench at slow
  -40 C, nominal devices: slope 100.7%, dead zone 0, spe +18.1 ps, spur -85.9 dBc (`pump_a`). With 20 mismatch
  samples there (a bench run of the pump change, before the ring's output stage was replaced): worst spe 58.7 ps,
  worst spur -81.9 dBc.
- Ring supply push: the ring is now current-fed (docs/attempts/vdd_push-2.md): +1.82% at (b) (`ring_b`; fmin 407.6,
  fmax 1437.1 MHz, overlap 5.27%), +4.71 / +4.19% at ss_rcbcs (-40 / 125 C, `ring_ss`; overlap >= 3.33%) and +2.12 / +1.18%
  at ff_rcwcs (`ring_ff`; overlap >= 3.07%), all inside +-5%; every ring row met.
- Locked bench at (a): the whole-PLL deck sets `option rshunt=1e12` and its operating point converges: count_error 0,
  error_reduction_pct 83.0, power 1.55 mW (`locked_a`).

The sections below are the analysis as it was made on the runs of the table above.

## Misses and failures: causes found

No circuit was changed; each fix below is a proposal for the lead.

### 1. Pump at (a), slow -40 C: slope 89 %, static phase error 117 ps at nominal devices

The charge-against-phase sweep (pump bench, `sweep_4.log`) reads +2.20 fC of net charge at zero phase (Icp = 20.0
uA: the equivalent of 110 ps, hence the zero crossing at -116.6 ps), and a bent curve: 103 % of Icp for FB leading
(-300..-100 ps) but 75 % for REF leading (+100..+300 ps). `pfd_delay_ps` (REF edge to half the held UP current) is
711 ps against 403 ps at ss, 125 C (ss_rcbcs, this run) and 219 ps at (b).

Cause, from a copy of the bench's own sweep deck with the converters' nodes measured (build/crossings/diag,
`cold.sp` and `hot.sp`: the same deck at -40 C and at 125 C, zero-phase cycle): the UP side's level converter turns
its switch off slowly at ss, -40 C. After the PFD's UP pulse ends, PHU1 (the gate of the UP switch to VCTRL) reaches
half of VHP 1.27 ns later at -40 C (0.32 ns at 125 C), while the DN side's PHD1 takes 0.11 ns (0.07 ns). The UP
switch keeps sharing the UP tail's current with VDMP during that time, so every pulse adds UP charge: 2.20 fC at -40
C against 0.40 fC at 125 C (same deck). The pull-up MPLU1/MPLU2 (1 um / 0.13 um PMOS) has its source on VHP, which
is 0.644 V at ss, -40 C (0.688 V at 125 C): its gate drive is VHP itself, and at ss, -40 C (the highest threshold of
all) that leaves it weak (threshold not measured here; the slow rise is what was measured). The DN side's pull-down
has 0.82 V of drive (VDD - VLN, VLN = 0.316 V) and is fast. Hand check: the extra 2.2 fC at 20 uA is 110 ps of Icp,
and the crossing moved by 117 ps.

A fix would give the UP converter's pull-up more drive at ss, -40 C while its off level stays near VHP: a wider MPLU
(the comment at MPLU1 says a 4 um pull-up made the offset worse, so check the gate kick at every corner), or a
higher VHP at ss cold (VHP = VCP + 0.3 V follows the PMOS diode down), or a pull-up from VDD clamped at VHP. A trial
on a copy of that deck (build/crossings/diag, `cold_w*.sp`, `hot_w*.sp`; nominal devices, the circuit itself
unchanged) with MPLU1/MPLU2 at 2 um: PHU1's rise 0.77 ns, zero-phase charge 0.97 fC at -40 C (about 49 ps at 20 uA)
and 0.56 fC at 125 C; at 4 um: 0.58 ns, 0.98 fC and 0.52 fC. Width halves the charge and then stops helping, and the
rise stays five times the DN side's, so the gate drive (VHP), not the width, most likely limits it: the second or third
fix is the one to try. Any of them must be checked in the pump bench at slow -40 C with mismatch (spe_pump's 20
samples), not only at the three sign-off corners.

### 2. Ring supply push (the project's own row `vdd_push`, -5..+5 %): -5.84 % at (b), +5.45 % at ss_rcbcs -40 C, -8.09 % at ff_rcwcs 125 C

The first two are the open problem already in docs/failures.md (RV-6: +5.77 % at slow -40 C, -5.92 % at fast 125 C;
the ring alone moves -5.0 % to +6.3 % with ideal bias currents, and no floor law common to every corner centres both
ends). The third is new and the worst seen: at ff with wcs R and C, 125 C, the 800 MHz lock point sits in band 2 at
VCTRL = 0.633 V (f 873.3 MHz at 1.14 V, 802.6 MHz at 1.26 V), against band 6 at 0.538 V in (b). The higher R lowers
every current (I_vi and the floor) and the wcs capacitors (the ring nodes' 12 fF cap_cmim) need more, so the lock
point moves to a lower band and a higher VCTRL; that the push is larger there is measured, why is not: the split
between the ring's own push and the floor's at that point (a ring run with ideal bias currents at ff_rcwcs, 125 C
would give it). A fix is the one failures.md already names (a ring starved at both ends, so its own push shrinks),
and its check must include ff with wcs R and C at 125 C.

### 3. Locked bench at (a), slow -40 C: no figure (operating point failed)

The bench's probe run of the whole transistor PLL stopped at its operating point: direct Newton, both gmin
steppings, source stepping and the transient operating point all failed (`probe.log`: every analog node NaN,
"Transient op failed, timestep too small"). At every corner the same deck needs source stepping (fast, 125 C 1.14 V,
ss_rcbcs and ff_rcwcs logs read "dynamic gmin stepping failed ... source stepping completed"); only at ss, -40 C
does that fail too.

Found with copies of that probe deck cut to 0.2 ns (build/crossings/diag, `op_*.sp`): it converges at ss 27 C, ss
125 C and tt -40 C (source stepping), and not at ss -40 C with 200 gmin and 200 source steps; with `option
rshunt=1e12` (1 TOhm from every node to ground, 1 pA at 1 V) it converges at once, by gmin stepping, with every node
within the rails. Which part matters, by 1 TOhm resistors from every node of one block to ground (`sh_*.sp`, one
block at a time): those of pll_bias alone, or of pll_swallow alone, make it converge; those of pll_vi, pll_ring,
pll_buf, pll_div23, pll_pfd, pll_cp, pll_fcpump or pll_lf do not; and one resistor on any single node of the bias
core (NG, PG, NS or SU of the beta multiplier) does not. So no one floating node was found: the whole deck's
operating point is marginal (it needs source stepping at every corner), and at ss, -40 C (where leakage is least) it
tips over; a picoamp leak on the bias block's or the swallow counter's nodes is enough to bring it back. It is a
bench convergence failure, not a measured fault of the circuit in operation. A fix: the whole-PLL deck
(bench/pllbench.py, core_deck; owned elsewhere) sets `option rshunt=1e12` (1 pA/V, far below any current that the
benches read), or an operating point from .nodeset values of a converged corner. Whether the bias block's start-up
(MS1-MS3) is also marginal at ss, -40 C was not checked (a dc sweep of VDD from 0 at that corner would).

With that one option added, in a copy of the bench kept under build/ (build/crossings/rshunt_bench, run through
build/crossings/rshunt.toml: a diagnostic, not the project's bench, so the row above stays failed), the locked bench
ran through at slow -40 C: count_error 0 (<= 0), error_reduction_pct 73.1 (>= 20), power_mw 1.632; 276 s. So the
loop on transistors counts and corrects there once the deck starts, even with the pump's 117 ps offset of item 1
(the ten-cycle run measures the correction of a 0.5 ns error, not the static phase error).
