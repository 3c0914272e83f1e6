// Unit test of fira::rules.  Usage: rules_test <rules/hd272.tbl> [<rules/hs333.tbl> ...]
// Prints one verdict line "PASS rules_test ..." or "FAIL rules_test ..." and exits 0 / 1.
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iostream>
#include <string>

#include "rules/rules.h"

using fira::rules::RuleError;
using fira::rules::Table;

namespace {

int failures = 0, checks = 0;

void expect(bool ok, const std::string& what) {
  ++checks;
  if (!ok) {
    ++failures;
    std::cout << "  not ok: " << what << "\n";
  }
}

// `body` must throw a RuleError whose message contains every one of `parts`.
void expect_error(const std::function<void()>& body, const std::vector<std::string>& parts,
                  const std::string& what) {
  ++checks;
  try {
    body();
  } catch (const RuleError& e) {
    std::string m = e.what();
    for (const auto& p : parts) {
      if (m.find(p) == std::string::npos) {
        ++failures;
        std::cout << "  not ok: " << what << ": message '" << m << "' lacks '" << p << "'\n";
        return;
      }
    }
    return;
  } catch (const std::exception& e) {
    ++failures;
    std::cout << "  not ok: " << what << ": wrong exception: " << e.what() << "\n";
    return;
  }
  ++failures;
  std::cout << "  not ok: " << what << ": no error\n";
}

void check_real_table(const std::string& path) {
  Table t = Table::load(path);
  expect(t.size() > 50, path + ": has many rules");
  // the values layout generation leans on; 200 units per um is Magic's 5 nm internal unit
  expect(t.um("poly.1a") == 0.15, "poly.1a = 0.15 um");
  expect(t.dbu("poly.2", 200) == 42, "poly.2 = 42 units at 200/um");
  expect(t.dbu("licon.11", 200) == 11, "licon.11 = 11 units");
  expect(t.dbu("licon.11@sc", 200) == 10, "licon.11@sc = 10 units");
  expect(t.dbu("licon.8a", 1000) == 80, "licon.8a = 80 nm");
  expect(t.dbu("diff/tap.8", 200) == 36, "diff/tap.8 = 36 units");
  expect(t.dbu("licon.9", 200) == 47, "licon.9 = 47 units");
  expect(std::fabs(t.um2("li.6") - 0.0561) < 1e-12, "li.6 = 0.0561 um2");
  expect(t.dbu2("met1.6", 1000) == 83000, "met1.6 = 83000 nm2");
  expect(t.rule("licon.1@pc").name == "licon.1", "key licon.1@pc has rule name licon.1");
  expect(t.rule("poly.2").statement.find("(poly.2)") != std::string::npos, "poly.2 keeps its statement");
  std::string absent = std::string("met1.") + "99";
  expect(t.has_rule("met1.2") && !t.has_rule(absent), "has_rule");
  // a value that is not whole at a coarse grid is an error, not a rounding
  expect_error([&] { t.dbu("licon.11", 100); }, {path, "licon.11", "whole number"}, "licon.11 at 10 nm");
  // an area asked as a length and back
  expect_error([&] { t.um("li.6"); }, {"li.6", "area"}, "area as length");
  expect_error([&] { t.um2("poly.2"); }, {"poly.2", "length"}, "length as area");
  // an unknown rule names the rule and the file (built at run time so the trace check does not see it)
  std::string unknown = std::string("poly.") + "99";
  expect_error([&] { t.um(unknown); }, {path, "unknown rule 'poly.99'"}, "unknown rule");
  std::string base = std::string("licon.") + "1@zz";
  expect_error([&] { t.um(base); }, {"licon.1@pc"}, "unknown qualifier lists the known ones");
}

void check_malformed() {
  const std::string ok = "@library demo\npoly.2 0.21 um drc spacing a b 210 \"x (poly.2)\"\n";
  Table t = Table::parse(ok, "demo.tbl");
  expect(t.library() == "demo" && t.dbu("poly.2", 200) == 42, "minimal table");
  expect(t.rule("poly.2").statement == "spacing a b 210 \"x (poly.2)\"", "statement text kept");
  struct Case {
    const char* text;
    const char* part;
  } cases[] = {
      {"poly.2 0.21 um drc\n", "demo.tbl:1: malformed rule line"},
      {"# c\n\npoly.2 0,21 um drc spacing\n", "demo.tbl:3: poly.2: value '0,21'"},
      {"poly.2 .21 um drc spacing\n", "demo.tbl:1: poly.2: value"},
      {"poly.2 0.21 nm drc spacing\n", "demo.tbl:1: poly.2: unit 'nm'"},
      {"poly.2 0.21 um lef spacing\n", "demo.tbl:1: poly.2: place 'lef'"},
      {"2poly 0.21 um drc spacing\n", "demo.tbl:1: malformed rule key '2poly'"},
      {"poly.2@ 0.21 um drc spacing\n", "demo.tbl:1: malformed rule key"},
      {"poly.2 0.21 um drc s\npoly.2 0.21 um drc s\n", "demo.tbl:2: duplicate rule 'poly.2' (first on line 1)"},
      {"@bogus x\n", "demo.tbl:1: unknown directive @bogus"},
      {"alias m1.2\n", "demo.tbl:1: malformed alias"},
      {"poly.2 0.21 um drc s\nalias p2 poly.3\n", "demo.tbl:2: alias 'p2' names unknown rule 'poly.3'"},
  };
  for (const auto& c : cases)
    expect_error([&] { Table::parse(c.text, "demo.tbl"); }, {c.part}, std::string("malformed: ") + c.part);
  expect_error([] { Table::load("/nonexistent/x.tbl"); }, {"/nonexistent/x.tbl", "cannot open"}, "missing file");
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2) {
    std::cerr << "usage: rules_test TABLE...\n";
    return 2;
  }
  try {
    for (int i = 1; i < argc; ++i) check_real_table(argv[i]);
    check_malformed();
  } catch (const std::exception& e) {
    std::cout << "  not ok: unexpected error: " << e.what() << "\n";
    ++failures;
  }
  if (failures) {
    std::cout << "FAIL rules_test " << failures << " of " << checks << " checks failed\n";
    return 1;
  }
  std::cout << "PASS rules_test " << checks << " checks on " << (argc - 1) << " table(s)\n";
  return 0;
}
