// SPICE deck templates
#pragma once

#include <map>
#include <string>
#include <vector>

namespace vetrace::characterise {

// Fill {name} fields; a field without a value is an error
std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values,
                          const std::string& source_name);
std::vector<std::string> split_lines(const std::string& text);
std::string format_number(double value);

}  // namespace vetrace::characterise
