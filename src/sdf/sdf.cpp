// SDF files of the pads
#include "sdf/sdf.h"

#include <array>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <sstream>

namespace vetrace::sdf {

const std::array<const char*, tri_state_slots> slot_names = {"01", "10", "0Z", "Z1", "1Z", "Z0"};

double File::resolution_ns() const { return timescale_ns * std::pow(10.0, -decimals); }

namespace {

std::string number_text(double value, int decimals) {
  std::ostringstream text;
  text << std::fixed << std::setprecision(decimals) << value;
  return text.str();
}

// Shortest text of a header number
std::string plain_number(double value) {
  std::ostringstream text;
  text << std::setprecision(10) << value;
  return text.str();
}

std::string triple(double value) {
  std::string text = plain_number(value);
  return text + ":" + text + ":" + text;
}

std::string timescale_text(double timescale_ns) {
  if (timescale_ns == 1) return "1ns";
  if (timescale_ns == 0.1) return "100ps";
  if (timescale_ns == 0.01) return "10ps";
  if (timescale_ns == 0.001) return "1ps";
  throw std::invalid_argument("no SDF timescale for " + plain_number(timescale_ns) + " ns");
}

}  // namespace

std::string write_text(const File& file) {
  std::ostringstream out;
  out << "(DELAYFILE\n";
  out << "  (SDFVERSION \"3.0\")\n";
  out << "  (DESIGN \"" << file.design << "\")\n";
  out << "  (VOLTAGE " << triple(file.voltage) << ")\n";
  out << "  (PROCESS \"" << file.process << "\")\n";
  out << "  (TEMPERATURE " << triple(file.temperature) << ")\n";
  out << "  // reference point: input transition " << plain_number(file.reference.transition_ns)
      << " ns, PAD load " << plain_number(file.reference.external_load_pf) << " pF external, "
      << plain_number(file.reference.total_load_pf) << " pF total\n";
  out << "  (TIMESCALE " << timescale_text(file.timescale_ns) << ")\n";
  for (const auto& cell : file.cells) {
    out << "  (CELL\n";
    out << "    (CELLTYPE \"" << cell.cell_type << "\")\n";
    out << "    (INSTANCE " << cell.instance << ")\n";
    out << "    (DELAY\n";
    out << "      (ABSOLUTE\n";
    for (const auto& path : cell.paths) {
      std::ostringstream entry;
      entry << "(IOPATH " << path.source << " " << path.destination;
      for (const auto& value : path.values) {
        entry << " (" << (value ? number_text(*value, file.decimals) : "") << ")";
      }
      entry << ")";
      out << "        ";
      if (path.condition.empty()) out << entry.str() << "\n";
      else out << "(COND " << path.condition << " " << entry.str() << ")\n";
    }
    out << "      )\n";
    out << "    )\n";
    out << "  )\n";
  }
  out << ")\n";
  return out.str();
}

namespace {

bool is_blank(char c) { return std::isspace(static_cast<unsigned char>(c)) != 0; }

bool is_digit(char c) { return c >= '0' && c <= '9'; }

// Count of digits from `at`
size_t digits_at(const std::string& text, size_t at) {
  size_t end = at;
  while (end < text.size() && is_digit(text[end])) end++;
  return end - at;
}

// A text as a message shows it, cut short when long
std::string shown(const std::string& text) {
  constexpr size_t shown_characters = 80;
  if (text.size() <= shown_characters) return text;
  return text.substr(0, shown_characters) + "... (" + std::to_string(text.size()) + " characters)";
}

// Fields of the reference comment in the order written, false for any other comment. Each field is a run of
// non-blanks, as write_text gives it.
bool reference_fields(const std::string& comment, std::array<std::string, 3>& fields) {
  static const std::array<std::string, 4> literals = {"// reference point: input transition ", " ns, PAD load ",
                                                      " pF external, ", " pF total"};
  size_t at = 0;
  for (size_t i = 0; i < literals.size(); i++) {
    if (comment.compare(at, literals[i].size(), literals[i]) != 0) return false;
    at += literals[i].size();
    if (i == fields.size()) break;

    // Take the field up to the next blank
    size_t end = at;
    while (end < comment.size() && !is_blank(comment[end])) end++;
    if (end == at) return false;
    fields[i] = comment.substr(at, end - at);
    at = end;
  }

  // Allow trailing blanks only
  for (; at < comment.size(); at++)
    if (!is_blank(comment[at])) return false;
  return true;
}

// Tokens of the SDF text: ( ) quoted strings and words, with their lines
struct Token {
  std::string text;
  int line = 0;
  bool quoted = false;
};

class Reader {
 public:
  Reader(const std::string& text, const std::string& name) : text_(text), name_(name) {}

  File read();

 private:
  [[noreturn]] void fail(const std::string& message, int line) const {
    throw ParseError(name_ + ":" + std::to_string(line) + ": " + message);
  }
  void skip_blanks();
  Token next();
  Token peek();
  void expect(const std::string& text);
  std::string word(const std::string& what);
  std::string quoted(const std::string& what);
  double number(const std::string& text, int line, int* decimals);
  double header_triple(const std::string& what);
  std::string condition_text();
  IoPath io_path();
  Cell cell();

  const std::string& text_;
  std::string name_;
  size_t position_ = 0;
  int line_ = 1;
  int value_decimals_ = -1;
  bool reference_seen_ = false;
  int reference_line_ = 0;
  ReferencePoint reference_;
};

void Reader::skip_blanks() {
  while (position_ < text_.size()) {
    char c = text_[position_];
    if (c == '\n') {
      line_++;
      position_++;
    } else if (std::isspace(static_cast<unsigned char>(c))) {
      position_++;
    } else if (text_.compare(position_, 2, "//") == 0) {
      // read the reference comment, skip any other
      size_t end = text_.find('\n', position_);
      if (end == std::string::npos) end = text_.size();
      std::string comment = text_.substr(position_, end - position_);
      std::array<std::string, 3> fields;
      if (reference_fields(comment, fields)) {
        // peek reads a comment again, so only another line is a second point
        if (reference_seen_ && reference_line_ != line_) fail("a second reference point", line_);
        reference_line_ = line_;
        reference_.transition_ns = number(fields[0], line_, nullptr);
        reference_.external_load_pf = number(fields[1], line_, nullptr);
        reference_.total_load_pf = number(fields[2], line_, nullptr);
        reference_seen_ = true;
      } else if (comment.rfind("// reference", 0) == 0) {
        fail("unreadable reference point: " + shown(comment), line_);
      }
      position_ = end;
    } else {
      return;
    }
  }
}

Token Reader::next() {
  skip_blanks();
  Token token;
  token.line = line_;
  if (position_ >= text_.size()) return token;
  char c = text_[position_];
  if (c == '(' || c == ')') {
    token.text = std::string(1, c);
    position_++;
    return token;
  }
  if (c == '"') {
    size_t end = text_.find('"', position_ + 1);
    if (end == std::string::npos) fail("a string without its closing quote", line_);
    token.text = text_.substr(position_ + 1, end - position_ - 1);
    token.quoted = true;
    position_ = end + 1;
    return token;
  }
  size_t start = position_;
  while (position_ < text_.size()) {
    char d = text_[position_];
    if (std::isspace(static_cast<unsigned char>(d)) || d == '(' || d == ')' || d == '"') break;
    position_++;
  }
  token.text = text_.substr(start, position_ - start);
  return token;
}

Token Reader::peek() {
  size_t position = position_;
  int line = line_;
  Token token = next();
  position_ = position;
  line_ = line;
  return token;
}

void Reader::expect(const std::string& text) {
  Token token = next();
  if (token.text.empty() && !token.quoted) fail("the file ends where " + text + " should be", token.line);
  if (token.quoted || token.text != text) fail("expected " + text + ", read " + token.text, token.line);
}

std::string Reader::word(const std::string& what) {
  Token token = next();
  if (token.quoted || token.text.empty() || token.text == "(" || token.text == ")") {
    fail("expected " + what + ", read '" + token.text + "'", token.line);
  }
  return token.text;
}

std::string Reader::quoted(const std::string& what) {
  Token token = next();
  if (!token.quoted) fail("expected " + what + " in quotes, read " + token.text, token.line);
  return token.text;
}

// Scans -?digits(.digits)?([eE][-+]?digits)? by hand, since std::regex recurses once a character
double Reader::number(const std::string& text, int line, int* decimals) {
  auto garbled = [&] { fail("not a number: '" + shown(text) + "'", line); };

  // Scan the sign and the whole digits
  size_t at = 0;
  if (at < text.size() && text[at] == '-') at++;
  size_t whole = digits_at(text, at);
  if (whole == 0) garbled();
  at += whole;

  // Scan the fraction
  size_t fraction = 0;
  if (at < text.size() && text[at] == '.') {
    fraction = digits_at(text, at + 1);
    if (fraction == 0) garbled();
    at += 1 + fraction;
  }

  // Scan the exponent
  bool exponent = false;
  if (at < text.size() && (text[at] == 'e' || text[at] == 'E')) {
    size_t after = at + 1;
    if (after < text.size() && (text[after] == '-' || text[after] == '+')) after++;
    size_t power = digits_at(text, after);
    if (power == 0) garbled();
    exponent = true;
    at = after + power;
  }
  if (at != text.size()) garbled();

  // Count the decimals of a delay value, which is never written with an exponent
  if (decimals) {
    if (exponent) fail("delay value " + shown(text) + " has an exponent", line);
    *decimals = static_cast<int>(fraction);
  }

  // Convert, refusing what a double cannot hold
  errno = 0;
  char* stop = nullptr;
  double value = std::strtod(text.c_str(), &stop);
  if (stop != text.c_str() + text.size()) garbled();
  if (errno == ERANGE || !std::isfinite(value))
    fail("number '" + shown(text) + "' is out of the range of a double", line);
  return value;
}

double Reader::header_triple(const std::string& what) {
  Token token = next();
  auto parts = token.text;
  std::vector<std::string> fields;
  std::string field;
  std::istringstream stream(parts);
  while (std::getline(stream, field, ':')) fields.push_back(field);
  if (fields.size() != 3 || fields[0] != fields[1] || fields[1] != fields[2]) {
    fail(what + " needs three equal values, read " + shown(token.text), token.line);
  }
  return number(fields[1], token.line, nullptr);
}

// Text after COND up to the IOPATH group, blanks collapsed
std::string Reader::condition_text() {
  skip_blanks();
  int depth = 0;
  std::string text;
  while (position_ < text_.size()) {
    char c = text_[position_];
    if (c == '(' && depth == 0) {
      size_t after = text_.find_first_not_of(" \t\r\n", position_ + 1);
      if (after != std::string::npos && text_.compare(after, 6, "IOPATH") == 0) break;
    }
    if (c == '(') depth++;
    if (c == ')') {
      if (depth == 0) fail("COND closes before its IOPATH", line_);
      depth--;
    }
    if (c == '\n') line_++;
    if (std::isspace(static_cast<unsigned char>(c))) {
      if (!text.empty() && text.back() != ' ') text += ' ';
    } else {
      text += c;
    }
    position_++;
  }
  while (!text.empty() && text.back() == ' ') text.pop_back();
  if (text.empty()) fail("COND without a condition", line_);
  if (position_ >= text_.size()) fail("COND without an IOPATH", line_);
  return text;
}

IoPath Reader::io_path() {
  IoPath path;
  path.line = line_;
  expect("IOPATH");
  path.source = word("the IOPATH source");
  path.destination = word("the IOPATH destination");
  while (peek().text == "(") {
    next();
    Token value = next();
    if (value.text == ")") {
      path.values.push_back(std::nullopt);
      continue;
    }
    int decimals = 0;
    double number_value = number(value.text, value.line, &decimals);
    if (value_decimals_ >= 0 && decimals != value_decimals_) {
      fail("value " + shown(value.text) + " has " + std::to_string(decimals) + " decimals, the file's others " +
               std::to_string(value_decimals_),
           value.line);
    }
    value_decimals_ = decimals;
    path.values.push_back(number_value);
    expect(")");
  }
  expect(")");
  if (path.values.size() != 2 && path.values.size() != tri_state_slots) {
    fail("IOPATH " + path.source + " " + path.destination + " has " + std::to_string(path.values.size()) +
             " values, not 2 or 6",
         path.line);
  }
  return path;
}

Cell Reader::cell() {
  Cell cell;
  expect("(");
  expect("CELLTYPE");
  cell.cell_type = quoted("the CELLTYPE");
  expect(")");
  expect("(");
  expect("INSTANCE");
  cell.instance = word("the INSTANCE");
  expect(")");
  expect("(");
  expect("DELAY");
  expect("(");
  expect("ABSOLUTE");
  while (peek().text == "(") {
    next();
    Token kind = peek();
    if (kind.text == "COND") {
      next();
      std::string condition = condition_text();
      expect("(");
      IoPath path = io_path();
      path.condition = condition;
      expect(")");
      cell.paths.push_back(path);
    } else if (kind.text == "IOPATH") {
      cell.paths.push_back(io_path());
    } else {
      fail("expected COND or IOPATH, read " + kind.text, kind.line);
    }
  }
  expect(")");
  expect(")");
  expect(")");
  return cell;
}

File Reader::read() {
  File file;
  expect("(");
  expect("DELAYFILE");
  bool design = false, voltage = false, process = false, temperature = false, timescale = false;
  while (true) {
    Token open = peek();
    if (open.text != "(") break;
    next();
    Token key = next();
    if (key.text == "CELL") {
      if (!timescale) fail("a CELL before the TIMESCALE", key.line);
      file.cells.push_back(cell());
      continue;
    }
    if (key.text == "SDFVERSION") {
      if (quoted("the SDF version") != "3.0") fail("only SDF 3.0 is written", key.line);
    } else if (key.text == "DESIGN") {
      file.design = quoted("the DESIGN");
      design = true;
    } else if (key.text == "VOLTAGE") {
      file.voltage = header_triple("VOLTAGE");
      voltage = true;
    } else if (key.text == "PROCESS") {
      file.process = quoted("the PROCESS");
      process = true;
    } else if (key.text == "TEMPERATURE") {
      file.temperature = header_triple("TEMPERATURE");
      temperature = true;
    } else if (key.text == "TIMESCALE") {
      std::string scale = word("the TIMESCALE");
      if (scale == "1ns") file.timescale_ns = 1;
      else if (scale == "100ps") file.timescale_ns = 0.1;
      else if (scale == "10ps") file.timescale_ns = 0.01;
      else if (scale == "1ps") file.timescale_ns = 0.001;
      else fail("unknown TIMESCALE " + scale, key.line);
      timescale = true;
    } else {
      fail("unexpected entry " + key.text, key.line);
    }
    expect(")");
  }
  expect(")");
  Token rest = next();
  if (!rest.text.empty() || rest.quoted) fail("text after the DELAYFILE: " + rest.text, rest.line);

  // check the header
  if (!design || !voltage || !process || !temperature || !timescale) {
    fail("the header lacks one of DESIGN, VOLTAGE, PROCESS, TEMPERATURE and TIMESCALE", 1);
  }
  if (!reference_seen_) fail("no reference point comment", 1);
  if (file.cells.empty()) fail("no CELL", line_);
  file.reference = reference_;
  file.decimals = value_decimals_ < 0 ? 0 : value_decimals_;
  return file;
}

}  // namespace

File parse_text(const std::string& text, const std::string& source_name) {
  return Reader(text, source_name).read();
}

File parse_file(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw ParseError("cannot read " + path);
  std::stringstream text;
  text << in.rdbuf();
  return parse_text(text.str(), path);
}

}  // namespace vetrace::sdf
