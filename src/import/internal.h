// Private to src/import: the flattened layout as shapes with their nets, shared by the steps.
#pragma once
#include <string>
#include <vector>

#include "fira/error.h"
#include "fira/geom.h"
#include "fira/import.h"
#include "fira/magic.h"
#include "fira/symbolic.h"
#include "rules/rules.h"

namespace fira::import::detail {

using geom::Coord;
using geom::Rect;
using symbolic::Nm;

struct Flat {
  const magic::Layout* top = nullptr;
  int den = 2;                       // flat units are lambda / den (2: 5 nm)
  int k_top = 1;                     // top-cell file units -> flat units
  magic::Flat flat;
  std::vector<geom::Shape> shapes;   // every rect of every layer (maximal horizontal slabs)
  geom::ConnectRules rules;          // which layers conduct and join (sky130 plus the mv types)
  std::vector<int> comp;             // net component per shape (-1: not a conductor)
  int ncomp = 0;
  int substrate = -1;                // component of pwell, taps in it and bare substrate (Magic's $SUB)
  Nm nm(Coord c) const { return Nm(c) * 10 / den; }
  // file and line of the top-cell rect on `layer` overlapping r (or of the first use), for messages
  Error error_at(geom::Layer layer, const Rect& r, const std::string& what) const;
  std::string where(const Rect& r) const;  // "(x, y) um" of the rect's lower-left corner
};

struct RawFinger {
  Rect gate;
  const char* model;
  char row, dir;
  int g, s, d, b;          // components; b = -2 for the bare substrate
  int piece_s, piece_d;    // diffusion pieces (diffusion joined through its contacts only)
  int island;
};

struct RawIsland {
  char row;
  std::vector<int> fingers;  // indices into the finger list, in order along the row
};

// devices.cpp: every gate crossed by diffusion; islands of diffusion with their gate order
std::vector<RawFinger> find_fingers(const Flat& f, const rules::Table& t, std::vector<std::string>* warn);
std::vector<RawIsland> find_islands(const Flat& f, std::vector<RawFinger>& fingers);

// nets.cpp: net names per component (-2: "VSUBS"), labels attached, pins of the top cell
struct Naming {
  std::vector<std::string> name;                 // by component; "" = unnamed so far
  std::vector<std::pair<size_t, int>> pin_labels;  // (label index in f.flat.labels, component)
  std::string of(int comp) const { return comp == -2 ? "VSUBS" : name.at(size_t(comp)); }
};
Naming name_nets(const Flat& f, const std::vector<int>& used, std::vector<std::string>* warn);

// pins.cpp: pins with their tracks on the template's grid
void add_pins(const Flat& f, const Naming& n, const std::string& template_path, symbolic::Cell& c);

}  // namespace fira::import::detail
