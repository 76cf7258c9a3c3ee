// Measured arcs at the reference point
#include "findings/measured.h"

#include <cmath>
#include <sstream>
#include <stdexcept>

#include "liberty/table.h"
#include "verilog/path_model.h"

namespace vetrace::findings {

int slot_of(const std::string& timing_type, const std::string& table) {
  bool rise = table == "cell_rise";
  if (!rise && table != "cell_fall") throw std::runtime_error("table " + table + " is not a delay table");
  if (timing_type == "combinational") return slot_named(rise ? "01" : "10");
  if (timing_type == "three_state_enable") return slot_named(rise ? "Z1" : "Z0");
  if (timing_type == "three_state_disable") return slot_named(rise ? "0Z" : "1Z");
  throw std::runtime_error("timing_type " + timing_type + " has no transition slot");
}

int slot_named(const std::string& name) {
  for (int slot = 0; slot < verilog::transition_count; ++slot)
    if (name == verilog::transition_names[slot]) return slot;
  throw std::runtime_error("\"" + name + "\" is not a transition, which is one of 01 10 0Z Z1 1Z Z0");
}

std::map<std::string, int> state_of_when(const std::string& when) {
  std::map<std::string, int> state;
  if (when.empty()) return state;
  for (const std::string& literal : liberty::when_literals(when)) {
    bool inverted = literal[0] == '!';
    std::string name = inverted ? literal.substr(1) : literal;
    auto [place, added] = state.emplace(name, inverted ? 0 : 1);
    if (!added && place->second != (inverted ? 0 : 1))
      throw liberty::ParseError("when \"" + when + "\" sets " + name + " both ways");
  }
  return state;
}

namespace {

const std::string* simple_of(const liberty::Group& group, const std::string& name) {
  const std::string* value = group.find_simple(name);
  if (!value) throw std::runtime_error(group.where() + "timing group has no " + name);
  return value;
}

void collect_pins(const liberty::Group& group, bool with_buses, std::vector<const liberty::Group*>& pins) {
  for (const liberty::Group& child : group.children) {
    if (child.type == "pin") pins.push_back(&child);
    if (child.type != "bus" && child.type != "bundle") continue;
    if (with_buses) pins.push_back(&child);
    collect_pins(child, with_buses, pins);
  }
}

}  // namespace

std::vector<const liberty::Group*> cell_pins(const liberty::Group& library, const std::string& cell_name,
                                             bool with_buses) {
  const liberty::Group* cell = library.find_child("cell", cell_name);
  if (!cell) throw std::runtime_error(library.where() + "no cell " + cell_name);
  std::vector<const liberty::Group*> pins;
  collect_pins(*cell, with_buses, pins);
  return pins;
}

std::vector<MeasuredArc> measured_arcs(const liberty::Group& library, const std::string& cell_name,
                                       const ReferencePoint& point) {
  std::vector<MeasuredArc> arcs;
  for (const liberty::Group* pin : cell_pins(library, cell_name)) {
    if (pin->args.empty()) throw std::runtime_error(pin->where() + "pin without a name");
    for (const liberty::Group* timing : pin->children_of("timing")) {
      const std::string* type = timing->find_simple("timing_type");
      std::string timing_type = type ? *type : "combinational";
      if (timing_type != "combinational" && timing_type != "three_state_enable" &&
          timing_type != "three_state_disable")
        continue;

      // Read the arc's names and state
      MeasuredArc arc;
      arc.source = *simple_of(*timing, "related_pin");
      arc.destination = pin->args.front();
      arc.timing_type = timing_type;
      const std::string* when = timing->find_simple("when");
      arc.when = when ? liberty::normalise_when(*when) : "";
      arc.state = state_of_when(arc.when);
      arc.file = timing->source;
      arc.line = timing->line;

      // Read both delays at the point
      for (const char* table_name : {"cell_rise", "cell_fall"}) {
        auto groups = timing->children_of(table_name);
        if (groups.size() != 1)
          throw std::runtime_error(timing->where() + "arc " + arc.source + " to " + arc.destination + " has " +
                                   std::to_string(groups.size()) + " " + table_name + " tables, not one");
        liberty::Table table = liberty::table_from_group(*groups.front(), library);
        MeasuredArc delay = arc;
        delay.table = table_name;
        delay.slot = slot_of(timing_type, table_name);
        delay.value_ns = table.lookup(point.transition_ns, point.total_load_pf);
        delay.one_dimensional = table.is_one_dimensional();
        if (!std::isfinite(delay.value_ns))
          throw std::runtime_error(timing->where() + table_name + " is not finite at the reference point");
        arcs.push_back(delay);
      }
    }
  }
  if (arcs.empty())
    throw std::runtime_error(library.find_child("cell", cell_name)->where() + "cell " + cell_name +
                             " has no measured delay arc");
  return arcs;
}

std::vector<MeasuredArc> parse_measured(const std::string& text, const std::string& file) {
  std::vector<MeasuredArc> arcs;
  std::istringstream lines(text);
  std::string line;
  for (int number = 1; std::getline(lines, line); ++number) {
    std::string where = file + ":" + std::to_string(number) + ": ";
    line = line.substr(0, line.find('#'));
    std::istringstream words(line);
    MeasuredArc arc;
    std::string slot, value;
    if (!(words >> arc.source)) continue;
    if (!(words >> arc.destination >> slot >> value))
      throw std::runtime_error(where + "a line is SOURCE DESTINATION SLOT VALUE_NS [NAME=0|1 ...]");
    try {
      arc.slot = slot_named(slot);
    } catch (const std::runtime_error& error) {
      throw std::runtime_error(where + error.what());
    }
    try {
      arc.value_ns = liberty::parse_number(value, "the delay");
    } catch (const liberty::ParseError& error) {
      throw std::runtime_error(where + error.what());
    }
    if (!(arc.value_ns >= 0)) throw std::runtime_error(where + "the delay " + value + " is negative");

    // Read the state, one NAME=0 or NAME=1 a word
    for (std::string setting; words >> setting;) {
      std::size_t equals = setting.find('=');
      std::string bit = equals == std::string::npos ? "" : setting.substr(equals + 1);
      if (equals == 0 || (bit != "0" && bit != "1"))
        throw std::runtime_error(where + "\"" + setting + "\" is not NAME=0 or NAME=1");
      if (!arc.state.emplace(setting.substr(0, equals), bit == "1" ? 1 : 0).second)
        throw std::runtime_error(where + setting.substr(0, equals) + " is set twice");
      arc.when += (arc.when.empty() ? "" : " & ") + std::string(bit == "1" ? "" : "!") + setting.substr(0, equals);
    }
    arc.timing_type = arc.slot < 2 ? "combinational" : (arc.slot == 2 || arc.slot == 4) ? "three_state_disable"
                                                                                         : "three_state_enable";
    arc.file = file;
    arc.line = number;
    arcs.push_back(arc);
  }
  if (arcs.empty()) throw std::runtime_error(file + ": no measured delay");
  return arcs;
}

}  // namespace vetrace::findings
