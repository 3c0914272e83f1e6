// fira balance: the clock output's rise against its fall on the extracted layout, and the finger
// widths of that output's pull-up and pull-down (fira retarget --balance rise-fall).
//
//   if (balance::applies(cell, o)) {
//     auto m = balance::measure(mag, cell, o, workdir);      // Magic R+C extraction, ngspice at tt
//     auto up = balance::driver(c, m.to, 'p');                // devices whose source/drain is the output
//     balance::set_width(c, up, up.width * m.rise / m.fall);  // then place, route, compact again
//   }
#pragma once
#include <string>
#include <vector>

#include "fira/symbolic.h"

namespace fira::balance {

struct Options {
  double slew_ns = 0.1;       // input slew of the clock edge (20-80 %)
  double load_pf = 0.005;     // load per unit of drive strength (_x<N> multiplies it)
  double tolerance = 0.10;    // |rise/fall - 1| a balanced cell must meet
  double target = 0.05;       // the loop stops once within this
  int max_iter = 6;
  std::string lib = "hs333", corner = "tt_025C_1v80", families = "char/families.txt";
};

// The cell's family drives a clock output (its first delay arc ends on GCLK).
bool applies(const std::string& cell, const Options& o);

struct Measure {
  std::string from, to;  // the arc (CLK, GCLK)
  double rise = 0, fall = 0, load_pf = 0;
  double ratio() const { return rise / fall; }
};
// Extracts <mag> (Magic, R and C, signoff/extract_rc.tcl) in workdir and simulates the clock arc at tt.
Measure measure(const std::string& mag, const std::string& cell, const Options& o, const std::string& workdir);

struct Driver {
  char row = 'p';
  std::vector<size_t> devices;  // indices into Cell::devices
  symbolic::Nm width = 0;       // total over their fingers
  int fingers = 0;
};
// Devices of a row whose source or drain is the net of pin `pin`.
Driver driver(const symbolic::Cell& c, const std::string& pin, char row);
// Spread a new total width over the driver's fingers (5 nm grid, each finger at least `min_w`).
void set_width(symbolic::Cell& c, const Driver& d, symbolic::Nm total, symbolic::Nm min_w);
// Remove n fingers from the driver (the proof that a shrunk pull-up fails the balance check).
void remove_fingers(symbolic::Cell& c, const Driver& d, int n);

}  // namespace fira::balance
