# Design failures

Each failure met while designing, with its cause and fix. Figures are from the schematic (transistors, kit models)
unless a line says otherwise; the run is named where one made the figure.

## Oscillator side (pll_bias, pll_vi, pll_ring, pll_buf)

- **Device width does not scale linearly in the kit's PSP models.** A single wide instance does not carry its width's
  share of current: at VGS = VDS = 0.6 V, L = 0.3 um, one 40 um NMOS carries 1.26 times what four 10 um copies
  (m = 4) carry (an op run at tt by hand); an earlier ring sized with 40 um starving devices ran at about a quarter
  of its intended current. Fix: mirrors and current sources are built from copies of one unit (w <= 10 um, `m=`),
  so that a ratio is a count of units.
- **One 48 um PMOS finger left the V-to-I's MN2 in triode (random_jitter attempt 3, fixed).** The ring's source
  XMS and its diode MPD went to L = 2 um as a unit of 48u (so that IREF_CP stays one unit of MPD's eight). As one
  finger (w=48u, ng=1) the PMOS needed about 0.13 V more VSG at 2*I_vi than two 24u fingers: VBP fell, MN2 went
  0.01 V into triode at slow and g_vi fell from 166 to 148 uA/V (scratch control deck, build/rj0_scratch/t3c). Fix:
  the same 48u unit drawn as six 8u fingers (ng=6), as the rule above wants: MN2 0.17 V from saturation.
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

- **The signal OTA of the V-to-I lost control at 125 C, 1.14 V** (RV-6 work): for VCTRL >= 0.7 V, X ran to
  0.92-0.95 V at every corner, the input pair in triode under loads of about 0.5 V VSG. Fix: 8u/0.5u loads; X follows
  VCTRL within 6-11 mV up to 0.8 V. (The first cut's hot-corner coverage and overlap figures rested on this fault.)
- **Supply push of +9.6% to +12% at -40 C (RV-6).** Cause: a floor scaled with VDD added about 6% to the ring's own
  push. Fix: the floor from a VDD-free VGS reference (a diode fed by a copy of the bias current, RC-filtered: 600 kOhm
  rppd and 5.3 pF cap_cmim, pole 42-63 kHz over corners) and a resistor R_X from VDD; residual +5.77% at slow -40 C
  and -5.92% at fast 125 C against the +-5% budget (open: with ideal bias currents the ring alone moves -5.0% to
  +6.3%, an 11% spread that no floor law common to every corner puts inside +-5%; the ring must change).
- **Overlap fell to 0.57% at slow 125 C** after those two fixes. Fix: a fixed 12 fF cap_cmim on each ring node: 3.30%.
- **Ring bench: a meas failed at slow -40 C** (the first-period guess of 1 ns too short for band 0 at 0.35 V once the
  ring slowed); the new meas check caught it. Fix: 2 ns. Vectors made in a `.control` loop vanished at the next
  run: fix, created before the first run.

- **Random jitter missed its row: 24.1 ps rms at slow against 15 ps (fixed: 12.2 ps)** (model estimate, bench/rj.py, N = 16;
  tt 21.5, fast 20.8 ps; `signoff sim signoff/pll.toml model --corner slow`, 2026-12-22). By source at slow: the
  V-to-I 22.1 ps, the ring's current source XMS 8.5, the ring's own devices 2.7, the pump 2.5, the bias 2.1, the
  filter's resistor 1.2. Per device, the V-to-I's output mirror chain (MPD, MN2, MND, XMS, all L = 0.3 um) gives
  19.5 ps together and its floor path (MCB, MFB, OTA B) 11.9; of the control path, 19.2 ps is flicker and 14.0 white.
  Meeting 15 ps needs the ring-current noise power cut about 2.7 times (4.4 for the 12 ps stretch). Hand checks: the
  control path 23.8 ps against 18.7 by a white-FM, first-order hand figure (+27%: its flicker below f_c and the
  loop's peaking); the filter 1.16 against 1.11 ps (4kTR); the ring's white phase noise at 1 MHz -103.6 against
  -105.2 dBc/Hz. isf_rms is 1.25, not the rule of thumb 0.41: the ring is current-fed, so charge put on a node
  while it is high lands on the rail, whose own kicks agree with Kvco/g_vi within 1%. Fix owed: fewer mirror
  copies between the V-to-I and the ring (PMOS copies feeding VR directly), longer L and lower gm/ID in those left,
  a quieter floor. Fixed in three recorded attempts (docs/attempts/random_jitter-1..3.md, model bench at slow): the
  mirror chain at long L (MND/MN2 10u/3u, MPD and XMS 48u/2u units), the copies at 2 I_vi with XMS a 1:1 copy of
  MPD, the floor devices at L = 2 um and OTA B at eight times its current: 24.1 -> 18.0 -> 12.5 -> 12.2 ps (vi 10.5,
  ringsrc 4.3, pump 2.7, ring 2.5, bias 2.4, filter 1.3). What is left is white noise of MFB (its gm/ID tied to the
  clamp MLA, a same-unit copy), XMS (its gm/ID set by the rail's headroom, 0.39 V at slow) and MPD. The cost: pll_vi
  draws 1.23 mW at tt (0.77 mW before; its architecture budget of 0.3 mW was already missed), inside the 9 mW row. An early version of the estimate had 2 pi too many in the loop gain (f_c 7.6 MHz against the
  model's 1.7) and read 15.5 ps; holding its crossover against bw_mhz found it, and tests/test_rj.py checks the
  loop gain against the model's hand-worked loop.

- **The drawn cells simulated in a view faster than silicon (RV-14).** Magic's extraction writes pre_layout=0 on
  every device, and the kit's LV cards then take lov from 29.4 to 20.4 nm (NMOS) and 25.3 to 16.4 nm (PMOS) and
  dlq 20 and 30 nm further down, so the PMOS's charge length at L = 0.13 um falls from 34 to 4 nm: the cards
  expect the extraction to carry the gate-to-contact coupling, which a capacitance-only extraction does not. By hand
  (sg13g2_moslv_parm.lib; Cox 15.4 / 17.5 fF/um2 from toxo; a node drives the next stage's 24 um PMOS and 10 um NMOS,
  2/3 of the intrinsic charge and the overlaps with a Miller factor of 1.5 to 2): 31 to 36 fF more on each of the
  ring's nodes, 137-147 against 106-111 fF with the wiring (about 30 fF) and junctions, so the top band runs 19 to
  24% slower with pre_layout=1; the ring bench gave -17.5% (977.9 against 1185.3 MHz at tt, band 0 at 0.80 V, design
  review) and -5.4% in the bottom band, where the band caps dominate. Fix: make extract writes each drawn cell's
  slower view too (bench/views.py), every bench simulates it, and the ring, ring_top, pump and cp benches also run
  the faster view and print both; their rows read the worse.
- **Ring frequencies read before the ring had settled (RV-15).** The ring starts from its operating point with its
  rail VR high; when it runs, VR falls and the source array's Cgd kicks VBP, which recovers through MPD over some
  nanoseconds. The ring bench read rises 11..16 of an 18-period run, ring_top 16..21, the model's table rises 3..8
  after 12 ns: 0.2-0.5% above the settled frequency, as large as the supply push. Measured on the extracted ring at
  tt (band 0, 0.80 V): 5-period windows ending at rises 16, 21, 26, 31 read 0.23, 0.09, 0.04, 0.02% above rises
  81..86; band 15 at 0.35 V within 0.01% by rise 16. Fix: bench/settle.py reads the last 5 periods of a run and takes
  them only where the 5 before agree within 0.05% (settle_pct, printed beside each figure); a run that does not
  settle is made again longer, and one that still does not fails.

- **The model's table and the oscillator path read before the ring settled (RV-15), and CLKOUT's edges too sharp to
  read at 60 steps a period.** The model's oscillator table and drift decks read rises 3..8 after 12 ns, the oscillator-path decks of
  bench/pllbench.py rises 3..9 after 12 ns. Hand decks on the extracted ring (slower view, 2026-12-24): osc_path's
  start (N1 low, N2 held at 1.1 V above the rail) lifts VR to 0.92 V against 0.73 V running (slow, band 0,
  0.35 V); its fall through XMS's Cgd leaves VBP 2.5 mV low, recovering with a 5 ns time constant, so 5-period
  windows agreed within 0.05% only from 20-25 ns at slow. Read on CLKOUT at 60 steps a period, the period jumped
  5-7 ps from one cycle to the next in band 15 (numerical: PH's edges in the same records within 0.1 ps, and
  CLKOUT's at 200 steps within 0.3 ps), alone 0.05% between windows; char_deck's COARSE_TMAX of 50 ps read 0.17% low
  with 0.165% between windows (fast, band 0, 0.80 V). Fix: every reading takes the last 11 of PH's rises (0.55 V),
  its frequency from the last 5 periods and its settle figure against the 5 before (bench/settle.py); a point past
  0.9 of the 0.05% bound, or with too few rises, is run again twice as long, and fails if still not settled
  (pllbench.settled_point, settled_reading). The table and drift decks start from N1 alone (as char_deck): windows
  within 0.05% from 6-8 ns in band 0 and from the third period in band 15; each point runs max(14 ns, 4 periods) and
  11 periods (the old 12 ns and 14 periods cost the same: 100.2 against 100.9 s and 111.7 against 109.7 s of CPU for
  two of the four table decks at slow, side by side). COARSE_TMAX is 35 ps (0.04-0.10% low at tt, band 0; windows
  within 0.02%). The model bench at slow (signoff sim, 2026-12-24): the table 0.0-0.31% lower than the one read before (band
  0 0.21-0.31%, band 15 under 0.04%), largest settle figure 0.026%, no rerun; the lock points move 2.4-4.9 mV up.
- **The ring bench's rises had less margin than its comment said, and it ran a push point twice (found with CI's
  time).** Runs of 40 rises at every point showed the last 11 rises settled to 0.040% at fast, -40 C with the
  rise counts chosen (0.054% with one fewer), against the comment's "two rises of margin or more" under the 0.05%
  bound; at 125 C the worst was 0.017%, and 0.027% with two rises fewer. And at slow and fast the supply push ran
  the corner's own supply (1.14 or 1.26 V) twice. Fix: two rises fewer at 125 C only, -40 C as it was, one push
  point a supply (helper runs of `signoff sim ... ring` at every corner and temperature, 2026-12-25: frequencies
  within 0.014%, overlap and push within 0.008 points of before).
- **The tuning path's fit moves about 1% with the lock point.** With the oscillator table read in two steps (VMID
  first), N = 16's lock point at tt moved by under 0.1 mV (the table's points by under 0.01%), and tune_tau_g_ns
  read 7.878 against 7.974 ns (1.2%) and tune_rail_pf, from the small difference of two lags, 3.48 against 3.71 pF
  (model bench at tt, 2026-12-25, against the CI run of commit 06d071c): the step's lag is read from a few dozen
  edges after a 20 mV step, so it scatters by about 1%; the phase margin moved 0.05 deg with it. Not mended: the
  loop's figures do not feel it.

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
- **The divider bench's count averaged its periods, and its window began in power-up's tail.** It counted N as the
  mean FB period over three periods after two of settling, so an alternating miscount (9, 11, 9, ...) would have
  read 10; and its edge traces at tt and fast, 125 C showed FB's first one or two periods after power-up off (a
  stray rise, or a period two input periods long or short), which the two settling periods hid. Fix (with CI's
  time): each FB period of a window of 3 N input periods, from N input periods on, is counted alone, a window with
  fewer than three rises fails the row, and the FB high time is read from interpolated edges. Every corner and
  temperature still reads count_error 0 and fmax 2800 MHz (`signoff sim ... div`, 2026-12-25). The deck's count
  now has tests of its own (tests/test_div.py): its control block run in ngspice on stand-in dividers of known
  periods (exact; one count long; one count long above 2 GHz; FB stuck), each figure to a known answer; a copy of
  the block with rise and fall swapped reads FB high 13.98 against 6.02 ns, and one that truncates the count reads
  count_error 1.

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

- **In the loop the pump delivered about 60% of its ideal charge for a short net pulse (RV-1, closed).** Cause: the
  pair's level-converted gates and its tail's common node settled in about half a nanosecond, longer than the pulses
  near lock; the pump's own sweep (bench `pump`, first-cut pump, nominal devices) gave a slope of 72.7% of Icp with a
  225 ps dead zone at tt and 57.2% with 150 ps at slow, the current lagging the REF edge by about 1 ns. Fix: each
  tail has a cascode of its own (the twin of its reference stack's), so the pair devices are small switches (UP 4 um,
  DN 2 um, l = 0.13 um, 3-5 fF of gate) driven rail to rail by the converters (UP between VSS and VHP, DN between
  VLN and VDD); slope 99.4-101.2% of Icp, no dead zone, current 186-388 ps after the REF edge at every corner (pump
  bench, nominal devices).
- **A DN switch driven only to VHP left its cascode in triode**: Idn 8% low, offset -101 ps at tt. Fix: DN's gate is
  driven to VDD.
- **An UP switch driven only to VLN stayed saturated**, so its common node moved at each swap: -45 to -50 ps at slow
  (wider converters made it worse, -73 to -85 ps). Fix: the UP converter pulls to VSS: -9 ps.
- **The VDMP follower ran out of headroom at VCTRL = 0.8 V at slow** (71 mV short: the charge never crossed zero).
  Fix: its PMOS loads three times wider (m = 3).
- **The pump's offset at the low end of the tuning window, hot (fixed; was open at the slow corner).** The cp bench
  (the drawn pump's row, spe at VCTRL = 0.35 and 0.80 V) read -119 ps at tt and -143 ps at fast, 125 C, 0.35 V on
  the schematic (nominal devices, trim 4), against -1 ps at the lock point; it grew as VCTRL fell (-13, -40, -69 ps
  at 0.55, 0.45, 0.40 V). Cause, seen with meters on the switches and the tail (tt, 125 C, 0.35 V): VCN held the DN
  mirror's drain SD at 0.315 V, so the DN cascode had 33 mV across it (in triode) and the DN tail fell from 24 to
  15 uA while the pair switched it from VDMP (18 mV higher: the follower is out of its range at 0.35 V) to VCTRL,
  while UP passed its full current. Fix: XRCN 12.4 -> 1.56 kOhm (VCN = Vgs(NG) + 16 mV): SD 0.26 V at 125 C and
  0.14 V at -40 C, the DN tail keeps 21.5 uA through the overlap; RCN at 8.3, 5.2, 3.1 kOhm gave -124, -106, -90 ps
  at fast 125 C (schematic). Extracted, the worst is now -39.7 ps (fast, 125 C, 0.35 V; was -106).
- **The first extraction of the drawn pump: slope 120-123%, then an offset of -42 ps (fixed).** With the first
  layout (channel tracks in name order, one riser pitch, switching cluster spread over 26 um), the pump bench read
  slope 119.8 / 123.3 / 110.0% at tt / slow / fast (90-110% own row), spe 2.3 ps at tt but a charge jump of 2.5 fC
  between -150 and +50 ps. Cause: the switching nets' wiring. UP and UPN carried 15 fF each inside the pump with
  10.7 fF between them, PHU1 and PHU2 17 fF with 7.5 fF between them (a capacitance between nets that swing
  oppositely counts twice), against the estimate's 1-5 fF; the PFD's transmission-gate outputs UP and DN rose in
  250 ps instead of 100, and the converters' far outputs (PHU2, PHD2) reached only 0.41 and 0.82 V inside the
  190 ps reset pulse, so the steering pairs were half-switched for the short pulse and the charge depended on which
  edge came first. A second layout, with an empty track and a double riser pitch beside each switching net, halved
  the couplings (UP-UPN 4.6 fF) and put slope at 106.6% but spe at -41.8 ps (tt). Fix: the switching cluster lined
  up (rows right-aligned, the DN pair placed column for column under the UP pair so that VCTRL and VDMP drop straight
  down, the converters beside their pairs), tracks packed by span: PHU1 9.2 fF (was 17.4), UP 6.7 fF (was 15.1);
  slope 103.6 / 105.8 / 101.8%, spe -14 / -16 / -6 ps (pump bench, nominal devices, extracted), and with XRCN as
  above slope 105.0 / 104.9 / 102.8%, spe -9.3 / -1.4 / -3.7 ps.
- **The drawn pump's charge slope near zero phase, and the bandwidth at tt within 0.5% of its limit (fixed).** The
  clean-clone CI run of commit 057f717 (the pump drawn, every row met) read bandwidth 1.83-1.99 MHz at tt (limit
  1-2 MHz; 1.53-1.66 on the schematic pump): the model's pump gain was 126% of the held current (icp_ua 32.5 against
  icp_dc 25.8 uA) and its small-signal figure 150% (38.8 uA over +-25 ps). The extracted sweep rose 39-41 uA a ps
  between -50 and +50 ps against 28-29 beyond +-100 ps (the schematic pump: 30 against 27). Cause: the short pulses
  of near-zero phase end while the steering pairs are still switching, so a few ps more of the leading pulse buys
  more than Icp; the PFD's transmission-gate outputs (UP, DN) and the 1 um converters, sized for the schematic's
  few fF, drive 6-10 fF of drawn wiring. Fix: the PFD's UB/DB drivers, UPN/DNN inverters and TGs twice as wide, the
  converters 2 um: the slope near zero 32-33 uA against 27-28 (tt), icp_gain 110.7%, bandwidth 1.63-1.76 MHz at tt
  (model bench, tt, extracted pump); the PFD's reset pulse 161 / 220 / 306 ps (fast / tt / slow). The cp bench's
  worst moved from -40 to -60 ps (fast, 125 C, 0.35 V), within its 100 ps: the first layout's slow UP edges had hidden
  part of the DN tail's loss.
- **Pump bench traps.** ngspice stopped with "timestep too small" at an FB edge with 10 ps steps, and with 50-200 ps
  steps the integrated charge was noisy (1 fC): fix, a 20 ps step forced around each edge (a breakpoint source
  that drives nothing) and 500 ps elsewhere, with one retry on another grid. A `meas integ` over a transient that
  stopped early returned 0 with no error: every deck now checks its end time. A kit sg13g2_buf_2 on FB stalled
  ngspice: buf_1.
- **The spur figure is reproducible to about +-0.5-0.9 dB only, and the crossing to about 0.3 ps (found with CI's
  time).** In the pump bench's ripple (8 REF cycles at a sample's crossing) the tone's amplitude A1 read 55.15,
  56.81 and 60.68 uV with the crossing at 12.57, 12.52 and 12.46 ps (tt, mismatch sample 1), its drift not moving
  steadily with the phase: numerical, most likely where FB's edge falls against the 20 ps grid of forced steps. The
  grid itself moves the crossing: 12.573 ps at 20 ps against 12.864 ps at 10 ps. Running the crossing sweep's
  warm-up without the grid moved a sample's spur by up to 0.9 dB (fast, sample 1); with the grid kept on the
  warm-up's last two cycles the crossings moved 0.03-0.33 ps and the spurs 0.2 dB (pump samples 1 and 2 and the cp
  bench at tt; hand runs of 2026-12-25). The rows' margins (-67 against -35 dBc, 64.6 against 100 ps) dwarf both;
  the fix owed, a ripple read at a finer grid or over more cycles, was not made.

## Logic (pll_fc, pll_ctrl)

- **The aid made lock slower than the PFD alone (RV-3, analysed, not curable in this structure).** With a confirming
  quiet round the model (design-point test input) gave a worst lock of 4.86 us from the taps against 1.70 us with
  the PFD alone; a K = 64 decision costs about 1.36 us with the PFD held, and the PFD then still pulls in the phase.
  Fix (partial): one measuring round and one packet, then hand-over at the packet's end: 2.92 us worst from the
  taps (model, design point); no held rule beats the PFD alone here (table in docs/review.md).
- **The PFD missed its first REF edge at hand-over.** Released on a rising REF edge, the PFD missed that edge, and a
  lagging FB edge read as FB leading by almost a period: a wrong-sign DN pulse of nearly 20 ns at each hand-over,
  up to 0.6 us of lock time in the model. Fix: pfd_hold falls on REF's falling edge.
- **The bias wait was shorter than the V-to-I floor's filter.** BIAS_CYC = 100 (2 us) against the floor filter's
  tau of 3.1 us: a cold start would search on a half-settled floor. Fix: BIAS_CYC = 800 (16 us).
- **A weak gain passed calibration.** With no gain at all, the one-count quantisation can still give cnt_hi > cnt_lo,
  which passed the failure test and picked trim 7 (sequencer test, found by its author). Fix: CAL_HI fails a try
  whose gain is under half of what trim 7 serves (26000 (cnt_hi - cnt_lo) < CAL_G_MILLI (cnt_hi + cnt_lo)). Logic
  bench case `calfail_weak_gain` (every band's tuning flattened to k = 0.15): on the old RTL it locked at trim 7
  (FAIL), on the new one CALFAIL at 77.8 us, parked.
- **DR-7's 3% case is marginal at K = 64 with a one-count dead band**: over 40 FB phases in a scratch test bench, +3%
  gave d = -1 (no packet) once; the expected count is 1.94-2.06 with one count of quantisation. A robust margin
  needs K of about 98. Open (the logic bench's case passes at its own phase).
- **Test-bench traps.** Icarus 13's `$isunknown` reported a fully known concatenation as unknown (fix: reduce a
  declared vector, `^v === 1'bx`); a reset asserted at time 0 raced the start of the always blocks (fix: 100 ps in);
  Verilator and Icarus ordered an observer and the checks at one edge differently (fix: log on each state change).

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

- **The logic's clock tree took half its power (fixed).** The first flow run of pll_ctrl spent 1.07 of its 2.25 mW
  (slow corner) on the clock: the tree builder had put sg13g2_buf_16 at all 108 clock buffers, for leaves of 8 flops
  at 50 MHz. CTS_BUF_LIST of the 2x, 4x and 8x buffers: 0.62 of 1.80 mW, slack unchanged.
- **The logic's area was 37% over its hand estimate (explained).** 35,000 um2 estimated against 55,700 routed:
  pll_seq's single-cycle 27-bit calibration arithmetic (constant multiplies and a compare) is 64% of the cells; the
  flops agree exactly (370 x 49 um2). Spreading it over several cycles would shrink it (an RTL change, not made).
- **The flow's stale logs.** A failed flow step leaves its log, and the flow's make then takes the step as done:
  flow/run.py always starts from an empty build/flow/.
- **The watchdog's override was timed against REF (fixed).** `lost`, an FB flop ORed into seven outputs, was first
  checked against REF's 5 ns output delay, which left it no time: -0.71 ns of setup slack at slow (flow bench, RTL of
  commit 5d9de80). Fix: its own bound of one FB period to the outputs (flow/pll_ctrl.sdc).
- **The serial calibration alone left the logic just over RV-11's area (fixed).** With the watchdog added, the RTL of
  commit cc070dd routed to 38,110 um2 against the 38,055 asked (flow bench): the clock tree builder had put buf_8 at
  all 76 clock buffers, hung 43 dummy-load inverters at light leaves, and the hold repair at a 0.1 ns margin added 38
  delay cells. Fix: clock buffers buf_2 and buf_4 only, no dummy loads (skew within 10 ps), hold margin 0.05 ns
  (flow/config.mk), and a 10-bit settle timer and a Gray-only REF count in the RTL: 36,183 um2, hold slack +0.049 ns.
- **The real-rate power depended on what ran before (fixed).** OpenSTA gave the tie cells a default activity from
  the clocks defined at its first power report, which fed 20 MHz into the reset release: the same design read 1.01
  or 0.952 mW at slow. Fix: the tie cells and the default set idle (flow/corner_slack.tcl); 0.968 mW either way.
- **A unit test needed the cosim model (fixed).** The refloss bench's deck test called core_deck, which refuses to
  write a deck without build/cosim/pll_ctrl_cosim.so; in a working tree it passed, but `make test` runs the unit
  tests before `make cosim`, and the first clean-clone CI run of commit 8ae6eaf stopped there. Fix: the test names a
  stand-in file, as tests/test_pllbench.py does.
- **A stopped REF moved VCTRL out of W before any flag (fixed; RV-10).** In lock, the first FB edge with no REF edge
  set the PFD's DN and nothing reset it: the pump sank Icp through R, a 315-350 mV step within R C2 = 11 ns, and C1
  slewed on until the watchdog held the PFD (within 9 FB periods). Model (logic bench): VCTRL 0.163 V from a 0.585 V
  lock point; transistors (refloss bench, tt, CI run of commit 73d11ee): 233 mV from 643 mV, CLKOUT 42 MHz under the
  band's frequency at W's floor. No logic can act before the missing edge is due (docs/attempts/refloss_vctrl_lo-1.md).
  Fix: a pulse limit in pll_pfd, on while the logic's lock is high (a new port LIM, driven from `lock`): a flop set
  for T_LIM (an RC of rppd and MIM, 4.3 ns at tt, 3.3-5.9 ns over corners and -40..125 C) turns its output off and
  stays set, so a lost REF gives one DN pulse of T_LIM and a late partner edge adds no charge (the net charge
  saturates with its sign; no flat range). Transistors, refloss bench at tt (`signoff sim signoff/pll.toml refloss
  --corner tt`, 2026-12-24; extracted pump and ring, slower view): one DN pulse of 4.35 ns, VCTRL 643 -> 540 mV,
  CLKOUT's margin +97.3 MHz above the band's floor; logic bench: VCTRL 0.519-0.585 V, inside W. With the limit off
  (outside LOCKED) the PFD is the same circuit with one series device a pull-up (its reset pulse within 4 ps).
  T_LIM is now measured by the pump bench at every corner (tlim_up_ns, tlim_dn_ns: UP held, then DN held, with LIM
  high at the lock point, each output's width at VDD/2) and by the model bench the same way at VMID, which passes
  the mean of the two to the model's parameter file (pfd_limit) in place of the constant 4.3 ns the loop model took.
  Transistors, pump bench at tt (`signoff sim -j 1 signoff/pll.toml pump --corner tt --samples 0`, 2026-12-24;
  extracted pump in its slower view): 4.27 ns UP, 4.35 ns DN, against 4.2 ns by hand (0.87 RT CT + 0.9 ns) and the
  refloss bench's 4.35 ns; slow and fast not run here. The logic bench's design-point file takes 4.3 ns.
- **LOST could hang with FB stopped as well (fixed before commit).** The first LOST state left only when the
  watchdog, on FB, let go: a REF that stopped and then an FB that stopped while it was left the logic in LOST after
  REF came back, through host writes, until reset (logic bench, found by its author). Fix: LOST runs monitor windows,
  and one that counts no FB edge is a failed try on as a stopped FB (CALFAIL under the override); the first window
  that counts FB again takes the logic back to LOST and the watchdog lets go. Logic bench case `ref_and_fb_lost`.
- **A one-bit REF watchdog aliased (fixed before commit).** The first pll_wd sampled a REF toggle (one flop, 25 MHz)
  on FB and flagged REF lost after 6 FB edges with no move. With FB slower than REF the samples alias: at f_ref / 2
  (25 MHz) every sample reads the same level, and near it the runs are long. The logic bench found it at once: the
  `calfail_x0.3` case (every frequency x0.3) never reached CALFAIL, and `drift_band_edge` never relocked, both
  sent round LOST by false flags during their searches. Fix: a 4-bit Gray count of REF falling edges, which reads
  still only when FB's period is a multiple of 16 REF periods (FB at 3.1 MHz or below); both cases pass again, and
  the sequencer test holds FB at f_ref / 2 and 3.9 f_ref with no flag.
- **The watchdog's flag reached the sequencer's state unsynchronised (fixed; RV-17).** pll_seq masked a window's done
  with `lost`, an FB flop, on the argument that it moves only while REF stands. A stop that ends just as the watchdog
  counts it (REF's first falling edge after it just misses the sample at FB edge 7) raises `lost` at FB edge 9, with
  REF running again: the mask then met the state, the counters and cnt_start inside a setup window. Fix: the
  sequencer reads lost_ref (two flops) alone; pll_cnt finds a stop from the step between its own synchronised
  samples (6 or more FB edges: the window begun again; 4 or 5: its done held back 32 REF periods until lost_ref can
  have arrived), and the FB-REF crossings are bounded at 2.5 ns for the step's margins. Sequencer test: 168 stops of
  6 to 11 FB periods in LOCKED and 20 in a search or calibration window, no window counting a stop taken (the old RTL
  took one in a 6-FB-period stop: count 262, mon); flow bench 37,221 um2, setup +1.832 ns.
- **A loss of REF in HOLD discarded HOLD's outcome (fixed; RV-18).** HOLD's branch cleared hold_direct and hold_fail
  (and counted a try that was not the last) in the same period that LOST's entry overrode its next state, so the way back through HOLD
  went to PRESET: a pending direct write became a new search, a due CALFAIL another try. Fix: HOLD clears its flags
  and counts the try only when it is left for a state other than LOST. Sequencer test: REF lost in HOLD with a direct
  write pending (ACQ with the written band 7 and trim 5) and with the try count at its last (CALFAIL), 3 runs each.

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

- **The whole-PLL deck's operating point fails at ss, 1.14 V, -40 C** (corner crossing, `make crossings`): every node
  NaN, "timestep too small", even with 200 gmin and source steps; at every other corner the deck converges only by
  source stepping. Fix: the whole-PLL deck (bench/pllbench.py, core_deck) sets `option rshunt=1e12` (1 pA at 1 V,
  far below any current a bench reads), with which it converges by gmin stepping.
- **The whole-PLL deck's operating point failed again at the cold corners after the V-to-I's long-L mirrors**
  (random_jitter attempts). `make loop-full` at fast (ff, 1.26 V, -40 C): every stepping failed, then "Transient op
  failed, timestep too small" (bench loop_full, 2026-12-23); `make crossings`, locked bench at slow -40 C: the
  probe's transient op ran past the bench's 10 minutes. Copies of both probe decks cut to 50 ps (build/diag_f,
  build/diag_la): with rshunt 1 TOhm the same failure; with 100 GOhm or 10 GOhm, gmin stepping converges in seconds.
  Fix: rshunt 10 GOhm (100 pA at 1 V: on VCTRL about 0.06 ps of static phase error at Icp = 25 uA).
- **The model's oscillator table and the ring bench read the ring before its rail settled (found by `make
  loop-full`).** The whole transistor loop at slow (bench loop_full, 2026-12-23, commit 4af3642's circuits) read
  step_error_pct 52.0% against the model (144.6% on commit a2bbc04's circuits, where a cycle slipped), far past
  the 30% that asks for a cause. Its phase record after the hand-over (compare_trace.txt) decays at the model's
  rate but from a smaller frequency error: -495 against the model's -784 ps in the first REF cycle, the ratio
  model/transistors 1.8 throughout. The loop settled at VCTRL = 0.553 V where the model's table put 800 MHz at
  0.497 V (band 1, N = 16). Cause: the model's characterisation (modelchar.osc_deck and drift_deck) and the ring
  bench start each point from an operating point that holds the ring still, so the ring's rail VR starts high
  (0.837 V against 0.759 V running, slow, band 1, 0.553 V) and settles within about 10 ns, and both read the
  period over rises 3..8 from the start: 819.3 MHz against 800.6 MHz settled there (a hand deck, build/diag_osc:
  rises 3..8, 20..25 and 40..45), 2.3-2.4% high at 0.35 and 0.80 V in band 1, 0.5% in band 8, none in band 15.
  The oscillator-path decks of bench/pllbench.py (pump, locked, search benches) already waited 12 ns. Fix: the
  model's decks read rises 3..8 after 12 ns (OSC_SETTLE), the ring bench rises 11..16 (its duty rises 11..14);
  the ring bench's I_vi column also used I_vi = 4 IREF_CP, left from before IREF_CP became I_vi/3.69.
- **The model's agreement row read 178% where the aid handed over at the PFD's wrap.** With the settled
  oscillator table (above), the loop bench's start at slow (VC at VLO, 88 mV under the lock point) lets the phase
  run to -9.955 ns by the hand-over, 45 ps from half a REF period (clean-clone CI run of commit 6305e84, beside
  three whole-deck runs). There the FB edge falls by the REF edge opposite; the transistors' released PFD met REF
  first and pumped UP (VCTRL +160 mV in one cycle; a cycle slipped, the record read +9.13 ns next and then decayed
  cleanly), while the model, started at -9.955 ns, pumped DN: step_error_pct 178.3% against 20. The model leaves
  out the hold's release path, and tens of ps decide at that point, so no start there is comparable. Fix: the
  comparison starts at the first REF cycle after the hand-over whose phase error is at least 0.5 ns inside +-T/2
  (bench/model.py, first_clear_cycle; more than the PFD's reset pulse, 0.16-0.31 ns); the skipped cycles are
  printed. On that record: 3.2% from the next cycle (7.5% and 11.6% from the two after it); tt and fast start
  where they did. The hand-over itself slips a cycle there, as a PFD released at half a period may.
- **`make loop-full` and `make crossings` had no drawn pump.** Both ran their benches without building the pump's
  GDS, which every bench with pll_cp now reads: on a fresh checkout each bench failed at once ("there is no file
  build/layout/pll_cp.gds"). Fix: both targets build the layout first, in the project's venv (gdstk).
- **The model bench timed out on a shared machine.** A clean-clone CI run of commit 4af3642 beside `make
  loop-full` and `make crossings` (load 12-15 on 8 cores; 56 minutes) stopped the model bench at its 12 minutes at
  every corner, in the jitter estimate's ISF run, so the model's rows and the bandwidth fault read nothing and the
  run failed; every other bench met its rows. Fix: the bench's budget 16 minutes (6.0-8.5 on an unshared machine).
- **The UP level converter turned its switch off late at ss, -40 C** (corner crossing, pump bench at the slow corner
  at -40 C, nominal devices: slope 89.0%, static phase error -116.3 ps, spur -61.6 dBc). Cause: the converter's
  pull-up PMOS (MPLU1/2) had its source on VHP, 0.64 V there, where |Vtp| is highest; with only that much gate
  drive PHU1 reached VHP/2 1.28 ns after UP fell (0.12 ns on the DN side), and the UP switch kept sharing its tail
  current with VDMP: 2.2 fC a cycle, 110 ps at 20 uA. A wider PMOS only halved it. Fix: an NMOS from VHP beside
  each pull-up PMOS (MNHU1/2, 1u/0.13u) with its gate on the opposite input, so the pull-up is a transmission gate
  driven with VDD - PHU1; the off level stays VHP with no static current; PHU1 now takes 58 ps. Pump bench,
  schematic, nominal: slope 100.7%, spe +16.7 ps, spur -86.3 dBc at slow -40 C; 20 mismatch samples there: worst
  spe 58.7 ps, spur -81.9 dBc (helper runs under build/h_pump, 2026-12-22).
- **Model bench traps.** ngspice cannot echo `$&v[0]`, and each `op` makes a new plot, so a value saved before the
  next `op` was lost (fix: scalars echoed right after each analysis); an AC source written `V a b ac 1` drives node b,
  so R came out negative (the sign check caught it; fix: nodes swapped); phases of +-300 ps arrive at the pins as
  +-298.4 ps, short of the model's table (fix: +-320 ps); `pllmodel trace` writes nan for a slipped cycle (the
  reader accepts nan in the phase column only).
- **The first model agreement figure measured the bench, not the model.** Started from the same preset, the settling
  run's pre-roll shifts the aid's timing by about 4 REF cycles: 447%. Fix: the model restarts from the transistor
  run's state at its first REF edge after the hand-over (VC and phase), and the two responses are compared from there
  (1.6 / 1.7 / 3.4% at tt / slow / fast, bench runs).
- **The settling run at slow ended unsettled** (11 ps/us against the 2 ps/us bound, 4.34 us run), so spe_ps was not
  printed (RV-2). Fix: the run lasts 1.3 x the model's lock time from the same start + 2 us, at least 4.5 us.
- **The locked bench's sign check was confounded** by the common frequency pull-in (VCTRL ended +8 mV in the minus
  run at fast). Fix: each run's sign is judged by its first VCTRL step and its last phase.
- **The model's reader refused a phase of exactly -3.000e-10 s** as not covering +-300 ps (rounding): fix, an absolute
  tolerance of 1e-16 s. A pump-off event of one PFD pulse could end the next one if an edge came during the reset:
  fix, edges during the reset pulse are lost, as in the circuit.
- **A mismatch sample put the searched band's lock point below W** (pump bench, slow corner, sample 16 of 20, clean-clone
  run of 2026-12-22, commit b1e0858): the search keeps a bit when the band at VMID is at or above the target, so the
  lock point lies at or below VMID, and there the band's 0.35 V end was 814 MHz: the bench stopped ("target
  outside"). Fix in the logic (rtl/pll_seq.sv, CAL_LO): a searched band whose count at VLO is above the target locks
  below VLO, perhaps below W, so the sequencer takes the next slower band (below the target at VMID, by the search)
  and counts at VLO again. Logic bench case `search_below_w` (a table whose searched band reaches 800 MHz only at
  0.30 V): on the old RTL band 3 with its lock point at 0.300 V (FAIL), on the new band 4 at 0.634 V.
  pllbench.lock_point (the pump and locked benches) and the model bench's lock_band_point take the same rule.
- **CI ran 46 and 50 minutes on 8 cores, over the 45 asked (mended: 34 minutes).** Clean-clone runs of 2026-12-22
  (commits b1e0858 and cf30078): 300 CPU-minutes in all, the spec step 2067 and 2241 s, the faults 622 and 688 s.
  Causes, each measured: (1) the behavioural core's CLKOUT, an 800 MHz dac-bridge edge pair every 1.25 ns, held
  ngspice to short steps through the whole settling run (a 0.6 us trial: 79 s with it, 33 s without, FB edges the
  same within 2 ps); the settling run reads REF, FB, VCTRL and VC only, so CLKOUT is no longer driven there (2.5-3
  minutes a us before, about one now). (2) The oscillator-path runs of the pump and locked benches ran 45 ns for 6
  cycles (a pump run: 96 s at tt, 76 s with 29 ns; 37 ns once the current-fed ring's rail needed 12 ns to settle).
  (3) The model's own pump sweep (13 runs of 46 ns, 169 s at tt) gave way to the pump bench's one-transient sweep
  (30 s). (Model loading, thought to cost 12 s a deck, costs about 1 s: the runs were the cost.) Clean-clone run of
  commit 2c0c607: 34.0 minutes in all (227 CPU-minutes), spec step 1588 s, faults 396 s; the pump bench's 60
  mismatch runs are the largest share (94 run-minutes side by side), then the loop bench (10 minutes a corner).
- **CI stays over 30 minutes (open).** The clean-clone run of commit 549f2b0 took 48.7 minutes on 8 cores (310 CPU-minutes; spec step 2022 s, faults
  816 s), its first 13-18 minutes beside two whole-transistor runs; 44.2 minutes for commit a6579d0. signoff starts each bench's runs in the order of the
  rows that read them (the locked limits' order), so the pump's 60 mismatch samples (1.5-2 minutes each) run before
  the locked, flow and divider benches (8-11 minutes each, beside one another), whose ends set the spec step's
  end; the faults step (the three faults' benches, 6-13 minutes) follows it. The settled oscillator reads
  (above) made the ring runs 316-426 s and the model bench 672-764 s a corner in that run (6.0-8.5 minutes before).
- **The supply push's spread was the ring's inverters, not its starving devices (RV-6).** With the starving devices
  replaced by ideal sources, the starved ring still moved -0.4% (ss -40 C) to -11.4% (ff 125 C); its starving nodes
  added about +7% everywhere (hand decks, docs/attempts/vdd_push-2.md). Fix: a current-fed ring, where one PMOS
  source (2 I_vi) feeds the ring's own rail VR (2 pF) and a level shifter brings PH back to full VDD swing. Push now
  +1.0..+4.7% at every corner, both temperature ends and the crossings (ring bench). Open: Kvco 29% lower at fast
  125 C (the ring's frequency rises more slowly with its current; the gain calibration's trim takes it up), band
  overlap 1.43% at slow 125 C, and the ring's frequency at fixed VCTRL moves more over temperature (+18 to +21% from
  -40 to 125 C at the fast corner's process, model bench's drift figures).
- **The level shifter after the current-fed ring put CLKOUT's duty at 42.3-53.3%** (hand decks, 14 points of
  tt/ss/ff, -40/125 C, 1.14/1.26 V), against pll_buf's 45-55%: PH's rising edge went through a weak VDD PMOS, its
  falling edge through an inverter on VR and an NMOS with its gate at VR, 86 ps apart at -40 C. Fix: N3 is
  AC-coupled (40 fF) into a VDD inverter held at its own trip point by a replica through about 20 kOhm, so both
  edges are the same trip-point crossing: 48.4-50.5% (hand decks); duty_pct 49.1-50.4 in the ring bench at
  tt/slow/fast.
- **The ring's frequency hand estimate was 35% high (explained).** A charge-per-cycle estimate gave 1.08 GHz against
  about 800 MHz. Crowbar current is 0.5-1% of each stage's charge (VR lies under the two thresholds); the estimate
  had left out capacitance: 168 fF per node (gates 60, own drains and Miller 44, bit on 23, bits off through their
  switches 26, fixed and wire 15). With it, 308 uA / (0.75 V x 525 fF) = 783 MHz against 791 MHz simulated (tt,
  -40 C, band 1).
- **The gain calibration ran at the top of its range at slow, and near it at tt (mended in part, open).** The calibration sets
  the trim so that (6 + trim)(cnt_hi - cnt_lo)/(cnt_hi + cnt_lo) = 0.522, a target drawn for the starved ring's
  k = 0.9. The current-fed ring's frequency rises more slowly with its current over VLO..VHI, so the model's cold
  starts pick trim 6-7 at tt, 7 at slow and 4-5 at fast over N = 10..16 (CI run of 2026-12-22); the starved ring
  took 5, 7 and 3 at N = 16 (CI run of commit cf30078), already at the top at slow. The bandwidth rows hold (model: 1.53-1.66 MHz at tt, 1.44-1.47 at slow), but a slower
  process or a colder die has no trim left. Fix owed: a target drawn for this ring (CAL_G_MILLI about 400, trim 4
  at tt) with the pump's base current raised to keep f_c (pll_cp's mirror ratio), checked at every corner.
  Mended in part (after the random-jitter V-to-I, whose more exact mirrors raised the gain figure r at every corner):
  CAL_G_MILLI 455 (r = 0.0455 at tt gives trim 4) with XMCP at 13/12 of one MPD unit (IREF_CP = I_vi/3.69, was
  I_vi/4) to keep f_c. A first cut at 410 with I_vi/3.2 (a helper's run on the older V-to-I: trims 4 at tt, 6-7 at
  slow, 2-3 at fast) read 1.90 MHz at slow, N = 10, 5% from the bandwidth row; on the new V-to-I it gave trims 2-3,
  5 and 1-2 (model bench runs). Now (model bench runs of commit 4af3642's design): trims 3-4 at tt, 6-7 at slow (7 at
  N = 12 and 16), 2 at fast; bandwidth 1.42-1.58, 1.70-1.84 and 1.37-1.40 MHz. Still open: at slow one count of the
  256-period calibration window is about 6% of r, as large as a trim step, so two N still land on trim 7; a finer
  count (a longer window) would centre it.
- **The lock point did not stay in W after calibration over temperature (mended; DR-3, RV-9, row drift_margin).**
  The model bench's drift figures put the frequency at fixed VCTRL between -4.0% and +9.5% over the four ends (-40
  and 125 C, 1.14 and 1.26 V) at tt, -9.0..+0.0% at slow, -0.0..+18.6% at fast; drift_margin_pct was -7.7..-1.5,
  -5.2..+0.0 and -10.8..-5.5% (CI run of commit 549f2b0). Cause, from hand decks of the oscillator path: the ring
  runs at f = k I / VR; from -40 to 125 C VR falls 6-7% with the thresholds, and the tuning current rose 1-6% as
  well (the floor's VH, a VGS at 10 uA, rises 12-30 mV; rppd rises only +170 ppm/K). Fix: R_vi and R_fl are 77%
  rppd and 23% rsil (+3100 ppm/K) in series, so I_vi falls about 10% over the range; R_X 22 kOhm keeps the supply
  push centred. Frequency span over the four ends (ring bench): 1.2-1.3% tt, 2.8-3.1% slow, 4.5-5.3% fast;
  drift_margin_pct 4.4..10.1% tt, 3.1..9.1% slow, 3.2..8.0% fast (model bench runs of 2026-12-23, docs/review.md
  RV-9; docs/attempts/drift_margin-1.md has the hand analysis).
- **The drift fix cost random jitter at slow (mended below).** The rsil V-to-I runs 9% less current at 125 C than the
  all-rppd one (dc: I_MS 293 against 324 uA at ss, VCTRL 0.575 V), and IREF_CP with it, so the slow corner's
  bandwidth fell about 10% and the estimate rose: 13.05 ps at slow's worst N (N = 12, own lock point) against
  11.8 ps for N = 16, where the old V-to-I under the same model (the tuning path's lag) and the same 0.8 pF C2
  reads 12.18 ps (model bench at slow of a copy of this tree with the old pll_vi, 2026-12-23): the drift fix costs 0.9 ps there. A 10% larger pump copy (XMCP 14.3/12 of a unit) brought
  slow back to 12.67 ps but put the tt ramp's far-end bandwidth at 1.976 MHz, 1.2% from the row's top, and the
  drift fix with 6.5% more current at every temperature read 12.73 ps with less drift margin (1.36%): neither was
  kept. The issue asks for no more than 12.2 ps at slow; not met yet. Fix owed: a pump reference that does not
  take the V-to-I's new temperature law (IREF_CP from the rppd-only part), or less V-to-I noise.
- **A filtered floor gate made a doublet in the tuning path (not kept).** To take the floor path's noise out of the
  ring's current, the copies' common gate NGB (MCB, MLC, MLA) was RC-filtered: the copies' drains (SA, SC, VBN) swing
  with VCTRL, and their Cgd into the now slow gate fed a low-frequency doublet into the tuning path; the model bench
  refused its fit (phase lead 2.3 deg at 100 kHz; with MCB alone on the filtered gate, a step lag of 9.95 ns under
  the V-to-I's own 17.73 ns). Fix: filter after the floor copy's own diode (MNDF, whose node does not swing) at the
  gate of its last mirror MN2F, whose only swinging neighbour is VBP (Cgd ~6 fF against ~10 pF).
  With the loop filter's R as R_vi's rppd / rsil mix (the bandwidth then holds when IREF_CP falls with
  temperature): random jitter at slow 10.66 ps against 13.05 (docs/attempts/random_jitter-4.md).
- **A decoupling cap left on VBN slowed the tuning path (fixed).** With the floor's copy on its own diode, MND carries
  the signal copy alone (about 40% of the current): VBN's pole, with 0.6 pF of decoupling that only the old ring's
  VBN input had needed, lagged the path to 9.2 ns at slow and the phase margin fell to 58.4 deg. The cap removed:
  8.0 ns and 59.1 deg (model bench runs at slow, 2026-12-23).
- **CI took 56 minutes, over the 50 asked (mended: 49.3 minutes in the clean-clone run of commit cb5072b, spec
  check 35.4, faults 12.5).** The clean-clone run of commit
  c834f4e, nothing else running: unit and build steps 1 minute, the spec check 34.6 minutes, the faults 20.5. signoff
  runs a fault's corners two at a time: the mirror_ratio fault reran the model bench at slow and tt side by side
  (9.4 minutes) and then at fast (10.8), band_msb the ring bench in three pairs (11 minutes). Fix, no figure of the
  design changed: the model bench's oscillator table runs in four decks side by side (every fourth band each; two
  decks of every second band before), and the worst N's own random-jitter run is made at slow only, the rows'
  corner (at tt and fast the worst N reads its scaled figure, 3.8% and 0.5% above its own in that run). Model bench
  alone, side by side at slow and fast: 8.1 and 6.7 minutes (13.6 and 14.6 in that CI run's spec check, loaded).
- **The pump bench's oscillator path had no operating point at fast sample 1 (fixed).** Two clean-clone CI runs
  (commits 6233b4c and d2200e5) lost the spe_pump and ref_spur rows at fast sample 1: char_lock_b3 timed out after 5
  minutes. The 10 fF bit-line loads of the note below were not the cause. Rerun by hand from the CI run's deck: at
  VCTRL 0.35 V (-40 C, 1.26 V, the sample's mismatch) gmin stepping and source stepping failed and ngspice's
  transient op ran on past the limit. Cause: the bottom plates of the band caps behind an off switch float at dc.
  Fix: `option rshunt=1e12` in the oscillator-path deck (1 pA a volt on each node): dynamic gmin stepping then
  converges, the deck runs in 10 s and reads 747.8 / 848.2 / 944.1 MHz; the pump bench at fast (20 samples) passed
  with it (2026-12-23).
- **The tuning path was left out of the phase margin (mended; RV-8).** The model's oscillator and the settling
  run's d_osc followed VCTRL at once; the path from VCTRL through OTA A, the mirrors, VBP's 17 pF of gate and the
  ring's rail lags 5.1 ns (fast) to 7.6 ns (slow) (model bench's tune deck: a VCTRL step on two copies of the
  oscillator path, and an .ac of the V-to-I into the held rail), 3.1-3.8 deg at the crossover. With it the model's
  margin at slow, N = 10, was 55.5 deg, 0.5 deg over the row. Fix: C2 1.3 -> 0.8 pF (C1/C2 = 40): 60.0-61.5 deg at
  slow. The fit takes a pure delay (the V-to-I's response peaks about 16 MHz, which a pole cannot follow), within
  0.06 deg of the measured phase at the crossover. Its hand figure (VBP's gate over gm) is within 24% at slow but 51%
  and 67% off at tt and fast: on the pending list (tune_path_hand_gap), not chased yet.
  The event model and the settling run's d_osc take the fitted lag as one pole of the same total (pole + delay);
  only the linear loop takes the delay as a delay.
- **The random-jitter row read its worst N from N = 16's sources, scaled (mended; RV-13).** The worst scaled N other
  than 16 is now simulated at its own lock point (band, VCTRL, rail: its own ISF and .noise, about 105 s more a
  corner); the row reads each N's own figure where simulated, else its scaled one, and takes the largest. Own and
  scaled agree within 1% at every corner (model bench runs of 2026-12-23).
- **The loop bench started the model on the wrong side of a running PFD (fixed).** The clean-clone CI run of commit
  6233b4c read step_error_pct 153% at slow (4.5% tt, 2.3% fast): the aid handed over with FB lagging +9.9 ns, the
  running PFD kept pumping UP past half a period (VC rising; the phase came back +10.8, +10.7, +10.0, +9.2 ns), but
  the record pairs each REF edge with its nearest FB edge and read -9.16 ns, 0.84 ns from the wrap and so counted clear, and
  the model was started with FB leading and pumped DN. Fix: from the hand-over the transistor record is read as
  the PFD sees it (bench/model.py `pfd_phases`: the first value takes the sign of VC's move over that cycle, each
  later one is kept within half a period of the one before), and the model starts at the first cycle within
  +-9.5 ns of it: on that run's record, 4.3% from REF cycle 78 (the comparison rerun on the CI run's files).
- **Two bench runs stopped in the clean-clone CI run of commit 6233b4c (mended, not rerun in CI).** The band_msb
  fault's ring run at slow -40 C stopped twice with "timestep too small" on B0 (a bit line: a bare gate behind
  1 kOhm), so the fault read an error, not a miss; and the pump bench's fast sample 1 timed out in its oscillator
  path's lock search (char_lock_b3, 5 minutes, no log). Fix: each band line of the ring bench and the pump's
  oscillator-path deck carries 10 fF (the lines' wire and driver load). The fault's deck rerun by hand with it
  finished and read overlap_pct -26.9% (caught); the pump sample was not rerun, and the 10 fF did not cure it
  (the note above has its cause).
- **make test-model failed in a clean clone (fixed).** The model's tests gained ramp cases that run the pllmodel
  binary, but `make test` runs test-model before it builds the model: the first clean-clone CI run of commit 67ea345
  stopped there (14 of 82 failed, "build/model/pllmodel: not found"). Fix: test-model depends on the binary.
- **Two pump sweeps (fixed).** The model bench's characterisation had its own pump deck (13 transients of 46 ns, one a
  phase: 169 s at tt), beside the pump bench's one-transient sweep (25 phases in 30 s). Fix: the model takes the pump
  bench's own sweep (bench/pumpchar.py) at VMID and its held currents at W's ends (the slope there scaled by them).
- **The model's pump table carried the sweep's scatter past +-300 ps.** With every point of the 25 ps sweep, the
  model extends the table along a 25 ps end segment, whose slope scatters by several % (27.0 uA at tt against 25.9
  over 100 ps); the settling run's 2.7 ns excursion after the hand-over then read 7.6% against the transistors. Fix:
  the model's table takes the sweep's points at 25 ps steps within +-50 ps and 100 ps end segments: 3.8% on the same
  record (the model rerun on each table).
- **The extracted ring's operating point failed at ss -40 C (mended).** With pll_ring extracted, the ring bench at
  slow -40 C lost 12 of its 64 points (VCTRL = 0.75 V in bands 1 and 3-12): "Transient op failed, timestep too small,
  trouble with node b0" after gmin and source stepping. Cause: the band caps' bottom plates behind an off switch
  float at dc, and with the extracted devices (pre_layout=0, the kit's setting for drawn devices) the operating point
  with the ring's start kick no longer converged; the schematic, or the extraction with pre_layout=1, or either
  device group (source or inverters) as the schematic's line, converged (hand decks, build/ring_slow). Fix: 1 TOhm
  from every node to ground (`.option rshunt=1e12` in bench/ring.sp, as pllbench's decks already had). Set first
  in the deck's .control, it was lost at the first `reset` and the run failed again; as a netlist option it holds.
- **The drawn ring's first top-of-range bench would not settle (mended).** Its settling test compared PH's rises
  6..11 with 11..16 within 0.5%, and read -0.63% (-40 C) and -1.07% (125 C) at tt: the extracted ring's rail settles
  more slowly than the schematic's (11..16 read 0.2-0.5% above 36..41, a 46-period hand run). Fix: bench/ring_top.py
  reads fmax from rises 16..21 and the test from 11..16 against them (-0.15 / -0.28% at tt).
- **The first drawn ring had shields that cost 8 fF a node, then lost N3's output link (mended before it was
  simulated).** VSS shields 0.3 um either side of each node track took each node's extracted wiring from 30 to 38 fF
  (against 0.5-3.1 fF to the next node without them): removed. Removing the fixed caps then shortened slice 3's
  Metal4 bus, so the output stage's coupling cap lost N3: LVS found N3 split (28 nets against 27); the link now runs
  from inside slice 3's bus.
- **With the ring extracted, CI ran over its time and the model bench timed out (mended).** The clean-clone CI run of
  commit 4284a86 (the ring and pump as Magic extracts them) took 3118 s for the spec check alone, against 1928 s
  before the ring was drawn: every bench with the ring ran about twice as long (ring 600 against 300 s a run, loop
  1400 against 870, model 1200-1480 against 590-740), and at tt the random-jitter estimate's ISF transient passed its
  10 minutes (rows lock_time, bandwidth, phase_margin and drift_margin unread there). Cause: Magic lists each drawn
  finger as a device (the ring's source array alone is 54), and ngspice solves each one's internal nodes: 735
  equations against 534, and 6.36 against 3.76 s of analysis for the same 1493 time points of the ring deck at tt.
  Fix: `make extract` merges the parallel fingers of Magic's extraction (bench/merge_fingers.py; one line with m =
  their number, the junctions their mean) and signoff/pll.toml simulates that netlist (`extracted`, which signoff
  matches to the schematic); the ring bench at tt gave the same figures within 0.01 MHz (range_high 1181.48 against
  1181.49), and cp.toml and ring.toml still sign off on Magic's own extraction.
- **Start-up released the loop before the ring's current had settled (mended; RV-16).** The floor reference's two
  cascaded ~3 us poles (R_F C_F on VH, R_NF C_NF on VBNFF) were given a 16 us bias wait (BIAS_CYC = 800). The
  powerup bench (bench/powerup.py: VDD 0 to the corner's supply in 1 us, the wait counted from t = 0; schematics of
  pll_bias, pll_vi and pll_lf, the extracted ring in its slower view; `signoff sim signoff/pll.toml powerup --corner
  tt,slow,fast`, -40 and 125 C, 2026-12-24) read at the wait's end the V-to-I current -12.9 / -5.5% (tt -40 / 125
  C), -22.7 / -11.5% (slow), -5.3 / -1.6% (fast), and the ring -10.9 / -4.4, -19.7 / -9.4, -4.4 / -1.2% against
  settled (band 8 at the VMID preset; 301 against 375 MHz at slow -40 C), VBNFF 7-68 mV low; the current came
  within 0.5% for good at 19.4-41.1 us, the ring at 18.7-40.1 us, the slowest at slow -40 C (its tail's time
  constant 6.3 us: rhigh's R_NF is largest cold). A precharge during BIAS was not taken: pll_vi has no port that
  knows BIAS, and a self-timed one would sit in the floor's filter path. Mend: BIAS_CYC = 2500 (50 us; the settle
  timer's width now follows the longest wait, 12 bits), 8.9 us (1.4 of that time constant) beyond the slowest point's
  41.1 us. The same runs after it: settle_err_pct 0.019 / 0.002 (tt), 0.121 / 0.017 (slow), 0.001 / 0.003 (fast)
  against the row powerup_settle's 0.5 (slow -40 C: current -0.121%, ring -0.106%). Every cold start takes 34 us
  longer (logic bench: lock flag at 80.9-86.3 us over N = 10..16); the flow of pll_ctrl: 36,595 um2 (2,620 cells;
  36,183 and 2,595 in the flow run of commit 27857f1), setup +0.597 ns, hold +0.050 ns, 0 route violations.
- **CI grew from 42.5-49.1 to 59.7 minutes with the two views and the settled windows (not mended).** The
  clean-clone run of commit 73d11ee (8 cores, 437 CPU-minutes) took 2571 s for the PLL's spec check and 866 s for
  its faults (1782 and 660 s for commit edd2986). Its bench runs by wall time: the ring bench 609-646 s a run (two
  ngspice runs at once, the faster view's table beside the slower's, each point run until settled; about 270 s alone
  at tt), the pump 80-189 s a run over its 63 runs (two sweeps at once), the model 733-1182 s, the loop 1067-1139 s;
  the load stood at 11-13 on 8 cores through the pump's samples. The band_msb fault reruns the ring bench at every
  corner. Fix owed, with CI's time (the next work): the ring table's start from N1 alone (the model's table settles
  within 6-8 ns from it, against 20-25 ns from the ring bench's start), the faster view's sweep at nominal devices
  only, and faults aimed at shorter benches.
- **A mismatch sample's crossing was read before the pump's bias had settled (mended).** From commit 8594529 a
  sample swept +-100 ps after two warm-up cycles, so its crossing fell in the 6th or 7th REF cycle of the deck. From
  the operating point (the pump's switches off) the pump's bias reaches its switching average only over about ten
  cycles: IB_CP ends 23 mV lower and the mirrors' gates 10-20 mV off. In a hand deck at slow (nominal devices,
  2026-12-25), the net charge at zero phase was 0.070 fC under its settled value in the 7th cycle and 0.006 fC in the
  13th, against 0.0305 fC a ps of slope. The samples therefore read 1-2 ps high at slow. Against the clean-clone CI
  run of commit b7db9f3, a bench run of commit 830f1f2 (`signoff sim signoff/pll.toml pump --corner slow`) reads
  sample 1 at 24.10 ps, not 25.14, sample 4 at 44.92, not 45.53, and the worst at 64.64, not 65.17. The error was
  pessimistic, so no row was met by it. The full sweep (the nominal runs, the model's table) reads its crossing in
  the 11th and 12th cycles, about 0.4 ps from settled. Fix: pumpchar.zero_sweep runs nine warm-up cycles, so the
  first window's 0 and 25 ps points fall in the same cycles as the full sweep's (tests/test_pumpchar.py). It reads
  the nominal pump at slow within 0.2 ps of the full sweep (20.56 / 17.90 against 20.76 / 18.06 ps, slower / faster
  view, hand run) and the cp bench at fast within 0.3 ps (-63.84 against -63.60 ps at 125 C, 0.35 V; `signoff sim
  signoff/cp.toml cp --corner fast`, 2026-12-25, against the CI run of commit b7db9f3).
- **The circuit fault that must move a row of the model had been aimed at a pump row (fixed).** Commit 8594529 aimed
  the mirror_ratio fault (the pump's current doubled) at the pump bench's own row pump_icp in place of the model
  bench's bandwidth, to spare CI the model bench's three reruns. The specification asks for two circuit faults of
  which one must move a row of the model; with band_msb on band_overlap (the ring bench), none did. Fix: mirror_ratio
  fails spec:bandwidth again (signoff/pll.toml, the patch's header); pump_icp stays an own row. CI's faults take the
  model bench's time again (the CI-time note below). Later (commit fe0a175) the fault plants a quarter of the pump's
  current and fails the model's random-jitter row, the slow corner's alone, so that signoff reruns the model bench
  once: the loop's crossover falls to 0.56-0.65 MHz and the oscillator path's noise lifts rj_ps to 19.3 ps at slow
  (patched copy, `signoff sim ... model --corner slow`, 2026-12-25). Twice the current, as before, widens the loop,
  which by the same shaping would lower the estimate (not run).
- **The pulse limit raised the loop's gain at every corner by 4-5% (found, not mended).** The clean-clone CI run of
  commit 06d071c (2026-12-25) read the bandwidth at slow 1.64-1.94 MHz (1.941 at N = 10, 3% under the 2 MHz
  limit) and the phase margin 56.5 deg (1.5 deg over 55), against 1.56-1.85 MHz and 57.4 deg in the CI run of
  commit 73d11ee. The model agrees with its hand figure (N = 10 at slow: 1.929 MHz by hand, 1.941 in the model), so
  the cause lies in what the model was given. The pump's slope over +-150 ps at VMID, trim 4, rose from 26.4 to
  27.8 uA at slow (30.0 to 31.6 at tt, 35.1 to 36.5 at fast), while the held current stayed at 22.7 uA. Hand runs
  of the model's sweep deck at slow (the extracted pump, slower view, 2026-12-25) gave 26.37 uA with pll_pfd of
  commit 50a4293, 27.35 with the limit's cell and LIM low, and 27.81 with LIM high, as the deck runs it. The cell's
  NOR output stage (its 16 um series PMOS) and the timer's gates on BU and BD raise the charge of short pulses near
  zero. The pump bench's slope, fit beyond +-100 ps, moved only 0.7% (23.45 to 23.62 uA). Every row is still met.
  The loop is re-centred with RV-19's phase margin of 60 deg (Icp R, C1/C2 and the zero's place), the work after
  this (pending bandwidth_margin_slow).
- **The pump's mismatch samples read higher, 64.6 against 46.2 ps at slow, with no change in the pump (explained).**
  From commit 67cc934 the worst of the 20 samples at slow read 65.2 ps (CI run of commit b7db9f3) and 64.6 ps (CI
  run of commit 06d071c), against 46.2 ps in the CI run of commit 73d11ee; tt 36.0 against 24.1 ps. The PFD's pulse
  limit added devices to the netlist, and a sample's mismatch draws follow the netlist, so the 20 samples are other
  dies. The pump bench of commit 06d071c at slow with pll_pfd of commit 50a4293 (a hand run, `signoff sim ... pump
  --corner slow` in a scratch clone, 2026-12-25) read 2.1-50.1 ps, mean 20.9 ps, against 2.8-64.6, mean 24.9 ps
  with the limit. No sample read near its counterpart (sample 12: 2.1 against 44.9 ps), so the draws differ, and the
  means differ by less than one standard error of their difference (about 4.8 ps). The worst of 20 moves with the
  draws. The row's margin is 35 ps.
- **The logic's boot burst was an analog waveform, and took a third of the refloss bench's time (found with CI's
  time, 2026-12-25).** The whole-transistor decks (pllbench.core_deck) fed the logic's reset, write, configuration
  and boot burst (576 short pulses up to 35 ns that run the logic on to LOCKED) as analog PWL sources and B-sources
  into the adc bridges in front of d_cosim, so the analog solver stepped through every edge: the refloss probe held
  14127 time points in 100 ns against 5681 for the locked bench's (a burst of 3 ns). Fix: the logic's stimulus is a
  d_source vector file and d_lut selects (boot, or run and the clock) take REF and FB from their adc bridges; refloss
  at tt 1009 -> 680 CPU-s and 599 -> 403 s alone (`signoff sim`, 2026-12-25). A pitfall on the way: d_source reads
  each row 0.1 ns ahead and stalls for good, with no error, on a row at 0.1 ns; the first try's logic took neither
  reset nor write. Every edge now comes 10 ps after its nominal time, and the stimulus refuses a row at 0.1 ns or
  earlier. The runs' time base moved 11 ps: refloss's side figures by one last digit, the locked bench's phase
  errors by up to 0.7 ps (the linear crossing reading's own 0.5 ps at 20 ps steps); no row's figure moved.
- **Dropping a kit cell from a mismatch deck draws another die (found with CI's time, 2026-12-25).** The pump's
  crossing and ripple decks drove nine static control lines through kit buffers (36 of about 243 devices); levels
  through 1 kOhm do the same job, but ngspice draws every agauss() of the kit's MOS subcircuit in every .if branch
  (24 draws a device, 96 a sg13g2_buf_1), so leaving the buffers out shifted every later device's draw: tt sample
  1's crossing read -6.9 against 12.5 ps. Fix: each buffer left out is replaced by a subcircuit that makes its 96
  draws and simulates nothing (pumpchar.fixture's levels); the pump's operating point then matches the buffered
  deck's to 1e-12 V and the samples' crossings within 0.02 ps.
- **The ripple's A1 is not settled at the ripple deck's 8 REF cycles (found, not mended; pending spur_settle).**
  Read over the last four cycles of a 16-cycle run of the same deck, A1 moved 56.81 -> 55.06 and 59.62 -> 61.37 uV
  (tt, samples 1 and 2) and 47.68 -> 49.44 and 52.89 -> 55.13 uV (slow): ref_spur reads up to 0.4 dB off (the worst
  -67.2 dBc against -35). The drift at cycle 8 is still 0.9-1.3 mV/us and falls to -0.2..-0.4 by cycle 16: the
  pump's bias settling from its operating point, the drift the crossing decks' nine warm-up cycles absorb. Fix owed:
  12-16 warm-up cycles before the window, with a settling test printed beside A1 (hand runs, 2026-12-25).
- **The loop bench's table knew VMID of its search's bands alone, and a band asked later had nothing to start from
  (found by the clean-clone CI run of commit b00d11f, 2026-12-25).** With CI's time the loop bench read at VMID
  only the bands that the logic's search for N = 16 visits (search_mid), where the whole table's first step had read
  every band there. At fast the model's sweep at N = 16 went to band 0, outside the table of bands 2, 3, 4 and 8;
  the table runs such a band's curve from its VMID period, had none, and the bench failed (spe_loop, lock_corners,
  lock_held and model_agreement without a value at fast; tt and slow, on which the change had been run, never left
  their table). Fix: a band asked later without a VMID reading is read there first, from the nearest band read
  (mid_read, the search's own reading), then its curve runs; a test asks the table for such a band.
- **CI's time against the issue's 30 minutes and 180 CPU-minutes (not met).** The clean-clone CI run of commit
  06d071c took 57.6 minutes and 383.5 CPU-minutes: each bench ran more than its rows read. The model bench's
  oscillator table ran all 16 bands though the searches visit 8 to 12; the loop bench ran the model bench's whole
  characterisation for one start; the mirror_ratio fault, aimed at the bandwidth row, reran the model bench at three
  corners; the divider and ring benches ran points no row read. Fix, in part (docs/attempts/ci_time-1.md): the
  table of the bands the searches visit, the loop's of N = 16's alone (DR-10), the fault aimed at the slow corner's
  random-jitter row, the divider and ring benches cut to their rows: the CI run of commit 081b4a7 took 43.0 minutes
  and 286.5 CPU-minutes. Second attempt (docs/attempts/ci_time-2.md): the logic's stimulus as a digital vector
  file, the pump samples' static lines as levels, the ring's points by alter from one operating point, the jitter
  estimate at its rows' corner alone with its ISF in three decks side by side, the loop's search read band by band:
  the CI run of commit d72314c took 29.7 minutes and 214.1 CPU-minutes, by step and by bench in the README's test
  section. Third attempt (docs/attempts/ci_time-3.md): a sample's lock point from shorter reads and an early
  decision on the next band, the settling run at d_osc's own step limit, the divider's speed sweep at 20 steps a
  period: the CI run of commit 6d4735f took 28.1 minutes and 202.8 CPU-minutes. The wall time met; the CPU time not,
  after three attempts: the whole-transistor benches and the ring's two views are what their rows ask for, the
  loop and model benches each characterise the corner in their own command, and the pump's samples each search
  their lock band afresh.
- **A 500 ps step ceiling moved the settling run's FB edges (tried for CI's time, 2026-12-25, fast).** ngspice's
  ceiling there was the 100 ps print step, and two thirds of the run's time points sat on it between REF edges; at
  500 ps the start phase read 924.6 against 999.7 ps, the lock 2.06 against 1.80 us, and the phase differed by up
  to 18 ns during the pull-in. Cause (read from d_osc's source; the run agrees): d_osc is called at the analog
  time points and schedules each edge from a call at least 3/4 of a half period after the edge before; a longer
  step misses the edge and delays it. Fix: the behavioural decks' ceiling is a quarter of a half period at 1 GHz,
  125 ps (pllbench.BEHAV_TMAX). Also tried on the same deck and dropped: `set xtrtol=7` (14% fewer points, but the
  locked phase scattered +-3.5 ps a cycle where it had been steady, and the settling slope moved 0.96 ps/us) and
  the KLU solver (no faster: 304 against 298 CPU-s at tt).
