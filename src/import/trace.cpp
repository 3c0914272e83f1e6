// The rules the importer uses, checked against their trace in the sky130A tech file: the bit of
// tests/rules/check_trace.py that an import needs (statement found once in its place, value equal).
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

#include "fira/error.h"
#include "fira/import.h"
#include "rules/rules.h"

namespace fira::import {
namespace {

struct Stmt {
  std::string text, section, style, block;
  int line;
};

std::string norm(const std::string& s) {
  std::istringstream in(s);
  std::string w, out;
  while (in >> w) out += (out.empty() ? "" : " ") + w;
  return out;
}

std::vector<Stmt> read_tech(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error(path, 0, "cannot open the tech file to check rule traces (set PDK_ROOT or --tech)");
  std::vector<std::string> raw;
  for (std::string l; std::getline(in, l);) raw.push_back(l);
  std::vector<Stmt> out;
  std::string section, style, block;
  bool in_section = false;
  for (size_t i = 0; i < raw.size();) {
    int start = int(i) + 1;
    std::string line = raw[i++];
    size_t b = line.find_first_not_of(" \t");
    if (b != std::string::npos && line[b] == '#') continue;
    std::string text = line;
    for (size_t e; i < raw.size() && (e = text.find_last_not_of(" \t\r")) != std::string::npos && text[e] == '\\';) {
      text.erase(e);
      text += " " + raw[i++];
    }
    text = norm(text);
    if (text.empty()) continue;
    std::string first = text.substr(0, text.find(' '));
    if (!in_section) {
      if (text.find(' ') == std::string::npos) in_section = true, section = text, style.clear(), block.clear();
      continue;
    }
    if (text == "end") {
      in_section = false;
      continue;
    }
    if ((section == "cifoutput" || section == "cifinput" || section == "drc" || section == "extract") &&
        first == "style") {
      std::istringstream ss(text);
      ss >> first >> style;
      block.clear();
      continue;
    }
    if (section == "cifoutput" && (first == "layer" || first == "templayer")) {
      std::istringstream ss(text);
      ss >> first >> block;
    }
    out.push_back({text, section, style, block, start});
  }
  return out;
}

std::vector<std::string> tokens(const std::string& t) {  // a quoted message stays one token
  std::vector<std::string> out;
  for (size_t i = 0; i < t.size();) {
    if (t[i] == ' ') { ++i; continue; }
    size_t j = t[i] == '"' ? t.find('"', i + 1) : t.find(' ', i);
    j = j == std::string::npos ? t.size() : j + (t[i] == '"');
    out.push_back(t.substr(i, j - i));
    i = j;
  }
  return out;
}

int count_lines(const std::string& path) {
  std::ifstream in(path);
  int n = 0;
  for (std::string l; std::getline(in, l);) ++n;
  return n;
}

}  // namespace

const std::vector<std::string>& rules_used() {
  static const std::vector<std::string> r = {"cif.grid", "poly.1a", "diff/tap.2", "diff/tap.2@sc"};
  return r;
}

void check_trace(const std::string& table, const std::string& tech, const std::vector<std::string>& names) {
  rules::Table t = rules::Table::load(table);
  std::vector<Stmt> stmts;
  bool loaded = false;
  for (const auto& name : names) {
    if (!t.has_rule(name))
      throw Error(table, count_lines(table), name + ": rule needed by fira import is missing from the table (end of table)");
    const rules::Rule& r = t.rule(name);
    if (!loaded) stmts = read_tech(tech), loaded = true;
    auto fail = [&](const std::string& why) { throw Error(table, r.line, r.key + ": " + why); };
    std::string place = r.place;
    int index = -1;
    if (size_t h = place.find('#'); h != std::string::npos) index = std::atoi(place.c_str() + h + 1), place.resize(h);
    std::string style, block;
    if (place != "drc") {
      if (place.rfind("cif:", 0) != 0) fail("unknown place '" + r.place + "'");
      style = place.substr(4);
      if (size_t s = style.find('/'); s != std::string::npos) block = style.substr(s + 1), style.resize(s);
    }
    const std::string want = norm(r.statement);
    const Stmt* hit = nullptr;
    int n = 0;
    for (const auto& s : stmts) {
      bool in_place = place == "drc" ? s.section == "drc"
                                     : s.section == "cifoutput" && s.style == style && s.block == block;
      if (in_place && s.text == want) hit = &s, ++n;
    }
    if (n != 1) fail("statement found " + std::to_string(n) + " times in " + r.place + " of " + tech);
    std::vector<std::string> tk = tokens(hit->text);
    static const std::map<std::string, int> kIndex = {{"width", 2}, {"spacing", 3}, {"surround", 3}, {"overhang", 3},
                                                      {"extend", 3}, {"edge4way", 3}, {"area", 2}, {"gridlimit", 1}};
    if (index < 0) {
      auto it = kIndex.find(tk[0]);
      if (it == kIndex.end()) fail("no value rule for a '" + tk[0] + "' statement");
      index = it->second;
    }
    if (size_t(index) >= tk.size()) fail("statement has no token #" + std::to_string(index));
    char* end = nullptr;
    long long nm = std::strtoll(tk[size_t(index)].c_str(), &end, 10);
    if (*end) fail("token #" + std::to_string(index) + " '" + tk[size_t(index)] + "' is not an integer");
    double scale = r.unit == rules::Unit::um2 ? 1e6 : 1e3;
    if (std::llround(r.value * scale) != nm)
      fail("value " + r.value_text + " does not match its trace: " + tech + ":" + std::to_string(hit->line) + " holds " +
           std::to_string(nm) + (r.unit == rules::Unit::um2 ? " nm^2" : " nm"));
  }
}

}  // namespace fira::import
