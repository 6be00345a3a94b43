// The PFD's pump: the net charge per REF cycle into VCTRL at phase error p (s, REF leading FB positive),
// VCTRL v and trim t is
//     q(p, v, t) = pump_charge(p) * icp(v) / icp(VMID) * trim_gain[t]
// (pump_charge measured at VMID and trim 4, linear between its points and extended with the end slopes; icp
// the pump's slope against VCTRL, flat outside its table). The lock aid's current scales with the same mirror.
#pragma once
#include <utility>
#include <vector>

#include "params.h"

struct Pump {
  const Params& p;
  explicit Pump(const Params& p_) : p(p_) {}
  double icp_table(double v) const;                 // slope at trim 4 (A)
  double icp(double v, int trim) const;             // slope at trim t (A): the gain of the linear analysis
  double charge(double phase, double v, int trim) const;   // net charge per REF cycle (C)
  double is_up(double v) const;                     // lock-aid current into VC (A)
  double is_dn(double v) const;                     // lock-aid current out of VC (A)
};

// The tri-state PFD ahead of the pump. The first edge sets its flop and the pump starts pfd_delay later at its
// slope current (icp(v, t) into or out of VCTRL); the other edge completes the phase error p = t_FB - t_REF, whose
// net charge q(p, v, t) is then known: what the first part did not deliver is delivered over the reset pulse
// (pfd_reset), after which the pump is off. An edge during the reset pulse is lost, as in the circuit (its flops
// are held in reset). Held (PRE or pfd_hold), the flops are reset and the pump stops.
struct Pfd {
  int state = 0;                      // 0: both flops reset; +1: UP set (REF first); -1: DN set (FB first)
  double t_first = 0, i_first = 0;
  double reset_until = -1;            // the flops are in reset until then
  using Events = std::vector<std::pair<double, double>>;   // (time, pump current into VCTRL from then on)
  void edge(bool is_ref, double t, double v, int trim, const Pump& pump, Events& out);
  void reset(double t, const Params& p, Events& out);
};
