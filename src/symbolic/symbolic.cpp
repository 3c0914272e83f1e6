// Symbolic cell: text writer and reader (format in FORMAT.md).
#include "fira/io.h"
#include <cctype>
#include <cerrno>
#include <climits>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <sstream>
#include <unistd.h>

#include "fira/error.h"
#include "fira/symbolic.h"

namespace fira::symbolic {

Nm Device::w() const {
  Nm s = 0;
  for (const auto& f : fingers) s += f.w;
  return s;
}

int Cell::finger_count() const {
  int n = 0;
  for (const auto& d : devices) n += int(d.fingers.size());
  return n;
}

std::string um(Nm v) {
  std::string s = v < 0 ? "-" : "";
  Nm a = v < 0 ? -v : v;
  s += std::to_string(a / 1000);
  if (Nm f = a % 1000) {
    char buf[8];
    std::snprintf(buf, sizeof buf, ".%03d", int(f));
    std::string t(buf);
    while (t.back() == '0') t.pop_back();
    s += t;
  }
  return s;
}

namespace {

std::string track(Nm t) { return t == kNoTrack ? "-" : std::to_string(t); }

}  // namespace

std::string format(const Cell& c) {
  std::ostringstream o;
  o << "# fira symbolic cell; format: src/symbolic/FORMAT.md\n";
  o << "symbolic " << c.format << "\n";
  o << "cell " << c.name << "\n";
  o << "source " << c.source << "\n";
  o << "library " << (c.library.empty() ? "-" : c.library) << "\n";
  o << "rules " << (c.rules.empty() ? "-" : c.rules) << "\n";
  o << "bbox " << um(c.x0) << ' ' << um(c.y0) << ' ' << um(c.x1) << ' ' << um(c.y1) << "\n";
  for (const auto& d : c.devices) {
    o << "device " << d.name << ' ' << d.model << " row " << d.row << " w " << um(d.w()) << " l " << um(d.l)
      << " nf " << d.fingers.size() << " g " << d.g << " sd " << d.sd1 << ' ' << d.sd2 << " b " << d.b << "\n";
    for (const auto& f : d.fingers)
      o << "finger " << f.name << " at " << um(f.x) << ' ' << um(f.y) << " w " << um(f.w) << " l " << um(f.l)
        << " dir " << f.dir << " s " << f.s << " d " << f.d << "\n";
  }
  for (const auto& i : c.islands) {
    o << "island " << i.row << ' ' << i.index << " :";
    for (const auto& s : i.seq) o << ' ' << s;
    o << "\n";
  }
  for (const auto& n : c.nets) {
    o << "net " << n.name << ' ' << (n.pin ? "pin" : "internal") << " :";
    for (const auto& t : n.terms) o << ' ' << t;
    o << "\n";
  }
  for (const auto& p : c.pins)
    for (const auto& s : p.shapes)
      o << "pin " << p.name << ' ' << p.index << ' ' << p.use << " net " << p.net << " layer " << s.layer << " rect "
        << um(s.x0) << ' ' << um(s.y0) << ' ' << um(s.x1) << ' ' << um(s.y1) << " track " << track(s.track_x) << ' '
        << track(s.track_y) << " off " << um(s.off_x) << ' ' << um(s.off_y) << "\n";
  o << "end\n";
  return o.str();
}

// ---- reader -----------------------------------------------------------------------------------
namespace {

struct Line {
  std::vector<std::string> t;
  size_t i = 0;
  const std::string& file;
  int no;
  [[noreturn]] void fail(const std::string& m) const { throw Error(file, no, m); }
  const std::string& word(const char* what) {
    if (i >= t.size()) fail(std::string("expected ") + what + ", found end of line");
    return t[i++];
  }
  void key(const char* k) {
    const std::string& w = word(k);
    if (w != k) fail(std::string("expected '") + k + "', found '" + w + "'");
  }
  Nm length(const char* what) {
    const std::string& w = word(what);
    size_t p = 0;
    bool neg = !w.empty() && w[0] == '-';
    if (neg) p = 1;
    Nm ip = 0, fp = 0;
    int fd = 0;
    size_t digits = 0;
    for (; p < w.size() && std::isdigit(static_cast<unsigned char>(w[p])); ++p, ++digits) ip = ip * 10 + (w[p] - '0');
    if (p < w.size() && w[p] == '.')
      for (++p; p < w.size() && std::isdigit(static_cast<unsigned char>(w[p])); ++p, ++digits) {
        if (++fd <= 3) fp = fp * 10 + (w[p] - '0');
        else if (w[p] != '0') fail(std::string(what) + " '" + w + "' is finer than 1 nm");
      }
    if (p != w.size() || digits == 0 || digits > 15) fail(std::string("expected ") + what + " in um, found '" + w + "'");
    for (; fd < 3; ++fd) fp *= 10;
    Nm v = ip * 1000 + fp;
    return neg ? -v : v;
  }
  Nm integer(const char* what) {
    const std::string& w = word(what);
    if (w == "-") return kNoTrack;
    char* end = nullptr;
    errno = 0;
    long long v = std::strtoll(w.c_str(), &end, 10);
    if (w.empty() || *end || errno || v > INT32_MAX || v < -INT32_MAX) fail(std::string("expected ") + what + ", found '" + w + "'");
    return Nm(v);
  }
  std::vector<std::string> after_colon() {
    key(":");
    std::vector<std::string> r(t.begin() + long(i), t.end());
    i = t.size();
    return r;
  }
  void done() const {
    if (i != t.size()) fail("unexpected '" + t[i] + "' at the end of the line");
  }
};

}  // namespace

Cell parse(const std::string& text, const std::string& file) {
  Cell c;
  std::istringstream in(text);
  std::string raw;
  int no = 0;
  bool header = false, ended = false;
  while (std::getline(in, raw)) {
    ++no;
    Line L{{}, 0, file, no};
    std::istringstream ls(raw);
    for (std::string w; ls >> w;) L.t.push_back(w);
    if (L.t.empty() || L.t[0][0] == '#') continue;
    if (ended) L.fail("text after 'end'");
    const std::string kw = L.word("keyword");
    if (!header) {
      if (kw != "symbolic") L.fail("expected 'symbolic 1' as the first line");
      c.format = int(L.integer("format version"));
      if (c.format != 1) L.fail("unsupported format version " + std::to_string(c.format));
      header = true;
    } else if (kw == "cell") c.name = L.word("cell name");
    else if (kw == "source") c.source = L.word("source");
    else if (kw == "library") c.library = L.word("library");
    else if (kw == "rules") c.rules = L.word("rules");
    else if (kw == "bbox") {
      c.x0 = L.length("x0"), c.y0 = L.length("y0"), c.x1 = L.length("x1"), c.y1 = L.length("y1");
    } else if (kw == "device") {
      Device d;
      d.name = L.word("device name");
      d.model = L.word("model");
      L.key("row"), d.row = L.word("row")[0];
      L.key("w"), L.length("w");
      L.key("l"), d.l = L.length("l");
      L.key("nf"), L.integer("finger count");
      L.key("g"), d.g = L.word("gate net");
      L.key("sd"), d.sd1 = L.word("net"), d.sd2 = L.word("net");
      L.key("b"), d.b = L.word("bulk net");
      c.devices.push_back(d);
    } else if (kw == "finger") {
      if (c.devices.empty()) L.fail("'finger' before any 'device'");
      Finger f;
      f.name = L.word("finger name");
      L.key("at"), f.x = L.length("x"), f.y = L.length("y");
      L.key("w"), f.w = L.length("w");
      L.key("l"), f.l = L.length("l");
      L.key("dir"), f.dir = L.word("dir")[0];
      L.key("s"), f.s = L.word("net");
      L.key("d"), f.d = L.word("net");
      c.devices.back().fingers.push_back(f);
    } else if (kw == "island") {
      Island is;
      is.row = L.word("row")[0];
      is.index = int(L.integer("island index"));
      is.seq = L.after_colon();
      c.islands.push_back(is);
    } else if (kw == "net") {
      Net n;
      n.name = L.word("net name");
      const std::string& k = L.word("pin or internal");
      if (k != "pin" && k != "internal") L.fail("expected 'pin' or 'internal', found '" + k + "'");
      n.pin = k == "pin";
      n.terms = L.after_colon();
      c.nets.push_back(n);
    } else if (kw == "pin") {
      std::string name = L.word("pin name");
      int index = int(L.integer("port index"));
      if (c.pins.empty() || c.pins.back().name != name || c.pins.back().index != index) {
        c.pins.push_back({name, index, "", "", {}});
      }
      Pin& p = c.pins.back();
      p.use = L.word("port use");
      L.key("net"), p.net = L.word("net");
      PinShape s;
      L.key("layer"), s.layer = L.word("layer");
      L.key("rect"), s.x0 = L.length("x0"), s.y0 = L.length("y0"), s.x1 = L.length("x1"), s.y1 = L.length("y1");
      L.key("track"), s.track_x = L.integer("track"), s.track_y = L.integer("track");
      L.key("off"), s.off_x = L.length("offset"), s.off_y = L.length("offset");
      p.shapes.push_back(s);
    } else if (kw == "end") ended = true;
    else L.fail("unknown keyword '" + kw + "'");
    L.done();
  }
  if (!header) throw Error(file, no, "empty file, expected 'symbolic 1'");
  if (!ended) throw Error(file, no, "unexpected end of file, expected 'end' (truncated?)");
  for (const auto& d : c.devices)
    if (d.fingers.empty()) throw Error(file, 0, "device " + d.name + " has no fingers");
  return c;
}

Cell read(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error(path, 0, std::string("cannot open symbolic cell: ") + std::strerror(errno));
  std::ostringstream ss;
  ss << in.rdbuf();
  return parse(ss.str(), path);
}

void write_text(const std::string& text, const std::string& path) {
  fira::write_atomic(path, text);
}

}  // namespace fira::symbolic
