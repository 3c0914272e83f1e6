// fira spice: one ngspice session in this process, through libngspice (sharedspice.h).
//
//   fira::spice::Session s;                 // ngSpice_Init once per process
//   s.load(lines);                          // a whole deck, models read once
//   s.command("alter c_q = 5f");            // any front-end command
//   s.command("tran 1p 10n 0 20p");
//   std::vector<double> t = s.vec("time"), q = s.vec("v(q)");
//
// Every line ngspice prints goes to a log (log()); a command that ngspice rejects, or whose output
// holds an "Error" line, throws fira::Error naming the command and ngspice's message.
#pragma once
#include <set>
#include <string>
#include <vector>

namespace fira::spice {

class Session {
 public:
  Session();
  ~Session();
  Session(const Session&) = delete;
  Session& operator=(const Session&) = delete;

  void load(const std::vector<std::string>& deck);
  void command(const std::string& cmd);
  // a vector of the current plot; throws when absent
  std::vector<double> vec(const std::string& name) const;
  bool has_vec(const std::string& name) const;
  // the names of the current plot's vectors
  std::vector<std::string> vec_names() const;
  const std::string& log() const;
  void clear_log();
};

// Corner from its name (tt_025C_1v80, ss_100C_1v60, tt_n40C_1v80): model section, temperature, supply.
struct Corner {
  std::string name, process;
  double temp = 25, vdd = 1.8;
};
Corner parse_corner(const std::string& name);  // throws on a malformed name

// The kit's combined model library: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice (throws when
// PDK_ROOT is unset or the file is missing).
std::string model_library();
// The sky130_fd_pr__* subcircuit names of a netlist's X lines.
std::set<std::string> kit_devices(const std::string& netlist_text);
// Deck text with the models of the given devices at a process corner ("tt", "ss"): the library's
// '.lib <process>' section, its parameters and global models included, and of its FET models only the
// subcircuits of these devices (the same text, so the same numbers; ngspice reads it in a fraction of a
// second against about 5 s for the whole section). A device that is not a plain FET subcircuit there
// gives the whole section ('.lib <library> <process>'). Throws when the section does not exist.
std::string model_section(const std::string& process, const std::set<std::string>& devices);

// A subcircuit's name and port order from a SPICE/CDL file (continuation lines joined).
struct SubcktPorts {
  std::string name;
  std::vector<std::string> ports;
  std::vector<std::string> internal_nodes;  // every other node named inside it, sorted
};
SubcktPorts read_subckt(const std::string& path, const std::string& name);

// The netlist with the element lines of every subcircuit sorted by their text after the element name
// (continuations joined), the two nodes of each resistor and capacitor in name order, and resistors and
// capacitors renamed by their place. Magic writes the same extraction in another element order, and
// with the nodes of a coupling capacitor or a resistor swapped, from run to run; ngspice's results
// depend on that order in the last digits. In this form two extractions of one layout are the same text.
std::string canonical(const std::string& path);
// As canonical(), with every resistor shorted (its two nodes become one, named by a port among them or
// else the smallest name) and every capacitor dropped: the DC circuit, whose node names do not depend
// on how Magic numbered the nodes of its resistance network.
std::string dc_canonical(const std::string& path);

}  // namespace fira::spice
