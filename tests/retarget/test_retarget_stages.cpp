// fira retarget stages: the order model reaches the same optimum with CP-SAT and z3 on a real cell;
// the routing model places every strip where the rules want it; compaction keeps every spacing on a
// small case, refuses a short and a positive cycle.
#include <cmath>
#include <map>
#include <cstdlib>

#include "check.h"
#include "fira/compact.h"
#include "fira/error.h"
#include "fira/import.h"
#include "fira/place.h"
#include "fira/route.h"
#include "rules/rules.h"

using namespace fira;

namespace {

struct Fixture {
  place::Template t = place::Template::load("templates/hs333.tpl");
  rules::Table r = rules::Table::load(t.rules);
  symbolic::Cell cell(const std::string& name) {
    import::Options o;
    o.rules = "rules/hd272.tbl";
    return import::import_cell("cells/hd272/" + name + ".mag", o);
  }
};

}  // namespace

TEST(order_same_optimum_cpsat_z3) {
  Fixture f;
  symbolic::Cell c = f.cell("lat_p_x1");
  place::Options o;
  o.time_limit_s = 120;
  o.backend = solve::Backend::kCpSat;
  place::Placement a = place::place(c, f.t, f.r, o);
  o.backend = solve::Backend::kZ3;
  place::Placement b = place::place(c, f.t, f.r, o);
  CHECK(a.order_status == solve::Status::kOptimal);
  CHECK(b.order_status == solve::Status::kOptimal);
  CHECK_EQ(a.objective, b.objective);
  CHECK_EQ(a.breaks, b.breaks);
  CHECK_EQ(a.breaks, 1);  // as the hand-drawn hd272 cell: one diffusion break
  std::cout << "  order objective cpsat " << a.objective << " (" << a.seconds << " s), z3 " << b.objective << " ("
            << b.seconds << " s)\n";
}

TEST(keep_order_is_the_source_order) {
  // keep_order (retarget's last attempt): the columns stand in the hd272 layout's x order, each finger
  // the way round it was drawn, with both solvers; lat_pk_x1 has lone keeper fingers (15 source columns
  // for 12 positions), so keep_order also makes room for them
  Fixture f;
  for (const char* name : {"lat_p_x1", "lat_pk_x1"}) {
    symbolic::Cell c = f.cell(name);
    std::map<std::string, const symbolic::Finger*> src;
    for (const auto& d : c.devices)
      for (const auto& g : d.fingers) src[g.name] = &g;
    for (auto be : {solve::Backend::kCpSat, solve::Backend::kZ3}) {
      place::Options o;
      o.backend = be;
      o.keep_folds = true;
      o.keep_order = true;
      o.time_limit_s = 20;
      place::Placement p = place::place(c, f.t, f.r, o);
      long long last = -1;
      int placed = 0;
      for (const auto& col : p.columns) {
        long long x = -1;
        for (int fi : {col.p, col.n}) {
          if (fi < 0) continue;
          const place::Finger& g = p.fingers[size_t(fi)];
          const symbolic::Finger& s = *src.at(g.name);
          CHECK(x < 0 || std::llabs(s.x - x) <= 100);  // both fingers of a column from one source column
          x = s.x;
          CHECK(g.left == s.s || g.left == g.right);     // as drawn, not flipped
          ++placed;
        }
        CHECK(x > last);
        last = x;
      }
      CHECK_EQ(placed, c.finger_count());
    }
  }
}

TEST(route_strips_keep_rows_apart) {
  Fixture f;
  symbolic::Cell c = f.cell("lat_n_x1");
  place::Placement p = place::place(c, f.t, f.r, {});
  route::Routing rt = route::route(p, c, f.t, f.r, {});
  CHECK(rt.status == solve::Status::kOptimal);
  const long long li3 = f.r.dbu("li.3", 200);
  for (const auto& a : rt.strips) {
    CHECK(a.y0 < a.y1);
    for (int tk : a.tracks) CHECK(tk >= f.t.m1_free_lo && tk <= f.t.m1_free_hi);
    for (const auto& b : rt.strips)
      if (a.item == b.item && (a.row == 'p' || a.row == 'u') && (b.row == 'n' || b.row == 'l'))
        CHECK(a.y0 >= b.y1 + li3);
  }
}

// three lanes and four rectangles: two li1 strips of different nets, two poly lines
TEST(compaction_keeps_every_spacing) {
  Fixture f;
  compact::Problem p;
  p.cell = "small";
  p.items = 5;
  auto add = [&](const std::string& paint, const std::string& net, int i, long long w, long long y0, long long y1) {
    p.rects.push_back({paint, net, {i, -w / 2}, {i, w - w / 2}, y0, y1, 0, false});
  };
  add("locali", "a", 1, 34, 0, 100);
  add("locali", "b", 2, 34, 50, 150);   // faces a in y: li.3 apart in x
  add("locali", "c", 3, 34, 300, 400);  // above b: no constraint with b
  add("poly", "g", 2, 30, 200, 260);
  add("poly", "h", 3, 54, 270, 330);    // faces g in y (gap 10 < poly.2)
  compact::Result g = compact::compact(p, f.r, 96, 200);
  CHECK_EQ(g.width % 96, 0);
  for (size_t i = 0; i < g.shapes.size(); ++i)
    for (size_t j = i + 1; j < g.shapes.size(); ++j) {
      long long s = compact::spacing(g.shapes[i].paint, g.shapes[j].paint, f.r, 200);
      const auto &a = g.shapes[i].box, &b = g.shapes[j].box;
      long long gx = std::max(a.x0 - b.x1, b.x0 - a.x1), gy = std::max(a.y0 - b.y1, b.y0 - a.y1);
      if (s > 0) CHECK(gx >= s || gy >= s);
    }
  // b at lane 2 is exactly li.3 right of a; c came back as far left as b allows (no rule between them)
  CHECK_EQ(g.shapes[1].box.x0 - g.shapes[0].box.x1, f.r.dbu("li.3", 200));
  CHECK(g.x_constraints > 0);
}

TEST(compaction_refuses_a_short) {
  Fixture f;
  compact::Problem p;
  p.cell = "short";
  p.items = 3;
  p.rects.push_back({"locali", "a", {1, -17}, {1, 17}, 0, 100, 0, false});
  p.rects.push_back({"locali", "b", {1, -17}, {1, 17}, 90, 200, 0, false});
  bool thrown = false;
  try {
    compact::compact(p, f.r, 96, 200);
  } catch (const Error& e) {
    thrown = std::string(e.what()).find("short") != std::string::npos;
  }
  CHECK(thrown);
}

TEST(compaction_refuses_a_cycle) {
  Fixture f;
  compact::Problem p;
  p.cell = "cycle";
  p.items = 4;
  // a rectangle from lane 2 back to lane 1 that must be 500 wide cannot exist with lanes in order
  p.rects.push_back({"metal1", "a", {2, 0}, {1, 0}, 0, 46, 500, false});
  bool thrown = false;
  try {
    compact::compact(p, f.r, 96, 200);
  } catch (const Error& e) {
    thrown = std::string(e.what()).find("positive cycle") != std::string::npos;
  }
  CHECK(thrown);
}

TEST(template_and_row_limits) {
  Fixture f;
  CHECK_EQ(f.t.height, 666);
  CHECK_EQ(f.t.site, 96);
  CHECK_EQ(f.t.m1_rows, 9);
  CHECK_EQ(f.t.track_y(0), 37);
  place::RowLimits l = place::row_limits(f.t, f.r);
  CHECK_EQ(l.wmax_p, 224);  // 2.96 - (1.66 + 0.18) = 1.12 um
  CHECK(l.wmax_n >= f.t.wmin_n);
}

FIRA_TEST_MAIN()
