// Verilog module model
#pragma once

#include <array>
#include <cstdint>
#include <map>
#include <memory>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace vetrace::verilog {

// Place in a source file, lines and columns from 1
struct Location {
  std::string file;
  int line = 0;
  int column = 0;

  // "file:line:column"
  std::string text() const;
};

// Error of the preprocessor, the lexer, the parser or the path model
struct ParseError : std::runtime_error {
  ParseError(const Location& where, const std::string& message);
  Location location;
  std::string message;
};

struct Expression;
using ExpressionPointer = std::shared_ptr<const Expression>;

// Expression tree of conditions, delays and limits
struct Expression {
  enum class Kind { Number, Identifier, Select, Unary, Binary, Ternary, Concatenation, Replication };
  Kind kind = Kind::Number;

  // Operator, identifier name or number literal as written
  std::string text;

  // Number: value bits, x or z bits, width (32 when unsized), real literal
  std::uint64_t value = 0;
  std::uint64_t unknown = 0;
  int width = 32;
  bool sized = false;
  bool real = false;
  double real_value = 0;

  // Select: text[msb] when msb == lsb and not part, else text[msb:lsb]
  int msb = 0;
  int lsb = 0;
  bool part = false;

  // Unary 1, Binary 2, Ternary 3 (condition, then, else), Concatenation n, Replication (count, concatenation)
  std::vector<ExpressionPointer> operands;
  Location location;

  // Levels from this node down, 1 for a leaf
  int depth = 1;
};

enum class Direction { Input, Output, Inout };
enum class Edge { None, Posedge, Negedge, Edge };

std::string edge_name(Edge edge);

struct Port {
  std::string name;
  Direction direction = Direction::Input;
  bool has_range = false;
  int msb = 0;
  int lsb = 0;
  Location location;

  int width() const;
};

// Declared range of a net, variable or port
struct Net {
  std::string name;
  bool has_range = false;
  int msb = 0;
  int lsb = 0;
  Location location;
};

// One delay or limit, a single expression or a min:typ:max triple
struct DelayValue {
  ExpressionPointer minimum;
  ExpressionPointer typical;
  ExpressionPointer maximum;
  bool triple = false;

  // Set once every name in it resolves to a number
  bool constant = false;
  double min_value = 0;
  double typ_value = 0;
  double max_value = 0;
};

// Port or port bits named in a path or timing check
struct PathTerm {
  std::string name;
  bool has_select = false;
  int msb = 0;
  int lsb = 0;
  Location location;

  // "name", "name[3]" or "name[3:0]"
  std::string text() const;
};

enum class PathKind { Simple, Conditional, Ifnone };
enum class Connection { Full, Parallel };

struct Path {
  Location location;
  PathKind kind = PathKind::Simple;
  ExpressionPointer condition;
  Edge edge = Edge::None;
  std::vector<PathTerm> sources;
  std::vector<PathTerm> destinations;
  Connection connection = Connection::Parallel;

  // '+', '-' or 0
  char polarity = 0;
  ExpressionPointer data_source;
  std::vector<DelayValue> values;
};

struct TimingEvent {
  bool present = false;
  Edge edge = Edge::None;

  // Edge descriptors of `edge [01, 10]`, blank otherwise
  std::string descriptors;
  PathTerm terminal;

  // Condition after &&&
  ExpressionPointer condition;
};

// $setup, $hold, $setuphold, $width, $period, $recovery, $removal or $recrem
struct TimingCheck {
  std::string kind;
  Location location;

  // Events in the order written; the meaning of each slot depends on kind
  TimingEvent first;
  TimingEvent second;
  std::vector<DelayValue> limits;
  std::string notifier;
  ExpressionPointer timestamp_condition;
  ExpressionPointer timecheck_condition;
  std::string delayed_reference;
  std::string delayed_data;

  // Reference and data event by the kind's argument order
  const TimingEvent& reference() const;
  const TimingEvent& data() const;
};

struct Specparam {
  std::string name;

  // Empty for a string specparam
  std::vector<DelayValue> values;
  Location location;
};

struct Parameter {
  std::string name;
  ExpressionPointer value;
  bool constant = false;
  double number = 0;
  Location location;
};

// Gate, continuous-assignment or net-declaration delay
struct DistributedDelay {
  enum class Kind { Gate, Assign, Net };
  Kind kind = Kind::Gate;
  Location location;

  // Gate type such as bufif1, blank for assign and net
  std::string primitive;
  std::string instance;

  // Driven names: the first terminal of a gate, the left side of an assignment or the declared net
  std::vector<std::string> outputs;
  std::vector<DelayValue> values;
  bool constant = false;
};

// Gate or continuous assignment with the names it reads, delayed or not, so a path's nets can be followed
struct Driver {
  enum class Kind { Gate, Assign };
  Kind kind = Kind::Gate;
  Location location;

  // Gate type such as and, blank for an assignment
  std::string primitive;
  std::string instance;
  std::vector<std::string> outputs;

  // Names read, each with its terminal after the output, from 1; an assignment gives every name terminal 1
  std::vector<std::pair<std::string, int>> inputs;

  // An assignment of one bare name, which keeps the edge
  bool plain = false;

  // Index of its gate or assignment delay in distributed_delays, -1 for none
  int delay = -1;
};

struct Module {
  std::string name;
  Location location;

  // `timescale in force at the module, blank if none
  std::string timescale;
  bool celldefine = false;
  std::vector<Port> ports;
  std::map<std::string, Net> nets;
  std::vector<Parameter> parameters;
  std::vector<Specparam> specparams;
  std::vector<Location> specify_blocks;
  std::vector<Path> paths;
  std::vector<TimingCheck> checks;
  std::vector<DistributedDelay> distributed_delays;
  std::vector<Driver> drivers;

  const Port* port(const std::string& name) const;

  // Declared (msb, lsb) of a port or net; nullopt for a scalar or an undeclared name
  std::optional<std::pair<int, int>> range(const std::string& name) const;
  bool has_specify() const { return !specify_blocks.empty(); }
};

}  // namespace vetrace::verilog
