// Pins: every port label of the top cell, with its layer, rectangle and the nearest track of the row
// template's grid for that layer (templates/<library>.tpl, "track.<layer> = dir x pitch offset y pitch offset").
#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

#include "internal.h"

namespace fira::import::detail {
namespace {

struct Grid {
  double px, ox, py, oy;  // um
};

std::map<geom::Layer, Grid> read_tracks(const std::string& path) {
  std::map<geom::Layer, Grid> out;
  std::ifstream in(path);
  if (!in) throw Error(path, 0, "cannot open the row template");
  std::string line;
  for (int no = 1; std::getline(in, line); ++no) {
    line = line.substr(0, line.find('#'));
    std::istringstream ss(line);
    std::string key, eq, dir, x, y;
    Grid g{};
    if (!(ss >> key) || key.rfind("track.", 0) != 0 || std::count(key.begin(), key.end(), '.') != 1) continue;
    if (!(ss >> eq >> dir >> x >> g.px >> g.ox >> y >> g.py >> g.oy) || eq != "=" || x != "x" || y != "y" || g.px <= 0 ||
        g.py <= 0)
      throw Error(path, no, "expected 'track.<layer> = <dir> x <pitch> <offset> y <pitch> <offset>'");
    out[geom::layer(key.substr(6))] = g;
  }
  return out;
}

std::string default_template(const Flat& f, const std::string& rules, const std::string& library) {
  if (library.empty()) return "";
  size_t slash = rules.find_last_of('/');
  std::string dir = slash == std::string::npos ? "." : rules.substr(0, slash);
  std::string p = dir + "/../templates/" + library + ".tpl";
  (void)f;
  return std::ifstream(p) ? p : "";
}

// nearest track index and the offset from it (nm) of a coordinate given as twice its value in nm
void nearest(Nm twice_nm, double pitch_um, double off_um, Nm& index, Nm& off) {
  double pitch = pitch_um * 1000, o = off_um * 1000, c = twice_nm / 2.0;
  index = Nm(std::llround((c - o) / pitch));
  off = Nm(std::llround(c - (o + double(index) * pitch)));
}

}  // namespace

void add_pins(const Flat& f, const Naming& n, const std::string& template_path, symbolic::Cell& c) {
  std::string tp = template_path.empty() ? default_template(f, c.rules, c.library) : template_path;
  std::map<geom::Layer, Grid> tracks;
  if (!tp.empty()) tracks = read_tracks(tp);
  std::map<std::pair<int, std::string>, symbolic::Pin> pins;
  for (const auto& [i, comp] : n.pin_labels) {
    const magic::Label& lb = f.flat.labels[i];
    symbolic::Pin& p = pins[{lb.port->index, lb.text}];
    p.name = lb.text, p.index = lb.port->index, p.net = n.of(comp);
    p.use.clear();
    for (const auto& e : lb.port->extra) p.use += (p.use.empty() ? "" : ",") + e;
    if (p.use.empty()) p.use = "-";
    symbolic::PinShape s;
    s.layer = geom::layer_name(geom::layer(lb.layer));
    s.x0 = f.nm(lb.box.x0), s.y0 = f.nm(lb.box.y0), s.x1 = f.nm(lb.box.x1), s.y1 = f.nm(lb.box.y1);
    auto t = tracks.find(geom::layer(lb.layer));
    if (t != tracks.end()) {
      nearest(s.x0 + s.x1, t->second.px, t->second.ox, s.track_x, s.off_x);
      nearest(s.y0 + s.y1, t->second.py, t->second.oy, s.track_y, s.off_y);
    }
    p.shapes.push_back(s);
  }
  for (auto& [k, p] : pins) {
    std::sort(p.shapes.begin(), p.shapes.end(), [](const auto& a, const auto& b) {
      return std::tie(a.layer, a.x0, a.y0, a.x1, a.y1) < std::tie(b.layer, b.x0, b.y0, b.x1, b.y1);
    });
    p.shapes.erase(std::unique(p.shapes.begin(), p.shapes.end(),
                               [](const auto& a, const auto& b) {
                                 return a.layer == b.layer && a.x0 == b.x0 && a.y0 == b.y0 && a.x1 == b.x1 && a.y1 == b.y1;
                               }),
                   p.shapes.end());
    c.pins.push_back(p);
  }
}

}  // namespace fira::import::detail
