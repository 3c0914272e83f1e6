// Row templates and the cells of a built folder.
#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "fira/error.h"
#include "fira/magic.h"
#include "fira/views.h"

namespace fs = std::filesystem;

namespace fira::views {

const std::string& Template::get(const std::string& key) const {
  auto it = kv.find(key);
  if (it == kv.end()) throw Error(file, 0, "row template has no key '" + key + "'");
  return it->second.first;
}

double Template::number(const std::string& key) const {
  const std::string& v = get(key);
  char* end = nullptr;
  double d = std::strtod(v.c_str(), &end);
  if (end == v.c_str() || *end != '\0') throw Error(file, kv.at(key).second, key + ": expected one number, got '" + v + "'");
  return d;
}

Template read_template(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error(path, 0, "cannot open the row template");
  Template t;
  t.file = path;
  std::string line;
  for (int no = 1; std::getline(in, line); ++no) {
    line = line.substr(0, line.find('#'));
    size_t eq = line.find('=');
    auto trim = [](std::string s) {
      std::istringstream ss(s);
      std::string w, out;
      while (ss >> w) out += (out.empty() ? "" : " ") + w;
      return out;
    };
    if (trim(line).empty()) continue;
    if (eq == std::string::npos) throw Error(path, no, "expected 'key = value'");
    std::string k = trim(line.substr(0, eq)), v = trim(line.substr(eq + 1));
    if (k.empty() || v.empty()) throw Error(path, no, "expected 'key = value'");
    t.kv[k] = {v, no};
  }
  return t;
}

std::string default_template(const std::string& name, const std::string& mag) {
  if (name.rfind("fira_", 0) != 0) return "";
  size_t sep = name.find("__");
  if (sep == std::string::npos || sep <= 5) return "";
  const std::string rel = "templates/" + name.substr(5, sep - 5) + ".tpl";
  // the nearest templates/ above the cell's folder (a repository's build/<lib>/<cell>/), else the working folder
  std::error_code ec;
  fs::path d = fs::absolute(fs::path(mag), ec).parent_path();
  for (; !d.empty(); d = d.parent_path()) {
    if (fs::is_regular_file(d / rel, ec)) return (d / rel).string();
    if (d == d.parent_path()) break;
  }
  return rel;
}

namespace {

bool ends_with(const std::string& s, const std::string& t) {
  return s.size() >= t.size() && s.compare(s.size() - t.size(), t.size(), t) == 0;
}

// the cell file of a cell folder: <prefix>__<folder>.mag or <folder>.mag ("" if none)
std::string cell_file(const fs::path& dir) {
  const std::string base = dir.filename().string();
  std::vector<std::string> hits;
  std::error_code ec;
  for (const auto& e : fs::directory_iterator(dir, ec)) {
    const std::string f = e.path().filename().string();
    if (e.is_regular_file() && (f == base + ".mag" || ends_with(f, "__" + base + ".mag"))) hits.push_back(e.path().string());
  }
  std::sort(hits.begin(), hits.end());
  if (hits.size() > 1) throw Error(dir.string(), 0, "more than one cell file for '" + base + "': " + hits[0] + ", " + hits[1]);
  return hits.empty() ? "" : hits[0];
}

std::string short_name(const std::string& path) {
  std::string n = fs::path(path).stem().string();
  size_t sep = n.find("__");
  return sep == std::string::npos ? n : n.substr(sep + 2);
}

}  // namespace

std::vector<std::string> find_cells(const std::string& folder, const std::string& cell) {
  fs::path dir(folder);
  std::error_code ec;
  if (!fs::is_directory(dir, ec)) throw Error(folder, 0, "not a folder");
  while (dir.filename().empty() && dir.has_parent_path() && dir != dir.parent_path()) dir = dir.parent_path();  // "a/b/"
  std::vector<std::string> out;
  std::string own = cell_file(dir);
  if (!own.empty()) {
    out.push_back(own);
  } else {
    std::vector<fs::path> entries;
    for (const auto& e : fs::directory_iterator(dir, ec)) entries.push_back(e.path());
    std::sort(entries.begin(), entries.end());
    for (const auto& p : entries)
      if (fs::is_directory(p, ec)) {
        std::string f = cell_file(p);
        if (!f.empty()) out.push_back(f);
      }
    if (out.empty())
      for (const auto& p : entries)
        if (fs::is_regular_file(p, ec) && p.extension() == ".mag" && magic::read(p.string()).property("FIXED_BBOX"))
          out.push_back(p.string());
  }
  if (out.empty()) throw Error(folder, 0, "no cells here (no <cell>/<prefix>__<cell>.mag, no .mag with FIXED_BBOX)");
  if (cell.empty()) return out;
  for (const auto& f : out)
    if (short_name(f) == cell || fs::path(f).stem().string() == cell) return {f};
  throw Error(folder, 0, "no cell '" + cell + "' here (" + std::to_string(out.size()) + " cells, first " + short_name(out[0]) + ")");
}

}  // namespace fira::views
