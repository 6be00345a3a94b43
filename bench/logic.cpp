// Logic bench: pll_ctrl (Verilated, as the RTL stands) self-checked in closed loops around the loop model
// (model/), on the parameter file given (a cycle-based bench: no corner bears on it). Each case prints a line
// "# case NAME: ok|FAIL ..."; the figures are
//   bench_errors   failed checks (every case's),
//   monitor_missed 2% frequency errors that the monitor did not flag within three windows,
//   monitor_false  monitor or loss-of-lock flags raised on a locked loop.
// The oscillator is scaled, forced or its divider output stopped, and REF stopped, through the model's hooks
// (model/loop.h), never through the product RTL. Exit status 1 when a run cannot be made (a parameter file, a model error).
#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <exception>
#include <stdexcept>
#include <string>
#include <vector>

#include "linear.h"
#include "loop.h"
#include "oscillator.h"
#include "params.h"
#include "pump.h"

namespace {

const double W_LO = 0.35, W_HI = 0.80;    // tuning window (docs/design.md)
enum { S_BIAS = 0, S_PRESET = 1, S_SEARCH = 2, S_ACQ = 6, S_TRACK = 7, S_LOCKED = 8, S_HOLD = 9, S_CALFAIL = 10,
       S_LOST = 11 };                     // pll_seq's state codes (seq_state)

int errors = 0, missed = 0, falses = 0;

// One case line; a failed check counts in bench_errors.
void check(bool ok, const char* name, const char* fmt, ...) {
  char msg[1200];
  va_list a;
  va_start(a, fmt);
  std::vsnprintf(msg, sizeof msg, fmt, a);
  va_end(a);
  if (!ok) ++errors;
  std::printf("# case %s: %s: %s\n", name, ok ? "ok" : "FAIL", msg);
}

// Cold start: reset, the host writes N (no overrides); run until the lock flag has stood `held`, or calfail, or t_max.
// Returns the time (s) the lock flag rose, or -1.
double cold(Loop& L, int n, double t_max, double held = 10e-6) {
  Config c;
  c.ndiv = n;
  L.start_cold(0.0, 1e-9, c);
  L.hooks.writes.push_back({0.0, c});
  double since = -1;
  L.run(t_max, [&](const Loop& l) {
    if (l.out().calfail) return true;
    if (!l.out().lock) { since = -1; return false; }
    if (since < 0) since = l.now() - l.t_first_ref();
    return l.now() - l.t_first_ref() - since >= held;
  });
  return L.out().lock ? since : -1;
}

double now(const Loop& L) { return L.now() - L.t_first_ref(); }

// a time in us for the case lines, "none" when absent (< 0)
std::string us(double t) {
  if (t < 0) return "none";
  char b[32];
  std::snprintf(b, sizeof b, "%.2f us", t * 1e6);
  return b;
}

// the band's lock point for f, inside W?
bool band_fits(const Params& p, int band, double f, double& v) {
  Oscillator o(p);
  return o.lock_point(f, band, v) && v >= W_LO && v <= W_HI;
}

// A false REF-lost flag (RV-10): in the cases whose REF runs throughout, entries into LOST (seq_state 11) at REF's
// rising edges. pll_wd's flag falls only after the sequencer has been in LOST, so a flag raised more than two REF
// periods before a run's end shows there.
int lost_runs = 0, lost_false = 0;
long lost_edges = 0;
void no_lost(const Loop& L) {
  ++lost_runs;
  lost_edges += long(L.samples.size());
  int prev = -1;
  for (const RefSample& s : L.samples) {
    if (s.out.seq_state == S_LOST && prev != S_LOST) ++lost_false;
    prev = s.out.seq_state;
  }
}

// the states at REF's rising edges from t on, each run of one state once
std::vector<int> states_from(const Loop& L, double t) {
  std::vector<int> v;
  for (const RefSample& s : L.samples)
    if (s.t >= t && (v.empty() || v.back() != s.out.seq_state)) v.push_back(s.out.seq_state);
  return v;
}

std::string states_str(const std::vector<int>& v) {
  std::string r;
  for (int x : v) r += (r.empty() ? "" : " ") + std::to_string(x);
  return r;
}

// Run until the lock flag has stood `held` (s), or CALFAIL, or t_max (s, from the first REF edge). Returns the time
// the flag last rose, or -1 if it does not stand at the end.
double run_held(Loop& L, double t_max, double held) {
  double since = -1;
  L.run(t_max, [&](const Loop& l) {
    if (!l.out().lock || l.out().calfail) { since = -1; return l.out().calfail != 0; }
    if (since < 0) since = now(l);
    return now(l) - since >= held;
  });
  return L.out().lock ? since : -1;
}

// Drift excursions from lock at N = 16 (RV-7): the table ramps over 10 us between 1 and 0.65 (falling on the odd
// excursions, back on the even ones), 35%, past a band edge either way (a band's range in W is 26%). Each
// excursion starts once the lock flag has stood `held`; it must lose lock, search (seq_state 2) and relock.
struct Excursion {
  double t_loss = -1, t_lock = -1;    // lock flag low, lock flag up again (s)
  int band = -1, trim = -1, fails = 0;   // fails: entries into HOLD (failed tries)
  bool searched = false, calfail = false;
  double v = 0;                       // the band's lock point on the table at its end
  bool fits = false;
};
std::vector<Excursion> excursions(Loop& L, const Params& p, int count, double held) {
  std::vector<Excursion> ex;
  double k_now = 1.0;
  Oscillator osc(p);
  for (int i = 0; i < count; ++i) {
    Excursion e;
    double k_to = i % 2 == 0 ? 0.65 : 1.0, t1 = now(L) + 1e-6;
    L.hooks.scale.push_back({t1, k_now});
    L.hooks.scale.push_back({t1 + 10e-6, k_to});
    k_now = k_to;
    int prev = L.out().seq_state;
    L.run(t1 + 400e-6, [&](const Loop& l) {
      const Outputs& o = l.out();
      if (o.calfail) { e.calfail = true; return true; }
      if (o.seq_state == S_HOLD && prev != S_HOLD) ++e.fails;
      prev = o.seq_state;
      if (e.t_loss < 0) {
        if (!o.lock) e.t_loss = now(l);
        return false;
      }
      if (o.seq_state == S_SEARCH) e.searched = true;
      if (!o.lock || !e.searched) { e.t_lock = -1; return false; }
      if (e.t_lock < 0) e.t_lock = now(l);
      return now(l) - e.t_lock >= held;
    });
    if (!L.out().lock) e.t_lock = -1;
    e.band = L.out().band;
    e.trim = L.out().trim;
    e.fits = osc.lock_point(16 * p.f_ref / k_now, e.band, e.v) && e.v >= W_LO && e.v <= W_HI;
    ex.push_back(e);
    if (e.calfail || e.t_lock < 0) break;
  }
  return ex;
}

// REF lost (RV-10): REF stopped at `level` from now for t_off, back on a grid shifted by `shift` periods; run until
// the lock flag has stood 10 us after REF's return (or CALFAIL, or 400 us). `kept`: the loss came in ACQ, TRACK or
// LOCKED, so the way back is LOST, HOLD, ACQ, TRACK, LOCKED with the band and trim kept; else LOST, PRESET, a new
// search and calibration. `pre_ok` is the case's own condition on the state at the stop (printed as `at_stop`).
void ref_lost(Loop& L, const Params& p, const char* name, int level, double shift, bool kept,
              bool (*pre_ok)(const Outputs&)) {
  const double T = 1.0 / p.f_ref, t_off = 4e-6, vmid = p.tap[1];
  const double t_a = now(L);
  L.hooks.ref_stop_from = t_a;
  L.hooks.ref_stop_to = t_a + t_off;
  L.hooks.ref_stop_level = level;
  L.hooks.ref_shift = shift;
  Outputs at_stop;
  double t_stop = -1, t_fall = -1, t_flag = -1, t_back = -1, v_back = 0, f_lo = 0, f_hi = 0;
  double vmin = INF, vmax = -INF, fmin = INF, fmax = -INF, t_out = 0, t_prev = -1;
  // after the flag and the preset's settling (SETTLE): VCTRL and the oscillator held
  const double SETTLE = 100e-9;
  double hvmin = INF, hvmax = -INF, hfmin = INF, hfmax = -INF;
  bool seen_lost = false, left_lost = false;
  int off = 0;                        // watch calls between the flag and LOST's end with an output off its value
  auto forced = [](const Outputs& o) {
    return o.lock == 0 && o.lol == 1 && o.mon == 1 && o.fcup == 0 && o.fcdn == 0 && o.pfd_hold == 1 && o.pre == 2;
  };
  L.hooks.watch = [&](const Loop& l) {
    const Outputs& o = l.out();
    if (l.ref_stopped()) {
      if (t_stop < 0) {               // REF's last edge
        t_stop = now(l);
        t_fall = l.t_ref_fall();
        at_stop = o;
        f_lo = l.fosc(l.now(), W_LO);
        f_hi = l.fosc(l.now(), W_HI);
      }
      if (t_prev >= 0 && (l.vctrl() < W_LO || l.vctrl() > W_HI)) t_out += now(l) - t_prev;   // outside W
      t_prev = now(l);
      vmin = std::min(vmin, l.vctrl());
      vmax = std::max(vmax, l.vctrl());
      fmin = std::min(fmin, l.f_osc());
      fmax = std::max(fmax, l.f_osc());
      if (t_flag >= 0 && now(l) >= t_flag + SETTLE) {
        hvmin = std::min(hvmin, l.vctrl());
        hvmax = std::max(hvmax, l.vctrl());
        hfmin = std::min(hfmin, l.f_osc());
        hfmax = std::max(hfmax, l.f_osc());
      }
    } else if (t_stop >= 0 && t_back < 0) {   // REF's first edge back
      t_back = now(l);
      v_back = l.vctrl();
    }
    if (t_stop >= 0 && t_flag < 0 && forced(o)) t_flag = now(l);
    if (o.seq_state == S_LOST) seen_lost = true;
    else if (seen_lost) left_lost = true;
    if (t_flag >= 0 && !left_lost && !forced(o)) ++off;
  };
  double t_lock = run_held(L, t_a + 400e-6, 10e-6);
  L.hooks.watch = nullptr;
  // FB rising edges after REF's last falling edge, to the one that raised the flag
  int n_fb = 0;
  for (double t : L.fb_edges)
    if (t > t_fall && t <= t_flag) ++n_fb;
  const int n = L.out().ndiv, band = at_stop.band;
  const double nf = n * p.f_ref;
  auto pct = [&](double f) { return (f / nf - 1) * 100; };
  // the way back: the state at the stop (frozen) for REF's first rising edges back, then LOST and the path
  std::vector<int> st = states_from(L, t_back);
  size_t i = 0;
  while (i < st.size() && st[i] == at_stop.seq_state) ++i;
  std::vector<int> path(st.begin() + long(i), st.end());
  bool path_ok;
  if (kept) path_ok = path == std::vector<int>{S_LOST, S_HOLD, S_ACQ, S_TRACK, S_LOCKED};
  else {
    path_ok = path.size() >= 4 && path[0] == S_LOST && path[1] == S_PRESET && path[2] == S_SEARCH &&
              path.back() == S_LOCKED;
    for (size_t k = 1; k < path.size(); ++k)
      if (path[k] == S_BIAS || path[k] == S_HOLD || path[k] == S_CALFAIL || path[k] == S_LOST) path_ok = false;
  }
  int entries = 0;
  for (size_t k = 0; k < st.size(); ++k) entries += st[k] == S_LOST;
  const Outputs& o = L.out();
  bool in_w = vmin >= W_LO && vmax <= W_HI;
  // held: from the flag + SETTLE to REF's return, VCTRL inside W and the oscillator inside the band's range there
  bool held = hvmin >= W_LO && hvmax <= W_HI && hfmin >= f_lo && hfmax <= f_hi;
  bool same = o.band == band && o.trim == at_stop.trim;
  bool ok = pre_ok(at_stop) && t_flag > 0 && n_fb >= 1 && n_fb <= 9 && off == 0 && held &&
            std::fabs(v_back - vmid) <= 2e-3 && path_ok && entries == 1 && (!kept || same) && t_lock > 0 &&
            !o.calfail && t_back > 0 && std::fabs(t_back - t_stop - t_off) <= 1.5 * T;
  check(ok, name,
        "REF stopped %s at %.2f us in state %d (band %d, trim %d, fcup %d, fcdn %d): outputs forced %d FB periods "
        "(%.0f ns) after REF's last falling edge (bound 9), %d off their value until LOST ends; held from the flag "
        "+ %.0f ns to REF's return: VCTRL %.3f..%.3f V (%s W %.2f..%.2f), the oscillator %+.1f..%+.1f%% of N f_ref "
        "(band %d at %.2f/%.2f V: %+.1f/%+.1f%%), %.4f V at the return (VMID %.3f); REF back shifted %.2f T: "
        "states %s, band %d, trim %d, calfail %d, lock flag %s after REF's return",
        level ? "high" : "low", t_stop * 1e6, at_stop.seq_state, band, at_stop.trim, at_stop.fcup, at_stop.fcdn,
        n_fb, (t_flag - t_fall) * 1e9, off, SETTLE * 1e9, hvmin, hvmax, held ? "inside" : "LEAVES", W_LO, W_HI,
        pct(hfmin), pct(hfmax), band, W_LO, W_HI, pct(f_lo), pct(f_hi), v_back, vmid, shift,
        states_str(st).c_str(), o.band, o.trim, o.calfail, us(t_lock < 0 ? -1 : t_lock - t_back).c_str());
  // Before the flag no logic can act: in lock the first FB edge with no REF edge sets the PFD's DN, and only the
  // PFD's pulse limit (lock high) ends the pump's pulse, after T_LIM (the parameter file's pfd_limit), until the
  // flag holds the PFD. VCTRL inside W from the stop on.
  char exc[64];
  std::snprintf(exc, sizeof exc, "%s_excursion", name);
  check(in_w, exc,
        "from the stop to REF's return, before the flag included: VCTRL %.3f..%.3f V (%s W %.2f..%.2f: %.0f ns "
        "outside), the oscillator %+.1f..%+.1f%% of N f_ref (band %d at W's ends %+.1f/%+.1f%%)",
        vmin, vmax, in_w ? "inside" : "LEAVES", W_LO, W_HI, t_out * 1e9, pct(fmin), pct(fmax), band, pct(f_lo),
        pct(f_hi));
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 2) {
    std::fprintf(stderr, "usage: logic PARAMS\n");
    return 2;
  }
  try {
    const Params p = read_params(argv[1]);
    const double T = 1.0 / p.f_ref, Tw = 256 * T;
    std::printf("# logic bench: Verilated pll_ctrl in closed loops around the loop model, parameters of corner %s\n",
                p.corner.c_str());

    // ---- cold start at every N: lock, a band whose lock point is inside W, a trim that puts f_c in 1..2 MHz ------
    for (int n = 10; n <= 16; ++n) {
      Loop L(p);
      double tl = cold(L, n, 300e-6);
      const Outputs& o = L.out();
      double v = 0, bw = 0;
      bool fits = band_fits(p, o.band, n * p.f_ref, v);
      if (fits) {
        Oscillator osc(p);
        Pump pu(p);
        LoopGain g{pu.icp(v, o.trim), osc.kvco(v, o.band), double(n), p.r_ohm, p.c1_f, p.c2_f, T, p.pfd_delay + p.div_delay};
        bw = g.crossover();
      }
      double ta = lock_time(L.ref_edges, L.fb_edges, p.f_ref);
      char name[32];
      std::snprintf(name, sizeof name, "cold_N%d", n);
      no_lost(L);
      check(tl > 0 && ta > 0 && !o.calfail && fits && bw > 1e6 && bw < 2e6 && o.ndiv == n, name,
            "lock flag at %s, analog lock at %s, band %d (lock point %.3f V), trim %d, f_c %.2f MHz (model), ndiv %d",
            us(tl).c_str(), us(ta).c_str(), o.band, v, o.trim, bw * 1e-6, o.ndiv);
    }

    // ---- a band step wider than the band's range below VMID (seen at the slow corner with mismatch): the table is
    // scaled so that the band the search picks at N = 16 (b, the slowest at or above the target at VMID) reaches the
    // target only at 0.30 V, below W, and the slower bands are lowered so that b + 1 runs 3% below the target at VMID.
    // The logic must see the count at VLO above the target and take b + 1, whose lock point lies inside W.
    {
      const double target = 16 * p.f_ref;
      Oscillator o0(p);
      int b = 0;
      for (int bit = 8; bit >= 1; bit >>= 1)
        if (o0.freq(p.tap[1], b | bit) >= target) b |= bit;
      if (b >= 15) throw std::runtime_error("search_below_w: band 15 picked on the design table");
      Params q = p;
      const double k = target / o0.freq(0.30, b);
      const double m = 0.97 * target / (k * o0.freq(p.tap[1], b + 1));
      for (int c = 0; c < 16; ++c)
        for (double& f : q.osc_f[c]) f *= k * (c > b ? m : 1.0);
      Oscillator oq(q);
      int want = 0;
      for (int bit = 8; bit >= 1; bit >>= 1)
        if (oq.freq(q.tap[1], want | bit) >= target) want |= bit;
      Loop L(q);
      double tl = cold(L, 16, 300e-6);
      double v = 0;
      bool fits = band_fits(q, L.out().band, target, v);
      no_lost(L);
      check(want == b && tl > 0 && L.out().band == b + 1 && fits && !L.out().calfail, "search_below_w",
            "the search's band %d (lock point 0.30 V, below W); lock flag at %s in band %d (lock point %.3f V), trim %d",
            want, us(tl).c_str(), L.out().band, v, L.out().trim);
    }

    // ---- the trim must move (DR-1): the oscillator's gain slope k = d ln f/d ln I set to 0.75 and 1.1 in place of
    // the design point's 0.9 (each band's table bent about VMID: f' = f_m (f/f_m)^(k'/0.9)); the calibration must
    // move the trim off the design point's (about 455/(58 k') - 6, CAL_G_MILLI = 455: 3 at 0.9, 4 at 0.75, 1 at 1.1)
    // and hold f_c within 15% of the design point's
    {
      double bw_ref = 0;
      int trim_ref = -1;
      for (double kk : {0.9, 0.75, 1.1}) {
        Params q = p;
        Oscillator o0(p);
        for (int b = 0; b < 16; ++b) {
          double fm = o0.freq(p.tap[1], b);
          for (double& f : q.osc_f[b]) f = fm * std::pow(f / fm, kk / 0.9);
        }
        Loop L(q);
        double tl = cold(L, 16, 300e-6);
        double v = 0, bw = 0;
        bool fits = band_fits(q, L.out().band, 16 * q.f_ref, v);
        if (fits) {
          Oscillator osc(q);
          Pump pu(q);
          LoopGain g{pu.icp(v, L.out().trim), osc.kvco(v, L.out().band), 16.0, q.r_ohm, q.c1_f, q.c2_f, T,
                     q.pfd_delay + q.div_delay};
          bw = g.crossover();
        }
        no_lost(L);
        if (kk == 0.9) { bw_ref = bw; trim_ref = L.out().trim; continue; }
        int want = int(std::lround(455.0 / (58.0 * kk))) - 6;
        char name[32];
        std::snprintf(name, sizeof name, "trim_moves_k%.2f", kk);
        check(tl > 0 && fits && std::abs(L.out().trim - want) <= 1 && L.out().trim != trim_ref && bw_ref > 0 &&
                  std::fabs(bw / bw_ref - 1) <= 0.15,
              name, "lock flag at %s, band %d, trim %d (about %d expected, %d at k = 0.9), f_c %.3f MHz against %.3f (model)",
              us(tl).c_str(), L.out().band, L.out().trim, want, trim_ref, bw * 1e-6, bw_ref * 1e-6);
      }
    }

    // ---- a gain too weak to calibrate: every band's tuning flattened about VMID (f' = f_m (f/f_m)^(0.15/0.9): the
    // gain slope k = 0.15 in place of 0.9, (cnt_hi - cnt_lo)/(cnt_hi + cnt_lo) about 0.009, under half of what trim
    // 7 serves, 0.0175 at CAL_G_MILLI = 455): every try fails in CAL_HI, then CALFAIL, parked, no hang ----
    {
      Params q = p;
      Oscillator o0(p);
      for (int b = 0; b < 16; ++b) {
        double fm = o0.freq(p.tap[1], b);
        for (double& f : q.osc_f[b]) f = fm * std::pow(f / fm, 0.15 / 0.9);
      }
      Loop L(q);
      cold(L, 16, 2e-3);
      const Outputs& o = L.out();
      double t_cf = now(L);
      int up = L.packets_up, dn = L.packets_dn;
      L.run(t_cf + 20e-6);
      bool parked = L.out().calfail && L.out().pre == 2 && L.out().pfd_hold && L.packets_up == up && L.packets_dn == dn;
      no_lost(L);
      check(o.calfail && !o.lock && parked && up + dn == 0 && L.out().seq_state == S_CALFAIL, "calfail_weak_gain",
            "calfail %d at %.1f us, lock %d, trim %d, packets %d, parked %d", o.calfail, t_cf * 1e6, o.lock, o.trim,
            up + dn, parked);
    }

    // ---- calibration that cannot succeed: no band fits (every frequency x0.3, or x4): CALFAIL, parked, no hang -----
    for (double k : {0.3, 4.0}) {
      Loop L(p);
      L.hooks.scale = {{0.0, k}};
      cold(L, 16, 2e-3);
      const Outputs& o = L.out();
      int up = L.packets_up, dn = L.packets_dn;
      double t_cf = now(L);
      L.run(t_cf + 20e-6);                                 // parked: no packets, preset VMID, PFD held
      bool parked = L.out().calfail && L.out().pre == 2 && L.out().pfd_hold && L.packets_up == up && L.packets_dn == dn;
      char name[32];
      std::snprintf(name, sizeof name, "calfail_x%.1f", k);
      no_lost(L);
      check(o.calfail && !o.lock && parked && L.out().seq_state == S_CALFAIL, name,
            "calfail %d at %.1f us, lock %d, parked (PRE %d, pfd_hold %d, no packets after) %d", o.calfail, t_cf * 1e6,
            o.lock, L.out().pre, L.out().pfd_hold, parked);
    }

    // ---- FB stopped at start: every count 0, no lock, CALFAIL without a hang --------------------------------------
    {
      Loop L(p);
      L.hooks.fb_stop_from = 0;
      cold(L, 16, 2e-3);
      no_lost(L);
      check(L.out().calfail && !L.out().lock && L.out().last_count == 0, "fb_stopped_at_start",
            "calfail %d at %.1f us, lock %d, last_count %d", L.out().calfail, now(L) * 1e6, L.out().lock,
            L.out().last_count);
    }

    // ---- FB stopped in lock: flagged (count 0) within two windows, lock dropped; FB back and a write: relock -------
    {
      Loop L(p);
      double tl = cold(L, 16, 300e-6);
      double t0 = now(L);
      L.hooks.fb_stop_from = t0;
      L.hooks.fb_stop_to = t0 + 30e-6;
      bool flagged = false;
      double t_flag = -1;
      L.run(t0 + 30e-6, [&](const Loop& l) {
        if (!flagged && l.out().mon && l.out().lol) { flagged = true; t_flag = now(l) - t0; }
        return false;
      });
      bool dropped = !L.out().lock;
      Config c;
      c.ndiv = 16;
      L.hooks.writes.push_back({now(L) + 1e-6, c});
      double since = -1;
      L.run(now(L) + 300e-6, [&](const Loop& l) {
        if (!l.out().lock || l.out().calfail) { since = -1; return l.out().calfail != 0; }
        if (since < 0) since = now(l);
        return now(l) - since >= 10e-6;
      });
      no_lost(L);
      check(tl > 0 && flagged && t_flag <= 2 * Tw + 2e-6 && dropped && L.out().lock, "fb_stopped_in_lock",
            "locked at %s; flagged %s after the stop (mon and lol), lock dropped %d; relocked after a write %d",
            us(tl).c_str(), us(t_flag).c_str(), dropped, L.out().lock);
    }

    // ---- drift past a band edge after lock: the table falls 35% over 100 us (beyond one band's fine range at any
    //      lock point); the logic searches again and relocks --
    {
      Loop L(p);
      double tl = cold(L, 16, 300e-6);
      int band0 = L.out().band;
      double t0 = now(L);
      L.hooks.scale = {{t0 + 5e-6, 1.0}, {t0 + 105e-6, 0.65}};
      bool lost = false;
      double since = -1;
      L.run(t0 + 800e-6, [&](const Loop& l) {
        if (!l.out().lock) { lost = true; since = -1; return l.out().calfail != 0; }
        if (!lost || now(l) < t0 + 105e-6) return false;
        if (since < 0) since = now(l);
        return now(l) - since >= 20e-6;
      });
      double v = 0;
      // The lock point on the final table. The search ran while the table was still falling (until t0 + 105 us), so
      // the band it chose may end with its lock point a little above W: the case asks that it stays within the
      // loop's tracking range, below the V-to-I clamp (0.84 V: the top of W + 5% of current), and that the loop
      // relocked there. A lock point above the clamp would mean the search chose a band that cannot hold lock.
      Oscillator o16(p);
      bool fits = o16.lock_point(16 * p.f_ref / 0.65, L.out().band, v) && v >= W_LO && v <= 0.84;
      no_lost(L);
      check(tl > 0 && lost && L.out().lock && !L.out().calfail && L.out().band < band0 && fits, "drift_band_edge",
            "locked in band %d at %s; lost lock %d; relocked %d in band %d (lock point %.3f V on the final table) at %s",
            band0, us(tl).c_str(), lost, L.out().lock, L.out().band, v, us(since).c_str());
    }

    // ---- N written while locked: 16 -> 12 -> 10 -> 16 ------------------------------------------------------------
    {
      Loop L(p);
      double tl = cold(L, 16, 300e-6);
      bool all = tl > 0;
      std::string seen;
      for (int n : {12, 10, 16}) {
        Config c;
        c.ndiv = n;
        L.hooks.writes.push_back({now(L) + 0.3e-6, c});
        double since = -1, t_w = now(L);
        L.run(t_w + 300e-6, [&](const Loop& l) {
          if (now(l) < t_w + 1e-6) return false;      // the write has not reached the logic yet
          if (!l.out().lock || l.out().calfail) { since = -1; return l.out().calfail != 0; }
          if (since < 0) since = now(l);
          return now(l) - since >= 10e-6;
        });
        double v;
        bool ok = L.out().lock && L.out().ndiv == n && band_fits(p, L.out().band, n * p.f_ref, v);
        all = all && ok;
        char b[80];
        std::snprintf(b, sizeof b, " N %d: %s in band %d, %s after the write;", n, ok ? "relocked" : "NOT relocked",
                      L.out().band, us(since < 0 ? -1 : since - t_w).c_str());
        seen += b;
      }
      // the analog lock at the last N: FB periods at 1/f_ref and phase within 100 ps to the end
      all = all && lock_time(L.ref_edges, L.fb_edges, p.f_ref) > 0;
      no_lost(L);
      check(all, "n_written_in_lock", "%s", seen.c_str());
    }

    // ---- start at VCTRL = VDD in the top band (DR-5): the loop must recover --------------------------------------
    {
      Loop L(p);
      Config c;
      c.ndiv = 16; c.band = 0; c.trim = 4; c.aid_en = 1; c.direct = 1;
      L.start_direct(p.vdd, 1e-9, c);
      double since = -1;
      L.run(500e-6, [&](const Loop& l) {
        if (!l.out().lock || l.out().calfail) { since = -1; return l.out().calfail != 0; }
        if (since < 0) since = now(l);
        return now(l) - since >= 10e-6;
      });
      no_lost(L);
      check(L.out().lock && !L.out().calfail && lock_time(L.ref_edges, L.fb_edges, p.f_ref) > 0, "start_vdd_top_band",
            "from VC = VCTRL = %.2f V in band 0: lock %d at %s in band %d, %d packets down, %d up", p.vdd,
            L.out().lock, us(since).c_str(), L.out().band, L.packets_dn, L.packets_up);
    }

    // ---- the monitor at +2% and -2%: the oscillator forced off by that much after lock, flagged within 3 windows ---
    for (int n : {16, 10}) {
      for (double e : {+0.02, -0.02}) {
        Loop L(p);
        double tl = cold(L, n, 300e-6);
        double t0 = now(L);
        L.hooks.force_from = t0;
        L.hooks.force_ratio = 1 + e;
        double t_flag = -1;
        L.run(t0 + 3 * Tw + 1e-6, [&](const Loop& l) {
          if (l.out().mon) { t_flag = now(l) - t0; return true; }
          return false;
        });
        bool ok = tl > 0 && t_flag >= 0;
        if (!ok) ++missed;
        char name[40];
        std::snprintf(name, sizeof name, "monitor_N%d_%+.0fpct", n, e * 100);
        no_lost(L);
        check(ok, name, "locked at %s; oscillator forced to %+.0f%%: mon after %s (last_count %d)", us(tl).c_str(),
              e * 100, us(t_flag).c_str(), L.out().last_count);
      }
    }

    // ---- the monitor over a locked loop: at least 100 windows at N = 16 and 10, never flagged --------------------
    for (int n : {16, 10}) {
      Loop L(p);
      double tl = cold(L, n, 300e-6);
      double t0 = now(L);
      int raised = 0, left = 0;
      Outputs prev = L.out();
      L.run(t0 + 110 * Tw, [&](const Loop& l) {
        const Outputs& o = l.out();
        if ((o.mon && !prev.mon) || (o.lol && !prev.lol)) ++raised;
        if (o.seq_state != S_LOCKED && prev.seq_state == S_LOCKED) ++left;
        prev = o;
        return false;
      });
      int still = (L.out().mon || L.out().lol) ? 1 : 0;     // a flag standing at the end (set before and kept)
      falses += raised + left + still + (tl > 0 ? 0 : 1);
      char name[32];
      std::snprintf(name, sizeof name, "monitor_quiet_N%d", n);
      no_lost(L);
      check(tl > 0 && raised == 0 && left == 0 && still == 0 && L.out().lock, name,
            "110 windows after lock: %d flags raised, %d exits from LOCKED, mon or lol standing %d, lock %d, last_count %d",
            raised, left, still, L.out().lock, L.out().last_count);
    }

    // ---- the lock aid at +-0.5, 3, 10, 30%: no packet at 0.5%, the right sign elsewhere (its rounds in 6.5 us) -------
    for (double e : {0.005, 0.03, 0.10, 0.30}) {
      for (int sgn : {+1, -1}) {
        Loop L(p);
        L.hooks.force_from = 0;
        L.hooks.force_ratio = 1 + sgn * e;                   // FB fast for sgn > 0: FCDN
        Config c;
        c.ndiv = 16; c.band = 4; c.band_ovr = 1; c.trim = 4; c.trim_ovr = 1; c.aid_en = 1; c.direct = 1;
        L.start_direct(p.tap[1], 0.0, c);
        L.run(6.5e-6);
        bool ok;
        if (e < 0.01) ok = L.packets_up == 0 && L.packets_dn == 0;
        else ok = sgn > 0 ? (L.packets_dn > 0 && L.packets_up == 0) : (L.packets_up > 0 && L.packets_dn == 0);
        char name[40];
        std::snprintf(name, sizeof name, "aid_%+.1fpct", sgn * e * 100);
        no_lost(L);
        check(ok, name, "FB %s by %.1f%%: %d packets up, %d down in 6.5 us", sgn > 0 ? "fast" : "slow", e * 100,
              L.packets_up, L.packets_dn);
      }
    }

    // ---- the REF-stop hook itself (model code, a known answer): REF stopped from 1.01 us to 2 us, back on the grid
    // shifted by 0.25 T. Held high its last edge is the rising one at 1.02 us (the falling one at 1.01 us leaves it
    // low) and it comes back falling at 2.015 us, rising at 2.025 us; held low its last edge is the falling one at
    // 1.01 us (last rising 1.00 us) and it comes back rising at 2.005 us. No REF sample inside the stop. ----------
    for (int level : {1, 0}) {
      Loop L(p);
      Config c;
      c.ndiv = 16; c.band = 4; c.band_ovr = 1; c.trim = 4; c.trim_ovr = 1; c.aid_en = 1; c.direct = 1;
      L.start_direct(p.tap[1], 0.0, c);
      L.hooks.ref_stop_from = 1.01e-6;
      L.hooks.ref_stop_to = 2.0e-6;
      L.hooks.ref_stop_level = level;
      L.hooks.ref_shift = 0.25;
      double t_fall = -1, t_on = -1, t_off = -1;
      L.hooks.watch = [&](const Loop& l) {
        if (l.ref_stopped() && t_on < 0) { t_on = now(l); t_fall = l.t_ref_fall(); }
        if (!l.ref_stopped() && t_on >= 0 && t_off < 0) t_off = now(l);
      };
      L.run(2.2e-6);
      double last = -1, back = -1;
      int inside = 0;
      for (double t : L.ref_edges) {
        if (t < 1.5e-6) last = t;
        else if (back < 0) back = t;
      }
      for (const RefSample& s : L.samples) inside += s.t > last + 1e-12 && s.t < back - 1e-12;
      const double want_last = level ? 1.02e-6 : 1.00e-6, want_back = level ? 2.025e-6 : 2.005e-6;
      const double want_on = level ? 1.02e-6 : 1.01e-6, want_off = level ? 2.015e-6 : 2.005e-6;
      bool ok = std::fabs(last - want_last) < 1e-12 && std::fabs(back - want_back) < 1e-12 &&
                std::fabs(t_on - want_on) < 1e-12 && std::fabs(t_off - want_off) < 1e-12 &&
                std::fabs(t_fall - 1.01e-6) < 1e-12 && inside == 0 && L.fb_edges.size() > 100;
      char name[40];
      std::snprintf(name, sizeof name, "ref_stop_hook_%s", level ? "high" : "low");
      check(ok, name,
            "REF's last rising edge %.4f us (%.4f expected), last falling %.4f us (1.0100), its last edge %.4f us "
            "(%.4f), first edge back %.4f us (%.4f), first rising back %.4f us (%.4f); %d REF samples inside, %zu FB "
            "edges (the model)",
            last * 1e6, want_last * 1e6, t_fall * 1e6, t_on * 1e6, want_on * 1e6, t_off * 1e6, want_off * 1e6,
            back * 1e6, want_back * 1e6, inside, L.fb_edges.size());
    }

    // ---- four drift excursions (RV-7): from lock at N = 16 the table falls 35% past a band edge, rises back, falls,
    // rises; each a loss of lock, a new search and a relock, with lock held 50 us (more than HELD_WINS = 8 windows,
    // 41 us) between them. Each loss is a failed try; only the count's clearing after held lock lets the third and
    // fourth relock (TRIES = 3: without it the third loss ends in CALFAIL, as the next case shows). --------------
    {
      Loop L(p);
      double tl = cold(L, 16, 300e-6, 50e-6);
      int band0 = L.out().band;
      std::vector<Excursion> ex = excursions(L, p, 4, 50e-6);
      bool ok = tl > 0 && ex.size() == 4 && L.out().lock && !L.out().calfail;
      std::string seen;
      for (size_t i = 0; i < ex.size(); ++i) {
        const Excursion& e = ex[i];
        ok = ok && e.t_loss > 0 && e.searched && e.t_lock > 0 && !e.calfail && e.fits &&
             (i % 2 == 0 ? e.band < band0 : e.band == band0);
        char b[200];
        std::snprintf(b, sizeof b, " %zu (table %s): lost at %.1f us, lock flag at %.1f us (%.1f us after), band %d "
                      "(lock point %.3f V), trim %d, %d failed try;", i + 1, i % 2 == 0 ? "x0.65" : "x1",
                      e.t_loss * 1e6, e.t_lock * 1e6, (e.t_lock - e.t_loss) * 1e6, e.band, e.v, e.trim, e.fails);
        seen += b;
      }
      no_lost(L);
      check(ok, "drift_four_excursions", "locked in band %d at %s;%s calfail %d, lock %d at the end", band0,
            us(tl).c_str(), seen.c_str(), L.out().calfail, L.out().lock);
    }

    // ---- the same excursions with lock held only 15 us (three windows) between them: the try count is not cleared,
    // and the third loss is the TRIES-th failed try: CALFAIL (a loop that cannot hold lock still parks). ----------
    {
      Loop L(p);
      double tl = cold(L, 16, 300e-6, 50e-6);
      std::vector<Excursion> ex = excursions(L, p, 3, 15e-6);
      bool ok = tl > 0 && ex.size() == 3 && ex[0].t_lock > 0 && ex[1].t_lock > 0 && ex[2].calfail && L.out().calfail &&
                L.out().seq_state == S_CALFAIL;
      std::string seen;
      for (size_t i = 0; i < ex.size(); ++i) {
        char b[120];
        std::snprintf(b, sizeof b, " %zu: lost at %.1f us, %s;", i + 1, ex[i].t_loss * 1e6,
                      ex[i].calfail ? "CALFAIL" : ex[i].t_lock > 0 ? "relocked" : "not relocked");
        seen += b;
      }
      no_lost(L);
      check(ok, "drift_short_hold", "lock held 15 us between excursions:%s calfail %d at %.1f us", seen.c_str(),
            L.out().calfail, now(L) * 1e6);
    }

    // ---- REF lost (RV-10): stopped high and low for 4 us (i) in LOCKED, (ii) in ACQ during a lock-aid packet (a
    // direct start in the searched band, VCTRL 0.40 V: FB about 10% slow, FCUP; 0.78 V: about 10% fast, FCDN),
    // (iii) in the band search; back on a shifted grid. ----------------------------------------------------------
    int band16 = -1, trim16 = -1;
    {
      Loop L(p);
      cold(L, 16, 300e-6);
      band16 = L.out().band;
      trim16 = L.out().trim;
      no_lost(L);
    }
    for (int level : {1, 0}) {
      Loop L(p);
      cold(L, 16, 300e-6);
      ref_lost(L, p, level ? "ref_lost_locked_high" : "ref_lost_locked_low", level, level ? 0.25 : 0.6, true,
               [](const Outputs& o) { return o.seq_state == S_LOCKED && o.lock == 1; });
    }
    for (int level : {1, 0}) {
      Loop L(p);
      Config c;
      c.ndiv = 16; c.band = band16; c.trim = trim16; c.aid_en = 1; c.direct = 1;
      L.start_direct(level ? 0.40 : 0.78, 1e-9, c);
      L.run(50e-6, [](const Loop& l) { return l.out().fcup || l.out().fcdn; });
      auto up = [](const Outputs& o) { return o.seq_state == S_ACQ && o.fcup == 1; };
      auto dn = [](const Outputs& o) { return o.seq_state == S_ACQ && o.fcdn == 1; };
      ref_lost(L, p, level ? "ref_lost_acq_high" : "ref_lost_acq_low", level, level ? 0.5 : 0.9, true,
               level ? +up : +dn);
    }
    for (int level : {1, 0}) {
      Loop L(p);
      Config c;
      c.ndiv = 16;
      L.start_cold(0.0, 1e-9, c);
      L.hooks.writes.push_back({0.0, c});
      int k = 0;
      L.run(100e-6, [&](const Loop& l) { return l.out().seq_state == S_SEARCH && ++k >= 100; });
      ref_lost(L, p, level ? "ref_lost_search_high" : "ref_lost_search_low", level, level ? 0.33 : 0.75, false,
               [](const Outputs& o) { return o.seq_state == S_SEARCH; });
    }

    // ---- REF lost and FB stopped while it is: the watchdog (on FB) cannot let go. With REF back and FB still
    // stopped the logic must not hang in LOST: a window there counts no FB edge, a failed try, on as a stopped FB to
    // CALFAIL under the override (PFD held, filter at VMID). FB back and a host write: LOST once more, the watchdog
    // lets go, a new search, lock. ------------------------------------------------------------------------------------
    {
      Loop L(p);
      double tl = cold(L, 16, 300e-6);
      const double t0 = now(L);
      L.hooks.ref_stop_from = t0;
      L.hooks.ref_stop_to = t0 + 4e-6;
      L.hooks.ref_stop_level = 0;
      L.hooks.ref_shift = 0.4;
      L.hooks.fb_stop_from = t0 + 2e-6;
      L.hooks.fb_stop_to = t0 + 150e-6;
      bool held = true;                 // from the flag on, until the write: PFD held, filter at VMID
      bool flagged = false;
      L.hooks.watch = [&](const Loop& l) {
        const Outputs& o = l.out();
        if (o.pfd_hold && o.pre == 2 && !o.lock && o.lol && o.mon) flagged = true;
        else if (flagged) held = false;
      };
      L.run(t0 + 140e-6);
      L.hooks.watch = nullptr;
      bool parked = L.out().calfail && L.out().seq_state == S_CALFAIL;
      std::vector<int> st = states_from(L, t0);
      Config c;
      c.ndiv = 16;
      L.hooks.writes.push_back({t0 + 160e-6, c});
      L.run(t0 + 161e-6);               // to the write (run_held stops at once in CALFAIL)
      double t_lock = run_held(L, t0 + 400e-6, 10e-6);
      std::vector<int> st2 = states_from(L, t0 + 160e-6);
      check(tl > 0 && flagged && held && parked && t_lock > 0 && !L.out().calfail, "ref_and_fb_lost",
            "REF stopped low at %.2f us for 4 us, FB stopped from 2 us on for 148 us: outputs forced and held %d; "
            "at %.0f us (FB still stopped) calfail %d (states %s); FB back at 150 us, a write at 160 us: states %s, "
            "lock flag at %s",
            t0 * 1e6, flagged && held, 140.0, parked, states_str(st).c_str(), states_str(st2).c_str(),
            us(t_lock < 0 ? -1 : t_lock - t0).c_str());
    }

    // ---- no false REF-lost flag: every case above whose REF runs throughout never enters LOST ---------------------
    check(lost_runs > 0 && lost_edges > 0 && lost_false == 0, "no_false_lost",
          "%d runs with REF running, %ld REF rising edges: %d entries into LOST (seq_state 11)", lost_runs, lost_edges,
          lost_false);

    std::printf("bench_errors = %d\n", errors);
    std::printf("monitor_missed = %d\n", missed);
    std::printf("monitor_false = %d\n", falses);
    return 0;
  } catch (const std::exception& e) {
    std::fprintf(stderr, "logic: %s\n", e.what());
    return 1;
  }
}
