// Pads, corners and grids
#pragma once

#include <string>
#include <vector>

#include "netlist/prepare.h"

namespace vetrace::pad {

struct Corner {
  std::string name;
  std::string section;
  double vccd = 0;
  double vcchib = 0;
  double vddio = 0;
  double vdda = 0;
  double vswitch = 0;
  double temperature = 0;
};

// The PAD arcs of a mode, each with its own deck
enum class ArcKind { data, enable, disable };

std::string arc_name(ArcKind arc);
ArcKind parse_arc(const std::string& name);

// A supply pin of the cell and the corner supply that drives it
struct Supply {
  std::string name;     // VCCD, VDDIO, VSSD, ...
  std::string level;    // corner field: vccd, vcchib, vddio, vdda, vswitch or 0
  std::string signoff;  // signoff's bias of the pin: vdd, vddio or 0
};

// A signal port in the subcircuit's order, named as the kit's Verilog names it
struct Port {
  std::string name;
  std::string direction;  // input, output or inout
  std::string power;      // supply of its domain
  std::string ground;
  std::string signoff;    // signoff's bias when no mode sets it: open, or empty
  std::string liberty;    // the name the written Liberty gives it, from the port map
};

// A pin held at one level through a whole mode
struct StaticPin {
  std::string pin;     // Verilog name
  std::string node;    // deck node, the SPICE name in lower case with <n> or [n] as _n
  std::string level;   // corner field: vccd, vcchib, vddio or 0
};

// One arc of a mode as the description gives it; the conditions come from the kit's Verilog
struct ArcSpec {
  ArcKind kind = ArcKind::data;
  std::string related_pin;   // Verilog name
  std::string timing_type;
  std::string timing_sense;
  std::string deck;          // template under the project root
  std::string pin = "PAD";   // the arc's output, Verilog name
  std::vector<StaticPin> held;  // pins the deck holds through the arc besides the mode's, OE_N low for the data arc

  // derived from the kit path that covers the mode
  std::string related_liberty;  // related_pin in Liberty names
  std::string when;          // Liberty names, the path's terms then the mode's other static pins
  std::string sdf_cond;      // the path's condition as the kit's source writes it, blanks normalised
  int kit_line = 0;          // line of that path in the kit's Verilog, 0 when no kit path covers the mode
  std::string no_path;       // why no kit path covers the mode, empty when one does
};

struct Mode {
  std::string name;
  std::vector<StaticPin> pins;
  std::vector<ArcSpec> arcs;

  // the data arc's and the OE_N arcs' conditions, kept for the writers and gates that read them by mode
  std::string when;
  std::string sdf_cond;
  std::string switch_when;
  std::string switch_sdf_cond;

  // time added to every edge window, for the slow PAD edges of SLOW = 1
  double extra_window_ns = 0;
};

struct Grid {
  std::vector<double> transitions;   // index_1, ns
  std::vector<double> total_loads;   // index_2 above the lightest point, pF; the lightest is PAD capacitance plus 0.01 pF
};

struct Pad {
  std::string cell;
  std::string description;           // path of the description it was read from
  std::vector<netlist::Substitution> substitutions;
  std::vector<Supply> supplies;
  std::vector<Port> ports;
  std::vector<StaticPin> enables;    // static enables of every characterised mode
  std::vector<Mode> modes;
  std::vector<std::pair<std::string, Grid>> grids;
};

// Description CELL.toml in the folder, with its conditions taken from the kit's Verilog
Pad load_pad(const std::string& cell, const std::string& folder);

// The same from pads/ under the current folder, the project's root
Pad find_pad(const std::string& cell);
std::string description_path(const std::string& cell);
Corner find_corner(const std::string& name);

// The mode's arc of one kind
const ArcSpec& arc_spec(const Mode& mode, ArcKind kind);
Grid find_grid(const Pad& pad, const std::string& name);
double level_volts(const Corner& corner, const std::string& level);

// Kit files, found under PDK_ROOT
std::string pdk_root();
std::string kit_spice_path();
std::string kit_liberty_path(const std::string& cell, const std::string& corner);
std::string models_path();

}  // namespace vetrace::pad
