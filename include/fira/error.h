// fira::Error: the one exception type of the engine. It names the file, the line (0 = whole file)
// and what was expected, formatted "file:line: message".
#pragma once
#include <stdexcept>
#include <string>

namespace fira {

class Error : public std::runtime_error {
 public:
  Error(std::string file, int line, const std::string& message)
      : std::runtime_error(format(file, line, message)), file_(std::move(file)), line_(line) {}
  explicit Error(const std::string& message) : std::runtime_error(message), line_(0) {}
  const std::string& file() const { return file_; }
  int line() const { return line_; }

 private:
  static std::string format(const std::string& f, int l, const std::string& m) {
    if (f.empty()) return m;
    return l > 0 ? f + ":" + std::to_string(l) + ": " + m : f + ": " + m;
  }
  std::string file_;
  int line_;
};

}  // namespace fira
