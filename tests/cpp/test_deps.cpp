// The libraries the later modules need link and work: LEMON longest path (compaction) on a
// constraint graph, computed as shortest path on negated weights with Bellman-Ford.
#include <lemon/bellman_ford.h>
#include <lemon/list_graph.h>

#include "check.h"

TEST(lemon_longest_path) {
  lemon::ListDigraph g;
  auto s = g.addNode(), a = g.addNode(), b = g.addNode(), t = g.addNode();
  lemon::ListDigraph::ArcMap<int> w(g);
  // x_a >= x_s + 3, x_b >= x_s + 1, x_b >= x_a + 2, x_t >= x_b + 4, x_t >= x_a + 1
  auto arc = [&](lemon::ListDigraph::Node u, lemon::ListDigraph::Node v, int d) { w[g.addArc(u, v)] = -d; };
  arc(s, a, 3), arc(s, b, 1), arc(a, b, 2), arc(b, t, 4), arc(a, t, 1);
  lemon::BellmanFord<lemon::ListDigraph, lemon::ListDigraph::ArcMap<int>> bf(g, w);
  bf.init();
  bf.addSource(s);
  CHECK(bf.checkedStart());  // false on a positive cycle (contradictory constraints)
  CHECK_EQ(-bf.dist(t), 9);
  CHECK_EQ(-bf.dist(b), 5);
}

FIRA_TEST_MAIN()
