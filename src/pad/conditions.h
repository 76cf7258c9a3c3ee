// Kit path conditions for when and COND
#pragma once

#include <map>
#include <string>
#include <vector>

#include "pad/pad.h"
#include "pad/port_map.h"
#include "verilog/model.h"
#include "verilog/reader.h"

namespace vetrace::pad {

// Condition of a conditional path as written in its source, blanks collapsed to one and none at either end.
// Throws verilog::ParseError when the source cannot be read there or its text is not the parsed condition.
std::string condition_source_text(const verilog::Path& path);

// Liberty form of a kit condition, each bit named as the map's Liberty name: X==1'b1 as X, X==1'b0 as !X, with
// & and | and parentheses where | sits under &. Throws std::runtime_error on any other form.
std::string liberty_condition(const verilog::Expression& condition, const PortMap& ports);

// The one path from `source` to `destination` whose condition holds with the bits given, nullptr when none does.
// `state` names the bits in the messages.
// Throws std::runtime_error when more than one holds or a condition reads a bit that the state leaves open.
const verilog::Path* holding_path(const verilog::Module& module, const std::string& source,
                                  const std::string& destination, const std::map<std::string, int>& bits,
                                  const std::string& state);

// when, sdf_cond and kit line of one arc in a state of static pins, in their order. The path's own terms come
// first, then every other pin of the state. A state that no path covers gives the state alone and a no_path
// reason.
struct ArcCondition {
  std::string when;
  std::string sdf_cond;
  int kit_line = 0;
  std::string no_path;
};
ArcCondition arc_condition(const verilog::Module& module, const PortMap& ports, const std::string& source,
                           const std::string& destination, const std::vector<StaticPin>& state);

// Every arc's conditions of every mode, its state being the arc's held pins, the mode's pins and the pad's enables.
// The data arc's and the OE_N arcs' conditions also go to the mode's when, sdf_cond, switch_when and
// switch_sdf_cond. Throws std::runtime_error when two OE_N arcs of one mode derive different conditions.
void derive_conditions(Pad& pad, const verilog::Module& module, const PortMap& ports);

// Paths of one module between two ports, judged in the state of a Liberty `when`
class KitPaths {
 public:
  explicit KitPaths(const verilog::Module& module);

  // COND text of the one path from `source` to `destination` whose condition holds in the state that `when`
  // gives, blank for a path without condition. Throws std::runtime_error when no path or more than one holds,
  // or a condition reads a bit that `when` leaves open.
  std::string condition(const std::string& source, const std::string& destination, const std::string& when) const;

  // Whether any path from `source` to `destination` holds in that state; throws as condition does on an open bit
  bool covers(const std::string& source, const std::string& destination, const std::string& when) const;

 private:
  const verilog::Module& module_;
};

}  // namespace vetrace::pad
