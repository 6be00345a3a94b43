// The event-driven loop: REF edges, FB edges (the oscillator's phase reaching the divider's count, plus
// div_delay), the PFD's pump changes, the lock aid's packets and the preset from the Verilated pll_ctrl, host
// writes. Between events the filter is solved exactly (filter.h) and the oscillator's phase is integrated from
// f(x(t), band) by Simpson's rule over sub-steps of at most SUBSTEP, x the oscillator's control: VCTRL through the
// tuning path's lag (lag_step in oscillator.h, one pole of tune_pole + tune_delay, RV-8). VCTRL relaxes with
// tau = R C1 C2/(C1 + C2) (17 ns at the design point), so a 0.5 ns sub-step leaves a phase error far below 1 fs
// a cycle; where the phase reaches a terminal count inside a sub-step, the crossing is solved on the quadratic
// through the sub-step's three frequencies and the filter is stepped exactly to it.
#pragma once
#include <functional>
#include <limits>
#include <memory>
#include <queue>
#include <string>
#include <utility>
#include <vector>

#include "divider.h"
#include "filter.h"
#include "oscillator.h"
#include "params.h"
#include "pump.h"

class Vpll_ctrl;
class VerilatedContext;
class Loop;

constexpr double INF = std::numeric_limits<double>::infinity();

// The host's register fields (pll_ctrl's cfg_ inputs).
struct Config {
  int ndiv = 16, band = 8, band_ovr = 0, trim = 4, trim_ovr = 0, aid_en = 1, direct = 0;
};

// Hooks for the logic bench's cases: model code, outside the product RTL. Times count from the first REF edge.
struct Hooks {
  std::vector<std::pair<double, double>> scale;   // (t, factor): the oscillator's table scaled, linear in t
  // (t, ratios at scale_v): the table also times a ratio that depends on VCTRL, linear in v between the scale_v
  // points (ascending; flat outside them, as the drift is measured at W_LO, VMID, W_HI) and linear in t between
  // entries (the first and last entries' ratios held before and after them); every entry has scale_v's size.
  std::vector<double> scale_v;
  std::vector<std::pair<double, std::vector<double>>> vscale;
  double force_from = INF, force_to = INF;        // oscillator forced to force_ratio * N * f_ref in [from, to)
  double force_ratio = 1;
  double fb_stop_from = INF, fb_stop_to = INF;    // divider output held low in [from, to)
  // REF stopped (RV-10): its last edge is the first at or after ref_stop_from that leaves it at ref_stop_level (1
  // high, 0 low: a whole pulse, no runt); its next is the first edge after ref_stop_to (at or after it) that leaves
  // that level, on the grid shifted by ref_shift periods (REF rising at t_ref0 + (k + ref_shift) T from then on).
  // While stopped no REF edge reaches the logic or the PFD; FB runs on, and the PFD and filter act on the logic's
  // outputs as at any time (an FB edge that no REF edge follows leaves the PFD's DN flop set: the pump sinks Icp
  // until the logic holds the PFD, or for pfd_limit while lock is high).
  double ref_stop_from = INF, ref_stop_to = INF;
  int ref_stop_level = 0;
  double ref_shift = 0;
  std::vector<std::pair<double, Config>> writes;  // host writes (cfg_we pulses) at t
  // Called after every sub-step and every event (REF and FB edges, pump changes, writes) with the logic's outputs
  // as they stand: the bench's probe where no REF edge comes (a stopped REF).
  std::function<void(const Loop&)> watch;
};

// The logic's outputs, sampled after each REF rising edge.
struct Outputs {
  int fcup = 0, fcdn = 0, pre = 0, pfd_hold = 0, band = 0, trim = 0, ndiv = 0;
  int lock = 0, lol = 0, mon = 0, calfail = 0, last_count = 0, seq_state = 0;
};

struct RefSample {
  double t, vctrl, vc;
  Outputs out;
};

class Loop {
 public:
  static constexpr double SUBSTEP = 0.5e-9;

  explicit Loop(const Params& p);
  ~Loop();

  Hooks hooks;
  std::vector<double> ref_edges, fb_edges;   // rising edges seen by the PFD and the logic (s, from the start)
  std::vector<RefSample> samples;            // one a REF rising edge
  int packets_up = 0, packets_dn = 0;        // lock-aid packets (rising edges of fcup, fcdn)

  // Cold start: the analog from VC = VCTRL = v0, the logic from reset with cfg on its inputs (no write).
  void start_cold(double v0, double phase_s, const Config& cfg);
  // Direct start: the logic reset and written with cfg (cfg.direct = 1) on ideal clocks before the run, which
  // then starts from VC = VCTRL = v0 with the logic in acquisition.
  void start_direct(double v0, double phase_s, const Config& cfg);
  // Run to t_stop (s after the first REF edge), or until stop() is true at a REF rising edge.
  void run(double t_stop, const std::function<bool(const Loop&)>& stop = nullptr);

  double t_first_ref() const { return t_ref0_; }
  double now() const { return t_; }
  const Outputs& out() const { return o_; }
  double vctrl() const { return filt_.vctrl; }
  double vc() const { return filt_.vc; }
  double fosc(double t, double vctrl) const;
  double f_osc() const { return fosc(t_, vosc_); }  // the oscillator's frequency now (its control: VCTRL lagged)
  bool ref_stopped() const { return ref_stopped_; } // from REF's last edge of a stop to its first edge back
  double t_ref_fall() const { return t_ref_fall_; } // REF's last falling edge (s from the first REF edge), -1: none
  // The factor on the oscillator's table at t (s after the first REF edge) and VCTRL v: scale times vscale.
  double table_ratio(double t_rel, double v) const;

 private:
  struct Event {
    double t;
    long seq;
    int kind;
    double val;
    bool operator>(const Event& e) const { return t > e.t || (t == e.t && seq > e.seq); }
  };
  enum { PUMP, FB_RISE, FB_FALL, WRITE_ON, WRITE_OFF, LIMIT };

  const Params& p_;
  Oscillator osc_;
  Pump pump_;
  Filter filt_;
  Divider div_;
  Pfd pfd_;
  std::unique_ptr<VerilatedContext> ctx_;
  std::unique_ptr<Vpll_ctrl> top_;
  std::priority_queue<Event, std::vector<Event>, std::greater<Event>> q_;
  long seq_ = 0;
  double t_ = 0, t_ref0_ = 0, next_ref_ = 0, phase_ = 0;
  double ref_grid_ = 0;                             // REF's grid: rising edges at ref_grid_ + k T (t_ref0_ + shift T)
  double t_ref_fall_ = -1;
  bool ref_high_ = false, ref_stopped_ = false;
  long n_ref_ = 0;                                  // the grid index k of REF's last rising edge (high) or next (low)
  size_t writes_queued_ = 0;
  double i_ctrl_ = 0, i_vc_ = 0;
  double vosc_ = 0;                                 // the oscillator's control: VCTRL through the tuning path's lag
  Outputs o_;

  void push(double t, int kind, double val = 0) { q_.push({t, seq_++, kind, val}); }
  void set_cfg(const Config& c);
  void eval();
  void read();
  void apply(bool first = false);
  void init_analog(double v0, double phase_s);
  bool substep(double t1);
  void pump_events(Pfd::Events& ev);
  void pfd_edge(bool is_ref);
  void ref_stop(double t_edge);
  double scale(double t) const;
  double vscale(double t, double v) const;
  int n() const { return o_.ndiv > 0 ? o_.ndiv : 1; }
};

// Phase error of each REF edge (t_FB - t_REF of the nearest FB edge within half a REF period; NaN if none),
// and the lock time as bench/pllmeas.py's lock_time (the first FB edge after which every FB period is within
// tol_freq of 1/f_ref and every |phase error| <= tol_phase to the end, with FB edges to the end), -1 if none.
std::vector<double> ref_phase_errors(const std::vector<double>& ref, const std::vector<double>& fb);
double lock_time(const std::vector<double>& ref, const std::vector<double>& fb, double f_ref,
                 double tol_freq = 1e-3, double tol_phase = 100e-12);
