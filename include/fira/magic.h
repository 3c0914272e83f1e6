// fira Magic .mag reader and writer.
// A Layout keeps a cell as written: coordinates in the file's units (see scale()), paint sections in
// file order, labels with their ports, subcell uses with transforms, and properties. write() gives
// back the same layout (for files Magic wrote: the same text). Every element remembers its line.
#pragma once
#include <optional>
#include <string>
#include <vector>

#include "fira/geom.h"

namespace fira::magic {

using geom::Coord;
using geom::Rect;

struct Paint {
  Rect box;
  int line = 0;
};
// "tri xbot ybot xtop ytop dir": a right triangle filling the corner named by dir (non-Manhattan)
struct Tri {
  Rect box;
  std::string dir;
  int line = 0;
};
struct Section {  // "<< name >>" with its rect and tri lines
  std::string layer;
  std::vector<Paint> rects;
  std::vector<Tri> tris;
  int line = 0;
};

struct Port {  // "port N dirs [class [use]]"
  int index = 0;
  std::string dirs;                 // e.g. nsew
  std::vector<std::string> extra;  // class, use (as written)
};

struct Label {
  enum Kind { kRlabel, kFlabel } kind = kRlabel;
  std::string layer;
  bool sticky = false;  // the "s" flag
  Rect box;
  int just = 0;  // text position
  // flabel only
  std::string font;
  int size = 0, rotate = 0, xoff = 0, yoff = 0;
  std::string text;
  std::optional<Port> port;
  int line = 0;
};

struct Transform {  // x' = a x + b y + c ; y' = d x + e y + f
  Coord a = 1, b = 0, c = 0, d = 0, e = 1, f = 0;
  Rect apply(const Rect& r) const;
  std::pair<Coord, Coord> apply(Coord x, Coord y) const { return {a * x + b * y + c, d * x + e * y + f}; }
  Transform then(const Transform& outer) const;  // this first, then outer
  bool operator==(const Transform& o) const {
    return a == o.a && b == o.b && c == o.c && d == o.d && e == o.e && f == o.f;
  }
};

struct Array {  // "array xlo xhi xsep ylo yhi ysep"
  int xlo = 0, xhi = 0, xsep = 0, ylo = 0, yhi = 0, ysep = 0;
};

struct Use {
  std::string cell, id, path;  // path may be empty
  bool locked = false;         // id written with a leading '*'
  std::optional<std::string> timestamp;
  std::optional<Array> array;
  Transform transform;
  Rect box;
  int line = 0;
};

struct Property {  // "string KEY VALUE": value is the rest of the line, kept verbatim
  std::string type = "string", key, value;
  int line = 0;
};

struct Layout {
  std::string name;  // cell name (file base name without .mag)
  std::string file;  // where it was read from
  std::string tech;
  bool has_magscale = false;
  int scale_num = 1, scale_den = 1;  // "magscale num den"
  std::string timestamp = "0";
  std::vector<Use> uses;
  std::vector<Section> sections;
  std::vector<Label> labels;
  std::vector<Property> properties;

  // size of one file unit in nm (sky130A: lambda 10 nm; magscale 1 2 gives 5 nm)
  double unit_nm(double lambda_nm = 10.0) const { return lambda_nm * scale_num / scale_den; }
  const Section* section(const std::string& layer) const;
  const Property* property(const std::string& key) const;
  // all paint as geometry, per layer (tris are not included)
  geom::LayerMap layer_map() const;
};

// Read a .mag file. Throws fira::Error naming file, line and what was expected.
Layout read(const std::string& path);
// Parse .mag text (name is used in error messages and as the cell name).
Layout parse(const std::string& text, const std::string& name);
// Magic's text for a layout.
std::string format(const Layout& l);
// Write to path through a temporary name, renamed on success. Throws fira::Error on failure.
void write(const Layout& l, const std::string& path);

// Semantic equality: header, uses, per-layer paint geometry, labels and properties. Returns ""
// when equal, else a one-line description of the first difference.
std::string compare(const Layout& a, const Layout& b);

// Flatten a cell with its subcells into one layer map in internal units of scale 1/target_den
// lambda (2: 5 nm). find(cell, path) returns the .mag path of a subcell. Tris are skipped.
struct Flat {
  geom::LayerMap paint;
  std::vector<Label> labels;  // boxes transformed to the top cell
  // parallel to labels: "" for the top cell's own labels, else the use path ("id/", "id[i,j]/inner/")
  std::vector<std::string> label_paths;
};
using Resolver = std::string (*)(const std::string& cell, const std::string& use_path, const std::string& parent_file);
Flat flatten(const Layout& top, int target_den = 2, Resolver find = nullptr);
// default resolver: $PDKPATH expanded from $PDK_ROOT/sky130A, else the parent's folder
std::string default_resolver(const std::string& cell, const std::string& use_path, const std::string& parent_file);

}  // namespace fira::magic
