// Pad descriptions in TOML
#pragma once

#include <map>
#include <string>

#include "pad/pad.h"
#include "pad/port_map.h"

namespace vetrace::pad {

// Reads CELL.toml against the cell's port map. Fills every member of Pad but the conditions, which come from the
// kit's Verilog. Pad::description is the path as given. Throws std::runtime_error as "file:line: message" on a
// syntax error, a missing, unknown or mistyped key, a name that the port map lacks, a level outside its port's
// domain, a duplicate, a grid that does not rise or a port without exactly one signoff bias. Throws it as "file:
// message" when the file cannot be read.
Pad read_description(const std::string& path, const PortMap& ports);

// The same from text, `name` standing for the file in the messages and in Pad::description
Pad read_description_text(const std::string& text, const std::string& name, const PortMap& ports);

// Node of a port in the decks, its SPICE name in lower case with <n> or [n] as _n
std::string deck_node(const std::string& spice_name);

// What signoff's [library] table gives for one characterised mode
struct SignoffSetting {
  std::map<std::string, std::string> bias;  // Liberty pin to vdd, vddio, 0 or open
  std::string legal;                        // the mode pins in Liberty form, DM[2] & DM[1] & !DM[0] & !SLOW
};

// The setting a description gives for a mode. The bias holds every supply, every port with a fixed bias and every
// enable at the bias of its level's supply. The mode pins go into legal alone, as signoff/vetrace.toml has them.
// Throws std::runtime_error when the mode or a pin is missing or a level stands for supplies of different biases.
SignoffSetting signoff_setting(const Pad& pad, const PortMap& ports, const std::string& mode);

// The [library] bias and legal of a signoff file, read with toml11. Throws std::runtime_error as "file:line:
// message" when either is missing or not of its type, or a bias value is not a string.
SignoffSetting read_signoff_setting(const std::string& path);
SignoffSetting parse_signoff_setting(const std::string& text, const std::string& name);

// Every difference between the two, one line each, or nothing when they are equal
std::string signoff_difference(const SignoffSetting& described, const SignoffSetting& signoff);

}  // namespace vetrace::pad
