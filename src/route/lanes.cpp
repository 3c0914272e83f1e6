// Lanes of a placed cell: left edge, slot (diffusion junction), gate, slot, ..., right edge. A gap
// that does not share diffusion gets two slots (the end of one island and the start of the next).
// Each slot row knows its net, its fingers, whether it needs contacts and where the cuts go; each
// gate lane whether its gate net needs a poly contact and the band where that contact may sit.
#include <algorithm>
#include <map>

#include "fira/error.h"
#include "fira/route.h"
#include "rules/rules.h"

namespace fira::route {

bool is_power(const std::string& n) { return n == "VPWR" || n == "VGND" || n == "VPB" || n == "VNB"; }

namespace {
Item make(Kind k) {
  Item i;
  i.kind = k;
  return i;
}
}  // namespace

std::vector<Item> lanes(const place::Placement& P, const symbolic::Cell& c, const place::Template& t,
                        const rules::Table& r) {
  const U k = t.units_per_um;
  const auto& F = P.fingers;
  const int C = int(P.columns.size());
  std::vector<Item> items;
  items.push_back(make(Kind::kEdge));
  auto finger = [&](int col, char row) { return col < 0 || col >= C ? -1 : row == 'p' ? P.columns[col].p : P.columns[col].n; };
  auto slot = [&](int lcol, int rcol) {  // a slot touched by column lcol from the left and rcol from the right
    Item it = make(Kind::kSlot);
    for (char row : {'p', 'n'}) {
      RowAt& ra = row == 'p' ? it.p : it.n;
      ra.left = finger(lcol, row);
      ra.right = finger(rcol, row);
      std::string ln = ra.left >= 0 ? F[size_t(ra.left)].right : "", rn = ra.right >= 0 ? F[size_t(ra.right)].left : "";
      if (!ln.empty() && !rn.empty() && ln != rn)
        throw Error(c.name + ": placement shares diffusion between nets " + ln + " and " + rn);
      ra.net = ln.empty() ? rn : ln;
    }
    items.push_back(it);
  };
  for (int col = 0; col < C; ++col) {
    if (col == 0) slot(-1, 0);
    else if (P.shared[size_t(col - 1)]) slot(col - 1, col);
    else slot(col - 1, -1), slot(-1, col);
    Item g = make(Kind::kGate);
    g.column = col;
    int pf = P.columns[col].p, nf = P.columns[col].n;
    g.gnet = pf >= 0 ? F[size_t(pf)].g : F[size_t(nf)].g;
    if (pf >= 0 && nf >= 0 && F[size_t(pf)].g != F[size_t(nf)].g) g.gnet_n = F[size_t(nf)].g;
    g.ntop = nf >= 0 ? t.diff_n_ymin + F[size_t(nf)].w : t.diff_n_ymin;
    g.pbot = pf >= 0 ? t.diff_p_ymax - F[size_t(pf)].w : t.diff_p_ymax;
    items.push_back(g);
  }
  slot(C - 1, -1);
  items.push_back(make(Kind::kEdge));

  // islands, and terminal counts per net: slot rows (junctions), gate lanes, pins
  std::map<std::string, int> count;
  int island = 0;
  for (char row : {'p', 'n'}) {
    bool open = false;
    for (auto& it : items) {
      if (it.kind != Kind::kSlot) continue;
      RowAt& ra = row == 'p' ? it.p : it.n;
      if (ra.net.empty()) continue;
      if (ra.left < 0 || !open) ++island, open = true;
      ra.island = island;
      if (ra.right < 0) open = false;
      ++count[ra.net];
    }
  }
  for (const auto& it : items)
    if (it.kind == Kind::kGate) {
      ++count[it.gnet];
      if (!it.gnet_n.empty()) ++count[it.gnet_n];
    }
  std::map<std::string, bool> pin;
  for (const auto& n : c.nets) pin[n.name] = n.pin;

  const U cut = r.dbu("licon.1", k), cut_sp = r.dbu("licon.2", k), enc = r.dbu("licon.5c", k);
  const U li_sp = r.dbu("li.3", k), li_enc = r.dbu("li.5", k), pc_half = r.dbu("licon.1@pc", k) / 2;
  const U li_lo = t.vgnd_li[1] + li_sp + pc_half + li_enc, li_hi = t.vpwr_li[0] - li_sp - pc_half - li_enc;
  for (auto& it : items) {
    if (it.kind == Kind::kSlot) {
      for (char row : {'p', 'n'}) {
        RowAt& ra = row == 'p' ? it.p : it.n;
        if (ra.net.empty()) continue;
        ra.contact = is_power(ra.net) || pin[ra.net] || count[ra.net] >= 2;
        U w = 1 << 30;
        for (int f : {ra.left, ra.right})
          if (f >= 0) w = std::min(w, F[size_t(f)].w);
        ra.d0 = row == 'p' ? t.diff_p_ymax - w : t.diff_n_ymin;
        ra.d1 = ra.d0 + w;
        if (!ra.contact) continue;
        U lo = ra.d0 + enc, hi = ra.d1 - enc;
        U n = (hi - lo + cut_sp) / (cut + cut_sp);
        if (n < 1) throw Error(c.name + ": diffusion of net " + ra.net + " too narrow for a contact");
        U tot = n * cut + (n - 1) * cut_sp, y = lo + (hi - lo - tot) / 2;
        for (U i = 0; i < n; ++i) ra.cuts.push_back(y + i * (cut + cut_sp));
      }
    } else if (it.kind == Kind::kGate) {
      it.pad = pin[it.gnet] || count[it.gnet] >= 2;
      if (!it.gnet_n.empty()) it.pad_n = pin[it.gnet_n] || count[it.gnet_n] >= 2;
      // band of the contact centre: licon.14 above every ndiff, licon.9 below every pdiff of this
      // column and its neighbours (their diffusion runs up to this gate)
      it.band_lo = li_lo, it.band_hi = li_hi;
      for (int col = it.column - 1; col <= it.column + 1; ++col) {
        int nf = finger(col, 'n'), pf = finger(col, 'p');
        if (nf >= 0) it.band_lo = std::max(it.band_lo, t.diff_n_ymin + F[size_t(nf)].w + r.dbu("licon.14", k) + pc_half);
        if (pf >= 0) it.band_hi = std::min(it.band_hi, t.diff_p_ymax - F[size_t(pf)].w - r.dbu("licon.9", k) - pc_half);
      }
      if (!it.gnet_n.empty() || (it.pad && it.band_lo > it.band_hi)) {  // the neighbours are too wide: keep to this column only
        it.band_lo = li_lo, it.band_hi = li_hi;
        int nf = finger(it.column, 'n'), pf = finger(it.column, 'p');
        if (nf >= 0) it.band_lo = std::max(it.band_lo, t.diff_n_ymin + F[size_t(nf)].w + r.dbu("licon.14", k) + pc_half);
        if (pf >= 0) it.band_hi = std::min(it.band_hi, t.diff_p_ymax - F[size_t(pf)].w - r.dbu("licon.9", k) - pc_half);
        if (it.band_lo > it.band_hi)
          throw Error(c.name + ": no room for the poly contact of gate net " + it.gnet + " in column " +
                      std::to_string(it.column) + " (the row cannot hold these devices)");
      }
    }
  }
  return items;
}

}  // namespace fira::route
