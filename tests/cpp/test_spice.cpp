// fira_spice: the canonical form of an extracted netlist (tests/cases/spice)
#include "check.h"
#include "fira/spice.h"

using namespace fira;

// the text from the first .subckt on (the files' title comments differ)
static std::string body(const std::string& s) { return s.substr(s.find(".subckt")); }

TEST(canonical_same_circuit) {
  // element order, element names, continuation lines and R/C node order do not change the text
  auto a = body(spice::canonical("tests/cases/spice/order_a.spice"));
  auto b = body(spice::canonical("tests/cases/spice/order_b.spice"));
  CHECK_EQ(a, b);
  CHECK(a.find("R1 A A.n1 12.5") != std::string::npos);
  CHECK_EQ(body(spice::dc_canonical("tests/cases/spice/order_a.spice")),
           body(spice::dc_canonical("tests/cases/spice/order_b.spice")));
}

TEST(canonical_other_circuit) {
  // a changed value is a different text
  CHECK(body(spice::canonical("tests/cases/spice/order_a.spice")) !=
        body(spice::canonical("tests/cases/spice/order_c.spice")));
}

FIRA_TEST_MAIN()
