// The divider: FB rises when the oscillator's phase (in CLKOUT cycles) reaches the terminal count, N cycles after
// the last one, and falls N/2 cycles (rounded down) after it; N is reloaded only at the terminal count (DR-6).
// The FB edges follow the oscillator's edges by div_delay (prescaler and counter).
#pragma once
#include <algorithm>
#include <limits>

struct Divider {
  double rise_at = 0;                                        // phase of the next terminal count (FB rise)
  double fall_at = std::numeric_limits<double>::infinity();  // phase of the next FB fall
  double next() const { return std::min(rise_at, fall_at); }
  // the phase has reached next(): true for a rise (then N, read now, sets the next terminal count), false for a fall
  bool fire(int n) {
    if (fall_at <= rise_at) {
      fall_at = std::numeric_limits<double>::infinity();
      return false;
    }
    double at = rise_at;
    fall_at = at + std::max(1, n / 2);
    rise_at = at + std::max(1, n);
    return true;
  }
};
