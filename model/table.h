// Linear interpolation in a table with ascending x.
#pragma once
#include <vector>

// y(v), linear between points; outside the table held at the end values (flat).
double interp_flat(const std::vector<double>& x, const std::vector<double>& y, double v);
// y(v), linear between points; outside the table extended with the end segment's slope.
double interp_extend(const std::vector<double>& x, const std::vector<double>& y, double v);
