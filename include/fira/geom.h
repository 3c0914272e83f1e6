// fira geometry core on Boost.Polygon.
// Coordinates are integers in Magic internal units (5 nm when a .mag says "magscale 1 2").
// Layers are interned names (sky130A Magic type names; aliases such as li1 or met1 resolve to the
// canonical name). A Region is a Manhattan polygon set on one layer; a LayerMap holds one per layer.
#pragma once
#include <cstdint>
#include <map>
#include <memory>
#include <string>
#include <utility>
#include <vector>

namespace fira::geom {

using Coord = int;          // Magic internal units
using Area = std::int64_t;  // Coord^2

struct Rect {
  Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;  // x0 <= x1, y0 <= y1
  Rect() = default;
  Rect(Coord ax0, Coord ay0, Coord ax1, Coord ay1) : x0(ax0), y0(ay0), x1(ax1), y1(ay1) {}
  Coord width() const { return x1 - x0; }
  Coord height() const { return y1 - y0; }
  Area area() const { return Area(width()) * Area(height()); }
  bool empty() const { return x1 <= x0 || y1 <= y0; }
  bool overlaps(const Rect& o) const { return x0 < o.x1 && o.x0 < x1 && y0 < o.y1 && o.y0 < y1; }
  // overlap or a shared edge of positive length (corner contact does not count, as in Magic)
  bool touches(const Rect& o) const;
  bool contains(const Rect& o) const { return x0 <= o.x0 && y0 <= o.y0 && o.x1 <= x1 && o.y1 <= y1; }
  Rect bloated(Coord d) const { return {x0 - d, y0 - d, x1 + d, y1 + d}; }
  bool operator==(const Rect& o) const { return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1; }
  bool operator!=(const Rect& o) const { return !(*this == o); }
  bool operator<(const Rect& o) const;
};
std::string to_string(const Rect& r);

// ---- layers -------------------------------------------------------------------------------
using Layer = int;
constexpr Layer kNoLayer = -1;
// id of a layer name; a sky130A alias resolves to its canonical type; unknown names are interned too
Layer layer(const std::string& name);
const std::string& layer_name(Layer l);
// true if name (or alias) is a sky130A Magic type from the tech file's "types" section
bool is_sky130_type(const std::string& name);
// canonical sky130A name of an alias ("li1" -> "locali"); the name itself if not an alias
std::string canonical_layer(const std::string& name);

// ---- Region: a Manhattan polygon set ------------------------------------------------------
class Region {
 public:
  Region();
  explicit Region(const Rect& r);
  explicit Region(const std::vector<Rect>& rs);
  Region(const Region& o);
  Region(Region&&) noexcept;
  Region& operator=(const Region& o);
  Region& operator=(Region&&) noexcept;
  ~Region();

  Region& add(const Rect& r);
  Region& operator|=(const Region& o);
  Region& operator&=(const Region& o);
  Region& operator-=(const Region& o);
  Region& operator^=(const Region& o);
  friend Region operator|(Region a, const Region& b) { return a |= b; }
  friend Region operator&(Region a, const Region& b) { return a &= b; }
  friend Region operator-(Region a, const Region& b) { return a -= b; }
  friend Region operator^(Region a, const Region& b) { return a ^= b; }

  Region bloated(Coord d) const;  // grow every edge outward by d (Manhattan: square corners)
  Region shrunk(Coord d) const;   // move every edge inward by d; slivers thinner than 2d vanish
  bool empty() const;
  Area area() const;
  Rect bbox() const;  // empty Rect if empty
  // maximal horizontal slabs, sorted: a canonical form (equal regions give equal vectors)
  std::vector<Rect> rects() const;
  // outlines of the connected pieces, as Manhattan polygons (vertex lists, counter-clockwise)
  std::vector<std::vector<std::pair<Coord, Coord>>> polygons() const;
  bool operator==(const Region& o) const;
  bool operator!=(const Region& o) const { return !(*this == o); }

 private:
  struct Impl;
  std::unique_ptr<Impl> p_;
};

// per-layer polygon sets
class LayerMap {
 public:
  void add(Layer l, const Rect& r) { m_[l].add(r); }
  Region& operator[](Layer l) { return m_[l]; }
  const Region& get(Layer l) const;  // empty region if absent
  const std::map<Layer, Region>& layers() const { return m_; }
  bool operator==(const LayerMap& o) const;  // absent and empty layers are equal

 private:
  std::map<Layer, Region> m_;
};

// ---- connectivity ---------------------------------------------------------------------------
struct Shape {
  Layer layer;
  Rect box;
};

// Which layers conduct and which pairs join where their shapes touch or overlap.
class ConnectRules {
 public:
  void conductor(Layer l) { conductors_.insert_or_assign(l, true); }
  void join(Layer a, Layer b);  // also marks both as conductors
  bool conducts(Layer l) const { return conductors_.count(l) != 0; }
  bool joins(Layer a, Layer b) const;
  // sky130A: wells/taps, diffusion/contacts, poly/fets, li, metals and their cuts
  static ConnectRules sky130();

 private:
  std::map<Layer, bool> conductors_;
  std::map<std::pair<Layer, Layer>, bool> pairs_;
};

// Component number of every shape (0..n-1, numbered in order of first appearance); shapes on
// non-conducting layers get -1. Shapes join when their layers join and the rects touch().
std::vector<int> connected_components(const std::vector<Shape>& shapes, const ConnectRules& rules);

}  // namespace fira::geom
