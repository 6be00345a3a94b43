// Linear analysis of the loop at a lock point (DR-2):
//
//   G(s) = (Icp / 2 pi) Z(s) (2 pi Kvco) / (N s) e^(-s T/2) e^(-s tau) P(s),   P(s) = e^(-s tau_d) / (1 + s tau_p)
//   Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
//
// Icp the pump's slope (A) at the lock point and trim, Kvco the band's d f/d VCTRL there (Hz/V), T = 1/f_ref the
// sampling delay, tau = pfd_delay + div_delay. P(s) is the tuning path from VCTRL to the ring's frequency (RV-8:
// the V-to-I, VBP's gate load and the ring's rail), its pole tau_p and delay tau_d fitted by the model bench to the
// path measured at the corner (tune_pole, tune_delay); zero for both leaves the loop as it was. The crossover f_c
// is where |G(j 2 pi f)| = 1 (|G| falls with f everywhere: two integrators, one zero below two poles), the phase
// margin 180 deg + arg G there.
#pragma once

struct LoopGain {
  double icp, kvco, n, r, c1, c2, t_ref, tau;
  double tau_p = 0, tau_d = 0;         // the tuning path's pole and delay (s)
  double mag(double f) const;          // |G(j 2 pi f)|
  double phase_deg(double f) const;    // arg G(j 2 pi f), degrees (continuous, from -180)
  double crossover() const;            // Hz
  double margin_deg() const;           // 180 + arg G at the crossover
};
