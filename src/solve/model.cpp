// The neutral model: expressions, constraints, evaluation.
#include <algorithm>
#include <limits>

#include "fira/error.h"
#include "fira/solve.h"

namespace fira::solve {

namespace {
constexpr Value kMin = std::numeric_limits<Value>::min();
constexpr Value kMax = std::numeric_limits<Value>::max();
}  // namespace

LinExpr& LinExpr::operator+=(const LinExpr& o) {
  terms.insert(terms.end(), o.terms.begin(), o.terms.end());
  constant += o.constant;
  return *this;
}
LinExpr& LinExpr::operator-=(const LinExpr& o) {
  for (const auto& [v, k] : o.terms) terms.emplace_back(v, -k);
  constant -= o.constant;
  return *this;
}
LinExpr& LinExpr::operator*=(Value k) {
  for (auto& t : terms) t.second *= k;
  constant *= k;
  return *this;
}
LinExpr operator+(LinExpr a, const LinExpr& b) { return a += b; }
LinExpr operator-(LinExpr a, const LinExpr& b) { return a -= b; }
LinExpr operator*(Value k, LinExpr e) { return e *= k; }
LinExpr operator*(LinExpr e, Value k) { return e *= k; }

// a - b moved into one expression with the constant folded into the bounds
static Linear make(const LinExpr& a, const LinExpr& b, Value lo, Value hi) {
  LinExpr e = a - b;
  Value c = e.constant;
  e.constant = 0;
  return {e, lo == kMin ? kMin : lo - c, hi == kMax ? kMax : hi - c};
}
Linear operator<=(const LinExpr& a, const LinExpr& b) { return make(a, b, kMin, 0); }
Linear operator>=(const LinExpr& a, const LinExpr& b) { return make(a, b, 0, kMax); }
Linear operator==(const LinExpr& a, const LinExpr& b) { return make(a, b, 0, 0); }

Var Model::int_var(Value lo, Value hi, const std::string& name) {
  if (lo > hi) throw Error("solve: variable " + name + " has an empty domain");
  vars_.push_back({lo, hi, false, name});
  return {int(vars_.size()) - 1};
}

BoolVar Model::bool_var(const std::string& name) {
  vars_.push_back({0, 1, true, name});
  BoolVar b;
  b.id = int(vars_.size()) - 1;
  return b;
}

Model::Ref& Model::Ref::only_if(Lit l) {
  if (l.var < 0 || !m_.vars_.at(size_t(l.var)).is_bool) throw Error("solve: only_if needs a boolean literal");
  m_.cons_[i_].enforce.push_back(l);
  return *this;
}

Model::Ref Model::add(const Linear& c) {
  Constraint k;
  k.kind = Constraint::kLinear;
  k.lin = c;
  cons_.push_back(std::move(k));
  return Ref(*this, cons_.size() - 1);
}

Model::Ref Model::all_different(const std::vector<Var>& vs) {
  Constraint k;
  k.kind = Constraint::kAllDifferent;
  for (auto v : vs) k.vars.push_back(v.id);
  cons_.push_back(std::move(k));
  return Ref(*this, cons_.size() - 1);
}

Model::Ref Model::add_or(const std::vector<Lit>& lits) {
  Constraint k;
  k.kind = Constraint::kClause;
  k.lits = lits;
  cons_.push_back(std::move(k));
  return Ref(*this, cons_.size() - 1);
}

void Model::reify(const Linear& c, BoolVar b) {
  add(c).only_if(b);
  // not b -> expr outside [lo, hi]
  const bool has_lo = c.lo != kMin, has_hi = c.hi != kMax;
  if (has_lo && has_hi) {
    BoolVar below = bool_var(), above = bool_var();
    add({c.expr, kMin, c.lo - 1}).only_if(below);
    add({c.expr, c.hi + 1, kMax}).only_if(above);
    add_or({b, below, above});
  } else if (has_lo) {
    add({c.expr, kMin, c.lo - 1}).only_if(!b);
  } else if (has_hi) {
    add({c.expr, c.hi + 1, kMax}).only_if(!b);
  } else {
    add_or({b});  // always true
  }
}

Value evaluate(const LinExpr& e, const std::vector<Value>& v) {
  Value s = e.constant;
  for (const auto& [id, k] : e.terms) s += k * v.at(size_t(id));
  return s;
}

static bool lit_true(Lit l, const std::vector<Value>& v) { return (v.at(size_t(l.var)) != 0) != l.negated; }

bool satisfies(const Model& m, const std::vector<Value>& v, std::string* why) {
  auto fail = [&](const std::string& w) {
    if (why) *why = w;
    return false;
  };
  if (v.size() != m.vars().size()) return fail("wrong number of values");
  for (size_t i = 0; i < v.size(); ++i)
    if (v[i] < m.vars()[i].lo || v[i] > m.vars()[i].hi) return fail("variable " + std::to_string(i) + " out of bounds");
  for (size_t i = 0; i < m.constraints().size(); ++i) {
    const auto& c = m.constraints()[i];
    if (!std::all_of(c.enforce.begin(), c.enforce.end(), [&](Lit l) { return lit_true(l, v); })) continue;
    bool ok = true;
    if (c.kind == Constraint::kLinear) {
      Value s = evaluate(c.lin.expr, v);
      ok = c.lin.lo <= s && s <= c.lin.hi;
    } else if (c.kind == Constraint::kAllDifferent) {
      std::vector<Value> xs;
      for (int id : c.vars) xs.push_back(v.at(size_t(id)));
      std::sort(xs.begin(), xs.end());
      ok = std::adjacent_find(xs.begin(), xs.end()) == xs.end();
    } else {
      ok = std::any_of(c.lits.begin(), c.lits.end(), [&](Lit l) { return lit_true(l, v); });
    }
    if (!ok) return fail("constraint " + std::to_string(i) + " violated");
  }
  return true;
}

}  // namespace fira::solve
