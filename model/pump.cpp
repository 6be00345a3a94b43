#include "pump.h"

#include "table.h"

double Pump::icp_table(double v) const { return interp_flat(p.pump_v, p.pump_icp, v); }

double Pump::icp(double v, int trim) const { return icp_table(v) * p.trim_gain[trim & 7]; }

double Pump::charge(double phase, double v, int trim) const {
  return interp_extend(p.pump_phase, p.pump_charge, phase) * icp_table(v) / icp_table(p.tap[1]) *
         p.trim_gain[trim & 7];
}

double Pump::is_up(double v) const { return p.is_up * icp_table(v) / icp_table(p.tap[1]); }
double Pump::is_dn(double v) const { return p.is_dn * icp_table(v) / icp_table(p.tap[1]); }

void Pfd::edge(bool is_ref, double t, double v, int trim, const Pump& pump, Events& out) {
  const Params& p = pump.p;
  if (t < reset_until) return;
  if (state == 0) {
    state = is_ref ? +1 : -1;
    t_first = t;
    i_first = state * pump.icp(v, trim);
    ++pulse;
    limited = false;
    out.push_back({t + p.pfd_delay, i_first});
  } else if ((state > 0) == is_ref) {
    // a second edge of the input that already set its flop: nothing changes
  } else if (limited) {
    // the pulse was cut: both flops reset with the pump off, no further charge
    reset_until = t + p.pfd_reset;
    state = 0;
    limited = false;
  } else {
    double phase = is_ref ? t_first - t : t - t_first;       // t_FB - t_REF
    double q = pump.charge(phase, v, trim);
    double done = i_first * (t - t_first);
    out.push_back({t + p.pfd_delay, (q - done) / p.pfd_reset});
    out.push_back({t + p.pfd_delay + p.pfd_reset, 0.0});
    reset_until = t + p.pfd_reset;
    state = 0;
  }
}

void Pfd::limit(long id, double t, Events& out) {
  if (state == 0 || id != pulse || limited) return;    // the pulse it was armed for ended, or is cut already
  limited = true;
  out.push_back({t, 0.0});
}

void Pfd::unlimit(double t, const Params& p, Events& out) {
  if (state == 0 || !limited) return;
  limited = false;
  out.push_back({t + p.pfd_delay, i_first});
}

void Pfd::reset(double t, const Params& p, Events& out) {
  if (state != 0) out.push_back({t + p.pfd_delay, 0.0});
  state = 0;
  limited = false;
}
