// The x pass (constraint graph, longest path in LEMON) and the y pass (check) of compaction.
#include <algorithm>
#include <chrono>
#include <lemon/bellman_ford.h>
#include <lemon/list_graph.h>
#include <sstream>

#include "fira/compact.h"
#include "fira/error.h"
#include "rules/rules.h"

namespace fira::compact {
namespace {

std::string cls(const std::string& p) {
  if (p == "ndiff" || p == "scnmos" || p == "nmos") return "ndiff";
  if (p == "pdiff" || p == "scpmoshvt" || p == "pmoshvt" || p == "pmos") return "pdiff";
  if (p == "ndiffc" || p == "pdiffc") return "dc";
  if (p == "polycont") return "pc";
  if (p == "poly") return "poly";
  if (p == "locali") return "li";
  if (p == "viali") return "mcon";
  if (p == "metal1") return "m1";
  return "";
}

// half the same-layer spacing to the cell edge (so that any two cells abut)
U edge_margin(const std::string& c, const rules::Table& r, U k) {
  auto half = [](U v) { return (v + 1) / 2; };
  if (c == "ndiff" || c == "pdiff") return half(r.dbu("diff/tap.3", k));
  if (c == "poly") return half(r.dbu("poly.2", k));
  if (c == "dc" || c == "pc") return half(r.dbu("licon.2", k));
  if (c == "li") return half(r.dbu("li.3", k));
  if (c == "mcon") return half(r.dbu("mcon.2", k));
  if (c == "m1") return half(r.dbu("met1.2", k));
  return 0;
}

std::string name(const SymRect& s) {
  std::ostringstream o;
  o << s.paint << " " << s.net << " lanes " << s.x0.item << ".." << s.x1.item << " y " << s.y0 << ".." << s.y1;
  return o.str();
}

U gap(U a0, U a1, U b0, U b1) { return std::max(a0 - b1, b0 - a1); }  // < 0 overlap, 0 touch

}  // namespace

U spacing(const std::string& a, const std::string& b, const rules::Table& r, U k, std::string* rule) {
  std::string x = cls(a), y = cls(b);
  if (x > y) std::swap(x, y);
  const char* n = nullptr;
  U v = 0;
  auto set = [&](const char* rn, U val) { n = rn, v = val; };
  bool diff_x = x == "ndiff" || x == "pdiff", diff_y = y == "ndiff" || y == "pdiff";
  if (diff_x && diff_y) set("diff/tap.3", r.dbu("diff/tap.3", k));
  else if (x == "poly" && y == "poly") set("poly.2", r.dbu("poly.2", k));
  else if ((x == "ndiff" || x == "pdiff") && y == "poly") set("poly.4", r.dbu("poly.4", k));
  else if (x == "dc" && y == "poly") set("licon.11", r.dbu("licon.11", k));
  else if ((x == "dc" || x == "pc") && (y == "dc" || y == "pc")) set("licon.2", r.dbu("licon.2", k));
  else if (x == "ndiff" && y == "pc") set("licon.14", r.dbu("licon.14", k));
  else if (x == "pc" && y == "pdiff") set("licon.9", r.dbu("licon.9", k));
  else if (x == "li" && y == "li") set("li.3", r.dbu("li.3", k));
  else if (x == "mcon" && y == "mcon") set("mcon.2", r.dbu("mcon.2", k));
  else if (x == "m1" && y == "m1") set("met1.2", r.dbu("met1.2", k));
  if (rule) *rule = n ? n : "";
  return v;
}

Result compact(const Problem& P, const rules::Table& r, U site, U k) {
  const U npc = P.npc_apart ? 2 * r.dbu("cif.NPC.grow", k) + r.dbu("cif.NPC.bridge", k) : 0;
  auto space = [&](const std::string& a, const std::string& b, std::string* rule) {
    U s = spacing(a, b, r, k, rule);
    if (npc && cls(a) == "pc" && cls(b) == "pc" && npc > s) {
      s = npc;
      if (rule) *rule = "cif.NPC.bridge";
    }
    return s;
  };
  auto t0 = std::chrono::steady_clock::now();
  const auto& R = P.rects;
  const int N = P.items;
  const U kLoose = 100000;
  auto lx = [&](const XRef& x) { return U(x.item) * kLoose + x.off; };
  lemon::ListDigraph g;
  std::vector<lemon::ListDigraph::Node> node;
  for (int i = 0; i < N; ++i) node.push_back(g.addNode());
  lemon::ListDigraph::ArcMap<U> len(g);
  lemon::ListDigraph::ArcMap<int> why(g);  // index into `whys`
  std::vector<std::string> whys{"lane order"};
  Result out;
  auto need = [&](int a, U ao, int b, U bo, U s) {  // X_b + bo >= X_a + ao + s
    auto arc = g.addArc(node[size_t(a)], node[size_t(b)]);
    len[arc] = -(s + ao - bo);
    why[arc] = int(whys.size()) - 1;
    ++out.x_constraints;
  };
  for (int i = 0; i + 1 < N; ++i) need(i, 0, i + 1, 0, 0);
  for (const auto& s : R) {
    whys.push_back("width/edge of " + name(s));
    if (s.x1.item != s.x0.item || s.min_w > 0) need(s.x0.item, s.x0.off, s.x1.item, s.x1.off, std::max<U>(s.min_w, 0));
    if (s.rail) continue;
    U m = edge_margin(cls(s.paint), r, k);
    if (npc && cls(s.paint) == "pc") m = std::max(m, (npc + 1) / 2);
    need(0, 0, s.x0.item, s.x0.off, m);
    need(s.x1.item, s.x1.off, N - 1, 0, m);
  }
  std::vector<std::pair<size_t, size_t>> ycheck;  // pairs that face in x in the loose layout
  for (size_t i = 0; i < R.size(); ++i)
    for (size_t j = i + 1; j < R.size(); ++j) {
      const SymRect &a = R[i], &b = R[j];
      std::string rule;
      U s = space(a.paint, b.paint, &rule);
      if (s == 0) continue;
      U gx = gap(lx(a.x0), lx(a.x1), lx(b.x0), lx(b.x1)), gy = gap(a.y0, a.y1, b.y0, b.y1);
      if (gx <= 0) s = spacing(a.paint, b.paint, r, k, &rule);  // one lane (NPC merges there: see Problem)
      bool same = cls(a.paint) == cls(b.paint);
      if (gx <= 0 && gy <= 0) {  // joined by design
        if (same && a.net != b.net)
          throw Error(P.cell + ": short between " + name(a) + " and " + name(b));
        if (!same && !(rule == "poly.4"))
          throw Error(P.cell + ": " + rule + ": " + name(a) + " overlaps " + name(b));
        continue;
      }
      if (gy >= s) continue;
      // one island of diffusion is joined through its gates
      if (same && a.net == b.net && a.net.rfind("island", 0) == 0) continue;
      if (gx <= 0) {
        ycheck.push_back({i, j});
        continue;
      }
      whys.push_back(rule + ": " + name(a) + " | " + name(b));
      if (lx(a.x1) < lx(b.x0)) need(a.x1.item, a.x1.off, b.x0.item, b.x0.off, s);
      else need(b.x1.item, b.x1.off, a.x0.item, a.x0.off, s);
    }
  lemon::BellmanFord<lemon::ListDigraph, lemon::ListDigraph::ArcMap<U>> bf(g, len);
  bf.init();
  bf.addSource(node[0]);
  if (!bf.checkedStart()) {
    std::string cyc;
    auto path = bf.negativeCycle();
    for (int i = 0; i < path.length(); ++i) cyc += "\n  " + whys[size_t(why[path.nth(i)])];
    throw Error(P.cell + ": compaction: the x constraints have a positive cycle:" + cyc);
  }
  for (int i = 0; i < N; ++i) out.x.push_back(-bf.dist(node[size_t(i)]));
  out.raw_width = out.x.back();
  out.width = (out.raw_width + site - 1) / site * site;
  U shift = (out.width - out.raw_width) / 2;
  for (int i = 1; i + 1 < N; ++i) out.x[size_t(i)] += shift;
  out.x.back() = out.width;
  auto X = [&](const XRef& x) { return out.x[size_t(x.item)] + x.off; };
  for (const auto& s : R) {
    U x0 = X(s.x0), x1 = X(s.x1);
    if (s.rail) x0 = 0, x1 = out.width;
    out.shapes.push_back({s.paint, s.net, geom::Rect(int(x0), int(s.y0), int(x1), int(s.y1))});
  }
  // the y pass: pairs that still face each other in x must keep the spacing in y
  for (auto [i, j] : ycheck) {
    const auto &a = out.shapes[i].box, &b = out.shapes[j].box;
    std::string rule;
    U s = spacing(R[i].paint, R[j].paint, r, k, &rule);  // pairs of one lane
    ++out.y_checks;
    if (gap(a.x0, a.x1, b.x0, b.x1) < s && gap(a.y0, a.y1, b.y0, b.y1) < s)
      throw Error(P.cell + ": " + rule + " in y: " + name(R[i]) + " and " + name(R[j]));
  }
  out.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  return out;
}

bool npc_notch(const Result& g, const rules::Table& r, U k) {
  // in half units, so that a closing by half the npc spacing is whole
  const geom::Coord grow = geom::Coord(2 * r.dbu("cif.NPC.grow", k)), close = geom::Coord(2 * r.dbu("cif.NPC.close", k)),
                    space = geom::Coord(r.dbu("cif.NPC.bridge", k));
  geom::Region m;
  for (const auto& s : g.shapes)
    if (s.paint == "polycont")
      m.add(geom::Rect(2 * s.box.x0, 2 * s.box.y0, 2 * s.box.x1, 2 * s.box.y1).bloated(grow));
  if (m.area() == 0) return false;
  geom::Region magic = m.bloated(close).shrunk(close);             // what Magic writes (approximately)
  geom::Region closed = magic.bloated(space - 1).shrunk(space - 1);  // fills every gap below npc.2
  return closed.area() != magic.area();
}

}  // namespace fira::compact
