// Findings test helpers
#pragma once

#include <stdexcept>
#include <string>

#include "verilog/reader.h"

namespace vetrace::findings::testing {

// One module read from text, kept alive with its design
struct ReadModule {
  verilog::Design design;
  const verilog::Module& module() const { return design.modules.front(); }
};

inline ReadModule read_module(const std::string& text) {
  ReadModule read{verilog::read_text(text, "test.v", verilog::ReadOptions{})};
  if (!read.design.errors.empty()) throw std::runtime_error(read.design.errors.front().what());
  if (read.design.modules.size() != 1) throw std::runtime_error("test text holds other than one module");
  return read;
}

}  // namespace vetrace::findings::testing
