# ci_time, attempt 1: each bench run cut to what its rows read, the model's fault rerun once

The part (issue on the lost reference, the watchdog and CI's time, part 4): the whole of CI, every configuration
with its faults, in at most 30 minutes and 180 CPU-minutes on 8 cores, with no row, corner, sample or fault left out.

Before: the clean-clone CI run of commit 06d071c (2026-12-25), 57.6 minutes and 383.5 CPU-minutes (the PLL's spec
check 2384 s, its faults 942 s). The cuts before it (commits 8594529 and 830f1f2: a mismatch sample runs only its
crossing and ripple, the ring bench only what its rows read, the crossing sweeps only the side their sign points to)
are in the failure notes.

What changed (commits fe0a175, 8a3672f and 081b4a7; each measured first at one corner with a timing wrapper around
ngspice that logs each run's CPU time):

- The oscillator table holds the bands the logic's searches visit. Every band is read at VMID alone, then the whole
  curves (eight VCTRL points) of each N's four search trials, the band kept and the next slower one, on the table and
  on it scaled by 0.94-1.06 (the drift's ends move it by -0.01 to +2.5%): 8 to 12 of the 16 bands at slow, tt and
  fast. A band asked for later is run then; the model stops on a band left out (its file says `osc_partial 1`). The
  loop bench's table holds only N = 16's bands, 4 or 5 (the design review's DR-10), and its model sweep runs N = 16
  alone. Oscillator table at tt: 490 CPU-seconds before, 248 (model bench) and 209 (loop bench) after; the model's
  figures moved within the table's 0.01% (bw_mhz, pm_deg, lock_us, rj_ps to their printed precision, but for one
  ramp's trim decision at the edge of a count, 4 -> 3, whose far-end bandwidth reads 1.45 MHz at tt).
- The ISF's kicks 6 REF cycles apart, not 8: the offset after a kick falls about 2.4 times a cycle, so the shift read
  before the next kick lies within 0.5% of settled. ISF runs 205 -> about 160 CPU-seconds; rj_ps moved 0.01 ps.
- The mirror_ratio fault (the circuit fault that must move a row of the model) plants a quarter of the pump's
  current, not twice it, and is aimed at random_jitter, the slow corner's row: signoff reruns the model bench once,
  not at three corners. Patched copy at slow: rj_ps 19.3 ps against 15, bw_mhz 0.56-0.65 MHz.
- The crossing sweeps' warm-up: GRID's forced 20 ps steps on its last two cycles only (a zero deck 9.3-9.8 against
  13.2-13.5 CPU-seconds; crossings within 0.03-0.33 ps, the grid's own error 0.3 ps). A mismatch sample's band
  search reads a trial band below one already read from 6 ns, and again in full within 0.2% of the target (3 CPU-s).
- The divider bench: a 3 N input-period window from N periods on, each FB period counted alone, and the sweep at
  1600, 2200 and 2800 MHz (about 30% less CPU a run). The ring bench: the 0.40/0.75 V candidates only for bands that
  can hold the lock point, one push point a supply, two rises fewer at 125 C, 50 steps a period (8-22% fewer time
  steps a run).

Figure: the clean-clone CI run of commit 081b4a7 (2026-12-25, 8 cores, empty HOME, nothing else running): 43.0
minutes and 286.5 CPU-minutes; the PLL's spec check 2019 s and its faults 430 s; every verdict as before (cp.toml and
ring.toml SIGNOFF PASS, pll.toml SIGNOFF OPEN on aid_saving alone, 4 of 4 faults caught). Against the run before,
the pump samples' and the drawn pump's crossings moved up to 0.28 ps (the worst, 64.73 against 64.64 ps at slow),
single samples' spurs up to 1.2 dB (the ripple's conditioning, failure notes; the worst, -67.2 dBc, did not move),
the ring's frequencies up to 0.01%, and the model's figures within 0.3% but where a ramp's trim decision turned
(bandwidth 1.45 against 1.57 MHz at tt, 1.62 against 1.64 at slow, the ramps' far ends). Sampled CPU by bench: pump 42, loop 39, model 38 (and 12 in the mirror_ratio fault), ring 26 (and
24 in band_msb's six reruns), locked 24, refloss 16, divider 14, cp 6, flow 6.

Not met. What is left, by size:
- The three whole-transistor benches read what the specification asks of them and no more: the loop's settling run
  (5.5-8 us of the behavioural-oscillator loop, about 8 CPU-minutes a corner), the locked bench (ten REF cycles
  twice, about 8 a corner) and refloss (two runs of about 0.5 us at tt, 16).
- The ring bench runs both views of the drawn ring at both temperature ends (the rows read the worse view), and
  band_msb must stay on band_overlap (DR-9): 50 CPU-minutes between them.
- The pump's 60 samples (about 40 CPU-seconds each): two crossing sweeps, a ripple and a lock point.
- Wall time: the spec check waits on refloss, which signoff starts after every run of the locked rows (22 minutes
  in), and which takes 12; the faults then take 7.
