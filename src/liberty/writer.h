// Liberty writer
#pragma once

#include <string>
#include <vector>

#include "liberty/reader.h"

namespace vetrace::liberty {

// One arc into PAD. index_1 is input transition (ns), index_2 total PAD-net capacitance (pF).
// With index_2 empty the arc is one-dimensional in input transition, and each table has one value a row.
struct TimingTables {
  std::string related_pin;
  std::string timing_type;
  std::string timing_sense;
  std::string when;
  std::string sdf_cond;
  std::vector<double> index_1;
  std::vector<double> index_2;
  // values[i][j], or values[i][0] with index_2 empty, all four required
  std::vector<std::vector<double>> cell_rise, rise_transition, cell_fall, fall_transition;
};

struct PinDescription {
  std::string name;       // DM[2] for a bus bit
  std::string direction;  // input, output, inout
  std::string power;
  std::string ground;
  double capacitance = -1;  // pF, written when not negative
};

struct CellDescription {
  std::string library_name;
  std::string cell;
  std::string corner;
  std::string process;
  double temperature = 0;
  double nominal_voltage = 0;
  std::vector<std::pair<std::string, double>> supplies;  // voltage_map, pg_pin in this order
  std::vector<PinDescription> pins;
  Thresholds thresholds;
  double pad_capacitance = 0;
  double max_capacitance = 0;
  double max_input_transition = 0;
  std::vector<TimingTables> pad_timing;
  std::string comment;
  std::string description;  // the pad description the run read, named on the second line
};

std::string write_liberty(const CellDescription& cell);

// What write_liberty puts into the library, one tab-separated row an item: the library, the cell, each pg_pin,
// pin, bus and bus bit with its direction, each PAD arc with its `when`, and each table with the lengths of its
// indexes (0 for an index_2 that a 1-D table lacks). tests/liberty_reader.py holds an independent reader to it.
std::string write_contents(const CellDescription& cell);

// The contents file beside a library: PAD.lib gives PAD.contents.tsv
std::string contents_path_of(const std::string& library_path);
std::string normalise_sdf_cond(const std::string& condition);

}  // namespace vetrace::liberty
