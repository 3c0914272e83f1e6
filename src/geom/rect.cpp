#include <tuple>

#include "fira/geom.h"

namespace fira::geom {

bool Rect::touches(const Rect& o) const {
  Coord ox = std::min(x1, o.x1) - std::max(x0, o.x0);
  Coord oy = std::min(y1, o.y1) - std::max(y0, o.y0);
  if (ox < 0 || oy < 0) return false;
  return ox > 0 || oy > 0;  // both zero: corners only
}

bool Rect::operator<(const Rect& o) const {
  return std::tie(y0, x0, y1, x1) < std::tie(o.y0, o.x0, o.y1, o.x1);
}

std::string to_string(const Rect& r) {
  return "(" + std::to_string(r.x0) + " " + std::to_string(r.y0) + " " + std::to_string(r.x1) + " " +
         std::to_string(r.y1) + ")";
}

}  // namespace fira::geom
