#pragma once

#include <map>
#include <memory>
#include <set>
#include <stdexcept>
#include <string>

namespace racorr::liberty {

struct ExpressionError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Liberty function and when strings: ! ' * & + | ^, juxtaposition as AND, 0 and 1.
class Expression {
 public:
  Expression() = default;
  explicit Expression(const std::string& text);

  bool empty() const { return !root_; }
  bool evaluate(const std::map<std::string, bool>& values) const;
  std::set<std::string> variables() const;
  const std::string& text() const { return text_; }

  struct Node;

 private:
  std::string text_;
  std::shared_ptr<const Node> root_;
};

}  // namespace racorr::liberty
