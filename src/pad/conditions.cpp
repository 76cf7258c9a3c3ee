// Kit path conditions for when and COND
#include "pad/conditions.h"

#include <fstream>
#include <map>
#include <set>
#include <stdexcept>

#include "liberty/reader.h"
#include "liberty/writer.h"
#include "verilog/expression.h"

namespace vetrace::pad {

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

const verilog::Path* holding_path(const verilog::Module& module, const std::string& source,
                                  const std::string& destination, const std::map<std::string, int>& bits,
                                  const std::string& state) {
  verilog::RangeLookup ranges = [&module](const std::string& name) { return module.range(name); };

  // find the paths that hold
  std::vector<const verilog::Path*> holding;
  for (const verilog::Path& path : module.paths) {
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
                                 ") reads " + bit + ", which the when \"" + state + "\" leaves open");
      }
    }
    if (verilog::evaluate_condition(*path.condition, bits, ranges)) holding.push_back(&path);
  }
  if (holding.size() > 1) {
    throw std::runtime_error(module.name + ": " + std::to_string(holding.size()) + " paths from " + source + " to " +
                             destination + " hold in the state \"" + state + "\", not one");
  }
  return holding.empty() ? nullptr : holding.front();
}

namespace {

std::map<std::string, int> bits_of_when(const std::string& when) {
  std::map<std::string, int> bits;
  for (const std::string& literal : liberty::when_literals(when)) {
    bool negated = !literal.empty() && literal[0] == '!';
    bits[negated ? literal.substr(1) : literal] = negated ? 0 : 1;
  }
  return bits;
}

}  // namespace

bool KitPaths::covers(const std::string& source, const std::string& destination, const std::string& when) const {
  return holding_path(module_, source, destination, bits_of_when(when), when) != nullptr;
}

std::string KitPaths::condition(const std::string& source, const std::string& destination,
                                const std::string& when) const {
  const verilog::Path* path = holding_path(module_, source, destination, bits_of_when(when), when);
  if (!path) {
    throw std::runtime_error(module_.name + ": 0 paths from " + source + " to " + destination + " hold in the state \"" +
                             when + "\", not one");
  }
  return path->kind == verilog::PathKind::Simple ? "" : condition_source_text(*path);
}

namespace {

const PortName& mapped(const PortMap& ports, const std::string& verilog_name) {
  const PortName* name = ports.by_verilog(verilog_name);
  if (!name) throw std::runtime_error(ports.cell + ": the port map has no port " + verilog_name);
  return *name;
}

std::string bit_name(const verilog::Expression& term) {
  using Kind = verilog::Expression::Kind;
  if (term.kind == Kind::Identifier) return term.text;
  if (term.kind == Kind::Select && !term.part && term.msb == term.lsb)
    return term.text + "[" + std::to_string(term.msb) + "]";
  throw std::runtime_error(term.location.text() + ": '" + verilog::format(term) + "' is not one bit");
}

bool one_bit_constant(const verilog::Expression& term, int& value) {
  if (term.kind != verilog::Expression::Kind::Number || term.unknown != 0 || term.real) return false;
  if (term.value > 1) return false;
  value = static_cast<int>(term.value);
  return true;
}

// Liberty text of one node, with its precedence: 3 a literal, 2 an and, 1 an or
std::string liberty_text(const verilog::Expression& node, const PortMap& ports, int& precedence) {
  using Kind = verilog::Expression::Kind;
  auto fail = [&]() -> std::string {
    throw std::runtime_error(node.location.text() + ": '" + verilog::format(node) + "' has no Liberty form");
  };
  if (node.kind == Kind::Identifier || node.kind == Kind::Select) {
    precedence = 3;
    return mapped(ports, bit_name(node)).liberty;
  }
  if (node.kind == Kind::Unary && (node.text == "!" || node.text == "~") && node.operands.size() == 1) {
    const auto& operand = *node.operands[0];
    if (operand.kind != Kind::Identifier && operand.kind != Kind::Select) return fail();
    precedence = 3;
    return "!" + mapped(ports, bit_name(operand)).liberty;
  }
  if (node.kind != Kind::Binary || node.operands.size() != 2) return fail();
  const auto& left = *node.operands[0];
  const auto& right = *node.operands[1];

  // read a bit compared with one constant bit
  if (node.text == "==" || node.text == "===" || node.text == "!=" || node.text == "!==") {
    int value = 0;
    const verilog::Expression* bit = nullptr;
    if (one_bit_constant(right, value)) bit = &left;
    else if (one_bit_constant(left, value)) bit = &right;
    else return fail();
    if (node.text[0] == '!') value = 1 - value;
    precedence = 3;
    return (value ? "" : "!") + mapped(ports, bit_name(*bit)).liberty;
  }

  // join the two sides
  bool conjunction = node.text == "&" || node.text == "&&";
  bool disjunction = node.text == "|" || node.text == "||";
  if (!conjunction && !disjunction) return fail();
  int own = conjunction ? 2 : 1, left_precedence = 0, right_precedence = 0;
  std::string left_text = liberty_text(left, ports, left_precedence);
  std::string right_text = liberty_text(right, ports, right_precedence);
  if (left_precedence < own) left_text = "(" + left_text + ")";
  if (right_precedence < own) right_text = "(" + right_text + ")";
  precedence = own;
  return left_text + (conjunction ? " & " : " | ") + right_text;
}

int bit_level(const StaticPin& pin) { return pin.level == "0" ? 0 : 1; }

}  // namespace

std::string liberty_condition(const verilog::Expression& condition, const PortMap& ports) {
  int precedence = 0;
  return liberty_text(condition, ports, precedence);
}

ArcCondition arc_condition(const verilog::Module& module, const PortMap& ports, const std::string& source,
                           const std::string& destination, const std::vector<StaticPin>& state) {
  std::map<std::string, int> bits;
  for (const auto& pin : state) {
    if (!bits.emplace(pin.pin, bit_level(pin)).second)
      throw std::runtime_error(module.name + ": pin " + pin.pin + " is set twice in the state of " + source);
  }
  ArcCondition result;
  std::string state_text;
  for (const auto& pin : state) state_text += (state_text.empty() ? "" : " & ") + std::string(bit_level(pin) ? "" : "!") + pin.pin;
  const verilog::Path* path = holding_path(module, source, destination, bits, state_text);

  // start with the path's own terms
  std::set<std::string> read;
  std::vector<std::string> terms;
  if (path) {
    result.kit_line = path->location.line;
    if (path->kind == verilog::PathKind::Conditional) {
      verilog::RangeLookup ranges = [&module](const std::string& name) { return module.range(name); };
      for (const auto& bit : verilog::input_bits(*path->condition, ranges)) read.insert(bit);
      int precedence = 0;
      std::string text = liberty_text(*path->condition, ports, precedence);
      terms.push_back(precedence < 2 ? "(" + text + ")" : text);
      result.sdf_cond = condition_source_text(*path);
    }
  } else {
    result.no_path = "no path from " + source + " to " + destination + " in " + module.name + " holds in this state";
  }

  // add every pin of the state that the path does not read
  for (const auto& pin : state) {
    if (read.count(pin.pin)) continue;
    terms.push_back((bit_level(pin) ? "" : "!") + mapped(ports, pin.pin).liberty);
  }
  for (const auto& term : terms) result.when += (result.when.empty() ? "" : " & ") + term;
  return result;
}

void derive_conditions(Pad& pad, const verilog::Module& module, const PortMap& ports) {
  for (auto& mode : pad.modes) {
    bool switch_set = false;
    for (auto& arc : mode.arcs) {
      std::vector<StaticPin> state = arc.held;
      state.insert(state.end(), mode.pins.begin(), mode.pins.end());
      state.insert(state.end(), pad.enables.begin(), pad.enables.end());
      ArcCondition condition = arc_condition(module, ports, arc.related_pin, arc.pin, state);
      arc.related_liberty = mapped(ports, arc.related_pin).liberty;
      arc.when = condition.when;
      arc.sdf_cond = condition.sdf_cond;
      arc.kit_line = condition.kit_line;
      arc.no_path = condition.no_path;

      // keep the mode's conditions for the writers
      if (arc.kind == ArcKind::data) {
        mode.when = arc.when;
        mode.sdf_cond = arc.sdf_cond;
        continue;
      }
      if (switch_set && (mode.switch_when != arc.when || mode.switch_sdf_cond != arc.sdf_cond)) {
        throw std::runtime_error(pad.cell + " mode " + mode.name + ": the OE_N arcs derive different conditions");
      }
      mode.switch_when = arc.when;
      mode.switch_sdf_cond = arc.sdf_cond;
      switch_set = true;
    }
  }
}

}  // namespace vetrace::pad
