// fira place: the first stage of `fira retarget`. From a symbolic cell (fira import) and a row
// template it chooses the folding of each device and the order and orientation of the gate columns
// (diffusion sharing), both through one solver model (src/solve: CP-SAT or z3, the same model).
//
//   auto t = fira::place::Template::load("templates/hs333.tpl");
//   auto r = fira::rules::Table::load(t.rules);
//   fira::place::Placement p = fira::place::place(cell, t, r, {});
//
// Plain data out: fingers with their left/right diffusion nets, columns left to right (a p finger
// over an n finger with the same gate net, or one alone), and per gap whether diffusion is shared.
// Lengths are Magic internal units of the template (5 nm) from here on.
#pragma once
#include <map>
#include <set>
#include <string>
#include <vector>

#include "fira/solve.h"
#include "fira/symbolic.h"

namespace fira::rules {
class Table;
}

namespace fira::place {

using U = long long;  // Magic internal units (5 nm at magscale 1 2)

// A row template (templates/<name>.tpl, format in templates/README.md), lengths in internal units.
struct Template {
  std::string name, path, rules, site_name;
  U height = 0, site = 0, units_per_um = 200;
  U vgnd_li[2]{}, vpwr_li[2]{}, vgnd_m1[2]{}, vpwr_m1[2]{};
  U rail_mcon_size = 0, rail_mcon_x0 = 0, rail_mcon_pitch = 0;
  U nwell_y[2]{}, nwell_xext = 0, pwell_y[2]{};
  U diff_n_ymin = 0, diff_p_ymax = 0, wmin_n = 0, wmin_p = 0, gate_l = 0;
  U nsdm_ymin = 0, psdm_ymax = 0, implant_boundary = 0, hvtp_y[2]{};
  U m1_pitch = 0, m1_offset = 0, pin_size = 0;
  int m1_rows = 0, m1_free_lo = 0, m1_free_hi = 0;
  std::string model_n, type_n, model_p, type_p, rail_pin_layer, vpb_layer, vnb_layer, cell_symmetry, cell_class;
  std::map<std::string, std::string> raw;  // every key = value as written

  static Template load(const std::string& path);  // fira::Error "file:line: cause"
  U track_y(int k) const { return m1_offset + k * m1_pitch; }
  U um(double v) const;  // um -> internal units (must be on the unit grid)
};

// Widest finger a row holds: the p row below diff.p.ymax down to nwell + diff/tap.8, the n row up
// to nwell - diff/tap.9, less the band that a poly contact needs between the rows.
struct RowLimits {
  U wmax_p = 0, wmax_n = 0;
};
RowLimits row_limits(const Template& t, const rules::Table& r);

struct Finger {
  std::string name, device;  // "P3.1", "P3" (folds of a device: "P3.1", "P3.2", ...)
  std::string model;         // pfet_01v8_hvt / nfet_01v8
  char row = 'n';
  U w = 0, l = 0;
  std::string g, b;
  std::string left, right;  // diffusion nets left and right of the gate as placed
  // where the source layout had this finger (fira import; a guess for the solver, kNoHint when the
  // device has another fold count there) and whether it stood flipped against (left, right)
  static constexpr long long kNoHint = -1;
  long long hint_x = kNoHint;  // nm
  bool hint_flip = false;
};

struct Column {
  int p = -1, n = -1;  // indices into Placement::fingers, -1 for none
};

struct Placement {
  std::string cell;
  std::vector<Finger> fingers;
  std::vector<Column> columns;  // left to right
  std::vector<bool> shared;     // gap i (between columns i and i+1): diffusion continues in every row
  int breaks = 0;               // gaps that are not shared
  int splits = 0;               // columns with two gate nets
  // solver results of the two models (fold, order)
  std::string backend;
  solve::Status fold_status = solve::Status::kUnknown, order_status = solve::Status::kUnknown;
  solve::Value objective = 0;  // of the order model
  double seconds = 0;          // both models
};

struct Options {
  solve::Backend backend = solve::Backend::kCpSat;
  bool keep_folds = false;  // keep the imported fingers (their count and widths)
  double time_limit_s = 10;
  int threads = 1;
  int break_weight = 10;  // objective: break_weight * breaks + split_weight * split gates
  int split_weight = 2;   //            + sum of net spans (in columns)
  // Routability (all off by default; fira retarget turns them on when the first placement does not
  // route, so cells that route as placed keep their layout):
  bool no_cross = false;  // no split column whose two gate nets are the other row's diffusion nets on one
                          // side (p gate = n slot net and n gate = p slot net): li1 strips in one lane
                          // cannot cross, so the two pads could never reach that slot
  int density = 0;        // > 0: at most this many routed nets cross any cut between two positions
  std::set<std::string> pins;  // pin nets (set by place(); density counts them as routed)
  int extra_positions = 0;  // positions beyond max(#p, #n) fingers (room for fingers alone in a column)
  bool keep_order = false;  // the source layout's order and orientation (Finger::hint_x) as constraints,
                            // not only as the solver's starting point; an error when it does not fit
};

// Throws fira::Error naming the cell when a device cannot be placed on the row.
Placement place(const symbolic::Cell& c, const Template& t, const rules::Table& r, const Options& o);

// The order model alone (used by place and by tests that compare the two solvers): p and n
// fingers take positions independently (a column may hold two gate nets: a split gate, allowed
// only where `split_ok(p, n)`), each finger may be flipped, and a gap shares diffusion when every
// row with fingers on both sides meets on one net.
struct OrderResult {
  std::vector<Column> columns;            // by position
  std::vector<bool> flip;                 // per finger: left and right nets swapped
  std::vector<bool> shared;               // per gap
  int splits = 0;
  solve::Status status = solve::Status::kUnknown;
  solve::Value objective = 0;
  double seconds = 0;
};
using SplitOk = bool (*)(const Finger& p, const Finger& n, const void* ctx);
OrderResult order_columns(const std::vector<Finger>& fingers, const Options& o, SplitOk split_ok = nullptr,
                          const void* ctx = nullptr);

std::string format(const Placement& p);  // text, one record a line (for --stages and tests)

}  // namespace fira::place
