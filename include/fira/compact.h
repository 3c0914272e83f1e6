// fira compact: the third stage of `fira retarget`. The placed and routed cell becomes a list of
// rectangles whose x edges are tied to lanes (an x variable per lane, plus an offset) and whose y
// edges are numbers (rows, contacts, strips and tracks fix them). The x pass builds the constraint
// graph of the rule table's spacings between every two rectangles that face each other in y, and
// solves it by longest path in LEMON (Bellman-Ford on negated lengths); the cell width is then
// rounded up to whole sites. The y pass takes the x result and checks every pair that faces in x
// against the same spacings in y (y edges are fixed by the template and the routing, so it moves
// nothing: a violation is an error naming both rectangles).
//
// "Facing" and "joined" are decided on a loose layout (lanes far apart): rectangles that touch
// there are joined by design (a gate and its diffusion, a strip and its contacts) and get no
// spacing; a touch of two different nets is an error (a short).
#pragma once
#include <string>
#include <vector>

#include "fira/geom.h"
#include "fira/place.h"
#include "fira/route.h"

namespace fira::compact {

using place::U;

struct XRef {
  int item = 0;  // lane
  U off = 0;     // offset from the lane's x
};

struct SymRect {
  std::string paint;  // Magic type: ndiff pdiff scnmos scpmoshvt poly ndiffc pdiffc polycont locali viali metal1
  std::string net;    // net name; diffusion and gates carry their island ("island3")
  XRef x0, x1;
  U y0 = 0, y1 = 0;
  U min_w = 0;        // least x extent when the edges are tied to different lanes
  bool rail = false;  // full-width rails: not held off the cell edges
};

struct Problem {
  std::string cell;
  int items = 0;  // lanes; 0 is the left edge, items-1 the right edge
  std::vector<SymRect> rects;
  // poly contacts keep their NPC (Magic grows it cif.NPC.grow around each) cif.NPC.bridge apart, also
  // across the cell edge: Magic's NPC generation can leave a notch below that spacing between poly
  // contacts that are near each other in x and offset in y (the kit deck's npc.2)
  bool npc_apart = false;
};

struct Shape {
  std::string paint, net;
  geom::Rect box;
};

struct Result {
  U width = 0;             // rounded up to whole sites
  U raw_width = 0;         // longest path to the right edge
  std::vector<U> x;        // per lane
  std::vector<Shape> shapes;
  int x_constraints = 0, y_checks = 0;
  double seconds = 0;
};

// Spacing between two paints by the rule table (0: no rule between them) and the rule's name.
U spacing(const std::string& a, const std::string& b, const rules::Table& r, U units_per_um, std::string* rule = nullptr);

// The x pass (LEMON) and the y pass. Throws fira::Error naming the cell and the rectangles when the
// graph has a positive cycle, two nets touch, or a pair breaks a spacing in y.
Result compact(const Problem& p, const rules::Table& r, U site, U units_per_um);

// Whether Magic's NPC of the compacted cell (each poly contact grown cif.NPC.grow, gaps up to
// 2 * cif.NPC.close closed) would hold a gap or notch narrower than cif.NPC.bridge (the kit deck's npc.2)
// that its closing leaves open: a gap of exactly 0.265 um on the 5 nm grid.  Approximate (Magic's bridge
// and its cut around diffusion contacts are not modelled); fira retarget then compacts with npc_apart.
bool npc_notch(const Result& g, const rules::Table& r, U units_per_um);

// The rectangles of a placed and routed cell on its template.
Problem sticks(const place::Placement& p, const route::Routing& rt, const place::Template& t, const rules::Table& r);

}  // namespace fira::compact
