// Layout helpers, transforms and semantic comparison.
#include <algorithm>
#include <sstream>

#include "fira/magic.h"

namespace fira::magic {

Rect Transform::apply(const Rect& r) const {
  auto [ax, ay] = apply(r.x0, r.y0);
  auto [bx, by] = apply(r.x1, r.y1);
  return {std::min(ax, bx), std::min(ay, by), std::max(ax, bx), std::max(ay, by)};
}

Transform Transform::then(const Transform& o) const {
  return {o.a * a + o.b * d, o.a * b + o.b * e, o.a * c + o.b * f + o.c,
          o.d * a + o.e * d, o.d * b + o.e * e, o.d * c + o.e * f + o.f};
}

const Section* Layout::section(const std::string& layer) const {
  for (const auto& s : sections)
    if (s.layer == layer) return &s;
  return nullptr;
}

const Property* Layout::property(const std::string& key) const {
  for (const auto& p : properties)
    if (p.key == key) return &p;
  return nullptr;
}

geom::LayerMap Layout::layer_map() const {
  geom::LayerMap m;
  for (const auto& s : sections) {
    geom::Layer l = geom::layer(s.layer);
    for (const auto& r : s.rects) m.add(l, r.box);
  }
  return m;
}

namespace {

std::string label_key(const Label& l) {
  std::ostringstream o;
  o << (l.kind == Label::kFlabel ? "flabel " : "rlabel ") << l.layer << (l.sticky ? " s " : " ")
    << geom::to_string(l.box) << ' ' << l.just << ' ' << l.font << ' ' << l.size << ' ' << l.rotate << ' '
    << l.xoff << ' ' << l.yoff << " '" << l.text << "'";
  if (l.port) {
    o << " port " << l.port->index << ' ' << l.port->dirs;
    for (const auto& e : l.port->extra) o << ' ' << e;
  }
  return o.str();
}

std::string use_key(const Use& u) {
  std::ostringstream o;
  const auto& t = u.transform;
  o << u.cell << ' ' << u.id << ' ' << u.path << (u.locked ? " locked" : "") << " T(" << t.a << ' ' << t.b
    << ' ' << t.c << ' ' << t.d << ' ' << t.e << ' ' << t.f << ") box " << geom::to_string(u.box);
  if (u.array)
    o << " array " << u.array->xlo << ' ' << u.array->xhi << ' ' << u.array->xsep << ' ' << u.array->ylo << ' '
      << u.array->yhi << ' ' << u.array->ysep;
  return o.str();
}

}  // namespace

std::string compare(const Layout& a, const Layout& b) {
  if (a.tech != b.tech) return "tech differs: " + a.tech + " vs " + b.tech;
  if (a.scale_num * b.scale_den != b.scale_num * a.scale_den) return "magscale differs";
  // paint: union per layer, so split or merged rects compare equal
  geom::LayerMap ma = a.layer_map(), mb = b.layer_map();
  for (const auto* m : {&ma, &mb})
    for (const auto& [l, r] : m->layers())
      if (ma.get(l) != mb.get(l)) return "paint differs on layer " + geom::layer_name(l);
  std::vector<std::string> ta, tb;
  for (const auto& s : a.sections)
    for (const auto& t : s.tris) ta.push_back(s.layer + " " + geom::to_string(t.box) + " " + t.dir);
  for (const auto& s : b.sections)
    for (const auto& t : s.tris) tb.push_back(s.layer + " " + geom::to_string(t.box) + " " + t.dir);
  std::sort(ta.begin(), ta.end());
  std::sort(tb.begin(), tb.end());
  if (ta != tb) return "triangles differ";
  if (a.uses.size() != b.uses.size()) return "number of uses differs";
  for (size_t i = 0; i < a.uses.size(); ++i)
    if (use_key(a.uses[i]) != use_key(b.uses[i])) return "use differs: " + use_key(a.uses[i]) + " vs " + use_key(b.uses[i]);
  if (a.labels.size() != b.labels.size()) return "number of labels differs";
  for (size_t i = 0; i < a.labels.size(); ++i)
    if (label_key(a.labels[i]) != label_key(b.labels[i]))
      return "label differs: " + label_key(a.labels[i]) + " vs " + label_key(b.labels[i]);
  if (a.properties.size() != b.properties.size()) return "number of properties differs";
  for (size_t i = 0; i < a.properties.size(); ++i) {
    const auto &p = a.properties[i], &q = b.properties[i];
    if (p.type != q.type || p.key != q.key || p.value != q.value) return "property differs: " + p.key;
  }
  return "";
}

}  // namespace fira::magic
