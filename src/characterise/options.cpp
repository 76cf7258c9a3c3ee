// Command-line options and setup
#include "characterise/options.h"

#include <filesystem>
#include <sstream>
#include <stdexcept>

#include "liberty/reader.h"

namespace fs = std::filesystem;

namespace vetrace::characterise {

std::string netlist_path(const std::string& pad) { return "build/netlist/" + pad + ".sp"; }

std::string library_path_of(const Options& options) {
  if (!options.library.empty()) return options.library;
  return "build/lib/" + options.corner + "/" + options.pad + ".lib";
}

std::string measured_library_path(const std::string& pad, const std::string& corner) {
  return "build/measured/" + corner + "/" + pad + ".lib";
}

Setup make_setup(const Options& options) {
  Setup setup;
  setup.pad = find_pad(options.pad);
  setup.corner = find_corner(options.corner);
  bool found = false;
  for (const auto& mode : setup.pad.modes) {
    if (mode.name == options.mode) {
      setup.mode = mode;
      found = true;
    }
  }
  if (!found) throw std::runtime_error("pad " + options.pad + " has no mode " + options.mode);
  setup.grid = find_grid(setup.pad, options.grid);
  setup.project_root = fs::current_path().string();
  if (!fs::exists(setup.project_root + "/decks/data_to_pad.sp")) {
    throw std::runtime_error("run vetrace from the project's root (decks/ not found)");
  }
  setup.netlist_path = fs::absolute(netlist_path(setup.pad.cell)).string();
  if (!fs::exists(setup.netlist_path)) throw std::runtime_error("no prepared netlist " + setup.netlist_path);
  setup.run_root = "build/runs/" + setup.pad.cell + "/" + setup.corner.name + "/" + setup.mode.name;

  // thresholds from the kit header of the same pad and corner
  auto kit = liberty::parse_file(kit_liberty_path(setup.pad.cell, setup.corner.name));
  auto thresholds = liberty::read_thresholds(kit);
  setup.rise = {thresholds.input_rise_pct, thresholds.output_rise_pct, thresholds.slew_lower_rise_pct,
                thresholds.slew_upper_rise_pct, thresholds.slew_derate};
  setup.fall = {thresholds.input_fall_pct, thresholds.output_fall_pct, thresholds.slew_lower_fall_pct,
                thresholds.slew_upper_fall_pct, thresholds.slew_derate};
  setup.pull_up_ohm = thresholds.pullup_res_ohm;
  setup.pull_down_ohm = thresholds.pulldn_res_ohm;
  setup.pad_capacitance = options.pad_capacitance;

  // arcs in the order given
  setup.arcs.clear();
  std::stringstream list(options.arcs);
  for (std::string name; std::getline(list, name, ',');) setup.arcs.push_back(parse_arc(name));
  if (setup.arcs.empty()) throw std::runtime_error("--arcs names no arc");
  return setup;
}

}  // namespace vetrace::characterise
