// Pad qualification
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "pad/port_map.h"

namespace vetrace::pad {

// The pad whose method the others reuse, and how many others a release takes with it
constexpr const char* pad_in_hand = "sky130_fd_io__top_gpiov2";
constexpr std::size_t pads_taken = 4;

// A pad's reuse of the in-hand pad's method, compared by its parts, then its shared ports, paths and checks
struct Reuse {
  // Of data, enable and disable: a path from OUT to PAD gives data, one from OE_N to PAD enable and disable
  int arc_kinds = 0;
  bool pad_port = false;

  // Verilog port names the in-hand pad has too, without case
  std::size_t shared_ports = 0;
  std::size_t paths = 0;
  std::size_t checks = 0;

  // Parts of the method it reuses: each arc kind, the PAD capacitance, the per-state comparison of paths and the
  // specify checks
  int parts() const { return arc_kinds + (pad_port ? 1 : 0) + (paths > 0 ? 1 : 0) + (checks > 0 ? 1 : 0); }
};

// One top-level cell of the kit
struct CellRow {
  std::string cell;
  bool subcircuit = false;
  bool module = false;
  bool specify = false;
  std::size_t paths = 0;
  std::size_t checks = 0;

  // Kit Liberty corners by name
  std::vector<std::string> corners;

  // "specify path", "three-state gate", "none found" or "no module"
  std::string drives_pad;
  bool qualifies = false;
  std::string reason;
  Reuse reuse;

  // From 1 among the qualifying pads, 0 for the others
  int order = 0;

  // "in hand", "taken" or "later" for a qualifying pad, blank for the others
  std::string release;

  // Qualifying pads only: the map, the Liberty file name it read, "" for none, and that file's repairs
  PortMap ports;
  std::string liberty_file;
  int liberty_stray_lines = 0;
  int liberty_semicolons = 0;
};

// What was read and the cells by name
struct KitReading {
  std::string in_hand;
  std::vector<std::string> spice_files;
  std::vector<std::string> verilog_files;
  std::size_t liberty_files = 0;
  std::size_t subcircuits = 0;
  std::size_t modules = 0;
  std::vector<CellRow> cells;
};

// $PDK_ROOT/sky130A/libs.ref/sky130_fd_io. Throws std::runtime_error when PDK_ROOT is not set.
std::string kit_io_folder();

// Reads every .subckt of spice/*.spice, every module of verilog/*.v with USE_POWER_PINS defined and verilog/ as
// include path, and the names of lib/*.lib under the folder, then qualifies and orders every top-level cell, one
// whose name begins sky130_fd_io__top_ or sky130_ef_io__. Throws std::runtime_error on a missing or empty folder,
// a file of another kind in one, a file that cannot be read or parsed in full, a Liberty name with no tt_, ss_ or
// ff_ corner, a module with two specify blocks of different counts, a subcircuit defined twice, or an in-hand pad
// that does not qualify.
KitReading qualify_kit(const std::string& folder, const std::string& in_hand = pad_in_hand);

// Whether `one` goes before `other` in the release order
bool reuses_more(const CellRow& one, const CellRow& other);

// Numbers the qualifying cells by reuses_more and names their release: the in-hand pad, then pads_taken others
void order_release(std::vector<CellRow>& cells, const std::string& in_hand);

// The qualifying cells in release order
std::vector<const CellRow*> release_order(const KitReading& reading);

// A kit folder as the page shows it: under PDK_ROOT as $PDK_ROOT/..., under the current folder relative to it,
// else as given
std::string shown_kit_folder(const std::string& folder);

// doc/pads.rst, with `kit_name` the kit folder as the page shows it
std::string render_pads(const KitReading& reading, const std::string& kit_name);

}  // namespace vetrace::pad
