// Private to fira_char: stimulus waveforms and waveform measurements.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "fira/char.h"

namespace fira::ch {

// Piecewise-linear source per input pin, and when each step of the sequence starts and ends.
struct Stim {
  std::map<std::string, std::vector<std::pair<double, double>>> pwl;  // pin -> (t, v)
  std::vector<double> start, end;  // per step
  // edges of the sequence: step, pin, 50% time, rising
  struct Edge {
    int step;
    std::string pin;
    double t50;
    bool rise;
  };
  std::vector<Edge> edges;
  double tstop = 0;
};

// How a sequence is laid out in time. Steps last `step`; edges sit `lead` after a step's start.
// Measured edges (any '^'/'v') ramp at `slew` (20-80 %), every other level change at `quiet`.
// The last step may be special: `last` tells the 50% time of the edge of each pin relative to the
// last step's start, and `pulse` a second edge (pin returns to its level) that long after the first.
struct Layout {
  double step = 2.5e-9, lead = 0.2e-9, quiet = 0.05e-9, vdd = 1.8;
  // the first step holds the levels the transient's operating point at t = 0 starts from: it needs no
  // time to settle, only to start (any longer step_len[0] is cut to this)
  double first_step = 0.5e-9;
  std::map<std::string, double> slew;        // per pin slew of its measured edges (default quiet)
  std::vector<double> step_len;              // per step override (0 = step)
  std::map<std::string, double> last_at;     // pin -> 50% time in the last step (setup/hold/pulse)
  std::string pulse_pin;
  double pulse_width = 0;
};
Stim layout(const Family& f, const std::vector<Step>& seq, const Layout& l);

// ngspice commands that load a stimulus into the sources v_<pin>.
std::vector<std::string> alter_commands(const Stim& s);

// Waveform helpers (t and v of equal length).
double value_at(const std::vector<double>& t, const std::vector<double>& v, double at);
// first crossing of level in direction dir (+1 rising, -1 falling, 0 either) in [a, b]; NaN if none
double cross(const std::vector<double>& t, const std::vector<double>& v, double level, int dir, double a, double b);
// last crossing before b in [a, b]
double cross_back(const std::vector<double>& t, const std::vector<double>& v, double level, int dir, double a,
                  double b);
int crossings(const std::vector<double>& t, const std::vector<double>& v, double level, double a, double b);
double integral(const std::vector<double>& t, const std::vector<double>& v, double a, double b);
double min_in(const std::vector<double>& t, const std::vector<double>& v, double a, double b);
double max_in(const std::vector<double>& t, const std::vector<double>& v, double a, double b);

std::string lower(std::string s);
std::string num(double v);  // ngspice number text, exact enough to round-trip

}  // namespace fira::ch
