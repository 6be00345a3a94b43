// The loop filter: C1 on VC, R from VC to VCTRL, C2 on VCTRL; the lock aid's current into VC, the pump's into
// VCTRL; the preset ties both nodes to a tap voltage through tap_r each. With x = (VC, VCTRL):
//
//     C1 dVC/dt    = i_vc   + (VCTRL - VC)/R + (Vtap - VC)/Rt        (the last term only while tied)
//     C2 dVCTRL/dt = i_ctrl - (VCTRL - VC)/R + (Vtap - VCTRL)/Rt
//
// i.e. dx/dt = A x + b with A and b constant while the currents are. Its exact solution over h is
//     x(h) = e^(A h) x(0) + h phi1(A h) b,     phi1(z) = (e^z - 1)/z,
// with both matrix functions from Sylvester's formula on A's two real eigenvalues (an RC network's). Without the
// tie one eigenvalue is 0 (charge is conserved), which phi1 takes without dividing by A. The nodes are held in
// [0, VDD] after each step: the pumps lose their current at the rails.
#pragma once

struct Filter {
  double r, c1, c2, vdd;
  double vc = 0, vctrl = 0;
  Filter(double r_, double c1_, double c2_, double vdd_) : r(r_), c1(c1_), c2(c2_), vdd(vdd_) {}
  // advance by h (s) with constant currents; tie: both nodes to vtap through rt each
  void step(double h, double i_vc, double i_ctrl, bool tie, double vtap, double rt);
};
