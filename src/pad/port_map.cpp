// Port names across the kit's views
#include "pad/port_map.h"

#include <map>
#include <stdexcept>

#include "pad/kit_views.h"
#include "pad/pad.h"
#include "verilog/reader.h"

namespace vetrace::pad {

namespace {

// One view's names with their places by folded name
struct View {
  std::string title;
  const std::vector<std::string>* names = nullptr;
  std::map<std::string, std::vector<std::size_t>> places;
};

View index_view(const std::string& cell, const std::string& title, const std::vector<std::string>& names) {
  View view{title, &names, {}};
  for (std::size_t k = 0; k < names.size(); ++k) {
    if (!well_formed_port(names[k]))
      throw std::runtime_error(cell + ": " + title + " port \"" + names[k] + "\" is not a name with at most one " +
                               "bit index");
    view.places[folded_name(names[k])].push_back(k);
  }
  return view;
}

// Throw unless every name of `from` has exactly one partner in `to`
void check_partners(const std::string& cell, const View& from, const View& to) {
  for (const std::string& name : *from.names) {
    auto found = to.places.find(folded_name(name));
    if (found == to.places.end())
      throw std::runtime_error(cell + ": " + from.title + " port " + name + " has no " + to.title + " port");
    if (found->second.size() > 1) {
      std::string partners;
      for (std::size_t place : found->second) partners += (partners.empty() ? "" : " and ") + (*to.names)[place];
      throw std::runtime_error(cell + ": " + from.title + " port " + name + " has " +
                               std::to_string(found->second.size()) + " " + to.title + " ports, " + partners);
    }
  }
}

}  // namespace

const PortName* PortMap::by_verilog(const std::string& name) const {
  for (const PortName& port : ports)
    if (port.verilog == name) return &port;
  return nullptr;
}

const PortName* PortMap::by_spice(const std::string& name) const {
  for (const PortName& port : ports)
    if (port.spice == name) return &port;
  return nullptr;
}

PortMap map_ports(const std::string& cell, const std::vector<std::string>& spice_ports,
                  const std::vector<std::string>& verilog_bits, const std::vector<std::string>& liberty_pins) {
  if (spice_ports.empty()) throw std::runtime_error(cell + ": the subcircuit has no ports");
  if (verilog_bits.empty()) throw std::runtime_error(cell + ": the Verilog module has no ports");

  // Index each view
  std::vector<View> views = {index_view(cell, "SPICE", spice_ports), index_view(cell, "Verilog", verilog_bits)};
  if (!liberty_pins.empty()) views.push_back(index_view(cell, "Liberty", liberty_pins));

  // Check partners both ways
  for (const View& from : views)
    for (const View& to : views)
      if (&from != &to) check_partners(cell, from, to);

  // Pair in the subcircuit's order
  PortMap map;
  map.cell = cell;
  for (const std::string& spice : spice_ports) {
    std::string key = folded_name(spice);
    PortName port;
    port.spice = spice;
    port.verilog = verilog_bits[views[1].places.at(key).front()];
    port.liberty = views.size() > 2 ? liberty_pins[views[2].places.at(key).front()] : port.verilog;
    map.ports.push_back(port);
  }
  return map;
}

PortMap kit_port_map(const std::string& cell) {
  std::string folder = pdk_root() + "/sky130A/libs.ref/sky130_fd_io";

  // Find the subcircuit
  const Subcircuit* subcircuit = nullptr;
  std::vector<Subcircuit> subcircuits = read_subcircuits(kit_spice_path());
  for (const Subcircuit& candidate : subcircuits)
    if (candidate.name == cell) subcircuit = &candidate;
  if (!subcircuit) throw std::runtime_error(cell + ": no subcircuit in " + verilog::shown_path(kit_spice_path()));

  // Read the module with power pins
  verilog::ReadOptions options = verilog::kit_read_options();
  options.include_directories.push_back(folder + "/verilog");
  verilog::Design design = verilog::read_files({verilog::kit_verilog_path()}, options);
  if (!design.errors.empty()) {
    verilog::Location where = design.errors.front().location;
    where.file = verilog::shown_path(where.file);
    throw std::runtime_error(where.text() + ": " + design.errors.front().message);
  }
  const verilog::Module* module = nullptr;
  for (const verilog::Module& candidate : design.modules)
    if (candidate.name == cell && (!module || (!module->has_specify() && candidate.has_specify()))) module = &candidate;
  if (!module) throw std::runtime_error(cell + ": no module in " + verilog::shown_path(verilog::kit_verilog_path()));

  // Take the Liberty's pins when the kit has one
  std::string liberty_file = first_liberty_file(folder + "/lib", cell);
  std::vector<std::string> liberty_names;
  if (!liberty_file.empty()) liberty_names = liberty_port_names(liberty_file, cell).names;
  return map_ports(cell, subcircuit->ports, verilog_port_bits(*module), liberty_names);
}

}  // namespace vetrace::pad
