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

// The tuning path's lag (RV-8): the ring follows VCTRL through the V-to-I, VBP's gate load and its rail, which the
// event model takes as one pole of tau = tune_pole + tune_delay (the fitted pole and delay of the model bench; at
// the loop's crossover the same phase within 0.01 deg for tau <= 10 ns). x is the oscillator's control, the
// VCTRL that sets f(x, band): dx/dt = (u - x)/tau. lag_step advances x over dt with u linear in t from u0 to u1,
// exactly: x(dt) = u1 - k tau + (x0 - u0 + k tau) e^(-dt/tau), k = (u1 - u0)/dt; tau = 0 gives x = u1.
double lag_step(double x0, double u0, double u1, double dt, double tau);
