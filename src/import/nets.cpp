// Net names: labels attach to the shape of their layer (or a contact joining it) under them. The top
// cell's port labels name pins, then its other labels, then subcell labels ("<use id>/<text>"); nets
// still without a name become net1, net2, ... in order of their lowest-left shape.
#include <algorithm>
#include <map>
#include <set>

#include "internal.h"

namespace fira::import::detail {
namespace {

constexpr int kNoConductor = -3;

bool blank_free(const std::string& s) {
  return !s.empty() && s.find_first_of(" \t") == std::string::npos;
}

// component under a label, -1 if no shape, kNoConductor if the layer carries no net
int attach(const Flat& f, const magic::Label& lb) {
  const geom::Layer l = geom::layer(lb.layer);
  if (!f.rules.conducts(l)) return kNoConductor;
  const Rect& b = lb.box;
  auto hit = [&](const Rect& s) {
    if (!b.empty()) return s.overlaps(b);
    return s.x0 <= b.x1 && b.x0 <= s.x1 && s.y0 <= b.y1 && b.y0 <= s.y1;  // a point or line label
  };
  for (int pass = 0; pass < 2; ++pass)
    for (size_t i = 0; i < f.shapes.size(); ++i) {
      const auto& s = f.shapes[i];
      bool layer_ok = pass == 0 ? s.layer == l : s.layer != l && f.rules.joins(l, s.layer);
      if (f.comp[i] >= 0 && layer_ok && hit(s.box)) return f.comp[i];
    }
  return -1;
}

}  // namespace

Naming name_nets(const Flat& f, const std::vector<int>& used, std::vector<std::string>* warn) {
  Naming n;
  n.name.assign(size_t(f.ncomp), "");
  std::map<std::string, int> owner;  // name -> component
  const auto& labels = f.flat.labels;
  const std::string& file = f.top->file;

  // 1. ports of the top cell, by port index
  std::vector<size_t> ports;
  for (size_t i = 0; i < labels.size(); ++i)
    if (f.flat.label_paths[i].empty() && labels[i].port) ports.push_back(i);
  std::stable_sort(ports.begin(), ports.end(),
                   [&](size_t a, size_t b) { return labels[a].port->index < labels[b].port->index; });
  std::map<int, std::pair<std::string, int>> index_text;  // port index -> (text, line)
  for (size_t i : ports) {
    const magic::Label& lb = labels[i];
    if (!blank_free(lb.text)) throw Error(file, lb.line, "pin label '" + lb.text + "' is empty or contains blanks");
    auto [it, fresh] = index_text.emplace(lb.port->index, std::make_pair(lb.text, lb.line));
    if (!fresh && it->second.first != lb.text)
      throw Error(file, lb.line, "port " + std::to_string(lb.port->index) + " is labelled '" + lb.text + "' here and '" +
                                     it->second.first + "' at line " + std::to_string(it->second.second));
    int c = attach(f, lb);
    if (c == kNoConductor)
      throw Error(file, lb.line, "pin label '" + lb.text + "' is on layer " + lb.layer + ", which carries no net");
    if (c < 0)
      throw Error(file, lb.line, "pin label '" + lb.text + "' on " + lb.layer + " at " + f.where(lb.box) +
                                     " is on no shape (nothing of " + lb.layer + " under the label)");
    auto o = owner.find(lb.text);
    if (o != owner.end() && o->second != c)
      throw Error(file, lb.line, "pin '" + lb.text + "': this label is on a different net than the pin's other labels");
    if (n.name[size_t(c)].empty()) {
      n.name[size_t(c)] = lb.text;
    } else if (n.name[size_t(c)] != lb.text && warn) {
      warn->push_back(file + ":" + std::to_string(lb.line) + ": pin '" + lb.text + "' is shorted to pin '" +
                      n.name[size_t(c)] + "'");
    }
    owner.emplace(lb.text, c);
    n.pin_labels.emplace_back(i, c);
  }
  // 2. other labels of the top cell, 3. labels of subcells
  for (int sub = 0; sub < 2; ++sub)
    for (size_t i = 0; i < labels.size(); ++i) {
      const magic::Label& lb = labels[i];
      const std::string& path = f.flat.label_paths[i];
      if (path.empty() == bool(sub) || (!sub && lb.port)) continue;
      const std::string text = path + lb.text;
      int c = attach(f, lb);
      if (c < 0) {
        if (c == -1 && !sub && warn)
          warn->push_back(file + ":" + std::to_string(lb.line) + ": label '" + lb.text + "' is on no shape, ignored");
        continue;
      }
      if (!n.name[size_t(c)].empty() || !blank_free(text)) continue;
      if (owner.count(text)) {
        if (warn && !sub)
          warn->push_back(file + ":" + std::to_string(lb.line) + ": label '" + lb.text +
                          "' names two unconnected nets; the second is renamed");
        continue;
      }
      n.name[size_t(c)] = text;
      owner.emplace(text, c);
    }
  // 4. the rest: netK in order of the lowest-left shape
  std::vector<std::pair<std::pair<Coord, Coord>, int>> rest;
  std::vector<std::pair<Coord, Coord>> low(size_t(f.ncomp), {INT32_MAX, INT32_MAX});
  for (size_t i = 0; i < f.shapes.size(); ++i)
    if (f.comp[i] >= 0)
      low[size_t(f.comp[i])] = std::min(low[size_t(f.comp[i])], std::make_pair(f.shapes[i].box.y0, f.shapes[i].box.x0));
  std::set<int> need(used.begin(), used.end());
  for (int c : need)
    if (c >= 0 && n.name[size_t(c)].empty()) rest.push_back({low[size_t(c)], c});
  std::sort(rest.begin(), rest.end());
  int k = 0;
  if (f.substrate >= 0 && n.name[size_t(f.substrate)].empty() && !owner.count("VSUBS")) {
    n.name[size_t(f.substrate)] = "VSUBS";
    rest.erase(std::remove_if(rest.begin(), rest.end(), [&](const auto& r) { return r.second == f.substrate; }), rest.end());
  }
  for (const auto& r : rest) {
    std::string s;
    do s = "net" + std::to_string(++k);
    while (owner.count(s) || s == "VSUBS");
    n.name[size_t(r.second)] = s;
    owner.emplace(s, r.second);
  }
  return n;
}

}  // namespace fira::import::detail
