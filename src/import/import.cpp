// fira import: check the input, flatten it, and build the symbolic cell from the steps in
// devices.cpp (transistors, diffusion islands), nets.cpp (names, labels) and pins.cpp.
#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <numeric>
#include <sstream>

#include "internal.h"

namespace fira::import {
namespace detail {

Error Flat::error_at(geom::Layer layer, const Rect& r, const std::string& what) const {
  for (const auto& s : top->sections) {
    if (geom::layer(s.layer) != layer) continue;
    for (const auto& p : s.rects) {
      Rect b(p.box.x0 * k_top, p.box.y0 * k_top, p.box.x1 * k_top, p.box.y1 * k_top);
      if (b.overlaps(r)) return Error(top->file, p.line, what);
    }
  }
  if (!top->uses.empty()) return Error(top->file, top->uses.front().line, what + " (drawn in a subcell)");
  return Error(top->file, 0, what);
}

std::string Flat::where(const Rect& r) const {
  return "(" + symbolic::um(nm(r.x0)) + ", " + symbolic::um(nm(r.y0)) + ") um";
}

}  // namespace detail

namespace {

using detail::Flat;
using detail::Coord;
using detail::Nm;
using detail::Rect;

// Every file of the hierarchy: sky130 tech, rectangles only, on the manufacturing grid, Manhattan
// transforms, labels on known layers. Returns the flattening denominator that keeps all exact.
struct Checker {
  Nm grid_nm;
  std::map<std::string, magic::Layout> seen;
  int den = 2;

  void check(const magic::Layout& L, int depth) {
    if (depth > 64) throw Error(L.file, 0, "cell hierarchy deeper than 64 (a cell uses itself?)");
    if (L.tech.rfind("sky130", 0) != 0) throw Error(L.file, 2, "tech '" + L.tech + "' is not sky130A");
    den = std::lcm(den, L.scale_den / std::gcd(L.scale_num * 2, L.scale_den) * 2);
    auto on_grid = [&](Coord c) { return (Nm(c) * 10 * L.scale_num) % (Nm(L.scale_den) * grid_nm) == 0; };
    auto nm_text = [&](Coord c) {
      char b[32];
      std::snprintf(b, sizeof b, "%g", double(c) * 10 * L.scale_num / L.scale_den / 1000.0);
      return std::string(b);
    };
    const std::string grid_text = symbolic::um(grid_nm);
    for (const auto& s : L.sections) {
      if (!s.tris.empty())
        throw Error(L.file, s.tris.front().line,
                    "non-Manhattan shape: 'tri' on " + s.layer + " (fira import reads rectangles only)");
      for (const auto& p : s.rects)
        for (Coord c : {p.box.x0, p.box.y0, p.box.x1, p.box.y1})
          if (!on_grid(c))
            throw Error(L.file, p.line, "off-grid shape on " + s.layer + ": coordinate " + nm_text(c) +
                                            " um is not on the " + grid_text + " um grid (cif.grid)");
    }
    for (const auto& lb : L.labels)
      if (!geom::is_sky130_type(lb.layer) && lb.layer != "space" && lb.layer != "comment")
        throw Error(L.file, lb.line, "unknown layer '" + lb.layer + "' of label '" + lb.text + "'");
    for (const auto& u : L.uses) {
      const auto& t = u.transform;
      bool manhattan = std::abs(t.a) + std::abs(t.b) == 1 && std::abs(t.d) + std::abs(t.e) == 1 &&
                       std::abs(t.a) == std::abs(t.e);
      if (!manhattan) throw Error(L.file, u.line, "use '" + u.id + "': transform is not a Manhattan rotation or mirror");
      if (!on_grid(t.c) || !on_grid(t.f))
        throw Error(L.file, u.line, "use '" + u.id + "': offset is not on the " + grid_text + " um grid (cif.grid)");
      std::string p = magic::default_resolver(u.cell, u.path, L.file);
      auto it = seen.find(p);
      if (it == seen.end()) {
        try {
          it = seen.emplace(p, magic::read(p)).first;
        } catch (const Error& e) {
          throw Error(L.file, u.line, "subcell '" + u.cell + "': " + e.what());
        }
        check(it->second, depth + 1);
      }
    }
  }
};

geom::ConnectRules connect_rules() {
  geom::ConnectRules c = geom::ConnectRules::sky130();
  auto j = [&](const char* a, const char* b) { c.join(geom::layer(a), geom::layer(b)); };
  j("mvndiff", "mvndiffc"), j("mvpdiff", "mvpdiffc"), j("mvndiffc", "locali"), j("mvpdiffc", "locali");
  j("mvpsubdiff", "mvpsubdiffcont"), j("mvnsubdiff", "mvnsubdiffcont");
  j("mvpsubdiffcont", "locali"), j("mvnsubdiffcont", "locali"), j("pwell", "mvpsubdiff"), j("nwell", "mvnsubdiff");
  // stacked contacts: a contact whose top plane is another's bottom plane joins it where they overlap
  for (const char* lic : {"ndiffc", "pdiffc", "polycont", "nsubdiffcont", "psubdiffcont", "mvndiffc", "mvpdiffc",
                          "mvpsubdiffcont", "mvnsubdiffcont"})
    j(lic, "viali");
  j("viali", "via1"), j("via1", "via2"), j("via2", "via3"), j("via3", "via4");
  return c;
}

bool natural_less(const std::string& a, const std::string& b) {  // P2 < P10
  auto split = [](const std::string& s) {
    size_t i = s.find_first_of("0123456789");
    return std::make_pair(s.substr(0, i), i == std::string::npos ? 0L : std::atol(s.c_str() + i));
  };
  auto x = split(a), y = split(b);
  return x != y ? x < y : a < b;
}


symbolic::Cell import_impl(const std::string& mag, const Options& o, std::vector<std::string>* warn) {
  if (o.rules.empty()) throw Error("fira import: --rules RULES.tbl is required");
  if (o.check_trace) {
    std::string tech = o.tech;
    if (tech.empty()) {
      const char* root = std::getenv("PDK_ROOT");
      if (!root) throw Error(o.rules, 0, "cannot check rule traces: PDK_ROOT is not set (or give --tech)");
      tech = std::string(root) + "/sky130A/libs.tech/magic/sky130A.tech";
    }
    check_trace(o.rules, tech, rules_used());
  }
  rules::Table table = rules::Table::load(o.rules);
  magic::Layout top = magic::read(mag);
  Checker chk{table.dbu("cif.grid", 1000), {}, 2};
  chk.check(top, 0);

  Flat f;
  f.top = &top;
  f.den = chk.den;
  f.k_top = top.scale_num * f.den / top.scale_den;
  f.flat = magic::flatten(top, f.den);
  for (const auto& [l, r] : f.flat.paint.layers())
    for (const Rect& b : r.rects()) f.shapes.push_back({l, b});
  f.rules = connect_rules();
  f.comp = geom::connected_components(f.shapes, f.rules);
  for (int c : f.comp) f.ncomp = std::max(f.ncomp, c + 1);
  // the tech's extract section: "substrate *ppdiff,*mvppdiff,space/w,pwell well": every pwell and
  // p-tap, and the bare substrate, is one node (dnwell/isosub isolation is not modelled)
  {
    std::vector<char> sub(size_t(f.ncomp), 0);
    for (size_t i = 0; i < f.shapes.size(); ++i) {
      const std::string& n = geom::layer_name(f.shapes[i].layer);
      if (f.comp[i] >= 0 && (n == "pwell" || n == "psubdiff" || n == "mvpsubdiff")) sub[size_t(f.comp[i])] = 1;
    }
    for (int c = 0; c < f.ncomp; ++c)
      if (sub[size_t(c)] && f.substrate < 0) f.substrate = c;
    for (int& c : f.comp)
      if (c >= 0 && sub[size_t(c)]) c = f.substrate;
  }

  std::vector<detail::RawFinger> fingers = detail::find_fingers(f, table, warn);
  std::vector<detail::RawIsland> islands = detail::find_islands(f, fingers);
  std::vector<int> used;
  for (const auto& r : fingers) used.insert(used.end(), {r.g, r.s, r.d, r.b});
  detail::Naming nm = detail::name_nets(f, used, warn);

  symbolic::Cell c;
  c.name = top.name, c.source = mag, c.library = table.library(), c.rules = o.rules;
  if (const magic::Property* p = top.property("FIXED_BBOX")) {
    std::istringstream ss(p->value);
    Nm v[4];
    if (!(ss >> v[0] >> v[1] >> v[2] >> v[3])) throw Error(mag, p->line, "FIXED_BBOX: expected four integers");
    c.x0 = f.nm(Coord(v[0] * f.k_top)), c.y0 = f.nm(Coord(v[1] * f.k_top));
    c.x1 = f.nm(Coord(v[2] * f.k_top)), c.y1 = f.nm(Coord(v[3] * f.k_top));
  } else if (!f.shapes.empty()) {
    Rect b = f.shapes.front().box;
    for (const auto& s : f.shapes)
      b = Rect(std::min(b.x0, s.box.x0), std::min(b.y0, s.box.y0), std::max(b.x1, s.box.x1), std::max(b.y1, s.box.y1));
    c.x0 = f.nm(b.x0), c.y0 = f.nm(b.y0), c.x1 = f.nm(b.x1), c.y1 = f.nm(b.y1);
  }

  // logical devices: fingers in parallel; named by row (P before N) and position of the first finger
  std::map<std::string, std::vector<size_t>> groups;
  for (size_t i = 0; i < fingers.size(); ++i) {
    const auto& r = fingers[i];
    std::string s = nm.of(r.s), d = nm.of(r.d);
    groups[std::string(r.model) + " " + std::to_string(r.dir == 'v' ? r.gate.width() : r.gate.height()) + " " +
           nm.of(r.g) + " " + nm.of(r.b) + " " + std::min(s, d) + " " + std::max(s, d)]
        .push_back(i);
  }
  auto pos = [&](size_t i) { return std::make_pair(fingers[i].gate.x0, fingers[i].gate.y0); };
  std::vector<std::vector<size_t>> order;
  for (auto& [k, v] : groups) {
    std::sort(v.begin(), v.end(), [&](size_t a, size_t b) { return pos(a) < pos(b); });
    order.push_back(v);
  }
  std::sort(order.begin(), order.end(), [&](const auto& a, const auto& b) {
    char ra = fingers[a[0]].row, rb = fingers[b[0]].row;
    return ra != rb ? ra == 'p' : pos(a[0]) < pos(b[0]);
  });
  std::map<char, int> count;
  std::vector<std::string> finger_name(fingers.size());
  std::map<std::string, std::vector<std::string>> terms;
  for (const auto& v : order) {
    const auto& r0 = fingers[v[0]];
    symbolic::Device d;
    d.name = std::string(1, char(r0.row - 'a' + 'A')) + std::to_string(++count[r0.row]);
    d.model = r0.model, d.row = r0.row;
    d.l = f.nm(r0.dir == 'v' ? r0.gate.width() : r0.gate.height());
    d.g = nm.of(r0.g), d.b = nm.of(r0.b);
    d.sd1 = std::min(nm.of(r0.s), nm.of(r0.d)), d.sd2 = std::max(nm.of(r0.s), nm.of(r0.d));
    for (size_t i : v) {
      const auto& r = fingers[i];
      symbolic::Finger fg;
      fg.name = finger_name[i] = d.name + "." + std::to_string(d.fingers.size() + 1);
      fg.x = f.nm(r.gate.x0 + r.gate.x1) / 2, fg.y = f.nm(r.gate.y0 + r.gate.y1) / 2;
      fg.w = f.nm(r.dir == 'v' ? r.gate.height() : r.gate.width()), fg.l = d.l, fg.dir = r.dir;
      fg.s = nm.of(r.s), fg.d = nm.of(r.d);
      d.fingers.push_back(fg);
    }
    for (auto [t, n] : {std::pair{"g", d.g}, {"sd", d.sd1}, {"sd", d.sd2}, {"b", d.b}}) terms[n].push_back(d.name + "." + t);
    c.devices.push_back(d);
  }
  for (const auto& is : islands) {
    symbolic::Island out;
    out.row = is.row;
    out.index = int(std::count_if(c.islands.begin(), c.islands.end(), [&](const auto& x) { return x.row == is.row; })) + 1;
    int piece = -1;
    for (int i : is.fingers) {
      const auto& r = fingers[size_t(i)];
      if (piece >= 0 && piece != r.piece_s) out.seq.push_back("|");
      if (piece != r.piece_s) out.seq.push_back(nm.of(r.s));
      out.seq.push_back(finger_name[size_t(i)]);
      out.seq.push_back(nm.of(r.d));
      piece = r.piece_d;
    }
    c.islands.push_back(out);
  }
  detail::add_pins(f, nm, o.template_path, c);
  for (const auto& p : c.pins) terms[p.net];
  for (auto& [n, t] : terms) {
    std::sort(t.begin(), t.end(), natural_less);
    bool pin = std::any_of(c.pins.begin(), c.pins.end(), [&](const auto& p) { return p.net == n; });
    c.nets.push_back({n, pin, t});
  }
  std::sort(c.nets.begin(), c.nets.end(), [](const auto& a, const auto& b) { return natural_less(a.name, b.name); });
  return c;
}

}  // namespace

symbolic::Cell import_cell(const std::string& mag, const Options& o, std::vector<std::string>* warn) {
  try {
    return import_impl(mag, o, warn);
  } catch (const rules::RuleError& e) {
    throw Error(e.what());  // "table:line: cause" already
  }
}

}  // namespace fira::import
