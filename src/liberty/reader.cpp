#include "liberty/reader.h"

#include <zlib.h>

#include <cctype>
#include <cstdlib>
#include <sstream>

namespace racorr::liberty {

namespace {

struct Token {
  enum Kind { Word, String, Punct, End } kind;
  std::string text;
  int line;
  int logical_line = 0;  // does not count backslash continuations
};

class Lexer {
 public:
  Lexer(std::istream& input, std::string source) : source_(std::move(source)) {
    std::ostringstream buffer;
    buffer << input.rdbuf();
    text_ = buffer.str();
  }

  Token next() {
    Token token = scan();
    token.logical_line = logical_line_;
    return token;
  }

  [[noreturn]] void fail(const std::string& message, int line) const {
    throw ParseError(source_ + ":" + std::to_string(line) + ": " + message);
  }

 private:
  Token scan() {
    skip_space();
    if (pos_ >= text_.size()) return {Token::End, "", line_};
    char c = text_[pos_];
    if (c == '"') return quoted();
    if (is_punct(c)) {
      ++pos_;
      return {Token::Punct, std::string(1, c), line_};
    }
    size_t start = pos_;
    while (pos_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[pos_])) &&
           !is_punct(text_[pos_]) && text_[pos_] != '"' && !starts_comment())
      ++pos_;
    return {Token::Word, text_.substr(start, pos_ - start), line_};
  }

  static bool is_punct(char c) {
    return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',';
  }

  bool starts_comment() const {
    return pos_ + 1 < text_.size() && text_[pos_] == '/' && (text_[pos_ + 1] == '*' || text_[pos_ + 1] == '/');
  }

  void skip_space() {
    while (pos_ < text_.size()) {
      char c = text_[pos_];
      if (c == '\n') {
        ++line_;
        ++logical_line_;
        ++pos_;
      } else if (std::isspace(static_cast<unsigned char>(c))) {
        ++pos_;
      } else if (c == '\\' && pos_ + 1 < text_.size() && (text_[pos_ + 1] == '\n' || text_[pos_ + 1] == '\r')) {
        ++pos_;
        while (pos_ < text_.size() && text_[pos_] == '\r') ++pos_;
        if (pos_ < text_.size() && text_[pos_] == '\n') {
          ++line_;
          ++pos_;
        }
      } else if (starts_comment() && text_[pos_ + 1] == '*') {
        size_t end = text_.find("*/", pos_ + 2);
        if (end == std::string::npos) fail("unterminated comment", line_);
        for (size_t i = pos_; i < end; ++i)
          if (text_[i] == '\n') ++line_;
        pos_ = end + 2;
      } else if (starts_comment()) {
        while (pos_ < text_.size() && text_[pos_] != '\n') ++pos_;
      } else {
        break;
      }
    }
  }

  Token quoted() {
    int start_line = line_;
    ++pos_;
    std::string value;
    while (pos_ < text_.size() && text_[pos_] != '"') {
      if (text_[pos_] == '\\' && pos_ + 1 < text_.size()) {
        if (text_[pos_ + 1] == '\n') ++line_;
        if (text_[pos_ + 1] != '\n' && text_[pos_ + 1] != '\r') value += text_[pos_ + 1];
        pos_ += 2;
        continue;
      }
      if (text_[pos_] == '\n') ++line_;
      value += text_[pos_++];
    }
    if (pos_ >= text_.size()) fail("unterminated string", start_line);
    ++pos_;
    return {Token::String, value, start_line};
  }

  std::string source_;
  std::string text_;
  size_t pos_ = 0;
  int line_ = 1;
  int logical_line_ = 1;
};

class Parser {
 public:
  explicit Parser(Lexer& lexer) : lexer_(lexer) { advance(); }

  Group top() {
    Token head = expect_word("group name");
    Group group;
    group.type = head.text;
    group.line = head.line;
    expect("(");
    group.names = arguments();
    expect("{");
    body(group);
    if (current_.kind != Token::End) lexer_.fail("text after the top group", current_.line);
    return group;
  }

 private:
  void advance() { current_ = lexer_.next(); }

  bool at(const char* punct) const { return current_.kind == Token::Punct && current_.text == punct; }

  void expect(const char* punct) {
    if (!at(punct)) lexer_.fail(std::string("expected '") + punct + "' but found '" + current_.text + "'", current_.line);
    advance();
  }

  Token expect_word(const char* what) {
    if (current_.kind != Token::Word) lexer_.fail(std::string("expected ") + what + " but found '" + current_.text + "'", current_.line);
    Token token = current_;
    advance();
    return token;
  }

  std::vector<std::string> arguments() {
    std::vector<std::string> values;
    std::string pending;
    bool have = false;
    while (!at(")")) {
      if (current_.kind == Token::End) lexer_.fail("unterminated argument list", current_.line);
      if (at(",")) {
        values.push_back(pending);
        pending.clear();
        have = false;
      } else if (current_.kind == Token::Punct) {
        lexer_.fail("unexpected '" + current_.text + "' in argument list", current_.line);
      } else {
        if (have) pending += ' ';
        pending += current_.text;
        have = true;
      }
      advance();
    }
    if (have || !values.empty()) values.push_back(pending);
    advance();
    return values;
  }

  void body(Group& group) {
    while (!at("}")) {
      if (current_.kind == Token::End) lexer_.fail("group '" + group.type + "' is not closed", group.line);
      if (at(";")) {
        advance();
        continue;
      }
      Token name = expect_word("attribute or group");
      if (at(":")) {
        int line = current_.logical_line;
        advance();
        Attribute attribute{name.text, {}, false, name.line};
        std::string value;
        bool have = false;
        while (!at(";") && !at("}") && current_.kind != Token::End && current_.logical_line == line) {
          if (have) value += ' ';
          value += current_.text;
          have = true;
          advance();
        }
        if (!have) lexer_.fail("attribute '" + name.text + "' has no value", name.line);
        if (at(";")) advance();
        attribute.values.push_back(value);
        group.attributes.push_back(std::move(attribute));
      } else if (at("(")) {
        advance();
        std::vector<std::string> args = arguments();
        if (at("{")) {
          advance();
          Group child;
          child.type = name.text;
          child.names = std::move(args);
          child.line = name.line;
          body(child);
          group.groups.push_back(std::move(child));
        } else {
          if (at(";")) advance();
          group.attributes.push_back({name.text, std::move(args), true, name.line});
        }
      } else {
        lexer_.fail("expected ':' or '(' after '" + name.text + "'", name.line);
      }
    }
    advance();
  }

  Lexer& lexer_;
  Token current_{Token::End, "", 0};
};

}  // namespace

const Attribute* Group::find(const std::string& attribute) const {
  for (const auto& item : attributes)
    if (item.name == attribute) return &item;
  return nullptr;
}

std::string Group::value(const std::string& attribute, const std::string& fallback) const {
  const Attribute* item = find(attribute);
  if (!item || item->values.empty()) return fallback;
  return item->values.front();
}

double Group::number(const std::string& attribute) const {
  const Attribute* item = find(attribute);
  if (!item || item->values.empty())
    throw ParseError("group " + type + " (" + name() + ") at line " + std::to_string(line) + " has no " + attribute);
  std::vector<double> values = parse_numbers(item->values.front(), attribute + " at line " + std::to_string(item->line));
  if (values.size() != 1) throw ParseError(attribute + " at line " + std::to_string(item->line) + " is not one number");
  return values.front();
}

std::vector<const Group*> Group::children(const std::string& group_type) const {
  std::vector<const Group*> found;
  for (const auto& child : groups)
    if (child.type == group_type) found.push_back(&child);
  return found;
}

const Group* Group::child(const std::string& group_type, const std::string& group_name) const {
  for (const auto& item : groups)
    if (item.type == group_type && item.name() == group_name) return &item;
  return nullptr;
}

std::vector<double> parse_numbers(const std::string& text, const std::string& where) {
  std::vector<double> values;
  std::string item;
  std::istringstream stream(text);
  while (std::getline(stream, item, ',')) {
    size_t first = item.find_first_not_of(" \t\r\n");
    if (first == std::string::npos) throw ParseError(where + ": empty number in '" + text + "'");
    size_t last = item.find_last_not_of(" \t\r\n");
    std::string word = item.substr(first, last - first + 1);
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (end != word.c_str() + word.size()) throw ParseError(where + ": '" + word + "' is not a number");
    values.push_back(value);
  }
  if (values.empty()) throw ParseError(where + ": no numbers");
  return values;
}

Group parse(std::istream& input, const std::string& source) {
  Lexer lexer(input, source);
  Parser parser(lexer);
  return parser.top();
}

std::string read_text(const std::string& path) {
  gzFile file = gzopen(path.c_str(), "rb");
  if (!file) throw ParseError(path + ": cannot open");
  std::string text;
  char buffer[1 << 16];
  int count;
  while ((count = gzread(file, buffer, sizeof buffer)) > 0) text.append(buffer, count);

  // A stream cut short ends gzread with 0 rather than -1, and only gzerror reports it. zlib puts
  // the path in front of its own message, and that copy is dropped.
  int status = Z_OK;
  std::string reason = gzerror(file, &status);
  if (reason.rfind(path + ": ", 0) == 0) reason.erase(0, path.size() + 2);
  int closed = gzclose(file);
  if (count < 0 || status != Z_OK) throw ParseError(path + ": read error (" + reason + ")");
  if (closed != Z_OK) throw ParseError(path + ": read error (" + zError(closed) + ")");
  return text;
}

Group read_file(const std::string& path) {
  std::istringstream stream(read_text(path));
  return parse(stream, path);
}

}  // namespace racorr::liberty
