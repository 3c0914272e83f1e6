// libngspice session: output captured line by line, errors turned into fira::Error.
#include <ngspice/sharedspice.h>

#include <cstring>
#include <mutex>
#include <string>
#include <vector>

#include "fira/error.h"
#include "fira/spice.h"

namespace fira::spice {
namespace {

struct State {
  bool init = false;
  bool exited = false;
  std::string log;       // everything printed since clear_log()
  std::string errors;    // lines that report an error, since the last command
};
State& state() {
  static State s;
  return s;
}

int on_char(char* text, int, void*) {
  std::string line(text ? text : "");
  // libngspice prefixes "stdout " / "stderr "
  if (line.rfind("stdout ", 0) == 0) line = line.substr(7);
  else if (line.rfind("stderr ", 0) == 0) line = line.substr(7);
  State& s = state();
  s.log += line;
  s.log += '\n';
  if (line.find("Error") != std::string::npos || line.find("error:") != std::string::npos ||
      line.find("Timestep too small") != std::string::npos ||
      line.find("simulation(s) aborted") != std::string::npos)
    s.errors += line + '\n';
  return 0;
}
int on_stat(char*, int, void*) { return 0; }
int on_exit(int, NG_BOOL, NG_BOOL, int, void*) {
  state().exited = true;
  return 0;
}

}  // namespace

Session::Session() {
  State& s = state();
  if (!s.init) {
    ngSpice_Init(on_char, on_stat, on_exit, nullptr, nullptr, nullptr, nullptr);
    s.init = true;
  }
}
Session::~Session() = default;

void Session::load(const std::vector<std::string>& deck) {
  State& s = state();
  s.errors.clear();
  std::vector<std::vector<char>> store;
  std::vector<char*> lines;
  for (const auto& l : deck) {
    store.emplace_back(l.begin(), l.end());
    store.back().push_back('\0');
  }
  for (auto& v : store) lines.push_back(v.data());
  lines.push_back(nullptr);
  int rc = ngSpice_Circ(lines.data());
  if (rc != 0 || !s.errors.empty() || s.exited)
    throw Error("ngspice: the deck did not load: " + (s.errors.empty() ? std::string("ngSpice_Circ failed") : s.errors));
}

void Session::command(const std::string& cmd) {
  State& s = state();
  s.errors.clear();
  std::vector<char> c(cmd.begin(), cmd.end());
  c.push_back('\0');
  int rc = ngSpice_Command(c.data());
  if (rc != 0 || !s.errors.empty() || s.exited)
    throw Error("ngspice: '" + cmd + "' failed: " + (s.errors.empty() ? std::string("non-zero status") : s.errors));
}

bool Session::has_vec(const std::string& name) const {
  std::vector<char> c(name.begin(), name.end());
  c.push_back('\0');
  pvector_info v = ngGet_Vec_Info(c.data());
  return v && v->v_realdata && v->v_length > 0;
}

std::vector<double> Session::vec(const std::string& name) const {
  std::vector<char> c(name.begin(), name.end());
  c.push_back('\0');
  pvector_info v = ngGet_Vec_Info(c.data());
  if (!v || !v->v_realdata) throw Error("ngspice: no vector '" + name + "' in the current plot");
  return std::vector<double>(v->v_realdata, v->v_realdata + v->v_length);
}

std::vector<std::string> Session::vec_names() const {
  std::vector<std::string> out;
  char* plot = ngSpice_CurPlot();
  if (!plot) return out;
  char** all = ngSpice_AllVecs(plot);
  for (int i = 0; all && all[i]; ++i) out.emplace_back(all[i]);
  return out;
}

const std::string& Session::log() const { return state().log; }
void Session::clear_log() { state().log.clear(); }

}  // namespace fira::spice
