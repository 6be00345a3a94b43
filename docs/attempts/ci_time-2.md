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

What changed:
