// fira retarget [--from hd272] [--to hs333] (--cell C ... | --all) [--solver cpsat|z3|z3-smt] [--keep-folds]
//               [-o DIR] [--time-limit S] [--stages] [--no-gds]
// Staged: import (symbolic) -> place -> route -> compact -> layout (.mag, GDS by Magic). One progress
// line per cell, a summary table at the end. Nothing is left in DIR for a cell that fails.
#include <chrono>
#include <cmath>
#include <sstream>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <ostream>

#include "fira/balance.h"
#include "fira/cli.h"
#include "fira/compact.h"
#include "fira/error.h"
#include "fira/import.h"
#include "fira/layout.h"
#include "fira/place.h"
#include "fira/route.h"
#include "rules/rules.h"

namespace fira::cli {
namespace {

struct Args {
  std::string from = "hd272", to = "hs333", out, solver = "cpsat";
  std::vector<std::string> cells;
  bool all = false, keep_folds = false, stages = false, gds = true;
  bool balance = false, balance_check = false;  // --balance rise-fall; --balance-check (measure only)
  int shrink_pullup = 0;                        // proof: fingers taken off the clock output's pull-up
  balance::Options bo;
  double time_limit = 4;   // per model: CP-SAT deterministic time (z3: seconds)
  int threads = 1;
};

struct Row {
  std::string cell, solver, status, balance = "-";
  long long sites = 0;
  double width_um = 0, solve_s = 0, total_s = 0;
  bool ok = false;
};

double since(std::chrono::steady_clock::time_point t) {
  return std::chrono::duration<double>(std::chrono::steady_clock::now() - t).count();
}

std::string fmt(double v, int p = 2) {
  std::ostringstream o;
  o << std::fixed << std::setprecision(p) << v;
  return o.str();
}

Row one(const Args& a, const std::string& cell, const place::Template& t, const rules::Table& rt, std::ostream& out) {
  namespace fs = std::filesystem;
  auto t0 = std::chrono::steady_clock::now();
  Row row;
  row.cell = cell, row.solver = a.solver;
  std::string src = "cells/" + a.from + "/" + cell + ".mag";
  if (!fs::exists(src)) throw Error(cell + ": unknown cell (no " + src + ")");
  import::Options io;
  io.rules = "rules/" + a.from + ".tbl";
  symbolic::Cell c = import::import_cell(src, io);
  place::Options po;
  po.backend = solve::backend_from_name(a.solver);
  po.keep_folds = a.keep_folds;
  po.time_limit_s = a.time_limit;
  po.threads = a.threads;
  const std::string top = "fira_" + a.to + "__" + cell;
  const std::string mag = a.out + "/" + cell + ".mag", gds = a.out + "/" + cell + ".gds";
  const std::string part = a.out + "/." + cell + ".part.mag";
  place::Placement p;
  route::Routing r;
  compact::Result g;
  // place, route, compact, and write the layout to the temporary .part.mag
  auto build = [&](const symbolic::Cell& cc) {
    p = place::place(cc, t, rt, po);
    if (a.stages) {
      std::ofstream s(a.out + "/" + cell + ".stages.txt");
      s << place::format(p) << "place seconds " << p.seconds << "\n";
    }
    route::Options ro;
    ro.backend = po.backend;
    ro.time_limit_s = a.time_limit;
    ro.threads = a.threads;
    r = route::route(p, cc, t, rt, ro);
    if (a.stages) {
      std::ofstream s(a.out + "/" + cell + ".stages.txt", std::ios::app);
      s << route::format(r) << "route seconds " << r.seconds << "\n";
    }
    compact::Problem prob = compact::sticks(p, r, t, rt);
    g = compact::compact(prob, rt, t.site, t.units_per_um);
    magic::Layout L = layout::build(cell, g, r, cc, t);
    magic::write(L, part);
  };
  // a clock gate's output driver: the sizes the designer accepted in the hand CDL (cells/<to>/<cell>.cdl,
  // written from an earlier --balance run) replace the source's
  const bool is_clock = balance::applies(cell, a.bo);
  const std::string cdl = "cells/" + a.to + "/" + cell + ".cdl";
  if (is_clock && fs::exists(cdl)) {
    symbolic::Netlist n = symbolic::read_subckt(cdl, top);
    for (char row : {'p', 'n'}) {
      symbolic::Nm w = 0;
      for (const auto& d : n.devices)
        if ((d.d == "GCLK" || d.s == "GCLK") && (d.model.find("pfet") != std::string::npos) == (row == 'p')) w += d.w;
      auto drv = balance::driver(c, "GCLK", row);
      if (w > 0 && w != drv.width) balance::set_width(c, drv, w, 420);
    }
  }
  const bool clock = (a.balance || a.balance_check || a.shrink_pullup) && is_clock;
  if (clock && a.shrink_pullup)
    balance::remove_fingers(c, balance::driver(c, "GCLK", 'p'), a.shrink_pullup);
  if (!clock) {
    build(c);
  } else {
    // balance: build, extract, simulate the clock arc; widen the slower side's driver by the delay ratio
    const std::string work = a.out + "/." + cell + ".balance";
    std::ostringstream log;
    log << "# fira retarget --balance: " << cell << ", clock arc at tt_025C_1v80, slew " << a.bo.slew_ns
        << " ns, load " << a.bo.load_pf << " pF x drive; widths in um\n";
    symbolic::Cell best = c;
    double best_err = 1e9;
    int best_k = 0, iters = a.balance ? a.bo.max_iter : 1;
    balance::Measure m;
    std::vector<std::pair<double, double>> seen;  // (width of the side being widened, its delay ratio)
    char side = 0;
    for (int k = 1; k <= iters; ++k) {
      build(c);
      try {
        m = balance::measure(part, cell, a.bo, work);
      } catch (...) {
        std::filesystem::remove(part);
        throw;
      }
      auto up = balance::driver(c, m.to, 'p'), dn = balance::driver(c, m.to, 'n');
      double err = std::fabs(m.ratio() - 1);
      log << "iteration " << k << " pull-up " << symbolic::um(up.width) << " (" << up.fingers << " fingers) pull-down "
          << symbolic::um(dn.width) << " (" << dn.fingers << " fingers) rise " << fmt(m.rise * 1000, 1) << " ps fall "
          << fmt(m.fall * 1000, 1) << " ps ratio " << fmt(m.ratio(), 3) << "\n";
      if (err < best_err) best_err = err, best = c, best_k = k;
      if (!a.balance || err <= a.bo.target) break;
      // narrow the faster side (its driver loads the stage before less, so the slower edge gains too);
      // widen the slower one only once the faster is at the narrowest finger. First step by the delay
      // ratio (delay ~ 1/width), then by the secant through the last two tries on that side.
      const symbolic::Nm min_w = 420;
      char fast = m.ratio() < 1 ? 'p' : 'n';
      auto& fd = fast == 'p' ? up : dn;
      auto& sd = fast == 'p' ? dn : up;
      bool narrow = fd.width > fd.fingers * min_w;
      char want = narrow ? fast : (fast == 'p' ? 'n' : 'p');
      if (want != side) seen.clear(), side = want;
      auto& drv = narrow ? fd : sd;
      seen.push_back({double(drv.width), m.ratio()});
      // rise/fall falls as the pull-up widens and rises as the pull-down widens
      double next = drv.row == 'p' ? drv.width * m.ratio() : drv.width / m.ratio();
      if (seen.size() >= 2) {
        auto [w0, r0] = seen[seen.size() - 2];
        auto [w1, r1] = seen.back();
        if (std::fabs(r1 - r0) > 1e-4) next = w1 + (1.0 - r1) * (w1 - w0) / (r1 - r0);
      }
      next = std::max(next, double(drv.fingers * min_w));
      next = std::min(next, 2.0 * drv.width);
      if (std::fabs(next - drv.width) < 5 * drv.fingers) break;  // nothing left to change on this side
      balance::set_width(c, drv, static_cast<symbolic::Nm>(next), min_w);
    }
    std::error_code ec;
    std::filesystem::remove_all(work, ec);
    c = best;
    if (a.balance && best_k != iters && best_err > a.bo.target) build(c);  // the best try was not the last built
    else if (a.balance && best_err <= a.bo.target) {}                       // stopped on the best: it is built
    auto up = balance::driver(c, "GCLK", 'p'), dn = balance::driver(c, "GCLK", 'n');
    double final_err = best_err;
    log << "result pull-up " << symbolic::um(up.width) << " pull-down " << symbolic::um(dn.width) << " |rise/fall - 1| "
        << fmt(final_err * 100, 1) << " % (" << (final_err <= a.bo.tolerance ? "within" : "NOT within") << " "
        << fmt(a.bo.tolerance * 100, 0) << " %)\n";
    symbolic::write_text(log.str(), a.out + "/" + cell + ".balance");
    row.balance = fmt(final_err * 100, 1) + "%";
    if (final_err > a.bo.tolerance) {
      std::filesystem::remove(part);
      throw Error(cell + ": clock output |rise/fall - 1| " + row.balance + " is not within " +
                  fmt(a.bo.tolerance * 100, 0) + " % (see " + a.out + "/" + cell + ".balance)");
    }
  }
  try {
    if (a.gds) layout::write_gds(part, top, gds + ".part");
  } catch (...) {
    fs::remove(part);
    throw;
  }
  fs::rename(part, mag);
  if (a.gds) fs::rename(gds + ".part", gds);
  if (a.stages) {
    std::ofstream s(a.out + "/" + cell + ".stages.txt", std::ios::app);
    s << "compact width " << g.width << " raw " << g.raw_width << " x_constraints "
      << g.x_constraints << " y_checks " << g.y_checks << "\n";
  }
  row.sites = g.width / t.site;
  row.width_um = double(g.width) / double(t.units_per_um);
  row.solve_s = p.seconds + r.seconds;
  row.status = std::string(solve::status_name(p.order_status)) + "/" + solve::status_name(r.status);
  row.total_s = since(t0);
  row.ok = true;
  out << cell << ": " << row.sites << " sites (" << fmt(row.width_um) << " um), " << p.fingers.size() << " fingers in "
      << p.columns.size() << " columns, " << p.breaks << " breaks, " << r.trunks.size() << " met1 trunks, "
      << r.penalties << " route penalties; " << a.solver << " " << row.status << " " << fmt(row.solve_s) << " s, "
      << g.x_constraints << " x constraints; " << fmt(row.total_s) << " s -> " << mag << "\n";
  return row;
}

}  // namespace

int cmd_retarget(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
  const char* usage =
      "usage: fira retarget [--from hd272] [--to hs333] (--cell C ... | --all) [--solver cpsat|z3|z3-smt]"
      " [--keep-folds] [-o DIR] [--time-limit S] [--threads N] [--stages] [--no-gds]\n"
      "       [--balance rise-fall] [--balance-check] [--balance-load PF_PER_DRIVE] [--shrink-pullup N]\n"
      "  --balance rise-fall: clock gates: extract, simulate CLK->GCLK at tt (0.1 ns, 0.005 pF x drive) and\n"
      "    widen the slower side of the GCLK driver until rise and fall agree within 5 % (fails above 10 %);\n"
      "    the iterations and sizes go to DIR/<cell>.balance. --balance-check: measure only, fail above 10 %.\n";
  Args a;
  for (size_t i = 0; i < args.size(); ++i) {
    const std::string& s = args[i];
    auto value = [&]() -> const std::string& {
      if (i + 1 >= args.size()) throw Error("option " + s + " needs a value");
      return args[++i];
    };
    if (s == "--from") a.from = value();
    else if (s == "--to") a.to = value();
    else if (s == "--cell") a.cells.push_back(value());
    else if (s == "--all") a.all = true;
    else if (s == "--solver") a.solver = value();
    else if (s == "--keep-folds") a.keep_folds = true;
    else if (s == "-o") a.out = value();
    else if (s == "--time-limit") a.time_limit = std::stod(value());
    else if (s == "--threads") a.threads = std::stoi(value());
    else if (s == "--stages") a.stages = true;
    else if (s == "--no-gds") a.gds = false;
    else if (s == "--balance") {
      if (value() != "rise-fall") {
        err << "fira retarget: --balance takes rise-fall\n" << usage;
        return 2;
      }
      a.balance = true;
    } else if (s == "--balance-check") a.balance_check = true;
    else if (s == "--balance-load") a.bo.load_pf = std::stod(value());
    else if (s == "--shrink-pullup") a.shrink_pullup = std::stoi(value());
    else {
      err << "fira retarget: unknown option '" << s << "'\n" << usage;
      return 2;
    }
  }
  if (a.all == !a.cells.empty()) {
    err << "fira retarget: give --cell C or --all\n" << usage;
    return 2;
  }
  solve::backend_from_name(a.solver);  // an unknown solver is an error before any work
  if (a.out.empty()) a.out = "build/" + a.to;
  if (a.all) {
    std::ifstream in("cells/" + a.from + "/cells.txt");
    if (!in) throw Error("cells/" + a.from + "/cells.txt", 0, "cannot read the cell list");
    for (std::string line; std::getline(in, line);) {
      std::istringstream ss(line);
      std::string c;
      if (ss >> c && c[0] != '#') a.cells.push_back(c);
    }
  }
  place::Template t = place::Template::load("templates/" + a.to + ".tpl");
  rules::Table rt = rules::Table::load(t.rules);
  std::filesystem::create_directories(a.out);
  std::vector<Row> rows;
  auto t0 = std::chrono::steady_clock::now();
  for (size_t i = 0; i < a.cells.size(); ++i) {
    out << "[" << i + 1 << "/" << a.cells.size() << "] " << std::flush;
    try {
      rows.push_back(one(a, a.cells[i], t, rt, out));
    } catch (const std::exception& e) {
      out << a.cells[i] << ": FAILED\n" << std::flush;
      err << "fira retarget: " << e.what() << "\n";
      Row bad;
      bad.cell = a.cells[i], bad.solver = a.solver, bad.status = "error";
      rows.push_back(bad);
    }
    out << std::flush;
  }
  int failed = 0;
  out << "\n" << std::left << std::setw(18) << "cell" << std::right << std::setw(6) << "sites" << std::setw(9)
      << "um" << std::setw(8) << "solver" << std::setw(19) << "status" << std::setw(9) << "solve s" << std::setw(9)
      << "total s" << "\n";
  for (const auto& r : rows) {
    failed += r.ok ? 0 : 1;
    out << std::left << std::setw(18) << r.cell << std::right << std::setw(6) << (r.ok ? std::to_string(r.sites) : "-")
        << std::setw(9) << (r.ok ? fmt(r.width_um) : "-") << std::setw(8) << r.solver << std::setw(19) << r.status
        << std::setw(9) << fmt(r.solve_s) << std::setw(9) << fmt(r.total_s) << std::setw(9) << r.balance << "\n";
  }
  out << rows.size() - size_t(failed) << " retargeted, " << failed << " failed, " << fmt(since(t0), 1) << " s\n";
  return failed ? 1 : 0;
}

}  // namespace fira::cli
