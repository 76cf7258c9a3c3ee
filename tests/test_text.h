// Text edits of test cases
#pragma once

#include <stdexcept>
#include <string>

namespace vetrace::testing {

// Text with the first occurrence of `from` replaced, which must be there
inline std::string replaced(std::string text, const std::string& from, const std::string& to) {
  std::size_t at = text.find(from);
  if (at == std::string::npos) throw std::logic_error("no '" + from + "' in the case");
  return text.replace(at, from.size(), to);
}

}  // namespace vetrace::testing
