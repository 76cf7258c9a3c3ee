// Kit-median gate
#pragma once

#include <string>
#include <vector>

#include "liberty/reader.h"

namespace vetrace::report {

struct PointError {
  std::string arc;
  std::string table;
  double index_1, index_2, written, kit, error_pct;

  // Index_2 at which the kit was read, equal to index_2 unless shifted to the same board load
  double kit_index_2;
};

struct MedianResult {
  double median_abs_pct;
  std::vector<PointError> points;
  std::vector<std::string> matched_kit_when;

  // Written points outside the kit's index range, listed and not compared, since the kit has no value there
  std::vector<PointError> outside;
};

MedianResult kit_median(const liberty::Group& written_library, const liberty::Group& kit_library,
                        const std::string& cell);

// PAD pin capacitance of each library in pF
struct PadCapacitances {
  double written, kit;
};

PadCapacitances pad_capacitances(const liberty::Group& written_library, const liberty::Group& kit_library,
                                 const std::string& cell);

// Reported beside the gate, not gated. Each written point at total index_2 x2 meets the kit at
// x2 - C_written + C_kit, the same board load as OpenSTA sees it for one set_load on PAD.
struct BoardLoadResult {
  PadCapacitances pad;
  MedianResult median;
};

BoardLoadResult board_load_median(const liberty::Group& written_library, const liberty::Group& kit_library,
                                  const std::string& cell);

struct GateVerdict {
  bool pass;
  std::string message;
};

GateVerdict median_gate(const MedianResult& r, double limit_pct);

double median(std::vector<double> values);

// Tables the gate compares, in the order they are judged
const std::vector<std::string>& judged_tables();

}  // namespace vetrace::report
