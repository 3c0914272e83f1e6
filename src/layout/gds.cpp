// GDS through Magic in batch: copy the .mag under its top-cell name into a scratch folder, load it,
// `gds write`, move the result into place. Magic's exit status is not trusted: the file must exist.
#include <cstdlib>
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

}  // namespace fira::layout
