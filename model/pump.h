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
// The pulse limit (RV-10, with the logic's lock high): PFD_LIMIT after the pump started, a pulse still on is cut
// (limit()) and its flop stays set; the other edge then resets both with no further charge, so the net charge
// saturates at icp PFD_LIMIT with its sign. Lock falling with the pulse cut turns the pump on again (unlimit()),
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

// The limit's length: the pump's on-time of a cut pulse, charge over Icp of UP or DN held with LIM high (pll_pfd
// with the drawn pump at its slower view, VCTRL held at 0.6 V, tt: 114 fC at 26.5 uA, output pulse 4.25-4.35 ns;
// 3.25-3.6 ns at fast, 5.55-5.9 ns at slow over -40..125 C). The typical figure: the logic bench is cycle-based and
// the limit acts only on a pulse that no locked loop makes (a reference lost in lock).
constexpr double PFD_LIMIT = 4.3e-9;
