// SDF files of the pads
#pragma once

#include <array>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace vetrace::sdf {

struct ParseError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Slots of a tri-state IOPATH in SDF order
constexpr int tri_state_slots = 6;
extern const std::array<const char*, tri_state_slots> slot_names;  // 01 10 0Z Z1 1Z Z0
enum Slot { rise = 0, fall = 1, zero_to_z = 2, z_to_one = 3, one_to_z = 4, z_to_zero = 5 };

// One IOPATH; a value slot written as () is empty
struct IoPath {
  std::string condition;  // COND expression, blank without COND
  std::string source;
  std::string destination;
  std::vector<std::optional<double>> values;  // 2 or 6, in the file's time unit
  int line = 0;
};

// Reference point of the values, from the header comment
struct ReferencePoint {
  double transition_ns = 0;      // input transition
  double external_load_pf = 0;   // board load on PAD
  double total_load_pf = 0;      // external load plus the PAD capacitance, the Liberty index_2
};

struct Cell {
  std::string cell_type;
  std::string instance;
  std::vector<IoPath> paths;
};

struct File {
  std::string design;
  std::string process;
  double voltage = 0;
  double temperature = 0;
  double timescale_ns = 1;  // (TIMESCALE 1ns) gives 1
  int decimals = 3;         // digits after the point of every value
  ReferencePoint reference;
  std::vector<Cell> cells;

  // PAD arcs of the library that no kit path covers, left out of the file, not written by write_text
  std::vector<std::string> without_path;

  // Smallest step of a written value, ns
  double resolution_ns() const;
};

// The whole text of a file as this project writes it
std::string write_text(const File& file);

// Reads a file in the form write_text gives; anything else, a missing header entry or reference comment, values
// with unequal decimals, or a number a normal double cannot hold throws ParseError with the file and line
File parse_text(const std::string& text, const std::string& source_name);
File parse_file(const std::string& path);

}  // namespace vetrace::sdf
