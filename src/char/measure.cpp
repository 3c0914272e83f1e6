// Waveform measurements by linear interpolation between simulator time points.
#include <algorithm>
#include <cmath>
#include <limits>

#include "internal.h"

namespace fira::ch {

static const double kNaN = std::numeric_limits<double>::quiet_NaN();

double value_at(const std::vector<double>& t, const std::vector<double>& v, double at) {
  if (t.empty()) return kNaN;
  if (at <= t.front()) return v.front();
  if (at >= t.back()) return v.back();
  size_t i = std::upper_bound(t.begin(), t.end(), at) - t.begin();
  double t0 = t[i - 1], t1 = t[i];
  if (t1 <= t0) return v[i];
  return v[i - 1] + (v[i] - v[i - 1]) * (at - t0) / (t1 - t0);
}

// the crossing of level between time points i-1 and i in direction dir, if any and within [a, b]
static double cross_at(const std::vector<double>& t, const std::vector<double>& v, size_t i, double level, int dir,
                       double a, double b) {
  double y0 = v[i - 1] - level, y1 = v[i] - level;
  bool up = y0 < 0 && y1 >= 0, down = y0 > 0 && y1 <= 0;
  if (!((dir >= 0 && up) || (dir <= 0 && down))) return kNaN;
  double tc = t[i - 1] + (t[i] - t[i - 1]) * (-y0) / (y1 - y0);
  return tc >= a && tc <= b ? tc : kNaN;
}

double cross(const std::vector<double>& t, const std::vector<double>& v, double level, int dir, double a, double b) {
  size_t i = std::lower_bound(t.begin(), t.end(), a) - t.begin();
  for (i = std::max<size_t>(i, 1); i < t.size() && t[i - 1] <= b; ++i) {
    double tc = cross_at(t, v, i, level, dir, a, b);
    if (!std::isnan(tc)) return tc;
  }
  return kNaN;
}

double cross_back(const std::vector<double>& t, const std::vector<double>& v, double level, int dir, double a,
                  double b) {
  size_t i = std::upper_bound(t.begin(), t.end(), b) - t.begin();
  if (i >= t.size()) i = t.size() - 1;
  for (; i >= 1 && t[i] >= a; --i) {
    double tc = cross_at(t, v, i, level, dir, a, b);
    if (!std::isnan(tc)) return tc;
  }
  return kNaN;
}

int crossings(const std::vector<double>& t, const std::vector<double>& v, double level, double a, double b) {
  int n = 0;
  double from = a;
  while (true) {
    double c = cross(t, v, level, 0, from, b);
    if (std::isnan(c)) return n;
    ++n;
    // continue after this time point
    size_t i = std::upper_bound(t.begin(), t.end(), c) - t.begin();
    if (i >= t.size()) return n;
    from = t[i];
  }
}

double integral(const std::vector<double>& t, const std::vector<double>& v, double a, double b) {
  double s = 0;
  double pt = a, pv = value_at(t, v, a);
  size_t i = std::upper_bound(t.begin(), t.end(), a) - t.begin();
  for (; i < t.size() && t[i] < b; ++i) {
    s += 0.5 * (pv + v[i]) * (t[i] - pt);
    pt = t[i], pv = v[i];
  }
  double vb = value_at(t, v, b);
  s += 0.5 * (pv + vb) * (b - pt);
  return s;
}

double min_in(const std::vector<double>& t, const std::vector<double>& v, double a, double b) {
  double m = std::min(value_at(t, v, a), value_at(t, v, b));
  for (size_t i = 0; i < t.size(); ++i)
    if (t[i] > a && t[i] < b) m = std::min(m, v[i]);
  return m;
}
double max_in(const std::vector<double>& t, const std::vector<double>& v, double a, double b) {
  double m = std::max(value_at(t, v, a), value_at(t, v, b));
  for (size_t i = 0; i < t.size(); ++i)
    if (t[i] > a && t[i] < b) m = std::max(m, v[i]);
  return m;
}

}  // namespace fira::ch
