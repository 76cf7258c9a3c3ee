// SDF slice of one mode
#include "playback/slice.h"

#include <map>
#include <set>
#include <utility>

#include "playback/cut.h"
#include "verilog/expression.h"
#include "verilog/reader.h"

namespace vetrace::playback {

namespace {

constexpr const char* probe_module = "vetrace_condition_probe";

// A module with the pad's ports as inputs and one path under the condition, for the Verilog front end
std::string probe_text(const std::string& condition, const std::vector<verilog::Port>& ports) {
  std::string text = "module " + std::string(probe_module) + " (";
  for (const verilog::Port& port : ports) text += port.name + ", ";
  text += "vetrace_probe_source, vetrace_probe_destination);\n";
  for (const verilog::Port& port : ports) {
    std::string range = port.has_range ? "[" + std::to_string(port.msb) + ":" + std::to_string(port.lsb) + "] " : "";
    text += "  input " + range + port.name + ";\n";
  }
  text += "  input vetrace_probe_source;\n  output vetrace_probe_destination;\n";
  text += "  specify\n    if (" + condition + ") (vetrace_probe_source => vetrace_probe_destination) = 1;\n";
  text += "  endspecify\nendmodule\n";
  return text;
}

}  // namespace

bool condition_holds(const std::string& condition, const Mode& mode, const std::vector<verilog::Port>& ports) {
  // Parse the condition as the one path of a probe module
  verilog::Design design = verilog::read_text(probe_text(condition, ports), "COND", verilog::ReadOptions{});
  if (!design.errors.empty()) {
    throw PlaybackError("COND \"" + condition + "\" does not parse: " + design.errors.front().message);
  }
  const verilog::Module* probe = design.module(probe_module);
  if (!probe || probe->paths.size() != 1 || !probe->paths.front().condition) {
    throw PlaybackError("COND \"" + condition + "\" is not one condition");
  }
  const verilog::Expression& expression = *probe->paths.front().condition;
  verilog::RangeLookup ranges = [probe](const std::string& name) { return probe->range(name); };

  // Split the bits it reads into those the mode fixes and those it leaves free
  std::map<std::string, int> bits;
  std::vector<std::string> free;
  try {
    for (const std::string& bit : verilog::input_bits(expression, ranges)) {
      auto fixed = mode.bits.find(bit);
      if (fixed != mode.bits.end()) {
        bits[bit] = fixed->second;
      } else {
        bits[bit] = 0;
        free.push_back(bit);
      }
    }
  } catch (const verilog::ParseError& error) {
    throw PlaybackError("COND \"" + condition + "\": " + error.message);
  }
  if (free.size() > static_cast<std::size_t>(maximum_free_bits)) {
    throw PlaybackError("COND \"" + condition + "\" leaves " + std::to_string(free.size()) + " bits free in mode " +
                        mode.name() + ", more than " + std::to_string(maximum_free_bits));
  }

  // Try every value of the free bits
  try {
    verilog::ConditionEvaluator evaluator(expression, bits, ranges);
    for (unsigned long state = 0; state < (1UL << free.size()); ++state) {
      for (std::size_t k = 0; k < free.size(); ++k) bits[free[k]] = static_cast<int>((state >> k) & 1);
      if (evaluator.holds()) return true;
    }
  } catch (const verilog::ParseError& error) {
    throw PlaybackError("COND \"" + condition + "\": " + error.message);
  }
  return false;
}

sdf::File slice_for_mode(const sdf::File& written, const std::string& cell_type, const Mode& mode,
                         const std::vector<verilog::Port>& ports) {
  sdf::File slice = written;
  slice.cells.clear();

  // Find the pad's one cell
  const sdf::Cell* pad = nullptr;
  for (const sdf::Cell& cell : written.cells) {
    if (cell.cell_type != cell_type) continue;
    if (pad) throw PlaybackError("the SDF has two cells of type " + cell_type);
    pad = &cell;
  }
  if (!pad) throw PlaybackError("the SDF has no cell of type " + cell_type);

  // Keep each entry that holds, without its COND
  sdf::Cell kept = *pad;
  kept.paths.clear();
  std::map<std::pair<std::string, std::string>, int> first_line;
  for (const sdf::IoPath& path : pad->paths) {
    if (!path.condition.empty() && !condition_holds(path.condition, mode, ports)) continue;
    auto [place, added] = first_line.emplace(std::make_pair(path.source, path.destination), path.line);
    if (!added) {
      throw PlaybackError("SDF lines " + std::to_string(place->second) + " and " + std::to_string(path.line) +
                          " both give IOPATH " + path.source + " " + path.destination + " in mode " + mode.name());
    }
    sdf::IoPath unconditional = path;
    unconditional.condition.clear();
    kept.paths.push_back(unconditional);
  }
  if (kept.paths.empty()) throw PlaybackError("no IOPATH of the SDF holds in mode " + mode.name());
  slice.cells.push_back(kept);
  return slice;
}

}  // namespace vetrace::playback
