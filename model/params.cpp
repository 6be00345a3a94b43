// Reader of the model's parameter file (format in params.h and the Makefile's model targets).
#include "params.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace {

struct Record { int line; std::vector<std::string> words; };

[[noreturn]] void fail(const std::string& name, int line, const std::string& what) {
  std::ostringstream m;
  m << name;
  if (line > 0) m << ":" << line;
  m << ": " << what;
  throw std::runtime_error(m.str());
}

double number(const std::string& name, int line, const std::string& w) {
  const char* s = w.c_str();
  char* end = nullptr;
  errno = 0;
  double v = std::strtod(s, &end);
  if (end == s || *end != '\0' || errno == ERANGE || !std::isfinite(v)) fail(name, line, "not a number: '" + w + "'");
  return v;
}

std::vector<double> numbers(const std::string& name, const Record& r, size_t first) {
  std::vector<double> v;
  for (size_t i = first; i < r.words.size(); ++i) v.push_back(number(name, r.line, r.words[i]));
  return v;
}

void ascending(const std::string& name, int line, const std::vector<double>& v, const std::string& key) {
  for (size_t i = 1; i < v.size(); ++i)
    if (!(v[i] > v[i - 1])) fail(name, line, key + " must be strictly ascending");
}

}  // namespace

Params parse_params(const std::string& text, const std::string& name) {
  static const std::set<std::string> keys = {
      "corner", "vdd", "f_ref", "r_ohm", "c1_f", "c2_f", "taps", "tap_r", "osc_v", "osc_band", "pump_v",
      "pump_icp", "pump_phase", "pump_charge", "trim_gain", "is_up", "is_dn", "pfd_reset", "pfd_delay", "div_delay",
      "pfd_limit", "tune_pole", "tune_delay", "osc_partial"};
  static const std::set<std::string> optional = {"osc_partial"};
  std::map<std::string, Record> rec;
  std::map<int, Record> bands;
  std::istringstream in(text);
  std::string raw;
  int line = 0;
  while (std::getline(in, raw)) {
    ++line;
    auto hash = raw.find('#');
    if (hash != std::string::npos) raw.erase(hash);
    std::istringstream ws(raw);
    Record r{line, {}};
    for (std::string w; ws >> w;) r.words.push_back(w);
    if (r.words.empty()) continue;
    const std::string& k = r.words[0];
    if (!keys.count(k)) fail(name, line, "unknown key '" + k + "'");
    if (k == "osc_band") {
      if (r.words.size() < 2) fail(name, line, "osc_band needs a band number");
      double b = number(name, line, r.words[1]);
      if (b != std::floor(b) || b < 0 || b > 15) fail(name, line, "band must be an integer 0..15");
      if (bands.count(int(b))) fail(name, line, "osc_band " + r.words[1] + " repeated");
      bands[int(b)] = r;
    } else {
      if (rec.count(k)) fail(name, line, "key '" + k + "' repeated (first on line " + std::to_string(rec[k].line) + ")");
      rec[k] = r;
    }
  }
  for (const auto& k : keys)
    if (k != "osc_band" && !optional.count(k) && !rec.count(k)) fail(name, 0, "missing key '" + k + "'");
  bool partial = false;
  if (rec.count("osc_partial")) {
    const Record& r = rec["osc_partial"];
    if (r.words.size() != 2 || (r.words[1] != "0" && r.words[1] != "1")) fail(name, r.line, "osc_partial takes 0 or 1");
    partial = r.words[1] == "1";
  }
  if (bands.empty()) fail(name, 0, "missing key 'osc_band'");
  for (int b = 0; b < 16; ++b)
    if (!partial && !bands.count(b)) fail(name, 0, "missing key 'osc_band " + std::to_string(b) + "'");

  Params p;
  auto one = [&](const std::string& k) {
    const Record& r = rec[k];
    if (r.words.size() != 2) fail(name, r.line, k + " takes one number");
    return number(name, r.line, r.words[1]);
  };
  auto positive = [&](const std::string& k) {
    double v = one(k);
    if (!(v > 0)) fail(name, rec[k].line, k + " must be positive");
    return v;
  };
  auto list = [&](const std::string& k, size_t least) {
    const Record& r = rec[k];
    auto v = numbers(name, r, 1);
    if (v.size() < least) fail(name, r.line, k + " needs at least " + std::to_string(least) + " numbers");
    return v;
  };

  if (rec["corner"].words.size() != 2) fail(name, rec["corner"].line, "corner takes one word");
  p.corner = rec["corner"].words[1];
  p.vdd = positive("vdd");
  p.f_ref = positive("f_ref");
  p.r_ohm = positive("r_ohm");
  p.c1_f = positive("c1_f");
  p.c2_f = positive("c2_f");
  auto taps = list("taps", 3);
  if (taps.size() != 3) fail(name, rec["taps"].line, "taps takes three voltages");
  ascending(name, rec["taps"].line, taps, "taps");
  for (int i = 0; i < 3; ++i) p.tap[i] = taps[i];
  p.tap_r = positive("tap_r");

  p.osc_v = list("osc_v", 3);
  ascending(name, rec["osc_v"].line, p.osc_v, "osc_v");
  p.osc_f.resize(16);
  p.osc_have.assign(16, false);
  for (int b = 0; b < 16; ++b) {
    if (!bands.count(b)) continue;               // left out of a partial table
    p.osc_have[b] = true;
    const Record& r = bands[b];
    auto f = numbers(name, r, 2);
    if (f.size() != p.osc_v.size())
      fail(name, r.line, "osc_band " + std::to_string(b) + " has " + std::to_string(f.size()) + " frequencies, osc_v " +
                             std::to_string(p.osc_v.size()) + " points");
    for (double x : f)
      if (!(x >= 0)) fail(name, r.line, "negative frequency");
    p.osc_f[b] = f;
  }

  p.pump_v = list("pump_v", 1);
  ascending(name, rec["pump_v"].line, p.pump_v, "pump_v");
  p.pump_icp = list("pump_icp", 1);
  if (p.pump_icp.size() != p.pump_v.size()) fail(name, rec["pump_icp"].line, "pump_icp and pump_v differ in length");
  for (double x : p.pump_icp)
    if (!(x > 0)) fail(name, rec["pump_icp"].line, "pump_icp must be positive");
  p.pump_phase = list("pump_phase", 2);
  ascending(name, rec["pump_phase"].line, p.pump_phase, "pump_phase");
  if (p.pump_phase.front() > -300e-12 + 1e-16 || p.pump_phase.back() < 300e-12 - 1e-16)
    fail(name, rec["pump_phase"].line, "pump_phase must cover -300 ps .. +300 ps");
  p.pump_charge = list("pump_charge", 2);
  if (p.pump_charge.size() != p.pump_phase.size())
    fail(name, rec["pump_charge"].line, "pump_charge and pump_phase differ in length");
  auto tg = list("trim_gain", 8);
  if (tg.size() != 8) fail(name, rec["trim_gain"].line, "trim_gain takes eight numbers");
  for (int t = 0; t < 8; ++t) {
    if (!(tg[t] > 0)) fail(name, rec["trim_gain"].line, "trim_gain must be positive");
    p.trim_gain[t] = tg[t];
  }
  p.is_up = one("is_up");
  p.is_dn = one("is_dn");
  if (p.is_up < 0 || p.is_dn < 0) fail(name, rec["is_up"].line, "is_up and is_dn must not be negative");
  p.pfd_reset = positive("pfd_reset");
  p.pfd_delay = one("pfd_delay");
  p.div_delay = one("div_delay");
  if (p.pfd_delay < 0 || p.div_delay < 0) fail(name, rec["pfd_delay"].line, "delays must not be negative");
  p.pfd_limit = positive("pfd_limit");
  if (!(p.pfd_limit < 1.0 / p.f_ref)) fail(name, rec["pfd_limit"].line, "pfd_limit must be under a REF period");
  p.tune_pole = one("tune_pole");
  p.tune_delay = one("tune_delay");
  if (p.tune_pole < 0) fail(name, rec["tune_pole"].line, "tune_pole must not be negative");
  if (p.tune_delay < 0) fail(name, rec["tune_delay"].line, "tune_delay must not be negative");
  return p;
}

Params read_params(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw std::runtime_error(path + ": cannot open");
  std::stringstream s;
  s << f.rdbuf();
  return parse_params(s.str(), path);
}
