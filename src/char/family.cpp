// char/families.txt reader.
#include <algorithm>
#include <fstream>
#include <set>
#include <sstream>

#include "fira/char.h"
#include "fira/error.h"

namespace fira::ch {
namespace {

std::vector<std::string> words(const std::string& s) {
  std::istringstream is(s);
  std::vector<std::string> w;
  for (std::string t; is >> t;) w.push_back(t);
  return w;
}
std::string trim(const std::string& s) {
  size_t a = s.find_first_not_of(" \t"), b = s.find_last_not_of(" \t");
  return a == std::string::npos ? "" : s.substr(a, b - a + 1);
}

struct Ctx {
  std::string file;
  int line;
  [[noreturn]] void fail(const std::string& m) const { throw Error(file, line, m); }
};

std::pair<std::string, char> assign(const Ctx& c, const std::string& w, const std::string& allowed) {
  auto eq = w.find('=');
  if (eq == std::string::npos || eq == 0 || eq + 2 != w.size() || allowed.find(w[eq + 1]) == std::string::npos)
    c.fail("'" + w + "' is not <pin>=<" + allowed + ">");
  return {w.substr(0, eq), w[eq + 1]};
}

std::vector<Step> sequence(const Ctx& c, const std::string& text) {
  std::vector<Step> seq;
  std::string rest = text;
  size_t pos = 0;
  while (true) {
    size_t bar = rest.find('|', pos);
    std::string part = rest.substr(pos, bar == std::string::npos ? std::string::npos : bar - pos);
    Step s;
    for (const auto& w : words(part)) s.set.push_back(assign(c, w, "01^v"));
    if (s.set.empty()) c.fail("empty step in sequence '" + trim(text) + "'");
    seq.push_back(s);
    if (bar == std::string::npos) break;
    pos = bar + 1;
  }
  return seq;
}

void check_pins(const Ctx& c, const Family& f, const std::vector<Step>& seq, bool first_sets_all) {
  std::set<std::string> in(f.inputs.begin(), f.inputs.end());
  for (const auto& s : seq)
    for (const auto& [p, v] : s.set)
      if (!in.count(p)) c.fail("'" + p + "' is not an input of family " + f.name);
  if (first_sets_all && !seq.empty()) {
    std::set<std::string> got;
    for (const auto& [p, v] : seq[0].set) {
      if (v != '0' && v != '1') c.fail("the first step must set levels (0/1), not edges");
      got.insert(p);
    }
    for (const auto& p : f.inputs)
      if (!got.count(p)) c.fail("the first step does not set input " + p);
  }
}

}  // namespace

std::map<std::string, Family> read_families(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error(path, 0, "cannot read the families file");
  std::map<std::string, Family> out;
  Family* f = nullptr;
  std::string raw;
  Ctx c{path, 0};
  while (std::getline(in, raw)) {
    ++c.line;
    std::string line = trim(raw);
    if (line.empty() || line[0] == '#') continue;
    auto w = words(line);
    const std::string& k = w[0];
    if (k == "family") {
      if (f) c.fail("family '" + w.at(1) + "' starts before 'end' of family " + f->name);
      if (w.size() != 2) c.fail("expected 'family <name>'");
      if (out.count(w[1])) c.fail("family '" + w[1] + "' defined twice");
      f = &out[w[1]];
      f->name = w[1];
      f->file = path;
      f->line = c.line;
      continue;
    }
    if (!f) c.fail("'" + k + "' outside a family block");
    auto tail = [&](size_t n) {  // the text after the first n words
      size_t p = 0;
      for (size_t i = 0; i < n; ++i) {
        p = line.find_first_not_of(" \t", p);
        p = line.find_first_of(" \t", p);
      }
      return p == std::string::npos ? std::string() : trim(line.substr(p));
    };
    if (k == "end") {
      if (f->cells.empty()) c.fail("family " + f->name + " has no cells");
      if (f->simulate && f->rest.empty() && !f->inputs.empty()) c.fail("family " + f->name + " has no rest state");
      f = nullptr;
    } else if (k == "cells") {
      f->cells.assign(w.begin() + 1, w.end());
    } else if (k == "inputs") {
      f->inputs.assign(w.begin() + 1, w.end());
    } else if (k == "outputs") {
      f->outputs.assign(w.begin() + 1, w.end());
    } else if (k == "clocks") {
      f->clocks.assign(w.begin() + 1, w.end());
    } else if (k == "order") {
      f->order.assign(w.begin() + 1, w.end());
      if (std::set<std::string>(f->order.begin(), f->order.end()) !=
          std::set<std::string>(f->inputs.begin(), f->inputs.end()))
        c.fail("'order' must name every input once");
    } else if (k == "rest") {
      f->rest = sequence(c, tail(1));
      check_pins(c, *f, f->rest, true);
    } else if (k == "forbid") {
      std::map<std::string, char> m;
      for (size_t i = 1; i < w.size(); ++i) m.insert(assign(c, w[i], "01"));
      f->forbid.push_back(m);
    } else if (k == "nosim") {
      f->simulate = false;
    } else if (k == "liberty") {
      f->cell_liberty.push_back(tail(1));
    } else if (k == "pin") {
      if (w.size() < 3) c.fail("expected 'pin <pin> <liberty text>'");
      f->pin_liberty[w[1]].push_back(tail(2));
    } else if (k == "delay" || k == "setup" || k == "hold" || k == "pulse" || k == "write") {
      ArcSpec a;
      a.line = c.line;
      auto colon = line.find(':');
      if (colon == std::string::npos) c.fail("expected ':' before the sequence");
      auto head = words(line.substr(0, colon));
      std::string body = line.substr(colon + 1);
      std::string exp;
      if (k != "delay" && k != "write") {
        auto semi = body.find(';');
        if (semi == std::string::npos) c.fail("expected '; <out>=<value>' after the sequence");
        exp = trim(body.substr(semi + 1));
        body = body.substr(0, semi);
        auto e = assign(c, exp == "" ? "?" : (exp.size() > 6 && exp.substr(exp.size() - 6) == "=pulse"
                                                  ? exp.substr(0, exp.size() - 5) + "p" : exp), "01p");
        a.expect.pin = e.first;
        a.expect.value = e.second;
        if (std::find(f->outputs.begin(), f->outputs.end(), e.first) == f->outputs.end())
          c.fail("'" + e.first + "' is not an output of family " + f->name);
      }
      a.seq = sequence(c, body);
      check_pins(c, *f, a.seq, true);
      if (k == "delay") {
        if (head.size() != 5) c.fail("expected 'delay <from> <to> <timing_type> <timing_sense> : <sequence>'");
        a.kind = Kind::Delay;
        a.from = head[1], a.to = head[2], a.type = head[3], a.sense = head[4];
        if (std::find(f->outputs.begin(), f->outputs.end(), a.to) == f->outputs.end())
          c.fail("'" + a.to + "' is not an output of family " + f->name);
        bool edge = false;
        for (const auto& s : a.seq)
          for (const auto& [p, v] : s.set) {
            if ((v == '^' || v == 'v') && p != a.from) c.fail("only " + a.from + " may have edges in a delay sequence");
            edge |= (v == '^' || v == 'v');
          }
        if (!edge) c.fail("the sequence has no edge of " + a.from);
      } else if (k == "setup" || k == "hold") {
        if (head.size() != 4) c.fail("expected '" + k + " <data> <ref> <timing_type> : <sequence> ; <out>=<v>'");
        a.kind = k == "setup" ? Kind::Setup : Kind::Hold;
        a.from = head[1], a.to = head[2], a.type = head[3];
        const auto& last = a.seq.back().set;
        int edges = 0;
        bool has_d = false, has_r = false;
        for (const auto& [p, v] : last) {
          if (v == '^' || v == 'v') ++edges;
          has_d |= p == a.from && (v == '^' || v == 'v');
          has_r |= p == a.to && (v == '^' || v == 'v');
        }
        if (edges != 2 || !has_d || !has_r) c.fail("the last step must hold exactly the edges of " + a.from + " and " + a.to);
      } else if (k == "pulse") {
        if (head.size() != 3 || (head[2] != "high" && head[2] != "low"))
          c.fail("expected 'pulse <pin> high|low : <sequence> ; <out>=<v>'");
        a.kind = Kind::Pulse;
        a.from = head[1], a.level = head[2];
        const auto& last = a.seq.back().set;
        if (last.size() != 1 || last[0].first != a.from || last[0].second != (a.level == "high" ? '^' : 'v'))
          c.fail("the last step must be " + a.from + (a.level == "high" ? "=^" : "=v") + " alone");
      } else {
        if (head.size() != 2) c.fail("expected 'write <label> : <sequence>'");
        a.kind = Kind::Write;
        a.level = head[1];
      }
      f->arcs.push_back(a);
    } else {
      c.fail("unknown keyword '" + k + "'");
    }
  }
  if (f) throw Error(path, c.line, "family " + f->name + " has no 'end'");
  return out;
}

const Family& family_of(const std::map<std::string, Family>& fams, const std::string& cell) {
  for (const auto& [n, f] : fams)
    for (const auto& c : f.cells)
      if (c == cell) return f;
  throw Error("no family in the families file names cell '" + cell + "'");
}

}  // namespace fira::ch
