// Flatten a cell hierarchy into top-cell coordinates in a common unit.
#include <cstdlib>
#include <map>

#include "fira/error.h"
#include "fira/magic.h"

namespace fira::magic {
namespace {

// factor from a layout's file units to units of lambda/den
int unit_factor(const Layout& L, int den) {
  long num = long(L.scale_num) * den;
  if (num % L.scale_den != 0)
    throw Error(L.file, 0, "magscale " + std::to_string(L.scale_num) + " " + std::to_string(L.scale_den) +
                               " is not a whole multiple of 1/" + std::to_string(den) + " lambda");
  return int(num / L.scale_den);
}

struct Flattener {
  int den;
  Resolver find;
  std::map<std::string, Layout> cache;
  Flat out;
  int depth = 0;

  const Layout& load(const Use& u, const Layout& parent) {
    auto it = cache.find(u.cell);
    if (it != cache.end()) return it->second;
    std::string p = find(u.cell, u.path, parent.file);
    try {
      return cache.emplace(u.cell, read(p)).first->second;
    } catch (const Error& e) {
      throw Error(parent.file, u.line, "subcell '" + u.cell + "': " + e.what());
    }
  }

  // t maps this cell's coordinates, already scaled to target units, into the top cell
  void walk(const Layout& L, const Transform& t, const std::string& path) {
    if (++depth > 64) throw Error(L.file, 0, "cell hierarchy deeper than 64 (a cell uses itself?)");
    const int k = unit_factor(L, den);
    auto scaled = [&](Rect r) { return Rect(r.x0 * k, r.y0 * k, r.x1 * k, r.y1 * k); };
    for (const auto& s : L.sections) {
      geom::Layer l = geom::layer(s.layer);
      for (const auto& r : s.rects) out.paint.add(l, t.apply(scaled(r.box)));
    }
    for (Label lb : L.labels) {
      lb.box = t.apply(scaled(lb.box));
      out.labels.push_back(lb);
      out.label_paths.push_back(path);
    }
    for (const auto& u : L.uses) {
      const Layout& child = load(u, L);
      Array a = u.array.value_or(Array{});
      for (int i = std::min(a.xlo, a.xhi); i <= std::max(a.xlo, a.xhi); ++i)
        for (int j = std::min(a.ylo, a.yhi); j <= std::max(a.ylo, a.yhi); ++j) {
          Transform ut = u.transform;
          // array elements step in the parent's coordinates
          ut.c = (ut.c + (i - a.xlo) * a.xsep) * k;
          ut.f = (ut.f + (j - a.ylo) * a.ysep) * k;
          std::string id = u.id;
          if (u.array) id += "[" + std::to_string(i) + "," + std::to_string(j) + "]";
          walk(child, ut.then(t), path + id + "/");
        }
    }
    --depth;
  }
};

}  // namespace

std::string default_resolver(const std::string& cell, const std::string& use_path, const std::string& parent_file) {
  std::string dir = use_path;
  const std::string key = "$PDKPATH";
  if (dir.rfind(key, 0) == 0) {
    const char* root = std::getenv("PDK_ROOT");
    dir = std::string(root ? root : "") + "/sky130A" + dir.substr(key.size());
  }
  if (dir.empty()) {
    size_t slash = parent_file.find_last_of('/');
    dir = slash == std::string::npos ? "." : parent_file.substr(0, slash);
  }
  return dir + "/" + cell + ".mag";
}

Flat flatten(const Layout& top, int target_den, Resolver find) {
  Flattener f{target_den, find ? find : default_resolver, {}, {}, 0};
  f.walk(top, Transform{}, "");
  return std::move(f.out);
}

}  // namespace fira::magic
