// Liberty reader
#include "liberty/reader.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace vetrace::liberty {

namespace {

// Lexer

enum class Kind { Word, String, Punct, End };

struct Token {
  Kind kind = Kind::End;
  std::string text;
  int line = 0;
};

bool is_punct(char c) {
  return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',';
}

std::string describe(const Token& token) {
  switch (token.kind) {
    case Kind::End:
      return "end of input";
    case Kind::String:
      return "string \"" + token.text + "\"";
    default:
      return "'" + token.text + "'";
  }
}

// A text as a message shows it, cut short when long
std::string shown(const std::string& text) {
  constexpr size_t shown_characters = 80;
  if (text.size() <= shown_characters) return text;
  return text.substr(0, shown_characters) + "... (" + std::to_string(text.size()) + " characters)";
}

class Lexer {
 public:
  Lexer(const std::string& text, const std::string& source) : text_(text), source_(source) {}

  [[noreturn]] void fail(int line, const std::string& message) const {
    throw ParseError(source_ + ":" + std::to_string(line) + ": " + message);
  }

  Token next() {
    skip_blanks_and_comments();
    Token token;
    token.line = line_;
    if (pos_ >= text_.size()) return token;

    char c = text_[pos_];
    if (is_punct(c)) {
      token.kind = Kind::Punct;
      token.text = std::string(1, c);
      ++pos_;
      return token;
    }
    if (c == '"') return read_string();
    if (c == '\\') fail(line_, "stray backslash not followed by a line end");

    // Read an unquoted word
    token.kind = Kind::Word;
    while (pos_ < text_.size()) {
      char w = text_[pos_];
      if (std::isspace(static_cast<unsigned char>(w)) || is_punct(w) || w == '"' || w == '\\') break;
      if (w == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') break;
      token.text += w;
      ++pos_;
    }
    return token;
  }

 private:
  // Backslash, optional blanks, line end: returns the length of that run, or 0
  size_t continuation_at(size_t at) const {
    if (at >= text_.size() || text_[at] != '\\') return 0;
    size_t end = at + 1;
    while (end < text_.size() && (text_[end] == ' ' || text_[end] == '\t' || text_[end] == '\r')) ++end;
    if (end < text_.size() && text_[end] == '\n') return end + 1 - at;
    return 0;
  }

  void skip_blanks_and_comments() {
    while (pos_ < text_.size()) {
      char c = text_[pos_];
      if (c == '\n') {
        ++line_;
        ++pos_;
      } else if (std::isspace(static_cast<unsigned char>(c))) {
        ++pos_;
      } else if (size_t length = continuation_at(pos_)) {
        pos_ += length;
        ++line_;
      } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
        skip_comment();
      } else {
        return;
      }
    }
  }

  void skip_comment() {
    int start_line = line_;
    size_t close = text_.find("*/", pos_ + 2);
    if (close == std::string::npos) fail(start_line, "comment is not closed");
    for (size_t i = pos_; i < close; ++i)
      if (text_[i] == '\n') ++line_;
    pos_ = close + 2;
  }

  Token read_string() {
    Token token;
    token.kind = Kind::String;
    token.line = line_;
    ++pos_;
    while (true) {
      if (pos_ >= text_.size() || text_[pos_] == '\n')
        fail(token.line, "string is not terminated on its line");
      char c = text_[pos_];
      if (c == '"') {
        ++pos_;
        return token;
      }
      if (size_t length = continuation_at(pos_)) {
        pos_ += length;
        ++line_;
        continue;
      }

      // Keep an escaped quote, pass other escapes through untouched
      if (c == '\\' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '"') {
        token.text += '"';
        pos_ += 2;
        continue;
      }
      token.text += c;
      ++pos_;
    }
  }

  const std::string& text_;
  const std::string& source_;
  size_t pos_ = 0;
  int line_ = 1;
};

// Parser

class Parser {
 public:
  Parser(const std::string& text, const std::string& source) : lexer_(text, source), source_(source) {
    advance();
  }

  Group parse_library() {
    if (current_.kind == Kind::End) lexer_.fail(current_.line, "no library group in input");
    Group top;
    top.source = source_;
    if (!parse_statement(top) || top.children.empty())
      lexer_.fail(top.line ? top.line : 1, "input must start with a library group");
    Group library = std::move(top.children.front());
    if (library.type != "library")
      lexer_.fail(library.line, "top group is '" + library.type + "', expected 'library'");
    if (current_.kind != Kind::End)
      lexer_.fail(current_.line, "stray " + describe(current_) + " after the library group");
    return library;
  }

 private:
  void advance() { current_ = lexer_.next(); }

  bool is_punct(const char* text) const { return current_.kind == Kind::Punct && current_.text == text; }

  bool is_value() const { return current_.kind == Kind::Word || current_.kind == Kind::String; }

  // Reads one statement into `parent`; returns false on a closing brace
  bool parse_statement(Group& parent) {
    if (is_punct("}")) return false;
    if (current_.kind != Kind::Word)
      lexer_.fail(current_.line, "stray " + describe(current_) + " where an attribute or group name belongs");

    Token name = current_;
    advance();

    if (is_punct(":")) {
      parse_simple(parent, name);
    } else if (is_punct("(")) {
      advance();
      std::vector<std::string> args = parse_args(name);
      if (is_punct(";")) {
        advance();
        parent.complex.emplace_back(name.text, std::move(args));
      } else if (is_punct("{")) {
        advance();
        parse_group_body(parent, name, std::move(args));
      } else {
        lexer_.fail(name.line, "missing ';' after attribute '" + name.text + "'");
      }
    } else {
      lexer_.fail(name.line, "expected ':' or '(' after '" + name.text + "', found " + describe(current_));
    }
    return true;
  }

  // A simple value may be several words, but only on the line where it starts,
  // so that a missing semicolon is caught instead of swallowing the next line.
  void parse_simple(Group& parent, const Token& name) {
    advance();
    if (!is_value())
      lexer_.fail(name.line, "attribute '" + name.text + "' has no value, found " + describe(current_));
    int value_line = current_.line;
    std::string value = current_.text;
    advance();
    while (is_value() && current_.line == value_line) {
      value += " " + current_.text;
      advance();
    }
    if (!is_punct(";")) lexer_.fail(name.line, "missing ';' after attribute '" + name.text + "'");
    advance();
    parent.simple.emplace_back(name.text, std::move(value));
  }

  std::vector<std::string> parse_args(const Token& name) {
    std::vector<std::string> args;
    if (is_punct(")")) {
      advance();
      return args;
    }
    while (true) {
      if (!is_value())
        lexer_.fail(current_.line, "bad argument list of '" + name.text + "': found " + describe(current_));
      std::string arg = current_.text;
      advance();
      while (is_value()) {
        arg += " " + current_.text;
        advance();
      }
      args.push_back(std::move(arg));

      if (is_punct(")")) {
        advance();
        return args;
      }
      if (!is_punct(","))
        lexer_.fail(current_.line, "bad argument list of '" + name.text + "': found " + describe(current_));
      advance();
    }
  }

  void parse_group_body(Group& parent, const Token& name, std::vector<std::string> args) {
    // Refuse nesting past the bound before recursing into it
    if (depth_ == maximum_group_depth)
      lexer_.fail(name.line, "group '" + shown(name.text) + "' nests " + std::to_string(depth_ + 1) +
                                 " groups deep, more than the " + std::to_string(maximum_group_depth) +
                                 " this reader takes");
    ++depth_;

    Group group;
    group.type = name.text;
    group.args = std::move(args);
    group.line = name.line;
    group.source = source_;
    while (true) {
      if (current_.kind == Kind::End)
        lexer_.fail(current_.line, "input ends inside group '" + name.text + "' opened at line " +
                                       std::to_string(name.line));
      if (!parse_statement(group)) break;
    }
    advance();
    --depth_;
    parent.children.push_back(std::move(group));
  }

  Lexer lexer_;
  const std::string& source_;
  Token current_;
  int depth_ = 0;
};

// When expressions

bool is_binary(const std::string& token) {
  return token == "&" || token == "|" || token == "^" || token == "*" || token == "+";
}

bool is_operator(const std::string& token) {
  return is_binary(token) || token == "!" || token == "(" || token == ")";
}

// Words and one-character operators of a when or a function, blanks dropped
std::vector<std::string> split_tokens(const std::string& text, const std::string& operators) {
  std::vector<std::string> tokens;
  std::string word;
  auto flush = [&] {
    if (!word.empty()) tokens.push_back(word);
    word.clear();
  };
  for (char c : text) {
    if (std::isspace(static_cast<unsigned char>(c))) {
      flush();
    } else if (operators.find(c) != std::string::npos) {
      flush();
      tokens.emplace_back(1, c);
    } else {
      word += c;
    }
  }
  flush();
  return tokens;
}

std::vector<std::string> when_tokens(const std::string& when) { return split_tokens(when, "&|^*+!()"); }

// Index of the parenthesis closing the one at `open`
size_t closing_paren(const std::vector<std::string>& tokens, size_t open, const std::string& when) {
  int depth = 0;
  for (size_t i = open; i < tokens.size(); ++i) {
    if (tokens[i] == "(") ++depth;
    if (tokens[i] == ")" && --depth == 0) return i;
  }
  throw ParseError("when \"" + when + "\": unbalanced parentheses");
}

std::vector<std::string> normalised_tokens(const std::string& when) {
  std::vector<std::string> tokens = when_tokens(when);

  // Check the parentheses balance
  int depth = 0;
  for (const auto& token : tokens) {
    if (token == "(") ++depth;
    if (token == ")" && --depth < 0) break;
  }
  if (depth != 0) throw ParseError("when \"" + when + "\": unbalanced parentheses");

  // Strip redundant outer parentheses
  while (tokens.size() >= 2 && tokens.front() == "(" && closing_paren(tokens, 0, when) == tokens.size() - 1) {
    tokens.pop_back();
    tokens.erase(tokens.begin());
  }
  return tokens;
}

double resistance_unit_ohm(const Group& library) {
  const std::string name = "pulling_resistance_unit";
  const std::string* unit = library.find_simple(name);
  if (!unit) throw ParseError(library.where() + "header attribute " + name + " is missing");

  // Split "1kohm" into its number and its unit
  size_t split = 0;
  while (split < unit->size() && !std::isalpha(static_cast<unsigned char>((*unit)[split]))) ++split;
  std::string suffix = unit->substr(split);
  double scale = 0;
  if (suffix == "ohm") scale = 1;
  if (suffix == "kohm" || suffix == "Kohm") scale = 1e3;
  if (suffix == "Mohm") scale = 1e6;
  if (scale == 0)
    throw ParseError(library.where() + "header attribute " + name + " \"" + *unit + "\" is not a resistance unit");
  try {
    return parse_number(unit->substr(0, split), name) * scale;
  } catch (const ParseError& error) {
    throw ParseError(library.where() + error.what());
  }
}

}  // namespace

// Group lookups

const std::string* Group::find_simple(const std::string& name) const {
  for (const auto& [key, value] : simple)
    if (key == name) return &value;
  return nullptr;
}

const std::vector<std::string>* Group::find_complex(const std::string& name) const {
  for (const auto& [key, values] : complex)
    if (key == name) return &values;
  return nullptr;
}

std::vector<const Group*> Group::children_of(const std::string& child_type) const {
  std::vector<const Group*> found;
  for (const auto& child : children)
    if (child.type == child_type) found.push_back(&child);
  return found;
}

const Group* Group::find_child(const std::string& child_type, const std::string& name) const {
  for (const auto& child : children)
    if (child.type == child_type && !child.args.empty() && child.args.front() == name) return &child;
  return nullptr;
}

std::string Group::where() const {
  return (source.empty() ? std::string("<liberty>") : source) + ":" + std::to_string(line) + ": ";
}

// Entry points

Group parse_text(const std::string& text, const std::string& source_name) {
  Parser parser(text, source_name);
  return parser.parse_library();
}

Group parse_file(const std::string& path) {
  std::error_code error;
  if (!std::filesystem::is_regular_file(path, error)) throw ParseError(path + ": no such Liberty file");

  std::ifstream in(path, std::ios::binary);
  if (!in) throw ParseError(path + ": cannot open");
  std::ostringstream text;
  text << in.rdbuf();
  if (in.bad()) throw ParseError(path + ": read failed");
  return parse_text(text.str(), path);
}

double parse_number(const std::string& text, const std::string& what) {
  size_t begin = text.find_first_not_of(" \t");
  size_t end = text.find_last_not_of(" \t");
  if (begin == std::string::npos) throw ParseError(what + " is empty, expected a number");
  std::string trimmed = text.substr(begin, end - begin + 1);

  char* stop = nullptr;
  double value = std::strtod(trimmed.c_str(), &stop);
  if (stop != trimmed.c_str() + trimmed.size() || !std::isfinite(value))
    throw ParseError(what + " \"" + text + "\" is not a number");
  return value;
}

Thresholds read_thresholds(const Group& library) {
  auto number = [&](const std::string& name) {
    const std::string* value = library.find_simple(name);
    if (!value) throw ParseError(library.where() + "header attribute " + name + " is missing");
    try {
      return parse_number(*value, name);
    } catch (const ParseError& error) {
      throw ParseError(library.where() + "header attribute " + error.what());
    }
  };

  Thresholds thresholds{};
  thresholds.input_rise_pct = number("input_threshold_pct_rise");
  thresholds.input_fall_pct = number("input_threshold_pct_fall");
  thresholds.output_rise_pct = number("output_threshold_pct_rise");
  thresholds.output_fall_pct = number("output_threshold_pct_fall");
  thresholds.slew_lower_rise_pct = number("slew_lower_threshold_pct_rise");
  thresholds.slew_upper_rise_pct = number("slew_upper_threshold_pct_rise");
  thresholds.slew_lower_fall_pct = number("slew_lower_threshold_pct_fall");
  thresholds.slew_upper_fall_pct = number("slew_upper_threshold_pct_fall");
  thresholds.slew_derate = number("slew_derate_from_library");

  // Scale the tri-state resistances to ohms
  double unit_ohm = resistance_unit_ohm(library);
  thresholds.pullup_res_ohm = number("three_state_pullup_res") * unit_ohm;
  thresholds.pulldn_res_ohm = number("three_state_pulldn_res") * unit_ohm;
  return thresholds;
}

std::string normalise_when(const std::string& when) {
  std::vector<std::string> tokens = normalised_tokens(when);

  // Rejoin with single blanks around binary operators
  std::string out;
  bool operand_before = false;
  for (const auto& token : tokens) {
    if (is_binary(token)) {
      out += " " + token + " ";
      operand_before = false;
    } else if (token == ")") {
      out += token;
      operand_before = true;
    } else {
      // Liberty reads two operands side by side as AND; keep one blank between them
      if (operand_before) out += " ";
      out += token;
      operand_before = !is_operator(token);
    }
  }
  return out;
}

std::set<std::string> when_literals(const std::string& when) {
  std::vector<std::string> tokens = normalised_tokens(when);
  std::set<std::string> literals;
  auto reject = [&](const std::string& why) {
    throw ParseError("when \"" + when + "\" is not a plain conjunction: " + why);
  };

  // Walk literal (& literal)*
  size_t i = 0;
  while (i < tokens.size()) {
    std::string literal;
    if (tokens[i] == "!") {
      literal = "!";
      ++i;
    }
    if (i >= tokens.size()) reject("'!' without a signal");
    if (is_operator(tokens[i])) reject("unexpected '" + tokens[i] + "'");
    literal += tokens[i++];
    literals.insert(literal);

    if (i == tokens.size()) break;
    if (tokens[i] != "&") reject(is_operator(tokens[i]) ? "operator '" + tokens[i] + "'" : "missing '&' before '" + tokens[i] + "'");
    if (++i == tokens.size()) reject("trailing '&'");
  }
  return literals;
}

namespace {

// Recursive descent over the tokens: OR of ANDs of XORs of negated operands
class FunctionReader {
 public:
  FunctionReader(const std::string& function, const std::map<std::string, int>* values, const std::string& where)
      : function_(function), where_(where), tokens_(split_tokens(function, "&|^*+!()'")), values_(values) {}

  bool read() {
    if (tokens_.empty()) fail("it is empty");
    bool value = either();
    if (at_ < tokens_.size()) fail("unexpected '" + shown(tokens_[at_]) + "'");
    return value;
  }
  const std::vector<std::string>& names() const { return names_; }

 private:
  [[noreturn]] void fail(const std::string& why) const {
    throw ParseError(where_ + "function \"" + shown(function_) + "\" cannot be read: " + why);
  }
  bool next_is(const char* token) const { return at_ < tokens_.size() && tokens_[at_] == token; }
  bool starts_operand() const {
    return at_ < tokens_.size() && (tokens_[at_] == "!" || tokens_[at_] == "(" || !is_operator(tokens_[at_])) &&
           tokens_[at_] != "'";
  }

  bool either() {
    bool value = both();
    while (next_is("|") || next_is("+")) {
      ++at_;
      value = both() || value;
    }
    return value;
  }
  bool both() {
    bool value = exclusive();
    while (next_is("&") || next_is("*") || starts_operand()) {
      if (!starts_operand()) ++at_;
      value = exclusive() && value;
    }
    return value;
  }
  bool exclusive() {
    bool value = negated();
    while (next_is("^")) {
      ++at_;
      value = negated() != value;
    }
    return value;
  }
  // Counts a run of ! in a loop, so a long run takes no stack
  bool negated() {
    bool invert = false;
    while (next_is("!")) {
      ++at_;
      invert = !invert;
    }
    bool value = operand();
    while (next_is("'")) {
      ++at_;
      value = !value;
    }
    return value != invert;
  }
  bool operand() {
    if (at_ >= tokens_.size()) fail("an operand is missing at its end");
    std::string token = tokens_[at_++];
    if (token == "(") {
      // Refuse nesting past the bound before recursing into it
      if (depth_ == maximum_function_depth)
        fail("its parentheses nest more than " + std::to_string(maximum_function_depth) + " deep");
      ++depth_;
      bool value = either();
      if (!next_is(")")) fail("a parenthesis is not closed");
      ++at_;
      --depth_;
      return value;
    }
    if (is_operator(token) || token == "'") fail("unexpected '" + token + "'");
    if (token == "0" || token == "1") return token == "1";
    if (std::find(names_.begin(), names_.end(), token) == names_.end()) names_.push_back(token);
    if (!values_) return false;
    auto value = values_->find(token);
    if (value == values_->end()) fail(shown(token) + " has no value");
    return value->second != 0;
  }

  std::string function_;
  std::string where_;
  std::vector<std::string> tokens_;
  const std::map<std::string, int>* values_;
  std::size_t at_ = 0;
  int depth_ = 0;
  std::vector<std::string> names_;
};

}  // namespace

bool evaluate_function(const std::string& function, const std::map<std::string, int>& values,
                       const std::string& where) {
  return FunctionReader(function, &values, where).read();
}

std::vector<std::string> function_names(const std::string& function, const std::string& where) {
  FunctionReader reader(function, nullptr, where);
  reader.read();
  return reader.names();
}

}  // namespace vetrace::liberty
