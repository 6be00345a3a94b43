# Design failures

Each failure met while designing, with its cause and fix. Figures are from the schematic (transistors, kit models)
unless a line says otherwise; the run is named where one made the figure.

## Oscillator side (pll_bias, pll_vi, pll_ring, pll_buf)

- **Device width does not scale linearly in the kit's PSP models.** A single wide instance does not carry its width's
  share of current: at VGS = VDS = 0.6 V, L = 0.3 um, one 40 um NMOS carries 1.26 times what four 10 um copies
  (m = 4) carry (an op run at tt by hand); an earlier ring sized with 40 um starving devices ran at about a quarter
  of its intended current. Fix: mirrors and current sources are built from copies of one unit (w <= 10 um, `m=`),
  so that a ratio is a count of units.
- **Starving devices next to the output made a slow ring.** With the switches at the rails and the starving devices
  at the output, their drain and Miller capacitance loaded the ring nodes: 400-570 MHz and k = 0.47. Fix: starving
  devices at the rails, strong inverters inside.
- **Poor k from narrow, high-overdrive starving devices.** k = d ln f / d ln I was 0.35-0.6: charge sharing from the
  starving devices' drain nodes and their early drop into triode. Fix: wider starving devices at L = 0.3 um and
  strong inverters; k = 0.7-1.0 over the corners (ring bench).
- **A tail net named like a tap shorted them.** In pll_bias a follower's tail net first shared the tap net's name.
  Fix: renamed.
- **Budget misses still open (first cut, recorded, not polished in this issue):** the taps VLO/VMID/VHI have about
  4 kOhm of source resistance against 1 kOhm (each follower's 25 uA tail cannot source the pump's 12-19 uA; an output
  stage needs power that the 0.15 mW budget does not leave); the V-to-I clamp's knee lands at 0.85-0.95 V and scales
  with VDD instead of sitting at the current of VCTRL = 0.84 V, and at ss 125 C g_vi bumps to about 170 uS between
  0.70 and 0.80 V, which takes kmin_hi at the slow corner down to 0.67; k >= 0.85 at the slow corner holds only in the
  lower bands; the floor mirror's RC filter (DR-3) is not built.

## Divider (pll_div23, pll_swallow)

- **The counter could lock up.** The first counter merged the reload into a plain Johnson shift; a Python
  enumeration of every start state showed that for P = 8 (no reload) it stayed in the Johnson counter's invalid
  8-state cycle, and would have hung at power-up. Fix: J0' = /J3 + J1./J2 (4 devices), which leaves the valid
  sequence alone; every start state now reaches the right cycle for each P.
- **A mid-count write gave one mixed period.** MC came from S and the terminal state combinationally, so a write in
  the last cycle of a run gave one period of 2 P_old + S_new. Fix: MC is registered at the reload edge, so S and P
  are sampled together (DR-6).
- **Bench traps.** In ngspice's control language `<` and `>` are redirections, so vector comparisons silently made
  nothing (fix: `lt`, `ge`, `gt`); the operating point failed gmin stepping on floating TSPC nodes (fix: `uic`).
- **Known limitation:** FB rises at the reload edge for P = 5..7 but one prescaler cycle later for P = 8, so the one
  FB period that straddles a change of N to or from 16 is two input periods off (16, 14, 11, ..., 13, 16 in a
  16 -> 11 -> 16 run at tt). The loop searches again after any change of N (DR-4), so it is accepted here.

## Pump side (pll_pfd, pll_cp, pll_fcpump, pll_lf)

- **A pump whose mirrors switched on and off had a slow pole.** The first pump steered each tail into an NMOS mirror
  that turned off between pulses; at lock the UP path, with two mirrors in series, settled over about 5 REF cycles
  (a pole near 1.6 MHz, tens of degrees of phase margin at f_c = 1.41 MHz). Fix: both tails always on, steered at the
  output; this departs from the reference's same-type tails, so that no mirror switches with UP and DN.
- **Level converters on low rails were slow.** Inverters on 0.55 V and 0.26 V rails had PMOS pull-ups near Vth: the
  pair gates rose in over 2 ns and swung 0.61 V. Fix: complementary-driven NMOS switches on the DN side, inverters
  between higher rails on the UP side (swing 0.32-0.34 V).
- **Narrow trim units.** 0.23 um wide units made Icp/IREF_CP move by -8% to +17% over corners (narrow-width effect).
  Fix: one wide base device and wider bits.
- **NMOS output conductance limited matching.** Fix: cascodes at L = 1 um with about 0.2 V across each mirror device:
  mismatch <= 1% over W.
- **The VDMP follower was too weak.** With a 10 uA tail it could not supply a held-on Icp (Iup and Idn 11% apart in
  the DC sweep). Fix: 40 uA tail.
- **The PFD's reset pulse was too long.** NAND, two inverters, NAND gave 290 ps at tt and 337 ps at slow. Fix: NOR of
  the flops' internal nodes, one delay inverter, then the reset NAND (207 ps tt, 290 ps slow, 150 ps fast).
- **FC pump leakage.** The sink switch above an always-on mirror leaked 2.9 nA at the slow corner. Fix: the switch
  under the mirror, where it also cuts the mirror off, and the source mirror's gate parked at VDD (0.84 nA worst).

- **In the loop the pump delivers about 60% of its ideal charge for a short net pulse (open, owed to a later
  issue).** Whole transistor PLL in lock at tt (the `locked` bench's deck with 0 V meters in series with the pump's
  output and the V-to-I's input, 110 ns): with FB lagging 0.5 ns the PFD's pulses are right (UP 707 ps, DN 189 ps,
  net 518 ps: 13 fC at 25 uA), but the pump puts 7.8 fC a cycle into VCTRL; its output current lags UP and DN by
  about 0.5 ns and is pulled the wrong way (+3 uA) while only UP is high. The V-to-I's input takes 0.05 fC. The
  loop's gain near lock is therefore lower than designed: the `locked` bench's error reduction over ten cycles is
  25% at tt and 21% at the slow corner (limit 20%), where the design's 1.41 MHz crossover would take out about 80%.
  Cause, from that run: the pair's level-converted gates and its tail's common node settle in about half a
  nanosecond, longer than the pulses near lock. Fix owed: a faster pump switch (the polish that follows the first
  loop), then the model's gain figure from the measured charge.

## Logic (pll_fc, pll_ctrl)

- **FB counts from abandoned rounds.** Near the time-out (FB at about half speed) an FB terminal count of an
  abandoned round could arrive in the next round; a copy of pll_fc without the check mis-scored 4 of 24 rounds at
  -48/-50/-52%. Fix: an FB event counts only once the FB domain's copy of the round start shows the current round;
  the comparator test keeps the case.
- **Register writes lost after reset.** With the write port sampled on REF, a write right after reset fell inside
  the REF domain's two-flop reset release and was lost. Fix: the register block is clocked by the host's write
  strobe and reset by rst_n alone; the write's toggle crosses into the REF domain to re-arm the comparator.
- **Verilated flops start at 0.** In d_cosim, a reset held low from t = 0 has no falling edge, so the reset values
  never appear. Fix in the decks: reset has a falling edge at 0.1 ns; the Verilator build of the test uses
  `--x-initial-edge`.
- **vlnggen names its output after a `.v` source.** Given `.sv` sources it writes `.so`; the `cosim` target renames it.

## Loop and benches

- **Device evaluation sets the loop bench's time.** The kit's PSP devices cost 8-15 us per device and Newton
  iteration in ngspice 45 (load time is 90% of the analysis); the whole PLL is about 380 devices with the kit buffer
  cells, so 2.5 us of transient at 25 ps steps is about 100k steps. Larger steps do not help: at 100 ps a ring cycle
  the Newton iterations per step rise and the ring's frequency moves by 1.6% (ring at band 4, tt, 20/50/100 ps steps:
  817/813/804 MHz, 7.2/6.4/6.2 s).
- **The whole transistor loop runs over the specification's 30 minutes a corner.** 2.5 us of the whole deck took
  45 minutes at tt and 3.5 us took 62 minutes (`make loop-full`, on a machine running other benches), 28 s for
  30 ns unloaded; the issue's budget was 15 minutes. Fix: the specification's two-run form in CI (the `loop` bench's settling run with the
  behavioural ring and dividers, about 15-20 minutes a corner, and the `locked` bench on transistors); the whole
  deck stays a make target whose result is recorded in the datasheet.
- **A start with an unpaired FB edge dumped charge.** The first loop runs started with the PFD in whatever state
  the operating point left and with the divider's power-up edges (2.7 and 7.6 ns at tt, then 28.9 ns) reaching the
  PFD with no REF edge: DN stayed high until the first REF edge and pulled VCTRL down by 180 mV, so the "20 mV, 1 ns"
  start was really a 10% frequency step (lock at 2.36 us, static phase error still 126 ps at 2.5 us, behavioural
  settling run). Fix in the bench: the PFD starts idle (.ic on its flops), REF copies FB until the divider has
  settled (after 40 ns), and the clock's first edge is placed by two probes to lead the next FB edge by 1 ns
  (start_phase_ps = 1000 at every corner in the whole run).
- **The ring bench runs over its 3 minutes.** 80 transients took about 5 minutes a run; cut to 64 (VMID's point
  dropped, Kvco taken from the 0.40-0.75 V slope) and 5 measured cycles, it took 4.5-5 minutes beside seven other
  runs in the whole run. Still over the budget (DR-10); a run per band from a saved operating point is the next
  step.
- **The slow corner held lock for 0.7 us of a 3.0 us run.** The settling run at the slow corner locked at 2.3 us
  (whole run), so `lock_held` (>= 1 us) missed. Fix: the run is 3.5 us; the cause, a loop slower than designed
  near lock, is the pump's short-pulse charge (above), owed to the pump's polish.
