// Pads, corners and grids
#pragma once

#include <string>
#include <vector>

#include "netlist/prepare.h"

namespace vetrace::characterise {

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

// A pin held at one level through a whole mode
struct StaticPin {
  std::string pin;
  std::string node;
  std::string level;   // vccd, vcchib, vddio or 0
};

struct Mode {
  std::string name;
  std::vector<StaticPin> pins;
  std::string when;      // every mode term, OE_N first
  std::string sdf_cond;  // from the kit's Verilog condition, blanks normalised

  // OE_N arcs: the same terms without OE_N, their related pin
  std::string switch_when;
  std::string switch_sdf_cond;

  // time added to every edge window, for the slew-limited PAD edges of SLOW = 1
  double extra_window_ns = 0;
};

struct Grid {
  std::vector<double> transitions;   // index_1, ns
  std::vector<double> total_loads;   // index_2 above the lightest point, pF; the lightest is PAD capacitance plus 0.01 pF
};

struct Pad {
  std::string cell;
  std::vector<netlist::Substitution> substitutions;
  std::vector<StaticPin> enables;    // static enables of every characterised mode
  std::vector<Mode> modes;
};

Pad find_pad(const std::string& cell);
Corner find_corner(const std::string& name);
Grid find_grid(const std::string& name);
double level_volts(const Corner& corner, const std::string& level);

// Kit files, found under PDK_ROOT
std::string pdk_root();
std::string kit_spice_path();
std::string kit_liberty_path(const std::string& cell, const std::string& corner);
std::string models_path();

}  // namespace vetrace::characterise
