// pllmodel: the event-driven loop model around the Verilated pll_ctrl, and its linear analysis.
//
//   pllmodel PARAMS sweep [N]
//   pllmodel PARAMS trace N BAND TRIM V0 PHASE_S T_STOP OUT [AID]
//   pllmodel PARAMS cold N OUT
//   pllmodel PARAMS ramp N T_RAMP W_LO VMID W_HI A_LO A_MID A_HI B_LO B_MID B_HI
//
// ramp (RV-9): the oscillator's table times end A's drift ratios (A_* at W_LO, VMID, W_HI: linear between, flat
// outside), a cold start (the logic's own search and calibration) until its lock flag has stood COLD_HELD; then
// the ratios move linearly to end B's over T_RAMP s (a die warming or cooling) and hold there RAMP_AFTER. Held: the
// logic's lock flag stands at every REF edge of the ramp and after it, lol stays 0, the state stays LOCKED, band
// and trim stay end A's (no search), and VCTRL stays inside W = [W_LO, W_HI] at every REF edge. Prints ramp_held,
// ramp_lock_kept, ramp_in_w (1/0), ramp_band, ramp_trim, ramp_vctrl_min_v, ramp_vctrl_max_v and, where band A
// reaches N f_ref at B, ramp_vctrl_v: B's lock point; and when held, bw_mhz and pm_deg, the linear analysis there
// (Icp at that VCTRL and end A's trim, Kvco the slope of the table times B's ratio). When not held, the same
// analysis prints as a comment: it is not the loop's state.
//
// Every figure printed is the model's, on the parameter file given.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "linear.h"
#include "loop.h"
#include "oscillator.h"
#include "params.h"
#include "pump.h"
#include "verilated.h"

namespace {

const double START_PHASE = 1e-9;     // FB lagging REF at the first REF edge, for the tap starts
const double LOCK_LIMIT = 20e-6;     // a start that has not locked by then is "not locked"
const double TAP_RUN = 25e-6;        // each tap start runs this long: lock must hold to the end of the run
const double COLD_MAX = 300e-6;      // a cold start gives up here
const double COLD_HELD = 10e-6;      // and stops once the logic's lock flag has stood this long
const double RAMP_AFTER = 20e-6;     // the ramp's far end held this long: four monitor windows of 256 REF periods
const int S_LOCKED = 8;              // pll_seq's LOCKED state (seq_state)

int usage() {
  std::fprintf(stderr,
               "usage: pllmodel PARAMS sweep [N]\n"
               "       pllmodel PARAMS trace N BAND TRIM V0 PHASE_S T_STOP OUT [AID]\n"
               "       pllmodel PARAMS cold N OUT\n"
               "       pllmodel PARAMS ramp N T_RAMP W_LO VMID W_HI A_LO A_MID A_HI B_LO B_MID B_HI\n");
  return 2;
}

double arg_number(const char* s, const char* what) {
  char* end = nullptr;
  double v = std::strtod(s, &end);
  if (end == s || *end != '\0' || !std::isfinite(v)) throw std::runtime_error(std::string("not a number for ") + what + ": '" + s + "'");
  return v;
}

int arg_int(const char* s, const char* what, int lo, int hi) {
  double v = arg_number(s, what);
  if (v != std::floor(v) || v < lo || v > hi)
    throw std::runtime_error(std::string(what) + " must be an integer " + std::to_string(lo) + ".." + std::to_string(hi));
  return int(v);
}

// A run from a tap (or any V0) in direct mode: returns the lock time (s) or -1.
double tap_start(const Params& p, int n, int band, int trim, double v0, double phase, double t_stop, int aid,
                 Loop& L) {
  Config c;
  c.ndiv = n; c.band = band; c.band_ovr = 1; c.trim = trim; c.trim_ovr = 1; c.aid_en = aid; c.direct = 1;
  L.start_direct(v0, phase, c);
  L.run(t_stop);
  return lock_time(L.ref_edges, L.fb_edges, p.f_ref);
}

// The cold start: reset, the host writes N (no overrides), the logic searches and calibrates; run until the lock
// flag has stood COLD_HELD, CALFAIL, or COLD_MAX.
void cold_start(int n, Loop& cold) {
  Config c;
  c.ndiv = n;
  cold.start_cold(0.0, START_PHASE, c);
  cold.hooks.writes.push_back({0.0, c});
  double lock_since = -1;
  cold.run(COLD_MAX, [&](const Loop& L) {
    const Outputs& o = L.out();
    if (o.calfail) return true;
    if (!o.lock) { lock_since = -1; return false; }
    if (lock_since < 0) lock_since = L.now();
    return L.now() - lock_since >= COLD_HELD;
  });
}

// Every N = 10..16, or the one N given (the loop bench's, on its partial table).
int sweep(const Params& p, int n_lo, int n_hi) {
  Oscillator osc(p);
  Pump pump(p);
  const char* tap_name[3] = {"VLO", "VMID", "VHI"};
  std::printf("# pllmodel sweep: parameters of corner %s (model figures)\n", p.corner.c_str());
  for (int n = n_lo; n <= n_hi; ++n) {
    Loop cold(p);
    cold_start(n, cold);
    const Outputs& o = cold.out();
    double tl = lock_time(cold.ref_edges, cold.fb_edges, p.f_ref);
    int band = o.band, trim = o.trim;
    std::printf("# N = %d: cold start chose band %d, trim %d; lock flag %s, calfail %d, VCTRL %.4f V; packets %d up, %d down\n",
                n, band, trim, o.lock ? "raised" : "not raised", o.calfail, cold.vctrl(), cold.packets_up, cold.packets_dn);
    if (tl < 0 || !o.lock) std::printf("# not locked: N = %d cold start within %.0f us\n", n, COLD_MAX * 1e6);
    else std::printf("coldstart_us = %.3f\n", tl * 1e6);

    for (int aid = 1; aid >= 0; --aid) {
      for (int k = 0; k < 3; ++k) {
        Loop L(p);
        double t = tap_start(p, n, band, trim, p.tap[k], START_PHASE, TAP_RUN, aid, L);
        std::printf("# N = %d, band %d, trim %d, start %s = %.3f V, aid %s: packets %d up, %d down\n", n, band, trim,
                    tap_name[k], p.tap[k], aid ? "on" : "off", L.packets_up, L.packets_dn);
        if (t < 0 || t > LOCK_LIMIT)
          std::printf("# not locked: N = %d from %s, aid %s, within %.0f us\n", n, tap_name[k], aid ? "on" : "off",
                      LOCK_LIMIT * 1e6);
        else
          std::printf("%s = %.3f\n", aid ? "lock_us" : "lock_noaid_us", t * 1e6);
      }
    }

    double v;
    if (!osc.lock_point(n * p.f_ref, band, v)) {
      std::printf("# not locked: N = %d, band %d has no lock point for %.0f MHz: no linear analysis\n", n, band,
                  n * p.f_ref * 1e-6);
      continue;
    }
    LoopGain g{pump.icp(v, trim), osc.kvco(v, band), double(n), p.r_ohm, p.c1_f, p.c2_f, 1.0 / p.f_ref,
               p.pfd_delay + p.div_delay, p.tune_pole, p.tune_delay};
    std::printf("# N = %d linear: lock point %.4f V in band %d, Icp %.2f uA, Kvco %.1f MHz/V; tuning path %.2f ns "
                "pole, %.2f ns delay\n", n, v, band, g.icp * 1e6, g.kvco * 1e-6, g.tau_p * 1e9, g.tau_d * 1e9);
    std::printf("bw_mhz = %.4f\n", g.crossover() * 1e-6);
    std::printf("pm_deg = %.2f\n", g.margin_deg());
  }
  return 0;
}

int trace(const Params& p, int argc, char** argv) {
  if (argc != 10 && argc != 11) return usage();
  int n = arg_int(argv[3], "N", 10, 16);
  int band = arg_int(argv[4], "BAND", 0, 15);
  int trim = arg_int(argv[5], "TRIM", 0, 7);
  double v0 = arg_number(argv[6], "V0");
  double phase = arg_number(argv[7], "PHASE_S");
  double t_stop = arg_number(argv[8], "T_STOP");
  int aid = argc == 11 ? arg_int(argv[10], "AID", 0, 1) : 1;
  if (!(t_stop > 0)) throw std::runtime_error("T_STOP must be positive");
  Loop L(p);
  double t = tap_start(p, n, band, trim, v0, phase, t_stop, aid, L);
  std::ofstream out(argv[9]);
  if (!out) throw std::runtime_error(std::string("cannot write ") + argv[9]);
  out << "# pllmodel trace (model): N " << n << " band " << band << " trim " << trim << " V0 " << v0 << " phase "
      << phase << " aid " << aid << "\n# t_s phase_error_s vctrl_v vc_v fcup fcdn\n";
  auto err = ref_phase_errors(L.ref_edges, L.fb_edges);
  char line[200];
  for (size_t i = 0; i < L.samples.size(); ++i) {
    const RefSample& s = L.samples[i];
    std::snprintf(line, sizeof line, "%.6e %.6e %.6f %.6f %d %d\n", s.t, err[i], s.vctrl, s.vc, s.out.fcup, s.out.fcdn);
    out << line;
  }
  if (!out) throw std::runtime_error(std::string("write failed: ") + argv[9]);
  std::printf("# packets %d up, %d down\n", L.packets_up, L.packets_dn);
  if (t < 0) std::printf("# not locked within %.3f us\n", t_stop * 1e6);
  else std::printf("lock_us = %.3f\n", t * 1e6);
  return 0;
}

// The cold start at N as a trace, one row a REF edge: what the lock plot of the README's first command draws.
int cold(const Params& p, int argc, char** argv) {
  if (argc != 5) return usage();
  int n = arg_int(argv[3], "N", 10, 16);
  Loop L(p);
  cold_start(n, L);
  std::ofstream out(argv[4]);
  if (!out) throw std::runtime_error(std::string("cannot write ") + argv[4]);
  out << "# pllmodel cold start (model): N " << n << ", corner " << p.corner
      << "\n# t_s phase_error_s vctrl_v vc_v band trim fcup fcdn hold lock\n";
  auto err = ref_phase_errors(L.ref_edges, L.fb_edges);
  char line[200];
  for (size_t i = 0; i < L.samples.size(); ++i) {
    const RefSample& s = L.samples[i];
    std::snprintf(line, sizeof line, "%.6e %.6e %.6f %.6f %d %d %d %d %d %d\n", s.t, err[i], s.vctrl, s.vc,
                  s.out.band, s.out.trim, s.out.fcup, s.out.fcdn, s.out.pfd_hold, s.out.lock);
    out << line;
  }
  if (!out) throw std::runtime_error(std::string("write failed: ") + argv[4]);
  const Outputs& o = L.out();
  double tl = lock_time(L.ref_edges, L.fb_edges, p.f_ref);
  std::printf("# N = %d: cold start chose band %d, trim %d; lock flag %s, calfail %d\n", n, o.band, o.trim,
              o.lock ? "raised" : "not raised", o.calfail);
  if (tl < 0 || !o.lock) std::printf("# not locked: N = %d cold start within %.0f us\n", n, COLD_MAX * 1e6);
  else std::printf("coldstart_us = %.3f\n", tl * 1e6);
  return 0;
}

// The ramp of RV-9 (see the top of this file).
int ramp(const Params& p, int argc, char** argv) {
  if (argc != 14) return usage();
  int n = arg_int(argv[3], "N", 10, 16);
  double t_ramp = arg_number(argv[4], "T_RAMP");
  if (!(t_ramp > 0 && t_ramp <= 1e-3)) throw std::runtime_error("T_RAMP must be in (0, 1 ms]");
  std::vector<double> pts, ra, rb;
  for (int i = 0; i < 3; ++i) {
    pts.push_back(arg_number(argv[5 + i], "W_LO VMID W_HI"));
    ra.push_back(arg_number(argv[8 + i], "A's ratios"));
    rb.push_back(arg_number(argv[11 + i], "B's ratios"));
  }
  if (!(pts[0] < pts[1] && pts[1] < pts[2])) throw std::runtime_error("W_LO < VMID < W_HI needed");
  for (double r : ra)
    if (!(r > 0.5 && r < 2)) throw std::runtime_error("a ratio of end A outside 0.5..2");
  for (double r : rb)
    if (!(r > 0.5 && r < 2)) throw std::runtime_error("a ratio of end B outside 0.5..2");
  const double w_lo = pts[0], w_hi = pts[2];

  Loop L(p);
  L.hooks.scale_v = pts;
  L.hooks.vscale = {{0.0, ra}};
  cold_start(n, L);
  const Outputs a = L.out();
  std::printf("# ramp at N = %d: cold start on end A's table (ratios %.4f %.4f %.4f) chose band %d, trim %d; lock "
              "flag %s, calfail %d, VCTRL %.4f V\n", n, ra[0], ra[1], ra[2], a.band, a.trim,
              a.lock ? "raised" : "not raised", a.calfail, L.vctrl());
  std::printf("ramp_band = %d\nramp_trim = %d\n", a.band, a.trim);
  if (!a.lock || a.calfail) {
    std::printf("# ramp: NOT HELD: the cold start at end A did not lock within %.0f us, so there is no lock to hold\n",
                COLD_MAX * 1e6);
    std::printf("ramp_vctrl_min_v = %.4f\nramp_vctrl_max_v = %.4f\n", L.vctrl(), L.vctrl());
    std::printf("ramp_lock_kept = 0\nramp_in_w = 0\nramp_held = 0\n");
    return 0;
  }
  double t1 = L.now() - L.t_first_ref(), t2 = t1 + t_ramp;
  L.hooks.vscale = {{t1, ra}, {t2, rb}};
  size_t k0 = L.samples.size();
  double t_lost = -1;
  Outputs at_loss;
  L.run(t2 + RAMP_AFTER, [&](const Loop& M) {
    const Outputs& o = M.out();
    if (!o.lock || o.lol || o.seq_state != S_LOCKED || o.band != a.band || o.trim != a.trim) {
      t_lost = M.now() - M.t_first_ref();
      at_loss = o;
      return true;                                    // the logic now searches again: the rest is not the ramp's
    }
    return false;
  });
  double vmin = INF, vmax = -INF;
  for (size_t k = k0; k < L.samples.size(); ++k) {
    vmin = std::min(vmin, L.samples[k].vctrl);
    vmax = std::max(vmax, L.samples[k].vctrl);
  }
  bool kept = t_lost < 0, in_w = vmin >= w_lo && vmax <= w_hi;
  std::printf("# ramp: end A to end B (ratios %.4f %.4f %.4f) from %.2f to %.2f us, then %.0f us held\n", rb[0], rb[1],
              rb[2], t1 * 1e6, t2 * 1e6, RAMP_AFTER * 1e6);
  if (!kept)
    std::printf("# ramp: NOT HELD: the logic left lock at %.2f us (%.0f%% along the ramp): state %d, band %d, trim %d, "
                "lock %d, lol %d, VCTRL %.4f V; it would search again\n", t_lost * 1e6,
                100 * std::min(1.0, (t_lost - t1) / t_ramp), at_loss.seq_state, at_loss.band, at_loss.trim, at_loss.lock,
                at_loss.lol, L.vctrl());
  if (!in_w)
    std::printf("# ramp: NOT HELD: VCTRL left W = [%.3f, %.3f] V (%.4f..%.4f V at the REF edges)\n", w_lo, w_hi, vmin,
                vmax);
  std::printf("ramp_vctrl_min_v = %.4f\nramp_vctrl_max_v = %.4f\n", vmin, vmax);

  // B's lock point in band A and the linear analysis there, on the table times B's ratios (the loop's own factor)
  Oscillator osc(p);
  Pump pump(p);
  auto f_b = [&](double v) { return osc.freq(v, a.band) * L.table_ratio(t2, v); };
  double target = n * p.f_ref, lo = p.osc_v.front(), hi = p.osc_v.back();
  bool reach = f_b(lo) <= target && target <= f_b(hi);
  if (reach) {
    for (int i = 0; i < 100; ++i) {
      double m = 0.5 * (lo + hi);
      (f_b(m) < target ? lo : hi) = m;
    }
    double v = 0.5 * (lo + hi), dv = 0.5e-3;
    LoopGain g{pump.icp(v, a.trim), (f_b(v + dv) - f_b(v - dv)) / (2 * dv), double(n), p.r_ohm, p.c1_f, p.c2_f,
               1.0 / p.f_ref, p.pfd_delay + p.div_delay, p.tune_pole, p.tune_delay};   // as the sweep's
    const char* c = kept && in_w ? "" : "# not held: ";
    std::printf("# ramp far end (linear): lock point %.4f V in band %d (the loop's VCTRL at the end %.4f V), Icp %.2f uA "
                "at trim %d, Kvco %.1f MHz/V\n", v, a.band, L.vctrl(), g.icp * 1e6, a.trim, g.kvco * 1e-6);
    std::printf("ramp_vctrl_v = %.4f\n", v);
    std::printf("%sbw_mhz = %.4f\n%spm_deg = %.2f\n", c, g.crossover() * 1e-6, c, g.margin_deg());
  } else {
    std::printf("# ramp: band %d does not reach %.0f MHz at end B anywhere on the table (%.0f..%.0f MHz): no lock point\n",
                a.band, target * 1e-6, f_b(p.osc_v.front()) * 1e-6, f_b(p.osc_v.back()) * 1e-6);
  }
  bool held = kept && in_w && reach;
  std::printf("ramp_lock_kept = %d\nramp_in_w = %d\nramp_held = %d\n", kept ? 1 : 0, in_w ? 1 : 0, held ? 1 : 0);
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 3) return usage();
  try {
    Params p = read_params(argv[1]);
    std::string cmd = argv[2];
    if (cmd == "sweep" && argc == 3) return sweep(p, 10, 16);
    if (cmd == "sweep" && argc == 4) {
      int n = arg_int(argv[3], "N", 10, 16);
      return sweep(p, n, n);
    }
    if (cmd == "trace") return trace(p, argc, argv);
    if (cmd == "cold") return cold(p, argc, argv);
    if (cmd == "ramp") return ramp(p, argc, argv);
    return usage();
  } catch (const std::exception& e) {
    std::fprintf(stderr, "pllmodel: %s\n", e.what());
    return 1;
  }
}
