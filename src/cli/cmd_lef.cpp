// fira lef FOLDER [--cell X] [--template TPL]
// Writes LEF 5.7 of the cells of a built folder to standard output (see fira/views.h).
#include <ostream>

#include "fira/cli.h"
#include "fira/error.h"
#include "fira/views.h"

namespace fira::cli {

int cmd_lef(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
  const char* usage = "usage: fira lef FOLDER [--cell CELL] [--template TPL]\n";
  std::string folder, cell, tpl;
  for (size_t i = 0; i < args.size(); ++i) {
    const std::string& a = args[i];
    auto value = [&]() -> const std::string& {
      if (i + 1 >= args.size()) throw Error("option " + a + " needs a value");
      return args[++i];
    };
    if (a == "--cell") cell = value();
    else if (a == "--template") tpl = value();
    else if (!a.empty() && a[0] == '-') {
      err << "fira lef: unknown option '" << a << "'\n" << usage;
      return 2;
    } else if (folder.empty()) folder = a;
    else {
      err << "fira lef: one folder at a time\n" << usage;
      return 2;
    }
  }
  if (folder.empty()) {
    err << usage;
    return 2;
  }
  // build the whole text first: on an error nothing is written
  const std::string text = views::lef_library(views::find_cells(folder, cell), tpl);
  out << text;
  out.flush();
  return out ? 0 : 1;
}

}  // namespace fira::cli
