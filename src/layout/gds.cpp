// GDS through Magic in batch: copy the .mag under its top-cell name into a scratch folder, load it,
// `gds write`, move the result into place. Magic's exit status is not trusted: the file must exist.
#include <cstdlib>
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <vector>
#include <iterator>
#include <filesystem>
#include <fstream>
#include <unistd.h>

#include "fira/error.h"
#include "fira/layout.h"

namespace fira::layout {

void write_gds(const std::string& mag, const std::string& top, const std::string& gds) {
  namespace fs = std::filesystem;
  const char* pdk = std::getenv("PDK_ROOT");
  if (!pdk) throw Error(gds, 0, "PDK_ROOT is not set (Magic needs sky130A.magicrc to write GDS)");
  fs::path dir = fs::temp_directory_path() / ("fira_gds_" + std::to_string(::getpid()) + "_" + top);
  std::error_code ec;
  fs::remove_all(dir, ec);
  fs::create_directories(dir);
  fs::copy_file(mag, dir / (top + ".mag"), fs::copy_options::overwrite_existing);
  {
    std::ofstream s(dir / "gds.tcl");
    s << "load " << top << "\ngds write " << top << "\nputs \"FIRA gds done\"\nquit -noprompt\n";
  }
  std::string cmd = "cd '" + dir.string() + "' && magic -dnull -noconsole -rcfile '" + std::string(pdk) +
                    "/sky130A/libs.tech/magic/sky130A.magicrc' gds.tcl </dev/null >magic.log 2>&1";
  int rc = std::system(cmd.c_str());
  fs::path out = dir / (top + ".gds");
  if (!fs::exists(out) || fs::file_size(out) == 0) {
    std::string log;
    std::ifstream in(dir / "magic.log");
    std::getline(in, log, '\0');
    fs::remove_all(dir, ec);
    throw Error(gds, 0, "Magic wrote no GDS (exit " + std::to_string(rc) + "): " + log.substr(0, 400));
  }
  fs::path tmp = gds + ".tmp";
  fs::copy_file(out, tmp, fs::copy_options::overwrite_existing);
  fs::rename(tmp, gds);
  fs::remove_all(dir, ec);
}

geom::Region read_gds_layer(const std::string& gds, int layer, int datatype) {
  std::ifstream in(gds, std::ios::binary);
  if (!in) throw Error(gds, 0, "cannot read the GDS");
  std::vector<unsigned char> b((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
  auto u16 = [&](size_t i) { return unsigned(b[i]) << 8 | b[i + 1]; };
  auto i16 = [&](size_t i) { return int(int16_t(u16(i))); };
  auto i32 = [&](size_t i) { return int32_t(uint32_t(u16(i)) << 16 | u16(i + 2)); };
  auto real8 = [&](size_t i) {  // excess-64 base-16 floating point
    int e = (b[i] & 0x7f) - 64;
    double m = 0;
    for (int k = 1; k < 8; ++k) m = m * 256 + b[i + size_t(k)];
    m /= std::pow(2.0, 56);
    double v = m * std::pow(16.0, e);
    return (b[i] & 0x80) ? -v : v;
  };
  double nm_per_db = 1;
  geom::Region out;
  bool boundary = false;
  int l = -1, d = -1;
  std::vector<std::pair<long, long>> xy;
  for (size_t i = 0; i + 4 <= b.size();) {
    size_t len = u16(i);
    if (len < 4 || i + len > b.size()) break;
    unsigned type = b[i + 2];
    size_t p = i + 4;
    if (type == 0x03 && len >= 20) nm_per_db = real8(p + 8) * 1e9;  // UNITS: user, metres per db unit
    else if (type == 0x08) boundary = true, l = d = -1, xy.clear();
    else if (type == 0x0d && boundary) l = i16(p);
    else if (type == 0x0e && boundary) d = i16(p);
    else if (type == 0x10 && boundary)
      for (size_t q = p; q + 8 <= i + len; q += 8)
        xy.push_back({std::lround(i32(q) * nm_per_db), std::lround(i32(q + 4) * nm_per_db)});
    else if (type == 0x11 && boundary) {
      if (l == layer && d == datatype && xy.size() >= 4) {
        // Manhattan polygon: as a union of rectangles by scanline over its x edges (even-odd)
        std::vector<long> ys;
        for (auto& pt : xy) ys.push_back(pt.second);
        std::sort(ys.begin(), ys.end());
        ys.erase(std::unique(ys.begin(), ys.end()), ys.end());
        for (size_t k = 0; k + 1 < ys.size(); ++k) {
          long ym = (ys[k] + ys[k + 1]) / 2;
          std::vector<long> xs;
          for (size_t e = 0; e + 1 < xy.size(); ++e) {
            auto [x0, y0] = xy[e];
            auto [x1, y1] = xy[e + 1];
            if (x0 == x1 && std::min(y0, y1) <= ym && ym < std::max(y0, y1)) xs.push_back(x0);
          }
          std::sort(xs.begin(), xs.end());
          for (size_t e = 0; e + 1 < xs.size(); e += 2)
            out.add(geom::Rect(geom::Coord(xs[e]), geom::Coord(ys[k]), geom::Coord(xs[e + 1]), geom::Coord(ys[k + 1])));
        }
      }
      boundary = false;
    }
    i += len;
  }
  return out;
}

bool has_gap_below(const geom::Region& r, long space) {
  const geom::Coord h = geom::Coord((space - 1) / 2);
  return r.bloated(h).shrunk(h).area() != r.area();
}

}  // namespace fira::layout
