# refloss_vctrl_lo and refloss_clkout_lo, attempt 2: a pulse limit in the PFD while locked

Rows (the project's own, RV-10): VCTRL at or above 350 mV, and CLKOUT at or above the lock band's frequency at
VCTRL = 0.35 V, over the refloss bench's run (REF stopped after three cycles of lock at N = 16, FB running).

What changed: pll_pfd gets a port LIM, driven from the logic's `lock` (high only in LOCKED; the watchdog's flag drops
it). With LIM high, a flop set for T_LIM raises KILL, which turns that flop's output off and leaves the flop set
(a NOR in each output's first stage). A lost REF then gives one DN pulse of T_LIM, not a DN held until the flag, and
a partner edge after T_LIM resets both flops with no further charge, so the net charge saturates at Icp T_LIM with
its sign. The
other form considered, resetting both flops after T_LIM, gives a DN pulse each FB period (8.6 before the flag) and a
net charge of zero (UP T_LIM, then DN T_LIM) for phase errors between T_LIM and a period less T_LIM: a flat range
in which a locked loop that slipped past T_LIM would not be pulled back. T_LIM comes from RT CT (rppd 38.7 kOhm, MIM
99 fF) and a threshold inverter: 4.3 ns at tt. Its floor is a 2 ns phase step in lock, which gives pulses of 2.2-2.3
ns, under fast's 3.25 ns. Its ceiling is the REF-loss dip Icp R (1 - exp(-T_LIM/(R C2))), 120-130 mV by hand.
With LIM low the PFD is the same circuit. Each output's pull-up has one series PMOS (16 um), and the delay
inverter's NMOS went from 1.5 to 1 um, so the output reset pulse stays within 4 ps of the old one. The refloss bench
now boots the logic to LOCKED (core_deck's lock_boot) so that `lock`, and with it LIM, is high when REF stops, as
in the case RV-10 names; before, the logic was still in TRACK when REF stopped.

Figures (transistors: the drawn pump and ring extracted in their slower view, the other blocks schematics, the
logic in d_cosim; `signoff sim signoff/pll.toml refloss --corner C --out build/h_pulse/refloss[_C]`, 2026-12-24):

| corner | lock point | DN pulses from the stop to the flag | VCTRL lowest | CLKOUT's margin over the band's floor | flag |
|---|---|---|---|---|---|
| tt | 642.9 mV | 1 of 4.35 ns (stuck high: and the last REF edge's reset pulse, 4.54 ns in all) | 540.0 mV | +97.3 MHz | 8.58 FB periods |
| slow | 654.3 mV | 1 of 5.55 ns (5.81 ns in all) | 546.8 mV | +84.3 MHz | 8.58 |
| fast | 560.9 mV | 1 of 3.41 ns (3.55 ns in all) | 466.3 mV | +75.5 MHz | 8.58 |

Both rows are met at tt, slow and fast (the rows are read at tt). Hand figures: 27 uA x 14 kOhm x (1 - exp(-4.35/11.2)) =
122 mV at tt, against the 103 mV simulated; at slow 24 uA x 16.8 kOhm x (1 - exp(-5.55/14.8)) = 126 mV against
107 mV; at fast 30 uA x 11.8 kOhm x (1 - exp(-3.41/8.5)) = 117 mV against 95 mV. All three gaps
are under 30%, and the hand figure is the larger because it takes the pump's current as constant while its output
falls. Logic bench (model, design point): VCTRL 0.519-0.585 V from the stop to REF's return, inside W. The
excursion cases are now checks and no longer listed misses. Attempt 1 is in refloss_vctrl_lo-1.md.
