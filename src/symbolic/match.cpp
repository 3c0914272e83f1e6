// Device correspondence between two netlists of one circuit whose sizes may differ (a symbolic cell
// imported from the source layout and the target library's hand CDL): colour refinement on the
// device-net graph with pins fixed by name, then individualisation of the first tied class until every
// device stands alone; the result is checked net by net. Used by `fira retarget` to take the target CDL's
// widths and lengths ("the sizes the designer accepts").
#include <algorithm>
#include <array>
#include <map>
#include <set>

#include "fira/error.h"
#include "fira/symbolic.h"

namespace fira::symbolic {
namespace {

struct G {
  const Netlist* n;
  std::vector<std::string> nets;          // by index
  std::map<std::string, int> net_id;
  std::vector<std::array<int, 4>> term;   // per device: g, sd, sd, b (net ids)
  std::vector<long> dc, nc;               // colours
};

G build(const Netlist& n) {
  G g;
  g.n = &n;
  auto id = [&](const std::string& s) {
    auto it = g.net_id.find(s);
    if (it != g.net_id.end()) return it->second;
    g.net_id[s] = int(g.nets.size());
    g.nets.push_back(s);
    return int(g.nets.size()) - 1;
  };
  for (const auto& d : n.devices) g.term.push_back({id(d.g), id(d.s), id(d.d), id(d.b)});
  return g;
}

// one refinement round over both graphs with a shared signature table
bool refine(G& a, G& b, std::map<std::string, long>& table) {
  auto code = [&](const std::string& s) { return table.emplace(s, long(table.size())).first->second; };
  bool changed = false;
  for (G* g : {&a, &b}) {
    std::vector<long> dc(g->dc.size()), nc(g->nc.size());
    for (size_t i = 0; i < g->term.size(); ++i) {
      auto t = g->term[i];
      long s1 = g->nc[size_t(t[1])], s2 = g->nc[size_t(t[2])];
      dc[i] = code("d" + std::to_string(g->dc[i]) + " " + std::to_string(g->nc[size_t(t[0])]) + " " +
                   std::to_string(std::min(s1, s2)) + " " + std::to_string(std::max(s1, s2)) + " " +
                   std::to_string(g->nc[size_t(t[3])]));
    }
    std::vector<std::vector<std::string>> roles(g->nets.size());
    for (size_t i = 0; i < g->term.size(); ++i)
      for (int k = 0; k < 4; ++k)
        roles[size_t(g->term[i][size_t(k)])].push_back(std::string(k == 0 ? "g" : k == 3 ? "b" : "s") +
                                                        std::to_string(g->dc[i]));
    for (size_t j = 0; j < g->nets.size(); ++j) {
      std::sort(roles[j].begin(), roles[j].end());
      std::string s = "n" + std::to_string(g->nc[j]);
      for (const auto& r : roles[j]) s += " " + r;
      nc[j] = code(s);
    }
    changed |= dc != g->dc || nc != g->nc;
    g->dc = dc, g->nc = nc;
  }
  return changed;
}

size_t classes(const std::vector<long>& v) { return std::set<long>(v.begin(), v.end()).size(); }

}  // namespace

std::map<std::string, std::string> match_devices(const Netlist& a, const Netlist& b) {
  if (a.devices.size() != b.devices.size())
    throw Error(a.name + ": " + std::to_string(a.devices.size()) + " devices, " + b.name + " has " +
                std::to_string(b.devices.size()));
  G ga = build(a), gb = build(b);
  std::map<std::string, long> table;
  auto code = [&](const std::string& s) { return table.emplace(s, long(table.size())).first->second; };
  std::set<std::string> pa(a.pins.begin(), a.pins.end()), pb(b.pins.begin(), b.pins.end());
  for (G* g : {&ga, &gb}) {
    const auto& pins = g == &ga ? pa : pb;
    for (const auto& d : g->n->devices) g->dc.push_back(code("m " + d.model));
    for (const auto& n : g->nets) g->nc.push_back(code(pins.count(n) ? "pin " + n : "net"));
  }
  for (;;) {
    size_t before = classes(ga.dc) + classes(ga.nc);
    while (refine(ga, gb, table) && classes(ga.dc) + classes(ga.nc) > before) before = classes(ga.dc) + classes(ga.nc);
    // a tied class: the first device of it in each netlist (by input order) gets a colour of its own
    std::map<long, std::vector<size_t>> ca, cb;
    for (size_t i = 0; i < ga.dc.size(); ++i) ca[ga.dc[i]].push_back(i);
    for (size_t i = 0; i < gb.dc.size(); ++i) cb[gb.dc[i]].push_back(i);
    bool tied = false;
    for (auto& [c, v] : ca) {
      if (cb[c].size() != v.size())
        throw Error(a.name + ": no device correspondence with " + b.name + " (device " + a.devices[v[0]].name +
                    " has no counterpart)");
      if (v.size() > 1 && !tied) {
        tied = true;
        long u = code("ind" + std::to_string(table.size()));
        ga.dc[v[0]] = u, gb.dc[cb[c][0]] = u;
      }
    }
    if (!tied) break;
  }
  std::map<long, size_t> at_b;
  for (size_t i = 0; i < gb.dc.size(); ++i) at_b[gb.dc[i]] = i;
  std::map<std::string, std::string> out;
  std::map<int, int> netmap;
  auto bind = [&](int x, int y) {
    auto [it, fresh] = netmap.emplace(x, y);
    return fresh || it->second == y;
  };
  for (size_t i = 0; i < ga.dc.size(); ++i) {
    size_t j = at_b.at(ga.dc[i]);
    auto ta = ga.term[i], tb = gb.term[j];
    auto fits = [&](int x, int y) { return !netmap.count(x) || netmap[x] == y; };
    bool ok = bind(ta[0], tb[0]) && bind(ta[3], tb[3]);
    if (ok && fits(ta[1], tb[1]) && fits(ta[2], tb[2]) && ga.nc[size_t(ta[1])] == gb.nc[size_t(tb[1])]) ok = bind(ta[1], tb[1]) && bind(ta[2], tb[2]);
    else if (ok) ok = bind(ta[1], tb[2]) && bind(ta[2], tb[1]);
    if (!ok) throw Error(a.name + ": no device correspondence with " + b.name + " (at device " + a.devices[i].name + ")");
    out[a.devices[i].name] = b.devices[j].name;
  }
  for (auto [x, y] : netmap)
    if ((pa.count(ga.nets[size_t(x)]) || pb.count(gb.nets[size_t(y)])) && ga.nets[size_t(x)] != gb.nets[size_t(y)])
      throw Error(a.name + ": pin " + ga.nets[size_t(x)] + " would be " + gb.nets[size_t(y)] + " in " + b.name);
  return out;
}

}  // namespace fira::symbolic
