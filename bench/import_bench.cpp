// bench/import_bench: time of fira::import::import_cell per cell (best of N runs, one thread) and the
// total. Not a test: it prints numbers. Target: under 50 ms per cell.
//   build/cpp/import_bench [--runs N] [--no-trace] --rules rules/hd272.tbl cells/hd272/*.mag
#include <algorithm>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <string>
#include <vector>

#include "fira/error.h"
#include "fira/import.h"

int main(int argc, char** argv) {
  fira::import::Options o;
  int runs = 5;
  std::vector<std::string> cells;
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    if (a == "--rules" && i + 1 < argc) o.rules = argv[++i];
    else if (a == "--no-trace") o.check_trace = false;
    else if (a == "--runs" && i + 1 < argc) runs = std::max(1, std::atoi(argv[++i]));
    else cells.push_back(a);
  }
  if (o.rules.empty() || cells.empty()) {
    std::fprintf(stderr, "usage: import_bench [--runs N] [--no-trace] --rules RULES.tbl CELL.mag...\n");
    return 2;
  }
  using clock = std::chrono::steady_clock;
  double total = 0, worst = 0;
  std::printf("%-28s %10s %8s %8s  (best of %d runs, rule trace check %s)\n", "cell", "ms", "devices", "fingers", runs,
              o.check_trace ? "included" : "off");
  for (const auto& m : cells) {
    double best = 1e30;
    fira::symbolic::Cell c;
    try {
      for (int r = 0; r < runs; ++r) {
        auto t0 = clock::now();
        c = fira::import::import_cell(m, o);
        best = std::min(best, std::chrono::duration<double, std::milli>(clock::now() - t0).count());
      }
    } catch (const std::exception& e) {
      std::printf("%-28s FAILED: %s\n", m.c_str(), e.what());
      continue;
    }
    total += best, worst = std::max(worst, best);
    std::printf("%-28s %10.2f %8zu %8d\n", c.name.c_str(), best, c.devices.size(), c.finger_count());
  }
  std::printf("total %.2f ms for %zu cells, worst %.2f ms (target < 50 ms per cell): %s\n", total, cells.size(), worst,
              worst < 50 ? "met" : "NOT met");
  return 0;
}
