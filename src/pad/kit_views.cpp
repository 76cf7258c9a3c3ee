// Kit views of a cell
#include "pad/kit_views.h"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <filesystem>
#include <stdexcept>

#include "files/files.h"

namespace vetrace::pad {

namespace {

bool identifier_start(char letter) { return std::isalpha(static_cast<unsigned char>(letter)) || letter == '_'; }

bool identifier_letter(char letter) {
  return std::isalnum(static_cast<unsigned char>(letter)) || letter == '_' || letter == '$';
}

// One SPICE statement with its continuation lines joined
struct Statement {
  std::string text;
  int line = 0;
};

std::vector<Statement> statements_of(const std::string& text, const std::string& name) {
  std::vector<Statement> statements;
  int number = 0;
  for (const std::string& raw : files::lines_of(text)) {
    ++number;
    std::string line = files::trimmed(raw);

    // Skip blanks and comments
    if (line.empty() || line[0] == '*') continue;

    // Join a continuation to the statement before it
    if (line[0] == '+') {
      if (statements.empty())
        throw std::runtime_error(name + ":" + std::to_string(number) + ": continuation line with nothing before it");
      statements.back().text += " " + line.substr(1);
      continue;
    }
    statements.push_back({line, number});
  }
  return statements;
}

void collect_pins(const liberty::Group& group, LibertyPins& pins) {
  for (const liberty::Group& child : group.children) {
    if (child.type == "pin" || child.type == "pg_pin") {
      if (child.args.empty()) throw std::runtime_error(child.where() + child.type + " group with no name");
      for (const std::string& name : child.args)
        (child.type == "pin" ? pins.pins : pins.supplies).push_back(files::trimmed(name));
    }
    collect_pins(child, pins);
  }
}

// Whole line of `name : value` with one quoted string or one bare word and no semicolon
bool simple_attribute_without_semicolon(const std::string& line) {
  std::size_t k = 0;
  if (line.empty() || !identifier_start(line[0])) return false;
  while (k < line.size() && (std::isalnum(static_cast<unsigned char>(line[k])) || line[k] == '_')) ++k;
  while (k < line.size() && (line[k] == ' ' || line[k] == '\t')) ++k;
  if (k >= line.size() || line[k] != ':') return false;
  ++k;
  while (k < line.size() && (line[k] == ' ' || line[k] == '\t')) ++k;
  if (k >= line.size()) return false;

  // Take one quoted string
  if (line[k] == '"') {
    std::size_t close = line.find('"', k + 1);
    return close == line.size() - 1;
  }

  // Or one bare word
  for (; k < line.size(); ++k)
    if (std::isspace(static_cast<unsigned char>(line[k])) || line[k] == ';' || line[k] == '{' || line[k] == '}' ||
        line[k] == '"' || line[k] == '\\' || line[k] == '/' || line[k] == ',')
      return false;
  return true;
}

}  // namespace

std::vector<Subcircuit> parse_subcircuits(const std::string& text, const std::string& name) {
  std::vector<Subcircuit> found;
  bool open = false;
  for (const Statement& statement : statements_of(text, name)) {
    std::vector<std::string> words = files::words_of(statement.text);
    std::string keyword = files::lower_case(words.front());
    std::string where = name + ":" + std::to_string(statement.line) + ": ";

    // Open a subcircuit
    if (keyword == ".subckt") {
      if (open)
        throw std::runtime_error(where + ".subckt inside " + found.back().name + ", which has no .ends yet");
      if (words.size() < 2) throw std::runtime_error(where + ".subckt with no name");
      Subcircuit subcircuit;
      subcircuit.name = words[1];
      subcircuit.file = name;
      subcircuit.line = statement.line;

      // Take ports up to the first parameter
      for (std::size_t k = 2; k < words.size(); ++k) {
        if (words[k].find('=') != std::string::npos || files::lower_case(words[k]) == "params:") break;
        subcircuit.ports.push_back(words[k]);
      }
      found.push_back(subcircuit);
      open = true;
      continue;
    }

    // Close it
    if (keyword == ".ends") {
      if (!open) throw std::runtime_error(where + ".ends with no open .subckt");
      open = false;
    }
  }
  if (open)
    throw std::runtime_error(name + ": ends inside subcircuit " + found.back().name + " opened at line " +
                             std::to_string(found.back().line));
  if (found.empty()) throw std::runtime_error(name + ": no .subckt");
  return found;
}

std::vector<Subcircuit> read_subcircuits(const std::string& path) {
  return parse_subcircuits(files::read_text(path), path);
}

std::vector<std::string> verilog_port_bits(const verilog::Module& module) {
  std::vector<std::string> bits;
  for (const verilog::Port& port : module.ports) {
    std::optional<std::pair<int, int>> range = module.range(port.name);
    if (!range && port.has_range) range = std::make_pair(port.msb, port.lsb);
    if (!range) {
      bits.push_back(port.name);
      continue;
    }

    // Expand the bus from its most significant bit
    auto [msb, lsb] = *range;
    long long width = std::llabs(static_cast<long long>(msb) - lsb) + 1;
    if (width > maximum_bus_bits)
      throw std::runtime_error(module.name + ": port " + port.name + " has " + std::to_string(width) +
                               " bits, more than the " + std::to_string(maximum_bus_bits) + " the port map takes");
    int step = msb >= lsb ? -1 : 1;
    for (int bit = msb;; bit += step) {
      bits.push_back(port.name + "[" + std::to_string(bit) + "]");
      if (bit == lsb) break;
    }
  }
  return bits;
}

LibertyPins liberty_pins(const liberty::Group& library, const std::string& cell) {
  for (const liberty::Group* group : library.children_of("cell")) {
    if (group->args.empty() || files::trimmed(group->args.front()) != cell) continue;
    LibertyPins pins;
    collect_pins(*group, pins);
    return pins;
  }
  throw std::runtime_error(library.source + ": no cell " + cell);
}

std::string folded_name(const std::string& name) {
  std::string folded = files::lower_case(name);
  if (!folded.empty() && folded.back() == '>') {
    std::size_t open = folded.rfind('<');
    if (open != std::string::npos) {
      folded[open] = '[';
      folded.back() = ']';
    }
  }
  return folded;
}

bool well_formed_port(const std::string& name) {
  if (name.empty() || !identifier_start(name[0])) return false;
  std::size_t k = 1;
  while (k < name.size() && identifier_letter(name[k])) ++k;
  if (k == name.size()) return true;

  // Check the one bit index
  char close = name[k] == '[' ? ']' : name[k] == '<' ? '>' : 0;
  if (!close || name.back() != close || name.size() - k < 3) return false;
  for (std::size_t digit = k + 1; digit + 1 < name.size(); ++digit)
    if (!std::isdigit(static_cast<unsigned char>(name[digit]))) return false;
  return true;
}

LibertyName split_liberty_name(const std::string& file_name) {
  const std::string suffix = ".lib";
  if (file_name.size() <= suffix.size() || file_name.compare(file_name.size() - suffix.size(), suffix.size(), suffix))
    throw std::runtime_error("Liberty file " + file_name + " does not end in .lib");
  std::string stem = file_name.substr(0, file_name.size() - suffix.size());

  // Split at the first corner
  std::size_t at = std::string::npos;
  for (const char* corner : {"_tt_", "_ss_", "_ff_"}) at = std::min(at, stem.find(corner));
  if (at == std::string::npos || at == 0)
    throw std::runtime_error("Liberty file " + file_name +
                             ": no corner beginning tt_, ss_ or ff_ after the cell name");
  return {stem.substr(0, at), stem.substr(at + 1)};
}

std::string first_liberty_file(const std::string& folder, const std::string& cell) {
  std::vector<std::string> names;
  for (const auto& entry : std::filesystem::directory_iterator(folder)) {
    std::string name = entry.path().filename().string();
    if (entry.path().extension() != ".lib") continue;
    if (split_liberty_name(name).cell == cell) names.push_back(name);
  }
  std::sort(names.begin(), names.end());
  for (const std::string& name : names)
    if (split_liberty_name(name).corner.compare(0, 3, "tt_") == 0) return folder + "/" + name;
  return names.empty() ? "" : folder + "/" + names.front();
}

std::string repaired_liberty(const std::string& text, LibertyRepairs& repairs) {
  repairs = LibertyRepairs{};
  std::string kept;
  bool in_comment = false;
  bool in_header = true;
  for (std::string line : files::lines_of(text)) {
    std::string bare = files::trimmed(line);
    if (in_header && !in_comment && files::starts_with(bare, "library")) in_header = false;

    // Blank a lone * or */ outside any comment
    if (in_header && !in_comment && (bare == "*" || bare == "*/")) {
      ++repairs.stray_lines;
      kept += "\n";
      continue;
    }

    // Follow the comments of the header
    for (std::size_t at = 0; in_header && at + 1 < line.size(); ++at) {
      if (!in_comment && line.compare(at, 2, "/*") == 0) {
        in_comment = true;
        ++at;
      } else if (in_comment && line.compare(at, 2, "*/") == 0) {
        in_comment = false;
        ++at;
      }
    }

    // End a lone simple attribute with its semicolon
    if (!in_header && simple_attribute_without_semicolon(bare)) {
      ++repairs.semicolons;
      line += ";";
    }
    kept += line + "\n";
  }
  return kept;
}

LibertyPortNames liberty_port_names(const std::string& file, const std::string& cell) {
  LibertyPortNames found;
  std::string text = repaired_liberty(files::read_text(file), found.repairs);
  LibertyPins pins = liberty_pins(liberty::parse_text(text, file), cell);
  found.names = pins.pins;
  found.names.insert(found.names.end(), pins.supplies.begin(), pins.supplies.end());
  if (found.names.empty()) throw std::runtime_error(file + ": cell " + cell + " has no pin and no pg_pin");
  return found;
}

}  // namespace vetrace::pad
