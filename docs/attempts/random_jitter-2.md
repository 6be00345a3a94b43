# random_jitter, attempt 2

Row: `random_jitter` (at most 15 ps rms over 10 kHz..25 MHz, estimated at the slow corner, model bench; stretch
12 ps). Figures are model estimates from the schematic (ISF and `.noise`).

- Before (attempt 1, `signoff sim signoff/pll.toml model --corner slow --out build/rj1/`): rj_ps 17.96; vi 16.76,
  ringsrc 4.63, pump 2.69, ring 2.55, bias 2.18, filter 1.27 ps.
- Where the rest comes from (scratch: attempt 1's control deck with candidate sizes, build/rj0_scratch/trial.py
  and devshare.py, attempt 1's K_I and loop): with the mirror chain quiet, white noise leads. A device's relative
  white current noise is 4kT gamma (gm/I)/I: at a fixed gm/ID it halves when the device carries twice the current.
  The copies (MCA, MCB, MLC, MND, MN2, MPD) each add their own relative noise to the ring's current, so running them
  at 2*I_vi halves each one's share, while the devices inside the two loops (MFA, MFB, MLA and the OTAs) keep
  theirs. OTA B's noise enters as v/R_fl (R_fl ~2.5 kOhm, four times R_vi's weight) and was two thirds white
  (input pair at 5 uA, gm/ID 21; loads gm/ID 13.6, gm3/gm1 0.65). The floor devices (gm/ID 8.4-9.6) cannot go
  much lower in gm/ID: MLA, the clamp in MFA's stack, is a same-unit copy of MFB and its triode drop grows with
  MFB's overdrive (a scratch try at twice the overdrive gained 0.26 ps and left X 12 mV short of VCTRL at the top
  of W, slow corner): they got area (L=2u) for their flicker instead.
- What changed (pll_vi, pll_ring's XMS):
  - copies at 2x: MCA 10u/0.3u m=8 -> m=16, MCB and MLC doubled with the floor's new unit (below), MND and MN2
    10u/2u m=2 -> m=4, MPD 8u/1u m=12 -> 24u/1u m=8 (2*I_vi), XMS 8u/1u m=24 -> 24u/1u m=8 (now 1:1 with MPD, the
    same total width), MCP 8u/1u m=3 -> 24u/1u m=1 (one unit of MPD's eight: I_vi/4; the fault's m=2 slip keeps its
    meaning);
  - floor devices at L=2u: MFB 10u/0.5u m=6 -> 8u/2u m=22, MLA m=7 -> 8u/2u m=26 (26/22 = 1.18, was 7/6 = 1.17),
    MCB -> 8u/2u m=44, MLC -> 8u/2u m=52;
  - OTA B: tail M5B m=4 (40 uA), pair M1B/M2B 10u/0.5u m=2 -> 10u/1u m=8, loads M3B/M4B 8u/0.5u -> 4u/2u m=6 (gm/ID
    7.5; a first try at m=3 put DB 0.2 V under NGB and moved Y, so I_fl, by +13 mV at ss; at m=6 Y is within 7 mV
    of its old value at every corner point).
  - Supply current of pll_vi (its VDD pin, IREF_CP included; tt, 27 C, 1.2 V, VCTRL 0.575 V, scratch deck
    build/rj0_scratch/power.py): 0.64 -> 0.99 mA, 0.77 -> 1.19 mW (the copies' extra I_vi, MN2/MPD's, OTA B's 30 uA).
- DC check (build/rj0_scratch/corners.py, seven corner points, VCTRL 0.35..VDD, VR held at 0.8 V;
  build/rj0_scratch/corners_a2c.txt): I_ring within -5..+4% of the original at every point (ss 125 C +4%, ff -40 C
  -2.6%: the L=0.3u mirror's VDS error is gone), XMS 0.08..0.30 V from saturation, MN2 0.16..0.50 V, MCA/MCB
  >= 0.26 V, X follows VCTRL to 0.79 V at 0.80 V everywhere, I_ring(VDD)/I_ring(0.80 V) 1.04-1.05 at slow.
- Figure (`signoff sim signoff/pll.toml model --corner slow --out build/rj2/`, schematic, run.log in
  build/rj2/spec/model/slow/command.log): rj_ps 12.52 (met, limit 15; stretch 12 missed); vi 10.75, ringsrc 4.56,
  pump 2.66, ring 2.55, bias 2.30, filter 1.26 ps.
- The other figures of that run held: lock_time 1.64..3.54 us (<= 5), bandwidth 1.669..1.699 MHz (1..2), phase
  margin 60.6..60.8 deg (>= 55); drift_margin -5.90% (stretch row, missed as before; attempt 1 -5.66%). Lock point
  0.530 V in band 1, Kvco 335.1 MHz/V, trim 7 (as before).
- Per device in this run (build/rj2_scratch.txt): XMS 4.56 (white 4.00), MPD 4.37 (3.82), MFB 4.23 (4.08), MCB
  3.32, MLA 2.93 (triode, white), MFA 2.64, MN2 2.64, MND 2.51, OTA B 1.7-2.0 a device, MLC 1.90, MCA 1.90,
  resistors 3.23 ps. Kept.
