// Device netlists: SPICE/CDL subcircuit reader, the symbolic cell as a netlist, parallel merging,
// SPICE writer, and the comparison (a backtracking isomorphism of the device-net graph, pins fixed).
#include <algorithm>
#include <array>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstring>
#include <fstream>
#include <map>
#include <sstream>

#include "fira/error.h"
#include "fira/symbolic.h"

namespace fira::symbolic {
namespace {

std::string lower(std::string s) {
  for (auto& ch : s) ch = char(std::tolower(static_cast<unsigned char>(ch)));
  return s;
}

std::string strip_model(std::string m) {
  m = lower(m);
  const std::string pre = "sky130_fd_pr__";
  if (m.rfind(pre, 0) == 0) m.erase(0, pre.size());
  return m;
}

// a length parameter: bare numbers are um (CDL convention), "u"/"n" suffixes, metres when tiny
Nm length_nm(const std::string& v, const std::string& file, int line) {
  char* end = nullptr;
  double x = std::strtod(v.c_str(), &end);
  std::string suf = lower(end ? end : "");
  if (end == v.c_str() || !std::isfinite(x)) throw Error(file, line, "expected a number, found '" + v + "'");
  double nm;
  if (suf == "u" || suf == "um") nm = x * 1e3;
  else if (suf == "n" || suf == "nm") nm = x;
  else if (suf.empty()) nm = std::fabs(x) < 1e-3 ? x * 1e9 : x * 1e3;
  else throw Error(file, line, "unknown unit '" + suf + "' in '" + v + "'");
  return Nm(std::llround(nm));
}

}  // namespace

Netlist parse_subckt(const std::string& text, const std::string& file, const std::string& subckt) {
  // logical lines: '+' continues the previous line; '*' starts a comment line
  std::vector<std::pair<int, std::string>> lines;
  std::istringstream in(text);
  std::string raw;
  for (int no = 1; std::getline(in, raw); ++no) {
    if (!raw.empty() && raw.back() == '\r') raw.pop_back();
    size_t b = raw.find_first_not_of(" \t");
    if (b == std::string::npos || raw[b] == '*') continue;
    if (raw[b] == '+' && !lines.empty()) lines.back().second += " " + raw.substr(b + 1);
    else lines.emplace_back(no, raw.substr(b));
  }
  Netlist n;
  bool inside = false, found = false;
  for (const auto& [no, ln] : lines) {
    std::istringstream ls(ln);
    std::vector<std::string> t;
    for (std::string w; ls >> w;) t.push_back(w);
    std::string k = lower(t[0]);
    if (k == ".subckt") {
      if (t.size() >= 2 && lower(t[1]) == lower(subckt)) {
        inside = found = true;
        n.name = t[1];
        for (size_t i = 2; i < t.size() && t[i].find('=') == std::string::npos; ++i) n.pins.push_back(t[i]);
      }
      continue;
    }
    if (!inside) continue;
    if (k == ".ends") break;
    if (k[0] != 'x' && k[0] != 'm') continue;
    NlDevice d;
    d.name = t[0];
    size_t p = 1;
    std::vector<std::string> nodes;
    while (p < t.size() && t[p].find('=') == std::string::npos) nodes.push_back(t[p++]);
    if (nodes.size() != 5)
      throw Error(file, no, "device " + t[0] + ": expected 4 nets and a model, found " + std::to_string(nodes.size()) + " words");
    d.d = nodes[0], d.g = nodes[1], d.s = nodes[2], d.b = nodes[3], d.model = strip_model(nodes[4]);
    double mult = 1;
    bool has_w = false, has_l = false;
    for (; p < t.size(); ++p) {
      size_t eq = t[p].find('=');
      if (eq == std::string::npos) throw Error(file, no, "expected key=value, found '" + t[p] + "'");
      std::string key = lower(t[p].substr(0, eq)), val = t[p].substr(eq + 1);
      if (key == "w") d.w = length_nm(val, file, no), has_w = true;
      else if (key == "l") d.l = length_nm(val, file, no), has_l = true;
      else if (key == "m" || key == "mult" || key == "nf") mult *= std::strtod(val.c_str(), nullptr);
    }
    if (!has_w || !has_l) throw Error(file, no, "device " + t[0] + " has no w= or l=");
    if (mult < 1 || mult != std::floor(mult)) throw Error(file, no, "device " + t[0] + ": multiplier is not a whole number");
    d.fingers = int(mult);
    d.w *= Nm(mult);
    n.devices.push_back(d);
  }
  if (!found) throw Error(file, 0, "no .subckt " + subckt);
  return n;
}

Netlist read_subckt(const std::string& path, const std::string& subckt) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error(path, 0, std::string("cannot open netlist: ") + std::strerror(errno));
  std::ostringstream ss;
  ss << in.rdbuf();
  return parse_subckt(ss.str(), path, subckt);
}

Netlist to_netlist(const Cell& c) {
  Netlist n;
  n.name = c.name;
  for (const auto& p : c.pins)
    if (std::find(n.pins.begin(), n.pins.end(), p.net) == n.pins.end()) n.pins.push_back(p.net);
  for (const auto& d : c.devices)
    n.devices.push_back({d.name, d.model, d.sd1, d.g, d.sd2, d.b, d.w(), d.l, int(d.fingers.size())});
  return n;
}

Netlist merge_parallel(const Netlist& in) {
  Netlist n = in;
  n.devices.clear();
  std::map<std::string, size_t> at;
  for (const auto& d : in.devices) {
    std::string key = d.model + " " + std::to_string(d.l) + " " + d.g + " " + d.b + " " + std::min(d.s, d.d) + " " +
                      std::max(d.s, d.d);
    auto it = at.find(key);
    if (it == at.end()) {
      at.emplace(key, n.devices.size());
      n.devices.push_back(d);
    } else {
      n.devices[it->second].w += d.w;
      n.devices[it->second].fingers += d.fingers;
    }
  }
  return n;
}

namespace {

struct Graph {
  std::vector<std::string> nets;
  std::map<std::string, int> id;
  std::vector<std::array<int, 4>> t;  // g b s d
  std::vector<std::string> sig;
  int net(const std::string& s) {
    auto [it, fresh] = id.emplace(s, int(nets.size()));
    if (fresh) nets.push_back(s);
    return it->second;
  }
  explicit Graph(const Netlist& n) {
    for (const auto& p : n.pins) net(p);
    for (const auto& d : n.devices) {
      t.push_back({net(d.g), net(d.b), net(d.s), net(d.d)});
      sig.push_back(d.model + " w=" + um(d.w) + " l=" + um(d.l));
    }
  }
};

struct Matcher {
  const Graph &A, &B;
  std::vector<int> ma, mb, devb, done;
  std::vector<std::pair<int, int>> log;
  long steps = 0;
  bool bind(int x, int y) {
    if (ma[size_t(x)] == y) return true;
    if (ma[size_t(x)] >= 0 || mb[size_t(y)] >= 0) return false;
    ma[size_t(x)] = y, mb[size_t(y)] = x;
    log.emplace_back(x, y);
    return true;
  }
  void undo(size_t mark) {
    while (log.size() > mark) {
      ma[size_t(log.back().first)] = -1, mb[size_t(log.back().second)] = -1;
      log.pop_back();
    }
  }
  bool solve(size_t left) {
    if (left == 0) return true;
    if (++steps > 2000000) return false;
    int best = -1, score = -1;  // the unmatched device of A with most terminals already mapped
    for (size_t i = 0; i < A.t.size(); ++i) {
      if (done[i]) continue;
      int s = 0;
      for (int x : A.t[i]) s += ma[size_t(x)] >= 0;
      if (s > score) score = s, best = int(i);
    }
    const auto& ta = A.t[size_t(best)];
    done[size_t(best)] = 1;
    for (size_t j = 0; j < B.t.size(); ++j) {
      if (devb[j] || B.sig[j] != A.sig[size_t(best)]) continue;
      const auto& tb = B.t[j];
      for (int flip = 0; flip < 2; ++flip) {
        size_t mark = log.size();
        if (bind(ta[0], tb[0]) && bind(ta[1], tb[1]) && bind(ta[2], tb[2 + flip]) && bind(ta[3], tb[3 - flip])) {
          devb[j] = 1;
          if (solve(left - 1)) return true;
          devb[j] = 0;
        }
        undo(mark);
      }
    }
    done[size_t(best)] = 0;
    return false;
  }
};

std::string join(const std::vector<std::string>& v) {
  std::string s;
  for (const auto& x : v) s += (s.empty() ? "" : " ") + x;
  return s.empty() ? "(none)" : s;
}

}  // namespace

std::string compare(const Netlist& a0, const Netlist& b0) {
  Netlist a = merge_parallel(a0), b = merge_parallel(b0);
  std::vector<std::string> pa = a.pins, pb = b.pins, only_a, only_b;
  std::sort(pa.begin(), pa.end());
  std::sort(pb.begin(), pb.end());
  std::set_difference(pa.begin(), pa.end(), pb.begin(), pb.end(), std::back_inserter(only_a));
  std::set_difference(pb.begin(), pb.end(), pa.begin(), pa.end(), std::back_inserter(only_b));
  if (!only_a.empty() || !only_b.empty())
    return "pins differ: only in " + a.name + ": " + join(only_a) + "; only in " + b.name + ": " + join(only_b);
  Graph A(a), B(b);
  std::map<std::string, int> count;
  for (const auto& s : A.sig) ++count[s];
  for (const auto& s : B.sig) --count[s];
  std::string why;
  for (const auto& [s, k] : count)
    if (k) why += (why.empty() ? "" : "; ") + s + ": " + std::to_string(k > 0 ? k : -k) + " more in " + (k > 0 ? a.name : b.name);
  if (!why.empty()) return "devices differ (parallel devices merged): " + why;
  if (A.nets.size() != B.nets.size())
    return "net count differs: " + std::to_string(A.nets.size()) + " in " + a.name + ", " + std::to_string(B.nets.size()) +
           " in " + b.name;
  Matcher m{A, B, std::vector<int>(A.nets.size(), -1), std::vector<int>(B.nets.size(), -1),
            std::vector<int>(B.t.size(), 0), std::vector<int>(A.t.size(), 0), {}, 0};
  for (const auto& p : a.pins)
    if (!m.bind(A.id.at(p), B.id.at(p))) return "pin " + p + " is shorted to another pin in only one netlist";
  if (m.solve(A.t.size())) return "";
  if (m.steps > 2000000) return "comparison gave up after 2000000 steps";
  return "connectivity differs: no one-to-one matching of devices and nets with pins fixed by name";
}

std::string to_spice(const Cell& c, const std::string& subckt) {
  std::ostringstream o;
  o << "* " << c.name << ": written by fira import from " << c.source << " (one line per finger)\n";
  o << ".subckt " << subckt;
  std::vector<std::string> seen;
  for (const auto& p : c.pins)
    if (std::find(seen.begin(), seen.end(), p.net) == seen.end()) seen.push_back(p.net), o << ' ' << p.net;
  o << "\n";
  for (const auto& d : c.devices)
    for (const auto& f : d.fingers) {
      std::string n = f.name;
      std::replace(n.begin(), n.end(), '.', '_');
      o << 'X' << n << ' ' << f.d << ' ' << d.g << ' ' << f.s << ' ' << d.b << " sky130_fd_pr__" << d.model
        << " w=" << um(f.w) << " l=" << um(f.l) << "\n";
    }
  o << ".ends\n";
  return o.str();
}

}  // namespace fira::symbolic
