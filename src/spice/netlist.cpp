// Corners, the model library, and subcircuit ports of a SPICE file.
#include <algorithm>
#include <functional>
#include <map>
#include <cctype>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

#include "fira/error.h"
#include "fira/spice.h"

namespace fira::spice {

Corner parse_corner(const std::string& name) {
  static const std::regex re("(tt|ss|ff|sf|fs)_(n?)([0-9]+)C_([0-9])v([0-9]+)");
  std::smatch m;
  if (!std::regex_match(name, m, re)) throw Error("corner '" + name + "' is not of the form tt_025C_1v80");
  Corner c;
  c.name = name;
  c.process = m[1];
  c.temp = std::stod(m[3]) * (m[2].length() ? -1 : 1);
  c.vdd = std::stod(m[4].str() + "." + m[5].str());
  return c;
}

std::string model_library() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw Error("PDK_ROOT is not set: the sky130A models cannot be found");
  std::string p = std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice";
  std::ifstream f(p);
  if (!f) throw Error(p, 0, "cannot read the model library");
  return p;
}

static std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

SubcktPorts read_subckt(const std::string& path, const std::string& name) {
  std::ifstream f(path);
  if (!f) throw Error(path, 0, "cannot read the netlist");
  // join continuation lines, keeping the first line number of each
  std::vector<std::pair<int, std::string>> lines;
  std::string raw;
  int n = 0;
  while (std::getline(f, raw)) {
    ++n;
    if (!raw.empty() && raw.back() == '\r') raw.pop_back();
    if (!raw.empty() && raw[0] == '+' && !lines.empty()) lines.back().second += " " + raw.substr(1);
    else lines.emplace_back(n, raw);
  }
  SubcktPorts out;
  bool in = false;
  std::set<std::string> nodes;
  int start = 0;
  for (const auto& [ln, text] : lines) {
    std::istringstream is(text);
    std::vector<std::string> tok;
    for (std::string t; is >> t;) tok.push_back(t);
    if (tok.empty() || tok[0][0] == '*') continue;
    std::string k = lower(tok[0]);
    if (!in) {
      if (k == ".subckt" && tok.size() > 1 && tok[1] == name) {
        in = true;
        start = ln;
        out.name = name;
        for (size_t i = 2; i < tok.size() && tok[i].find('=') == std::string::npos; ++i) out.ports.push_back(tok[i]);
      }
      continue;
    }
    if (k == ".ends") {
      std::set<std::string> ports(out.ports.begin(), out.ports.end());
      for (const auto& nd : nodes)
        if (!ports.count(nd) && nd != "0") out.internal_nodes.push_back(nd);
      return out;
    }
    char d = static_cast<char>(std::tolower(static_cast<unsigned char>(k[0])));
    size_t nn = 0;
    if (d == 'x') {
      // X name nodes... model params: nodes are the tokens before the first one containing '='
      // minus the last (the subcircuit or model name)
      size_t last = tok.size();
      for (size_t i = 1; i < tok.size(); ++i)
        if (tok[i].find('=') != std::string::npos) { last = i; break; }
      nn = last >= 2 ? last - 2 : 0;
    } else if (d == 'r' || d == 'c' || d == 'l') {
      nn = 2;
    } else if (d == 'm') {
      nn = 4;
    } else if (d == 'd') {
      nn = 2;
    } else {
      continue;
    }
    for (size_t i = 1; i <= nn && i < tok.size(); ++i) nodes.insert(tok[i]);
  }
  if (!in) throw Error(path, 0, "no subcircuit '" + name + "'");
  throw Error(path, start, "subcircuit '" + name + "' has no .ends");
}

std::string canonical(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw Error(path, 0, "cannot read the netlist");
  std::vector<std::string> lines;
  for (std::string raw; std::getline(f, raw);) {
    if (!raw.empty() && raw.back() == '\r') raw.pop_back();
    if (!raw.empty() && raw[0] == '+' && !lines.empty()) lines.back() += " " + raw.substr(1);
    else lines.push_back(raw);
  }
  std::string out;
  std::vector<std::pair<std::string, std::string>> body;  // (text after the name, whole line)
  bool in = false;
  for (const auto& l : lines) {
    std::string k = lower(l.substr(0, l.find_first_of(" \t")));
    if (!in) {
      out += l + "\n";
      in = k == ".subckt";
      continue;
    }
    if (k == ".ends") {
      std::sort(body.begin(), body.end());
      for (const auto& [key, line] : body) out += line + "\n";
      body.clear();
      out += l + "\n";
      in = false;
      continue;
    }
    if (l.empty() || l[0] == '*') continue;  // comments inside a subcircuit carry no meaning
    auto sp = l.find_first_of(" \t");
    body.push_back({sp == std::string::npos ? l : l.substr(sp), l});
  }
  if (in) throw Error(path, 0, "a subcircuit has no .ends");
  return out;
}

std::string dc_canonical(const std::string& path) {
  std::istringstream in(canonical(path));
  std::string out, line;
  std::vector<std::string> body;
  std::vector<std::string> ports;
  bool inside = false;
  auto flush = [&]() {
    // union-find over the resistors' nodes
    std::map<std::string, std::string> up;
    std::function<std::string(const std::string&)> find = [&](const std::string& x) -> std::string {
      auto it = up.find(x);
      if (it == up.end() || it->second == x) return x;
      return it->second = find(it->second);
    };
    std::set<std::string> portset(ports.begin(), ports.end());
    auto better = [&](const std::string& a, const std::string& b) {  // the name a set keeps
      bool pa = portset.count(a), pb = portset.count(b);
      if (pa != pb) return pa;
      return a < b;
    };
    for (const auto& l : body) {
      std::istringstream is(l);
      std::string name, a, b;
      is >> name >> a >> b;
      if (std::tolower(static_cast<unsigned char>(name[0])) != 'r') continue;
      std::string ra = find(a), rb = find(b);
      if (ra == rb) continue;
      if (better(ra, rb)) up[rb] = ra, up[ra] = ra;
      else up[ra] = rb, up[rb] = rb;
    }
    std::vector<std::pair<std::string, std::string>> keep;
    for (const auto& l : body) {
      std::istringstream is(l);
      std::vector<std::string> tok;
      for (std::string t; is >> t;) tok.push_back(t);
      char k = static_cast<char>(std::tolower(static_cast<unsigned char>(tok[0][0])));
      if (k == 'r' || k == 'c') continue;
      size_t nn = 0;
      if (k == 'x') {
        size_t last = tok.size();
        for (size_t i = 1; i < tok.size(); ++i)
          if (tok[i].find('=') != std::string::npos) { last = i; break; }
        nn = last >= 2 ? last - 2 : 0;
      } else if (k == 'm') {
        nn = 4;
      } else if (k == 'd') {
        nn = 2;
      }
      for (size_t i = 1; i <= nn && i < tok.size(); ++i) tok[i] = find(tok[i]);
      std::string rest;
      for (size_t i = 1; i < tok.size(); ++i) rest += " " + tok[i];
      keep.push_back({rest, tok[0]});
    }
    std::sort(keep.begin(), keep.end());
    for (const auto& [rest, name] : keep) out += name + rest + "\n";
    body.clear();
  };
  while (std::getline(in, line)) {
    std::string k = lower(line.substr(0, line.find_first_of(" \t")));
    if (!inside) {
      out += line + "\n";
      if (k == ".subckt") {
        inside = true;
        ports.clear();
        std::istringstream is(line);
        std::string t;
        is >> t >> t;
        while (is >> t && t.find('=') == std::string::npos) ports.push_back(t);
      }
      continue;
    }
    if (k == ".ends") {
      flush();
      out += line + "\n";
      inside = false;
      continue;
    }
    body.push_back(line);
  }
  return out;
}

}  // namespace fira::spice
