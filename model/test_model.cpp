// Unit tests of the loop model (make test-model): the linear analysis against a hand-worked case, the parameter
// reader, the filter's exact step against its closed form, the oscillator's interpolation, the pump and PFD's
// charge, the lock-time measure. Closing line: "N passed, N failed"; exit status 1 on any failure.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <sys/wait.h>
#include <functional>
#include <stdexcept>
#include <string>

#include "filter.h"
#include "linear.h"
#include "loop.h"
#include "oscillator.h"
#include "params.h"
#include "pump.h"

static int passed = 0, failed = 0;

static void check(bool ok, const std::string& what) {
  if (ok) ++passed;
  else { ++failed; std::printf("FAIL: %s\n", what.c_str()); }
}

static void near(double got, double want, double rel, const std::string& what) {
  bool ok = std::fabs(got - want) <= rel * std::fabs(want);
  char b[300];
  std::snprintf(b, sizeof b, "%s: got %.6g, want %.6g (within %.2g%%)", what.c_str(), got, want, rel * 100);
  check(ok, b);
  if (ok) std::printf("ok: %s\n", b);
}

static void throws(const std::function<void()>& f, const std::string& must_say, const std::string& what) {
  try {
    f();
    check(false, what + ": no error");
  } catch (const std::runtime_error& e) {
    bool ok = std::string(e.what()).find(must_say) != std::string::npos;
    check(ok, what + ": message '" + e.what() + "' lacks '" + must_say + "'");
    if (ok) std::printf("ok: %s (%s)\n", what.c_str(), e.what());
  }
}

// A small parameter set around a known oscillator table (band 3: 100, 200, 400 MHz at 0, 0.5, 1.0 V).
static std::string small_params(const std::string& extra_osc_v = "") {
  std::string s =
      "corner test\nvdd 1.2\nf_ref 50e6\nr_ohm 14e3\nc1_f 32e-12\nc2_f 1.3e-12\ntaps 0.475 0.575 0.675\ntap_r 1000\n";
  s += "osc_v 0 0.5 1.0" + extra_osc_v + "\n";
  for (int b = 0; b < 16; ++b)
    s += "osc_band " + std::to_string(b) + (b == 3 ? " 100e6 200e6 400e6" : " 300e6 600e6 900e6") + "\n";
  s += "pump_v 0 0.575 1.2\npump_icp 20e-6 25e-6 30e-6\n";
  s += "pump_phase -300e-12 0 100e-12 300e-12\npump_charge -7.5e-15 0 2e-15 8e-15\n";
  s += "trim_gain 0.6 0.7 0.8 0.9 1 1.1 1.2 1.3\nis_up 37.5e-6\nis_dn 30e-6\n";
  s += "pfd_reset 200e-12\npfd_delay 150e-12\ndiv_delay 450e-12\npfd_limit 4.3e-9\ntune_pole 0\ntune_delay 0\n";
  return s;
}

int main() {
  // ---- linear analysis (DR-2), hand-worked -------------------------------------------------------------------
  // R = 14 kOhm, C1 = 32 pF, C2 = 1.3 pF, Icp = 25 uA, Kvco = 394 MHz/V, N = 16, T = 20 ns, tau = 0.6 ns.
  // Between the zero 1/(2 pi R C1) = 0.355 MHz and the pole 1/(2 pi R C1 C2/(C1 + C2)) = 9.10 MHz
  // (tau_p = 17.49 ns), |G| ~ Icp R Kvco C1/((C1 + C2) N 2 pi f), so
  //   f_c ~ 25e-6 * 14e3 * 394e6 * (32/33.3) / (16 * 2 pi) = 1.318 MHz.
  // At 1.318 MHz the full |G| = Icp Kvco/(N w^2 (C1 + C2)) * sqrt(1 + (w R C1)^2)/sqrt(1 + (w tau_p)^2)
  //   = 0.2695 * 3.843/1.0104 = 1.025 (the zero's 1 under the root and the pole lift it); solving |G| = 1 by hand
  //   iteration f <- f sqrt(|G(f)|): 1.3345, 1.3421, 1.3455, 1.3471, ... -> f_c = 1.3484 MHz (w R C1 = 3.796).
  // PM = atan(w R C1) - atan(w tau_p) - w (T/2 + tau) = 75.24 - 8.43 - 5.15 = 61.67 deg.
  LoopGain g{25e-6, 394e6, 16, 14e3, 32e-12, 1.3e-12, 20e-9, 0.6e-9};
  near(g.crossover(), 1.3484e6, 2e-3, "crossover of the hand-worked loop (Hz)");
  near(g.margin_deg(), 61.67, 2e-3, "phase margin of the hand-worked loop (deg)");
  near(g.mag(g.crossover()), 1.0, 1e-6, "|G| at the crossover");
  // the delays: tau from 0.6 to 1.6 ns costs w * 1 ns = 0.4863 deg... per ns at 1.3484 MHz: 8.472e6 rad/s * 1e-9
  LoopGain g2 = g;
  g2.tau = 1.6e-9;
  near(g.margin_deg() - g2.margin_deg(), 8.4723e6 * 1e-9 * 180 / M_PI, 1e-3, "phase cost of 1 ns more delay (deg)");
  // twice the pump current: f_c rises by about x2 (|G| ~ 1/f between zero and pole); by the same iteration
  // 2.562 MHz, x1.90: the pole at 9.1 MHz takes the rest
  LoopGain g3 = g;
  g3.icp = 50e-6;
  near(g3.crossover() / g.crossover(), 1.90, 0.01, "twice Icp: crossover ratio");
  // the tuning path (RV-8): a pole of 5 ns and a delay of 2 ns. At f_c the pole's |1/(1 + j w tau_p)| = 0.999104
  // (w tau_p = 0.04236) lowers |G|; |G| falls there as f^-1.0864 (d ln|G|/d ln f = -2 + (w R C1)^2/(1 + (w R C1)^2)
  // - (w tau_p2)^2/(1 + (w tau_p2)^2) = -2 + 0.9351 - 0.0215), so f_c moves by ln(0.999104)/1.0864 = -0.0825%, to
  // 1.34729 MHz (w = 8.4653e6). PM: the loop's own phase moves by 0.0115 rad per unit ln f there (-0.0005 deg),
  // the pole takes atan(0.042327) = 2.4236 deg, the delay w 2 ns = 0.9700 deg: 61.67 - 3.394 = 58.276 deg.
  LoopGain g4 = g;
  g4.tau_p = 5e-9;
  g4.tau_d = 2e-9;
  near(g4.crossover(), 1.34729e6, 2e-4, "crossover with the tuning path's pole and delay (Hz)");
  near(g.margin_deg() - g4.margin_deg(), 3.394, 3e-3, "phase cost of a 5 ns pole and a 2 ns delay (deg)");
  LoopGain g5 = g;
  g5.tau_d = 2e-9;
  near(g.margin_deg() - g5.margin_deg(), 8.4723e6 * 2e-9 * 180 / M_PI, 1e-3, "a 2 ns tuning delay costs as tau");
  // the event model's lag (lag_step): exact for a ramp, one pole of tau. From x0 = 0 with u a step to 1 held:
  // x = 1 - e^(-t/tau); with u a ramp from 0 of slope k: x = k (t - tau (1 - e^(-t/tau))), behind u by k tau at
  // length; tau = 0 follows u.
  near(lag_step(0, 1, 1, 5e-9, 5e-9), 1 - std::exp(-1.0), 1e-12, "lag: step, t = tau");
  near(lag_step(0, 0, 1e6 * 50e-9, 50e-9, 5e-9), 1e6 * (50e-9 - 5e-9 * (1 - std::exp(-10.0))), 1e-12,
       "lag: ramp of 1 V/us, 50 ns, tau 5 ns: 45 ns of ramp");
  {
    double x = 0, u = 0;                        // in 100 steps of 0.5 ns the same as in one of 50 ns
    for (int i = 0; i < 100; ++i) { x = lag_step(x, u, u + 0.5e-3, 0.5e-9, 5e-9); u += 0.5e-3; }
    near(x, lag_step(0, 0, 0.05, 50e-9, 5e-9), 1e-12, "lag: 100 steps compose to one");
  }
  near(lag_step(0.3, 0.5, 0.6, 1e-9, 0), 0.6, 1e-15, "lag: tau 0 follows VCTRL");

  // ---- parameter reader -------------------------------------------------------------------------------------
  const std::string cases = "tests/cases/";
  try {
    Params p = read_params(cases + "model_params_tt.txt");
    check(p.osc_f.size() == 16 && p.osc_v.size() == 20 && p.corner == "tt", "design-point file reads");
    near(p.c2_f, 1.3e-12, 1e-12, "design-point C2");
    near(p.pfd_limit, 4.3e-9, 1e-12, "design-point pulse limit");
  } catch (const std::exception& e) {
    check(false, std::string("design-point file: ") + e.what());
  }
  throws([&] { read_params(cases + "model_params_missing.txt"); }, "missing key 'c2_f'", "missing key fails");
  throws([&] { read_params(cases + "model_params_garbled.txt"); }, "not a number: '6.1e+O8'", "garbled number fails");
  throws([&] { read_params(cases + "model_params_repeated.txt"); }, "'r_ohm' repeated", "repeated key fails");
  throws([&] { read_params(cases + "model_params_short.txt"); }, "osc_band 3 has 19 frequencies, osc_v 20 points", "short band fails");
  throws([&] { read_params(cases + "model_params_nofile.txt"); }, "cannot open", "absent file fails");
  throws([&] { parse_params(small_params() + "vco_gain 3\n", "x"); }, "unknown key 'vco_gain'", "unknown key fails");
  throws([&] { parse_params(small_params() + "osc_band 16 1 2 3\n", "x"); }, "integer 0..15", "band 16 fails");
  {
    std::string s = small_params();
    auto with = [&](const std::string& from, const std::string& to) {
      std::string t = s;
      t.replace(t.find(from), from.size(), to);
      return t;
    };
    throws([&] { parse_params(with("tune_pole 0\n", "tune_pole -1e-9\n"), "x"); }, "tune_pole must not be negative",
           "a negative tuning pole fails");
    throws([&] { parse_params(with("tune_delay 0\n", ""), "x"); }, "missing key 'tune_delay'", "no tuning delay fails");
    near(parse_params(with("tune_pole 0\n", "tune_pole 6.5e-9\n"), "x").tune_pole, 6.5e-9, 1e-12, "tune_pole reads");
    // the PFD's pulse limit (RV-10): required, a positive time under a REF period
    near(parse_params(with("pfd_limit 4.3e-9\n", "pfd_limit 5.6e-9\n"), "x").pfd_limit, 5.6e-9, 1e-12,
         "pfd_limit reads");
    throws([&] { parse_params(with("pfd_limit 4.3e-9\n", ""), "x"); }, "missing key 'pfd_limit'", "no pulse limit fails");
    throws([&] { parse_params(with("pfd_limit 4.3e-9\n", "pfd_limit 4.3n\n"), "x"); }, "not a number: '4.3n'",
           "a garbled pulse limit fails");
    throws([&] { parse_params(with("pfd_limit 4.3e-9\n", "pfd_limit 0\n"), "x"); }, "pfd_limit must be positive",
           "a zero pulse limit fails");
    throws([&] { parse_params(with("pfd_limit 4.3e-9\n", "pfd_limit 4.3e-9 5.6e-9\n"), "x"); },
           "pfd_limit takes one number", "two pulse limits fail");
    throws([&] { parse_params(with("pfd_limit 4.3e-9\n", "pfd_limit 25e-9\n"), "x"); },
           "pfd_limit must be under a REF period", "a pulse limit over a REF period fails");
    // a partial oscillator table (the loop bench's): bands may be left out only under osc_partial 1, and the model
    // stops on a band left out rather than read another's frequency
    std::string part = with("osc_band 5 300e6 600e6 900e6\n", "") + "osc_partial 1\n";
    throws([&] { parse_params(with("osc_band 5 300e6 600e6 900e6\n", ""), "x"); }, "missing key 'osc_band 5'",
           "a band left out of a full table fails");
    throws([&] { parse_params(with("osc_band 5 300e6 600e6 900e6\n", "") + "osc_partial 0\n", "x"); },
           "missing key 'osc_band 5'", "a band left out under osc_partial 0 fails");
    throws([&] { parse_params(small_params() + "osc_partial yes\n", "x"); }, "osc_partial takes 0 or 1",
           "a garbled osc_partial fails");
    try {
      Params q = parse_params(part, "x");
      check(!q.osc_have[5] && q.osc_have[3] && q.osc_have[4], "partial table: band 5 out, bands 3 and 4 in");
      Oscillator o(q);
      near(o.freq(0.25, 3), 150e6, 1e-12, "partial table: band 3 reads");
      throws([&] { o.freq(0.5, 5); }, "band 5 is not in the oscillator table", "partial table: band 5 stops the model");
    } catch (const std::exception& e) {
      check(false, std::string("partial table: ") + e.what());
    }
  }

  // ---- filter: exact step against the closed form ---------------------------------------------------------------
  // From VC = VCTRL = V0, a constant I into VCTRL: with Ct = C1 + C2, tau = R C1 C2/Ct, u = VCTRL - VC,
  //   du/dt = I/C2 - u/tau  ->  u(t) = I R (C1/Ct) (1 - e^(-t/tau)),   C1 VC + C2 VCTRL = Ct V0 + I t,
  //   VCTRL(t) = V0 + I t/Ct + (C1/Ct) u(t),   VC(t) = V0 + I t/Ct - (C2/Ct) u(t).
  {
    double R = 14e3, C1 = 32e-12, C2 = 1.3e-12, Ct = C1 + C2, tau = R * C1 * C2 / Ct, V0 = 0.5, I = 25e-6;
    for (double t : {5e-9, 17.5e-9, 100e-9}) {
      Filter f(R, C1, C2, 1.2);
      f.vc = f.vctrl = V0;
      f.step(t, 0, I, false, 0, 1);
      double u = I * R * C1 / Ct * (1 - std::exp(-t / tau));
      near(f.vctrl, V0 + I * t / Ct + C1 / Ct * u, 1e-9, "VCTRL, pump current, t = " + std::to_string(t * 1e9) + " ns");
      near(f.vc, V0 + I * t / Ct - C2 / Ct * u, 1e-9, "VC, pump current, t = " + std::to_string(t * 1e9) + " ns");
    }
    // the same in ten steps of a tenth: an exact step composes
    Filter f(R, C1, C2, 1.2), h(R, C1, C2, 1.2);
    f.vc = f.vctrl = h.vc = h.vctrl = V0;
    f.step(40e-9, 0, I, false, 0, 1);
    for (int i = 0; i < 10; ++i) h.step(4e-9, 0, I, false, 0, 1);
    near(h.vctrl, f.vctrl, 1e-12, "ten steps equal one");
    // lock-aid current into VC: u(t) = -I R (C2/Ct)(1 - e^(-t/tau)), VC = V0 + I t/Ct - (C2/Ct) u
    Filter a(R, C1, C2, 1.2);
    a.vc = a.vctrl = V0;
    a.step(30e-9, 37.5e-6, 0, false, 0, 1);
    double ua = -37.5e-6 * R * C2 / Ct * (1 - std::exp(-30e-9 / tau));
    near(a.vc, V0 + 37.5e-6 * 30e-9 / Ct - C2 / Ct * ua, 1e-9, "VC, aid current, 30 ns");
    // tied to a tap: both nodes end at the tap; with C2 = C1 and no pump, VC = VCTRL = V0 + (Vt - V0)(1 - e^(-t/(Rt C)))
    Filter t(R, C1, C1, 1.2);
    t.vc = t.vctrl = 0.3;
    t.step(50e-9, 0, 0, true, 0.575, 1000);
    near(t.vctrl, 0.3 + 0.275 * (1 - std::exp(-50e-9 / (1000 * C1))), 1e-9, "tie, equal capacitors, 50 ns");
    near(t.vc, t.vctrl, 1e-12, "tie, equal capacitors: no current in R");
  }

  // ---- oscillator interpolation on a known table ----------------------------------------------------------------
  {
    Params p = parse_params(small_params(), "small");
    Oscillator o(p);
    near(o.freq(0.25, 3), 150e6, 1e-12, "f(0.25 V), band 3");
    near(o.freq(0.75, 3), 300e6, 1e-12, "f(0.75 V), band 3");
    near(o.freq(-0.2, 3), 100e6, 1e-12, "f below the table: held");
    near(o.freq(1.3, 3), 400e6, 1e-12, "f above the table: held (clamp)");
    near(o.freq(0.25, 4), 450e6, 1e-12, "f(0.25 V), band 4 (another band's line)");
    near(o.kvco(0.25, 3), 200e6, 1e-9, "Kvco, lower segment (Hz/V)");
    near(o.kvco(0.8, 3), 400e6, 1e-9, "Kvco, upper segment (Hz/V)");
    double v = 0;
    check(o.lock_point(300e6, 3, v), "lock point found");
    near(v, 0.75, 1e-9, "lock point of 300 MHz, band 3");
    check(!o.lock_point(450e6, 3, v), "no lock point above the band");

    // ---- pump and PFD: charge by the table, scaled by VCTRL and trim, delivered whole ---------------------------
    Pump pu(p);
    near(pu.charge(50e-12, 0.575, 4), 1e-15, 1e-9, "charge at +50 ps (interpolated)");
    near(pu.charge(-600e-12, 0.575, 4), -15e-15, 1e-9, "charge at -600 ps (end slope)");
    near(pu.charge(100e-12, 0.575, 0), 1.2e-15, 1e-9, "charge at trim 0 (x0.6)");
    near(pu.charge(100e-12, 1.2, 4), 2.4e-15, 1e-9, "charge at VCTRL 1.2 V (icp 30/25)");
    near(pu.is_dn(0.0), 24e-6, 1e-9, "aid current down at 0 V (mirror 20/25)");
    for (double ph : {250e-12, -80e-12, 20e-12}) {
      Pfd pfd;
      Pfd::Events ev;
      double t0 = 1e-6;
      pfd.edge(ph >= 0, t0, 0.575, 4, pu, ev);                          // the first edge
      pfd.edge(ph < 0, t0 + std::fabs(ph), 0.575, 4, pu, ev);           // the other
      double q = 0;
      for (size_t i = 0; i + 1 < ev.size(); ++i) q += ev[i].second * (ev[i + 1].first - ev[i].first);
      check(ev.back().second == 0, "PFD pulse ends with the pump off");
      near(q, pu.charge(ph, 0.575, 4), 1e-9, "PFD delivers q(p) whole, p = " + std::to_string(ph * 1e12) + " ps");
      near(ev.front().first, t0 + p.pfd_delay, 1e-12, "pump starts pfd_delay after the first edge");
    }
    // the pulse limit (RV-10): an FB edge with no REF edge for 20 ns, cut at pfd_limit after the pump started,
    // delivers -icp pfd_limit (25 uA x 4.3 ns = -107.5 fC at VMID, trim 4) and the late REF edge adds nothing; a
    // limit armed for an earlier pulse is ignored
    {
      Pfd pfd;
      Pfd::Events ev;
      double t0 = 1e-6;
      pfd.edge(false, t0, 0.575, 4, pu, ev);
      long id = pfd.pulse;
      pfd.limit(id - 1, t0 + 1e-9, ev);                                  // stale: nothing
      check(ev.size() == 1 && !pfd.limited, "a limit armed for another pulse leaves the pulse on");
      pfd.limit(id, t0 + p.pfd_delay + p.pfd_limit, ev);
      pfd.edge(true, t0 + 20e-9, 0.575, 4, pu, ev);                     // the partner, late
      double q = 0;
      for (size_t i = 0; i + 1 < ev.size(); ++i) q += ev[i].second * (ev[i + 1].first - ev[i].first);
      check(ev.size() == 2 && ev.back().second == 0 && pfd.state == 0, "a cut pulse: the pump off, both flops reset");
      near(q, -pu.icp(0.575, 4) * p.pfd_limit, 1e-9, "a cut DN pulse delivers -icp pfd_limit");
      near(q, -25e-6 * 4.3e-9, 1e-9, "... -107.5 fC by hand (icp 25 uA at VMID)");
      // a pulse ended by its partner before the limit: the limit finds it gone
      Pfd pf2;
      Pfd::Events e2;
      pf2.edge(true, t0, 0.575, 4, pu, e2);
      pf2.edge(false, t0 + 250e-12, 0.575, 4, pu, e2);
      size_t n = e2.size();
      pf2.limit(pf2.pulse, t0 + p.pfd_delay + p.pfd_limit, e2);
      check(e2.size() == n && !pf2.limited, "a pulse that ended before its limit is left alone");
    }
  }

  // ---- lock time (as bench/pllmeas.py lock_time) ---------------------------------------------------------------
  {
    std::vector<double> ref, fb;
    for (int i = 0; i < 200; ++i) ref.push_back(i * 20e-9);
    // FB lags 1 ns, decaying by half each cycle: |err| <= 100 ps from the cycle where 1 ns/2^k <= 100 ps: k = 4
    for (int i = 0; i < 200; ++i) fb.push_back(i * 20e-9 + 1e-9 / std::pow(2.0, i));
    // periods: 20 ns - 1 ns/2^(i+1): within 0.1% (20 ps) from i with 1 ns/2^(i+1) <= 20 ps: i = 5 -> edge 5
    // (bench/pllmeas.py lock_time on the same edges gives 1.0003125e-07 s, and None when FB stops)
    near(lock_time(ref, fb, 50e6), 5 * 20e-9 + 1e-9 / 32, 1e-9, "lock time of a decaying phase error");
    std::vector<double> fb2(fb.begin(), fb.begin() + 150);               // FB stops: no lock
    check(lock_time(ref, fb2, 50e6) < 0, "FB stopped before the end: no lock");
    auto err = ref_phase_errors(ref, fb);
    near(err[0], 1e-9, 1e-9, "phase error of the first REF edge (FB lagging positive)");
  }

  // ---- the drift hook (RV-9): the table times a ratio linear in VCTRL and in time ---------------------------------
  {
    Params p = parse_params(small_params(), "small");
    Loop L(p);
    L.hooks.scale_v = {0.0, 0.5, 1.0};
    L.hooks.vscale = {{1e-6, {1.0, 1.1, 1.2}}, {3e-6, {0.9, 0.9, 1.0}}};
    near(L.table_ratio(0.0, 0.25), 1.05, 1e-12, "drift ratio before the ramp: the first entry's, at 0.25 V");
    near(L.table_ratio(2e-6, 0.25), 0.975, 1e-12, "drift ratio half-way, 0.25 V: (1.05 + 0.90)/2");
    near(L.table_ratio(2.5e-6, 0.25), 0.9375, 1e-12, "drift ratio three quarters on, 0.25 V: 1.05/4 + 0.90 3/4");
    near(L.table_ratio(5e-6, 1.3), 1.0, 1e-12, "drift ratio after the ramp, above the points: the last entry's end");
    L.hooks.scale = {{0.0, 2.0}};
    near(L.table_ratio(5e-6, 0.75), 1.9, 1e-12, "drift ratio times the uniform scale (2 x 0.95)");
    L.hooks.vscale.push_back({4e-6, {1.0, 1.0}});
    throws([&] { L.table_ratio(5e-6, 0.5); }, "do not match scale_v", "a drift entry of the wrong size fails");
  }

  // ---- pllmodel ramp (RV-9) on the design-point test input, by hand ---------------------------------------------
  // Band 4 at VMID: 1253.8/(1 + 0.1439 * 4) = 795.76 MHz, f = f_4 ((V + 1.15)/1.725)^0.9. End A the table itself,
  // end B 5% fast: B's lock point of 800 MHz is where f = 800/1.05 = 761.90 MHz, (V + 1.15)/1.725 =
  // (761.90/795.76)^(1/0.9) = 0.95284, V = 0.4937 V (the table is linear between 50 mV points: within 1 mV). The
  // loop keeps lock, inside W, band and trim unchanged. Reversed (B = A's table, A 5% fast) it ends at A's lock
  // point, 0.585 V; 15% slow, band 4 tops out below 800 MHz (789 MHz at the clamp): lock lost, and the mode says so
  // and exits 0; a garbled ratio is refused (exit 1).
  {
    auto run = [](const std::string& args, std::string& out) {
      std::string cmd = "build/model/pllmodel tests/cases/model_params_tt.txt ramp " + args + " 2>&1";
      FILE* f = popen(cmd.c_str(), "r");
      if (!f) return -1;
      char buf[512];
      out.clear();
      while (std::fgets(buf, sizeof buf, f)) out += buf;
      int st = pclose(f);
      return WIFEXITED(st) ? WEXITSTATUS(st) : -1;
    };
    auto fig = [](const std::string& out, const std::string& name) -> double {
      size_t at = out.find("\n" + name + " = ");
      if (at == std::string::npos) return NAN;
      return std::atof(out.c_str() + at + name.size() + 4);
    };
    std::string out;
    const std::string w = " 0.35 0.575 0.80 ";
    int rc = run("16 150e-6" + w + "1 1 1 1.05 1.05 1.05", out);
    check(rc == 0, "ramp to 5% fast: exit 0 (" + std::to_string(rc) + "): " + out.substr(0, 200));
    near(fig(out, "ramp_held"), 1, 0, "ramp to 5% fast: held");
    near(fig(out, "ramp_vctrl_v"), 0.4937, 2e-3, "ramp to 5% fast: B's lock point (V)");
    near(fig(out, "ramp_vctrl_min_v"), 0.4937, 2e-3, "ramp to 5% fast: the loop's lowest VCTRL is B's lock point");
    near(fig(out, "ramp_band"), 4, 0, "ramp to 5% fast: band 4 kept");
    check(std::isfinite(fig(out, "bw_mhz")) && std::isfinite(fig(out, "pm_deg")), "ramp held: bw_mhz, pm_deg printed");
    rc = run("16 150e-6" + w + "1.05 1.05 1.05 1 1 1", out);
    near(fig(out, "ramp_vctrl_v"), 0.5852, 2e-3, "ramp the other way: A's lock point of the plain table (V)");
    near(fig(out, "ramp_vctrl_max_v"), 0.5852, 2e-3, "ramp the other way: the loop's highest VCTRL");
    rc = run("16 150e-6" + w + "1 1 1 0.85 0.85 0.85", out);
    check(rc == 0, "ramp to 15% slow: exit 0, no crash");
    near(fig(out, "ramp_held"), 0, 0, "ramp to 15% slow: not held");
    near(fig(out, "ramp_lock_kept"), 0, 0, "ramp to 15% slow: lock lost");
    check(out.find("NOT HELD") != std::string::npos, "ramp to 15% slow: says NOT HELD");
    check(std::isnan(fig(out, "bw_mhz")), "ramp not held: no bw_mhz figure");
    rc = run("16 150e-6" + w + "1 1 1 1.O5 1 1", out);
    check(rc == 1 && out.find("not a number") != std::string::npos, "ramp with a garbled ratio: refused");
    rc = run("16 150e-6" + w + "1 1 1 1", out);
    check(rc == 2, "ramp with a ratio missing: usage");
  }

  std::printf("%d passed, %d failed\n", passed, failed);
  return failed ? 1 : 0;
}
