#include "liberty/boolean.h"

#include <cctype>
#include <vector>

namespace racorr::liberty {

struct Expression::Node {
  enum Kind { Variable, Constant, Not, And, Or, Xor } kind;
  std::string name;
  bool constant = false;
  std::shared_ptr<const Node> left, right;
};

namespace {

using NodePtr = std::shared_ptr<const Expression::Node>;

NodePtr make(Expression::Node::Kind kind, NodePtr left, NodePtr right = nullptr) {
  auto node = std::make_shared<Expression::Node>();
  node->kind = kind;
  node->left = std::move(left);
  node->right = std::move(right);
  return node;
}

class Parser {
 public:
  explicit Parser(const std::string& text) : text_(text) {}

  NodePtr parse() {
    NodePtr node = parse_or();
    skip();
    if (pos_ != text_.size()) fail("unexpected '" + std::string(1, text_[pos_]) + "'");
    return node;
  }

 private:
  void skip() {
    while (pos_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[pos_]))) ++pos_;
  }

  [[noreturn]] void fail(const std::string& message) const {
    throw ExpressionError("expression \"" + text_ + "\": " + message);
  }

  bool starts_operand() {
    skip();
    if (pos_ >= text_.size()) return false;
    char c = text_[pos_];
    return c == '(' || c == '!' || std::isalnum(static_cast<unsigned char>(c)) || c == '_';
  }

  NodePtr parse_or() {
    NodePtr node = parse_and();
    for (;;) {
      skip();
      if (pos_ < text_.size() && (text_[pos_] == '+' || text_[pos_] == '|')) {
        ++pos_;
        node = make(Expression::Node::Or, node, parse_and());
      } else {
        return node;
      }
    }
  }

  NodePtr parse_xor() {
    NodePtr node = parse_unary();
    for (;;) {
      skip();
      if (pos_ < text_.size() && text_[pos_] == '^') {
        ++pos_;
        node = make(Expression::Node::Xor, node, parse_unary());
      } else {
        return node;
      }
    }
  }

  // Liberty binds inversion first, then XOR, then AND, then OR.
  NodePtr parse_and() {
    NodePtr node = parse_xor();
    for (;;) {
      skip();
      if (pos_ < text_.size() && (text_[pos_] == '*' || text_[pos_] == '&')) {
        ++pos_;
        node = make(Expression::Node::And, node, parse_xor());
      } else if (starts_operand()) {
        node = make(Expression::Node::And, node, parse_xor());
      } else {
        return node;
      }
    }
  }

  NodePtr parse_unary() {
    skip();
    if (pos_ >= text_.size()) fail("operand missing at the end");
    NodePtr node;
    if (text_[pos_] == '!') {
      ++pos_;
      node = make(Expression::Node::Not, parse_unary());
    } else if (text_[pos_] == '(') {
      ++pos_;
      node = parse_or();
      skip();
      if (pos_ >= text_.size() || text_[pos_] != ')') fail("')' missing");
      ++pos_;
    } else if (std::isalnum(static_cast<unsigned char>(text_[pos_])) || text_[pos_] == '_') {
      size_t start = pos_;
      while (pos_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[pos_])) || text_[pos_] == '_' ||
                                     text_[pos_] == '[' || text_[pos_] == ']'))
        ++pos_;
      std::string word = text_.substr(start, pos_ - start);
      auto leaf = std::make_shared<Expression::Node>();
      if (word == "0" || word == "1") {
        leaf->kind = Expression::Node::Constant;
        leaf->constant = word == "1";
      } else if (std::isdigit(static_cast<unsigned char>(word[0]))) {
        fail("'" + word + "' is not a pin name");
      } else {
        leaf->kind = Expression::Node::Variable;
        leaf->name = word;
      }
      node = leaf;
    } else {
      fail("unexpected '" + std::string(1, text_[pos_]) + "'");
    }
    skip();
    while (pos_ < text_.size() && text_[pos_] == '\'') {
      ++pos_;
      node = make(Expression::Node::Not, node);
      skip();
    }
    return node;
  }

  const std::string& text_;
  size_t pos_ = 0;
};

bool evaluate_node(const Expression::Node& node, const std::map<std::string, bool>& values) {
  switch (node.kind) {
    case Expression::Node::Variable: {
      auto found = values.find(node.name);
      if (found == values.end()) throw ExpressionError("no value for pin " + node.name);
      return found->second;
    }
    case Expression::Node::Constant:
      return node.constant;
    case Expression::Node::Not:
      return !evaluate_node(*node.left, values);
    case Expression::Node::And:
      return evaluate_node(*node.left, values) && evaluate_node(*node.right, values);
    case Expression::Node::Or:
      return evaluate_node(*node.left, values) || evaluate_node(*node.right, values);
    case Expression::Node::Xor:
      return evaluate_node(*node.left, values) != evaluate_node(*node.right, values);
  }
  return false;
}

void collect(const Expression::Node& node, std::set<std::string>& names) {
  if (node.kind == Expression::Node::Variable) names.insert(node.name);
  if (node.left) collect(*node.left, names);
  if (node.right) collect(*node.right, names);
}

}  // namespace

Expression::Expression(const std::string& text) : text_(text) {
  if (text.find_first_not_of(" \t") == std::string::npos) throw ExpressionError("empty expression");
  root_ = Parser(text_).parse();
}

bool Expression::evaluate(const std::map<std::string, bool>& values) const {
  if (!root_) throw ExpressionError("empty expression evaluated");
  return evaluate_node(*root_, values);
}

std::set<std::string> Expression::variables() const {
  std::set<std::string> names;
  if (root_) collect(*root_, names);
  return names;
}

}  // namespace racorr::liberty
