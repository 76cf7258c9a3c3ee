// Per-state comparison of the three views
#include "findings/compare.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "findings/route.h"
#include "liberty/table.h"
#include "report/kit_median.h"
#include "verilog/expression.h"

namespace vetrace::findings {

double time_unit_ns(const verilog::Module& module) {
  std::string text;
  for (char c : module.timescale)
    if (!std::isspace(static_cast<unsigned char>(c))) text += c;
  std::string unit = text.substr(0, text.find('/'));
  static const std::map<std::string, double> scales = {{"s", 1e9}, {"ms", 1e6}, {"us", 1e3},
                                                       {"ns", 1},  {"ps", 1e-3}, {"fs", 1e-6}};
  for (const char* magnitude : {"100", "10", "1"}) {
    std::string digits(magnitude);
    if (unit.compare(0, digits.size(), digits) != 0) continue;
    auto scale = scales.find(unit.substr(digits.size()));
    if (scale == scales.end()) break;
    return std::stod(digits) * scale->second;
  }
  throw std::runtime_error(module.location.text() + ": module " + module.name + " has " +
                           (module.timescale.empty() ? std::string("no `timescale")
                                                     : "a `timescale " + module.timescale + " that is not understood") +
                           ", so its delays have no unit");
}

ModuleView view_of(const verilog::Module& module) {
  ModuleView view;
  view.module = &module;
  view.unit_ns = time_unit_ns(module);
  view.model = verilog::expand_paths(module);
  view.tables = verilog::per_state_delays(module, view.model);
  return view;
}

verilog::SixDelays gate_six(const std::vector<verilog::DelayValue>& values, const verilog::Location& where) {
  if (values.empty() || values.size() > 3)
    throw verilog::ParseError(where, std::to_string(values.size()) + " gate delay values; a gate takes 1, 2 or 3");
  std::vector<verilog::Triple> given;
  for (const verilog::DelayValue& value : values) {
    if (!value.constant) throw verilog::ParseError(where, "the gate delay is not a constant");
    given.push_back({value.min_value, value.typ_value, value.max_value});
  }

  // Take the turn-off as given, else the smaller of rise and fall
  verilog::Triple rise = given[0];
  verilog::Triple fall = given.size() > 1 ? given[1] : given[0];
  verilog::Triple off = given.size() > 2 ? given[2]
                                         : verilog::Triple{std::min(rise.minimum, fall.minimum),
                                                           std::min(rise.typical, fall.typical),
                                                           std::min(rise.maximum, fall.maximum)};
  return {rise, fall, off, rise, off, fall};
}

const verilog::StateTable* table_of(const ModuleView& view, const std::string& source,
                                    const std::string& destination) {
  const verilog::StateTable* found = nullptr;
  for (const verilog::StateTable& table : view.tables) {
    if (table.source != source || table.destination != destination) continue;

    // Prefer the path with no edge, the one a pad's level arc takes
    if (!found || (found->edge != verilog::Edge::None && table.edge == verilog::Edge::None)) found = &table;
  }
  return found;
}

const verilog::StateRow* row_of(const verilog::StateTable& table, const std::map<std::string, int>& state,
                                std::string* unset) {
  std::uint64_t index = 0;
  for (std::size_t bit = 0; bit < table.inputs.size(); ++bit) {
    auto value = state.find(table.inputs[bit]);
    if (value == state.end()) {
      if (unset) *unset = table.inputs[bit];
      return nullptr;
    }
    if (value->second) index |= std::uint64_t{1} << bit;
  }
  if (index >= table.rows.size()) throw std::logic_error("state table " + table.source + " has too few rows");
  return &table.rows[index];
}

namespace {

// Delays given by gates and assignments on the destination, constant or not
std::vector<const verilog::DistributedDelay*> distributed_on(const verilog::Module& module,
                                                               const std::string& destination) {
  std::vector<const verilog::DistributedDelay*> found;
  for (const verilog::DistributedDelay& delay : module.distributed_delays)
    if (std::find(delay.outputs.begin(), delay.outputs.end(), destination) != delay.outputs.end())
      found.push_back(&delay);
  return found;
}

// Note a distributed delay against the path and take it when larger; `text` names it and `nearest` gives its line
void weigh_distributed(VerilogDelay& delay, double value_ns, const verilog::DistributedDelay& nearest,
                       const std::string& text) {
  if (delay.choice == "open") {
    delay.notes.push_back(text + ", but the path it meets is not known");
    return;
  }
  if (delay.has_value() && value_ns <= delay.value_ns) {
    delay.notes.push_back(text + ", not larger than the path");
    return;
  }
  delay.notes.push_back(text + ", larger than the path, and applies");
  if (!delay.has_value()) delay.choice = "gate";
  delay.value_ns = value_ns;
  delay.line = nearest.location.line;
  delay.value_count = nearest.values.size();
}

// Sum along the chain against the path, the line that of the delay nearest the destination
void apply_route(const ModuleView& view, const MeasuredArc& arc, const Route& route, VerilogDelay& delay) {
  for (const verilog::DistributedDelay* variable : route.variable)
    delay.notes.push_back(distributed_name(*variable) + " at line " + std::to_string(variable->location.line) +
                          " lies between " + arc.source + " and " + arc.destination +
                          " and is not constant, and a simulator applies the larger");
  if (route.delays.empty()) return;

  // Name the chain's delays and their sum
  std::string along;
  for (const verilog::DistributedDelay* gate : route.delays)
    along += (along.empty() ? "" : " and ") + distributed_name(*gate) + " at line " +
             std::to_string(gate->location.line);
  double route_ns = route.value * view.unit_ns;
  std::ostringstream sum;
  sum << along << (route.delays.size() > 1 ? " sum to " : " gives ") << route_ns << " ns from " << arc.source
      << " to " << arc.destination;
  weigh_distributed(delay, route_ns, *route.delays.back(), sum.str());
}

}  // namespace

std::string distributed_name(const verilog::DistributedDelay& delay) {
  std::string values;
  for (const verilog::DelayValue& value : delay.values)
    values += (values.empty() ? "" : ", ") + (value.typical ? verilog::format(*value.typical) : std::string("?"));
  std::string delay_text = delay.values.size() == 1 ? "#" + values : "#(" + values + ")";
  if (delay.kind == verilog::DistributedDelay::Kind::Gate)
    return delay.primitive + (delay.instance.empty() ? "" : " " + delay.instance) + " " + delay_text;
  return (delay.kind == verilog::DistributedDelay::Kind::Assign ? "assign " : "net declaration ") + delay_text;
}

VerilogDelay verilog_delay(const ModuleView& view, const MeasuredArc& arc) {
  VerilogDelay delay;
  const verilog::StateTable* table = table_of(view, arc.source, arc.destination);
  if (!table) {
    delay.notes.push_back("no specify path from " + arc.source + " to " + arc.destination);
  } else {
    std::string unset;
    const verilog::StateRow* row = row_of(*table, arc.state, &unset);
    if (row) {
      delay.state = verilog::state_text(*table, *row);
      delay.choice = row->choice == verilog::Choice::Path ? "path"
                     : row->choice == verilog::Choice::Ifnone ? "ifnone" : "none";
      if (delay.has_value()) {
        delay.value_ns = row->delays[arc.slot].typical * view.unit_ns;
        delay.line = row->lines[arc.slot];
        for (const verilog::Arc& path : view.model.arcs)
          if (path.source == arc.source && path.destination == arc.destination && path.location.line == delay.line)
            delay.value_count = path.values.size();
      } else {
        delay.notes.push_back("no path holds in this state and there is no ifnone");
      }
    } else {
      delay.choice = "open";
      delay.notes.push_back("the measured when does not set " + unset + ", which a condition reads");
    }
  }

  // Take the larger of the path and the delays along it, IEEE 1364-2005 section 14.4
  Route route = route_of(*view.module, arc.source, arc.destination, arc.slot);
  if (route.reached) {
    apply_route(view, arc, route, delay);
    return delay;
  }

  // Without a chain of gates, take a constant delay on the destination as lying on the path
  for (const verilog::DistributedDelay* gate : distributed_on(*view.module, arc.destination)) {
    std::string where = distributed_name(*gate) + " at line " + std::to_string(gate->location.line);
    if (!gate->constant) {
      delay.notes.push_back(where + " is not constant, and a simulator applies the larger");
      continue;
    }
    double gate_ns = gate_six(gate->values, gate->location)[arc.slot].typical * view.unit_ns;
    weigh_distributed(delay, gate_ns, *gate, where + " is constant");
  }
  return delay;
}

KitDelay kit_delay(const liberty::Group& kit_library, const std::string& cell, const MeasuredArc& arc,
                   const ReferencePoint& point) {
  // Find the kit arc of the same pins, type and when
  std::set<std::string> literals = liberty::when_literals(arc.when);
  const liberty::Group& timing =
      report::best_kit_arc(kit_library, cell, arc.destination, arc.source, arc.timing_type, literals);
  auto groups = timing.children_of(arc.table);
  if (groups.size() != 1)
    throw std::runtime_error(timing.where() + "the kit arc " + arc.source + " to " + arc.destination + " has " +
                             std::to_string(groups.size()) + " " + arc.table + " tables, not one");
  liberty::Table table = liberty::table_from_group(*groups.front(), kit_library);
  if (table.is_scalar())
    throw std::runtime_error(groups.front()->where() + "the kit's " + arc.table + " is scalar, no table to read");

  // Read it at the total load, or a 1-D measured disable at the kit's lightest load
  KitDelay kit;
  const std::string* when = timing.find_simple("when");
  kit.when = when ? liberty::normalise_when(*when) : "";
  kit.line = groups.front()->line;
  kit.index_2 = arc.one_dimensional && !table.index_2.empty() ? table.index_2.front() : point.total_load_pf;
  try {
    kit.value_ns = table.lookup(point.transition_ns, kit.index_2);
  } catch (const std::out_of_range& error) {
    throw std::runtime_error(groups.front()->where() + "the reference point lies outside the kit's " + arc.table +
                             " table: " + error.what());
  }
  return kit;
}

double error_pct(double view, double measured) {
  if (!(measured > 0)) throw std::runtime_error("a measured delay of " + std::to_string(measured) + " ns cannot be a reference");
  return (view - measured) / measured * 100;
}

}  // namespace vetrace::findings
