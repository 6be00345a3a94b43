#include "table.h"

#include <algorithm>

static double segment(const std::vector<double>& x, const std::vector<double>& y, size_t i, double v) {
  return y[i] + (y[i + 1] - y[i]) * (v - x[i]) / (x[i + 1] - x[i]);
}

static size_t find(const std::vector<double>& x, double v) {
  size_t i = std::upper_bound(x.begin(), x.end(), v) - x.begin();   // x[i-1] <= v < x[i]
  if (i == 0) return 0;
  return std::min(i - 1, x.size() - 2);
}

double interp_flat(const std::vector<double>& x, const std::vector<double>& y, double v) {
  if (x.size() == 1 || v <= x.front()) return y.front();
  if (v >= x.back()) return y.back();
  return segment(x, y, find(x, v), v);
}

double interp_extend(const std::vector<double>& x, const std::vector<double>& y, double v) {
  if (x.size() == 1) return y.front();
  return segment(x, y, find(x, v), v);
}
