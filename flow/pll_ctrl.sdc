# pll_ctrl: clocks, crossings, ports and derate (OpenROAD flow, flow/config.mk; ns, pF).
#
# Three clocks, as pll_ctrl.sv's header builds them: REF (the sequencer, windows, the aid's decisions, every output),
# FB (the divided oscillator: the aid's FB counter and the free-running Gray-coded edge counter) and the host's
# write strobe cfg_we (the register block). No path joins two of them but through a synchroniser or a held-value
# copy, listed below, and the REF watchdog's override (pll_wd's `lost`, an FB flop, gated into eight output bits).

current_design pll_ctrl

# ---- clocks ---------------------------------------------------------------------------------------------------------
# REF: the PLL's 50 MHz reference, the main clock. Its falling edge launches pfd_hold (pll_seq), half a period.
set ref_period 20.0
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# FB: the fastest FB the logic must count is the ring's clamped top over the least N: 1.95 GHz / 10 = 195 MHz
# (fast corner, -40 C: the V-to-I clamp, ring bench), reached during acquisition with VCTRL at the rail. 5.0 ns
# (200 MHz) holds it with 2.5% to spare, the figure pll_cnt's counter width is sized to. pll_swallow drives FB
# high for 4 to 8 divider-input periods of N: at N = 10 the shortest high time is 4/10 of the period, taken as the
# waveform for the pulse-width checks (the logic uses FB's rising edge alone).
set fb_period 5.0
create_clock -name fb_clk -period $fb_period -waveform [list 0.0 [expr {0.4 * $fb_period}]] [get_ports fb_clk]

# The host's register strobe: each rising edge of cfg_we loads every cfg_ field. Writes are at least 4 REF periods
# apart (pll_ctrl.sv: the held-value handshake), so the strobe is timed as an 80 ns clock.
set we_period [expr {4 * $ref_period}]
create_clock -name cfg_we -period $we_period [get_ports cfg_we]

# Jitter and margin: 0.2 ns on setup, 0.05 ns on hold, every clock.
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ---- crossings --------------------------------------------------------------------------------------------------------
# Every path between two of the clocks ends in a synchroniser or a held-value copy; each keeps a bound on its data
# path (clock latency ignored) in place of the meaningless edge-to-edge check, and no hold check.
#
# FB -> REF: the Gray-coded FB count (pll_cnt: gray_fb -> gs1, two flops), the aid's done toggle (pll_fc:
# done_fb -> fd) and its acknowledge (go_fb[2] -> ak), and the watchdog's flag (pll_wd: lost -> ls, two flops, the
# sequencer's lost_ref), each into two REF flops; no other REF flop reads the flag (RV-17). Half an FB period,
# 2.5 ns, bounds them: the Gray word's bits then arrive within 2.5 ns of one another, so a REF sample sees at most
# one bit moving, and pll_cnt's reading of a stopped REF from the step between two samples keeps its margins
# (pll_cnt's header: each crossing's bits within 2.8 ns of one another with the trees' skews and the aperture).
set xing_max [expr {0.5 * $fb_period}]
set_max_delay -ignore_clock_latency -from [get_clocks fb_clk] -to [get_clocks ref_clk] $xing_max
# no hold check on a synchronised crossing: the two flops take either value
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]
# REF -> FB: the aid's round toggle go into two FB flops (pll_fc: go -> go_fb); the watchdog's Gray-coded REF count
# (pll_wd: rg, launched at REF's falling edge -> rs0, rs1), sampled by FB as pll_cnt's word is by REF: its bits must
# arrive within 2.5 ns of each other for pll_cnt's margins (the watchdog's own samples of a stop), and in lock
# within the 10 ns between rg's change and the FB edge that samples it; and the sequencer's acknowledge of a lost
# REF (pll_seq: lost_ack -> as, two flops). The same 2.5 ns bounds them all (a bound from a clock takes both of its
# launching edges).
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb_clk] $xing_max
# no hold check on a synchronised crossing: the two flops take either value
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb_clk]
# cfg_we -> REF: the write toggle wr_tog into two REF flops (wr_sync), and the held registers r_* copied into s_*
# at the toggle's detected edge, two REF periods after it lands (a handshake of a held value). One REF period
# bounds both, so the registers are still before the copy.
set_max_delay -ignore_clock_latency -from [get_clocks cfg_we] -to [get_clocks ref_clk] $ref_period
# no hold check on the toggle's synchroniser or the held-value copy
set_false_path -hold -from [get_clocks cfg_we] -to [get_clocks ref_clk]

# ---- ports ----------------------------------------------------------------------------------------------------------
# Inputs are driven as by a 4x buffer; outputs drive 10 fF (the kit's sg13g2_buf_1 inputs and their wires to the
# analog core, or the host).
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# rst_n: asynchronous, active low; it clears the register block and the first flops of each domain's release
# synchroniser directly, and is released through two flops in REF and FB. It keeps a bound of one FB period to its
# asynchronous pins, and no removal (hold) check. (The input delay gives it a clock, as the timer wants of every
# input; the bound below, which ignores clock latency, replaces its checks.)
set_input_delay -clock ref_clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] $fb_period
# no removal check on the asynchronous reset: each domain releases it through its own two-flop synchroniser
set_false_path -hold -from [get_ports rst_n]

# The host's register fields, sampled at cfg_we's rising edge: valid from half a strobe period before it (the
# strobe's falling edge) and held 2 ns after it.
set cfg_inputs [get_ports {cfg_ndiv* cfg_band* cfg_band_ovr cfg_trim* cfg_trim_ovr cfg_aid_en cfg_direct}]
set_input_delay -clock cfg_we -max [expr {0.5 * $we_period}] $cfg_inputs
set_input_delay -clock cfg_we -min 2.0 $cfg_inputs

# Outputs: every output is a REF flop (pfd_hold on the falling edge); the analog core and the host see each settled
# 5 ns before the next REF rising edge (pfd_hold: the PFD's HOLD released before its first REF edge).
set out_max 5.0
set_output_delay -clock ref_clk -max $out_max [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]

# The REF watchdog's override (pll_ctrl.sv's header, pll_wd): `lost`, an FB flop, gated into fcup, fcdn, pre,
# pfd_hold, lock, lol and mon. It is asynchronous to REF by design: it rises at an FB edge, while REF stands or up
# to about 2 FB periods and half a REF period after REF is back (RV-17), and falls only once the sequencer's LOST
# state drives the same values; no REF flop reads it but the watchdog's synchroniser, so no REF edge need see it
# settled, and REF's output delay says nothing of it. Its own bound: the override reaches the pins within one FB
# period of `lost`'s FB edge, the watchdog's own resolution. A max delay to a port counts the port's output delay
# in the path, so the figure is one FB period beyond it. (Only `lost` goes from FB to an output; a bound to ports
# outranks the clock-to-clock one above.) No hold check: an output takes the forced value whenever `lost` rises
# (its gate's other input, a REF flop, may move at that instant too: pll_ctrl.sv's header), and the FB -> REF false
# hold path above covers it.
set override_ports [get_ports {fcup fcdn pre[*] pfd_hold lock lol mon}]
set_max_delay -ignore_clock_latency -from [get_clocks fb_clk] -to $override_ports [expr {$fb_period + $out_max}]

# ---- derate -------------------------------------------------------------------------------------------------------
# 5% on every cell and net delay, late and early, for the sign-off reading at the slow and fast corners.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
