// Kit path conditions for COND
#include "sdf/conditions.h"

#include <fstream>
#include <map>
#include <stdexcept>

#include "liberty/reader.h"
#include "liberty/writer.h"
#include "verilog/expression.h"

namespace vetrace::sdf {

namespace {

std::string without_blanks(const std::string& text) {
  std::string out;
  for (char c : text)
    if (c != ' ' && c != '\t' && c != '\r' && c != '\n') out += c;
  return out;
}

}  // namespace

std::string condition_source_text(const verilog::Path& path) {
  if (path.kind != verilog::PathKind::Conditional || !path.condition) {
    throw verilog::ParseError(path.location, "the path has no condition");
  }

  // read the source from the if onwards
  std::ifstream in(path.location.file);
  if (!in) throw verilog::ParseError(path.location, "cannot read the source again");
  std::string line, rest;
  for (int number = 1; std::getline(in, line); number++) {
    if (number < path.location.line) continue;
    if (number == path.location.line) {
      if (path.location.column < 1 || static_cast<size_t>(path.location.column) > line.size() + 1)
        throw verilog::ParseError(path.location, "the path's column is outside its line");
      rest = line.substr(path.location.column - 1);
    } else {
      rest += "\n" + line;
    }
    if (rest.size() > 65536) break;
  }
  if (rest.compare(0, 2, "if") != 0) throw verilog::ParseError(path.location, "no if at the path's place");

  // take the text inside the if's parentheses
  size_t open = rest.find('(');
  if (open == std::string::npos) throw verilog::ParseError(path.location, "no ( after the if");
  int depth = 0;
  size_t close = std::string::npos;
  for (size_t k = open; k < rest.size(); k++) {
    if (rest[k] == '(') depth++;
    if (rest[k] == ')' && --depth == 0) {
      close = k;
      break;
    }
  }
  if (close == std::string::npos) throw verilog::ParseError(path.location, "the if's condition does not close");
  std::string text = liberty::normalise_sdf_cond(rest.substr(open + 1, close - open - 1));

  // check it against the parsed condition
  if (without_blanks(text) != without_blanks(verilog::format(*path.condition))) {
    throw verilog::ParseError(path.location, "the source text '" + text + "' is not the parsed condition '" +
                                                 verilog::format(*path.condition) + "'");
  }
  return text;
}

KitPaths::KitPaths(const verilog::Module& module) : module_(module) {}

std::string KitPaths::condition(const std::string& source, const std::string& destination,
                                const std::string& when) const {
  // set the bits of the when
  std::map<std::string, int> bits;
  for (const std::string& literal : liberty::when_literals(when)) {
    bool negated = !literal.empty() && literal[0] == '!';
    bits[negated ? literal.substr(1) : literal] = negated ? 0 : 1;
  }
  verilog::RangeLookup ranges = [this](const std::string& name) { return module_.range(name); };

  // find the paths that hold
  std::vector<const verilog::Path*> holding;
  for (const verilog::Path& path : module_.paths) {
    if (path.edge != verilog::Edge::None) continue;
    bool from = false, to = false;
    for (const auto& term : path.sources) from = from || term.text() == source;
    for (const auto& term : path.destinations) to = to || term.text() == destination;
    if (!from || !to) continue;
    if (path.kind == verilog::PathKind::Ifnone) continue;
    if (path.kind == verilog::PathKind::Simple) {
      holding.push_back(&path);
      continue;
    }
    for (const std::string& bit : verilog::input_bits(*path.condition, ranges)) {
      if (!bits.count(bit)) {
        throw std::runtime_error(path.location.text() + ": the condition of (" + source + " => " + destination +
                                 ") reads " + bit + ", which the when \"" + when + "\" leaves open");
      }
    }
    if (verilog::evaluate_condition(*path.condition, bits, ranges)) holding.push_back(&path);
  }
  if (holding.size() != 1) {
    throw std::runtime_error(module_.name + ": " + std::to_string(holding.size()) + " paths from " + source +
                             " to " + destination + " hold in the state \"" + when + "\", not one");
  }
  const verilog::Path& path = *holding.front();
  return path.kind == verilog::PathKind::Simple ? "" : condition_source_text(path);
}

}  // namespace vetrace::sdf
