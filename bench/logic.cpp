// Logic bench: pll_ctrl (Verilated, as the RTL stands) self-checked in closed loops around the loop model
// (model/), on the parameter file given (a cycle-based bench: no corner bears on it). Each case prints a line
// "# case NAME: ok|FAIL ..."; the figures are
//   bench_errors   failed checks (every case's),
//   monitor_missed 2% frequency errors that the monitor did not flag within three windows,
//   monitor_false  monitor or loss-of-lock flags raised on a locked loop.
// The oscillator is scaled, forced or its divider output stopped through the model's hooks (model/loop.h), never
// through the product RTL. Exit status 1 when a run cannot be made (a parameter file, a model error).
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <exception>
#include <stdexcept>
#include <string>

#include "linear.h"
#include "loop.h"
#include "oscillator.h"
#include "params.h"
#include "pump.h"

namespace {

const double W_LO = 0.35, W_HI = 0.80;    // tuning window (docs/design.md)
enum { S_ACQ = 6, S_LOCKED = 8, S_CALFAIL = 10 };   // pll_seq's state codes (seq_state)

int errors = 0, missed = 0, falses = 0;

void check(bool ok, const char* name, const char* fmt, ...) {
  char msg[400];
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
      check(o.calfail && !o.lock && parked && L.out().seq_state == S_CALFAIL, name,
            "calfail %d at %.1f us, lock %d, parked (PRE %d, pfd_hold %d, no packets after) %d", o.calfail, t_cf * 1e6,
            o.lock, L.out().pre, L.out().pfd_hold, parked);
    }

    // ---- FB stopped at start: every count 0, no lock, CALFAIL without a hang --------------------------------------
    {
      Loop L(p);
      L.hooks.fb_stop_from = 0;
      cold(L, 16, 2e-3);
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
        check(ok, name, "FB %s by %.1f%%: %d packets up, %d down in 6.5 us", sgn > 0 ? "fast" : "slow", e * 100,
              L.packets_up, L.packets_dn);
      }
    }

    std::printf("bench_errors = %d\n", errors);
    std::printf("monitor_missed = %d\n", missed);
    std::printf("monitor_false = %d\n", falses);
    return 0;
  } catch (const std::exception& e) {
    std::fprintf(stderr, "logic: %s\n", e.what());
    return 1;
  }
}
