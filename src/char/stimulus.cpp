// Sequences of input steps laid out as piecewise-linear sources.
#include <cmath>
#include <cstdio>

#include "fira/error.h"
#include "internal.h"

namespace fira::ch {

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

std::string num(double v) {
  char b[40];
  std::snprintf(b, sizeof b, "%.9g", v);
  return b;
}

Stim layout(const Family& f, const std::vector<Step>& seq, const Layout& l) {
  Stim s;
  std::map<std::string, double> level;
  const double full_q = l.quiet / 0.6;
  double t = 0;
  for (size_t k = 0; k < seq.size(); ++k) {
    double len = (k < l.step_len.size() && l.step_len[k] > 0) ? l.step_len[k] : l.step;
    if (k == 0 && seq.size() > 1) len = std::min(len, l.first_step);
    s.start.push_back(t);
    bool last = k + 1 == seq.size();
    for (const auto& [pin, v] : seq[k].set) {
      auto& w = s.pwl[pin];
      if (k == 0) {  // first step: levels from t = 0
        double lv = v == '1' ? l.vdd : 0.0;
        w.push_back({0.0, lv});
        level[pin] = lv;
        continue;
      }
      double to = (v == '1' || v == '^') ? l.vdd : 0.0;
      bool measured = v == '^' || v == 'v';
      double slew = measured && l.slew.count(pin) ? l.slew.at(pin) : l.quiet;
      double full = measured ? slew / 0.6 : full_q;
      double t50 = t + l.lead + full / 2;
      if (last && l.last_at.count(pin)) t50 = t + l.last_at.at(pin);
      if (std::fabs(to - level[pin]) < 1e-12) continue;  // no change
      double t0 = t50 - full / 2;
      if (t0 <= w.back().first) throw Error("step " + std::to_string(k + 1) + ": the edge of " + pin + " at " + num(t0) + " s overlaps its previous edge at " + num(w.back().first) + " s");
      w.push_back({t0, level[pin]});
      w.push_back({t0 + full, to});
      s.edges.push_back({static_cast<int>(k), pin, t50, to > level[pin]});
      level[pin] = to;
      if (last && pin == l.pulse_pin) {  // back to the old level after the pulse width
        double back = to > 0 ? 0.0 : l.vdd;
        double b0 = t50 + l.pulse_width - full / 2;
        if (b0 <= t0 + full) b0 = t0 + full + 1e-13;  // narrower than its ramps: a triangle
        w.push_back({b0, to});
        w.push_back({b0 + full, back});
        level[pin] = back;
      }
    }
    t += len;
    s.end.push_back(t);
  }
  s.tstop = t;
  for (const auto& p : f.inputs)
    if (!s.pwl.count(p)) throw Error("sequence does not set input " + p);
  return s;
}

std::vector<std::string> alter_commands(const Stim& s) {
  std::vector<std::string> out;
  for (const auto& [pin, w] : s.pwl) {
    std::string c = "alter @v_" + lower(pin) + "[pwl] = [";
    for (const auto& [t, v] : w) c += " " + num(t) + " " + num(v);
    if (w.size() == 1) c += " " + num(s.tstop + 1e-9) + " " + num(w[0].second);  // a level: two points
    c += " ]";
    out.push_back(c);
  }
  return out;
}

}  // namespace fira::ch
