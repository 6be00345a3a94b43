// pllmodel: the event-driven loop model around the Verilated pll_ctrl, and its linear analysis.
//
//   pllmodel PARAMS sweep
//   pllmodel PARAMS trace N BAND TRIM V0 PHASE_S T_STOP OUT [AID]
//   pllmodel PARAMS cold N OUT
//
// Every figure printed is the model's, on the parameter file given.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <stdexcept>
#include <string>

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

int usage() {
  std::fprintf(stderr,
               "usage: pllmodel PARAMS sweep\n"
               "       pllmodel PARAMS trace N BAND TRIM V0 PHASE_S T_STOP OUT [AID]\n"
               "       pllmodel PARAMS cold N OUT\n");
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

int sweep(const Params& p) {
  Oscillator osc(p);
  Pump pump(p);
  const char* tap_name[3] = {"VLO", "VMID", "VHI"};
  std::printf("# pllmodel sweep: parameters of corner %s (model figures)\n", p.corner.c_str());
  for (int n = 10; n <= 16; ++n) {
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
               p.pfd_delay + p.div_delay};
    std::printf("# N = %d linear: lock point %.4f V in band %d, Icp %.2f uA, Kvco %.1f MHz/V\n", n, v, band,
                g.icp * 1e6, g.kvco * 1e-6);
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

}  // namespace

int main(int argc, char** argv) {
  if (argc < 3) return usage();
  try {
    Params p = read_params(argv[1]);
    std::string cmd = argv[2];
    if (cmd == "sweep" && argc == 3) return sweep(p);
    if (cmd == "trace") return trace(p, argc, argv);
    if (cmd == "cold") return cold(p, argc, argv);
    return usage();
  } catch (const std::exception& e) {
    std::fprintf(stderr, "pllmodel: %s\n", e.what());
    return 1;
  }
}
