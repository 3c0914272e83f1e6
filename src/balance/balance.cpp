// Clock-output balance: extraction by Magic, one spot simulation by fira char, driver widths.
#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>

#include "fira/balance.h"
#include "fira/char.h"
#include "fira/error.h"

namespace fira::balance {
namespace fs = std::filesystem;

static int drive_of(const std::string& cell) {
  std::smatch m;
  static const std::regex re(".*_x([0-9]+)$");
  return std::regex_match(cell, m, re) ? std::max(1, std::stoi(m[1])) : 1;
}

static const ch::ArcSpec* clock_arc(const ch::Family& f) {
  for (const auto& a : f.arcs)
    if (a.kind == ch::Kind::Delay) return a.to == "GCLK" ? &a : nullptr;
  return nullptr;
}

bool applies(const std::string& cell, const Options& o) {
  auto fams = ch::read_families(o.families);
  for (const auto& [n, f] : fams)
    for (const auto& c : f.cells)
      if (c == cell) return clock_arc(f) != nullptr;
  return false;
}

Measure measure(const std::string& mag, const std::string& cell, const Options& o, const std::string& workdir) {
  const char* pdk = std::getenv("PDK_ROOT");
  if (!pdk) throw Error(mag, 0, "PDK_ROOT is not set (Magic needs sky130A.magicrc to extract)");
  std::string top = "fira_" + o.lib + "__" + cell;
  fs::path w = fs::absolute(workdir);
  std::error_code ec;
  fs::remove_all(w, ec);
  fs::create_directories(w / "rc");
  fs::copy_file(mag, w / (top + ".mag"), fs::copy_options::overwrite_existing);
  fs::path tcl = fs::absolute("signoff/extract_rc.tcl");
  if (!fs::exists(tcl)) throw Error(tcl.string(), 0, "missing (run fira from the repository's top folder)");
  std::string cmd = "cd '" + (w / "rc").string() + "' && FIRA_TOP=" + top + " magic -dnull -noconsole -rcfile '" +
                    std::string(pdk) + "/sky130A/libs.tech/magic/sky130A.magicrc' '" + tcl.string() +
                    "' </dev/null >extract.log 2>&1";
  int rc = std::system(cmd.c_str());
  fs::path net = w / "rc" / (top + ".rc.spice");
  if (!fs::exists(net) || fs::file_size(net) == 0)
    throw Error(mag, 0, "cell " + cell + ": Magic wrote no extracted netlist for the balance (exit " +
                            std::to_string(rc) + ", see " + (w / "rc" / "extract.log").string() + ")");
  auto fams = ch::read_families(o.families);
  const ch::Family& f = ch::family_of(fams, cell);
  const ch::ArcSpec* arc = clock_arc(f);
  if (!arc) throw Error("cell " + cell + " has no clock output to balance");
  ch::Job job;
  job.cell = cell, job.lib = o.lib, job.corner = o.corner, job.netlist = net.string();
  job.spot_slew = o.slew_ns, job.spot_load = o.load_pf * drive_of(cell);
  ch::CellResult r = ch::characterize(job, f, nullptr);
  if (r.arcs.empty() || r.arcs[0].cell_rise.empty() || r.arcs[0].cell_fall.empty())
    throw Error("cell " + cell + ": the clock arc gave no rise and fall");
  Measure m;
  m.from = r.arcs[0].from, m.to = r.arcs[0].to;
  m.rise = r.arcs[0].cell_rise.v[0], m.fall = r.arcs[0].cell_fall.v[0];
  m.load_pf = job.spot_load;
  return m;
}

Driver driver(const symbolic::Cell& c, const std::string& pin, char row) {
  std::string net;
  for (const auto& p : c.pins)
    if (p.name == pin) net = p.net;
  if (net.empty()) throw Error("cell " + c.name + " has no pin " + pin);
  Driver d;
  d.row = row;
  for (size_t i = 0; i < c.devices.size(); ++i) {
    const auto& dev = c.devices[i];
    if (dev.row != row || (dev.sd1 != net && dev.sd2 != net)) continue;
    d.devices.push_back(i);
    d.width += dev.w();
    d.fingers += static_cast<int>(dev.fingers.size());
  }
  if (d.devices.empty())
    throw Error("cell " + c.name + ": no " + std::string(row == 'p' ? "pull-up" : "pull-down") + " drives " + pin);
  return d;
}

void set_width(symbolic::Cell& c, const Driver& d, symbolic::Nm total, symbolic::Nm min_w) {
  const symbolic::Nm grid = 5;
  symbolic::Nm per = std::max(min_w, (total / d.fingers + grid / 2) / grid * grid);
  for (size_t i : d.devices)
    for (auto& f : c.devices[i].fingers) f.w = per;
}

void remove_fingers(symbolic::Cell& c, const Driver& d, int n) {
  if (n >= d.fingers) throw Error("cell " + c.name + ": cannot remove " + std::to_string(n) + " of " +
                                  std::to_string(d.fingers) + " fingers of the output driver");
  for (int k = 0; k < n; ++k) {
    // from the device with the most fingers, its last finger
    size_t best = d.devices[0];
    for (size_t i : d.devices)
      if (c.devices[i].fingers.size() > c.devices[best].fingers.size()) best = i;
    auto& fs_ = c.devices[best].fingers;
    if (fs_.size() == 1)
      throw Error("cell " + c.name + ": removing a whole device is not supported; shrink a multi-finger driver");
    fs_.pop_back();
  }
}

}  // namespace fira::balance
