// SPICE deck templates
#include "characterise/deck.h"

#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace vetrace::characterise {

std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values,
                          const std::string& source_name) {
  std::string out;
  size_t position = 0;
  while (position < text.size()) {
    size_t open = text.find('{', position);
    if (open == std::string::npos) {
      out += text.substr(position);
      break;
    }
    out += text.substr(position, open - position);
    size_t close = text.find('}', open);
    if (close == std::string::npos) throw std::runtime_error(source_name + ": unclosed field");
    std::string name = text.substr(open + 1, close - open - 1);
    auto found = values.find(name);
    if (found == values.end()) throw std::runtime_error(source_name + ": no value for field {" + name + "}");
    out += found->second;
    position = close + 1;
  }
  return out;
}

std::vector<std::string> split_lines(const std::string& text) {
  std::vector<std::string> lines;
  std::stringstream stream(text);
  std::string line;
  while (std::getline(stream, line)) lines.push_back(line);
  return lines;
}

std::string format_number(double value) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.6g", value);
  return buffer;
}

}  // namespace vetrace::characterise
