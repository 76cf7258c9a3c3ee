// Kit views of a cell
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "liberty/reader.h"
#include "verilog/model.h"

namespace vetrace::pad {

// Widest Verilog bus port the port map expands; one bit more fails
constexpr int maximum_bus_bits = 1024;

// One .subckt header with its continuation lines
struct Subcircuit {
  std::string name;
  std::vector<std::string> ports;
  std::string file;
  int line = 0;
};

// Every .subckt of a SPICE text. Throws std::runtime_error naming the file and line on a .subckt with no name, a
// .subckt inside another, a .ends with no open .subckt, a continuation line with nothing before it, a text that
// ends inside a subcircuit, or a text with no .subckt at all.
std::vector<Subcircuit> parse_subcircuits(const std::string& text, const std::string& name);
std::vector<Subcircuit> read_subcircuits(const std::string& path);

// Port bits of a module in port order, a bus such as DM[2:0] as DM[2], DM[1], DM[0] from its declared range.
// Throws std::runtime_error on a bus wider than maximum_bus_bits.
std::vector<std::string> verilog_port_bits(const verilog::Module& module);

// Signal pins and supply pins of one cell of a Liberty library
struct LibertyPins {
  std::vector<std::string> pins;      // pin groups at any depth, those inside bus groups too
  std::vector<std::string> supplies;  // pg_pin groups
};

// Throws std::runtime_error when the library has no cell of that name or a pin group has no name
LibertyPins liberty_pins(const liberty::Group& library, const std::string& cell);

// Name as the port map compares it, in lower case with <n> written [n]
std::string folded_name(const std::string& name);

// Whether a port name is an identifier with at most one bit index, [n] or <n>
bool well_formed_port(const std::string& name);

// Cell and corner of a kit Liberty file name such as sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib. The cell
// ends before the first _tt_, _ss_ or _ff_, so sky130_ef_io__gpiov2_pad_wrapped_ff_ff_100C_1v95_5v50.lib belongs to
// sky130_ef_io__gpiov2_pad_wrapped and not to sky130_ef_io__gpiov2_pad. Throws std::runtime_error on a name with
// no such corner or not ending in .lib.
struct LibertyName {
  std::string cell;
  std::string corner;
};

LibertyName split_liberty_name(const std::string& file_name);

// The first of the cell's Liberty files at a tt corner in a folder by name, else the first at any corner, else "".
// Every .lib name in the folder must split as split_liberty_name says.
std::string first_liberty_file(const std::string& folder, const std::string& cell);

// Repairs of a kit Liberty text made before parsing, counted so the page can name them
struct LibertyRepairs {
  // Lines of a lone * or */ outside any comment before the library group, blanked. The kit's sio_macro and
  // pwrdetv2 files close their licence comment and then carry " *", " *" and " */".
  int stray_lines = 0;

  // Lines of one simple attribute and its value with no ';', given one. The kit's sio_macro files end 32 or 33
  // related_pin lines so, which the Liberty reader refuses.
  int semicolons = 0;
};

// The text with both repairs made and its line numbers kept
std::string repaired_liberty(const std::string& text, LibertyRepairs& repairs);

// Signal pins then supply pins of the cell in one Liberty file, for map_ports, so a supply found as a pg_pin is
// not missing, read after repaired_liberty
struct LibertyPortNames {
  std::vector<std::string> names;
  LibertyRepairs repairs;
};

// Throws on a file that cannot be read or parsed, or that has no such cell or no pin in it
LibertyPortNames liberty_port_names(const std::string& file, const std::string& cell);

}  // namespace vetrace::pad
