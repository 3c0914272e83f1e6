// libFuzzer target for the .mag reader (src/magic): any input must either parse or throw fira::Error;
// what parses must be written and read back equal (magic::format, magic::parse, magic::compare).
// Built by clang only, outside CMake: make fuzz-mag (mk/import.mk); seeds are tests/cases/.
#include <cstddef>
#include <cstdint>
#include <string>

#include "fira/error.h"
#include "fira/magic.h"

extern "C" int LLVMFuzzerTestOneInput(const std::uint8_t* data, std::size_t size) {
  const std::string text(reinterpret_cast<const char*>(data), size);
  fira::magic::Layout a;
  try {
    a = fira::magic::parse(text, "fuzz.mag");
  } catch (const fira::Error&) {
    return 0;  // rejected with a message: fine
  }
  const std::string written = fira::magic::format(a);
  fira::magic::Layout b;
  try {
    b = fira::magic::parse(written, "written.mag");
  } catch (const fira::Error&) {
    __builtin_trap();  // the writer produced text the reader refuses
  }
  if (!fira::magic::compare(a, b).empty()) __builtin_trap();  // the round trip changed the layout
  return 0;
}
