// src/geom: exact areas of boolean operations, bloat/shrink, layers, connectivity.
#include "check.h"
#include "fira/geom.h"

using namespace fira::geom;

TEST(rect_basics) {
  Rect a(0, 0, 10, 20);
  CHECK_EQ(a.area(), 200);
  CHECK(a.touches(Rect(10, 5, 20, 8)));   // shared edge
  CHECK(!a.touches(Rect(10, 20, 15, 25)));  // corner only
  CHECK(!a.overlaps(Rect(10, 5, 20, 8)));
  CHECK(a.overlaps(Rect(9, 19, 20, 30)));
  CHECK(!a.touches(Rect(11, 0, 20, 20)));
}

TEST(boolean_areas) {
  Region a(Rect(0, 0, 10, 10)), b(Rect(5, 5, 15, 15));
  CHECK_EQ((a | b).area(), 175);
  CHECK_EQ((a & b).area(), 25);
  CHECK_EQ((a - b).area(), 75);
  CHECK_EQ((a ^ b).area(), 150);
  CHECK((a & Region(Rect(20, 20, 30, 30))).empty());
  CHECK((a | b).bbox() == Rect(0, 0, 15, 15));
  // overlapping inserts count once
  Region c;
  c.add(Rect(0, 0, 10, 10)).add(Rect(0, 0, 10, 10)).add(Rect(5, 0, 20, 10));
  CHECK_EQ(c.area(), 200);
  CHECK_EQ(c.rects().size(), size_t(1));
  CHECK(c.rects()[0] == Rect(0, 0, 20, 10));
  CHECK_EQ(c.polygons().size(), size_t(1));
}

TEST(equality_is_geometric) {
  Region split({Rect(0, 0, 5, 10), Rect(5, 0, 10, 10)});
  Region whole(Rect(0, 0, 10, 10));
  CHECK(split == whole);
  CHECK(split != Region(Rect(0, 0, 10, 11)));
}

TEST(bloat_shrink) {
  Region a(Rect(0, 0, 10, 4));
  CHECK_EQ(a.bloated(2).area(), 14 * 8);
  CHECK(a.bloated(2).bbox() == Rect(-2, -2, 12, 6));
  CHECK_EQ(a.shrunk(1).area(), 8 * 2);
  CHECK(a.shrunk(2).empty());  // a 4-wide bar vanishes under shrink by 2
  // an L shape: shrink then bloat removes nothing that is wide enough
  Region l({Rect(0, 0, 20, 6), Rect(0, 0, 6, 20)});
  CHECK_EQ(l.area(), 20 * 6 + 6 * 14);
  CHECK(l.shrunk(2).bloated(2) == l);
  // a notch narrower than 2d is filled by bloat then shrink
  Region notch({Rect(0, 0, 4, 10), Rect(6, 0, 10, 10)});
  CHECK_EQ(notch.bloated(1).shrunk(1).area(), 100);
}

TEST(layers_by_name) {
  CHECK(layer("li1") == layer("locali"));
  CHECK(layer("met1") == layer("metal1"));
  CHECK(layer_name(layer("mcon")) == "viali");
  CHECK(is_sky130_type("scpmoshvt"));
  CHECK(!is_sky130_type("metal9"));
  CHECK(layer("metal9") != layer("metal1"));
  LayerMap m;
  m.add(layer("metal1"), Rect(0, 0, 2, 2));
  CHECK_EQ(m.get(layer("met1")).area(), 4);
  CHECK(m.get(layer("poly")).empty());
}

TEST(connectivity) {
  Layer li = layer("locali"), m1 = layer("metal1"), mc = layer("viali"), po = layer("poly"),
        nw = layer("nwell");
  std::vector<Shape> s = {
      {li, Rect(0, 0, 10, 10)},    // 0
      {li, Rect(10, 0, 20, 10)},   // 1 abuts 0
      {mc, Rect(15, 2, 18, 5)},    // 2 inside li 1 -> joins li and metal1
      {m1, Rect(14, 0, 40, 6)},    // 3
      {li, Rect(20, 10, 30, 20)},  // 4 corner contact with 1 only: separate
      {po, Rect(0, 0, 10, 10)},    // 5 poly over li, no contact: separate
      {nw, Rect(0, 0, 100, 100)},  // 6 well alone
      {layer("comment"), Rect(0, 0, 1, 1)},  // 7 not a conductor
  };
  auto c = connected_components(s, ConnectRules::sky130());
  CHECK_EQ(c[0], c[1]);
  CHECK_EQ(c[1], c[2]);
  CHECK_EQ(c[2], c[3]);
  CHECK(c[4] != c[1]);
  CHECK(c[5] != c[0]);
  CHECK(c[6] != c[0] && c[6] != c[5]);
  CHECK_EQ(c[7], -1);
  CHECK_EQ(c[0], 0);
  CHECK_EQ(c[4], 1);
}

FIRA_TEST_MAIN()
