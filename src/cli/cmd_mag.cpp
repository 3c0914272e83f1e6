// fira mag-roundtrip IN.mag OUT.mag: read with src/magic, write it back, check the result re-reads equal.
#include <ostream>

#include "fira/cli.h"
#include "fira/error.h"
#include "fira/magic.h"

namespace fira::cli {

int cmd_mag_roundtrip(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
  if (args.size() != 2) {
    err << "usage: fira mag-roundtrip IN.mag OUT.mag\n";
    return 2;
  }
  magic::Layout in = magic::read(args[0]);
  magic::write(in, args[1]);
  magic::Layout back = magic::read(args[1]);
  std::string diff = magic::compare(in, back);
  if (!diff.empty()) throw Error(args[1], 0, "written layout differs from the input: " + diff);
  size_t rects = 0;
  for (const auto& s : in.sections) rects += s.rects.size();
  out << args[1] << ": " << in.sections.size() << " layers, " << rects << " rects, " << in.labels.size()
      << " labels, " << in.uses.size() << " uses, " << in.properties.size() << " properties\n";
  return 0;
}

}  // namespace fira::cli
