// Transistors: gate paint (a device type of the tech file) crossed by diffusion of its kind; the
// diffusion on either side gives source and drain, the well under the gate the bulk. Islands: the
// unbroken pieces of diffusion, with their gates in order along the row.
#include <algorithm>
#include <map>

#include "internal.h"

namespace fira::import::detail {
namespace {

struct FetType {
  const char *type, *model;
  char row;
  const char *diff, *diffc, *well;
  const char* narrow;  // model of a finger narrower than diff/tap.2 (the tech's extract "w<0.42" split)
};
// Magic device types of sky130A and the kit models they extract as (tech file, extract section)
const FetType kFets[] = {
    {"scnmos", "nfet_01v8", 'n', "ndiff", "ndiffc", "pwell", "special_nfet_01v8"},
    {"nmos", "nfet_01v8", 'n', "ndiff", "ndiffc", "pwell", nullptr},
    {"nmoslvt", "nfet_01v8_lvt", 'n', "ndiff", "ndiffc", "pwell", nullptr},
    {"scpmoshvt", "pfet_01v8_hvt", 'p', "pdiff", "pdiffc", "nwell", "special_pfet_01v8_hvt"},
    {"pmoshvt", "pfet_01v8_hvt", 'p', "pdiff", "pdiffc", "nwell", nullptr},
    {"scpmos", "pfet_01v8", 'p', "pdiff", "pdiffc", "nwell", nullptr},
    {"pmos", "pfet_01v8", 'p', "pdiff", "pdiffc", "nwell", nullptr},
    {"pmoslvt", "pfet_01v8_lvt", 'p', "pdiff", "pdiffc", "nwell", nullptr},
    {"mvnmos", "nfet_g5v0d10v5", 'n', "mvndiff", "mvndiffc", "pwell", nullptr},
    {"mvpmos", "pfet_g5v0d10v5", 'p', "mvpdiff", "mvpdiffc", "nwell", nullptr},
};
const char* const kUnsupported[] = {"npd", "npass", "ppu", "nnmos", "mvnnmos", "mvnmosesd", "mvpmosesd", "pmosmvt"};

// component (under comp) of the first shape on one of the layers that overlaps r; -1 if none
int comp_at(const Flat& f, const std::vector<int>& comp, std::initializer_list<geom::Layer> layers, const Rect& r) {
  for (size_t i = 0; i < f.shapes.size(); ++i) {
    const auto& s = f.shapes[i];
    if (comp[i] >= 0 && std::find(layers.begin(), layers.end(), s.layer) != layers.end() && s.box.overlaps(r))
      return comp[i];
  }
  return -1;
}

geom::Area covered(const std::vector<Rect>& slabs, const Rect& r) {
  geom::Area a = 0;
  for (const auto& s : slabs)
    if (s.overlaps(r))
      a += geom::Area(std::min(s.x1, r.x1) - std::max(s.x0, r.x0)) * (std::min(s.y1, r.y1) - std::max(s.y0, r.y0));
  return a;
}

}  // namespace

std::vector<RawFinger> find_fingers(const Flat& f, const rules::Table& t, std::vector<std::string>* warn) {
  for (const char* u : kUnsupported) {
    const geom::Region& r = f.flat.paint.get(geom::layer(u));
    if (!r.empty())
      throw f.error_at(geom::layer(u), r.bbox(), std::string("transistor type '") + u + "' at " + f.where(r.bbox()) +
                                                     " is not supported by fira import");
  }
  // diffusion pieces: diffusion joined through its contacts only, not across gates
  geom::ConnectRules pr;
  for (const auto& ft : kFets) pr.join(geom::layer(ft.diff), geom::layer(ft.diffc));
  std::vector<int> piece = geom::connected_components(f.shapes, pr);
  const Nm lmin = t.dbu("poly.1a", 1000), wmin_sc = t.dbu("diff/tap.2@sc", 1000), wstd = t.dbu("diff/tap.2", 1000);
  std::vector<RawFinger> out;
  std::map<std::string, std::vector<Rect>> diff_slabs;
  for (const auto& ft : kFets) {
    const geom::Layer fl = geom::layer(ft.type), dl = geom::layer(ft.diff), dc = geom::layer(ft.diffc);
    const geom::Region& gates = f.flat.paint.get(fl);
    if (gates.empty()) continue;
    auto& slabs = diff_slabs[ft.diff];
    if (slabs.empty()) slabs = (f.flat.paint.get(dl) | f.flat.paint.get(dc)).rects();
    for (const auto& poly : gates.polygons()) {
      Rect g(poly[0].first, poly[0].second, poly[0].first, poly[0].second);
      geom::Area twice = 0;
      for (size_t i = 0; i < poly.size(); ++i) {
        const auto& [x, y] = poly[i];
        const auto& [x2, y2] = poly[(i + 1) % poly.size()];
        g = Rect(std::min(g.x0, x), std::min(g.y0, y), std::max(g.x1, x), std::max(g.y1, y));
        twice += geom::Area(x) * y2 - geom::Area(x2) * y;
      }
      const std::string at = std::string(ft.type) + " gate at " + f.where(g);
      if (std::abs(twice) != 2 * g.area()) throw f.error_at(fl, g, at + " is not a rectangle (bent or joined gates)");
      Rect left(g.x0 - 1, g.y0, g.x0, g.y1), right(g.x1, g.y0, g.x1 + 1, g.y1);
      Rect below(g.x0, g.y0 - 1, g.x1, g.y0), above(g.x0, g.y1, g.x1, g.y1 + 1);
      auto full = [&](const Rect& s) { return covered(slabs, s) == s.area(); };
      RawFinger r{g, ft.model, ft.row, 'v', -1, -1, -1, -1, -1, -1, -1};
      Rect s_side = left, d_side = right;
      if (full(left) && full(right)) {
        r.dir = 'v';
      } else if (full(below) && full(above)) {
        r.dir = 'h', s_side = below, d_side = above;
      } else {
        throw f.error_at(fl, g, at + " is not crossed fully by " + ft.diff +
                                    ": diffusion must cover two opposite sides of the gate along their whole length");
      }
      Nm l = f.nm(r.dir == 'v' ? g.width() : g.height()), w = f.nm(r.dir == 'v' ? g.height() : g.width());
      if (l < lmin)
        throw f.error_at(fl, g, at + ": gate length " + symbolic::um(l) + " um is below poly.1a (" + symbolic::um(lmin) + " um)");
      if (ft.narrow && w < wstd) r.model = ft.narrow;
      if (ft.row == 'n' && w < wmin_sc && warn)
        warn->push_back(at + ": width " + symbolic::um(w) + " um is below diff/tap.2@sc (" + symbolic::um(wmin_sc) + " um)");
      r.g = comp_at(f, f.comp, {fl}, g);
      r.s = comp_at(f, f.comp, {dl, dc}, s_side), r.d = comp_at(f, f.comp, {dl, dc}, d_side);
      r.piece_s = comp_at(f, piece, {dl, dc}, s_side), r.piece_d = comp_at(f, piece, {dl, dc}, d_side);
      r.b = ft.row == 'n' ? f.substrate : comp_at(f, f.comp, {geom::layer(ft.well)}, g);
      if (r.b < 0) {
        r.b = -2;
        if (ft.row == 'p' && warn) warn->push_back(at + " is not in " + ft.well + ": bulk taken as VSUBS");
      }
      if (r.g < 0 || r.s < 0 || r.d < 0) throw f.error_at(fl, g, at + ": internal error, a terminal has no net");
      out.push_back(r);
    }
  }
  return out;
}

std::vector<RawIsland> find_islands(const Flat& f, std::vector<RawFinger>& fingers) {
  geom::ConnectRules ir;
  for (const auto& ft : kFets) {
    ir.join(geom::layer(ft.diff), geom::layer(ft.diffc));
    ir.join(geom::layer(ft.diff), geom::layer(ft.type));
    ir.join(geom::layer(ft.diffc), geom::layer(ft.type));
  }
  std::vector<int> island = geom::connected_components(f.shapes, ir);
  std::map<int, RawIsland> by;
  for (size_t i = 0; i < fingers.size(); ++i) {
    auto& r = fingers[i];
    r.island = -1;
    for (size_t k = 0; k < f.shapes.size() && r.island < 0; ++k)
      if (island[k] >= 0 && f.shapes[k].box.overlaps(r.gate))
        for (const auto& ft : kFets)
          if (f.shapes[k].layer == geom::layer(ft.type)) r.island = island[k];
    auto& is = by[r.island];
    is.row = r.row;
    is.fingers.push_back(int(i));
  }
  std::vector<RawIsland> out;
  auto along = [&](int i) {
    const Rect& g = fingers[size_t(i)].gate;
    return fingers[size_t(i)].dir == 'v' ? std::make_pair(g.x0, g.y0) : std::make_pair(g.y0, g.x0);
  };
  for (auto& [k, is] : by) {
    std::sort(is.fingers.begin(), is.fingers.end(), [&](int a, int b) { return along(a) < along(b); });
    out.push_back(is);
  }
  auto first = [&](const RawIsland& is) {
    const Rect& g = fingers[size_t(is.fingers.front())].gate;
    return std::make_pair(g.x0, g.y0);
  };
  std::sort(out.begin(), out.end(), [&](const RawIsland& a, const RawIsland& b) {
    return a.row != b.row ? a.row == 'p' : first(a) < first(b);
  });
  return out;
}

}  // namespace fira::import::detail
