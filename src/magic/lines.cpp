#include "lines.h"

#include <charconv>

namespace fira::magic::detail {

bool LineCursor::next() {
  if (off_ >= text_.size()) return false;
  size_t end = text_.find('\n', off_);
  if (end == std::string_view::npos) end = text_.size();
  line_ = text_.substr(off_, end - off_);
  // CRLF line ends; every trailing CR goes, or a token could end in one that the writer cannot keep
  while (!line_.empty() && line_.back() == '\r') line_.remove_suffix(1);
  off_ = end + 1;
  ++lineno_;
  toks_.clear();
  size_t i = 0;
  while (i < line_.size()) {
    while (i < line_.size() && (line_[i] == ' ' || line_[i] == '\t')) ++i;
    if (i >= line_.size()) break;
    size_t j = i;
    while (j < line_.size() && line_[j] != ' ' && line_[j] != '\t') ++j;
    toks_.push_back({line_.substr(i, j - i), i});
    i = j;
  }
  return true;
}

std::string LineCursor::rest(size_t i) const {
  if (i >= toks_.size()) return "";
  return std::string(line_.substr(toks_[i].pos));
}

int LineCursor::integer(size_t i, const char* what) const {
  if (i >= toks_.size()) fail(std::string("expected ") + what + ", found end of line");
  std::string_view t = toks_[i].text;
  int v = 0;
  auto [p, ec] = std::from_chars(t.data(), t.data() + t.size(), v);
  if (ec != std::errc() || p != t.data() + t.size())
    fail(std::string("expected ") + what + " (an integer), found '" + std::string(t) + "'");
  return v;
}

}  // namespace fira::magic::detail
