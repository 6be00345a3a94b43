#include "filter.h"

#include <algorithm>
#include <cmath>

namespace {

// f(A) for a 2x2 matrix with real eigenvalues l1, l2, by Sylvester's formula.
struct M2 { double a, b, c, d; };

template <class F>
M2 matfun(const M2& A, F f) {
  double tr = A.a + A.d, det = A.a * A.d - A.b * A.c;
  double disc = std::max(0.25 * tr * tr - det, 0.0);
  double s = std::sqrt(disc);
  double l1 = 0.5 * tr + s, l2 = 0.5 * tr - s;
  if (s < 1e-12 * (std::fabs(tr) + 1.0)) {           // equal eigenvalues: f(l) I + f'(l) (A - l I)
    double l = 0.5 * tr, dl = 1e-6 * (std::fabs(l) + 1.0);
    double f0 = f(l), f1 = (f(l + dl) - f(l - dl)) / (2 * dl);
    return {f0 + f1 * (A.a - l), f1 * A.b, f1 * A.c, f0 + f1 * (A.d - l)};
  }
  double f1 = f(l1), f2 = f(l2), k1 = f1 / (l1 - l2), k2 = f2 / (l2 - l1);
  // k1 (A - l2 I) + k2 (A - l1 I)
  return {k1 * (A.a - l2) + k2 * (A.a - l1), (k1 + k2) * A.b, (k1 + k2) * A.c, k1 * (A.d - l2) + k2 * (A.d - l1)};
}

}  // namespace

void Filter::step(double h, double i_vc, double i_ctrl, bool tie, double vtap, double rt) {
  if (h <= 0) return;
  double g = 1.0 / r, gt = tie ? 1.0 / rt : 0.0;
  M2 A{-(g + gt) / c1, g / c1, g / c2, -(g + gt) / c2};
  double b1 = (i_vc + gt * vtap) / c1, b2 = (i_ctrl + gt * vtap) / c2;
  M2 E = matfun(A, [h](double l) { return std::exp(l * h); });
  M2 P = matfun(A, [h](double l) { return std::fabs(l * h) < 1e-9 ? h * (1 + 0.5 * l * h) : std::expm1(l * h) / l; });
  double x1 = E.a * vc + E.b * vctrl + P.a * b1 + P.b * b2;
  double x2 = E.c * vc + E.d * vctrl + P.c * b1 + P.d * b2;
  vc = std::clamp(x1, 0.0, vdd);
  vctrl = std::clamp(x2, 0.0, vdd);
}
