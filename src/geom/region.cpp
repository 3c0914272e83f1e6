// Region on boost::polygon::polygon_90_set_data<int>.
#include <algorithm>
#include <boost/polygon/polygon.hpp>

#include "fira/geom.h"

namespace bp = boost::polygon;
using namespace boost::polygon::operators;

namespace fira::geom {

struct Region::Impl {
  bp::polygon_90_set_data<Coord> ps;
};

static bp::rectangle_data<Coord> to_bp(const Rect& r) { return {r.x0, r.y0, r.x1, r.y1}; }

Region::Region() : p_(std::make_unique<Impl>()) {}
Region::Region(const Rect& r) : Region() { add(r); }
Region::Region(const std::vector<Rect>& rs) : Region() {
  for (const auto& r : rs) add(r);
}
Region::Region(const Region& o) : p_(std::make_unique<Impl>(*o.p_)) {}
Region::Region(Region&&) noexcept = default;
Region& Region::operator=(const Region& o) {
  if (this != &o) *p_ = *o.p_;
  return *this;
}
Region& Region::operator=(Region&&) noexcept = default;
Region::~Region() = default;

Region& Region::add(const Rect& r) {
  if (!r.empty()) p_->ps.insert(to_bp(r));
  return *this;
}
Region& Region::operator|=(const Region& o) {
  p_->ps |= o.p_->ps;
  return *this;
}
Region& Region::operator&=(const Region& o) {
  p_->ps &= o.p_->ps;
  return *this;
}
Region& Region::operator-=(const Region& o) {
  p_->ps -= o.p_->ps;
  return *this;
}
Region& Region::operator^=(const Region& o) {
  p_->ps ^= o.p_->ps;
  return *this;
}

Region Region::bloated(Coord d) const {
  Region r(*this);
  if (d > 0) r.p_->ps.bloat(d, d, d, d);
  return r;
}
Region Region::shrunk(Coord d) const {
  Region r(*this);
  if (d > 0) r.p_->ps.shrink(d, d, d, d);
  return r;
}

bool Region::empty() const {
  p_->ps.clean();
  return p_->ps.empty();
}
Area Region::area() const { return Area(bp::area(p_->ps)); }

Rect Region::bbox() const {
  if (empty()) return {};
  bp::rectangle_data<Coord> e;
  p_->ps.extents(e);
  return {bp::xl(e), bp::yl(e), bp::xh(e), bp::yh(e)};
}

std::vector<Rect> Region::rects() const {
  std::vector<bp::rectangle_data<Coord>> out;
  p_->ps.get_rectangles(out);
  std::vector<Rect> rs;
  rs.reserve(out.size());
  for (const auto& r : out) rs.emplace_back(bp::xl(r), bp::yl(r), bp::xh(r), bp::yh(r));
  std::sort(rs.begin(), rs.end());
  // merge horizontally adjacent slabs of the same y span into maximal ones
  std::vector<Rect> merged;
  for (const auto& r : rs) {
    if (!merged.empty() && merged.back().y0 == r.y0 && merged.back().y1 == r.y1 && merged.back().x1 == r.x0)
      merged.back().x1 = r.x1;
    else
      merged.push_back(r);
  }
  return merged;
}

std::vector<std::vector<std::pair<Coord, Coord>>> Region::polygons() const {
  std::vector<bp::polygon_90_data<Coord>> polys;
  p_->ps.get_polygons(polys);
  std::vector<std::vector<std::pair<Coord, Coord>>> out;
  for (const auto& p : polys) {
    out.emplace_back();
    for (auto it = p.begin(); it != p.end(); ++it) out.back().emplace_back(bp::x(*it), bp::y(*it));
  }
  return out;
}

bool Region::operator==(const Region& o) const { return (*this ^ o).empty(); }

const Region& LayerMap::get(Layer l) const {
  static const Region kEmpty;
  auto it = m_.find(l);
  return it == m_.end() ? kEmpty : it->second;
}

bool LayerMap::operator==(const LayerMap& o) const {
  for (const auto& [l, r] : m_)
    if (r != o.get(l)) return false;
  for (const auto& [l, r] : o.m_)
    if (r != get(l)) return false;
  return true;
}

}  // namespace fira::geom
