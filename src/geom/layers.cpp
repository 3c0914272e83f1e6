// Layer name registry: interned ids, sky130A aliases resolved to canonical names.
#include <mutex>
#include <sstream>
#include <unordered_map>

#include "fira/geom.h"

namespace fira::geom {
namespace {

struct TypeRow {
  const char* plane;
  const char* name;
  const char* aliases;  // comma-separated
};
const TypeRow kSky130Types[] = {
#include "sky130_layers.inc"
};

struct Registry {
  std::mutex mu;
  std::vector<std::string> names;
  std::unordered_map<std::string, Layer> ids;
  std::unordered_map<std::string, std::string> canonical;  // alias or name -> canonical
  Registry() {
    for (const auto& t : kSky130Types) {
      canonical[t.name] = t.name;
      std::stringstream ss(t.aliases);
      std::string a;
      while (std::getline(ss, a, ','))
        if (!a.empty()) canonical.emplace(a, t.name);
    }
  }
};
Registry& reg() {
  static Registry r;
  return r;
}

}  // namespace

std::string canonical_layer(const std::string& name) {
  auto& r = reg();
  auto it = r.canonical.find(name);
  return it == r.canonical.end() ? name : it->second;
}

bool is_sky130_type(const std::string& name) { return reg().canonical.count(name) != 0; }

Layer layer(const std::string& name) {
  auto& r = reg();
  std::string c = canonical_layer(name);
  std::lock_guard<std::mutex> g(r.mu);
  auto it = r.ids.find(c);
  if (it != r.ids.end()) return it->second;
  Layer id = Layer(r.names.size());
  r.names.push_back(c);
  r.ids.emplace(c, id);
  return id;
}

const std::string& layer_name(Layer l) {
  auto& r = reg();
  std::lock_guard<std::mutex> g(r.mu);
  static const std::string none = "<none>";
  if (l < 0 || size_t(l) >= r.names.size()) return none;
  return r.names[size_t(l)];
}

}  // namespace fira::geom
