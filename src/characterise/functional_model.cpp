// Functional Verilog of a characterised mode
#include "characterise/functional_model.h"

#include <map>
#include <sstream>

namespace vetrace::characterise {

std::string functional_model(const std::string& cell, const std::vector<liberty::PinDescription>& pins,
                             const std::vector<std::string>& supplies, const PathDelay& delay) {
  std::vector<std::string> ports;
  std::map<std::string, int> bus_width;
  std::map<std::string, std::string> bus_direction;
  std::ostringstream declarations;

  // ports in the netlist's order, buses once
  for (const auto& pin : pins) {
    size_t open = pin.name.find('[');
    if (open != std::string::npos) {
      std::string bus = pin.name.substr(0, open);
      if (bus_width[bus]++ == 0) {
        ports.push_back(bus);
        bus_direction[bus] = pin.direction;
      }
      continue;
    }
    ports.push_back(pin.name);
    declarations << "  " << pin.direction << " " << pin.name << ";\n";
  }
  for (const auto& [bus, width] : bus_width) {
    declarations << "  " << bus_direction[bus] << " [" << width - 1 << ":0] " << bus << ";\n";
  }
  for (const auto& supply : supplies) {
    ports.push_back(supply);
    declarations << "  inout " << supply << ";\n";
  }

  std::ostringstream out;
  out << "`timescale 1ns/1ps\n";
  out << "// Functional model of " << cell << " in its characterised modes, written by vetrace characterise\n";
  out << "module " << cell << " (";
  for (size_t i = 0; i < ports.size(); i++) out << (i ? ", " : "") << ports[i];
  out << ");\n" << declarations.str();
  out << "  assign PAD = OE_N ? 1'bz : OUT;\n";
  out << "  specify\n";
  out << "    if (" << delay.condition << ") (OUT => PAD) = (" << delay.rise_ns << ", " << delay.fall_ns << ");\n";
  out << "  endspecify\n";
  out << "endmodule\n";
  return out.str();
}

}  // namespace vetrace::characterise
