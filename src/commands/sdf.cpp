// SDF commands
#include "commands/sdf.h"

#include "sdf/pad_sdf.h"

#include <filesystem>
#include <iostream>
#include <stdexcept>

#include "liberty/reader.h"
#include "files/files.h"
#include "sdf/writer.h"
#include "verilog/path_model.h"

namespace fs = std::filesystem;

namespace vetrace::sdf {

int command_sdf(const characterise::Options& options) {
  std::string released = characterise::library_path_of(options);
  std::string measured = characterise::measured_library_path(options.pad, options.corner);
  for (const auto& path : {measured, released}) {
    if (!fs::exists(path)) throw std::runtime_error("no written library " + path);
    write_pad_sdf(path, options.pad, reference_transition(options), reference_load(options));
  }
  return 0;
}

}  // namespace vetrace::sdf
