// Kit path conditions for COND
#pragma once

#include <string>
#include <vector>

#include "verilog/model.h"
#include "verilog/reader.h"

namespace vetrace::sdf {

// Condition of a conditional path as written in its source, blanks collapsed to one and none at either end.
// Throws verilog::ParseError when the source cannot be read there or its text is not the parsed condition.
std::string condition_source_text(const verilog::Path& path);

// Paths of one module between two ports, judged in the state of a Liberty `when`
class KitPaths {
 public:
  explicit KitPaths(const verilog::Module& module);

  // COND text of the one path from `source` to `destination` whose condition holds in the state that `when`
  // gives, blank for a path without condition. Throws std::runtime_error when no path or more than one holds,
  // or a condition reads a bit that `when` leaves open.
  std::string condition(const std::string& source, const std::string& destination, const std::string& when) const;

 private:
  const verilog::Module& module_;
};

}  // namespace vetrace::sdf
