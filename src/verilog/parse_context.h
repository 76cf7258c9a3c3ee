// Verilog parse context
#pragma once

#include <array>
#include <cstddef>
#include <map>
#include <memory>
#include <string>
#include <unordered_map>
#include <vector>

#include "verilog/model.h"
#include "verilog/preprocess.h"

namespace vetrace::verilog {

// Levels of one expression tree, which also bounds a run of unary operators, and symbols on the parser's stack at
// once. Past either the file ends with a ParseError.
constexpr int maximum_expression_depth = 1000;
constexpr std::size_t maximum_parser_depth = 10000;

struct Design;

// Line and column span in the preprocessed text, the parser's location type
struct SourceSpan {
  struct Point {
    int line = 1;
    int column = 1;
  };
  Point begin;
  Point end;
};

// Argument of a system timing check before its kind gives it a meaning
struct CheckArgument {
  bool empty = true;
  Edge edge = Edge::None;
  std::string descriptors;
  ExpressionPointer expression;
  ExpressionPointer condition;
  bool triple = false;
  DelayValue value;
  Location location;
};

// Range of a declaration, absent when not written
struct RangeValue {
  bool present = false;
  ExpressionPointer msb;
  ExpressionPointer lsb;
};

struct Named {
  std::string name;
  Location location;
};

struct PathDestination {
  std::vector<PathTerm> terms;
  char polarity = 0;
  ExpressionPointer data_source;
};

// Everything of a path declaration between its parentheses
struct PathHead {
  Edge edge = Edge::None;
  std::vector<PathTerm> sources;
  char polarity = 0;
  Connection connection = Connection::Parallel;
  PathDestination destination;
};

// Lexer and parser state of one preprocessed file
struct Context {
  const SourceText* source = nullptr;
  void* scanner = nullptr;
  Design* design = nullptr;
  SourceSpan span;

  // Directives in force
  std::string timescale;
  bool celldefine = false;

  // Unary operators in a row, and whether the last token was one
  int unary_run = 0;
  bool unary_token = false;

  // Module under construction, with the place of each port in its list
  std::unique_ptr<Module> module;
  std::unordered_map<std::string, std::size_t> port_index;
  std::vector<std::string> header_ports;
  bool ansi = false;
  Direction ansi_direction = Direction::Input;
  bool ansi_has_range = false;
  int ansi_msb = 0;
  int ansi_lsb = 0;

  // Parameter and specparam values by minimum, typical and maximum
  std::array<std::map<std::string, double>, 3> constants;

  // Declaration and instance in progress
  RangeValue pending_range;
  std::vector<DelayValue> pending_delay;
  std::vector<Named> assigned;
  std::size_t assigned_mark = 0;
  std::size_t statement_drivers = 0;
  std::string gate;
  std::vector<DelayValue> gate_delay;

  // Names and commas of skipped text with their places, read for the inputs of gates and assignments
  struct SkippedToken {
    std::string name;  // blank for a comma
    SourceSpan span;
  };
  std::vector<SkippedToken> skipped;

  Location where(const SourceSpan& span) const;
  void error(const Location& location, const std::string& message);
};

// Runs the lexer and the parser over context.source
void parse_source(Context& context);

}  // namespace vetrace::verilog
