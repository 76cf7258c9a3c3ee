// SDF files of written libraries
#include "sdf/pad_sdf.h"

#include <filesystem>
#include <iostream>
#include <stdexcept>

#include "files/files.h"
#include "liberty/reader.h"
#include "pad/pad.h"
#include "sdf/writer.h"
#include "verilog/path_model.h"

namespace fs = std::filesystem;

namespace vetrace::sdf {

std::string sdf_path_of(const std::string& library_path) {
  fs::path library(library_path);
  fs::path corner_folder = library.parent_path();
  fs::path above = corner_folder.parent_path();
  fs::path sdf_name = library.filename().replace_extension(".sdf");

  // put lib's SDF in sdf and measured's in sdf/measured beside them
  fs::path corner = corner_folder.filename();
  if (above.filename() == "lib") return (above.parent_path() / "sdf" / corner / sdf_name).string();
  if (above.filename() == "measured") return (above.parent_path() / "sdf" / "measured" / corner / sdf_name).string();
  return (above / "sdf" / corner / sdf_name).string();
}

double reference_transition(const characterise::Options& options) {
  return options.transition > 0 ? options.transition : 0.01;
}

double reference_load(const characterise::Options& options) { return options.load > 0 ? options.load : 5; }

std::string write_pad_sdf(const std::string& library_path, const std::string& cell, double transition_ns,
                          double external_load_pf) {
  // read the library and the kit's module
  liberty::Group library = liberty::parse_file(library_path);
  verilog::Design design = verilog::read_files({verilog::kit_verilog_path()}, verilog::kit_read_options());
  if (!design.errors.empty()) throw std::runtime_error(std::string("the kit's Verilog does not read: ") + design.errors.front().what());
  const verilog::Module* module = design.module(cell);
  if (!module) throw std::runtime_error("the kit's Verilog has no module " + cell);
  pad::KitPaths kit(*module);

  // write the file whole
  WriteRequest request;
  request.cell = cell;
  request.instance = instance_name(cell);
  request.transition_ns = transition_ns;
  request.external_load_pf = external_load_pf;
  File file = build_file(library, request, kit);
  std::string path = sdf_path_of(library_path);
  fs::create_directories(fs::path(path).parent_path());
  files::write_whole_file(path, "// SDF written by vetrace sdf from " + library_path + "\n// Description: " +
                                    pad::description_path(cell) + "\n" + write_text(file));
  for (const auto& arc : file.without_path) std::cout << "sdf: no kit Verilog path covers the " << arc << ", left out\n";
  std::cout << "sdf: " << path << " at " << transition_ns << " ns and " << external_load_pf << " pF external, "
            << file.cells.front().paths.size() << " IOPATH entries\n";
  return path;
}

}  // namespace vetrace::sdf
