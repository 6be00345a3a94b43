# random_jitter, attempt 3

Row: `random_jitter` (at most 15 ps rms over 10 kHz..25 MHz, estimated at the slow corner, model bench; stretch
12 ps). Figures are model estimates from the schematic (ISF and `.noise`).

- Before (attempt 2, `signoff sim signoff/pll.toml model --corner slow --out build/rj2/`): rj_ps 12.52; vi 10.75,
  ringsrc 4.56, pump 2.66, ring 2.55, bias 2.30, filter 1.26 ps. By device (build/rj2_scratch.txt): XMS 4.56 and
  MPD 4.37 ps (each about half its flicker left, 2.1-2.2 ps), MFB 4.23, MCB 3.32, MLA 2.93, MFA 2.64, MN2 2.64,
  MND 2.51, OTA B 1.7-2.0 a device (white).
- What changed, each for a share the scratch deck showed (attempt 2's control deck with the candidate,
  build/rj0_scratch/trial.py):
  - XMS and MPD at L=2u, same W/L (W*L 192 -> 768 um^2 each), gm/ID still ~7.4 (XMS's headroom): their flicker
    to a quarter. MCP stays one unit of MPD's eight (the fault's m=2 slip keeps its meaning). The unit is 48u/2u:
    a first draft with one 48u finger needed 0.13 V more VSG than 2 x 24u in PSP, which put MN2 in triode (0.01 V
    under saturation at slow) and cut g_vi from 166 to 148 uA/V (docs/failures.md); the run below (rj3) drew it as
    two 24u fingers (ng=2), the kept design as six 8u fingers (ng=6, the project's w <= 10 um rule; run rj3f);
  - MND and MN2 10u/2u m=4 -> 10u/3u m=4 (gm/ID 4.7 -> 3.9; VBN 0.66 V at slow; L=4u left MN2 only 0.07 V to
    saturation and gained nothing more);
  - OTA B at 8x current: tail M5B m=8 (80 uA), pair 10u/1u m=16, loads 4u/2u m=12 (same current densities as
    attempt 2, so the same voltages).
- DC check (build/rj0_scratch/corners.py, seven corner points, VR held at 0.8 V; corners_a3.txt): I_ring at
  VCTRL 0.58 V within -5..+3% of the original (ff -40 C 1.26 V -5%: the original's L=0.3u source gained from its
  larger VDS there), XMS 0.08..0.30 V from saturation, MN2 0.08 V at slow at the top of W (0.06 V in the clamp),
  MCA/MCB >= 0.19 V, I_ring(VDD)/I_ring(0.80 V) 1.05-1.10 (<= 1.11, DR-5), X = 0.79 V at VCTRL 0.80 V.
- Figure (`signoff sim signoff/pll.toml model --corner slow --out build/rj3/`, schematic, run.log in
  build/rj3/spec/model/slow/command.log): rj_ps 12.15 (met, limit 15; stretch 12 missed by 0.15 ps); vi 10.43,
  ringsrc 4.25, pump 2.69, ring 2.51, bias 2.36, filter 1.29 ps.
- The other figures of that run held: lock_time 1.62..3.40 us (<= 5), bandwidth 1.685..1.711 MHz (1..2), phase
  margin 60.5..60.7 deg (>= 55); drift_margin -6.78% (stretch row, missed as before; attempt 2 -5.90%, original
  -11.02%). Lock point 0.507 V in band 1 (0.530 V in attempt 2), Kvco 345.1 MHz/V, trim 7.
- Analysis: the gain is smaller than the scratch deck's (11.9 -> 11.2 ps of ring current at attempt 2's lock point)
  because the lock point moved down to 0.507 V, where K_I is 2.08 MHz/uA against 2.03. What is left is white:
  MFB 4.61 (white 4.46), XMS 4.24 (4.09), MPD 4.08 (3.94), MCB 3.42, MLA 2.80 (triode, all white), MFA 2.65,
  MN2/MND 2.3/2.2, OTA B 1.4-1.6 a device, the resistors 3.38 ps (build/rj3_scratch.txt). XMS's gm/ID is set by
  the ring's rail (0.39 V from VDD at slow), MFB's by MLA's triode drop in MFA's stack (the clamp is a same-unit
  copy of MFB). The next steps would cost structure, not size: MPD at 4*I_vi (half its share, +0.3 mA), or a
  floor whose clamp is not tied to MFB's overdrive so that MFB can run at gm/ID ~5. Kept (best of the three).
- Supply current of pll_vi (scratch deck build/rj0_scratch/power.py, tt, 27 C, 1.2 V, VCTRL 0.575 V, IREF_CP
  included): 1.02 mA, 1.23 mW (original 0.64 mA, 0.77 mW; attempt 2 0.99 mA). The ring's source 321 uA, 0.39 mW
  (original 327 uA).
- Redrawn with six 8u fingers (the kept design; `signoff sim signoff/pll.toml model --corner slow --out
  build/rj3f/`): rj_ps 12.19 (met; stretch missed by 0.19 ps); vi 10.47, ringsrc 4.27, pump 2.67, ring 2.51, bias
  2.36, filter 1.30 ps; lock_time 1.88..3.50 us, bandwidth 1.701..1.726 MHz, phase margin 60.4..60.6 deg,
  drift_margin -6.95..+2.77% (stretch, missed); lock point 0.497 V in band 1, Kvco 347.4 MHz/V, g_vi 167.3 uA/V.
  By device: build/rj3f_scratch.txt.

## Checks of the kept design (schematic; each its own run folder)

- Ring bench (`signoff sim signoff/pll.toml ring --corner C --out build/rjf_ring_C/`), -40 / 125 C, before (the
  datasheet's CI run) in brackets: fmin tt 271.8 / 310.8 (272 / 324), slow 234.6 / 257.8 (219 / 255), fast 317.5 /
  380.5 (338 / 414) MHz, <= 500; fmax tt 1070.8 / 1215.6 (1037 / 1221), slow 969.6 / 1065.0 (884 / 1012), fast
  1189.4 / 1401.5 (1210 / 1464) MHz, >= 800; overlap tt 10.36 / 5.57 (8.47 / 3.90), slow 7.53 / 3.72 (6.18 / 2.11),
  fast 13.69 / 7.51 (10.9 / 5.66) %, >= 1; vdd_push tt -1.72 / -1.47 (+3.29 / +2.59), slow -0.95 / -1.40 (+4.36 /
  +3.42), fast -2.06 / -1.88 (+2.34 / +1.80) %, +-5. All met. ring_mw (ring and buffer) tt 0.77 / 0.78, slow 0.68 /
  0.69, fast 0.86 / 0.95 mW (budget 1.5 mW; before 0.75 / 0.80, 0.62 / 0.66, 0.89 / 1.01). Smallest k over the
  bands 0.84 / 0.77 (slow), 0.83 / 0.77 (tt), 0.83 / 0.75 (fast), as before.
- Model bench at tt (`--out build/rjf_model_tt/`): rj_ps 11.30 (21.5 before; vi 9.81, ringsrc 3.92, pump 2.51, ring
  2.13, bias 1.96, filter 1.20), bandwidth 1.594..1.616 MHz (1.64-1.78), phase margin 61.2..61.3 deg (60.7-61.2),
  lock_time 2.98 us (3.00), drift_margin -7.9..-2.5% (-13.7..-9.1). At fast (`--out build/rjf_model_fast/`):
  rj_ps 11.12 (20.8; vi 9.71, ringsrc 3.82, pump 2.48, ring 1.95, bias 1.91, filter 1.17), bandwidth
  1.448..1.583 MHz (1.50-1.72), phase margin 60.2..60.4 deg (60.3-60.4), lock_time 2.60 us (2.54), drift_margin
  -10.2..-6.8% (-14.5..-9.0). All rows met but drift_margin (stretch, missed as before).
- Pump bench (`signoff sim signoff/pll.toml pump --corner tt --samples 0 --out build/rjf_pump_tt/`): slope_pct
  102.8 (90-110; datasheet 102.6), deadzone 0 ps, Icp 25.8 uA, mismatch 0.91%, spur -76.5 dBc.
- pll_vi's budget (architecture): g_vi, read as half the slope of the ring's current, is -6.9..+1.3% of 1/R_vi over
  W at seven corner points (scratch build/rj0_scratch/gvi.py, VR held at 0.8 V; the original: -15.8..-2.9%, outside
  +-10% at slow and at ff -40 C 1.14 V); the clamp 1.05-1.10x at VDD against 0.80 V (top of W + 5..10%); power
  1.23 mW at tt (0.77 mW before): over the 0.3 mW budget, as it was before. pll_ring's budget of 1.5 mW holds.
- The fault tests/faults/mirror_ratio.patch refreshed for the new lines (its first lines unchanged): it still plants
  XMCP at m=2, IREF_CP 77.4 uA = I_vi/2 against 38.9 uA (scratch control deck at slow); `patch -p1 --dry-run` applies.
- `python3 -m pytest -q tests`: 228 passed.
