// .mag writer: Magic's order (header, paint, uses, labels, properties, end), atomic file write.
#include "fira/io.h"
#include <cerrno>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <sstream>
#include <unistd.h>

#include "fira/error.h"
#include "fira/magic.h"

namespace fira::magic {
namespace {

void box(std::ostream& o, const Rect& r) { o << r.x0 << ' ' << r.y0 << ' ' << r.x1 << ' ' << r.y1; }

}  // namespace

std::string format(const Layout& L) {
  std::ostringstream o;
  o << "magic\n";
  if (!L.tech.empty()) o << "tech " << L.tech << '\n';
  if (L.has_magscale) o << "magscale " << L.scale_num << ' ' << L.scale_den << '\n';
  o << "timestamp " << L.timestamp << '\n';
  for (const auto& s : L.sections) {
    o << "<< " << s.layer << " >>\n";
    for (const auto& r : s.rects) o << "rect ", box(o, r.box), o << '\n';
    for (const auto& t : s.tris) o << "tri ", box(o, t.box), o << ' ' << t.dir << '\n';
  }
  for (const auto& u : L.uses) {
    o << "use " << u.cell << ' ' << (u.locked ? '*' : ' ') << u.id;
    if (!u.path.empty()) o << ' ' << u.path;
    o << '\n';
    if (u.array) {
      const auto& a = *u.array;
      o << "array " << a.xlo << ' ' << a.xhi << ' ' << a.xsep << ' ' << a.ylo << ' ' << a.yhi << ' ' << a.ysep << '\n';
    }
    if (u.timestamp) o << "timestamp " << *u.timestamp << '\n';
    const auto& t = u.transform;
    o << "transform " << t.a << ' ' << t.b << ' ' << t.c << ' ' << t.d << ' ' << t.e << ' ' << t.f << '\n';
    o << "box ", box(o, u.box), o << '\n';
  }
  if (!L.labels.empty()) {
    o << "<< labels >>\n";
    for (const auto& l : L.labels) {
      o << (l.kind == Label::kFlabel ? "flabel " : "rlabel ") << l.layer << ' ' << (l.sticky ? "s " : "");
      box(o, l.box);
      o << ' ' << l.just;
      if (l.kind == Label::kFlabel)
        o << ' ' << l.font << ' ' << l.size << ' ' << l.rotate << ' ' << l.xoff << ' ' << l.yoff;
      o << ' ' << l.text << '\n';
      if (l.port) {
        o << "port " << l.port->index << ' ' << l.port->dirs;
        for (const auto& e : l.port->extra) o << ' ' << e;
        o << '\n';
      }
    }
  }
  if (!L.properties.empty()) {
    o << "<< properties >>\n";
    for (const auto& p : L.properties) {
      o << p.type << ' ' << p.key;
      if (!p.value.empty()) o << ' ' << p.value;
      o << '\n';
    }
  }
  o << "<< end >>\n";
  return o.str();
}

void write(const Layout& L, const std::string& path) {
  const std::string text = format(L);
  fira::write_atomic(path, text);
}

}  // namespace fira::magic
