// Characterised modes of a pad
#include "playback/mode.h"

#include <set>
#include <stdexcept>

#include "liberty/table.h"
#include "playback/cut.h"

namespace vetrace::playback {

namespace {

constexpr std::array<const char*, 4> named_bits = {"DM[2]", "DM[1]", "DM[0]", "SLOW"};

std::string bit_text(const Mode& mode, const std::string& bit) { return std::to_string(mode.bits.at(bit)); }

std::string simple_or_empty(const liberty::Group& group, const std::string& name) {
  const std::string* value = group.find_simple(name);
  return value ? *value : "";
}

const liberty::Group& find_pad(const liberty::Group& library, const std::string& cell) {
  const liberty::Group* found = library.find_child("cell", cell);
  if (!found) throw PlaybackError("the measured library has no cell " + cell);
  const liberty::Group* pad = found->find_child("pin", "PAD");
  if (!pad) throw PlaybackError("cell " + cell + " of the measured library has no pin PAD");
  return *pad;
}

// The one timing group of PAD with this related pin and type whose `when` has exactly these literals
const liberty::Group& find_arc(const liberty::Group& pad, const std::string& related_pin,
                               const std::string& timing_type, const std::set<std::string>& literals,
                               const std::string& mode_name) {
  const liberty::Group* found = nullptr;
  for (const liberty::Group* timing : pad.children_of("timing")) {
    if (simple_or_empty(*timing, "related_pin") != related_pin) continue;
    if (simple_or_empty(*timing, "timing_type") != timing_type) continue;
    if (liberty::when_literals(simple_or_empty(*timing, "when")) != literals) continue;
    if (found) throw PlaybackError(timing->where() + "two " + timing_type + " arcs of mode " + mode_name);
    found = timing;
  }
  if (!found) throw PlaybackError("PAD has no " + timing_type + " arc from " + related_pin + " in mode " + mode_name);
  return *found;
}

// Table of one arc looked up at the reference point, after checking its variables
double lookup(const liberty::Group& timing, const std::string& table_name, const liberty::Group& library,
              const sdf::ReferencePoint& reference, bool one_dimensional) {
  auto groups = timing.children_of(table_name);
  if (groups.size() != 1) {
    throw PlaybackError(timing.where() + "the arc has " + std::to_string(groups.size()) + " " + table_name +
                        " tables, not one");
  }
  liberty::Table table = liberty::table_from_group(*groups.front(), library);
  if (table.variable_1 != "input_net_transition") {
    throw PlaybackError(groups.front()->where() + table_name + " is not indexed first by input_net_transition");
  }
  if (one_dimensional != table.is_one_dimensional()) {
    throw PlaybackError(groups.front()->where() + table_name + (one_dimensional ? " is not" : " is") +
                        " one-dimensional in input transition");
  }
  if (!one_dimensional && table.variable_2 != "total_output_net_capacitance") {
    throw PlaybackError(groups.front()->where() + table_name +
                        " is not indexed second by total_output_net_capacitance");
  }
  try {
    return table.lookup(reference.transition_ns, reference.total_load_pf);
  } catch (const std::out_of_range& error) {
    throw PlaybackError(groups.front()->where() + table_name + " at the SDF reference point: " + error.what());
  }
}

}  // namespace

std::string Mode::name() const {
  return "DM=" + bit_text(*this, "DM[2]") + bit_text(*this, "DM[1]") + bit_text(*this, "DM[0]") +
         " SLOW=" + bit_text(*this, "SLOW");
}

std::string Mode::folder() const {
  return "DM" + bit_text(*this, "DM[2]") + bit_text(*this, "DM[1]") + bit_text(*this, "DM[0]") + "_SLOW" +
         bit_text(*this, "SLOW");
}

Mode mode_of_when(const std::string& when) {
  Mode mode;
  mode.when = when;
  std::set<std::string> literals;
  try {
    literals = liberty::when_literals(when);
  } catch (const liberty::ParseError& error) {
    throw PlaybackError(std::string("mode: ") + error.what());
  }

  // Split each literal into its bit and level
  for (const std::string& literal : literals) {
    bool negated = literal[0] == '!';
    std::string bit = negated ? literal.substr(1) : literal;
    if (bit == "OE_N") throw PlaybackError("mode \"" + when + "\" fixes OE_N, which the playback drives");
    if (!mode.bits.emplace(bit, negated ? 0 : 1).second) {
      throw PlaybackError("mode \"" + when + "\" gives " + bit + " twice");
    }
  }
  for (const char* bit : named_bits)
    if (!mode.bits.count(bit)) throw PlaybackError("mode \"" + when + "\" does not fix " + bit);
  return mode;
}

std::vector<Mode> modes_of(const liberty::Group& library, const std::string& cell) {
  std::vector<Mode> modes;
  for (const liberty::Group* timing : find_pad(library, cell).children_of("timing")) {
    if (simple_or_empty(*timing, "timing_type") != "three_state_enable") continue;
    if (simple_or_empty(*timing, "related_pin") != "OE_N") {
      throw PlaybackError(timing->where() + "a three_state_enable arc of PAD is not related to OE_N");
    }
    modes.push_back(mode_of_when(simple_or_empty(*timing, "when")));
  }
  if (modes.empty()) throw PlaybackError("cell " + cell + " has no three_state_enable arc of PAD");
  return modes;
}

std::array<double, 6> measured_delays(const liberty::Group& library, const std::string& cell, const Mode& mode,
                                      const sdf::ReferencePoint& reference) {
  const liberty::Group& pad = find_pad(library, cell);
  std::set<std::string> literals = liberty::when_literals(mode.when);
  std::set<std::string> data_literals = literals;
  data_literals.insert("!OE_N");
  std::string name = mode.name();

  // Look the three arcs of the mode up
  const liberty::Group& data = find_arc(pad, "OUT", "combinational", data_literals, name);
  const liberty::Group& enable = find_arc(pad, "OE_N", "three_state_enable", literals, name);
  const liberty::Group& disable = find_arc(pad, "OE_N", "three_state_disable", literals, name);

  std::array<double, 6> delays{};
  delays[sdf::rise] = lookup(data, "cell_rise", library, reference, false);
  delays[sdf::fall] = lookup(data, "cell_fall", library, reference, false);
  delays[sdf::z_to_one] = lookup(enable, "cell_rise", library, reference, false);
  delays[sdf::z_to_zero] = lookup(enable, "cell_fall", library, reference, false);
  delays[sdf::zero_to_z] = lookup(disable, "cell_rise", library, reference, true);
  delays[sdf::one_to_z] = lookup(disable, "cell_fall", library, reference, true);
  return delays;
}

}  // namespace vetrace::playback
