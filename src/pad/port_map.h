// Port names across the kit's views
#pragma once

#include <string>
#include <vector>

namespace vetrace::pad {

// One port bit as each view spells it
struct PortName {
  std::string verilog;   // DM0[2]
  std::string spice;     // dm0<2>
  std::string liberty;   // the kit Liberty's pin name, else the Verilog name
};

// Ports of one cell in the subcircuit's order
struct PortMap {
  std::string cell;
  std::vector<PortName> ports;

  // nullptr when the view has no such port
  const PortName* by_verilog(const std::string& name) const;
  const PortName* by_spice(const std::string& name) const;
};

// Maps each SPICE port to one Verilog bit and, when the kit has a Liberty, to one of its pins. Names match without
// case, with <n> and [n] the same bit. liberty_pins holds the cell's signal pins and its pg_pin supplies, so a supply
// is not missing, and is empty when the kit has no Liberty for the cell. Throws std::runtime_error naming the cell
// and the port when a name has no partner or more than one in another view, when a name is not an identifier with
// at most one bit index, or when the SPICE or Verilog list is empty.
PortMap map_ports(const std::string& cell, const std::vector<std::string>& spice_ports,
                  const std::vector<std::string>& verilog_bits, const std::vector<std::string>& liberty_pins);

// The same from the kit under PDK_ROOT: the subcircuit of sky130_fd_io.spice, the module of sky130_fd_io.v read
// with USE_POWER_PINS defined, so the supplies are ports in every view, and the pins and pg_pins of the first of the
// cell's kit Liberty files at tt by name, else the first at any corner, when there is one
PortMap kit_port_map(const std::string& cell);

}  // namespace vetrace::pad
