// z3 backend through libz3 and z3++.h (the z3-solver wheel). Every variable is an Int; a boolean is
// an Int in [0, 1] and its literal is (x == 1) or (x == 0).
#include "backends.h"
#include "fira/error.h"

#ifndef FIRA_NO_LIBZ3
#include <z3++.h>

#include <limits>

namespace fira::solve::detail {

std::string z3lib_version() {
  unsigned a, b, c, d;
  Z3_get_version(&a, &b, &c, &d);
  return std::to_string(a) + "." + std::to_string(b) + "." + std::to_string(c) + "." + std::to_string(d);
}

Result solve_z3lib(const Model& m, const Params& p) {
  constexpr Value kMin = std::numeric_limits<Value>::min(), kMax = std::numeric_limits<Value>::max();
  z3::context ctx;
  z3::optimize opt(ctx);
  std::vector<z3::expr> x;
  for (size_t i = 0; i < m.vars().size(); ++i) {
    const auto& v = m.vars()[i];
    x.push_back(ctx.int_const(("v" + std::to_string(i)).c_str()));
    opt.add(x.back() >= ctx.int_val(int64_t(v.lo)) && x.back() <= ctx.int_val(int64_t(v.hi)));
  }
  auto lit = [&](Lit l) { return x.at(size_t(l.var)) == ctx.int_val(l.negated ? 0 : 1); };
  auto expr = [&](const LinExpr& e) {
    z3::expr s = ctx.int_val(int64_t(e.constant));
    for (const auto& [id, k] : e.terms) s = s + ctx.int_val(int64_t(k)) * x.at(size_t(id));
    return s;
  };
  for (const auto& c : m.constraints()) {
    z3::expr f = ctx.bool_val(true);
    if (c.kind == Constraint::kLinear) {
      z3::expr e = expr(c.lin.expr);
      if (c.lin.lo != kMin) f = f && e >= ctx.int_val(int64_t(c.lin.lo));
      if (c.lin.hi != kMax) f = f && e <= ctx.int_val(int64_t(c.lin.hi));
    } else if (c.kind == Constraint::kClause) {
      z3::expr_vector ls(ctx);
      for (Lit l : c.lits) ls.push_back(lit(l));
      f = ls.empty() ? ctx.bool_val(false) : z3::mk_or(ls);
    } else {
      z3::expr_vector xs(ctx);
      for (int id : c.vars) xs.push_back(x.at(size_t(id)));
      if (xs.size() > 1) f = z3::distinct(xs);
    }
    if (!c.enforce.empty()) {
      z3::expr_vector en(ctx);
      for (Lit l : c.enforce) en.push_back(lit(l));
      f = z3::implies(z3::mk_and(en), f);
    }
    opt.add(f);
  }
  if (m.has_objective()) opt.minimize(expr(m.objective()));
  z3::params zp(ctx);
  zp.set("timeout", unsigned(p.time_limit_s * 1000));
  opt.set(zp);

  Result out;
  z3::check_result r = opt.check();
  if (r == z3::unsat) {
    out.status = Status::kInfeasible;
    return out;
  }
  out.status = r == z3::sat ? Status::kOptimal : Status::kUnknown;
  try {
    z3::model mod = opt.get_model();
    for (auto& v : x) out.values.push_back(Value(mod.eval(v, true).get_numeral_int64()));
    if (r != z3::sat) out.status = Status::kFeasible;  // timed out with a model: best so far
  } catch (const z3::exception&) {
    out.values.clear();
    out.status = Status::kUnknown;
  }
  if (out.status == Status::kUnknown && m.has_objective()) {
    // the optimiser found no model in time: a plain satisfiability check of the same constraints (no
    // objective) often does; its model is a feasible, not an optimal, answer
    z3::solver sv(ctx);
    for (const auto& f : opt.assertions()) sv.add(f);
    z3::params sp(ctx);
    sp.set("timeout", unsigned(p.time_limit_s * 1000));
    sv.set(sp);
    z3::check_result r2 = sv.check();
    if (r2 == z3::unsat) {
      out.status = Status::kInfeasible;
    } else if (r2 == z3::sat) {
      z3::model mod = sv.get_model();
      for (auto& v : x) out.values.push_back(Value(mod.eval(v, true).get_numeral_int64()));
      out.status = Status::kFeasible;
    }
  }
  return out;
}

}  // namespace fira::solve::detail

#else

namespace fira::solve::detail {
std::string z3lib_version() { return ""; }
Result solve_z3lib(const Model&, const Params&) { throw Error("solve: built without libz3 (FIRA_NO_LIBZ3)"); }
}  // namespace fira::solve::detail

#endif
