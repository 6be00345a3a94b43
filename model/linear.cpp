#include "linear.h"

#include <cmath>

static const double PI = 3.14159265358979323846;

double LoopGain::mag(double f) const {
  double w = 2 * PI * f, ct = c1 + c2, tp = r * c1 * c2 / ct;
  double z = std::sqrt(1 + w * w * r * r * c1 * c1) / (w * ct * std::sqrt(1 + w * w * tp * tp));
  return icp / (2 * PI) * z * 2 * PI * kvco / (n * w) / std::sqrt(1 + w * w * tau_p * tau_p);   // delays: |1|
}

double LoopGain::phase_deg(double f) const {
  double w = 2 * PI * f, ct = c1 + c2, tp = r * c1 * c2 / ct;
  double ph = -PI + std::atan(w * r * c1) - std::atan(w * tp) - w * (0.5 * t_ref + tau) - std::atan(w * tau_p) -
              w * tau_d;
  return ph * 180 / PI;
}

double LoopGain::crossover() const {
  double lo = 1.0, hi = 1e12;                  // |G| > 1 at 1 Hz and < 1 at 1 THz for any loop of this kind
  for (int i = 0; i < 200; ++i) {
    double m = std::sqrt(lo * hi);
    if (mag(m) > 1) lo = m;
    else hi = m;
  }
  return std::sqrt(lo * hi);
}

double LoopGain::margin_deg() const { return 180 + phase_deg(crossover()); }
