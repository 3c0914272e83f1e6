// The .char file: one characterized cell at one corner, plain text, read back by fira liberty.
//   fira-char 1 / cell / lib / corner / family / area / vdd / seconds <stage> <s> ...
//   pin <name> <dir> cap <rise> <fall> mpw <high> <low> maxcap <pF>
//   arc <from> <to> <timing_type> <timing_sense>      followed by its tables
//   constraint <pin> <ref> <timing_type>              followed by its tables
//   table <name> <n1> <n2> <index_1...> <index_2...> <values...>    (n2 = 0: one-dimensional)
//   leak <nW> <pin>=<0|1> ...
//   end
#include <cstdio>
#include <fstream>
#include <sstream>

#include "fira/error.h"
#include "internal.h"

namespace fira::ch {
namespace {

std::string g(double v) {
  char b[40];
  std::snprintf(b, sizeof b, "%.7g", v);
  return b;
}

void table(std::ostream& o, const std::string& name, const Table& t) {
  if (t.empty()) return;
  o << "table " << name << ' ' << t.i1.size() << ' ' << t.i2.size();
  for (double v : t.i1) o << ' ' << g(v);
  for (double v : t.i2) o << ' ' << g(v);
  for (double v : t.v) o << ' ' << g(v);
  o << '\n';
}

}  // namespace

void write_result(const CellResult& r, const std::string& path) {
  std::ostringstream o;
  o << "fira-char 1\ncell " << r.cell << "\nlib " << r.lib << "\ncorner " << r.corner << "\nfamily " << r.family
    << "\narea " << g(r.area) << "\nvdd " << g(r.vdd) << "\nseconds";
  for (const auto& [k, v] : r.seconds) o << ' ' << k << ' ' << g(v);
  o << '\n';
  for (const auto& p : r.pins) {
    o << "pin " << p.name << ' ' << p.direction << " cap " << g(p.cap_rise) << ' ' << g(p.cap_fall) << " mpw "
      << g(p.mpw_high) << ' ' << g(p.mpw_low) << " maxcap " << g(p.max_cap) << '\n';
    table(o, "rise_power", p.rise_pow);
    table(o, "fall_power", p.fall_pow);
  }
  for (const auto& a : r.arcs) {
    o << "arc " << a.from << ' ' << a.to << ' ' << a.type << ' ' << a.sense << '\n';
    table(o, "cell_rise", a.cell_rise);
    table(o, "cell_fall", a.cell_fall);
    table(o, "rise_transition", a.rise_tr);
    table(o, "fall_transition", a.fall_tr);
    table(o, "rise_power", a.rise_pow);
    table(o, "fall_power", a.fall_pow);
  }
  for (const auto& c : r.constraints) {
    o << "constraint " << c.pin << ' ' << c.ref << ' ' << c.type << '\n';
    table(o, "rise_constraint", c.rise);
    table(o, "fall_constraint", c.fall);
  }
  for (const auto& l : r.leakage) {
    o << "leak " << g(l.nw);
    for (const auto& [p, v] : l.pins) o << ' ' << p << '=' << v;
    o << '\n';
  }
  o << "end\n";
  std::string tmp = path + ".tmp";
  {
    std::ofstream f(tmp);
    if (!f) throw Error(path, 0, "cannot write");
    f << o.str();
    if (!f) throw Error(tmp, 0, "write failed");
  }
  if (std::rename(tmp.c_str(), path.c_str()) != 0) throw Error(path, 0, "cannot rename " + tmp + " to it");
}

CellResult read_result(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw Error(path, 0, "cannot read the characterization result");
  CellResult r;
  std::string line;
  int n = 0;
  Table* cur[8] = {};
  enum { None, Pin, Arc, Con } ctx = None;
  bool ended = false;
  while (std::getline(f, line)) {
    ++n;
    std::istringstream is(line);
    std::string k;
    if (!(is >> k)) continue;
    auto bad = [&](const std::string& m) { throw Error(path, n, m); };
    if (n == 1) {
      if (k != "fira-char") bad("not a fira-char file");
      continue;
    }
    if (k == "cell") is >> r.cell;
    else if (k == "lib") is >> r.lib;
    else if (k == "corner") is >> r.corner;
    else if (k == "family") is >> r.family;
    else if (k == "area") is >> r.area;
    else if (k == "vdd") is >> r.vdd;
    else if (k == "seconds") {
      std::string s;
      double v;
      while (is >> s >> v) r.seconds[s] = v;
    } else if (k == "pin") {
      PinResult p;
      std::string w;
      is >> p.name >> p.direction >> w >> p.cap_rise >> p.cap_fall >> w >> p.mpw_high >> p.mpw_low >> w >> p.max_cap;
      if (!is) bad("malformed pin line");
      r.pins.push_back(p);
      ctx = Pin;
    } else if (k == "arc") {
      ArcResult a;
      is >> a.from >> a.to >> a.type >> a.sense;
      if (!is) bad("malformed arc line");
      r.arcs.push_back(a);
      ctx = Arc;
    } else if (k == "constraint") {
      ConstraintResult c;
      is >> c.pin >> c.ref >> c.type;
      if (!is) bad("malformed constraint line");
      r.constraints.push_back(c);
      ctx = Con;
    } else if (k == "table") {
      std::string name;
      size_t n1, n2;
      is >> name >> n1 >> n2;
      if (!is || n1 == 0 || n1 > 64 || n2 > 64) bad("malformed table line");
      Table t;
      t.i1.resize(n1), t.i2.resize(n2), t.v.resize(n1 * (n2 ? n2 : 1));
      for (auto& v : t.i1) is >> v;
      for (auto& v : t.i2) is >> v;
      for (auto& v : t.v) is >> v;
      if (!is) bad("table " + name + " is short");
      Table* dst = nullptr;
      if (ctx == Pin) {
        auto& p = r.pins.back();
        if (name == "rise_power") dst = &p.rise_pow;
        if (name == "fall_power") dst = &p.fall_pow;
      } else if (ctx == Arc) {
        auto& a = r.arcs.back();
        if (name == "cell_rise") dst = &a.cell_rise;
        if (name == "cell_fall") dst = &a.cell_fall;
        if (name == "rise_transition") dst = &a.rise_tr;
        if (name == "fall_transition") dst = &a.fall_tr;
        if (name == "rise_power") dst = &a.rise_pow;
        if (name == "fall_power") dst = &a.fall_pow;
      } else if (ctx == Con) {
        auto& c = r.constraints.back();
        if (name == "rise_constraint") dst = &c.rise;
        if (name == "fall_constraint") dst = &c.fall;
      }
      if (!dst) bad("table " + name + " does not belong here");
      *dst = t;
    } else if (k == "leak") {
      LeakState l;
      is >> l.nw;
      std::string w;
      while (is >> w) {
        auto eq = w.find('=');
        if (eq == std::string::npos) bad("malformed leak pin '" + w + "'");
        l.pins[w.substr(0, eq)] = std::stoi(w.substr(eq + 1));
      }
      r.leakage.push_back(l);
    } else if (k == "end") {
      ended = true;
    } else {
      bad("unknown record '" + k + "'");
    }
  }
  (void)cur;
  if (!ended) throw Error(path, n, "truncated: no 'end' line");
  return r;
}

}  // namespace fira::ch
