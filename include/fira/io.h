// Writing a file so that nothing already written is lost: the text goes to a temporary name beside
// the target and is renamed over it only when complete.  Errors are fira::Error naming the target.
#pragma once
#include <unistd.h>

#include <cerrno>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <string>

#include "fira/error.h"

namespace fira {

inline void write_atomic(const std::string& path, const std::string& text) {
  const std::string tmp = path + ".tmp." + std::to_string(::getpid());
  {
    std::ofstream out(tmp, std::ios::binary | std::ios::trunc);
    if (!out) throw Error(path, 0, std::string("cannot create temporary file ") + tmp + ": " + std::strerror(errno));
    out << text;
    out.flush();
    if (!out) {
      std::remove(tmp.c_str());
      throw Error(path, 0, "write failed");
    }
  }
  if (std::rename(tmp.c_str(), path.c_str()) != 0) {
    int e = errno;
    std::remove(tmp.c_str());
    throw Error(path, 0, std::string("cannot rename temporary file into place: ") + std::strerror(e));
  }
}

}  // namespace fira
