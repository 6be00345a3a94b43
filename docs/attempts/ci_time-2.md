# ci_time, attempt 2: the stimulus, the samples, the ring's readings and the jitter cut to what the rows read

The part (issue on the lost reference, the watchdog and CI's time, part 4): the whole of CI, every configuration
with its faults, in at most 30 minutes and 180 CPU-minutes on 8 cores, with no row, corner, sample or fault left out.

Before: the clean-clone CI run of commit 081b4a7 (attempt 1), 43.0 minutes and 286.5 CPU-minutes; its final commit
b6990cd, 48.7 minutes and 324.6 CPU-minutes on a slower day of the same machine, every figure the same.

Measured first (2026-12-25, each bench alone at tt with a timing wrapper around ngspice, under other benches' load):
a pump mismatch sample 57-68 CPU-s (the lock point's search 25 of them), 60 such samples the largest share of CI; the
loop bench 799 CPU-s (its settling run 444), the model bench 696 (the random-jitter estimate 205, at slow twice), the
refloss bench 945 (its probe 140 for 100 ns: the logic's boot burst stepped through by the analog solver), the locked
bench 456, the ring bench 232 a temperature end (four decks of 16 points, each point started from its operating
point), the divider bench 123 a temperature end. A larger time step for the whole-transistor decks was tried and
dropped: at a 50 ps ceiling the locked run's FB edges moved up to 40 ps.

What changed (commits a66968a, e67e483, 6533970, f6e785e, 0688226, b00d11f and 4740f3f; each measured first at one
corner, alone, by the same wrapper or by GNU time around `signoff sim`, every row's figure compared before and
after):

- The random-jitter estimate runs at slow alone, the one corner of its rows (random_jitter and its stretch); tt's
  and fast's estimates, which the datasheet records, come from `make rj-corners` (bench/full.toml's model_rj, the
  same command in another mode), outside CI. The ISF from 24 kicks into N1 and 4 into the rail (28 against 36):
  rj_ps at slow 10.777 against 10.782 ps. The drift decks start beside the jitter's runs. Model bench at tt 696 ->
  427 CPU-s (blocks deck split too, below).
- The model's blocks deck in two: the taps first (6 of its 21 CPU-s, which every later deck waits on), the lock
  aid's and trims' operating points beside the table's decks: the model bench at tt 175 s wall alone, every figure
  the same.
- The loop bench reads only its search's bands at VMID, one at a time (24 against 69 CPU-s at tt), and its settling
  run ends 2.5 us (3.5 before) past 1.3 times the model's lock time: in the CI run of commit b6990cd the slow
  corner's spe was still settled with 1.0 us of the run cut off, and not with 2.0. Loop bench at tt 799 -> 631
  CPU-s, 492 s wall; every row figure as in that CI run, the settling test's held_us 3.34 us and slope 0.40 ps/us
  (bound 2).
- The logic's stimulus (reset, write, configuration, the boot burst of 576 pulses, the hand-over to REF and FB) is
  a d_source vector file into d_cosim through 1 ps selects, so the analog solver no longer steps through the
  burst; the locked and refloss probes run to 82 ns (100 before). Refloss at tt 1009 -> 680 CPU-s and 599 -> 403 s
  wall; locked 409 -> 397 CPU-s. No row figure moved; the locked bench's per-cycle phase errors by up to 0.7 ps.
- A pump mismatch sample's crossing and ripple decks drive nine static control lines by levels, with draws-only
  subcircuits in place of the left-out kit buffers (so each sample is the same die: failure notes), and its lock
  decks take the VMID point from the search's record: a sample 46.7 -> 40.4 and 52.8 -> 49.0 CPU-s at tt (samples
  1 and 2), the cp bench 128 -> 110; crossings within 0.022 ps, A1 within 0.005%.
- The ring bench's points set their sources by alter on one circuit (no rebuild a point), start from the first
  view's operating point at 0.35 V (.nodeset from a one-step deck) in place of gmin stepping, and end 0.55 of a
  period past the last rise read: 459 -> 336 CPU-s at tt and 462 -> 335 at slow (both temperature ends);
  frequencies within 0.006%; the band_msb copy still fails band_overlap (-27.9% at tt).
- test-rtl's four simulations side by side (make -j4): 37 s against 82-108 s of wall, the same CPU.
- The ISF's kicks shared among three kicked decks, run side by side with the reference deck (each kick read against
  the reference alone; a deck of 88 cycles against 196): the model bench at slow alone 186 s of wall and 528
  CPU-s, its ISF runs 26 s and the worst N's 24 s of wall. rj_ps at slow 10.754 against 10.777 ps and isf_rms 1.263
  against 1.275: the node kicks fall at other phases of the cycle (each deck's kicks drift from their aimed phase
  afresh), which the ISF's 24-point table reads within its own resolution.

A failure on the way (failure notes): the clean-clone CI run of commit b00d11f failed at fast, 30.4 minutes and
213.4 CPU-minutes: the loop bench's table, which now knew VMID of its search's bands alone, was asked for band 0 by
the model's sweep and had nothing to start its curve from. Fixed in commit d72314c (the band's VMID point read
first), the loop bench at fast run alone before CI.

Figure: the clean-clone CI run of commit d72314c (2026-12-25, 8 cores, empty HOME, nothing else running but a
sampler of the processes every 4 s): exit 0, 29.7 minutes and 214.1 CPU-minutes (real 29m43s, user 212m05s, sys
2m02s); the PLL's spec check 1473 s (2019 before) and its faults 226 s (430); cp.toml and ring.toml SIGNOFF PASS,
pll.toml SIGNOFF OPEN on aid_saving alone, 4 of 4 faults caught. Every row's figure as in the CI run of commit
081b4a7 at its printed precision but lock_held (3.34 / 4.09 / 3.70 against 4.34 / 5.09 / 4.20 us: the settling run
is 1 us shorter; the row asks 1 us), vdd_push at tt, 125 C (+0.066%, read +0.06 then) and random_jitter at slow
(10.754 against 10.777 ps in the CI run of commit b6990cd). Sampled CPU by bench: pump 30, loop 30, model 25 (and 8
in the mirror_ratio fault), locked 21, ring 15 (and 13 in band_msb's six reruns), refloss 11, divider 11, flow 6,
cp 5. Timeline: the pump's 60 samples from 5.3 to 17.4 minutes beside the loop's three runs (5.1-17.0), then the
locked bench, refloss (17.5-25.9) and the divider; the faults 26.0-29.6.

Met: the wall time, by 17 seconds in this run (a slower day, as b6990cd's, would miss it). Not met: the CPU time,
214 against 180 CPU-minutes. What is left, by size:
- The pump's 60 samples (about 40 CPU-s each; 30 CPU-minutes): two crossing sweeps, a ripple and the lock point's
  search, which reads the logic's four trial bands afresh in every sample. The ripple is owed 4-8 more warm-up
  cycles (pending spur_settle), which will cost CPU.
- The loop bench (10 CPU-minutes a corner): the characterisation that the model bench also makes at the same corner
  (pump sweep, blocks, divider, tuning path), and the settling run. A bench measures what it uses in its own
  command, so the two benches' shared runs stay twice.
- The locked bench (7 a corner, ten REF cycles twice) and refloss (11, two runs of about 0.5 us of the whole
  transistor PLL): the whole-transistor decks at their 25 ps step ceiling; a larger step moved FB edges by up to 40 ps.
- The ring bench and band_msb's reruns (28): both views at both temperature ends, as the rows ask.
- The divider (11): N = 10..16 at 800 and 1100 MHz and the speed sweep, 40 steps an input period.

