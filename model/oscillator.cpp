#include "oscillator.h"

#include "table.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

double Oscillator::freq(double v, int band) const {
  if (!p.osc_have.at(band))
    throw std::runtime_error("band " + std::to_string(band) + " is not in the oscillator table (osc_partial)");
  return interp_flat(p.osc_v, p.osc_f.at(band), v);
}

double Oscillator::kvco(double v, int band) const {
  // half a millivolt either side: inside one segment the exact slope, at a point the mean of its two segments
  const double dv = 0.5e-3;
  return (freq(v + dv, band) - freq(v - dv, band)) / (2 * dv);
}

bool Oscillator::lock_point(double f, int band, double& v) const {
  double lo = p.osc_v.front(), hi = p.osc_v.back();
  double flo = freq(lo, band), fhi = freq(hi, band);
  if (f < std::min(flo, fhi) || f > std::max(flo, fhi)) return false;
  bool rising = fhi >= flo;
  for (int i = 0; i < 100; ++i) {
    double m = 0.5 * (lo + hi);
    if ((freq(m, band) < f) == rising) lo = m;
    else hi = m;
  }
  v = 0.5 * (lo + hi);
  return true;
}

double lag_step(double x0, double u0, double u1, double dt, double tau) {
  if (!(tau > 0)) return u1;                         // no lag: the ring follows VCTRL
  if (!(dt > 0)) return x0;
  double k = (u1 - u0) / dt;
  return u1 - k * tau + (x0 - u0 + k * tau) * std::exp(-dt / tau);
}
