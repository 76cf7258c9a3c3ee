// Liberty reader
#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace vetrace::liberty {

struct ParseError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Group {
  std::string type;
  std::vector<std::string> args;
  std::vector<std::pair<std::string, std::string>> simple;
  std::vector<std::pair<std::string, std::vector<std::string>>> complex;
  std::vector<Group> children;
  int line = 0;

  // File or text name the group was read from, for error messages
  std::string source;

  const std::string* find_simple(const std::string& name) const;
  const std::vector<std::string>* find_complex(const std::string& name) const;
  std::vector<const Group*> children_of(const std::string& type) const;

  // First child of the type whose first argument is `name`; nullptr if absent
  const Group* find_child(const std::string& type, const std::string& name) const;

  // "source:line: " prefix for messages about this group
  std::string where() const;
};

// Deepest group nesting the reader takes, the library group counted; a kit library nests five or six deep
constexpr int maximum_group_depth = 256;

// Deepest parenthesis nesting of a function the reader takes
constexpr int maximum_function_depth = 256;

Group parse_text(const std::string& text, const std::string& source_name);
Group parse_file(const std::string& path);

struct Thresholds {
  double input_rise_pct, input_fall_pct, output_rise_pct, output_fall_pct;
  double slew_lower_rise_pct, slew_upper_rise_pct, slew_lower_fall_pct, slew_upper_fall_pct;
  double slew_derate;
  double pullup_res_ohm, pulldn_res_ohm;
};

Thresholds read_thresholds(const Group& library);

// Reads the whole text as a finite number, else throws ParseError naming `what`
double parse_number(const std::string& text, const std::string& what);

std::string normalise_when(const std::string& when);
std::set<std::string> when_literals(const std::string& when);

// Value of a Liberty function such as a three_state, with each name it reads set to 0 or 1. It takes ! and a
// trailing ' for NOT, ^ for XOR, & and * and two operands side by side for AND, | and + for OR, in that order of
// binding, with parentheses and the constants 0 and 1. ParseError on a garbled function, a name left unset or
// parentheses nested deeper than maximum_function_depth. Its message begins with `where`, the "file:line: " of
// Group::where() for the group that holds the function.
bool evaluate_function(const std::string& function, const std::map<std::string, int>& values,
                       const std::string& where = "");

// Names a Liberty function reads, in first-use order, bus bits such as DM[2] included
std::vector<std::string> function_names(const std::string& function, const std::string& where = "");

}  // namespace vetrace::liberty
