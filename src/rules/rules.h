// fira::rules — the traced rule table (rules/<library>.tbl), read-only after loading.
//
// The file format is described in rules/README.md.  Each value is stored as written (decimal um or
// um2) and answered either in um / um2 or in integer database units for a given number of units per
// um (Magic's internal unit with magscale 1 2 is 5 nm, i.e. 200 units per um).  A value that is not a
// whole number of database units is an error, never silently rounded.
//
// Errors are RuleError ("file:line: cause" while loading; "file: unknown rule 'x'" on lookup).
// A rule name passed as a string literal to rule, um, um2, dbu, dbu2 or has_rule anywhere under src/
// is checked against the tables by tests/rules/check_trace.py (names in // comments are not).
#pragma once
#include <cstdint>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace fira::rules {

class RuleError : public std::runtime_error {
 public:
  RuleError(std::string file, int line, const std::string& message);
  const std::string& file() const { return file_; }
  int line() const { return line_; }  // 0 when the error is not about one line

 private:
  std::string file_;
  int line_;
};

enum class Unit { um, um2 };

struct Rule {
  std::string key;        // "licon.1@pc"
  std::string name;       // "licon.1": the tech file's rule name (key without @qualifier)
  std::string value_text; // "0.17" as written
  double value = 0;       // in um or um2
  Unit unit = Unit::um;
  std::string place;      // "drc", "cif:gdsii/HVTP", optional "#n"
  std::string statement;  // the traced tech-file statement
  int line = 0;           // line in the table file
};

class Table {
 public:
  // Read a table; throws RuleError naming file:line on a malformed line, a duplicate key or an alias
  // to an unknown key, and naming the file when it cannot be opened.
  static Table load(const std::string& path);
  // Parse table text; `file` is used in messages only.
  static Table parse(const std::string& text, const std::string& file);

  bool has_rule(const std::string& name) const;  // key or alias
  const Rule& rule(const std::string& name) const;  // throws RuleError for an unknown rule

  double um(const std::string& name) const;   // a length rule in um (error if the rule is an area)
  double um2(const std::string& name) const;  // an area rule in um2 (error if the rule is a length)
  // The length in database units: um(name) * units_per_um, which must be a whole number.
  std::int64_t dbu(const std::string& name, std::int64_t units_per_um) const;
  // The area in square database units: um2(name) * units_per_um^2, which must be a whole number.
  std::int64_t dbu2(const std::string& name, std::int64_t units_per_um) const;

  const std::string& file() const { return file_; }
  const std::string& library() const { return library_; }  // "@library", empty if none
  std::vector<std::string> keys() const;                    // in file order
  std::size_t size() const { return rules_.size(); }

 private:
  const Rule& find(const std::string& name) const;
  std::string file_, library_;
  std::vector<Rule> rules_;
  std::map<std::string, std::size_t> index_;    // key -> rules_ position
  std::map<std::string, std::string> aliases_;  // alias -> key
};

}  // namespace fira::rules
