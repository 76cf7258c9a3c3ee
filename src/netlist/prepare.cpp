// Kit netlist preparation
#include "netlist/prepare.h"
#include "files/files.h"

#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>

namespace vetrace::netlist {
namespace {

const char* const kit_device_prefix = "sky130_fd_pr__";

// Source line
struct Line {
  std::string text;
  int number = 0;
};

// Word of a statement
struct Token {
  std::string text;
  std::size_t line = 0;
  std::size_t column = 0;
};

// Element with its continuation lines
struct Statement {
  std::vector<std::size_t> lines;
  std::vector<Token> tokens;
};

// Subcircuit from .SUBCKT through .ENDS
struct Subcircuit {
  std::string name;
  std::vector<Line> lines;
  std::vector<Statement> statements;
};

// Parsed kit file
struct Kit {
  std::string file_name;
  std::map<std::string, Subcircuit> subcircuits;
};

char first_visible(const std::string& text) {
  auto position = text.find_first_not_of(" \t");
  return position == std::string::npos ? '\0' : text[position];
}

bool is_comment_or_blank(const std::string& text) {
  char first = first_visible(text);
  return first == '\0' || first == '*';
}

bool is_continuation(const std::string& text) { return first_visible(text) == '+'; }

// Split a line into words with their columns
std::vector<Token> words_of(const std::string& text, std::size_t line) {
  std::vector<Token> words;
  std::size_t position = 0;
  while (position < text.size()) {
    position = text.find_first_not_of(" \t", position);
    if (position == std::string::npos) break;

    // Stop at an inline comment
    if (text[position] == ';' || text[position] == '$') break;

    std::size_t end = text.find_first_of(" \t;", position);
    if (end == std::string::npos) end = text.size();
    words.push_back({text.substr(position, end - position), line, position});
    position = end;
  }
  return words;
}

bool starts_with_word(const std::string& text, const std::string& keyword) {
  auto words = words_of(text, 0);
  return !words.empty() && files::lower_case(words.front().text) == keyword;
}

std::string location(const Kit& kit, int number) {
  return kit.file_name + " line " + std::to_string(number);
}

// Group lines into statements
void split_statements(const Kit& kit, Subcircuit& subcircuit) {
  for (std::size_t index = 0; index + 1 < subcircuit.lines.size(); ++index) {
    const std::string& text = subcircuit.lines[index].text;
    if (is_comment_or_blank(text)) continue;

    if (is_continuation(text)) {
      if (subcircuit.statements.empty()) {
        throw PrepareError("continuation line without a statement at " +
                           location(kit, subcircuit.lines[index].number));
      }
      // Blank the plus so columns stay true
      std::string body = text;
      body[body.find('+')] = ' ';

      Statement& statement = subcircuit.statements.back();
      statement.lines.push_back(index);
      auto words = words_of(body, index);
      statement.tokens.insert(statement.tokens.end(), words.begin(), words.end());
      continue;
    }

    Statement statement;
    statement.lines.push_back(index);
    statement.tokens = words_of(text, index);
    subcircuit.statements.push_back(std::move(statement));
  }
}

// Read every subcircuit of the kit file
Kit read_kit(const std::string& path) {
  Kit kit;
  kit.file_name = std::filesystem::path(path).filename().string();

  std::ifstream in(path);
  if (!in) throw PrepareError("cannot read kit netlist " + path);

  Subcircuit open;
  bool inside = false;
  std::string text;
  int number = 0;
  while (std::getline(in, text)) {
    ++number;
    if (!text.empty() && text.back() == '\r') text.pop_back();

    // Open a subcircuit
    if (starts_with_word(text, ".subckt")) {
      if (inside) {
        throw PrepareError("nested .SUBCKT inside " + open.name + " at " +
                           location(kit, number));
      }
      auto words = words_of(text, 0);
      if (words.size() < 2) throw PrepareError(".SUBCKT without a name at " + location(kit, number));
      open = Subcircuit{};
      open.name = words[1].text;
      open.lines.push_back({text, number});
      inside = true;
      continue;
    }

    // Close it
    if (starts_with_word(text, ".ends")) {
      if (!inside) throw PrepareError(".ENDS without .SUBCKT at " + location(kit, number));
      auto words = words_of(text, 0);
      if (words.size() > 1 && files::lower_case(words[1].text) != files::lower_case(open.name)) {
        throw PrepareError(".ENDS " + words[1].text + " closes " + open.name + " at " +
                           location(kit, number));
      }
      open.lines.push_back({text, number});
      split_statements(kit, open);
      std::string key = files::lower_case(open.name);
      if (kit.subcircuits.count(key)) {
        throw PrepareError("subcircuit " + open.name + " defined twice, again at " +
                           location(kit, open.lines.front().number));
      }
      kit.subcircuits.emplace(key, std::move(open));
      inside = false;
      continue;
    }

    if (inside) open.lines.push_back({text, number});
  }
  if (in.bad()) throw PrepareError("error while reading kit netlist " + path);
  if (inside) throw PrepareError("subcircuit " + open.name + " has no .ENDS in " + kit.file_name);
  return kit;
}

bool is_instance(const Statement& statement) {
  return !statement.tokens.empty() && std::tolower(static_cast<unsigned char>(
                                          statement.tokens.front().text[0])) == 'x';
}

// Index of the subcircuit or model word
std::size_t model_index(const Kit& kit, const Subcircuit& subcircuit, const Statement& statement) {
  const auto& tokens = statement.tokens;
  std::size_t first_parameter = tokens.size();
  for (std::size_t index = 1; index < tokens.size(); ++index) {
    const std::string& word = tokens[index].text;
    if (files::lower_case(word) == "params:") {
      first_parameter = index;
      break;
    }
    auto equals = word.find('=');
    if (equals != std::string::npos) {
      // A lone "= value" belongs to the word before it
      first_parameter = equals == 0 ? index - 1 : index;
      break;
    }
  }
  if (first_parameter < 2) {
    throw PrepareError("instance " + tokens.front().text + " names no subcircuit at " +
                       location(kit, subcircuit.lines[statement.lines.front()].number));
  }
  return first_parameter - 1;
}

std::string statement_text(const Subcircuit& subcircuit, const Statement& statement) {
  std::string text;
  for (std::size_t index = statement.lines.front(); index <= statement.lines.back(); ++index) {
    if (!text.empty()) text += '\n';
    text += subcircuit.lines[index].text;
  }
  return text;
}

// Swap the model word on one instance line
Applied apply(const Kit& kit, Subcircuit& subcircuit, const Substitution& substitution) {
  std::vector<Statement*> matches;
  for (auto& statement : subcircuit.statements) {
    if (!is_instance(statement)) continue;
    if (files::lower_case(statement.tokens.front().text) != files::lower_case(substitution.instance)) continue;
    const Token& model = statement.tokens[model_index(kit, subcircuit, statement)];
    if (files::lower_case(model.text) == files::lower_case(substitution.from_model)) matches.push_back(&statement);
  }
  if (matches.size() != 1) {
    throw PrepareError("substitution " + substitution.from_model + " -> " +
                       substitution.to_model + " on " + substitution.subckt + " " +
                       substitution.instance + " matches " + std::to_string(matches.size()) +
                       " instance lines, not one");
  }

  Statement& statement = *matches.front();
  Token& model = statement.tokens[model_index(kit, subcircuit, statement)];
  Applied applied;
  applied.substitution = substitution;
  applied.original_line = statement_text(subcircuit, statement);
  subcircuit.lines[model.line].text.replace(model.column, model.text.size(), substitution.to_model);
  model.text = substitution.to_model;
  applied.new_line = statement_text(subcircuit, statement);
  return applied;
}

// Collect children before parents
void collect(const Kit& kit, const std::string& key, std::map<std::string, int>& state,
             std::vector<const Subcircuit*>& order) {
  const Subcircuit& subcircuit = kit.subcircuits.at(key);
  state[key] = 1;
  for (const auto& statement : subcircuit.statements) {
    if (!is_instance(statement)) continue;
    const std::string& model = statement.tokens[model_index(kit, subcircuit, statement)].text;
    std::string child = files::lower_case(model);

    if (kit.subcircuits.count(child)) {
      if (state[child] == 1) {
        throw PrepareError("subcircuit " + model + " instantiates itself through " +
                           subcircuit.name);
      }
      if (state[child] == 0) collect(kit, child, state, order);
      continue;
    }
    if (child.rfind(kit_device_prefix, 0) == 0) continue;

    throw PrepareError("instance " + statement.tokens.front().text + " in " + subcircuit.name +
                       " at " + location(kit, subcircuit.lines[statement.lines.front()].number) +
                       " names " + model + ", which is neither a subcircuit of the file nor a " +
                       kit_device_prefix + " device");
  }
  state[key] = 2;
  order.push_back(&subcircuit);
}

std::string one_line(std::string text) {
  std::replace(text.begin(), text.end(), '\n', ' ');
  return text;
}

}  // namespace

Prepared prepare(const std::string& kit_spice_path, const std::string& top,
                 const std::vector<Substitution>& substitutions) {
  Kit kit = read_kit(kit_spice_path);
  std::string top_key = files::lower_case(top);
  if (!kit.subcircuits.count(top_key)) {
    throw PrepareError("top cell " + top + " is not a subcircuit of " + kit.file_name);
  }

  // Apply the substitutions
  Prepared prepared;
  for (const auto& substitution : substitutions) {
    auto found = kit.subcircuits.find(files::lower_case(substitution.subckt));
    if (found == kit.subcircuits.end()) {
      throw PrepareError("substitution names subcircuit " + substitution.subckt +
                         ", which is not in " + kit.file_name);
    }
    prepared.applied.push_back(apply(kit, found->second, substitution));
  }

  // Walk the hierarchy
  std::map<std::string, int> state;
  std::vector<const Subcircuit*> order;
  collect(kit, top_key, state, order);

  // Refuse substitutions outside the kept cells
  for (const auto& substitution : substitutions) {
    if (state[files::lower_case(substitution.subckt)] != 2) {
      throw PrepareError("substitution names subcircuit " + substitution.subckt +
                         ", which " + top + " does not instantiate");
    }
  }

  // Write the header
  std::ostringstream out;
  out << "* Vetrace netlist of " << top << "\n";
  out << "* source: " << kit.file_name << "\n";
  out << "* top cell: " << kit.subcircuits.at(top_key).name << "\n";
  out << "* subcircuits: " << order.size() << ", children before parents\n";
  if (prepared.applied.empty()) out << "* substitutions: none\n";
  for (const auto& applied : prepared.applied) {
    const Substitution& substitution = applied.substitution;
    out << "* substitution in " << substitution.subckt << ", instance " << substitution.instance
        << ": " << substitution.from_model << " -> " << substitution.to_model << "\n";
    if (!substitution.reason.empty()) out << "*   reason: " << one_line(substitution.reason) << "\n";
  }

  // Copy the kept subcircuits
  for (const Subcircuit* subcircuit : order) {
    out << "\n";
    for (const auto& line : subcircuit->lines) out << line.text << "\n";
    prepared.subckts.push_back(subcircuit->name);
  }
  prepared.text = out.str();
  return prepared;
}

void write_prepared(const Prepared& prepared, const std::string& out_path) {
  namespace fs = std::filesystem;
  fs::path target(out_path);
  std::error_code error;

  // Create the parent folders
  if (target.has_parent_path()) {
    fs::create_directories(target.parent_path(), error);
    if (error) {
      throw PrepareError("cannot create folder " + target.parent_path().string() + ": " +
                         error.message());
    }
  }

  // Write beside the target, then rename
  fs::path temporary = target;
  temporary += ".tmp" + std::to_string(::getpid());
  {
    std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
    out << prepared.text;
    out.close();
    if (!out) {
      fs::remove(temporary, error);
      throw PrepareError("cannot write netlist " + temporary.string());
    }
  }
  fs::rename(temporary, target, error);
  if (error) {
    std::error_code ignored;
    fs::remove(temporary, ignored);
    throw PrepareError("cannot rename netlist to " + target.string() + ": " + error.message());
  }
}

}  // namespace vetrace::netlist
