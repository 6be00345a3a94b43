// Model parameters: one record a line of a text file, '#' starts a comment. Every key is required but osc_partial;
// an unknown, repeated or missing key, a wrong count or an unparsed number is an error (std::runtime_error, naming
// file and line). osc_partial 1 lets the oscillator table leave bands out (the loop bench characterises only the
// bands its start visits): the model stops with an error when the logic selects a band left out.
#pragma once
#include <string>
#include <vector>

struct Params {
  std::string corner;
  double vdd = 0, f_ref = 0;
  double r_ohm = 0, c1_f = 0, c2_f = 0;          // loop filter: R from VC to VCTRL, C1 on VC, C2 on VCTRL
  double tap[3] = {0, 0, 0};                     // VLO, VMID, VHI
  double tap_r = 0;                              // tap source resistance through the preset gates
  std::vector<double> osc_v;                     // VCTRL points, ascending
  std::vector<std::vector<double>> osc_f;        // [band 0..15][point]: CLKOUT frequency, Hz
  std::vector<bool> osc_have;                    // [band 0..15]: in the table (all, unless osc_partial)
  std::vector<double> pump_v, pump_icp;          // pump slope (A = C/s) at trim 4 against VCTRL
  std::vector<double> pump_phase, pump_charge;   // net charge per REF cycle (C) against phase (s), VMID, trim 4
  double trim_gain[8] = {0};                     // pump gain at trim t relative to trim 4
  double is_up = 0, is_dn = 0;                   // lock-aid currents into / out of VC at VMID
  double pfd_reset = 0, pfd_delay = 0, div_delay = 0;
  double pfd_limit = 0;                          // the PFD's pulse limit T_LIM with lock high (s), RV-10
  double tune_pole = 0, tune_delay = 0;          // the tuning path VCTRL -> ring frequency: pole and delay (s), RV-8
};

Params read_params(const std::string& path);
Params parse_params(const std::string& text, const std::string& name);   // the same, from a string (tests)
