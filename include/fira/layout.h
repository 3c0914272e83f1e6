// fira layout: the last stage of `fira retarget`. The compacted rectangles plus the template's frame
// (rails with their mcons, nwell and pwell, implant and HVTP bands as full-width MASKHINTS, the
// FIXED_BBOX that Magic turns into areaid.standardc) and the pin labels become a Magic .mag; the
// GDS is written by Magic in batch (`gds write`).
#pragma once
#include <string>

#include "fira/compact.h"
#include "fira/geom.h"
#include "fira/magic.h"
#include "fira/symbolic.h"

namespace fira::layout {

// The cell as a Magic layout named `name`: paint per plane made disjoint (diffusion and poly less
// gates and cuts, li1 less cuts, met1 less mcons), labels in the symbolic cell's port order.
magic::Layout build(const std::string& name, const compact::Result& g, const route::Routing& rt,
                    const symbolic::Cell& c, const place::Template& t);

// GDS of a .mag through Magic (batch, $PDK_ROOT's sky130A.magicrc), top cell `top`; the .mag is
// copied to a scratch folder as <top>.mag first. Throws fira::Error when Magic writes nothing.
void write_gds(const std::string& mag, const std::string& top, const std::string& gds);

// The boundaries of one GDS layer/datatype (every structure, no references followed) as a region in nm.
geom::Region read_gds_layer(const std::string& gds, int layer, int datatype);

// Gaps and notches of a region (nm) narrower than `space` nm: whether closing by space/2 adds area.
bool has_gap_below(const geom::Region& r, long space);

}  // namespace fira::layout
