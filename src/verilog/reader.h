// Verilog reader
#pragma once

#include <cstddef>
#include <cstdint>
#include <string>
#include <vector>

#include "verilog/model.h"
#include "verilog/preprocess.h"

namespace vetrace::verilog {

struct Design {
  std::vector<std::string> files;
  std::size_t bytes = 0;
  std::vector<Module> modules;

  // Every error of every file; a design with errors is not to be used
  std::vector<ParseError> errors;

  // Arcs the paths of the modules read will give, counted as each module ends
  std::uint64_t arcs = 0;

  const Module* module(const std::string& name) const;
};

// Preprocesses and parses the files in order under one set of defines
Design read_files(const std::vector<std::string>& files, const ReadOptions& options);
Design read_text(const std::string& text, const std::string& name, const ReadOptions& options);

// The kit's Verilog of the sky130_fd_io pads under $PDK_ROOT, read with USE_POWER_PINS defined and FUNCTIONAL
// undefined, the variant with the specify blocks. The path throws std::runtime_error when PDK_ROOT is not set.
std::string kit_verilog_path();

// File name with the kit's root written as $PDK_ROOT, so that printed places do not depend on the machine
std::string shown_path(const std::string& file);
ReadOptions kit_read_options();

}  // namespace vetrace::verilog
