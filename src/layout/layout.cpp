// Magic .mag of a compacted cell on its row template.
#include <algorithm>
#include <map>
#include <sstream>

#include "fira/error.h"
#include "fira/layout.h"

namespace fira::layout {
namespace {

using geom::Rect;
using geom::Region;

std::vector<std::string> split(const std::string& s, char c) {
  std::vector<std::string> out;
  std::stringstream ss(s);
  for (std::string x; std::getline(ss, x, c);)
    if (!x.empty()) out.push_back(x);
  return out;
}

std::string box(long long x0, long long y0, long long x1, long long y1) {
  std::ostringstream o;
  o << x0 << ' ' << y0 << ' ' << x1 << ' ' << y1;
  return o.str();
}

}  // namespace

magic::Layout build(const std::string& name, const compact::Result& g, const route::Routing& rt,
                    const symbolic::Cell& c, const place::Template& t) {
  const int W = int(g.width), H = int(t.height);
  std::map<std::string, Region> paint;
  for (const auto& s : g.shapes) paint[s.paint].add(s.box);
  // the frame: wells, rail mcons
  paint["nwell"].add(Rect(int(-t.nwell_xext), int(t.nwell_y[0]), int(W + t.nwell_xext), int(t.nwell_y[1])));
  paint["pwell"].add(Rect(0, int(t.pwell_y[0]), W, int(t.pwell_y[1])));
  const int ms = int(t.rail_mcon_size);
  for (long long x = t.rail_mcon_x0; x + ms <= W; x += t.rail_mcon_pitch)
    for (int yc : {0, H}) paint["viali"].add(Rect(int(x), yc - ms / 2, int(x) + ms, yc - ms / 2 + ms));
  // disjoint paint per plane, as Magic keeps it
  Region gates = paint["scnmos"] | paint["scpmoshvt"];
  Region cuts = paint["ndiffc"] | paint["pdiffc"] | paint["polycont"];
  paint["ndiff"] -= gates | cuts;
  paint["pdiff"] -= gates | cuts;
  paint["poly"] -= gates | paint["polycont"];
  paint["locali"] -= cuts | paint["viali"];
  paint["metal1"] -= paint["viali"];

  magic::Layout L;
  L.name = name;
  L.tech = "sky130A";
  L.has_magscale = true, L.scale_num = 1, L.scale_den = 2;
  L.timestamp = "0";
  for (const char* layer : {"nwell", "pwell", "scnmos", "scpmoshvt", "ndiff", "pdiff", "ndiffc", "pdiffc", "poly",
                            "polycont", "locali", "viali", "metal1"}) {
    auto it = paint.find(layer);
    if (it == paint.end() || it->second.empty()) continue;
    magic::Section s;
    s.layer = layer;
    for (const auto& r : it->second.rects()) s.rects.push_back({r, 0});
    L.sections.push_back(s);
  }
  // labels: signal pins on the largest li1 strip of their net, rails and wells at the first site
  std::vector<const symbolic::Pin*> pins;
  for (const auto& p : c.pins) pins.push_back(&p);
  std::stable_sort(pins.begin(), pins.end(), [](auto* a, auto* b) { return a->index < b->index; });
  std::map<std::string, bool> seen;
  const int ps = int(t.pin_size), cx = int(t.site / 2);
  for (const auto* p : pins) {
    if (seen[p->name]) continue;
    seen[p->name] = true;
    magic::Label l;
    l.kind = magic::Label::kFlabel;
    l.font = "FreeSans", l.size = 800, l.text = p->name;
    l.port = magic::Port{p->index, "nsew", split(p->use == "-" ? "" : p->use, ',')};
    int yc;
    if (p->net == "VPWR" || p->net == "VPB") yc = H, l.layer = p->net == "VPWR" ? t.rail_pin_layer : t.vpb_layer;
    else if (p->net == "VGND" || p->net == "VNB") yc = 0, l.layer = p->net == "VGND" ? t.rail_pin_layer : t.vnb_layer;
    else {
      const geom::Rect* best = nullptr;
      for (const auto& s : g.shapes)
        if (s.paint == "locali" && s.net == p->net && (!best || s.box.area() > best->area())) best = &s.box;
      if (!best) throw Error(c.name + ": pin " + p->name + " has no li1 to carry its label");
      l.layer = "locali";
      int x = (best->x0 + best->x1) / 2, y = (best->y0 + best->y1) / 2;
      l.box = Rect(x - ps / 2, y - ps / 2, x - ps / 2 + ps, y - ps / 2 + ps);
      L.labels.push_back(l);
      continue;
    }
    l.box = Rect(cx - ps / 2, yc - ps / 2, cx - ps / 2 + ps, yc - ps / 2 + ps);
    l.layer = geom::canonical_layer(l.layer);
    L.labels.push_back(l);
  }
  (void)rt;
  // implant and Vt bands over the full width: a cell's own GDS then abuts any neighbour
  auto prop = [&](const std::string& k, const std::string& v) { L.properties.push_back({"string", k, v, 0}); };
  prop("MASKHINTS_NSDM", box(0, t.nsdm_ymin, W, t.implant_boundary));
  prop("MASKHINTS_PSDM", box(0, t.implant_boundary, W, t.psdm_ymax));
  prop("MASKHINTS_HVTP", box(0, t.hvtp_y[0], W, t.hvtp_y[1]));
  prop("FIXED_BBOX", box(0, 0, W, H));
  prop("LEFclass", t.cell_class);
  prop("LEFsite", t.site_name);
  prop("LEFsymmetry", t.cell_symmetry);
  return L;
}

}  // namespace fira::layout
