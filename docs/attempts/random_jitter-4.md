# random_jitter, attempt 4 (the stretch)

Row: `random_jitter_stretch` (at most 12 ps rms over 10 kHz..25 MHz, estimated at the slow corner, model bench;
gates nothing), and the issue's bound on the band held over temperature: random jitter at slow no worse than the
12.2 ps of commit 549f2b0. Figures are model estimates from the schematic (ISF and `.noise` at each N's lock
point, through the linear loop with the tuning path), not a transient's jitter.

- Before (commit d2200e5, `signoff sim signoff/pll.toml model --corner slow`, 2026-12-23): rj_ps 13.05 at the worst
  N (N = 12, own lock point; 11.81 at N = 16). At N = 16 the V-to-I gave 10.0 ps and the ring's current source 4.2.
  The rsil V-to-I that holds the band over temperature (RV-9) runs 9% less current at 125 C, and the pump's
  reference with it (IREF_CP is a copy of VBP), so the slow corner's crossover fell about 10%.
- Tried, each on a copy of commit d2200e5's tree with the one change, model bench at slow (2026-12-23), and not kept:
  - the floor's gate NGB filtered for the copies MCB, MLC and MLA (rhigh 100 um into a dummy gate load): the
    Cgd of the copies' swinging drains (SA, SC, VBN) into the filtered node made a doublet in the tuning path, and
    the bench refused the path's fit (phase lead 2.3 deg at 100 kHz, "not a positive gain"); MCB alone on the
    filtered node with a MOS cap: the path's step lagged 9.95 ns, under the V-to-I's own 17.73 ns, refused too;
  - MFA and MCA at L = 1u (m = 4 / 8): OTA A's output GA could not swing low enough for their larger VSG, and g_vi
    fell from 2.0e-4 to 7.4e-5 A/V;
  - the loop filter's R as R_vi's 77% rppd / 23% rsil mix (so f_c ~ Icp R Kvco / N holds when IREF_CP falls with
    temperature): 12.92 ps (worst N = 15; V-to-I 9.88 ps at N = 16), bandwidth 1.636..1.789 MHz, pm 59.6..60.7 deg,
    drift margin 3.09%. Kept as the first half of the change below;
  - that, with MCP 10% wider (the pump's reference +9.6%): its run's drift margin read 3.1%; the rest of its record
    was lost when the machine restarted, and it was not rerun, since the change below met the stretch without it.
- What changed (kept): the loop filter's R as above, and the floor's copy filtered after its mirror's diode, where
  nothing swings: MCB feeds its own NMOS diode MNDF, whose gate reaches MN2F (the floor's copy into VBP) through
  R_NF ~300 kOhm rhigh and C_NF ~10 pF NMOS gate (pole ~50 kHz, an estimate from the sheet resistance and Cox).
  MND and MN2 carry the signal copy alone (m = 4 -> 2); VBN's 0.6 pF went (the ring leaves VBN unused; with it the
  tuning path's lag was 9.2 ns at slow and the phase margin 58.4..58.7 deg). The floor current is dc: the noise of
  MCB, OTA B, R_fl, MFB and MNDF above the pole no longer reaches the ring.
- Figure (model bench at slow on a copy of commit d2200e5 with these changes, 2026-12-23, the same circuits as the
  commit that records this attempt): rj_ps 10.66 ps (worst N = 15 scaled; N = 13 own 10.57; N = 16 9.90), the
  V-to-I 7.70 ps and the ring's source 4.35 ps at N = 16: the stretch met. Bandwidth 1.520..1.677 MHz, pm
  59.1..60.2 deg, drift_margin 2.43..8.97%, tuning path's V-to-I lag 8.03 ns (hand figure for VBP alone 7.52 ns).
  tt (`signoff sim signoff/pll.toml model --corner tt` of that commit's tree): rj 10.26 ps, drift margin 7.01%,
  pm 60.06..60.61 deg.
- The clean-clone CI run of commit c834f4e (these circuits) read the same figures at slow: rj_ps 10.658 ps, N = 15
  scaled; random_jitter and its stretch met, every other row met at every corner.
