// fira symbolic cell: what `fira import` extracts from a layout and `fira retarget` rebuilds from.
// Devices (logical transistors made of fingers), the diffusion order of each row, nets with their
// connections, and pins with layers, positions and tracks. Lengths are integer nanometres (the sky130
// grid is 5 nm); the text format (src/symbolic/FORMAT.md) writes them in um.
//
// Also here: a small device-level netlist (SPICE/CDL subcircuits, the symbolic cell's devices) and an
// isomorphism check of two netlists with pins fixed by name, used to compare an import with a hand CDL.
#pragma once
#include <climits>
#include <cstdint>
#include <map>
#include <string>
#include <vector>

namespace fira::symbolic {

using Nm = std::int64_t;  // nanometres
constexpr Nm kNoTrack = INT32_MIN;

struct Finger {  // one transistor: a gate rectangle crossed by diffusion
  std::string name;     // "<device>.<k>", k from 1 in position order
  Nm x = 0, y = 0;      // centre of the gate
  Nm w = 0, l = 0;
  char dir = 'v';       // 'v': poly runs vertically (diffusion left and right), 'h': horizontally
  std::string s, d;     // nets of the diffusion left/below (s) and right/above (d) of the gate
};

struct Device {  // a logical device: fingers in parallel (same model, L, gate, bulk and {s, d})
  std::string name;     // P1, P2, ... N1, ... by row and position of the first finger
  std::string model;    // pfet_01v8_hvt, nfet_01v8, ...
  char row = 'n';       // 'p' or 'n'
  Nm l = 0;
  std::string g, sd1, sd2, b;  // sd1 <= sd2 (names sorted)
  std::vector<Finger> fingers;
  Nm w() const;  // total width, the sum over fingers
};

struct Island {  // one unbroken piece of diffusion: nets and gates alternating along the row
  char row = 'n';
  int index = 0;                  // 1.. per row, left to right (bottom to top for rotated rows)
  std::vector<std::string> seq;   // net, finger, net, finger, ..., net; "|" where a chain branches
};

struct PinShape {
  std::string layer;              // Magic type (canonical: locali, metal1, nwell, ...)
  Nm x0 = 0, y0 = 0, x1 = 0, y1 = 0;
  Nm track_x = kNoTrack, track_y = kNoTrack;  // nearest track index on the layer's grid
  Nm off_x = 0, off_y = 0;        // label centre minus that track's position (0: on the track)
};

struct Pin {
  std::string name;
  int index = 0;                  // Magic port number
  std::string use;                // port class and use as written ("signal,input"), "-" if none
  std::string net;
  std::vector<PinShape> shapes;   // every label of the port
};

struct Net {
  std::string name;
  bool pin = false;
  std::vector<std::string> terms;  // "<device>.g", ".sd", ".b" (sorted, repeated for each terminal)
};

struct Cell {
  int format = 1;
  std::string name, source, library, rules;
  Nm x0 = 0, y0 = 0, x1 = 0, y1 = 0;  // FIXED_BBOX if present, else the paint bounding box
  std::vector<Device> devices;        // sorted by name (P before N ordering is by row, see FORMAT.md)
  std::vector<Island> islands;
  std::vector<Net> nets;              // sorted by name
  std::vector<Pin> pins;              // sorted by port index, then name
  int finger_count() const;
};

std::string format(const Cell& c);                                   // the text form
Cell parse(const std::string& text, const std::string& file);        // fira::Error file:line
Cell read(const std::string& path);
void write_text(const std::string& text, const std::string& path);   // temporary name, then rename
std::string um(Nm v);                                                // "0.42", "-0.085", "1"

// ---- device netlists ---------------------------------------------------------------------------
struct NlDevice {
  std::string name, model;        // model without the "sky130_fd_pr__" prefix
  std::string d, g, s, b;
  Nm w = 0, l = 0;                // w is the total width (w * m * mult for a multiplied device)
  int fingers = 1;
};
struct Netlist {
  std::string name;
  std::vector<std::string> pins;  // as listed on the .subckt line / by port index
  std::vector<NlDevice> devices;
};

// One .subckt of a SPICE/CDL file (X and M lines, '+' continuations, w l m mult).
Netlist read_subckt(const std::string& path, const std::string& subckt);
Netlist parse_subckt(const std::string& text, const std::string& file, const std::string& subckt);
// The logical devices of a symbolic cell (fingers merged).
Netlist to_netlist(const Cell& c);
// Devices in parallel (same model, L, gate, bulk and {s, d}) merged into one, widths added.
Netlist merge_parallel(const Netlist& n);
// "" when a and b (merged first) are the same circuit with pins matched by name, else the reason.
std::string compare(const Netlist& a, const Netlist& b);
// Device names of a mapped to those of b, the same circuit (pins by name, model and L equal) whose widths
// may differ; throws fira::Error when there is none. Both are merged first by the caller if needed.
std::map<std::string, std::string> match_devices(const Netlist& a, const Netlist& b);
// SPICE subcircuit of a symbolic cell, one X line per finger (for netgen).
std::string to_spice(const Cell& c, const std::string& subckt);

}  // namespace fira::symbolic
