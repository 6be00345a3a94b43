# vdd_push, attempt 1

Row: `vdd_push` (the project's own, DR-3 and RV-6): the oscillator's frequency at fixed VCTRL, at the 800 MHz lock
point, moves at most +-5% from 1.14 to 1.26 V, at both temperature ends of every corner (ring bench, schematic).

- Before: the V-to-I floor was an OTA copy of an unfiltered VDD/2 rppd divider across a like resistor, so the floor
  scaled with VDD; at tt, band 4 at VCTRL = 0.75 V ran 806 MHz at 1.14 V and 884 MHz at 1.26 V at -40 C (+9.6%,
  ring bench run with `--at vdd=1.14,1.26`, recorded in the review of the first loop); about +12% at slow -40 C
  (exploration runs).
- What changed: the floor current is I_fl = VH/R_fl - (VDD - VH)/R_X, with VH the VGS of a diode fed by a 10 uA copy
  of the bias current (no VDD term), RC-filtered by 600 kOhm rppd and 5.3 pF cap_cmim (pole 42-63 kHz over corners,
  AC run), R_fl about 2.5 kOhm and R_X about 12.9 kOhm from VDD, sized so that the floor's own supply term cancels
  the ring's push on average; the tt, 27 C current is unchanged (159 uA). The signal OTA's loads were widened
  (8u/0.5u) in the same change (it lost control at 125 C, 1.14 V).
- Figure after the change (`signoff sim signoff/pll.toml ring --corner C`, 2026-12-22, -40 / 125 C): tt +2.08 /
  -1.62%, slow +5.77 / +2.99%, fast -2.64 / -5.92%. Missed at slow -40 C and fast 125 C. At the corner crossings
  (make crossings, docs/crossings.md): -5.84% at ff 125 C 1.14 V, +5.45% at ss with bcs R and C at -40 C, -8.09% at
  ff with wcs R and C at 125 C.
- Analysis: with ideal bias currents the ring alone moves -5.0% (fast 125 C) to +6.3% (slow -40 C): it is only
  partly starved at slow -40 C, so its own push changes sign across the corners, an 11% spread that no floor law
  common to every corner puts inside +-5%. Stronger inverters did not narrow the spread. Next attempt: the ring
  itself (a starving device that holds its current against VDS at slow -40 C, or a regulated ring supply).
