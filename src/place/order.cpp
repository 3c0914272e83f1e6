// The order model: the position of every p and every n finger, and which way round each one is, so
// that neighbouring columns share diffusion. One model for every backend of src/solve.
//
//   a[f][k]      finger f at position k (K = max(#p, #n) positions; one finger per row and position)
//   fl[f]        finger f flipped (left and right nets swapped)
//   L/R[r][k]    net id on the left / right of the row-r finger at position k
//   G[r][k]      gate net id of the row-r finger at position k
//   share[k]     gap k (positions k, k+1) keeps diffusion: in each row with fingers on both sides
//                R[r][k] == L[r][k+1]
//   same[k]      position k has one gate net (else a split gate: two poly contacts)
//   minimise     break_weight * (gaps not shared) + split_weight * (split gates)
//                + sum over signal nets of (last - first position)
//   hint         the source layout's columns and orientations (Finger::hint_x), where they fit; with
//                Options::keep_order they are constraints
#include <algorithm>
#include <functional>
#include <map>
#include <set>

#include "fira/error.h"
#include "fira/place.h"

namespace fira::place {
namespace {

bool is_power(const std::string& n) { return n == "VPWR" || n == "VGND" || n == "VPB" || n == "VNB"; }

}  // namespace

OrderResult order_columns(const std::vector<Finger>& F, const Options& o, SplitOk split_ok, const void* ctx) {
  using namespace solve;
  std::vector<int> rows[2];  // finger indices per row (0: p, 1: n)
  for (size_t i = 0; i < F.size(); ++i) rows[F[i].row == 'n'].push_back(int(i));
  // positions: fingers of different gate lengths never share one, so each length needs its own
  int K = 0;
  {
    std::map<U, int> per[2];
    for (size_t i = 0; i < F.size(); ++i) ++per[F[i].row == 'n'][F[i].l];
    for (int r = 0; r < 2; ++r)
      for (auto& [l, n] : per[r]) K += std::max(n, per[1 - r].count(l) ? per[1 - r][l] : 0) * (r == 0 ? 1 : 0);
    for (auto& [l, n] : per[1])
      if (!per[0].count(l)) K += n;
  }
  K += std::max(0, o.extra_positions);
  // hint: the source layout's order. Fingers at one x (within 0.1 um) stand in one column; columns
  // numbered left to right (keep_order: as many positions as the source has columns).
  std::vector<long long> cols;
  {
    std::vector<long long> xs;
    for (const auto& f : F)
      if (f.hint_x != Finger::kNoHint) xs.push_back(f.hint_x);
    std::sort(xs.begin(), xs.end());
    for (long long x : xs)
      if (cols.empty() || x - cols.back() > 100) cols.push_back(x);
  }
  if (o.keep_order) K = std::max(K, int(cols.size()));
  OrderResult out;
  if (K == 0) throw Error("no fingers to place");
  std::map<std::string, int> id;
  auto net = [&](const std::string& n) { return id.emplace(n, int(id.size())).first->second; };
  for (const auto& f : F) net(f.left), net(f.right), net(f.g);
  const Value nets = Value(id.size());

  Model m;
  std::vector<std::vector<BoolVar>> a(F.size());
  std::vector<BoolVar> fl;
  for (size_t f = 0; f < F.size(); ++f) {
    LinExpr one;
    for (int k = 0; k < K; ++k) a[f].push_back(m.bool_var("a" + F[f].name + "_" + std::to_string(k))), one += a[f][k];
    m.add(one == 1);
    fl.push_back(m.bool_var("fl" + F[f].name));
    if (F[f].left == F[f].right) m.add(LinExpr(fl[f]) == 0);  // no orientation to choose
  }
  std::vector<Var> L[2], R[2], G[2];
  std::vector<BoolVar> has[2];
  for (int r = 0; r < 2; ++r)
    for (int k = 0; k < K; ++k) {
      L[r].push_back(m.int_var(0, nets - 1));
      R[r].push_back(m.int_var(0, nets - 1));
      G[r].push_back(m.int_var(0, nets - 1));
      has[r].push_back(m.bool_var());
      LinExpr h;
      for (int f : rows[r]) h += a[size_t(f)][k];
      m.add(LinExpr(has[r][k]) == h);  // at most one finger per row and position
      for (int f : rows[r]) {
        const Finger& x = F[size_t(f)];
        Value s = net(x.left), d = net(x.right);
        BoolVar at = a[size_t(f)][k];
        m.add(LinExpr(L[r][k]) == s).only_if(at).only_if(!fl[size_t(f)]);
        m.add(LinExpr(R[r][k]) == d).only_if(at).only_if(!fl[size_t(f)]);
        m.add(LinExpr(L[r][k]) == d).only_if(at).only_if(fl[size_t(f)]);
        m.add(LinExpr(R[r][k]) == s).only_if(at).only_if(fl[size_t(f)]);
        m.add(LinExpr(G[r][k]) == Value(net(x.g))).only_if(at);
      }
    }
  // split gates: allowed only where split_ok says the column can hold two poly contacts
  for (int pf : rows[0])
    for (int nf : rows[1])
      if (F[size_t(pf)].g != F[size_t(nf)].g && split_ok && !split_ok(F[size_t(pf)], F[size_t(nf)], ctx))
        for (int k = 0; k < K; ++k) m.add_or({!a[size_t(pf)][k], !a[size_t(nf)][k]});
  // fingers of different gate lengths never share a column (one poly width a column)
  for (int pf : rows[0])
    for (int nf : rows[1])
      if (F[size_t(pf)].l != F[size_t(nf)].l)
        for (int k = 0; k < K; ++k) m.add_or({!a[size_t(pf)][k], !a[size_t(nf)][k]});
  LinExpr obj;
  std::vector<BoolVar> share, same;
  for (int k = 0; k < K; ++k) {
    same.push_back(m.bool_var("same" + std::to_string(k)));
    m.add(LinExpr(G[0][k]) == G[1][k]).only_if(same[k]).only_if(has[0][k]).only_if(has[1][k]);
    obj += Value(o.split_weight) * (LinExpr(1) - LinExpr(same[k]));
    if (k + 1 == K) break;
    share.push_back(m.bool_var("share" + std::to_string(k)));
    for (int r = 0; r < 2; ++r)
      m.add(LinExpr(R[r][k]) == L[r][k + 1]).only_if(share[k]).only_if(has[r][k]).only_if(has[r][k + 1]);
    obj += Value(o.break_weight) * (LinExpr(1) - LinExpr(share[k]));
  }
  // no crossing pads: a split column's p gate net is not the n slot net while its n gate net is the p slot
  // net on the same side (see Options::no_cross)
  if (o.no_cross) {
    auto ne = [&](Var x, Var y) {  // a literal that forces x != y
      BoolVar d = m.bool_var(), lt = m.bool_var(), gt = m.bool_var();
      m.add(LinExpr(x) <= LinExpr(y) - 1).only_if(lt);
      m.add(LinExpr(x) >= LinExpr(y) + 1).only_if(gt);
      m.add_or({!d, lt, gt});
      return d;
    };
    for (int k = 0; k < K; ++k)
      for (auto* side : {L, R}) {
        m.add_or({same[size_t(k)], !has[0][k], !has[1][k], ne(side[0][k], G[1][k]), ne(side[1][k], G[0][k])});
      }
    // keepers: VGND on the p row or VPWR on the n row runs on li1 through its slot to its rail, so the
    // other row has no diffusion of another net in that slot
    for (int r = 0; r < 2; ++r) {
      const char* pw = r == 0 ? "VGND" : "VPWR";
      if (!id.count(pw)) continue;
      Var X = m.int_var(id[pw], id[pw]);
      auto eq = [&](Var v) {
        BoolVar e = m.bool_var();
        m.add(LinExpr(v) == LinExpr(X)).only_if(e);
        return e;
      };
      const int o2 = 1 - r;
      for (int k = 0; k < K; ++k) {
        // right side of position k: the other row's finger at k, and at k + 1 when the gap is shared
        m.add_or({!has[r][k], ne(R[r][k], X), !has[o2][k], eq(R[o2][k])});
        if (k + 1 < K) m.add_or({!has[r][k], ne(R[r][k], X), !share[size_t(k)], !has[o2][k + 1], eq(L[o2][k + 1])});
        m.add_or({!has[r][k], ne(L[r][k], X), !has[o2][k], eq(L[o2][k])});
        if (k > 0) m.add_or({!has[r][k], ne(L[r][k], X), !share[size_t(k - 1)], !has[o2][k - 1], eq(R[o2][k - 1])});
      }
    }
  }
  // net spans over positions
  std::vector<LinExpr> pos(F.size());
  for (size_t f = 0; f < F.size(); ++f)
    for (int k = 1; k < K; ++k) pos[f] += Value(k) * LinExpr(a[f][k]);
  std::map<std::string, std::vector<int>> touch;
  std::vector<LinExpr> cross;  // per cut: routed nets crossing it
  for (size_t f = 0; f < F.size(); ++f)
    for (const auto* n : {&F[f].g, &F[f].left, &F[f].right})
      if (!is_power(*n)) touch[*n].push_back(int(f));
  for (auto& [n, fs] : touch) {
    fs.erase(std::unique(fs.begin(), fs.end()), fs.end());
    if (fs.size() < 2) continue;
    Var lo = m.int_var(0, K - 1, "lo_" + n), hi = m.int_var(0, K - 1, "hi_" + n);
    for (int f : fs) m.add(LinExpr(lo) <= pos[size_t(f)]), m.add(LinExpr(hi) >= pos[size_t(f)]);
    obj += LinExpr(hi) - LinExpr(lo);
    int most = 0;  // fingers of one row on the net stand at different positions
    for (int r = 0; r < 2; ++r) {
      int cnt = 0;
      for (int f : fs) cnt += (F[size_t(f)].row == 'n') == (r == 1);
      most = std::max(most, cnt);
    }
    m.add(LinExpr(hi) - LinExpr(lo) >= most - 1);
    // density: nets that need met1 (not a lone internal node between two fingers of one row)
    if (o.density > 0 && K > 1) {
      int gates = 0, diffs = 0, rows_seen = 0;
      for (int f : fs) {
        gates += F[size_t(f)].g == n;
        diffs += (F[size_t(f)].left == n) + (F[size_t(f)].right == n);
        rows_seen |= F[size_t(f)].row == 'n' ? 2 : 1;
      }
      bool internal = gates == 0 && diffs == 2 && rows_seen != 3 && !o.pins.count(n);
      if (!internal)
        for (int k = 0; k + 1 < K; ++k) {
          BoolVar x = m.bool_var(), before = m.bool_var(), after = m.bool_var();
          m.add(LinExpr(lo) >= k + 1).only_if(before);
          m.add(LinExpr(hi) <= k).only_if(after);
          m.add_or({x, before, after});
          cross.resize(size_t(K - 1));
          cross[size_t(k)] += x;
        }
    }
  }
  for (auto& c : cross) m.add(c <= o.density);
  // bounds that the model implies but the solver would have to discover: each row needs at least
  // as many islands as its diffusion graph (nets as nodes, fingers as edges) needs trails
  int lb = 0;
  for (int r = 0; r < 2; ++r) {
    std::map<std::string, std::string> up;
    std::map<std::string, int> deg;
    std::function<std::string(const std::string&)> find = [&](const std::string& x) {
      auto it = up.find(x);
      if (it == up.end() || it->second == x) return x;
      return it->second = find(it->second);
    };
    for (int f : rows[r]) {
      const Finger& x = F[size_t(f)];
      up.emplace(x.left, x.left), up.emplace(x.right, x.right);
      ++deg[x.left], ++deg[x.right];
      up[find(x.left)] = find(x.right);
    }
    std::map<std::string, int> odd;
    for (auto& [n, d] : deg) odd[find(n)] += d % 2;
    int trails = 0;
    for (auto& [root, o2] : odd) trails += std::max(1, o2 / 2);
    lb = std::max(lb, trails - 1 - (K - int(rows[r].size())));
  }
  if (lb > 0 && K > 1) {
    LinExpr breaks;
    for (auto s2 : share) breaks += LinExpr(1) - LinExpr(s2);
    m.add(breaks >= lb);
  }
  // symmetry: the mirror image of a placement is as good; the first two single fingers keep order
  // (not with keep_order: the source's order is the one placement left)
  bool mirror_hint = false;  // the hint breaks that order: give its mirror image instead
  {
    std::vector<size_t> single;
    for (size_t f = 0; f < F.size(); ++f) {
      bool folded = (f > 0 && F[f - 1].device == F[f].device) || (f + 1 < F.size() && F[f + 1].device == F[f].device);
      if (!folded) single.push_back(f);
    }
    if (single.size() >= 2 && !o.keep_order) {
      const Finger &s0 = F[single[0]], &s1 = F[single[1]];
      m.add(pos[single[0]] + 1 <= pos[single[1]] + (s0.row == s1.row ? 0 : 1));
      mirror_hint = s0.hint_x != Finger::kNoHint && s1.hint_x != Finger::kNoHint && s0.hint_x > s1.hint_x + 100;
    }
  }
  // symmetry: folds of one device keep their index order
  for (size_t f = 0; f + 1 < F.size(); ++f)
    if (F[f + 1].device == F[f].device && F[f + 1].w == F[f].w) m.add(pos[f] + 1 <= pos[f + 1]);
  // the hint (given only when it fits the positions, one finger per row and column), or with keep_order
  // the same as constraints
  {
    auto column = [&](long long x) {
      int c = 0;
      while (c + 1 < int(cols.size()) && x - cols[size_t(c)] > 100) ++c;
      return c;
    };
    std::set<std::pair<int, int>> taken;  // (row, column)
    bool fits = !cols.empty() && int(cols.size()) <= K;
    for (const auto& f : F)
      if (fits && f.hint_x != Finger::kNoHint) fits = taken.insert({f.row == 'n', column(f.hint_x)}).second;
    for (const auto& f : F) fits = fits && (f.hint_x != Finger::kNoHint || !o.keep_order);
    if (o.keep_order && !fits)
      throw Error("order model: the source layout's order does not fit the positions (keep_order: another fold count, or columns that share no x)");
    if (fits) {
      std::vector<std::pair<int, bool>> at(F.size(), {-1, false});  // (column, flipped) per finger
      for (size_t f = 0; f < F.size(); ++f) {
        if (F[f].hint_x == Finger::kNoHint) continue;
        int c = column(F[f].hint_x);
        bool flip = F[f].left != F[f].right && F[f].hint_flip;
        if (mirror_hint) c = int(cols.size()) - 1 - c, flip = F[f].left != F[f].right && !flip;
        at[f] = {c, flip};
      }
      // folds of one device in index order (the symmetry constraint above), whichever way the hint runs
      for (size_t f = 0; f < F.size();) {
        size_t e = f + 1;
        while (e < F.size() && F[e].device == F[f].device) ++e;
        std::sort(at.begin() + long(f), at.begin() + long(e));
        f = e;
      }
      for (size_t f = 0; f < F.size(); ++f) {
        if (at[f].first < 0) continue;
        for (int k = 0; k < K; ++k) m.hint(a[f][k], k == at[f].first);
        m.hint(fl[f], at[f].second);
        if (o.keep_order) m.add(LinExpr(a[f][size_t(at[f].first)]) == 1), m.add(LinExpr(fl[f]) == Value(at[f].second));
      }
    }
  }
  m.minimize(obj);

  Params p;
  p.time_limit_s = o.time_limit_s;
  p.threads = o.threads;
  p.z3_bools = true;
  Result res = solve::solve(m, o.backend, p);
  out.status = res.status;
  out.seconds = res.seconds;
  if (!res.ok()) throw Error(std::string("order model: solver ") + backend_name(o.backend) + " gave " + status_name(res.status));
  out.objective = res.objective;
  out.columns.assign(size_t(K), Column{});
  for (size_t f = 0; f < F.size(); ++f)
    for (int k = 0; k < K; ++k)
      if (res[a[f][k]]) (F[f].row == 'n' ? out.columns[size_t(k)].n : out.columns[size_t(k)].p) = int(f);
  for (size_t f = 0; f < F.size(); ++f) out.flip.push_back(res[fl[f]] != 0);
  for (int k = 0; k + 1 < K; ++k) out.shared.push_back(res[share[size_t(k)]] != 0);
  for (const auto& c : out.columns)
    if (c.p >= 0 && c.n >= 0 && F[size_t(c.p)].g != F[size_t(c.n)].g) ++out.splits;
  return out;
}

}  // namespace fira::place
