#include "loop.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "Vpll_ctrl.h"
#include "table.h"
#include "verilated.h"

Loop::Loop(const Params& p)
    : p_(p), osc_(p), pump_(p), filt_(p.r_ohm, p.c1_f, p.c2_f, p.vdd), ctx_(new VerilatedContext),
      top_(new Vpll_ctrl(ctx_.get(), "pll_ctrl")) {}

Loop::~Loop() { top_->final(); }

void Loop::set_cfg(const Config& c) {
  top_->cfg_ndiv = c.ndiv & 31;
  top_->cfg_band = c.band & 15;
  top_->cfg_band_ovr = c.band_ovr & 1;
  top_->cfg_trim = c.trim & 7;
  top_->cfg_trim_ovr = c.trim_ovr & 1;
  top_->cfg_aid_en = c.aid_en & 1;
  top_->cfg_direct = c.direct & 1;
}

void Loop::eval() { top_->eval(); }

void Loop::read() {
  o_.fcup = top_->fcup;
  o_.fcdn = top_->fcdn;
  o_.pre = top_->pre;
  o_.pfd_hold = top_->pfd_hold;
  o_.band = top_->band;
  o_.trim = top_->trim;
  o_.ndiv = top_->ndiv;
  o_.lock = top_->lock;
  o_.lol = top_->lol;
  o_.mon = top_->mon;
  o_.calfail = top_->calfail;
  o_.last_count = top_->last_count;
  o_.seq_state = top_->seq_state;
}

// The logic's outputs take effect at once: the lock aid's current into VC (off while the filter is preset: the
// pump's own PRE gate), the preset tie, the PFD's hold.
void Loop::apply(bool first) {
  Outputs old = o_;
  read();
  if (!first) {
    if (o_.fcup && !old.fcup) ++packets_up;
    if (o_.fcdn && !old.fcdn) ++packets_dn;
  }
  double v = filt_.vctrl;
  i_vc_ = o_.pre ? 0.0 : (o_.fcup ? pump_.is_up(v) : 0.0) - (o_.fcdn ? pump_.is_dn(v) : 0.0);
  if (o_.pre || o_.pfd_hold) {
    Pfd::Events ev;
    pfd_.reset(t_, p_, ev);
    pump_events(ev);
  } else if (!first && o_.lock != old.lock) {
    // the PFD's pulse limit follows lock: rising, it times a pulse on now from here; falling, a cut pulse resumes
    Pfd::Events ev;
    if (o_.lock && pfd_.state != 0) push(t_ + p_.pfd_limit, LIMIT, double(pfd_.pulse));
    if (!o_.lock) pfd_.unlimit(t_, p_, ev);
    pump_events(ev);
  }
}

// An edge into the PFD; a pulse it begins while lock is high is cut pfd_limit after the pump starts.
void Loop::pfd_edge(bool is_ref) {
  if (o_.pre || o_.pfd_hold) return;
  Pfd::Events ev;
  long before = pfd_.pulse;
  pfd_.edge(is_ref, t_, filt_.vctrl, o_.trim, pump_, ev);
  pump_events(ev);
  if (o_.lock && pfd_.pulse != before) push(t_ + p_.pfd_delay + p_.pfd_limit, LIMIT, double(pfd_.pulse));
}

void Loop::pump_events(Pfd::Events& ev) {
  for (auto& e : ev) push(e.first, PUMP, e.second);
}

double Loop::scale(double t) const {
  const auto& s = hooks.scale;
  if (s.empty()) return 1.0;
  if (t <= s.front().first) return s.front().second;
  if (t >= s.back().first) return s.back().second;
  for (size_t i = 1; i < s.size(); ++i)
    if (t < s[i].first)
      return s[i - 1].second + (s[i].second - s[i - 1].second) * (t - s[i - 1].first) / (s[i].first - s[i - 1].first);
  return s.back().second;
}

double Loop::vscale(double t, double v) const {
  const auto& s = hooks.vscale;
  if (s.empty()) return 1.0;
  auto at = [&](size_t i) {
    if (s[i].second.size() != hooks.scale_v.size())
      throw std::runtime_error("hooks.vscale: an entry's ratios do not match scale_v's points");
    return interp_flat(hooks.scale_v, s[i].second, v);
  };
  if (t <= s.front().first) return at(0);
  if (t >= s.back().first) return at(s.size() - 1);
  size_t i = 1;
  while (t >= s[i].first) ++i;                       // s[i-1].first <= t < s[i].first
  double w = (t - s[i - 1].first) / (s[i].first - s[i - 1].first);
  return (1 - w) * at(i - 1) + w * at(i);
}

double Loop::table_ratio(double t_rel, double v) const { return scale(t_rel) * vscale(t_rel, v); }

double Loop::fosc(double t, double v) const {
  double tr = t - t_ref0_;                           // hook times count from the first REF edge
  if (tr >= hooks.force_from && tr < hooks.force_to) return hooks.force_ratio * n() * p_.f_ref;
  return osc_.freq(v, o_.band) * table_ratio(tr, v);
}

// The analog state at the start: VC = VCTRL = v0, the first REF edge at t_ref0_, the oscillator's phase set so
// that the first FB edge follows it by phase_s (the oscillator's crossing div_delay earlier, at v0's frequency).
void Loop::init_analog(double v0, double phase_s) {
  filt_.vc = filt_.vctrl = std::clamp(v0, 0.0, p_.vdd);
  vosc_ = filt_.vctrl;                                // the tuning path settled at the start
  double tc_rel = phase_s - p_.div_delay;             // oscillator crossing, from the first REF edge
  t_ = 0;
  t_ref0_ = std::max(0.0, -tc_rel) + 1e-9;
  next_ref_ = t_ref0_;
  ref_grid_ = t_ref0_;
  t_ref_fall_ = -1;
  ref_stopped_ = false;
  double f0 = fosc(t_ref0_, filt_.vctrl);
  div_ = Divider{};
  div_.rise_at = std::ceil(f0 * (t_ref0_ + tc_rel) + 1.0);
  phase_ = div_.rise_at - f0 * (t_ref0_ + tc_rel);
  i_ctrl_ = i_vc_ = 0;
  ref_high_ = false;
  n_ref_ = 0;
  pfd_ = Pfd{};
}

void Loop::start_cold(double v0, double phase_s, const Config& cfg) {
  set_cfg(cfg);
  top_->cfg_we = 0;
  top_->ref_clk = 0;
  top_->fb_clk = 0;
  top_->rst_n = 1;
  eval();
  top_->rst_n = 0;                                   // Verilated flops start at 0: reset needs an edge
  eval();
  for (int i = 0; i < 4; ++i) {
    top_->ref_clk = 1; top_->fb_clk = 1; eval();
    top_->ref_clk = 0; top_->fb_clk = 0; eval();
  }
  init_analog(v0, phase_s);
  top_->rst_n = 1;                                   // released before the first REF edge
  eval();
  apply(true);
}

void Loop::start_direct(double v0, double phase_s, const Config& cfg) {
  // logic alone on ideal clocks (REF and FB at f_ref): reset, release, a write, until the preset is off
  set_cfg(cfg);
  top_->cfg_we = 0;
  top_->ref_clk = 0;
  top_->fb_clk = 0;
  top_->rst_n = 1;
  eval();
  top_->rst_n = 0;
  eval();
  auto cycle = [&]() {
    top_->ref_clk = 1; eval();
    top_->fb_clk = 1; eval();
    top_->ref_clk = 0; eval();
    top_->fb_clk = 0; eval();
  };
  for (int i = 0; i < 3; ++i) cycle();
  top_->rst_n = 1;
  eval();
  for (int i = 0; i < 4; ++i) cycle();
  top_->cfg_we = 1;
  eval();
  cycle();
  top_->cfg_we = 0;
  eval();
  int i = 0;
  for (; i < 200; ++i) {
    cycle();
    read();
    if (i >= 3 && o_.pre == 0) break;
  }
  if (i == 200) throw std::runtime_error("direct start: the logic still presets the filter 200 REF cycles after the write");
  init_analog(v0, phase_s);
  apply(true);
}

// One sub-step towards t1 (<= SUBSTEP): the filter exactly, the phase by Simpson's rule; stops at a terminal count
// or FB fall of the divider if the phase reaches it. Returns true if it stopped there.
bool Loop::substep(double t1) {
  double h = t1 - t_;
  bool tie = o_.pre != 0;
  double vt = tie ? p_.tap[std::min(o_.pre, 3) - 1] : 0.0;
  Filter fm = filt_, fe = filt_;
  fm.step(0.5 * h, i_vc_, i_ctrl_, tie, vt, p_.tap_r);
  fe.step(h, i_vc_, i_ctrl_, tie, vt, p_.tap_r);
  // the oscillator follows VCTRL through the tuning path's lag (lag_step, RV-8), VCTRL linear over each half
  double tau = p_.tune_pole + p_.tune_delay;
  double xm = lag_step(vosc_, filt_.vctrl, fm.vctrl, 0.5 * h, tau), xe = lag_step(xm, fm.vctrl, fe.vctrl, 0.5 * h, tau);
  double f0 = fosc(t_, vosc_), f1 = fosc(t_ + 0.5 * h, xm), f2 = fosc(t1, xe);
  double dphi = h / 6.0 * (f0 + 4 * f1 + f2);
  double need = div_.next() - phase_;
  if (dphi < need) {
    filt_ = fe;
    vosc_ = xe;
    phase_ += dphi;
    t_ = t1;
    return false;
  }
  // f(s) = f0 + a s + b s^2 through the three points; phi(s) = f0 s + a s^2/2 + b s^3/3 = need, by Newton
  double a = (4 * f1 - 3 * f0 - f2) / h, b = (2 * f2 - 4 * f1 + 2 * f0) / (h * h);
  double s = std::clamp(need / std::max(f0, 1e-3 * (f1 + f2)), 0.0, h);
  for (int k = 0; k < 30; ++k) {
    double phi = f0 * s + a * s * s / 2 + b * s * s * s / 3 - need;
    double fs = f0 + a * s + b * s * s;
    if (fs <= 0) break;
    double ds = phi / fs;
    s = std::clamp(s - ds, 0.0, h);
    if (std::fabs(ds) < 1e-18) break;
  }
  double u0 = filt_.vctrl;
  filt_.step(s, i_vc_, i_ctrl_, tie, vt, p_.tap_r);
  vosc_ = lag_step(vosc_, u0, filt_.vctrl, s, tau);
  t_ += s;
  phase_ = div_.next();
  bool rise = div_.fire(n());
  push(t_ + p_.div_delay, rise ? FB_RISE : FB_FALL);
  return true;
}

// REF stopped (hooks.ref_stop_*): after REF's edge at t_edge, if that edge left REF at the stop's level inside the
// stop, it was the last: the next is the first edge after ref_stop_to that leaves the level, on the shifted grid.
void Loop::ref_stop(double t_edge) {
  const double T = 1.0 / p_.f_ref;
  double tr = t_edge - t_ref0_;
  if (ref_high_ != (hooks.ref_stop_level != 0) || tr < hooks.ref_stop_from || tr >= hooks.ref_stop_to) return;
  ref_grid_ = t_ref0_ + hooks.ref_shift * T;
  double tb = t_ref0_ + hooks.ref_stop_to;
  if (ref_high_) {                                   // held high: back with a falling edge, ref_grid_ + (k + 0.5) T
    n_ref_ = long(std::ceil((tb - ref_grid_) / T - 0.5));
    next_ref_ = ref_grid_ + (double(n_ref_) + 0.5) * T;
  } else {                                           // held low: back with a rising edge, ref_grid_ + k T
    n_ref_ = long(std::ceil((tb - ref_grid_) / T));
    next_ref_ = ref_grid_ + double(n_ref_) * T;
  }
  if (next_ref_ <= t_edge) throw std::runtime_error("hooks.ref_stop: REF's first edge back is not after its last");
  ref_stopped_ = true;
}

void Loop::run(double t_stop_rel, const std::function<bool(const Loop&)>& stop) {
  double t_stop = t_ref0_ + t_stop_rel;
  const double T = 1.0 / p_.f_ref;
  for (; writes_queued_ < hooks.writes.size(); ++writes_queued_)
    push(t_ref0_ + hooks.writes[writes_queued_].first, WRITE_ON, double(writes_queued_));
  while (t_ < t_stop) {
    double t_ev = std::min({next_ref_, q_.empty() ? INF : q_.top().t, t_stop});
    while (t_ < t_ev) {
      if (substep(std::min(t_ev, t_ + SUBSTEP))) t_ev = std::min(t_ev, q_.top().t);
      if (hooks.watch) hooks.watch(*this);
    }
    if (t_ >= t_stop) break;
    if (next_ref_ <= t_) {                           // REF edge
      ref_stopped_ = false;
      if (!ref_high_) {
        ref_edges.push_back(t_ - t_ref0_);
        samples.push_back({t_ - t_ref0_, filt_.vctrl, filt_.vc, o_});
        pfd_edge(true);
        top_->ref_clk = 1;
        eval();
        apply();
        samples.back().out = o_;
        ref_high_ = true;
        next_ref_ = ref_grid_ + (double(n_ref_) + 0.5) * T;
        ref_stop(t_);
        if (hooks.watch) hooks.watch(*this);
        if (stop && stop(*this)) break;
      } else {
        top_->ref_clk = 0;
        eval();
        apply();
        ref_high_ = false;
        t_ref_fall_ = t_ - t_ref0_;
        next_ref_ = ref_grid_ + double(++n_ref_) * T;
        ref_stop(t_);
        if (hooks.watch) hooks.watch(*this);
      }
      continue;
    }
    Event e = q_.top();
    q_.pop();
    switch (e.kind) {
      case PUMP:
        i_ctrl_ = e.val;
        break;
      case FB_RISE: {
        double tr = t_ - t_ref0_;
        if (tr >= hooks.fb_stop_from && tr < hooks.fb_stop_to) break;   // divider output held low
        fb_edges.push_back(tr);
        pfd_edge(false);
        top_->fb_clk = 1;
        eval();
        apply();
        break;
      }
      case FB_FALL:
        top_->fb_clk = 0;
        eval();
        apply();
        break;
      case WRITE_ON:                                 // the host's strobe: every field loads on its rising edge
        set_cfg(hooks.writes.at(size_t(e.val)).second);
        top_->cfg_we = 1;
        eval();
        apply();
        push(t_ + 10e-9, WRITE_OFF);
        break;
      case WRITE_OFF:
        top_->cfg_we = 0;
        eval();
        apply();
        break;
      case LIMIT: {                                  // the pulse limit's end, if its pulse is still on
        Pfd::Events ev;
        if (o_.lock) pfd_.limit(long(e.val), t_, ev);
        pump_events(ev);
        break;
      }
      default:
        break;
    }
    if (hooks.watch) hooks.watch(*this);
  }
}

// ---- measures on the edge records ----------------------------------------------------------------------------

std::vector<double> ref_phase_errors(const std::vector<double>& ref, const std::vector<double>& fb) {
  std::vector<double> err(ref.size(), NAN);
  if (ref.size() < 2) return err;
  // the nearest FB edge to each REF edge, if within half a REF period
  for (size_t i = 0; i < ref.size(); ++i) {
    double half = 0.5 * (i + 1 < ref.size() ? ref[i + 1] - ref[i] : ref[i] - ref[i - 1]);
    auto it = std::lower_bound(fb.begin(), fb.end(), ref[i]);
    double best = INF;
    if (it != fb.end()) best = *it - ref[i];
    if (it != fb.begin() && std::fabs(*(it - 1) - ref[i]) < std::fabs(best)) best = *(it - 1) - ref[i];
    if (std::fabs(best) <= half) err[i] = best;
  }
  return err;
}

double lock_time(const std::vector<double>& ref, const std::vector<double>& fb_all, double f_ref, double tol_freq,
                 double tol_phase) {
  if (ref.size() < 2) return -1;
  // FB edges within half a REF period of the REF record, each against its nearest REF edge (pllmeas.phase_error)
  std::vector<double> d(ref.size() - 1);
  for (size_t i = 0; i + 1 < ref.size(); ++i) d[i] = ref[i + 1] - ref[i];
  std::vector<double> ds = d;
  std::nth_element(ds.begin(), ds.begin() + ds.size() / 2, ds.end());
  double half = 0.5 * ds[ds.size() / 2];
  std::vector<double> fb, err;
  for (double t : fb_all) {
    if (t < ref.front() - half || t > ref.back() + half) continue;
    auto j = std::lower_bound(ref.begin(), ref.end(), t);          // ref[j-1] < t <= ref[j]
    double hi = j == ref.end() ? ref.back() : *j;
    double lo = j == ref.begin() ? ref.front() : *(j - 1);
    double nearest = std::fabs(t - lo) <= std::fabs(hi - t) ? lo : hi;
    fb.push_back(t);
    err.push_back(t - nearest);
  }
  if (fb.size() < 2) return -1;
  const double T = 1.0 / f_ref;
  long k = 0;
  for (size_t i = 0; i < fb.size(); ++i)
    if (std::fabs(err[i]) > tol_phase) k = std::max<long>(k, long(i) + 1);
  for (size_t i = 0; i + 1 < fb.size(); ++i)
    if (std::fabs(fb[i + 1] - fb[i] - T) > tol_freq * T) k = std::max<long>(k, long(i) + 1);
  if (k > long(fb.size()) - 2) return -1;
  for (size_t i = 0; i + 1 < ref.size(); ++i)
    if (ref[i] > fb.back() + tol_phase) return -1;   // FB stopped before the end
  return fb[size_t(k)];
}
