#pragma once

#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace racorr::liberty {

struct ParseError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Attribute {
  std::string name;
  std::vector<std::string> values;  // one for a simple attribute
  bool complex = false;
  int line = 0;
};

struct Group {
  std::string type;
  std::vector<std::string> names;
  std::vector<Attribute> attributes;
  std::vector<Group> groups;
  int line = 0;

  std::string name() const { return names.empty() ? std::string() : names.front(); }
  const Attribute* find(const std::string& attribute) const;
  std::string value(const std::string& attribute, const std::string& fallback = {}) const;
  double number(const std::string& attribute) const;
  std::vector<const Group*> children(const std::string& group_type) const;
  const Group* child(const std::string& group_type, const std::string& group_name) const;
};

// Splits "5, 10, 20" into numbers; throws on anything that is not a number.
std::vector<double> parse_numbers(const std::string& text, const std::string& where);

Group parse(std::istream& input, const std::string& source);

// Plain or gzip. A truncated or corrupt gzip file throws rather than giving a short text.
std::string read_text(const std::string& path);
Group read_file(const std::string& path);

}  // namespace racorr::liberty
