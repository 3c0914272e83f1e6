// Private: the backends behind fira::solve::solve().
#pragma once
#include "fira/solve.h"

namespace fira::solve::detail {
Result solve_cpsat(const Model& m, const Params& p);
Result solve_z3lib(const Model& m, const Params& p);  // throws fira::Error with FIRA_NO_LIBZ3
Result solve_z3smt(const Model& m, const Params& p);
std::string cpsat_version();
std::string z3lib_version();  // "" with FIRA_NO_LIBZ3
}  // namespace fira::solve::detail
