// Pad descriptions in TOML
#include "pad/description.h"

#include <toml.hpp>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <set>
#include <stdexcept>
#include <vector>

#include "files/files.h"

namespace vetrace::pad {

namespace {

using Value = toml::ordered_value;

// Text of a value's place, file:line
std::string place(const Value& value) {
  const toml::source_location where = value.location();
  return where.file_name() + ":" + std::to_string(where.first_line_number());
}

int line_of(const Value& value) { return static_cast<int>(value.location().first_line_number()); }

[[noreturn]] void fail(const Value& at, const std::string& message) {
  throw std::runtime_error(place(at) + ": " + message);
}

std::string listed(const std::vector<std::string>& words) {
  std::string text;
  for (const std::string& word : words) text += (text.empty() ? "" : ", ") + word;
  return text;
}

bool one_of(const std::string& word, const std::vector<std::string>& words) {
  return std::find(words.begin(), words.end(), word) != words.end();
}

// Parse or fail at toml11's first error
Value parse_toml(const std::string& text, const std::string& name) {
  std::vector<unsigned char> bytes(text.begin(), text.end());
  auto result = toml::try_parse<toml::ordered_type_config>(std::move(bytes), name);
  if (result.is_ok()) return result.unwrap();
  const toml::error_info& error = result.unwrap_err().front();
  std::string message = error.title();
  std::string where = name;
  if (!error.locations().empty()) {
    const auto& [location, detail] = error.locations().front();
    where = location.file_name() + ":" + std::to_string(location.first_line_number());
    if (!detail.empty()) message += " (" + detail + ")";
  }
  throw std::runtime_error(where + ": " + message);
}

std::string read_file(const std::string& path, const std::string& what) {
  if (!std::filesystem::is_regular_file(path)) throw std::runtime_error(path + ": no such " + what + " file");
  return files::read_text(path);
}

// One table of the file and the keys it may hold
class Table {
 public:
  Table(const Value& value, std::string title, const std::vector<std::string>& known)
      : value_(value), title_(std::move(title)) {
    if (!value.is_table()) fail(value, title_ + " must be a table");
    for (const auto& [key, item] : value.as_table())
      if (!one_of(key, known)) fail(item, "unknown key " + key + " in " + title_ + " (" + listed(known) + ")");
  }

  const Value& value() const { return value_; }
  const std::string& title() const { return title_; }
  bool has(const std::string& key) const { return value_.contains(key); }

  const Value& at(const std::string& key) const {
    if (!has(key)) fail(value_, title_ + " has no " + key);
    return value_.at(key);
  }

  // A string that is not empty
  std::string text(const std::string& key) const {
    const Value& item = at(key);
    if (!item.is_string()) fail(item, title_ + " " + key + " must be a string");
    if (item.as_string().empty()) fail(item, title_ + " " + key + " is empty");
    return item.as_string();
  }

  std::string choice(const std::string& key, const std::vector<std::string>& words) const {
    std::string word = text(key);
    if (!one_of(word, words)) fail(at(key), title_ + " " + key + " " + word + " is not one of " + listed(words));
    return word;
  }

  double number(const std::string& key) const { return number_of(at(key), title_ + " " + key); }

  std::vector<double> numbers(const std::string& key) const {
    const Value& item = at(key);
    if (!item.is_array()) fail(item, title_ + " " + key + " must be an array of numbers");
    std::vector<double> values;
    for (const Value& element : item.as_array()) values.push_back(number_of(element, title_ + " " + key));
    if (values.empty()) fail(item, title_ + " " + key + " is empty");
    return values;
  }

  // Entries of an array of tables such as [[port]], at least one
  std::vector<Table> entries(const std::string& key, const std::string& title,
                             const std::vector<std::string>& known) const {
    const Value& item = at(key);
    if (!item.is_array()) fail(item, title_ + " " + key + " must be written as [[" + title + "]] tables");
    std::vector<Table> tables;
    for (const Value& element : item.as_array()) {
      if (!element.is_table()) fail(element, title_ + " " + key + " must be written as [[" + title + "]] tables");
      tables.emplace_back(element, "[[" + title + "]]", known);
    }
    if (tables.empty()) fail(item, title_ + " has no [[" + title + "]]");
    return tables;
  }

 private:
  static double number_of(const Value& item, const std::string& what) {
    double number = 0;
    if (item.is_integer())
      number = static_cast<double>(item.as_integer());
    else if (item.is_floating())
      number = item.as_floating();
    else
      fail(item, what + " must be a number");
    if (!std::isfinite(number)) fail(item, what + " must be finite");
    return number;
  }

  const Value& value_;
  std::string title_;
};

const std::vector<std::string> supply_levels = {"vccd", "vcchib", "vddio", "vdda", "vswitch", "0"};
const std::vector<std::string> supply_biases = {"vdd", "vddio", "0"};
const std::vector<std::string> directions = {"input", "output", "inout"};
const std::vector<std::string> timing_senses = {"positive_unate", "negative_unate", "non_unate"};

// A port's own signoff key, where free leaves the pin to signoff's logic walk
const std::vector<std::string> port_biases = {"open", "vdd", "vddio", "0", "free"};

// Liberty timing types that each arc kind may carry
std::vector<std::string> timing_types(ArcKind kind) {
  switch (kind) {
    case ArcKind::data: return {"combinational", "combinational_rise", "combinational_fall"};
    case ArcKind::enable: return {"three_state_enable", "three_state_enable_rise", "three_state_enable_fall"};
    case ArcKind::disable: return {"three_state_disable", "three_state_disable_rise", "three_state_disable_fall"};
  }
  throw std::runtime_error("unknown arc");
}

// A port with the places its bias comes from
struct ReadPort {
  Port port;
  const Value* entry = nullptr;
  const Value* own_bias = nullptr;
  const Value* enable = nullptr;
  const Value* mode_pin = nullptr;
};

// What has been read so far, with the places of each name
struct Reader {
  const PortMap& map;
  Pad pad;
  std::map<std::string, std::size_t> supply_index;
  std::vector<ReadPort> ports;
  std::map<std::string, std::size_t> port_index;
  std::map<std::string, const Value*> enables;

  explicit Reader(const PortMap& ports_of_kit) : map(ports_of_kit) {}

  // Check a name against the subcircuit's ports
  const PortName& kit_port(const Value& at, const std::string& name) const {
    const PortName* port = map.by_verilog(name);
    if (!port) fail(at, name + " is no port of the subcircuit " + (map.cell.empty() ? pad.cell : map.cell));
    return *port;
  }

  // The signal port named, which must be an input
  ReadPort& input_port(const Table& table, const std::string& key) {
    std::string name = table.text(key);
    const Value& at = table.at(key);
    if (supply_index.count(name)) fail(at, table.title() + " " + key + " " + name + " is a supply, not a signal port");
    kit_port(at, name);
    auto found = port_index.find(name);
    if (found == port_index.end()) fail(at, table.title() + " " + key + " " + name + " has no [[port]]");
    ReadPort& port = ports[found->second];
    if (port.port.direction != "input")
      fail(at, table.title() + " " + key + " " + name + " is an " + port.port.direction + ", not an input");
    return port;
  }

  // The arc's output, an output or inout port
  std::string output_port(const Table& table) {
    std::string name = table.text("pin");
    const Value& at = table.at("pin");
    if (supply_index.count(name)) fail(at, table.title() + " pin " + name + " is a supply, not a signal port");
    kit_port(at, name);
    const Port& port = ports[port_index.at(name)].port;
    if (port.direction == "input") fail(at, table.title() + " pin " + name + " is an input, not an output");
    return name;
  }

  // A pin held at a supply of its own domain
  StaticPin static_pin(const Table& table) {
    ReadPort& port = input_port(table, "pin");
    std::string level = table.text("level");
    const Value& at = table.at("level");
    auto found = supply_index.find(level);
    if (found == supply_index.end()) fail(at, "level " + level + " of " + port.port.name + " is no [[supply]]");
    if (level != port.port.power && level != port.port.ground)
      fail(at, "level " + level + " is outside the domain of " + port.port.name + ", " + port.port.power + " and " +
                   port.port.ground);

    // Hold only at levels the decks drive
    const Supply& supply = pad.supplies[found->second];
    try {
      level_volts(Corner{}, supply.level);
    } catch (const std::runtime_error& error) {
      fail(at, port.port.name + " cannot be held at " + level + ": " + error.what());
    }
    return {port.port.name, deck_node(kit_port(at, port.port.name).spice), supply.level};
  }

  void read_supplies(const Table& root) {
    for (const Table& entry : root.entries("supply", "supply", {"name", "level", "signoff"})) {
      Supply supply{entry.text("name"), entry.choice("level", supply_levels), entry.choice("signoff", supply_biases)};
      const Value& name = entry.at("name");
      if (supply_index.count(supply.name)) fail(name, "supply " + supply.name + " appears twice");
      kit_port(name, supply.name);
      if ((supply.level == "0") != (supply.signoff == "0"))
        fail(entry.at("signoff"), "supply " + supply.name + " at level " + supply.level + " has signoff bias " +
                                      supply.signoff + ", but a ground has 0 for both and a power neither");
      supply_index[supply.name] = pad.supplies.size();
      pad.supplies.push_back(supply);
    }
  }

  void read_ports(const Table& root) {
    int last = -1;
    std::string last_name;
    for (const Table& entry : root.entries("port", "port", {"name", "direction", "power", "ground", "signoff"})) {
      ReadPort read;
      read.entry = &entry.value();
      Port& port = read.port;
      port.name = entry.text("name");
      const Value& name = entry.at("name");
      if (supply_index.count(port.name)) fail(name, port.name + " is a [[supply]] and a [[port]]");
      if (port_index.count(port.name))
        fail(name, "port " + port.name + " appears twice, first at line " +
                       std::to_string(line_of(*ports[port_index[port.name]].entry)));

      // Keep the subcircuit's order
      const PortName& kit = kit_port(name, port.name);
      int position = static_cast<int>(&kit - map.ports.data());
      if (position < last)
        fail(name, "port " + port.name + " comes before " + last_name + " in the subcircuit, so it must here too");
      last = position;
      last_name = port.name;

      // Check the domain
      port.direction = entry.choice("direction", directions);
      port.power = entry.text("power");
      port.ground = entry.text("ground");
      auto power = supply_index.find(port.power);
      if (power == supply_index.end() || pad.supplies[power->second].level == "0")
        fail(entry.at("power"), "power " + port.power + " of " + port.name + " is no power [[supply]]");
      auto ground = supply_index.find(port.ground);
      if (ground == supply_index.end() || pad.supplies[ground->second].level != "0")
        fail(entry.at("ground"), "ground " + port.ground + " of " + port.name + " is no ground [[supply]]");

      // Keep a fixed bias, none for free
      if (entry.has("signoff")) {
        read.own_bias = &entry.at("signoff");
        std::string bias = entry.choice("signoff", port_biases);
        if (bias != "free") port.signoff = bias;
      }
      port_index[port.name] = ports.size();
      ports.push_back(read);
    }

    // Require every signal port of the subcircuit
    for (const PortName& kit : map.ports)
      if (!supply_index.count(kit.verilog) && !port_index.count(kit.verilog))
        fail(root.at("port"), "port " + kit.verilog + " of the subcircuit has no [[port]] and is no [[supply]]");
  }

  void read_substitutions(const Table& root) {
    if (!root.has("substitution")) return;
    for (const Table& entry :
         root.entries("substitution", "substitution", {"subckt", "instance", "from", "to", "reason"})) {
      pad.substitutions.push_back({entry.text("subckt"), entry.text("instance"), entry.text("from"), entry.text("to"),
                                   entry.text("reason")});
    }
  }

  void read_enables(const Table& root) {
    if (!root.has("enable")) return;
    for (const Table& entry : root.entries("enable", "enable", {"pin", "level"})) {
      StaticPin pin = static_pin(entry);
      const Value& at = entry.at("pin");
      if (enables.count(pin.pin))
        fail(at, "enable " + pin.pin + " appears twice, first at line " + std::to_string(line_of(*enables[pin.pin])));
      enables[pin.pin] = &at;
      ports[port_index[pin.pin]].enable = &at;
      pad.enables.push_back(pin);
    }
  }

  void read_modes(const Table& root) {
    std::map<std::string, const Value*> mode_names;
    std::vector<std::map<std::string, const Value*>> mode_pins;
    std::vector<const Value*> mode_entries;
    for (const Table& entry : root.entries("mode", "mode", {"name", "extra_window_ns", "pin", "arc"})) {
      Mode mode;
      mode.name = entry.text("name");
      if (mode_names.count(mode.name))
        fail(entry.at("name"), "mode " + mode.name + " appears twice, first at line " +
                                   std::to_string(line_of(*mode_names[mode.name])));
      mode_names[mode.name] = &entry.at("name");
      mode.extra_window_ns = entry.number("extra_window_ns");
      if (mode.extra_window_ns < 0) fail(entry.at("extra_window_ns"), "extra_window_ns must not be negative");

      // Read the mode's pins
      std::map<std::string, const Value*> pins;
      for (const Table& pin_entry : entry.entries("pin", "mode.pin", {"pin", "level"})) {
        StaticPin pin = static_pin(pin_entry);
        const Value& at = pin_entry.at("pin");
        if (pins.count(pin.pin))
          fail(at, "pin " + pin.pin + " appears twice in mode " + mode.name + ", first at line " +
                       std::to_string(line_of(*pins[pin.pin])));
        if (enables.count(pin.pin))
          fail(at, "pin " + pin.pin + " of mode " + mode.name + " is also an [[enable]] at line " +
                       std::to_string(line_of(*enables[pin.pin])));
        pins[pin.pin] = &at;
        ports[port_index[pin.pin]].mode_pin = &at;
        mode.pins.push_back(pin);
      }

      // Read the arcs, one of each kind at most
      std::set<ArcKind> kinds;
      for (const Table& arc_entry : entry.entries(
               "arc", "mode.arc", {"kind", "related_pin", "pin", "held", "timing_type", "timing_sense", "deck"})) {
        ArcSpec arc;
        std::string kind = arc_entry.text("kind");
        try {
          arc.kind = parse_arc(kind);
        } catch (const std::runtime_error& error) {
          fail(arc_entry.at("kind"), std::string("[[mode.arc]] kind: ") + error.what());
        }
        if (!kinds.insert(arc.kind).second)
          fail(arc_entry.at("kind"), "mode " + mode.name + " has two " + kind + " arcs");
        arc.related_pin = input_port(arc_entry, "related_pin").port.name;
        if (enables.count(arc.related_pin) || pins.count(arc.related_pin))
          fail(arc_entry.at("related_pin"), "related_pin " + arc.related_pin + " is held static in mode " + mode.name);
        arc.pin = output_port(arc_entry);

        // Read the pins the deck holds besides the mode's
        if (arc_entry.has("held")) {
          std::map<std::string, const Value*> held;
          for (const Table& held_entry : arc_entry.entries("held", "mode.arc.held", {"pin", "level"})) {
            StaticPin pin = static_pin(held_entry);
            const Value& at = held_entry.at("pin");
            if (held.count(pin.pin))
              fail(at, "held pin " + pin.pin + " appears twice in an arc, first at line " +
                           std::to_string(line_of(*held[pin.pin])));
            if (enables.count(pin.pin) || pins.count(pin.pin) || pin.pin == arc.related_pin)
              fail(at, "held pin " + pin.pin + " is already the related_pin, an [[enable]] or a pin of mode " +
                           mode.name);
            held[pin.pin] = &at;
            arc.held.push_back(pin);
          }
        }
        arc.timing_type = arc_entry.choice("timing_type", timing_types(arc.kind));
        arc.timing_sense = arc_entry.choice("timing_sense", timing_senses);
        arc.deck = arc_entry.text("deck");
        mode.arcs.push_back(arc);
      }
      mode_pins.push_back(pins);
      mode_entries.push_back(&entry.value());
      pad.modes.push_back(mode);
    }

    // Set the same pins in every mode
    for (std::size_t k = 1; k < pad.modes.size(); ++k) {
      for (const auto& [pin, at] : mode_pins[k])
        if (!mode_pins[0].count(pin))
          fail(*at, "pin " + pin + " is set in mode " + pad.modes[k].name + " but not in mode " + pad.modes[0].name);
      for (const auto& [pin, at] : mode_pins[0])
        if (!mode_pins[k].count(pin))
          fail(*mode_entries[k], "mode " + pad.modes[k].name + " does not set pin " + pin + ", which mode " +
                                     pad.modes[0].name + " sets at line " + std::to_string(line_of(*at)));
    }
  }

  // One signoff bias a port: its own key, an enable or the mode pins
  void check_biases() const {
    for (const ReadPort& read : ports) {
      std::vector<std::string> sources;
      if (read.own_bias) sources.push_back("its signoff key at line " + std::to_string(line_of(*read.own_bias)));
      if (read.enable) sources.push_back("an [[enable]] at line " + std::to_string(line_of(*read.enable)));
      if (read.mode_pin) sources.push_back("the mode pins at line " + std::to_string(line_of(*read.mode_pin)));
      if (sources.empty())
        fail(*read.entry, "port " + read.port.name + " has no bias for signoff. Give it a signoff key, an " +
                              "[[enable]] or a pin in every mode");
      if (sources.size() > 1)
        fail(*read.entry, "port " + read.port.name + " takes its bias for signoff from " + listed(sources));
    }
  }

  void read_grids(const Table& root) {
    const Value& grids = root.at("grid");
    if (!grids.is_table()) fail(grids, "grid must hold tables such as [grid.ci]");
    for (const auto& [name, value] : grids.as_table()) {
      Table entry(value, "[grid." + name + "]", {"transitions", "loads"});
      Grid grid{entry.numbers("transitions"), entry.numbers("loads")};
      const Value& transitions = entry.at("transitions");
      const Value& loads = entry.at("loads");
      if (grid.transitions.front() <= 0) fail(transitions, entry.title() + " transitions must be above 0 ns");
      if (grid.total_loads.front() < 0) fail(loads, entry.title() + " loads must not be negative");
      for (std::size_t k = 1; k < grid.transitions.size(); ++k)
        if (grid.transitions[k] <= grid.transitions[k - 1])
          fail(transitions, entry.title() + " transitions must rise, and value " + std::to_string(k + 1) +
                                " does not");
      for (std::size_t k = 1; k < grid.total_loads.size(); ++k)
        if (grid.total_loads[k] <= grid.total_loads[k - 1])
          fail(loads, entry.title() + " loads must rise, and value " + std::to_string(k + 1) + " does not");
      pad.grids.emplace_back(name, grid);
    }
    if (pad.grids.empty()) fail(grids, "grid holds no grid such as [grid.ci]");
  }
};

}  // namespace

std::string deck_node(const std::string& spice_name) {
  std::string node;
  for (char letter : spice_name) {
    if (letter == '<' || letter == '[')
      node += '_';
    else if (letter != '>' && letter != ']')
      node += static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
  }
  return node;
}

Pad read_description_text(const std::string& text, const std::string& name, const PortMap& ports) {
  Value root = parse_toml(text, name);
  Table top(root, "the description",
            {"cell", "title", "supply", "port", "substitution", "enable", "mode", "grid"});
  Reader reader(ports);
  reader.pad.description = name;

  // Match the cell to the file and the port map
  reader.pad.cell = top.text("cell");
  std::filesystem::path file(name);
  if (file.extension() != ".toml" || file.stem().string() != reader.pad.cell)
    fail(top.at("cell"), "cell " + reader.pad.cell + " is described in " + file.filename().string() + ", not in " +
                             reader.pad.cell + ".toml");
  if (!ports.cell.empty() && ports.cell != reader.pad.cell)
    fail(top.at("cell"), "cell " + reader.pad.cell + " is read against the port map of " + ports.cell);
  top.text("title");

  // Read in the order each part needs
  reader.read_supplies(top);
  reader.read_ports(top);
  reader.read_substitutions(top);
  reader.read_enables(top);
  reader.read_modes(top);
  reader.check_biases();
  reader.read_grids(top);

  for (const ReadPort& read : reader.ports) reader.pad.ports.push_back(read.port);
  return reader.pad;
}

Pad read_description(const std::string& path, const PortMap& ports) {
  return read_description_text(read_file(path, "description"), path, ports);
}

namespace {

// Signoff bias of the supplies at one corner level, which must agree
std::string level_bias(const Pad& pad, const std::string& level) {
  std::string bias;
  for (const Supply& supply : pad.supplies) {
    if (supply.level != level) continue;
    if (!bias.empty() && bias != supply.signoff)
      throw std::runtime_error(pad.description + ": supplies at level " + level + " have signoff biases " + bias +
                               " and " + supply.signoff);
    bias = supply.signoff;
  }
  if (bias.empty()) throw std::runtime_error(pad.description + ": no supply stands at level " + level);
  return bias;
}

std::string liberty_name(const Pad& pad, const PortMap& ports, const std::string& verilog) {
  const PortName* port = ports.by_verilog(verilog);
  if (!port) throw std::runtime_error(pad.description + ": " + verilog + " is not in the port map");
  return port->liberty;
}

}  // namespace

SignoffSetting signoff_setting(const Pad& pad, const PortMap& ports, const std::string& mode_name) {
  SignoffSetting setting;
  auto add = [&](const std::string& pin, const std::string& bias) {
    if (!setting.bias.emplace(liberty_name(pad, ports, pin), bias).second)
      throw std::runtime_error(pad.description + ": " + pin + " has two signoff biases");
  };

  // Bias supplies, fixed ports and enables
  for (const Supply& supply : pad.supplies) add(supply.name, supply.signoff);
  for (const Port& port : pad.ports)
    if (!port.signoff.empty()) add(port.name, port.signoff);
  for (const StaticPin& enable : pad.enables) add(enable.pin, level_bias(pad, enable.level));

  // Write the mode pins as legal
  const Mode* mode = nullptr;
  for (const Mode& candidate : pad.modes)
    if (candidate.name == mode_name) mode = &candidate;
  if (!mode) throw std::runtime_error(pad.description + ": no mode " + mode_name);
  for (const StaticPin& pin : mode->pins) {
    std::string term = (level_bias(pad, pin.level) == "0" ? "!" : "") + liberty_name(pad, ports, pin.pin);
    setting.legal += (setting.legal.empty() ? "" : " & ") + term;
  }
  return setting;
}

SignoffSetting parse_signoff_setting(const std::string& text, const std::string& name) {
  Value root = parse_toml(text, name);
  if (!root.contains("library")) fail(root, "no [library] table");
  const Value& library = root.at("library");
  if (!library.is_table()) fail(library, "library must be a table");
  if (!library.contains("bias")) fail(library, "[library] has no bias");
  if (!library.contains("legal")) fail(library, "[library] has no legal");

  // Read bias and legal
  SignoffSetting setting;
  const Value& bias = library.at("bias");
  if (!bias.is_table()) fail(bias, "[library] bias must be a table");
  for (const auto& [pin, value] : bias.as_table()) {
    if (!value.is_string()) fail(value, "bias of " + pin + " must be a string");
    setting.bias[pin] = value.as_string();
  }
  const Value& legal = library.at("legal");
  if (!legal.is_string()) fail(legal, "[library] legal must be a string");
  setting.legal = legal.as_string();
  return setting;
}

SignoffSetting read_signoff_setting(const std::string& path) {
  return parse_signoff_setting(read_file(path, "signoff"), path);
}

std::string signoff_difference(const SignoffSetting& described, const SignoffSetting& signoff) {
  std::string difference;
  for (const auto& [pin, bias] : described.bias) {
    auto found = signoff.bias.find(pin);
    if (found == signoff.bias.end())
      difference += pin + ": the description gives " + bias + ", signoff gives none\n";
    else if (found->second != bias)
      difference += pin + ": the description gives " + bias + ", signoff gives " + found->second + "\n";
  }
  for (const auto& [pin, bias] : signoff.bias)
    if (!described.bias.count(pin)) difference += pin + ": signoff gives " + bias + ", the description gives none\n";
  if (described.legal != signoff.legal)
    difference += "legal: the description gives \"" + described.legal + "\", signoff gives \"" + signoff.legal + "\"\n";
  return difference;
}

}  // namespace vetrace::pad
