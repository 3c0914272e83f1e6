// Minimal test harness for fira's C++ unit tests: TEST(name) { CHECK(...); CHECK_EQ(a, b); }
// Each test binary's main() is FIRA_TEST_MAIN(); it exits 1 if any check failed.
#pragma once
#include <exception>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace fira::test {
struct Case {
  const char* name;
  std::function<void()> fn;
};
inline std::vector<Case>& cases() {
  static std::vector<Case> c;
  return c;
}
inline int& failures() {
  static int f = 0;
  return f;
}
struct Reg {
  Reg(const char* n, std::function<void()> f) { cases().push_back({n, std::move(f)}); }
};
inline void fail(const char* file, int line, const std::string& what) {
  ++failures();
  std::cerr << file << ":" << line << ": CHECK failed: " << what << "\n";
}
inline int main_impl() {
  int before;
  for (const auto& c : cases()) {
    before = failures();
    try {
      c.fn();
    } catch (const std::exception& e) {
      fail(c.name, 0, std::string("uncaught exception: ") + e.what());
    }
    std::cout << (failures() == before ? "ok   " : "FAIL ") << c.name << "\n";
  }
  std::cout << cases().size() << " tests, " << failures() << " failed checks\n";
  return failures() ? 1 : 0;
}
}  // namespace fira::test

#define TEST(name)                                                   \
  static void name();                                                \
  static ::fira::test::Reg reg_##name(#name, name);                  \
  static void name()
#define CHECK(c) \
  do { if (!(c)) ::fira::test::fail(__FILE__, __LINE__, #c); } while (0)
#define CHECK_EQ(a, b)                                                                         \
  do {                                                                                         \
    auto va_ = (a);                                                                            \
    auto vb_ = (b);                                                                            \
    if (!(va_ == vb_)) {                                                                       \
      std::ostringstream os_;                                                                  \
      os_ << #a << " == " << #b << " (" << va_ << " vs " << vb_ << ")";                        \
      ::fira::test::fail(__FILE__, __LINE__, os_.str());                                      \
    }                                                                                          \
  } while (0)
// expression must throw a std::exception whose what() contains text
#define CHECK_THROWS_WITH(expr, text)                                                          \
  do {                                                                                         \
    bool thrown_ = false;                                                                      \
    try { (void)(expr); } catch (const std::exception& e_) {                                   \
      thrown_ = true;                                                                          \
      if (std::string(e_.what()).find(text) == std::string::npos)                              \
        ::fira::test::fail(__FILE__, __LINE__, std::string("message '") + e_.what() +          \
                                                   "' lacks '" + (text) + "'");                \
    }                                                                                          \
    if (!thrown_) ::fira::test::fail(__FILE__, __LINE__, #expr " did not throw");              \
  } while (0)
#define FIRA_TEST_MAIN() \
  int main() { return ::fira::test::main_impl(); }
