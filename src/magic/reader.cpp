// .mag reader: a small state machine over lines.
#include <cerrno>
#include <cstring>
#include <fstream>
#include <sstream>

#include "fira/magic.h"
#include "lines.h"

namespace fira::magic {
namespace {

using detail::LineCursor;

enum class State { kHeader, kPaint, kLabels, kProperties, kUse };

// sections Magic may write that are not tech-file types
bool special_section(const std::string& s) {
  return s == "checkpaint" || s == "error_p" || s == "error_s" || s == "error_ps";
}

Rect read_box(const LineCursor& c, size_t first, const char* what) {
  Rect r(c.integer(first, "xbot"), c.integer(first + 1, "ybot"), c.integer(first + 2, "xtop"),
         c.integer(first + 3, "ytop"));
  if (r.x1 < r.x0 || r.y1 < r.y0)
    c.fail(std::string("malformed ") + what + ": expected xbot <= xtop and ybot <= ytop, found " + geom::to_string(r));
  return r;
}

void expect_count(const LineCursor& c, size_t lo, size_t hi, const char* form) {
  if (c.size() < lo || c.size() > hi)
    c.fail(std::string("malformed line, expected '") + form + "', found '" + std::string(c.line()) + "'");
}

Label read_label(const LineCursor& c) {
  Label l;
  l.line = c.number();
  bool f = c.tok(0) == "flabel";
  l.kind = f ? Label::kFlabel : Label::kRlabel;
  const char* form = f ? "flabel layer [s] xbot ybot xtop ytop just font size rotate xoff yoff text"
                       : "rlabel layer [s] xbot ybot xtop ytop just text";
  if (c.size() < 2) c.fail(std::string("malformed label, expected '") + form + "'");
  l.layer = c.tok(1);
  size_t i = 2;
  if (c.size() > 2 && c.tok(2) == "s") l.sticky = true, i = 3;
  size_t need = i + (f ? 11 : 6);  // fields, then the text
  if (c.size() < need) c.fail(std::string("malformed label, expected '") + form + "', found '" + std::string(c.line()) + "'");
  l.box = read_box(c, i, "label box");
  l.just = c.integer(i + 4, "label position");
  if (f) {
    l.font = c.tok(i + 5);
    l.size = c.integer(i + 6, "font size");
    l.rotate = c.integer(i + 7, "rotation");
    l.xoff = c.integer(i + 8, "x offset");
    l.yoff = c.integer(i + 9, "y offset");
  }
  l.text = c.rest(need - 1);
  return l;
}

}  // namespace

Layout parse(const std::string& text, const std::string& name) {
  LineCursor c(text, name);
  Layout L;
  L.file = name;
  {
    std::string base = name.substr(name.find_last_of('/') + 1);
    if (base.size() > 4 && base.compare(base.size() - 4, 4, ".mag") == 0) base.resize(base.size() - 4);
    L.name = base;
  }
  if (!c.next() || c.size() != 1 || c.tok(0) != "magic")
    throw Error(name, 1, "expected 'magic' as the first line (not a Magic .mag file?)");
  State st = State::kHeader;
  bool sky130 = false, ended = false;
  Section* sec = nullptr;
  Use* use = nullptr;
  while (!ended && c.next()) {
    if (c.size() == 0) continue;
    const std::string kw = c.tok(0);
    if (kw == "<<") {
      if (c.size() != 3 || c.tok(2) != ">>") c.fail("malformed section line, expected '<< name >>'");
      std::string s = c.tok(1);
      use = nullptr;
      if (s == "end") {
        ended = true;
      } else if (s == "labels") {
        st = State::kLabels;
      } else if (s == "properties") {
        st = State::kProperties;
      } else if (!sky130 || geom::is_sky130_type(s) || special_section(s)) {
        L.sections.push_back({s, {}, {}, c.number()});
        sec = &L.sections.back();
        st = State::kPaint;
      } else {
        c.fail("unknown section '<< " + s + " >>', expected a " + L.tech +
               " layer name, labels, properties or end");
      }
      continue;
    }
    if (kw == "use") {
      expect_count(c, 3, 4, "use cellname id [path]");
      L.uses.emplace_back();
      use = &L.uses.back();
      use->cell = c.tok(1);
      use->id = c.tok(2);
      if (!use->id.empty() && use->id[0] == '*') use->locked = true, use->id.erase(0, 1);
      if (c.size() == 4) use->path = c.tok(3);
      use->line = c.number();
      st = State::kUse;
      continue;
    }
    switch (st) {
      case State::kHeader:
        if (kw == "tech") {
          expect_count(c, 2, 2, "tech name");
          L.tech = c.tok(1);
          sky130 = L.tech.rfind("sky130", 0) == 0;
        } else if (kw == "magscale") {
          expect_count(c, 3, 3, "magscale num den");
          L.has_magscale = true;
          L.scale_num = c.integer(1, "magscale numerator");
          L.scale_den = c.integer(2, "magscale denominator");
          if (L.scale_num <= 0 || L.scale_den <= 0) c.fail("magscale must be positive");
        } else if (kw == "timestamp") {
          expect_count(c, 2, 2, "timestamp N");
          L.timestamp = c.tok(1);
        } else {
          c.fail("unexpected '" + kw + "' in the header, expected tech, magscale, timestamp, use or '<< layer >>'");
        }
        break;
      case State::kUse:
        if (kw == "timestamp") {
          expect_count(c, 2, 2, "timestamp N");
          use->timestamp = c.tok(1);
        } else if (kw == "transform") {
          expect_count(c, 7, 7, "transform a b c d e f");
          auto& t = use->transform;
          t = {c.integer(1, "a"), c.integer(2, "b"), c.integer(3, "c"),
               c.integer(4, "d"), c.integer(5, "e"), c.integer(6, "f")};
        } else if (kw == "box") {
          expect_count(c, 5, 5, "box xbot ybot xtop ytop");
          use->box = read_box(c, 1, "box");
        } else if (kw == "array") {
          expect_count(c, 7, 7, "array xlo xhi xsep ylo yhi ysep");
          use->array = Array{c.integer(1, "xlo"), c.integer(2, "xhi"), c.integer(3, "xsep"),
                             c.integer(4, "ylo"), c.integer(5, "yhi"), c.integer(6, "ysep")};
        } else {
          c.fail("unexpected '" + kw + "' after 'use', expected array, timestamp, transform or box");
        }
        break;
      case State::kPaint:
        if (kw == "rect") {
          expect_count(c, 5, 5, "rect xbot ybot xtop ytop");
          sec->rects.push_back({read_box(c, 1, "rect"), c.number()});
        } else if (kw == "tri") {
          expect_count(c, 6, 6, "tri xbot ybot xtop ytop dir");
          sec->tris.push_back({read_box(c, 1, "tri"), c.tok(5), c.number()});
        } else {
          c.fail("expected 'rect xbot ybot xtop ytop' in section '<< " + sec->layer + " >>', found '" + kw + "'");
        }
        break;
      case State::kLabels:
        if (kw == "rlabel" || kw == "flabel") {
          L.labels.push_back(read_label(c));
        } else if (kw == "port") {
          if (L.labels.empty() || L.labels.back().port)
            c.fail("'port' line without a label before it");
          expect_count(c, 3, 16, "port N dirs [class [use]]");
          Port p;
          p.index = c.integer(1, "port number");
          p.dirs = c.tok(2);
          for (size_t i = 3; i < c.size(); ++i) p.extra.push_back(c.tok(i));
          L.labels.back().port = p;
        } else {
          c.fail("expected rlabel, flabel or port in '<< labels >>', found '" + kw + "'");
        }
        break;
      case State::kProperties:
        if (c.size() < 2) c.fail("expected 'string KEY VALUE' in '<< properties >>'");
        {
          Property p;
          p.type = kw;
          p.key = c.tok(1);
          size_t after = c.tokens()[1].pos + c.tokens()[1].text.size();
          std::string_view ln = c.line();
          p.value = after < ln.size() ? std::string(ln.substr(after + 1)) : "";
          p.line = c.number();
          L.properties.push_back(std::move(p));
        }
        break;
    }
  }
  if (!ended) throw Error(name, c.number(), "unexpected end of file, expected '<< end >>' (truncated .mag?)");
  return L;
}

Layout read(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error(path, 0, std::string("cannot open .mag file: ") + std::strerror(errno));
  std::ostringstream ss;
  ss << in.rdbuf();
  if (in.bad()) throw Error(path, 0, "read error");
  return parse(ss.str(), path);
}

}  // namespace fira::magic
