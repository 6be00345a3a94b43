# refloss_vctrl_lo and refloss_clkout_lo, attempt 1: the REF watchdog as built

Rows (the project's own, RV-10): VCTRL at or above 350 mV, and CLKOUT at or above the lock band's frequency at
VCTRL = 0.35 V, over the refloss bench's run (REF stopped after three cycles of lock at N = 16, FB running).

What was built: pll_wd, a 4-bit Gray count of REF falling edges sampled on FB; 6 FB edges with no move raise
`lost`, which holds the PFD and presets the filter to VMID through pll_ctrl's outputs at once (commit 5d9de80 and
the commits after it).

Figures (transistors, schematic, logic as the RTL in d_cosim; `signoff sim signoff/pll.toml refloss --corner tt`,
2026-12-24): the flag at the core 8.57 FB periods after REF's last falling edge (row refloss_flag, <= 9: met);
VCTRL from 679.6 mV at the stop down to 260.2 mV (stuck low) and 273.2 mV (stuck high) before the flag, then 551.8
mV ten FB periods on and 566 mV at 17.5, toward VMID; CLKOUT down to 644.9 MHz against the band's 675.5 MHz at
0.35 V, 763.1 at VMID. The model (logic bench, design point, lock point 0.585 V) gives 0.163-0.180 V, 142-168 ns
below W.

Analysis: when REF stops, the next FB edge sets the PFD's DN flop and no REF edge resets it, so the pump sinks Icp
(25 uA at trim 4) through R (14 kOhm): VCTRL steps down by Icp R = 350 mV within R C2 = 11 ns, and C1 slews on by
about 16 mV an FB period until the flag (by hand 350 + 8.5 x 16 = 486 mV below 680 mV: 194 mV; simulated 260 mV,
the hand figure ignoring the pump's fall in current as its output nears ground). The step alone is larger than the
distance from this lock point to W's floor (330 mV), and no logic can know REF is missing before its edge is due:
a flag in one FB period would still leave about 350 (1 - exp(-20/11)) = 294 mV of step. The rows are out of reach
of the logic; what would meet them is a bound on an unmatched PFD pulse in lock (a PFD or pump change), not made
in this issue.
