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

std::set<std::string> kit_devices(const std::string& text) {
  std::set<std::string> out;
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);) {
    if (line.empty() || (line[0] != 'X' && line[0] != 'x')) continue;
    std::istringstream is(line);
    for (std::string t; is >> t;)
      if (t.rfind("sky130_fd_pr__", 0) == 0) out.insert(t);
  }
  return out;
}

std::string model_section(const std::string& process, const std::set<std::string>& devices) {
  const std::string lib = model_library();
  const std::string dir = lib.substr(0, lib.rfind('/') + 1);
  const std::string full = ".lib \"" + lib + "\" " + process + "\n";
  std::ifstream f(lib);
  std::string text, line;
  bool in = false, found = false;
  std::vector<std::string> fets;  // the model files whose subcircuits are narrowed to the devices
  while (std::getline(f, line)) {
    std::istringstream is(line);
    std::string k, arg;
    is >> k >> arg;
    k = lower(k);
    if (!in) {
      if (k == ".lib" && arg == process) in = found = true;
      continue;
    }
    if (k == ".endl") break;
    if (k == ".param") text += line + "\n";
    if (k != ".include") continue;
    if (arg.rfind("continuous/parameters_", 0) == 0 || arg == "continuous/models_global.spice")
      text += ".include \"" + dir + arg + "\"\n";
    else if (arg == "continuous/models_fet.spice")
      fets.push_back(dir + arg);
    // the other model files (bjt, diodes, resistors, capacitors, the legacy discrete models) define no
    // device the cells use; a device not found among the fets takes the whole section instead
  }
  if (!found) throw Error(lib, 0, "no section '.lib " + process + "'");
  std::set<std::string> left = devices;
  for (const auto& path : fets) {
    std::ifstream m(path);
    std::string keep;
    bool copy = false, nested = false;
    std::string name;
    while (std::getline(m, line)) {
      std::istringstream is(line);
      std::string k, n;
      is >> k >> n;
      k = lower(k);
      if (!copy && k == ".subckt" && left.count(n)) copy = true, nested = false, name = n, keep.clear();
      if (!copy) continue;
      keep += line + "\n";
      if (!k.empty() && (k[0] == 'x')) nested = true;  // a device built of other subcircuits
      if (k == ".ends") {
        copy = false;
        if (nested) return full;
        text += keep;
        left.erase(name);
      }
    }
  }
  if (!left.empty()) return full;
  return "* the '" + process + "' section of " + lib + " with the subcircuits of the devices used only\n" + text;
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
      // resistors and capacitors are named by their place in that order
      int rc = 0;
      for (const auto& [key, line] : body) {
        char d = static_cast<char>(std::tolower(static_cast<unsigned char>(line[0])));
        out += (d == 'r' || d == 'c') ? line.substr(0, 1) + std::to_string(++rc) + key + "\n" : line + "\n";
      }
      body.clear();
      out += l + "\n";
      in = false;
      continue;
    }
    if (l.empty() || l[0] == '*') continue;  // comments inside a subcircuit carry no meaning
    std::istringstream is(l);
    std::vector<std::string> tok;
    for (std::string t; is >> t;) tok.push_back(t);
    if (tok.empty()) continue;
    char d = static_cast<char>(std::tolower(static_cast<unsigned char>(tok[0][0])));
    // Magic writes the two nodes of a resistor or a coupling capacitor in either order from run to run
    if ((d == 'r' || d == 'c') && tok.size() >= 4 && tok[2] < tok[1]) std::swap(tok[1], tok[2]);
    std::string key;
    for (size_t i = 1; i < tok.size(); ++i) key += " " + tok[i];
    body.push_back({key, tok[0] + key});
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
