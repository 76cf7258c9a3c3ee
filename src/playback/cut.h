// Cut of a pad's kit module
#pragma once

#include <stdexcept>
#include <string>

namespace vetrace::playback {

// Any playback step that cannot run or whose output cannot be trusted; never a pass
struct PlaybackError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Text from `module NAME` to the end of its `endmodule` in preprocessed text, found by tokens with string literals
// skipped. Throws PlaybackError when the module is absent, unfinished or defined twice.
std::string module_text(const std::string& preprocessed, const std::string& module, const std::string& source_name);

// Cuts `module` out of the kit file, read as verilog::kit_read_options gives, and writes its `timescale` and text to
// cut_path
void cut_module(const std::string& kit_file, const std::string& module, const std::string& cut_path);

}  // namespace vetrace::playback
