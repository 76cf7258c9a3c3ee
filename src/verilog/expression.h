// Expression printing and evaluation
#pragma once

#include <functional>
#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "verilog/model.h"

namespace vetrace::verilog {

// Declared (msb, lsb) of a name, nullopt when the name is a scalar or undeclared
using RangeLookup = std::function<std::optional<std::pair<int, int>>(const std::string&)>;

// Verilog text with one blank around each binary operator, none inside parentheses or after a unary operator,
// and parentheses only where precedence needs them
std::string format(const Expression& expression);

// Bits an expression reads, in first-use order: "OE_N", "DM[2]"; a whole vector counts msb first
std::vector<std::string> input_bits(const Expression& expression, const RangeLookup& ranges);

// Condition value with each input bit at 0 or 1; ParseError for an x or z constant or an unassigned bit
bool evaluate_condition(const Expression& expression, const std::map<std::string, int>& bits,
                        const RangeLookup& ranges);

// Number of a constant delay expression with the given names; nullopt when a name is not among them
std::optional<double> constant_value(const Expression& expression, const std::map<std::string, double>& names);

}  // namespace vetrace::verilog
