// Private: a line cursor with tokens and strict number parsing, errors naming file:line.
#pragma once
#include <string>
#include <string_view>
#include <vector>

#include "fira/error.h"

namespace fira::magic::detail {

struct Token {
  std::string_view text;
  size_t pos;  // offset in the line
};

class LineCursor {
 public:
  LineCursor(std::string_view text, std::string file) : text_(text), file_(std::move(file)) {}
  bool next();  // advance; false at end of text
  int number() const { return lineno_; }
  std::string_view line() const { return line_; }
  const std::vector<Token>& tokens() const { return toks_; }
  size_t size() const { return toks_.size(); }
  std::string tok(size_t i) const { return std::string(toks_.at(i).text); }
  std::string rest(size_t i) const;  // text of the line from token i on, verbatim
  int integer(size_t i, const char* what) const;
  [[noreturn]] void fail(const std::string& msg) const { throw Error(file_, lineno_, msg); }
  const std::string& file() const { return file_; }

 private:
  std::string_view text_;
  std::string file_;
  size_t off_ = 0;
  int lineno_ = 0;
  std::string_view line_;
  std::vector<Token> toks_;
};

}  // namespace fira::magic::detail
