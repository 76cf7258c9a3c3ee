// Liberty lookup tables
#pragma once

#include <string>
#include <vector>

#include "liberty/reader.h"

namespace vetrace::liberty {

struct Table {
  std::vector<double> index_1, index_2;
  std::vector<std::vector<double>> values;

  // Template variables, e.g. "input_net_transition"; empty for a scalar table
  std::string variable_1, variable_2;

  double lookup(double x1, double x2) const;

  bool is_scalar() const { return index_1.empty(); }
  bool is_one_dimensional() const { return !index_1.empty() && index_2.empty(); }
};

Table table_from_group(const Group& table_group, const Group& library);

// Splits "0.01, 0.26, 0.51" into numbers; `what` names the list in errors
std::vector<double> parse_number_list(const std::string& text, const std::string& what);

}  // namespace vetrace::liberty
