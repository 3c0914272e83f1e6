// src/solve: a tiny placement-like model solved by CP-SAT, z3 (libz3) and z3 (SMT-LIB2 binary);
// all must reach the optimum that brute force finds.
#include <cstdlib>
#include <limits>

#include "check.h"
#include "fira/solve.h"

using namespace fira::solve;

namespace {

const int kW[4] = {2, 3, 1, 2};  // device widths
const int kNets[3][2] = {{0, 2}, {1, 3}, {0, 3}};
const int kSlots = 9;

// objective: 10 * row width + wire length between left edges + 5 if device 0 starts at 3 or later
//            + track cost 2 t0 + t1 - t2 with t0, t1, t2 all different in 0..2
//            tracks are also tied to placement: device 1 left of device 0 forces track t0 >= 1
Value brute_force() {
  Value best = std::numeric_limits<Value>::max();
  int x[4];
  for (x[0] = 0; x[0] < kSlots; ++x[0])
    for (x[1] = 0; x[1] < kSlots; ++x[1])
      for (x[2] = 0; x[2] < kSlots; ++x[2])
        for (x[3] = 0; x[3] < kSlots; ++x[3]) {
          bool ok = true;
          int width = 0;
          for (int i = 0; i < 4; ++i) {
            width = std::max(width, x[i] + kW[i]);
            for (int j = i + 1; j < 4; ++j) ok &= x[i] + kW[i] <= x[j] || x[j] + kW[j] <= x[i];
          }
          if (!ok || width > kSlots) continue;
          Value wl = 0;
          for (const auto& n : kNets) wl += std::abs(x[n[0]] - x[n[1]]);
          Value v = 10 * width + wl + (x[0] >= 3 ? 5 : 0);
          Value tbest = std::numeric_limits<Value>::max();
          for (int t0 = 0; t0 < 3; ++t0)
            for (int t1 = 0; t1 < 3; ++t1)
              for (int t2 = 0; t2 < 3; ++t2) {
                if (t0 == t1 || t1 == t2 || t0 == t2) continue;
                if (x[1] + kW[1] <= x[0] && t0 < 1) continue;
                tbest = std::min<Value>(tbest, 2 * t0 + t1 - t2);
              }
          best = std::min(best, v + tbest);
        }
  return best;
}

Model placement() {
  Model m;
  Var x[4];
  Var width = m.int_var(0, kSlots, "width");
  for (int i = 0; i < 4; ++i) {
    x[i] = m.int_var(0, kSlots - kW[i], "x" + std::to_string(i));
    m.add(LinExpr(x[i]) + kW[i] <= width);
  }
  BoolVar left[4][4];
  for (int i = 0; i < 4; ++i)
    for (int j = i + 1; j < 4; ++j) {  // left[i][j]: i is left of j; else j left of i
      left[i][j] = m.bool_var("l" + std::to_string(i) + std::to_string(j));
      m.add(LinExpr(x[i]) + kW[i] <= x[j]).only_if(left[i][j]);
      m.add(LinExpr(x[j]) + kW[j] <= x[i]).only_if(!left[i][j]);
    }
  LinExpr obj = 10 * LinExpr(width);
  for (const auto& n : kNets) {
    Var d = m.int_var(0, kSlots, "d");
    m.add(LinExpr(d) >= LinExpr(x[n[0]]) - x[n[1]]);
    m.add(LinExpr(d) >= LinExpr(x[n[1]]) - x[n[0]]);
    obj += d;
  }
  BoolVar late = m.bool_var("late");
  m.reify(LinExpr(x[0]) >= 3, late);
  obj += 5 * LinExpr(late);
  Var t[3];
  for (int k = 0; k < 3; ++k) t[k] = m.int_var(0, 2, "t" + std::to_string(k));
  m.all_different({t[0], t[1], t[2]});
  BoolVar high = m.bool_var("high");
  m.add(LinExpr(t[0]) >= 1).only_if(high);
  m.implies(!left[0][1], high);  // device 1 left of device 0 -> t0 >= 1
  obj += 2 * LinExpr(t[0]) + t[1] - t[2];
  m.minimize(obj);
  return m;
}

bool have_z3_binary() { return std::system("z3 --version > /dev/null 2>&1") == 0; }

std::vector<Backend> backends() {
  std::vector<Backend> b = {Backend::kCpSat, Backend::kZ3};
  if (have_z3_binary()) b.push_back(Backend::kZ3Smt);
  else std::cout << "  (no z3 binary on PATH: z3-smt backend not tested)\n";
  return b;
}

}  // namespace

TEST(placement_same_optimum) {
  const Value want = brute_force();
  std::cout << "  brute-force optimum " << want << "\n";
  Model m = placement();
  for (Backend b : backends())
    for (bool bools : {false, true}) {  // z3: both encodings of the booleans
      if (bools && b != Backend::kZ3) continue;
      Params p;
      p.time_limit_s = 20;
      p.z3_bools = bools;
      Result r = solve(m, b, p);
      std::cout << "  " << backend_name(b) << (bools ? " (Bools)" : "") << ": " << status_name(r.status) << " "
                << r.objective << " in " << r.seconds << " s\n";
      CHECK_EQ(std::string(status_name(r.status)), std::string("optimal"));
      CHECK_EQ(r.objective, want);
      CHECK(satisfies(m, r.values));
    }
}

TEST(infeasible_agrees) {
  Model m;
  Var a = m.int_var(0, 1), b = m.int_var(0, 1), c = m.int_var(0, 1);
  m.all_different({a, b, c});  // three distinct values in {0, 1}
  for (Backend be : backends()) CHECK(solve(m, be).status == Status::kInfeasible);
}

TEST(negative_values_and_no_objective) {
  Model m;
  Var a = m.int_var(-50, -3, "a");
  m.add(LinExpr(a) * 2 == -14);
  for (Backend be : backends()) {
    Result r = solve(m, be);
    CHECK(r.ok());
    if (r.ok()) CHECK_EQ(r[a], -7);
  }
  std::string smt = to_smtlib(m);
  CHECK(smt.find("(- 50)") != std::string::npos);
}

TEST(pseudo_boolean_sums) {
  // sums of booleans alone (z3 with Bools: pseudo-boolean constraints) with negative coefficients, constants and
  // an enforcement literal; every backend must reach the brute-force optimum
  auto ok = [](const int b[5]) {
    return 3 * b[0] - 2 * b[1] + b[2] + 4 >= 5 && b[1] + b[2] + b[3] + b[4] == 2 && (!b[4] || -b[0] + 2 * b[3] <= 1);
  };
  auto cost = [](const int b[5]) { return 5 + 2 * b[0] - 3 * b[1] - b[3] + b[4]; };
  Value want = std::numeric_limits<Value>::max();
  for (int k = 0; k < 32; ++k) {
    int b[5];
    for (int i = 0; i < 5; ++i) b[i] = (k >> i) & 1;
    if (ok(b)) want = std::min<Value>(want, cost(b));
  }
  std::cout << "  brute-force optimum " << want << "\n";
  Model m;
  BoolVar b[5];
  for (int i = 0; i < 5; ++i) b[i] = m.bool_var("b" + std::to_string(i));
  m.add(3 * LinExpr(b[0]) - 2 * LinExpr(b[1]) + LinExpr(b[2]) + 4 >= 5);
  m.add(LinExpr(b[1]) + b[2] + b[3] + b[4] == 2);
  m.add(-1 * LinExpr(b[0]) + 2 * LinExpr(b[3]) <= 1).only_if(b[4]);
  m.minimize(LinExpr(5) + 2 * LinExpr(b[0]) - 3 * LinExpr(b[1]) - b[3] + b[4]);
  for (Backend be : backends())
    for (bool bools : {false, true}) {  // z3 with Bools: pseudo-boolean constraints
      if (bools && be != Backend::kZ3) continue;
      Params p;
      p.z3_bools = bools;
      Result r = solve(m, be, p);
      CHECK_EQ(std::string(status_name(r.status)), std::string("optimal"));
      CHECK_EQ(r.objective, want);
    }
}

TEST(backend_names) {
  CHECK(backend_from_name("cpsat") == Backend::kCpSat);
  CHECK(backend_from_name("z3") == Backend::kZ3);
  bool thrown = false;
  try {
    backend_from_name("gurobi");
  } catch (const std::exception&) {
    thrown = true;
  }
  CHECK(thrown);
  std::cout << "  " << versions() << "\n";
}

FIRA_TEST_MAIN()
