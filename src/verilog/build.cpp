// Parser actions
#include "verilog/build.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <limits>
#include <set>

#include "verilog/expression.h"
#include "verilog/path_model.h"
#include "verilog/reader.h"

namespace vetrace::verilog {

namespace {

std::shared_ptr<Expression> node(Expression::Kind kind, const std::string& text, const Location& where) {
  auto made = std::make_shared<Expression>();
  made->kind = kind;
  made->text = text;
  made->location = where;
  return made;
}

std::uint64_t width_mask(int width) { return width >= 64 ? ~0ULL : (1ULL << width) - 1; }

constexpr long long least_index = std::numeric_limits<int>::min();
constexpr long long greatest_index = std::numeric_limits<int>::max();

// Depth of a new node over its operands. Refused past the limit, so that no walk of a tree recurses deeper; the
// ParseError leaves the parser and ends the file.
int depth_over(const std::vector<ExpressionPointer>& operands, const Location& where) {
  int deepest = 0;
  for (const ExpressionPointer& operand : operands)
    if (operand) deepest = std::max(deepest, operand->depth);
  if (deepest >= maximum_expression_depth)
    throw ParseError(where, "expression nested deeper than " + std::to_string(maximum_expression_depth) + " levels");
  return deepest + 1;
}

// Integer index of a select or range, reported and 0 when not a constant integer
int constant_index(Context& context, const ExpressionPointer& index, const std::string& what) {
  std::optional<double> value = constant_value(*index, context.constants[1]);
  if (!value || *value != std::trunc(*value)) {
    context.error(index->location, what + " `" + format(*index) + "` is not a constant integer");
    return 0;
  }
  if (*value < least_index || *value > greatest_index) {
    context.error(index->location, what + " `" + format(*index) + "` is outside the range of an integer");
    return 0;
  }
  return static_cast<int>(*value);
}

std::string range_text(long long msb, long long lsb) {
  return "[" + std::to_string(msb) + ":" + std::to_string(lsb) + "]";
}

std::string select_text(const Expression& select) {
  return select.text + (select.part ? range_text(select.msb, select.lsb) : "[" + std::to_string(select.msb) + "]");
}

bool is_constant_name(const Module& module, const std::string& name) {
  for (const Specparam& specparam : module.specparams)
    if (specparam.name == name) return true;
  for (const Parameter& parameter : module.parameters)
    if (parameter.name == name) return true;
  return false;
}

bool is_declared(const Module& module, const std::string& name) {
  return module.port(name) || module.nets.count(name) > 0;
}

// Select inside its declared range
bool check_select(Context& context, const Expression& select) {
  const Module& module = *context.module;
  if (!is_declared(module, select.text)) return true;
  auto range = module.range(select.text);
  if (!range) {
    context.error(select.location, select_text(select) + " selects a bit of the scalar " + select.text);
    return false;
  }
  long long high = std::max(range->first, range->second);
  long long low = std::min(range->first, range->second);
  if (select.msb < low || select.msb > high || select.lsb < low || select.lsb > high) {
    context.error(select.location, select_text(select) + " selects outside the declared range " +
                                       range_text(range->first, range->second) + " of " + select.text);
    return false;
  }
  return true;
}

// Every select inside its declared range, the first fault reported
bool check_selects(Context& context, const Expression& expression) {
  if (expression.kind == Expression::Kind::Select) return check_select(context, expression);
  for (const ExpressionPointer& operand : expression.operands)
    if (operand && !check_selects(context, *operand)) return false;
  return true;
}

// Names of a path condition declared and narrow enough, the first fault reported
bool check_condition(Context& context, const Expression& expression) {
  const Module& module = *context.module;
  bool named = expression.kind == Expression::Kind::Identifier || expression.kind == Expression::Kind::Select;
  if (!named) {
    for (const ExpressionPointer& operand : expression.operands)
      if (operand && !check_condition(context, *operand)) return false;
    return true;
  }

  // Refuse an undeclared name
  bool declared = is_declared(module, expression.text);
  bool constant = expression.kind == Expression::Kind::Identifier && is_constant_name(module, expression.text);
  if (!declared && !constant) {
    context.error(expression.location, expression.text + " in a condition is not a declared port, net, variable, "
                                       "parameter or specparam of module " + module.name);
    return false;
  }
  if (expression.kind == Expression::Kind::Select && !check_select(context, expression)) return false;

  // Refuse a wide name or select
  long long bits = 1;
  if (expression.kind == Expression::Kind::Select) {
    bits = std::llabs(static_cast<long long>(expression.msb) - expression.lsb) + 1;
  } else if (auto range = module.range(expression.text)) {
    bits = std::llabs(static_cast<long long>(range->first) - range->second) + 1;
  }
  if (bits > maximum_operand_bits) {
    std::string text = expression.kind == Expression::Kind::Select ? select_text(expression) : expression.text;
    context.error(expression.location, too_wide_message(text, bits));
    return false;
  }
  return true;
}

// Resolves min, typ and max of a value against the constants in force
bool resolve(const Context& context, DelayValue& value) {
  std::optional<double> minimum = constant_value(*value.minimum, context.constants[0]);
  std::optional<double> typical = constant_value(*value.typical, context.constants[1]);
  std::optional<double> maximum = constant_value(*value.maximum, context.constants[2]);
  value.constant = minimum && typical && maximum;
  if (!value.constant) return false;
  value.min_value = *minimum;
  value.typ_value = *typical;
  value.max_value = *maximum;
  return true;
}

std::string value_text(const DelayValue& value) {
  if (!value.triple) return format(*value.typical);
  return format(*value.minimum) + ":" + format(*value.typical) + ":" + format(*value.maximum);
}

// Resolves every value of a list, reporting each that is not constant
void resolve_all(Context& context, std::vector<DelayValue>& values, const std::string& what) {
  for (DelayValue& value : values)
    if (!resolve(context, value))
      context.error(value.typical->location, what + " `" + value_text(value) +
                                                 "` is not constant: a name in it is not a specparam or parameter");
}

Port make_port(Context& context, Direction direction, const RangeValue& range, const Named& name) {
  Port port;
  port.name = name.name;
  port.direction = direction;
  port.location = name.location;
  if (range.present) {
    port.has_range = true;
    port.msb = constant_index(context, range.msb, "range of port " + name.name);
    port.lsb = constant_index(context, range.lsb, "range of port " + name.name);
  }
  return port;
}

// Look ports up by name, since a search of the list per port is slow for many thousands
void add_port(Context& context, const Port& port) {
  std::vector<Port>& ports = context.module->ports;
  auto [found, added] = context.port_index.try_emplace(port.name, ports.size());
  if (!added) {
    context.error(port.location, "port " + port.name + " is declared twice; first at " +
                                     ports[found->second].location.text());
    return;
  }
  ports.push_back(port);
}

bool is_terminal(const ExpressionPointer& expression) {
  return expression &&
         (expression->kind == Expression::Kind::Identifier || expression->kind == Expression::Kind::Select);
}

PathTerm term_of(const ExpressionPointer& expression) {
  PathTerm term;
  term.name = expression->text;
  term.location = expression->location;
  if (expression->kind == Expression::Kind::Select) {
    term.has_select = true;
    term.msb = expression->msb;
    term.lsb = expression->lsb;
  }
  return term;
}

// Port named by a path or check, with its direction and bits checked
void check_term(Context& context, const PathTerm& term, bool source, const std::string& what) {
  const Port* port = context.module->port(term.name);
  if (!port) {
    context.error(term.location, term.name + " in " + what + " is not a port of module " + context.module->name);
    return;
  }
  if (source && port->direction == Direction::Output)
    context.error(term.location, "output " + term.name + " cannot be the source of " + what);
  if (!source && port->direction == Direction::Input)
    context.error(term.location, "input " + term.name + " cannot be the destination of " + what);
  if (!term.has_select) return;

  // Check the selected bits against the declared range
  int high = port->has_range ? std::max(port->msb, port->lsb) : 0;
  int low = port->has_range ? std::min(port->msb, port->lsb) : 0;
  for (int bit : {term.msb, term.lsb})
    if (!port->has_range || bit < low || bit > high)
      context.error(term.location, term.text() + " selects outside the declared range of port " + term.name);
}

// Parameter or specparam of a condition as its value, keeping the name for messages. IEEE 1364-2005 section
// 14.2.4 evaluates a path condition at run time, where a parameter holds its value and is no free input.
ExpressionPointer constant_leaf(Context& context, const Expression& name) {
  const Module& module = *context.module;
  auto found = context.constants[1].find(name.text);
  if (found == context.constants[1].end()) {
    context.error(name.location, name.text + " in a condition has no constant value");
    return nullptr;
  }
  double value = found->second;
  if (!std::isfinite(value) || value != std::floor(value) || std::fabs(value) >= 9.2e18) {
    context.error(name.location, name.text + " in a condition is " + std::to_string(value) + ", not an integer");
    return nullptr;
  }

  // Keep a literal's width, else take an integer's 32 bits
  auto leaf = node(Expression::Kind::Number, name.text, name.location);
  leaf->width = 32;
  for (const Parameter& parameter : module.parameters)
    if (parameter.name == name.text && parameter.value && parameter.value->kind == Expression::Kind::Number &&
        !parameter.value->real) {
      leaf->width = parameter.value->width;
      leaf->sized = parameter.value->sized;
    }
  auto whole = static_cast<std::uint64_t>(static_cast<std::int64_t>(value));
  if (leaf->width == 32 && !leaf->sized && value >= 0 && whole > width_mask(32)) leaf->width = 64;
  leaf->value = whole & width_mask(leaf->width);
  return leaf;
}

// Condition with each parameter and specparam replaced by its value
ExpressionPointer with_constants(Context& context, const ExpressionPointer& expression) {
  if (!expression) return expression;
  const Module& module = *context.module;
  if (expression->kind == Expression::Kind::Identifier && !is_declared(module, expression->text) &&
      is_constant_name(module, expression->text)) {
    ExpressionPointer leaf = constant_leaf(context, *expression);
    return leaf ? leaf : expression;
  }

  // Rebuild a node only when an operand changed
  std::vector<ExpressionPointer> operands;
  bool changed = false;
  for (const ExpressionPointer& operand : expression->operands) {
    operands.push_back(with_constants(context, operand));
    changed = changed || operands.back() != operand;
  }
  if (!changed) return expression;
  auto copy = std::make_shared<Expression>(*expression);
  copy->operands = operands;
  return copy;
}

}  // namespace

ExpressionPointer number_expression(Context& context, const std::string& literal, const Location& where) {
  auto number = node(Expression::Kind::Number, literal, where);
  std::string digits;
  for (char c : literal)
    if (c != '_' && c != ' ' && c != '\t') digits += c;

  // Read a real or an unsized decimal
  std::size_t tick = digits.find('\'');
  if (tick == std::string::npos) {
    if (digits.find_first_of(".eE") != std::string::npos) {
      number->real = true;
      number->real_value = std::strtod(digits.c_str(), nullptr);
      return number;
    }
    if (digits.size() > 19) context.error(where, "number " + literal + " is wider than 64 bits");
    number->value = std::strtoull(digits.c_str(), nullptr, 10);
    if (number->value > width_mask(32)) number->width = 64;
    return number;
  }

  // Read the size, the base and the digits
  if (tick > 0) {
    number->sized = true;
    number->width = std::atoi(digits.substr(0, tick).c_str());
    if (number->width < 1 || number->width > 64) {
      context.error(where, "number " + literal + " must be 1 to 64 bits wide");
      number->width = 64;
    }
  }
  std::size_t position = tick + 1;
  if (position < digits.size() && (digits[position] == 's' || digits[position] == 'S')) ++position;
  char base = static_cast<char>(std::tolower(static_cast<unsigned char>(digits.at(position))));
  std::string body = digits.substr(position + 1);
  auto unknown_digit = [](char c) { return c == 'x' || c == 'X' || c == 'z' || c == 'Z' || c == '?'; };

  if (base == 'd') {
    if (body.size() == 1 && unknown_digit(body[0])) {
      number->unknown = width_mask(number->width);
    } else if (body.find_first_not_of("0123456789") != std::string::npos) {
      context.error(where, "decimal number " + literal + " has a digit that is not decimal");
    } else {
      number->value = std::strtoull(body.c_str(), nullptr, 10);
    }
  } else {
    int bits = base == 'b' ? 1 : base == 'o' ? 3 : 4;
    if (static_cast<int>(body.size()) * bits > 64 + bits - 1) context.error(where, "number " + literal + " is wider than 64 bits");
    for (char c : body) {
      number->value <<= bits;
      number->unknown <<= bits;
      int digit = std::isdigit(static_cast<unsigned char>(c)) ? c - '0' : std::tolower(static_cast<unsigned char>(c)) - 'a' + 10;
      if (unknown_digit(c)) {
        number->unknown |= (1ULL << bits) - 1;
      } else if (digit >= (1 << bits)) {
        context.error(where, "digit '" + std::string(1, c) + "' does not belong to the base of " + literal);
      } else {
        number->value |= static_cast<std::uint64_t>(digit);
      }
    }

    // Extend a leading x or z over the full width
    int written = static_cast<int>(body.size()) * bits;
    if (!body.empty() && unknown_digit(body[0]) && written < number->width)
      number->unknown |= width_mask(number->width) & ~width_mask(written);
  }
  number->value &= width_mask(number->width);
  number->unknown &= width_mask(number->width);
  return number;
}

ExpressionPointer identifier_expression(const std::string& name, const Location& where) {
  return node(Expression::Kind::Identifier, name, where);
}

ExpressionPointer select_expression(Context& context, const std::string& name, const ExpressionPointer& msb,
                                    const ExpressionPointer& lsb, const Location& where) {
  auto select = node(Expression::Kind::Select, name, where);
  select->msb = constant_index(context, msb, "index of " + name);
  select->part = msb != lsb;
  select->lsb = select->part ? constant_index(context, lsb, "index of " + name) : select->msb;
  return select;
}

ExpressionPointer indexed_select(Context& context, const std::string& name, const ExpressionPointer& base,
                                 const ExpressionPointer& width, bool ascending, const Location& where) {
  long long start = constant_index(context, base, "index of " + name);
  long long bits = constant_index(context, width, "width of the select of " + name);
  if (bits < 1) {
    context.error(width->location, "width of the select of " + name + " must be at least 1");
    bits = 1;
  }

  // Find the far end in a wider type, since start + width may pass the largest int
  long long msb = ascending ? start + bits - 1 : start;
  long long lsb = ascending ? start : start - bits + 1;
  long long far = ascending ? msb : lsb;
  if (far < least_index || far > greatest_index) {
    context.error(where, name + "[" + std::to_string(start) + (ascending ? "+:" : "-:") + std::to_string(bits) +
                             "] reaches bit " + std::to_string(far) + ", outside any declared range");

    // Stand in a constant, reported once
    return number_expression(context, "0", where);
  }
  auto select = node(Expression::Kind::Select, name, where);
  select->part = true;
  select->msb = static_cast<int>(msb);
  select->lsb = static_cast<int>(lsb);
  return select;
}

ExpressionPointer unary_expression(const std::string& op, const ExpressionPointer& operand, const Location& where) {
  auto made = node(Expression::Kind::Unary, op, where);
  made->operands = {operand};
  made->depth = depth_over(made->operands, where);
  return made;
}

ExpressionPointer binary_expression(const std::string& op, const ExpressionPointer& left,
                                    const ExpressionPointer& right, const Location& where) {
  auto made = node(Expression::Kind::Binary, op, where);
  made->operands = {left, right};
  made->depth = depth_over(made->operands, where);
  made->location = left->location;
  return made;
}

ExpressionPointer ternary_expression(const ExpressionPointer& condition, const ExpressionPointer& when_true,
                                     const ExpressionPointer& when_false, const Location& where) {
  auto made = node(Expression::Kind::Ternary, "?", where);
  made->operands = {condition, when_true, when_false};
  made->depth = depth_over(made->operands, where);
  made->location = condition->location;
  return made;
}

ExpressionPointer concatenation_expression(const std::vector<ExpressionPointer>& items, const Location& where) {
  auto made = node(Expression::Kind::Concatenation, "{", where);
  made->operands = items;
  made->depth = depth_over(made->operands, where);
  return made;
}

ExpressionPointer replication_expression(const ExpressionPointer& count, const std::vector<ExpressionPointer>& items,
                                         const Location& where) {
  auto made = node(Expression::Kind::Replication, "{", where);
  made->operands = {count, concatenation_expression(items, where)};
  made->depth = depth_over(made->operands, where);
  return made;
}

DelayValue single_value(const ExpressionPointer& value) {
  DelayValue made;
  made.minimum = made.typical = made.maximum = value;
  return made;
}

DelayValue triple_value(const ExpressionPointer& minimum, const ExpressionPointer& typical,
                        const ExpressionPointer& maximum) {
  DelayValue made;
  made.minimum = minimum;
  made.typical = typical;
  made.maximum = maximum;
  made.triple = true;
  return made;
}

CheckArgument value_argument(const DelayValue& value, const Location& where) {
  CheckArgument argument;
  argument.empty = false;
  argument.triple = true;
  argument.value = value;
  argument.location = where;
  return argument;
}

CheckArgument event_argument(Edge edge, const std::string& descriptors, const ExpressionPointer& terminal,
                             const Location& where) {
  CheckArgument argument;
  argument.empty = false;
  argument.edge = edge;
  argument.descriptors = descriptors;
  argument.expression = terminal;
  argument.value = single_value(terminal);
  argument.location = where;
  return argument;
}

PathTerm path_term(Context& context, const std::string& name, const ExpressionPointer& msb,
                   const ExpressionPointer& lsb, const Location& where) {
  PathTerm term;
  term.name = name;
  term.location = where;
  if (msb) {
    term.has_select = true;
    term.msb = constant_index(context, msb, "index of " + name);
    term.lsb = msb == lsb ? term.msb : constant_index(context, lsb, "index of " + name);
  }
  return term;
}

void begin_module(Context& context, const std::string& name, const Location& where) {
  context.module = std::make_unique<Module>();
  context.module->name = name;
  context.module->location = where;
  context.module->timescale = context.timescale;
  context.module->celldefine = context.celldefine;
  context.port_index.clear();
  context.header_ports.clear();
  context.ansi = false;
  for (auto& values : context.constants) values.clear();
}

void header_port(Context& context, const std::string& name, const Location& where) {
  if (!context.ansi) {
    context.header_ports.push_back(name);
    return;
  }

  // Inherit direction and range of the ANSI declaration before
  Port port;
  port.name = name;
  port.direction = context.ansi_direction;
  port.has_range = context.ansi_has_range;
  port.msb = context.ansi_msb;
  port.lsb = context.ansi_lsb;
  port.location = where;
  add_port(context, port);
}

void ansi_port(Context& context, Direction direction, const RangeValue& range, const Named& name) {
  if (!context.header_ports.empty())
    context.error(name.location, "port list mixes plain names and declarations");
  Port port = make_port(context, direction, range, name);
  context.ansi = true;
  context.ansi_direction = direction;
  context.ansi_has_range = port.has_range;
  context.ansi_msb = port.msb;
  context.ansi_lsb = port.lsb;
  add_port(context, port);
}

void declare_ports(Context& context, Direction direction, const RangeValue& range, const std::vector<Named>& names) {
  if (context.ansi) context.error(names.front().location, "port declared in the body of a module with an ANSI port list");
  for (const Named& name : names) add_port(context, make_port(context, direction, range, name));
}

void declare_net(Context& context, const Named& net, bool assigned) {
  Net declared;
  declared.name = net.name;
  declared.location = net.location;
  if (context.pending_range.present) {
    std::optional<double> msb = constant_value(*context.pending_range.msb, context.constants[1]);
    std::optional<double> lsb = constant_value(*context.pending_range.lsb, context.constants[1]);
    if (msb && lsb) {
      declared.has_range = true;
      declared.msb = static_cast<int>(*msb);
      declared.lsb = static_cast<int>(*lsb);
    }
  }
  context.module->nets[net.name] = declared;

  // Record a net delay on the declared net
  if (context.pending_delay.empty()) return;
  DistributedDelay delay;
  delay.kind = DistributedDelay::Kind::Net;
  delay.location = net.location;
  delay.outputs = {net.name};
  delay.values = context.pending_delay;
  (void)assigned;
  context.module->distributed_delays.push_back(delay);
}

void add_parameter(Context& context, const Named& name, const ExpressionPointer& value) {
  Parameter parameter;
  parameter.name = name.name;
  parameter.value = value;
  parameter.location = name.location;
  if (value) {
    std::optional<double> number = constant_value(*value, context.constants[1]);
    if (number) {
      parameter.constant = true;
      parameter.number = *number;
      for (auto& values : context.constants) values[name.name] = *number;
    }
  }
  context.module->parameters.push_back(parameter);
}

namespace {

bool before(const SourceSpan::Point& one, const SourceSpan::Point& other) {
  return one.line < other.line || (one.line == other.line && one.column < other.column);
}

// Skipped names inside a span, each with its terminal counted from `first` at the span's top-level commas
std::vector<std::pair<std::string, int>> names_within(const Context& context, const SourceSpan& span, int first) {
  std::vector<std::pair<std::string, int>> names;
  int terminal = first;
  for (const Context::SkippedToken& token : context.skipped) {
    if (before(token.span.begin, span.begin) || before(span.end, token.span.end)) continue;
    if (token.name.empty()) {
      ++terminal;
    } else if (std::find(names.begin(), names.end(), std::make_pair(token.name, terminal)) == names.end()) {
      names.emplace_back(token.name, terminal);
    }
  }
  return names;
}

// One assignment of a single name, so the edge passes unchanged
bool plain_assignment(const Context& context, const SourceSpan& right) {
  std::size_t count = 0;
  bool whole = false;
  for (const Context::SkippedToken& token : context.skipped) {
    if (before(token.span.begin, right.begin) || before(right.end, token.span.end)) continue;
    ++count;
    whole = !token.name.empty() && !before(right.begin, token.span.begin) && !before(token.span.end, right.end);
  }
  return count == 1 && whole;
}

// Assignment driver of the names on its right side, every one terminal 1
Driver assignment_driver(const Context& context, const SourceSpan& right) {
  Driver driver;
  driver.kind = Driver::Kind::Assign;
  driver.inputs = names_within(context, right, 1);
  for (auto& input : driver.inputs) input.second = 1;
  driver.plain = plain_assignment(context, right);
  return driver;
}

}  // namespace

void begin_assign(Context& context) {
  context.assigned.clear();
  context.assigned_mark = 0;
  context.statement_drivers = context.module ? context.module->drivers.size() : 0;
}

void add_assignment(Context& context, const SourceSpan& right) {
  if (!context.module) return;
  Driver driver = assignment_driver(context, right);
  for (std::size_t k = context.assigned_mark; k < context.assigned.size(); ++k) {
    if (driver.outputs.empty()) driver.location = context.assigned[k].location;
    driver.outputs.push_back(context.assigned[k].name);
  }
  context.assigned_mark = context.assigned.size();
  context.module->drivers.push_back(driver);
}

void add_net_assignment(Context& context, const Named& net, const SourceSpan& right) {
  if (!context.module) return;
  Driver driver = assignment_driver(context, right);
  driver.location = net.location;
  driver.outputs = {net.name};
  context.module->drivers.push_back(driver);
}

void add_assign_delay(Context& context, const std::vector<DelayValue>& delay, const Location& where) {
  if (!delay.empty() && context.module) {
    DistributedDelay made;
    made.kind = DistributedDelay::Kind::Assign;
    made.location = where;
    for (const Named& name : context.assigned) made.outputs.push_back(name.name);
    made.values = delay;
    context.module->distributed_delays.push_back(made);

    // Give the statement's assignments their delay
    int index = static_cast<int>(context.module->distributed_delays.size()) - 1;
    for (std::size_t k = context.statement_drivers; k < context.module->drivers.size(); ++k)
      context.module->drivers[k].delay = index;
  }
  context.assigned.clear();
  context.assigned_mark = 0;
}

void add_gate(Context& context, const std::string& instance, const Named& output, const SourceSpan& terminals,
              const Location& where) {
  if (!context.module) return;
  Driver driver;
  driver.kind = Driver::Kind::Gate;
  driver.location = where;
  driver.primitive = context.gate;
  driver.instance = instance;
  driver.outputs = {output.name};
  driver.inputs = names_within(context, terminals, 1);

  // Record a gate delay
  if (!context.gate_delay.empty()) {
    DistributedDelay made;
    made.kind = DistributedDelay::Kind::Gate;
    made.location = where;
    made.primitive = driver.primitive;
    made.instance = driver.instance;
    made.outputs = driver.outputs;
    made.values = context.gate_delay;
    context.module->distributed_delays.push_back(made);
    driver.delay = static_cast<int>(context.module->distributed_delays.size()) - 1;
  }
  context.module->drivers.push_back(driver);
}

void add_specparam(Context& context, const Named& name, const std::vector<DelayValue>& values) {
  Specparam specparam;
  specparam.name = name.name;
  specparam.values = values;
  specparam.location = name.location;
  context.module->specparams.push_back(specparam);
}

void add_path(Context& context, PathKind kind, const ExpressionPointer& condition, const PathHead& head,
              const std::vector<DelayValue>& values, const Location& where) {
  if (head.connection == Connection::Parallel && (head.sources.size() > 1 || head.destination.terms.size() > 1))
    context.error(where, "a parallel path (=>) takes one source and one destination; a list needs *>");
  std::size_t count = values.size();
  if (count != 1 && count != 2 && count != 3 && count != 6 && count != 12)
    context.error(where, std::to_string(count) + " delay values; a path takes 1, 2, 3, 6 or 12");

  Path path;
  path.location = where;
  path.kind = kind;
  path.condition = condition;
  path.edge = head.edge;
  path.sources = head.sources;
  path.destinations = head.destination.terms;
  path.connection = head.connection;
  path.polarity = head.polarity ? head.polarity : head.destination.polarity;
  path.data_source = head.destination.data_source;
  path.values = values;
  context.module->paths.push_back(path);
}

void add_check(Context& context, const std::string& kind, const std::vector<CheckArgument>& arguments,
               const Location& where) {
  // Events, limits and the most arguments of each kind
  struct Shape {
    int events;
    int limits;
    int most;
  };
  static const std::map<std::string, Shape> shapes = {
      {"$setup", {2, 1, 4}},     {"$hold", {2, 1, 4}},     {"$recovery", {2, 1, 4}}, {"$removal", {2, 1, 4}},
      {"$setuphold", {2, 2, 9}}, {"$recrem", {2, 2, 9}},   {"$width", {1, 1, 4}},    {"$period", {1, 1, 3}},
  };
  auto shape = shapes.find(kind);
  if (shape == shapes.end()) {
    context.error(where, "timing check " + kind + " is not supported");
    return;
  }
  int count = static_cast<int>(arguments.size());
  int required = shape->second.events + shape->second.limits;
  if (count < required || count > shape->second.most) {
    context.error(where, kind + " takes " + std::to_string(required) + " to " + std::to_string(shape->second.most) +
                             " arguments, not " + std::to_string(count));
    return;
  }

  TimingCheck check;
  check.kind = kind;
  check.location = where;

  // Read the events
  for (int k = 0; k < shape->second.events; ++k) {
    const CheckArgument& argument = arguments[k];
    if (argument.empty || argument.triple || !is_terminal(argument.expression)) {
      context.error(argument.location, "argument " + std::to_string(k + 1) + " of " + kind + " must be a port event");
      return;
    }
    TimingEvent& event = k == 0 ? check.first : check.second;
    event.present = true;
    event.edge = argument.edge;
    event.descriptors = argument.descriptors;
    event.terminal = term_of(argument.expression);
    event.condition = argument.condition;
  }

  // Read the limits; $width keeps its threshold as a second limit
  int next = shape->second.events;
  for (int k = 0; k < shape->second.limits; ++k, ++next) {
    const CheckArgument& argument = arguments[next];
    if (argument.empty || argument.edge != Edge::None || argument.condition) {
      context.error(argument.location, "argument " + std::to_string(next + 1) + " of " + kind + " must be a limit");
      return;
    }
    check.limits.push_back(argument.value);
  }
  if (kind == "$width" && next < count && !arguments[next].empty) check.limits.push_back(arguments[next].value);
  if (kind == "$width") ++next;

  // Read notifier, conditions and delayed signals
  auto name_of = [&](int index, const std::string& what) -> std::string {
    if (index >= count || arguments[index].empty) return "";
    const CheckArgument& argument = arguments[index];
    if (argument.triple || argument.edge != Edge::None || argument.condition || !is_terminal(argument.expression)) {
      context.error(argument.location, what + " of " + kind + " must be a name");
      return "";
    }
    return format(*argument.expression);
  };
  auto condition_of = [&](int index) -> ExpressionPointer {
    if (index >= count || arguments[index].empty) return nullptr;
    const CheckArgument& argument = arguments[index];
    if (argument.triple || argument.edge != Edge::None || argument.condition) {
      context.error(argument.location, "argument " + std::to_string(index + 1) + " of " + kind + " must be a condition");
      return nullptr;
    }
    return argument.expression;
  };
  check.notifier = name_of(next, "the notifier");
  if (shape->second.most == 9) {
    check.timestamp_condition = condition_of(next + 1);
    check.timecheck_condition = condition_of(next + 2);
    check.delayed_reference = name_of(next + 3, "the delayed reference");
    check.delayed_data = name_of(next + 4, "the delayed data");
  }
  context.module->checks.push_back(check);
}

void finish_module(Context& context) {
  Module& module = *context.module;

  // Order non-ANSI ports as the header lists them
  if (!context.ansi) {
    std::vector<Port> ordered;
    std::set<std::string> listed;
    for (const std::string& name : context.header_ports) {
      auto found = context.port_index.find(name);
      if (found == context.port_index.end()) {
        context.error(module.location, "port " + name + " of module " + module.name + " has no direction");
        continue;
      }
      ordered.push_back(module.ports[found->second]);
      listed.insert(name);
    }
    for (const Port& port : module.ports)
      if (!listed.count(port.name))
        context.error(port.location, port.name + " is declared as a port but is not in the port list of " +
                                         module.name);
    module.ports = ordered;
  }

  // Resolve specparams in order, then every path delay and limit
  for (Specparam& specparam : module.specparams) {
    resolve_all(context, specparam.values, "specparam " + specparam.name);
    if (specparam.values.size() == 1 && specparam.values[0].constant) {
      context.constants[0][specparam.name] = specparam.values[0].min_value;
      context.constants[1][specparam.name] = specparam.values[0].typ_value;
      context.constants[2][specparam.name] = specparam.values[0].max_value;
    }
  }
  for (Path& path : module.paths) path.condition = with_constants(context, path.condition);
  for (TimingCheck& check : module.checks) {
    check.first.condition = with_constants(context, check.first.condition);
    check.second.condition = with_constants(context, check.second.condition);
    check.timestamp_condition = with_constants(context, check.timestamp_condition);
    check.timecheck_condition = with_constants(context, check.timecheck_condition);
  }
  for (Path& path : module.paths) {
    resolve_all(context, path.values, "path delay");
    for (const PathTerm& term : path.sources) check_term(context, term, true, "a path");
    for (const PathTerm& term : path.destinations) check_term(context, term, false, "a path");
    if (path.condition) check_condition(context, *path.condition);
    if (path.data_source) check_selects(context, *path.data_source);

    // Count the path's arcs
    std::uint64_t count = count_arcs(module, path).arcs;
    if (count > maximum_path_arcs) {
      context.error(path.location, "path has " + std::to_string(count) + " arcs, more than the " +
                                       std::to_string(maximum_path_arcs) + " one path may have");
      continue;
    }

    // Count the arcs of the read
    Design& design = *context.design;
    bool within = design.arcs <= maximum_read_arcs;
    design.arcs += count;
    if (within && design.arcs > maximum_read_arcs)
      context.error(path.location, "paths up to this one give the modules read " + std::to_string(design.arcs) +
                                       " arcs, more than the " + std::to_string(maximum_read_arcs) + " allowed");
  }
  for (TimingCheck& check : module.checks) {
    resolve_all(context, check.limits, check.kind + " limit");
    for (const TimingEvent* event : {&check.first, &check.second}) {
      if (!event->present) continue;
      check_term(context, event->terminal, true, check.kind);
      if (event->condition) check_selects(context, *event->condition);
    }
    for (const ExpressionPointer& condition : {check.timestamp_condition, check.timecheck_condition})
      if (condition) check_selects(context, *condition);
  }
  for (DistributedDelay& delay : module.distributed_delays) {
    delay.constant = true;
    for (DelayValue& value : delay.values) delay.constant = resolve(context, value) && delay.constant;
  }

  // Refuse a second module of the same name
  if (const Module* earlier = context.design->module(module.name)) {
    context.error(module.location,
                  "module " + module.name + " is defined twice; first at " + earlier->location.text());
    context.module.reset();
    return;
  }
  context.design->modules.push_back(std::move(module));
  context.module.reset();
}

}  // namespace vetrace::verilog
