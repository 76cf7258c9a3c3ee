// OpenSTA read command
#include "commands/read_sta.h"

#include <filesystem>
#include <iostream>

#include "commands/sdf.h"

namespace fs = std::filesystem;

namespace vetrace::sta {

std::vector<AnnotatedArc> expected_arcs(const sdf::File& file) {
  std::vector<AnnotatedArc> arcs;
  for (const auto& cell : file.cells) {
    for (const auto& path : cell.paths) {
      AnnotatedArc arc{"delay", cell.instance + "/" + path.source, cell.instance + "/" + path.destination,
                       path.condition, 0};
      if (path.values.size() == 2) {
        arc.times = 1;
      } else {
        // count the enable and the disable arc when their slots are filled
        bool enable = path.values[sdf::z_to_one] || path.values[sdf::z_to_zero];
        bool disable = path.values[sdf::zero_to_z] || path.values[sdf::one_to_z];
        arc.times = (enable ? 1 : 0) + (disable ? 1 : 0);
      }
      if (arc.times > 0) arcs.push_back(arc);
    }
  }
  return arcs;
}

int command_read_sta(const characterise::Options& options) {
  struct Set {
    std::string name;
    std::string library;
  };
  std::vector<Set> sets = {{"measured", characterise::measured_library_path(options.pad, options.corner)},
                           {"released", characterise::library_path_of(options)}};
  bool pass = true;
  for (const auto& set : sets) {
    // read the SDF for the arcs it must annotate
    ReadSet read;
    std::string sdf_path = sdf::sdf_path_of(set.library);
    read.liberty_files = {set.library};
    read.sdf_files = {sdf_path};
    read.run_folder = "build/sta/" + set.name;
    std::cout << "opensta: " << set.name << " set, " << set.library << " with " << sdf_path << "\n";
    try {
      read.expected = expected_arcs(sdf::parse_file(sdf_path));
    } catch (const std::exception& error) {
      std::cout << "opensta: FAILED: " << error.what() << "\n";
      pass = false;
      continue;
    }
    fs::create_directories(read.run_folder);
    ReadResult result = run_read_all(read, std::cout);
    pass = pass && result.pass;
  }
  std::cout << "opensta: " << (pass ? "pass" : "FAIL") << "\n";
  return pass ? 0 : 1;
}

}  // namespace vetrace::sta
