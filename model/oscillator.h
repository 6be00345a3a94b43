// The oscillator: CLKOUT frequency f(VCTRL, band) from the table (linear between the osc_v points, held flat
// outside them: the table ends at VDD, where the V-to-I clamp holds the ring anyway).
#pragma once
#include "params.h"

struct Oscillator {
  const Params& p;
  explicit Oscillator(const Params& p_) : p(p_) {}
  double freq(double vctrl, int band) const;
  // d f / d VCTRL (Hz/V) at vctrl: the slope of the table segment holding vctrl (central at a table point).
  double kvco(double vctrl, int band) const;
  // The VCTRL at which band runs at f (bisection on the table); false if f lies outside the band's range.
  bool lock_point(double f, int band, double& vctrl) const;
};
