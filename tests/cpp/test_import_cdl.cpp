// Every drawn hd272 cell (cells/hd272/*.mag): the imported devices and nets, fingers merged, equal the
// hand CDL (cells/hd272/<cell>.cdl, .subckt fira_hd272__<cell>): same devices, sizes and connectivity
// up to internal net names, pins by name. Also damaged netlists that the comparison must reject.
#include <fstream>
#include <sstream>
#include <algorithm>
#include <filesystem>

#include "check.h"
#include "fira/import.h"
#include "fira/symbolic.h"

namespace fs = std::filesystem;
using namespace fira;

namespace {

import::Options opts() {
  import::Options o;
  o.rules = "rules/hd272.tbl";
  return o;
}

std::string check_cell(const std::string& mag, const std::string& cdl, const std::string& subckt) {
  symbolic::Cell c = import::import_cell(mag, opts());
  symbolic::Netlist lay = symbolic::to_netlist(c), sch = symbolic::read_subckt(cdl, subckt);
  lay.name = "layout", sch.name = "CDL";
  return symbolic::compare(lay, sch);
}

}  // namespace

TEST(hd272_cells_equal_their_cdl) {
  std::vector<fs::path> mags;
  // the library's cells (cells/hd272/cells.txt); a listed cell whose .mag is missing fails below
  std::ifstream list("cells/hd272/cells.txt");
  for (std::string line; std::getline(list, line);) {
    std::istringstream w(line.substr(0, line.find('#')));
    std::string cell;
    if (w >> cell) mags.push_back(fs::path("cells/hd272") / (cell + ".mag"));
  }
  std::sort(mags.begin(), mags.end());
  CHECK(!mags.empty());
  int bad = 0;
  for (const auto& m : mags) {
    std::string cell = m.stem().string();
    std::string why;
    try {
      why = check_cell(m.string(), "cells/hd272/" + cell + ".cdl", "fira_hd272__" + cell);
    } catch (const std::exception& e) {
      why = e.what();
    }
    std::cout << (why.empty() ? "  match    " : "  MISMATCH ") << cell << (why.empty() ? "" : ": " + why) << "\n";
    bad += !why.empty();
    // the text form is stable: written, read back and written again gives the same text
    symbolic::Cell c = import::import_cell(m.string(), opts());
    std::string t = symbolic::format(c);
    CHECK_EQ(symbolic::format(symbolic::parse(t, cell)), t);
  }
  CHECK_EQ(bad, 0);
}

// the comparison must reject a swapped gate, a changed width, a missing device and a renamed pin
TEST(comparison_rejects_damage) {
  symbolic::Cell c = import::import_cell("cells/hd272/lat_p_x1.mag", opts());
  symbolic::Netlist sch = symbolic::read_subckt("cells/hd272/lat_p_x1.cdl", "fira_hd272__lat_p_x1");
  symbolic::Netlist lay = symbolic::to_netlist(c);
  CHECK_EQ(symbolic::compare(lay, sch), std::string());
  auto damaged = [&](auto fn) {
    symbolic::Netlist d = lay;
    fn(d);
    return symbolic::compare(d, sch);
  };
  auto find = [](symbolic::Netlist& n, const std::string& g) -> symbolic::NlDevice& {
    return *std::find_if(n.devices.begin(), n.devices.end(), [&](const auto& d) { return d.g == g; });
  };
  CHECK(damaged([&](auto& d) { find(d, "D").g = "GATE"; }).find("connectivity") != std::string::npos);
  CHECK(damaged([&](auto& d) { find(d, "D").w += 5; }).find("devices differ") != std::string::npos);
  CHECK(damaged([&](auto& d) { d.devices.pop_back(); }).find("devices differ") != std::string::npos);
  CHECK(damaged([&](auto& d) { d.pins[0] = "DD"; }).find("pins differ") != std::string::npos);
  // two inputs of an asymmetric stack swapped: same devices, different circuit
  CHECK(damaged([&](auto& d) {
          auto& a = find(d, "D");
          auto& b = find(d, "GATE");
          std::swap(a.g, b.g);
        }) != "");
}

FIRA_TEST_MAIN()
