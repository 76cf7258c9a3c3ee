// Text edits of test cases
#pragma once

#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

namespace vetrace::testing {

// Text with the first occurrence of `from` replaced, which must be there
inline std::string replaced(std::string text, const std::string& from, const std::string& to) {
  std::size_t at = text.find(from);
  if (at == std::string::npos) throw std::logic_error("no '" + from + "' in the case");
  return text.replace(at, from.size(), to);
}

// Whole text of a case file, which must be there and hold something
inline std::string read_case_text(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  if (text.str().empty()) throw std::runtime_error(path + " is missing or empty");
  return text.str();
}

// Message of the runtime_error a call throws, "" when it throws none
template <typename Call>
std::string error_of(Call call) {
  try {
    call();
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  return "";
}

}  // namespace vetrace::testing
