// z3 backend through libz3 and z3++.h (the z3-solver wheel). A boolean variable is a z3 Bool (its
// literals are the Bool or its negation; in a sum it counts as ite(b, 1, 0), and a sum of booleans
// alone is a pseudo-boolean constraint), an integer an Int with its bounds.
//
// Search: z3's optimiser with 80 % of the budget; when it ends with no model (it often finds no first model
// in time on the placement models), a plain satisfiability check, then the objective bound tightened
// below the best model found (obj <= best - 1) until z3 proves no better model exists (optimal) or the
// limit is reached (feasible, the best so far).
// The limit is z3's resource count (rlimit), not the clock, so that two runs give the same answer whatever
// the machine's load; the wall clock caps it at 20 times the time limit, as for CP-SAT.
// FIRA_Z3_TRACE=1 prints each check (result, resource count, seconds) and each better objective to stderr.
#include "backends.h"
#include "fira/error.h"

#ifndef FIRA_NO_LIBZ3
#include <z3++.h>

#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <limits>

namespace fira::solve::detail {

std::string z3lib_version() {
  unsigned a, b, c, d;
  Z3_get_version(&a, &b, &c, &d);
  return std::to_string(a) + "." + std::to_string(b) + "." + std::to_string(c) + "." + std::to_string(d);
}

namespace {

// z3 resource units per second of time limit (on the order model of lat_pl_x1, z3 4.15's optimiser
// spent about 4.5e6 a second and its plain solver 0.6e6 on this kind of machine; the optimiser gets 80 %)
constexpr double kRlimitPerSecond = 2.5e6;

class Translator {
 public:
  Translator(z3::context& ctx, const Model& m) : ctx_(ctx), m_(m) {
    for (size_t i = 0; i < m.vars().size(); ++i) {
      const auto& v = m.vars()[i];
      std::string n = "v" + std::to_string(i);
      x_.push_back(v.is_bool ? ctx.bool_const(n.c_str()) : ctx.int_const(n.c_str()));
    }
  }
  // bounds of the integer variables (a boolean's are its sort)
  void bounds(z3::solver& s) const {
    for (size_t i = 0; i < x_.size(); ++i) {
      const auto& v = m_.vars()[i];
      if (v.is_bool) continue;
      s.add(x_[i] >= ctx_.int_val(int64_t(v.lo)) && x_[i] <= ctx_.int_val(int64_t(v.hi)));
    }
  }
  z3::expr lit(Lit l) const {
    const z3::expr& v = x_.at(size_t(l.var));
    if (v.is_bool()) return l.negated ? !v : v;
    return v == ctx_.int_val(l.negated ? 0 : 1);
  }
  z3::expr sum(const LinExpr& e) const {
    z3::expr s = ctx_.int_val(int64_t(e.constant));
    for (const auto& [id, k] : e.terms) {
      const z3::expr& v = x_.at(size_t(id));
      z3::expr t = v.is_bool() ? z3::ite(v, ctx_.int_val(int64_t(k)), ctx_.int_val(0)) : ctx_.int_val(int64_t(k)) * v;
      s = s + t;
    }
    return s;
  }
  z3::expr linear(const Linear& c) const {
    constexpr Value kMin = std::numeric_limits<Value>::min(), kMax = std::numeric_limits<Value>::max();
    // booleans alone with small coefficients and bounds: a pseudo-boolean constraint
    constexpr Value kSmall = 1 << 20;
    auto small = [&](Value v) { return v > -kSmall && v < kSmall; };
    bool pb = !c.expr.terms.empty() && (c.lo == kMin || small(c.lo - c.expr.constant)) &&
              (c.hi == kMax || small(c.hi - c.expr.constant));
    for (const auto& [id, k] : c.expr.terms) pb = pb && x_.at(size_t(id)).is_bool() && small(k);
    z3::expr f = ctx_.bool_val(true);
    if (pb) {
      z3::expr_vector bs(ctx_);
      std::vector<int> ks;
      for (const auto& [id, k] : c.expr.terms) bs.push_back(x_.at(size_t(id))), ks.push_back(int(k));
      if (c.lo != kMin) f = f && z3::pbge(bs, ks.data(), int(c.lo - c.expr.constant));
      if (c.hi != kMax) f = f && z3::pble(bs, ks.data(), int(c.hi - c.expr.constant));
      return f;
    }
    z3::expr e = sum(c.expr);
    if (c.lo != kMin) f = f && e >= ctx_.int_val(int64_t(c.lo));
    if (c.hi != kMax) f = f && e <= ctx_.int_val(int64_t(c.hi));
    return f;
  }
  z3::expr constraint(const Constraint& c) const {
    z3::expr f = ctx_.bool_val(true);
    if (c.kind == Constraint::kLinear) {
      f = linear(c.lin);
    } else if (c.kind == Constraint::kClause) {
      z3::expr_vector ls(ctx_);
      for (Lit l : c.lits) ls.push_back(lit(l));
      f = ls.empty() ? ctx_.bool_val(false) : z3::mk_or(ls);
    } else {
      z3::expr_vector xs(ctx_);
      for (int id : c.vars) xs.push_back(x_.at(size_t(id)));
      if (xs.size() > 1) f = z3::distinct(xs);
    }
    if (!c.enforce.empty()) {
      z3::expr_vector en(ctx_);
      for (Lit l : c.enforce) en.push_back(lit(l));
      f = z3::implies(z3::mk_and(en), f);
    }
    return f;
  }
  std::vector<Value> values(const z3::model& mod) const {
    std::vector<Value> out;
    for (const auto& v : x_) {
      z3::expr r = mod.eval(v, true);
      out.push_back(v.is_bool() ? Value(r.is_true()) : Value(r.get_numeral_int64()));
    }
    return out;
  }

 private:
  z3::context& ctx_;
  const Model& m_;
  std::vector<z3::expr> x_;
};

}  // namespace

Result solve_z3lib(const Model& m, const Params& p) {
  using Clock = std::chrono::steady_clock;
  const auto t0 = Clock::now();
  const double wall_cap = 20 * p.time_limit_s;
  z3::context ctx;
  Translator tr(ctx, m);
  z3::solver s(ctx);
  tr.bounds(s);
  for (const auto& c : m.constraints()) s.add(tr.constraint(c));

  // the resource budget of the whole search; each check gets what is left of it
  const double budget = p.time_limit_s * kRlimitPerSecond;
  double used = 0;
  auto check = [&]() {
    double left_wall = wall_cap - std::chrono::duration<double>(Clock::now() - t0).count();
    if (budget - used < 1 || left_wall <= 0) return z3::unknown;
    z3::params zp(ctx);
    zp.set("rlimit", unsigned(std::min(budget - used, 4.0e9)));
    zp.set("timeout", unsigned(std::max(1.0, left_wall * 1000)));
    s.set(zp);
    // rlimit counts from the solver's creation: read what this check spent from its statistics
    z3::check_result r = s.check();
    double spent = 0;
    z3::stats st = s.statistics();
    for (unsigned i = 0; i < st.size(); ++i)
      if (st.key(i) == "rlimit count") spent = st.is_uint(i) ? st.uint_value(i) : st.double_value(i);
    used = std::max(used, spent);
    if (std::getenv("FIRA_Z3_TRACE"))
      std::fprintf(stderr, "z3 check: %s, rlimit %.0f of %.0f, %.2f s\n", r == z3::sat ? "sat" : r == z3::unsat ? "unsat" : "unknown",
                   used, budget, std::chrono::duration<double>(Clock::now() - t0).count());
    return r;
  };

  Result out;
  if (m.has_objective()) {
    // z3's optimiser first, with most of the budget: when it finds a model it improves it fast (each
    // model is optimised over its arithmetic part); it often finds none in time, and then the plain
    // search goes on with what is left
    z3::optimize opt(ctx);
    for (const auto& f : s.assertions()) opt.add(f);
    opt.minimize(tr.sum(m.objective()));
    z3::params zp(ctx);
    zp.set("rlimit", unsigned(std::min(0.8 * budget, 4.0e9)));
    zp.set("timeout", unsigned(wall_cap * 800));
    opt.set(zp);
    z3::check_result r = opt.check();
    z3::stats st = opt.statistics();
    for (unsigned i = 0; i < st.size(); ++i)
      if (st.key(i) == "rlimit count") used = st.is_uint(i) ? st.uint_value(i) : st.double_value(i);
    if (r == z3::unsat) {
      out.status = Status::kInfeasible;
      return out;
    }
    std::vector<Value> v;
    try {
      v = tr.values(opt.get_model());
    } catch (const z3::exception&) {
      v.clear();
    }
    if (std::getenv("FIRA_Z3_TRACE"))
      std::fprintf(stderr, "z3 optimize: %s, objective %lld, rlimit %.0f of %.0f, %.2f s\n", r == z3::sat ? "optimal" : "unknown",
                   v.empty() || !satisfies(m, v) ? -1LL : (long long)evaluate(m.objective(), v), used, budget,
                   std::chrono::duration<double>(Clock::now() - t0).count());
    if (!v.empty() && satisfies(m, v)) {  // when cut short, its model is the best so far
      out.values = v;
      out.status = r == z3::sat ? Status::kOptimal : Status::kFeasible;
      return out;
    }
  }
  z3::check_result r = check();
  if (r == z3::unsat) {
    out.status = Status::kInfeasible;
    return out;
  }
  if (r != z3::sat) return out;  // unknown: no model within the limit
  out.values = tr.values(s.get_model());
  out.status = m.has_objective() ? Status::kFeasible : Status::kOptimal;
  if (!m.has_objective()) return out;
  const z3::expr obj = tr.sum(m.objective());
  for (;;) {
    Value best = evaluate(m.objective(), out.values);
    s.add(obj <= ctx.int_val(int64_t(best - 1)));
    r = check();
    if (r == z3::unsat) {
      out.status = Status::kOptimal;
      break;
    }
    if (r != z3::sat) break;  // the limit: the best model so far
    out.values = tr.values(s.get_model());
    if (std::getenv("FIRA_Z3_TRACE")) std::fprintf(stderr, "z3 objective %lld\n", (long long)evaluate(m.objective(), out.values));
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
