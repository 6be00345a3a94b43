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
// The pulse limit (RV-10, with the logic's lock high): pfd_limit after the pump started, a pulse still on is cut
// (limit()) and its flop stays set; the other edge then resets both with no further charge, so the net charge
// saturates at icp pfd_limit with its sign. Lock falling with the pulse cut turns the pump on again (unlimit()),
// as KILL falls in the circuit.
struct Pfd {
  int state = 0;                      // 0: both flops reset; +1: UP set (REF first); -1: DN set (FB first)
  double t_first = 0, i_first = 0;
  double reset_until = -1;            // the flops are in reset until then
  long pulse = 0;                     // count of pulses begun: a limit event names the pulse it was armed for
  bool limited = false;               // the pulse on now was cut by the limit
  using Events = std::vector<std::pair<double, double>>;   // (time, pump current into VCTRL from then on)
  void edge(bool is_ref, double t, double v, int trim, const Pump& pump, Events& out);
  void limit(long id, double t, Events& out);
  void unlimit(double t, const Params& p, Events& out);
  void reset(double t, const Params& p, Events& out);
};
// The limit's length pfd_limit is the parameter file's (the model bench: the mean width at VDD/2 of UP and of DN
// held with LIM high, bench/pumpchar.py's pulse_limit); the pump's on-time of a cut pulse, its charge over Icp, is
// within a few per cent of it (hand runs of the pump bench's fixture, the drawn pump in its slower view, tt,
// 2026-12-24: 114 fC at 26.5 uA, 4.30 ns, against an output pulse of 4.25-4.35 ns).
