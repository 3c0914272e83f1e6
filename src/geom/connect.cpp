// Connectivity: union-find over shapes, a sweep on x to find touching pairs.
#include <algorithm>
#include <numeric>

#include "fira/geom.h"

namespace fira::geom {

void ConnectRules::join(Layer a, Layer b) {
  conductor(a);
  conductor(b);
  pairs_[{std::min(a, b), std::max(a, b)}] = true;
}

bool ConnectRules::joins(Layer a, Layer b) const {
  if (!conducts(a) || !conducts(b)) return false;
  if (a == b) return true;
  return pairs_.count({std::min(a, b), std::max(a, b)}) != 0;
}

ConnectRules ConnectRules::sky130() {
  // After the tech file's "connect" section, reduced to the layers a standard cell draws.
  // A contact type sits on two planes, so it joins the layer below and the layer above.
  ConnectRules c;
  auto j = [&](const char* a, const char* b) { c.join(layer(a), layer(b)); };
  j("dnwell", "nwell");
  j("nwell", "nsubdiff");
  j("nsubdiff", "nsubdiffcont");
  j("pwell", "psubdiff");
  j("psubdiff", "psubdiffcont");
  j("ndiff", "ndiffc");
  j("pdiff", "pdiffc");
  for (const char* fet : {"nmos", "scnmos", "pmos", "scpmos", "scpmoshvt", "pmoshvt", "pmoslvt", "nmoslvt",
                          "npd", "npass", "ppu", "mvnmos", "mvpmos", "nnmos", "mvnnmos"})
    j("poly", fet);
  j("poly", "polycont");
  for (const char* cont : {"ndiffc", "pdiffc", "nsubdiffcont", "psubdiffcont", "polycont", "viali"})
    j(cont, "locali");
  j("viali", "metal1");
  j("metal1", "via1");
  j("via1", "metal2");
  j("metal2", "via2");
  j("via2", "metal3");
  j("metal3", "via3");
  j("via3", "metal4");
  j("metal4", "via4");
  j("via4", "metal5");
  return c;
}

namespace {
struct UnionFind {
  std::vector<int> p;
  explicit UnionFind(size_t n) : p(n) { std::iota(p.begin(), p.end(), 0); }
  int find(int x) {
    while (p[size_t(x)] != x) x = p[size_t(x)] = p[size_t(p[size_t(x)])];
    return x;
  }
  void unite(int a, int b) {
    a = find(a), b = find(b);
    if (a != b) p[size_t(std::max(a, b))] = std::min(a, b);
  }
};
}  // namespace

std::vector<int> connected_components(const std::vector<Shape>& shapes, const ConnectRules& rules) {
  const size_t n = shapes.size();
  UnionFind uf(n);
  std::vector<int> order;
  for (size_t i = 0; i < n; ++i)
    if (rules.conducts(shapes[i].layer)) order.push_back(int(i));
  std::sort(order.begin(), order.end(),
            [&](int a, int b) { return shapes[size_t(a)].box.x0 < shapes[size_t(b)].box.x0; });
  std::vector<int> active;
  for (int i : order) {
    const Shape& s = shapes[size_t(i)];
    // drop shapes that end left of this one: they cannot touch it or anything later
    active.erase(std::remove_if(active.begin(), active.end(),
                                [&](int a) { return shapes[size_t(a)].box.x1 < s.box.x0; }),
                 active.end());
    for (int a : active) {
      const Shape& t = shapes[size_t(a)];
      if (rules.joins(s.layer, t.layer) && s.box.touches(t.box)) uf.unite(i, a);
    }
    active.push_back(i);
  }
  std::vector<int> comp(n, -1), number(n, -1);
  int next = 0;
  for (size_t i = 0; i < n; ++i) {
    if (!rules.conducts(shapes[i].layer)) continue;
    int root = uf.find(int(i));
    if (number[size_t(root)] < 0) number[size_t(root)] = next++;
    comp[i] = number[size_t(root)];
  }
  return comp;
}

}  // namespace fira::geom
