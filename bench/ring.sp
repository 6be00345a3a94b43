* ring: the oscillator side (pll_bias, pll_vi, pll_ring, pll_buf, with pll_div23 as load), the circuit alone
* bench/ring.py and bench/ring_top.py add the control, which sets VC, VDD, VDDR and the band lines VB0..VB3 by
* alter for each point (code: the band, vc: VCTRL, vdds: the supply, their values before it);
* signoff supplies models, .temp, .param vdd and the cells. I_vi = 48/13 * IREF_CP (pll_vi: XMCP is 13/12 of one of
* MPD's eight units at 2 I_vi), read through VIREF.
.param code=0 vc=0.575 vdds={vdd}
* supplies: VDDR feeds ring and buffer alone, so its current is their power
VDD  VDD  0 {vdds}
VDDR VDDR 0 {vdds}
* control voltage and band bits (static levels through 1 kOhm)
VC  VCTRL 0 {vc}
VB0 B0S 0 {vdds*(floor(code/1)%2)}
VB1 B1S 0 {vdds*(floor(code/2)%2)}
VB2 B2S 0 {vdds*(floor(code/4)%2)}
VB3 B3S 0 {vdds*(floor(code/8)%2)}
RB0 B0S B0 1k
RB1 B1S B1 1k
RB2 B2S B2 1k
RB3 B3S B3 1k
* the band lines' wire and driver load (10 fF each): without it a bit line is a bare gate behind 1 kOhm, and the
* band_msb fault's run at slow -40 C stopped twice with 'timestep too small' on B0 (clean-clone CI of commit 6233b4c)
CB0 B0 0 10f
CB1 B1 0 10f
CB2 B2 0 10f
CB3 B3 0 10f
XBIAS IB_VI IB_CP VLO VMID VHI VDD 0 pll_bias
XVI VCTRL IB_VI VBP VBN IREF_CP VDD 0 pll_vi
XR VBP VBN B0 B1 B2 B3 PH VDDR 0 pll_ring
XBUF PH CLKOUT CKD VDDR 0 pll_buf
XDIV CKD MC CK23 VDD 0 pll_div23
VMC MC 0 0
* loads: 100 fF on CLKOUT; IB_CP into a PMOS diode; IREF_CP through a 0 V meter into the pump's NMOS diode
CL CLKOUT 0 100f
XLCP IB_CP IB_CP VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
VIREF IREF_CP IRD 0
XLIR IRD IRD 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* temperature check for the drift's other end: isolated from the circuit, on its own source
VTC TCN 0 1
RTC TCN 0 1k tc1=1e-3
BTC TEMPN 0 V=temper
* start kick: one ring node held low at the operating point, then released (the ring starts in its own mode and
* settles in 12-17 periods from rise 1; with three nodes held apart it took 14-29, tt, slower view, 2026-12-24)
.ic v(xr.n1)=0
* rshunt: 1 TOhm from every node to ground (1 pA a volt, against the tens of uA the deck reads): the band caps'
* bottom plates behind an off switch float at dc, and with the extracted ring's devices (pre_layout=0) the operating
* point at ss -40 C, VCTRL = 0.75 V failed by gmin and source stepping in 12 of 64 runs (docs/failures.md); as a
* netlist option, so that every reset keeps it (set in .control, it was lost)
.option rshunt=1e12
.end
