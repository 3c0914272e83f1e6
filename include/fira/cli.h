// fira command line: run(argv) dispatches a subcommand and returns the exit status.
//   0 success, 1 error in the input or the run, 2 usage error or a subcommand not implemented yet.
#pragma once
#include <iosfwd>
#include <string>
#include <vector>

namespace fira::cli {

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);
std::string version_text();

// subcommands (one file each)
int cmd_mag_roundtrip(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);
int cmd_import(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);
int cmd_retarget(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);
int cmd_lef(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);
int cmd_char(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);
int cmd_liberty(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);
int cmd_report(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace fira::cli
