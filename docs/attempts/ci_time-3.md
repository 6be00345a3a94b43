# ci_time, attempt 3: the samples' lock point, the settling run's step and the divider's sweep

The part (issue on the lost reference, the watchdog and CI's time, part 4): the whole of CI, every configuration
with its faults, in at most 30 minutes and 180 CPU-minutes on 8 cores, with no row, corner, sample or fault left out.

Before: the clean-clone CI run of commit d72314c (attempt 2), 29.7 minutes and 214.1 CPU-minutes; its final commit
06453b6 (docs and the divider's tests since), 29.7 minutes and 213.8 CPU-minutes, every figure the same. Sampled by
bench: pump 31 CPU-minutes, loop 30, model 25 (and 8 in the mirror_ratio fault), locked 20, ring 15 (and 14 in
band_msb's reruns), refloss 11, divider 10. In a mismatch sample (fast, under CI's load) about 27 of its 45 s went
to the lock point: the four trial bands' search, then the lock band's points over W, and the next band's where the
calibration takes it.

What changed (commits 88ffa49, 0911193 and ccb4190; each measured before and after with ngspice under a timing
wrapper, one bench at one corner at a time beside other such runs, every figure of the bench compared):
- A mismatch sample's lock point (the pump bench's sample path alone; the locked, refloss and nominal pump runs
  unchanged and their figures identical): every deck after the search's first starts from that run's operating
  point (.nodeset), the lock decks and the search's last trial settle 8 ns in place of 12 (on long records of four
  lock bands: frequencies within 0.01%, settle figures within 0.032% against the 0.045% that forces a rerun), and a
  lock deck leaves its W_HI point out where W_LO and W_MID already decide the next band (an allowance of 25% on
  the curve's bend, five times the widest of 89 CI lock decks; where Python's own check disagrees the run fails).
  Samples 1-3 at tt, slow and fast, old and new code side by side on each sample: 167.9 -> 137.7 CPU-s (-18%),
  about 3.4 CPU-s a sample; the same lock band in all nine, v_lock within 0.11 mV, Kvco within 0.08%, spe within
  0.02 ps, spur within 0.005 dB.
- The loop bench's behavioural decks (the settling run and its probes) at a step ceiling of 125 ps in place of the
  100 ps print step (d_osc places each edge from a call at least 3/4 of a half period after the last, so a quarter
  of a half period at 1 GHz is the most it takes; 500 ps moved the edges: failure notes), and the run at least
  4.5 us (5.5): at fast 1.3 x lock + 2.5 us = 5.0 us. Settling run, old and new decks side by side at tt: 355.7 ->
  304.0 CPU-s (-14.5%); bench at fast 551.5 -> 472.2 CPU-s. spe within 0.09 ps, its slope inside the 2 ps/us
  bound, lock_us the same at tt and fast and one REF cycle earlier at slow (2.88 -> 2.86 us), step_error_pct
  within 0.08 points.
- The divider's speed sweep (1600, 2200 and 2800 MHz, counts alone) at 20 steps an input period, the 800 and
  1100 MHz runs at 40 as before: 200.5 -> 177.3 CPU-s at tt (both temperatures, the same load); every figure the
  same at all six corner-temperatures. Tried and dropped: the 1100 MHz runs at 20 (count_resid 1.4e-3 against the
  1e-4 it reads now), the sweep at 10 (fmax 0 at -40 C: residues 0.014-0.017 against 0.01).
- Measured and not taken: the tuning deck's window (110-120 ns in place of 140: at fast tau_g 4-6% low), which
  showed the window dependence now pending as tune_window_fast.

Figure: the clean-clone CI run of commit 6d4735f (2026-12-25, 8 cores, empty HOME, nothing else running but a
sampler of the processes every 4 s): exit 0, 28.1 minutes and 202.8 CPU-minutes (real 28m04s, user 200m52s, sys
1m58s); the PLL's spec check 1385 s and its faults 216 s; cp.toml and ring.toml SIGNOFF PASS, pll.toml SIGNOFF OPEN
on aid_saving alone, 4 of 4 faults caught. Against the run of commit 06453b6, 33 of the PLL's 221 figures moved, all
as measured before: the settling run's (spe +4.94 -> +4.86 ps at tt, +16.45 -> +16.44 at slow; lock 2.88 -> 2.86 us
at slow; held 4.09 -> 4.11 at slow and 3.70 -> 3.20 us at fast, its run 0.5 us shorter; the model's agreement 5.5
-> 5.4% at tt), 24 samples' crossings by 0.01-0.02 ps and 3 samples' spurs by 0.1 dB; no row's worst figure moved
but lock_corners' (2.86 us at slow). Sampled CPU by bench: loop 29, pump 27, model 25 (and 8 in the mirror_ratio
fault), locked 19, ring 15 (and 13 in band_msb's reruns), refloss 10, divider 9, cp 5, flow 5; the pump bench 4.1,
the divider 1.4 and the loop 1.2 under the run of 06453b6 (213.8 -> 202.8 in all). Timeline: the pump's samples end at 16.5 minutes, refloss
runs 16.7-24.4, the faults 24.5-27.9.

Not met: 202.8 against 180 CPU-minutes, after three recorded attempts (286.5, 214.1, 202.8); the wall time is met,
28.1 against 30 minutes. The clean-clone CI run of commit 18f0c62 (one parser of ngspice's operating point in place
of two, nothing else run differently) gave every figure of the three configurations the same in 27.1 minutes and
193.4 CPU-minutes: runs of the same circuits on this machine differ by about 5%, so the best figure, 193.4, is
not met either. What is left, by size, and why this attempt could not take
it (each still counted as the rows ask, at every corner, sample and view):
- The loop bench (10 CPU-minutes a corner): its characterisation is the model bench's at the same corner (pump
  sweep, blocks, divider, tuning path, the bands N = 16's search visits), which a bench must measure in its own
  command; its settling run is at d_osc's own step limit (a quarter of a half period at 1 GHz).
- The pump's 60 samples (27 sampled CPU-minutes with the three nominal runs): each searches its own lock band (a sample's ring is another
  die), then two crossing sweeps and a ripple; the ripple is owed more warm-up (pending spur_settle), which adds CPU.
- The locked bench and refloss (29): whole-transistor decks at their 25 ps step ceiling, which the rows' ps-level
  phase errors need (a 50 ps ceiling moved the locked run's FB edges by up to 40 ps).
- The ring bench and band_msb's six reruns (28): both views at both temperature ends, as band_overlap reads them.
- Start-up and set-up of short decks: about 0.8 CPU-s a deck (0.33 s start, 0.5 s set-up and operating point),
  a few hundred decks a CI run.
