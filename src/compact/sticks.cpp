// Rectangles of a placed and routed cell, x tied to lanes. Per gate lane: the gate of each finger,
// its poly (end caps poly.8) and the poly contact pad (licon.8, licon.8a); per slot lane and row: the
// contact cuts, the diffusion around them (licon.5a, licon.5c) and towards both gates, with a step
// of poly.7 next to a finger wider than the slot; per strip: li1 and its mcon; per met1 net: its
// track from first to last lane; the li1 and met1 rails.
#include <algorithm>
#include <map>

#include "fira/compact.h"
#include "fira/error.h"
#include "rules/rules.h"

namespace fira::compact {

Problem sticks(const place::Placement& P, const route::Routing& RT, const place::Template& t, const rules::Table& r) {
  using route::Kind;
  const U k = t.units_per_um;
  const U gl = t.gate_l / 2, cut = r.dbu("licon.1", k), ch = cut / 2;
  const U denc = r.dbu("licon.5a", k), endcap = r.dbu("poly.8", k), sd = r.dbu("poly.7", k);
  const U pad_w = ch + r.dbu("licon.8", k), pad_h = ch + r.dbu("licon.8a", k), li_h = r.dbu("li.1", k) / 2;
  const U mh = r.dbu("mcon.1", k) / 2, m1_h = mh + r.dbu("met1.4", k), m1_x = mh + r.dbu("met1.5", k);
  Problem p;
  p.cell = P.cell;
  p.items = int(RT.items.size());
  auto add = [&](const std::string& paint, const std::string& net, XRef a, XRef b, U y0, U y1, U minw = 0) {
    p.rects.push_back({paint, net, a, b, y0, y1, minw, false});
  };
  // gate lane of each column; island of each finger
  std::map<int, int> gate_of;   // column -> lane
  std::map<int, int> island;    // finger -> island
  std::map<int, int> col_of;    // finger -> column
  for (size_t c = 0; c < P.columns.size(); ++c)
    for (int f : {P.columns[c].p, P.columns[c].n})
      if (f >= 0) col_of[f] = int(c);
  for (int i = 0; i < p.items; ++i) {
    const auto& it = RT.items[size_t(i)];
    if (it.kind == Kind::kGate) gate_of[it.column] = i;
    if (it.kind == Kind::kSlot)
      for (const route::RowAt* ra : {&it.p, &it.n})
        for (int f : {ra->left, ra->right})
          if (f >= 0) island[f] = ra->island;
  }
  auto fy = [&](const place::Finger& f, U& y0, U& y1) {
    if (f.row == 'p') y1 = t.diff_p_ymax, y0 = y1 - f.w;
    else y0 = t.diff_n_ymin, y1 = y0 + f.w;
  };
  auto hl = [&](int f) { return P.fingers[size_t(f)].l > 0 ? P.fingers[size_t(f)].l / 2 : gl; };  // half gate length
  auto isl = [&](int f) { return "island" + std::to_string(island.at(f)); };
  std::map<std::pair<int, char>, const route::Strip*> pad_of;  // (lane, row g/u/l)
  for (const auto& s : RT.strips)
    if (s.row == 'g' || s.row == 'u' || s.row == 'l') pad_of[{s.item, s.row}] = &s;
  for (int i = 0; i < p.items; ++i) {
    const auto& it = RT.items[size_t(i)];
    if (it.kind == Kind::kGate) {
      const bool split = !it.gnet_n.empty();
      U lo = 1 << 30, hi = -(1 << 30), cl = 0;
      for (int fi : {P.columns[size_t(it.column)].p, P.columns[size_t(it.column)].n})
        if (fi >= 0) cl = std::max(cl, hl(fi));
      for (int fi : {P.columns[size_t(it.column)].p, P.columns[size_t(it.column)].n}) {
        if (fi < 0) continue;
        const auto& f = P.fingers[size_t(fi)];
        U y0, y1;
        fy(f, y0, y1);
        add(f.row == 'p' ? t.type_p : t.type_n, isl(fi), {i, -hl(fi)}, {i, hl(fi)}, y0, y1);
        if (split) lo = 1 << 30, hi = -(1 << 30);
        lo = std::min(lo, y0 - endcap), hi = std::max(hi, y1 + endcap);
        auto pd = pad_of.find({i, split ? (f.row == 'p' ? 'u' : 'l') : 'g'});
        if (pd != pad_of.end()) {
          U y = pd->second->pad_y;
          lo = std::min(lo, y), hi = std::max(hi, y);
          if (split || f.row == 'p' || P.columns[size_t(it.column)].p < 0) {  // one pad per gate net
            add("poly", f.g, {i, -pad_w}, {i, pad_w}, y - pad_h, y + pad_h);
            add("polycont", f.g, {i, -ch}, {i, ch}, y - ch, y + ch);
          }
        }
        if (split) add("poly", f.g, {i, -hl(fi)}, {i, hl(fi)}, lo, hi);
      }
      if (!split) add("poly", it.gnet, {i, -cl}, {i, cl}, lo, hi);
      continue;
    }
    if (it.kind != Kind::kSlot) continue;
    for (const route::RowAt* ra : {&it.p, &it.n}) {
      if (ra->net.empty()) continue;
      const bool prow = ra == &it.p;
      const std::string dp = prow ? "pdiff" : "ndiff", net = "island" + std::to_string(ra->island);
      // lanes of the gates on either side
      int gL = ra->left >= 0 ? gate_of.at(col_of.at(ra->left)) : -1;
      int gR = ra->right >= 0 ? gate_of.at(col_of.at(ra->right)) : -1;
      const U lh = ra->left >= 0 ? hl(ra->left) : gl, rh = ra->right >= 0 ? hl(ra->right) : gl;
      if (ra->contact) {
        add(dp, net, {i, -(ch + denc)}, {i, ch + denc}, ra->d0, ra->d1);
        for (U y : ra->cuts) add(prow ? "pdiffc" : "ndiffc", ra->net, {i, -ch}, {i, ch}, y, y + cut);
        if (gL >= 0) add(dp, net, {gL, lh}, {i, 0}, ra->d0, ra->d1);
        if (gR >= 0) add(dp, net, {i, 0}, {gR, -rh}, ra->d0, ra->d1);
      } else if (gL >= 0 && gR >= 0) {
        add(dp, net, {gL, lh}, {gR, -rh}, ra->d0, ra->d1, sd);
      } else if (gL >= 0) {
        add(dp, net, {gL, lh}, {gL, lh + sd}, ra->d0, ra->d1);
      } else {
        add(dp, net, {gR, -rh - sd}, {gR, -rh}, ra->d0, ra->d1);
      }
      // a finger wider than the slot keeps poly.7 of its full width past its gate
      for (int side = 0; side < 2; ++side) {
        int f = side ? ra->right : ra->left, g = side ? gR : gL;
        if (f < 0) continue;
        U y0, y1;
        fy(P.fingers[size_t(f)], y0, y1);
        if (y1 - y0 <= ra->d1 - ra->d0) continue;
        if (side) add(dp, net, {g, -rh - sd}, {g, -rh}, y0, y1);
        else add(dp, net, {g, lh}, {g, lh + sd}, y0, y1);
      }
    }
  }
  for (const auto& s : RT.strips) {
    add("locali", s.net, {s.item, -li_h}, {s.item, li_h}, s.y0, s.y1);
    for (int tk : s.tracks) {
      U y = t.track_y(tk);
      add("viali", s.net, {s.item, -mh}, {s.item, mh}, y - mh, y + mh);
    }
  }
  for (const auto& x : RT.trunks) {
    U y = t.track_y(x.track);
    add("metal1", x.net, {x.first, -m1_x}, {x.last, m1_x}, y - m1_h, y + m1_h);
  }
  const int last = p.items - 1;
  auto rail = [&](const std::string& paint, const std::string& net, const U* y) {
    p.rects.push_back({paint, net, {0, 0}, {last, 0}, y[0], y[1], 0, true});
  };
  rail("locali", "VGND", t.vgnd_li);
  rail("locali", "VPWR", t.vpwr_li);
  rail("metal1", "VGND", t.vgnd_m1);
  rail("metal1", "VPWR", t.vpwr_m1);
  return p;
}

}  // namespace fira::compact
