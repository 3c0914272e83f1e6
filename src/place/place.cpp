// Placement: folding (a small model: fingers per device within the row's width limits, columns
// per gate net as few as possible), pairing of p and n fingers on one gate net into columns, and
// the order model (order.cpp).
#include <algorithm>
#include <map>
#include <sstream>

#include "fira/error.h"
#include "fira/place.h"
#include "rules/rules.h"

namespace fira::place {
namespace {

U to_u(const Template& t, symbolic::Nm nm) {
  U per = 1000 / t.units_per_um;  // nm per unit (5)
  if (nm % per) throw Error(t.path, 0, "length " + std::to_string(nm) + " nm is off the " + std::to_string(per) + " nm grid");
  return nm / per;
}

// fingers per device: imported (keep_folds) or chosen by the fold model
std::map<std::string, int> fold(const symbolic::Cell& c, const Template& t, const RowLimits& lim, const Options& o,
                                Placement& out) {
  using namespace solve;
  Model m;
  std::map<std::string, Var> nf;
  std::map<std::string, LinExpr> cols_p, cols_n;
  LinExpr obj;
  for (const auto& d : c.devices) {
    U w = to_u(t, d.w());
    U wmax = d.row == 'p' ? lim.wmax_p : lim.wmax_n, wmin = d.row == 'p' ? t.wmin_p : t.wmin_n;
    Value lo = (w + wmax - 1) / wmax, hi = std::max<Value>(1, w / wmin);
    if (lo > hi)
      throw Error(c.name + ": device " + d.name + " (w " + symbolic::um(d.w()) + ") does not fit the " + t.name +
                  " row: fingers would be wider than " + std::to_string(double(wmax) / t.units_per_um) +
                  " um or narrower than " + std::to_string(double(wmin) / t.units_per_um) + " um");
    Var v = m.int_var(lo, hi, "nf_" + d.name);
    nf[d.name] = v;
    (d.row == 'p' ? cols_p : cols_n)[d.g] += v;
    obj += v;
  }
  for (const auto& g : cols_p) {
    Var cg = m.int_var(0, 1000, "cols_" + g.first);
    m.add(LinExpr(cg) >= g.second);
    if (cols_n.count(g.first)) m.add(LinExpr(cg) >= cols_n[g.first]);
    obj += 100 * LinExpr(cg);
  }
  for (const auto& g : cols_n)
    if (!cols_p.count(g.first)) obj += 100 * g.second;
  m.minimize(obj);
  Params p;
  p.time_limit_s = o.time_limit_s;
  Result r = solve::solve(m, o.backend, p);
  out.fold_status = r.status;
  out.seconds += r.seconds;
  if (!r.ok()) throw Error(c.name + ": fold model: " + status_name(r.status));
  std::map<std::string, int> res;
  for (auto& [n, v] : nf) res[n] = int(r[v]);
  return res;
}

}  // namespace

Placement place(const symbolic::Cell& c, const Template& t, const rules::Table& rt, const Options& o) {
  Placement out;
  out.cell = c.name;
  out.backend = solve::backend_name(o.backend);
  RowLimits lim = row_limits(t, rt);
  std::map<std::string, int> nf;
  if (!o.keep_folds) nf = fold(c, t, lim, o, out);
  for (const auto& d : c.devices) {
    if (d.row != 'p' && d.row != 'n') throw Error(c.name + ": device " + d.name + " in no row");
    std::string want = d.row == 'p' ? t.model_p : t.model_n;
    if (d.model != want)
      throw Error(c.name + ": device " + d.name + " is " + d.model + "; the " + t.name + " row takes " + want);
    auto add = [&](const std::string& name, U w, const std::string& s, const std::string& dr) {
      Finger f{name, d.name, d.model, d.row, w, to_u(t, d.l), d.g, d.b, s, dr};
      out.fingers.push_back(f);
    };
    const size_t first = out.fingers.size();
    if (o.keep_folds) {
      for (const auto& f : d.fingers) {
        U w = to_u(t, f.w);
        if (w > (d.row == 'p' ? lim.wmax_p : lim.wmax_n))
          throw Error(c.name + ": finger " + f.name + " (w " + symbolic::um(f.w) + ") is wider than the " + t.name +
                      " row holds (--keep-folds)");
        add(f.name, w, f.s, f.d);
      }
    } else {
      int k = nf.at(d.name);
      U w = to_u(t, d.w());
      for (int i = 0; i < k; ++i)  // widths on the unit grid, the remainder on the first fingers
        add(d.name + "." + std::to_string(i + 1), w / k + (i < w % k ? 1 : 0), d.sd1, d.sd2);
    }
    // the source layout's positions as the order model's hint, where the fold count is the same
    if (out.fingers.size() - first == d.fingers.size())
      for (size_t i = 0; i < d.fingers.size(); ++i) {
        Finger& f = out.fingers[first + i];
        f.hint_x = d.fingers[i].x;
        f.hint_flip = d.fingers[i].s != f.left;
      }
  }
  // split gates need two poly contacts (licon.8a pads, poly.2 apart) between the rows
  struct Ctx {
    U n0, p1, lo_gap, hi_gap, need;
  } ctx{t.diff_n_ymin, t.diff_p_ymax, rt.dbu("licon.14", t.units_per_um), rt.dbu("licon.9", t.units_per_um),
        3 * rt.dbu("licon.1@pc", t.units_per_um) + 2 * rt.dbu("licon.8a", t.units_per_um) + rt.dbu("poly.2", t.units_per_um)};
  auto split_ok = [](const Finger& pf, const Finger& nf, const void* v) {
    const Ctx& c = *static_cast<const Ctx*>(v);
    return (c.p1 - pf.w - c.hi_gap) - (c.n0 + nf.w + c.lo_gap) >= c.need;
  };
  Options oo = o;
  for (const auto& pin : c.pins) oo.pins.insert(pin.net);
  OrderResult r = order_columns(out.fingers, oo, split_ok, &ctx);
  out.order_status = r.status;
  out.objective = r.objective;
  out.seconds += r.seconds;
  for (size_t f = 0; f < out.fingers.size(); ++f)
    if (r.flip[f]) std::swap(out.fingers[f].left, out.fingers[f].right);
  out.columns = r.columns;
  out.splits = r.splits;
  out.shared = r.shared;
  // empty positions (Options::extra_positions) leave no column; the gap across one shares diffusion
  // only where the nets on both sides meet
  for (size_t k = 0; k < out.columns.size();) {
    if (out.columns[k].p >= 0 || out.columns[k].n >= 0) {
      ++k;
      continue;
    }
    out.columns.erase(out.columns.begin() + long(k));
    if (out.shared.empty()) continue;
    size_t g = std::min(k, out.shared.size() - 1);
    out.shared.erase(out.shared.begin() + long(g));
    if (k > 0 && k < out.columns.size()) {
      bool ok = true;
      for (int row = 0; row < 2; ++row) {
        int a = row ? out.columns[k - 1].n : out.columns[k - 1].p, b = row ? out.columns[k].n : out.columns[k].p;
        if (a >= 0 && b >= 0 && out.fingers[size_t(a)].right != out.fingers[size_t(b)].left) ok = false;
      }
      out.shared[k - 1] = ok;
    }
  }
  for (bool s : r.shared) out.breaks += s ? 0 : 1;
  return out;
}

std::string format(const Placement& p) {
  std::ostringstream o;
  o << "placement " << p.cell << "\nsolver " << p.backend << " fold " << solve::status_name(p.fold_status) << " order "
    << solve::status_name(p.order_status) << " objective " << p.objective << " breaks " << p.breaks << " splits " << p.splits << "\n";
  for (size_t k = 0; k < p.columns.size(); ++k) {
    o << "column " << k;
    for (int fi : {p.columns[k].p, p.columns[k].n}) {
      if (fi < 0) {
        o << " | -";
        continue;
      }
      const Finger& f = p.fingers[size_t(fi)];
      o << " | " << f.name << " " << f.left << " [" << f.g << "] " << f.right << " w " << f.w;
    }
    o << "\n";
    if (k < p.shared.size()) o << (p.shared[k] ? "  shared\n" : "  break\n");
  }
  return o.str();
}

}  // namespace fira::place
