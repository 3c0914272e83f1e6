// Parser and lookup of the traced rule table (format: rules/README.md).
#include "rules/rules.h"

#include <cctype>
#include <fstream>
#include <limits>
#include <sstream>

namespace fira::rules {

namespace {

std::string format(const std::string& f, int l, const std::string& m) {
  if (f.empty()) return m;
  return l > 0 ? f + ":" + std::to_string(l) + ": " + m : f + ": " + m;
}

std::vector<std::string> split_ws(const std::string& s) {
  std::vector<std::string> out;
  std::istringstream in(s);
  std::string t;
  while (in >> t) out.push_back(t);
  return out;
}

// The text after the first `n` blank-separated fields, with runs of blanks collapsed.
std::string rest_after(const std::string& s, std::size_t n) {
  auto t = split_ws(s);
  std::string out;
  for (std::size_t i = n; i < t.size(); ++i) {
    if (!out.empty()) out += ' ';
    out += t[i];
  }
  return out;
}

bool is_rule_char(char c) {
  return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '/' || c == '.' || c == '+' ||
         c == '-';
}

bool is_qual_char(char c) {
  return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.' || c == '-';
}

// <rule>[@<qualifier>], rule starting with a letter.
bool valid_key(const std::string& k, std::string* name) {
  auto at = k.find('@');
  std::string r = k.substr(0, at);
  if (r.empty() || !std::isalpha(static_cast<unsigned char>(r[0]))) return false;
  for (char c : r)
    if (!is_rule_char(c)) return false;
  if (at != std::string::npos) {
    std::string q = k.substr(at + 1);
    if (q.empty()) return false;
    for (char c : q)
      if (!is_qual_char(c)) return false;
  }
  *name = r;
  return true;
}

// A plain decimal "123" or "0.125" as numerator / 10^digits; false if malformed or too long.
bool decimal(const std::string& s, std::int64_t* num, int* digits) {
  if (s.empty() || s.size() > 15) return false;
  std::int64_t n = 0;
  int d = -1;
  for (std::size_t i = 0; i < s.size(); ++i) {
    char c = s[i];
    if (c == '.') {
      if (d >= 0 || i == 0 || i + 1 == s.size()) return false;
      d = 0;
      continue;
    }
    if (!std::isdigit(static_cast<unsigned char>(c))) return false;
    n = n * 10 + (c - '0');
    if (d >= 0) ++d;
  }
  *num = n;
  *digits = d < 0 ? 0 : d;
  return true;
}

bool valid_place(const std::string& p) {
  std::string base = p.substr(0, p.find('#'));
  if (p.find('#') != std::string::npos) {
    std::string idx = p.substr(p.find('#') + 1);
    if (idx.empty()) return false;
    for (char c : idx)
      if (!std::isdigit(static_cast<unsigned char>(c))) return false;
  }
  if (base == "drc") return true;
  if (base.rfind("cif:", 0) == 0) {
    std::string rest = base.substr(4);
    return !rest.empty() && rest[0] != '/' && rest.back() != '/';
  }
  return false;
}

// value * scale exactly, or false when it is not a whole number (or would overflow).
bool scaled(const std::string& text, std::int64_t scale, std::int64_t* out) {
  std::int64_t num;
  int digits;
  if (!decimal(text, &num, &digits)) return false;
  std::int64_t p10 = 1;
  for (int i = 0; i < digits; ++i) p10 *= 10;
  if (scale != 0 && num > std::numeric_limits<std::int64_t>::max() / scale) return false;
  std::int64_t v = num * scale;
  if (v % p10 != 0) return false;
  *out = v / p10;
  return true;
}

}  // namespace

RuleError::RuleError(std::string file, int line, const std::string& message)
    : std::runtime_error(format(file, line, message)), file_(std::move(file)), line_(line) {}

Table Table::load(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw RuleError(path, 0, "cannot open rule table");
  std::ostringstream ss;
  ss << in.rdbuf();
  if (in.bad()) throw RuleError(path, 0, "cannot read rule table");
  return parse(ss.str(), path);
}

Table Table::parse(const std::string& text, const std::string& file) {
  Table t;
  t.file_ = file;
  std::map<std::string, int> alias_line;
  std::istringstream in(text);
  std::string line;
  int no = 0;
  while (std::getline(in, line)) {
    ++no;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    auto tok = split_ws(line);
    if (tok.empty() || tok[0][0] == '#') continue;
    auto fail = [&](const std::string& m) { throw RuleError(file, no, m); };
    if (tok[0][0] == '@') {
      if (tok.size() < 2) fail("directive " + tok[0] + " has no value");
      if (tok[0] == "@library") {
        t.library_ = tok[1];
      } else if (tok[0] != "@tech" && tok[0] != "@units") {
        fail("unknown directive " + tok[0]);
      }
      continue;
    }
    if (tok[0] == "alias") {
      if (tok.size() < 3) fail("malformed alias: expected 'alias <name> <key> [note]'");
      if (t.aliases_.count(tok[1]) || t.index_.count(tok[1])) fail("name '" + tok[1] + "' defined twice");
      t.aliases_[tok[1]] = tok[2];
      alias_line[tok[1]] = no;
      continue;
    }
    if (tok.size() < 5) fail("malformed rule line: expected '<key> <value> <unit> <place> <statement>'");
    Rule r;
    r.key = tok[0];
    if (!valid_key(r.key, &r.name)) fail("malformed rule key '" + r.key + "'");
    std::int64_t num;
    int digits;
    if (!decimal(tok[1], &num, &digits)) fail(r.key + ": value '" + tok[1] + "' is not a plain decimal number");
    r.value_text = tok[1];
    r.value = std::stod(tok[1]);
    if (tok[2] == "um") {
      r.unit = Unit::um;
    } else if (tok[2] == "um2") {
      r.unit = Unit::um2;
    } else {
      fail(r.key + ": unit '" + tok[2] + "' is not um or um2");
    }
    if (!valid_place(tok[3])) fail(r.key + ": place '" + tok[3] + "' is not drc or cif:<style>[/<layer>][#n]");
    r.place = tok[3];
    r.statement = rest_after(line, 4);
    r.line = no;
    if (t.index_.count(r.key) || t.aliases_.count(r.key)) {
      auto it = t.index_.find(r.key);
      fail("duplicate rule '" + r.key + "'" +
           (it != t.index_.end() ? " (first on line " + std::to_string(t.rules_[it->second].line) + ")" : ""));
    }
    t.index_[r.key] = t.rules_.size();
    t.rules_.push_back(std::move(r));
  }
  for (const auto& [name, key] : t.aliases_) {
    if (t.index_.count(name)) throw RuleError(file, alias_line[name], "alias '" + name + "' is also a rule key");
    if (!t.index_.count(key))
      throw RuleError(file, alias_line[name], "alias '" + name + "' names unknown rule '" + key + "'");
  }
  return t;
}

bool Table::has_rule(const std::string& name) const {
  return index_.count(name) != 0 || aliases_.count(name) != 0;
}

const Rule& Table::find(const std::string& name) const {
  auto it = index_.find(name);
  if (it == index_.end()) {
    auto a = aliases_.find(name);
    if (a != aliases_.end()) it = index_.find(a->second);
  }
  if (it == index_.end()) {
    // name the rules that share the name before any qualifier, to help a caller that forgot one
    std::string base = name.substr(0, name.find('@')), near;
    for (const auto& r : rules_)
      if (r.name == base) near += (near.empty() ? "" : ", ") + r.key;
    throw RuleError(file_, 0,
                    "unknown rule '" + name + "' (not in the table" + (near.empty() ? "" : "; it has " + near) +
                        ")");
  }
  return rules_[it->second];
}

const Rule& Table::rule(const std::string& name) const { return find(name); }

double Table::um(const std::string& name) const {
  const Rule& r = find(name);
  if (r.unit != Unit::um) throw RuleError(file_, r.line, "rule '" + name + "' is an area (um2), asked as a length");
  return r.value;
}

double Table::um2(const std::string& name) const {
  const Rule& r = find(name);
  if (r.unit != Unit::um2) throw RuleError(file_, r.line, "rule '" + name + "' is a length (um), asked as an area");
  return r.value;
}

std::int64_t Table::dbu(const std::string& name, std::int64_t units_per_um) const {
  um(name);  // unit check
  const Rule& r = find(name);
  std::int64_t v;
  if (units_per_um <= 0 || !scaled(r.value_text, units_per_um, &v))
    throw RuleError(file_, r.line,
                    "rule '" + name + "' = " + r.value_text + " um is not a whole number of database units at " +
                        std::to_string(units_per_um) + " units per um");
  return v;
}

std::int64_t Table::dbu2(const std::string& name, std::int64_t units_per_um) const {
  um2(name);
  const Rule& r = find(name);
  std::int64_t v;
  if (units_per_um <= 0 || units_per_um > 3037000499 || !scaled(r.value_text, units_per_um * units_per_um, &v))
    throw RuleError(file_, r.line,
                    "rule '" + name + "' = " + r.value_text + " um2 is not a whole number of square database units at " +
                        std::to_string(units_per_um) + " units per um");
  return v;
}

std::vector<std::string> Table::keys() const {
  std::vector<std::string> k;
  k.reserve(rules_.size());
  for (const auto& r : rules_) k.push_back(r.key);
  return k;
}

}  // namespace fira::rules
