// Verilog reader
#include "verilog/reader.h"

#include <cstdlib>
#include <stdexcept>

#include <algorithm>
#include <filesystem>

#include "verilog/parse_context.h"

namespace vetrace::verilog {

Location Context::where(const SourceSpan& at) const {
  Location location;
  if (!source || source->origins.empty()) return location;
  std::size_t line = static_cast<std::size_t>(std::max(at.begin.line, 1));
  location = source->origins[std::min(line, source->origins.size()) - 1];
  location.column = at.begin.column;
  return location;
}

void Context::error(const Location& location, const std::string& message) {
  design->errors.emplace_back(location, message);
}

std::string kit_verilog_path() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set");
  return std::string(root) + "/sky130A/libs.ref/sky130_fd_io/verilog/sky130_fd_io.v";
}

ReadOptions kit_read_options() {
  ReadOptions options;
  options.defines["USE_POWER_PINS"] = "";
  return options;
}

const Module* Design::module(const std::string& name) const {
  for (const Module& candidate : modules)
    if (candidate.name == name) return &candidate;
  return nullptr;
}

namespace {

void parse_into(Design& design, const SourceText& source) {
  Context context;
  context.source = &source;
  context.design = &design;
  parse_source(context);
}

}  // namespace

Design read_files(const std::vector<std::string>& files, const ReadOptions& options) {
  Design design;
  for (const std::string& file : files) {
    design.files.push_back(file);
    try {
      SourceText source = preprocess_file(file, options);
      std::error_code ignored;
      std::uintmax_t size = std::filesystem::file_size(file, ignored);
      if (!ignored) design.bytes += size;
      parse_into(design, source);
    } catch (const ParseError& error) {
      design.errors.push_back(error);
    }
  }
  return design;
}

Design read_text(const std::string& text, const std::string& name, const ReadOptions& options) {
  Design design;
  design.files.push_back(name);
  design.bytes = text.size();
  try {
    SourceText source = preprocess_text(text, name, options);
    parse_into(design, source);
  } catch (const ParseError& error) {
    design.errors.push_back(error);
  }
  return design;
}

std::string shown_path(const std::string& file) {
  const char* root = std::getenv("PDK_ROOT");
  std::string prefix = root && *root ? std::string(root) + "/" : "";
  if (!prefix.empty() && file.compare(0, prefix.size(), prefix) == 0) return "$PDK_ROOT/" + file.substr(prefix.size());
  return file;
}

}  // namespace vetrace::verilog
