// src/symbolic: the text format (write, read back, errors with lines), lengths in um, the CDL reader,
// parallel merging and the netlist comparison.
#include "check.h"
#include "fira/error.h"
#include "fira/symbolic.h"

using namespace fira::symbolic;

namespace {

Cell sample() {
  Cell c;
  c.name = "inv", c.source = "x.mag", c.library = "hd272", c.rules = "rules/hd272.tbl";
  c.x1 = 1380, c.y1 = 2720;
  Device p{"P1", "pfet_01v8_hvt", 'p', 150, "A", "VPWR", "Y", "VPB", {}};
  p.fingers.push_back({"P1.1", 500, 2000, 1000, 150, 'v', "VPWR", "Y"});
  p.fingers.push_back({"P1.2", 960, 2000, 1000, 150, 'v', "Y", "VPWR"});
  Device n{"N1", "nfet_01v8", 'n', 150, "A", "VGND", "Y", "VNB", {}};
  n.fingers.push_back({"N1.1", 500, 445, 650, 150, 'v', "VGND", "Y"});
  c.devices = {p, n};
  c.islands = {{'p', 1, {"VPWR", "P1.1", "Y", "P1.2", "VPWR"}}, {'n', 1, {"VGND", "N1.1", "Y"}}};
  c.nets = {{"A", true, {"N1.g", "P1.g"}}, {"Y", true, {"N1.sd", "P1.sd"}}};
  Pin a{"A", 1, "signal,input", "A", {}};
  a.shapes.push_back({"locali", 145, 1105, 315, 1275, 0, 3, -85, 0});
  a.shapes.push_back({"locali", 145, 1445, 315, 1615, 0, kNoTrack, -85, 0});
  c.pins = {a};
  return c;
}

}  // namespace

TEST(um_text) {
  CHECK_EQ(um(420), std::string("0.42"));
  CHECK_EQ(um(-85), std::string("-0.085"));
  CHECK_EQ(um(2000), std::string("2"));
  CHECK_EQ(um(0), std::string("0"));
}

TEST(roundtrip) {
  Cell c = sample();
  std::string t = format(c);
  Cell back = parse(t, "s.sym");
  CHECK_EQ(format(back), t);
  CHECK_EQ(back.devices.size(), size_t(2));
  CHECK_EQ(back.devices[0].w(), Nm(2000));
  CHECK_EQ(back.finger_count(), 3);
  CHECK_EQ(back.pins.size(), size_t(1));
  CHECK_EQ(back.pins[0].shapes.size(), size_t(2));
  CHECK_EQ(back.pins[0].shapes[1].track_y, kNoTrack);
  CHECK(t.find("\nisland p 1 : VPWR P1.1 Y P1.2 VPWR\n") != std::string::npos);
}

TEST(parse_errors_name_the_line) {
  std::string t = format(sample());
  CHECK_THROWS_WITH(parse("cell x\n", "a.sym"), "a.sym:1:");
  std::string bad = t;
  bad.replace(bad.find(" w 1 "), 5, " w 1.0001 ");
  CHECK_THROWS_WITH(parse(bad, "b.sym"), "finer than 1 nm");
  CHECK_THROWS_WITH(parse(t.substr(0, t.size() - 4), "c.sym"), "truncated");
  CHECK_THROWS_WITH(parse(t + "device\n", "d.sym"), "d.sym:");
}

TEST(cdl_reader_and_merge) {
  const char* cdl =
      "* test\n.SUBCKT cell A Y VPWR VGND VPB VNB\n"
      "MN1 Y A VGND VNB nfet_01v8 m=2 w=0.65 l=0.15 mult=1\n+ sa=0.265\n"
      "XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15\n"
      "XP2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15\n.ENDS\n";
  Netlist n = parse_subckt(cdl, "t.cdl", "CELL");
  CHECK_EQ(n.pins.size(), size_t(6));
  CHECK_EQ(n.devices.size(), size_t(3));
  CHECK_EQ(n.devices[0].w, Nm(1300));
  CHECK_EQ(n.devices[0].model, std::string("nfet_01v8"));
  Netlist m = merge_parallel(n);
  CHECK_EQ(m.devices.size(), size_t(2));
  CHECK_EQ(m.devices[1].w, Nm(2000));
  CHECK_EQ(compare(n, m), std::string());
  Netlist d = n;
  d.devices[2].s = "VGND";
  CHECK(compare(n, d) != "");
  CHECK_THROWS_WITH(parse_subckt(cdl, "t.cdl", "other"), "no .subckt other");
  CHECK_THROWS_WITH(parse_subckt(".subckt c a\nX1 a b c\n.ends\n", "u.cdl", "c"), "u.cdl:2:");
}

TEST(spice_of_cell) {
  std::string s = to_spice(sample(), "inv");
  CHECK(s.find(".subckt inv A\n") != std::string::npos);
  CHECK(s.find("XP1_2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n") != std::string::npos);
  Netlist back = parse_subckt(s, "inv.spice", "inv");
  CHECK_EQ(back.devices.size(), size_t(3));
}

FIRA_TEST_MAIN()
