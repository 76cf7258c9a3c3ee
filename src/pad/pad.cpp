// Pads, corners and grids
#include "pad/pad.h"

#include <cstdlib>
#include <stdexcept>

#include "pad/conditions.h"
#include "pad/description.h"
#include "pad/port_map.h"
#include "verilog/reader.h"

namespace vetrace::pad {

std::string arc_name(ArcKind arc) {
  switch (arc) {
    case ArcKind::data: return "data";
    case ArcKind::enable: return "enable";
    case ArcKind::disable: return "disable";
  }
  throw std::runtime_error("unknown arc");
}

ArcKind parse_arc(const std::string& name) {
  if (name == "data") return ArcKind::data;
  if (name == "enable") return ArcKind::enable;
  if (name == "disable") return ArcKind::disable;
  throw std::runtime_error("unknown arc " + name + " (data, enable or disable)");
}

std::string description_path(const std::string& cell) { return "pads/" + cell + ".toml"; }

Pad find_pad(const std::string& cell) { return load_pad(cell, "pads"); }

Pad load_pad(const std::string& cell, const std::string& folder) {
  PortMap ports = kit_port_map(cell);
  Pad pad = read_description(folder + "/" + cell + ".toml", ports);
  for (auto& port : pad.ports) {
    const PortName* name = ports.by_verilog(port.name);
    if (!name) throw std::runtime_error(pad.description + ": the port map has no port " + port.name);
    port.liberty = name->liberty;
  }

  // take each arc's conditions from the kit's module
  verilog::Design design = verilog::read_files({verilog::kit_verilog_path()}, verilog::kit_read_options());
  if (!design.errors.empty())
    throw std::runtime_error(std::string("the kit's Verilog does not read: ") + design.errors.front().what());
  const verilog::Module* module = design.module(cell);
  if (!module) throw std::runtime_error("the kit's Verilog has no module " + cell);
  derive_conditions(pad, *module, ports);
  return pad;
}

const ArcSpec& arc_spec(const Mode& mode, ArcKind kind) {
  for (const auto& arc : mode.arcs)
    if (arc.kind == kind) return arc;
  throw std::runtime_error("mode " + mode.name + " has no " + arc_name(kind) + " arc");
}

Corner find_corner(const std::string& name) {
  if (name == "tt_tt_025C_1v80_3v30") return {name, "tt", 1.80, 1.80, 3.30, 3.30, 3.30, 25};
  if (name == "ss_ss_100C_1v60_3v00") return {name, "ss", 1.60, 1.60, 3.00, 3.00, 3.00, 100};
  if (name == "ff_ff_n40C_1v95_5v50") return {name, "ff", 1.95, 1.95, 5.50, 5.50, 5.50, -40};
  throw std::runtime_error("unknown corner " + name);
}

Grid find_grid(const Pad& pad, const std::string& name) {
  for (const auto& [grid_name, grid] : pad.grids)
    if (grid_name == name) return grid;
  throw std::runtime_error(pad.cell + " has no grid " + name);
}


double level_volts(const Corner& corner, const std::string& level) {
  if (level == "vccd") return corner.vccd;
  if (level == "vcchib") return corner.vcchib;
  if (level == "vddio") return corner.vddio;
  if (level == "vdda") return corner.vdda;
  if (level == "vswitch") return corner.vswitch;
  if (level == "0") return 0;
  throw std::runtime_error("unknown level " + level);
}

std::string pdk_root() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set");
  return root;
}

std::string kit_spice_path() { return pdk_root() + "/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice"; }

std::string kit_liberty_path(const std::string& cell, const std::string& corner) {
  return pdk_root() + "/sky130A/libs.ref/sky130_fd_io/lib/" + cell + "_" + corner + ".lib";
}

std::string models_path() { return pdk_root() + "/sky130A/libs.tech/combined/sky130.lib.spice"; }

}  // namespace vetrace::pad
