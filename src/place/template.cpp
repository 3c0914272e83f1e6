// Row template reader (templates/<name>.tpl): "key = value  # source", lengths in um, converted to
// Magic internal units (magscale 1 2: 200 a um). Every value a later stage uses must be present.
#include <cmath>
#include <fstream>
#include <sstream>

#include "fira/error.h"
#include "fira/place.h"
#include "rules/rules.h"

namespace fira::place {
namespace {

std::string trim(const std::string& s) {
  size_t a = s.find_first_not_of(" \t\r"), b = s.find_last_not_of(" \t\r");
  return a == std::string::npos ? "" : s.substr(a, b - a + 1);
}

struct Reader {
  const Template& t;
  std::vector<std::string> words(const std::string& key, size_t n) const {
    auto it = t.raw.find(key);
    if (it == t.raw.end()) throw Error(t.path, 0, "missing key '" + key + "'");
    std::istringstream ss(it->second);
    std::vector<std::string> w;
    for (std::string x; ss >> x;) w.push_back(x);
    if (n && w.size() < n) throw Error(t.path, 0, "key '" + key + "' needs " + std::to_string(n) + " values");
    return w;
  }
  U len(const std::string& key, size_t i = 0) const {
    auto w = words(key, i + 1);
    try {
      return t.um(std::stod(w[i]));
    } catch (const std::invalid_argument&) {
      throw Error(t.path, 0, "key '" + key + "': '" + w[i] + "' is not a number");
    }
  }
  int num(const std::string& key, size_t i = 0) const { return std::stoi(words(key, i + 1)[i]); }
};

}  // namespace

U Template::um(double v) const {
  double u = v * double(units_per_um);
  U r = U(std::llround(u));
  if (std::fabs(u - double(r)) > 1e-6) throw Error(path, 0, "length " + std::to_string(v) + " um is off the unit grid");
  return r;
}

Template Template::load(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error(path, 0, "cannot open the row template");
  Template t;
  t.path = path;
  std::string line;
  for (int no = 1; std::getline(in, line); ++no) {
    line = trim(line.substr(0, line.find('#')));
    if (line.empty()) continue;
    size_t eq = line.find('=');
    if (eq == std::string::npos) throw Error(path, no, "expected 'key = value'");
    std::string k = trim(line.substr(0, eq));
    if (t.raw.count(k)) throw Error(path, no, "key '" + k + "' given twice");
    t.raw[k] = trim(line.substr(eq + 1));
  }
  Reader r{t};
  t.units_per_um = r.num("mag.units_per_um");
  t.name = r.words("template", 1)[0];
  t.rules = r.words("rules", 1)[0];
  t.site_name = r.words("site.name", 1)[0];
  t.height = r.len("row.height");
  t.site = r.len("site.width");
  for (int i = 0; i < 2; ++i) {
    t.vgnd_li[i] = r.len("rail.vgnd.li1", i);
    t.vpwr_li[i] = r.len("rail.vpwr.li1", i);
    t.vgnd_m1[i] = r.len("rail.vgnd.met1", i);
    t.vpwr_m1[i] = r.len("rail.vpwr.met1", i);
    t.nwell_y[i] = r.len("nwell.y", i);
    t.pwell_y[i] = r.len("pwell.y", i);
    t.hvtp_y[i] = r.len("hvtp.y", i);
  }
  t.rail_mcon_size = r.len("rail.mcon.size");
  t.rail_mcon_x0 = r.len("rail.mcon.x0");
  t.rail_mcon_pitch = r.len("rail.mcon.pitch");
  t.nwell_xext = r.len("nwell.x_ext");
  t.diff_n_ymin = r.len("diff.n.ymin");
  t.diff_p_ymax = r.len("diff.p.ymax");
  t.wmin_n = r.len("device.n.wmin");
  t.wmin_p = r.len("device.p.wmin");
  t.gate_l = r.len("device.l");
  t.nsdm_ymin = r.len("implant.nsdm.ymin");
  t.psdm_ymax = r.len("implant.psdm.ymax");
  if (r.words("implant.boundary", 1)[0] == "diffusion")
    throw Error(path, 0, "implant.boundary 'diffusion' is not supported by retarget (a y is needed)");
  t.implant_boundary = r.len("implant.boundary");
  auto m1 = r.words("track.met1", 7);  // horizontal x px ox y py oy
  t.m1_pitch = t.um(std::stod(m1[5]));
  t.m1_offset = t.um(std::stod(m1[6]));
  t.m1_rows = r.num("track.met1.rows");
  t.m1_free_lo = r.num("track.met1.free", 0);
  t.m1_free_hi = r.num("track.met1.free", 1);
  t.pin_size = r.len("pin.size");
  auto dn = r.words("device.n", 2), dp = r.words("device.p", 2);
  t.model_n = dn[0], t.type_n = dn[1], t.model_p = dp[0], t.type_p = dp[1];
  t.rail_pin_layer = r.words("rail.pin.layer", 1)[0];
  t.vpb_layer = r.words("rail.vpb.label", 1)[0];
  t.vnb_layer = r.words("rail.vnb.label", 1)[0];
  auto sym = r.words("cell.symmetry", 1);
  for (const auto& s : sym) t.cell_symmetry += (t.cell_symmetry.empty() ? "" : " ") + s;
  t.cell_class = r.words("cell.class", 1)[0];
  if (t.m1_free_lo < 0 || t.m1_free_hi >= t.m1_rows || t.m1_free_lo > t.m1_free_hi)
    throw Error(path, 0, "track.met1.free outside track.met1.rows");
  return t;
}

RowLimits row_limits(const Template& t, const rules::Table& r) {
  const U k = t.units_per_um;
  // the lowest pdiff edge the nwell allows, the highest ndiff edge
  U pbot = t.nwell_y[0] + r.dbu("diff/tap.8", k);
  U ntop = t.nwell_y[0] - r.dbu("diff/tap.9", k);
  // a poly contact between the rows: licon.14 above ndiff, licon.9 below pdiff
  U band = r.dbu("licon.14", k) + r.dbu("licon.1@pc", k) + r.dbu("licon.9", k);
  ntop = std::min(ntop, pbot - band);
  RowLimits l;
  l.wmax_p = t.diff_p_ymax - pbot;
  l.wmax_n = ntop - t.diff_n_ymin;
  return l;
}

}  // namespace fira::place
