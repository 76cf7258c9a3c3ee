// Rule cases and vetrace rules
#include "findings/cases.h"
#include "files/files.h"

#include <algorithm>
#include <filesystem>
#include <sstream>
#include <stdexcept>

#include "characterise/deck.h"
#include "verilog/reader.h"

namespace fs = std::filesystem;

namespace vetrace::findings {

std::vector<Judgement> judge_module(const ModuleView& view, const std::vector<MeasuredArc>& measured,
                                    const std::vector<const liberty::Group*>& libraries, const std::string& cell) {
  // Gather three_state names and constraint arcs of every Liberty
  std::vector<ThreeState> three_state;
  std::vector<ConstraintArc> constraints;
  for (const liberty::Group* library : libraries) {
    auto functions = three_state_functions(*library, cell);
    three_state.insert(three_state.end(), functions.begin(), functions.end());
    auto arcs = constraint_arcs(*library, cell);
    constraints.insert(constraints.end(), arcs.begin(), arcs.end());
  }

  std::vector<Judgement> judgements = judge_rise_fall(view, measured);
  for (auto more : {judge_turn_off(view, measured, three_state), judge_setup_hold(*view.module, constraints),
                    judge_mixed_delays(view)})
    judgements.insert(judgements.end(), more.begin(), more.end());
  return judgements;
}

std::set<std::pair<std::string, int>> parse_expected(const std::string& text, const std::string& file) {
  static const std::set<std::string> rules = {rise_fall_swapped, turn_off_missing, turn_off_slot, setup_hold_order,
                                              mixed_delays};
  std::set<std::pair<std::string, int>> expected;
  std::istringstream lines(text);
  std::string line;
  for (int number = 1; std::getline(lines, line); ++number) {
    std::istringstream words(line.substr(0, line.find('#')));
    std::string rule, at, extra;
    if (!(words >> rule)) continue;
    std::string where = file + ":" + std::to_string(number) + ": ";
    if (!rules.count(rule)) throw std::runtime_error(where + "\"" + rule + "\" is not a rule");
    if (!(words >> at) || at.find_first_not_of("0123456789") != std::string::npos || words >> extra)
      throw std::runtime_error(where + "a line is RULE LINE");
    if (at.size() > 9) throw std::runtime_error(where + "line " + at + " is past any source line");
    if (!expected.emplace(rule, std::stoi(at)).second) throw std::runtime_error(where + "the finding is listed twice");
  }
  return expected;
}

CaseResult run_case(const std::string& folder, const std::string& name) {
  fs::path base = fs::path(folder) / name;
  CaseResult result;
  result.name = name;
  result.expected = parse_expected(files::read_text(base.string() + ".expected"), base.string() + ".expected");

  // Read the one module of the case
  verilog::Design design = verilog::read_files({base.string() + ".v"}, verilog::ReadOptions{});
  if (!design.errors.empty()) {
    const verilog::ParseError& first = design.errors.front();
    throw std::runtime_error(first.location.text() + ": " + first.message);
  }
  if (design.modules.size() != 1)
    throw std::runtime_error(base.string() + ".v holds " + std::to_string(design.modules.size()) +
                             " modules, a case holds one");
  const verilog::Module& module = design.modules.front();
  ModuleView view = view_of(module);

  // Read the Liberty and the measurement when the case has them
  std::vector<liberty::Group> libraries;
  if (fs::exists(base.string() + ".lib")) libraries.push_back(liberty::parse_file(base.string() + ".lib"));
  std::vector<const liberty::Group*> library_list;
  for (const liberty::Group& library : libraries) library_list.push_back(&library);
  std::vector<MeasuredArc> measured;
  if (fs::exists(base.string() + ".measured"))
    measured = parse_measured(files::read_text(base.string() + ".measured"), base.string() + ".measured");

  result.judgements = judge_module(view, measured, library_list, module.name);
  for (const Judgement& judgement : result.judgements)
    if (judgement.verdict == Verdict::fires) result.fired.emplace(judgement.rule, judgement.location.line);
  return result;
}

namespace {

std::string list_text(const std::set<std::pair<std::string, int>>& findings) {
  if (findings.empty()) return "none";
  std::string text;
  for (const auto& [rule, line] : findings) text += (text.empty() ? "" : ", ") + rule + " at line " + std::to_string(line);
  return text;
}

// Case names listed as miss:rules:NAME in the pending list
std::set<std::string> listed_misses(const std::string& pending_path) {
  std::set<std::string> names;
  std::istringstream lines(files::read_text(pending_path));
  const std::string prefix = "miss:rules:";
  for (std::string line; std::getline(lines, line);) {
    if (line.compare(0, prefix.size(), prefix) != 0) continue;
    std::string key = line.substr(0, line.find_first_of(" \t"));
    names.insert(key.substr(prefix.size()));
  }
  return names;
}

}  // namespace

int command_rules(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& errors) {
  std::string folder = "tests/cases/rules";
  std::string pending = "signoff/pending";
  std::vector<std::string> names;
  try {
    // Read the options
    bool folder_given = false;
    for (std::size_t k = 0; k < arguments.size(); ++k) {
      if (arguments[k] == "--pending") {
        if (k + 1 >= arguments.size()) throw std::runtime_error("--pending needs a file");
        pending = arguments[++k];
      } else if (!arguments[k].empty() && arguments[k][0] == '-') {
        throw std::runtime_error("unknown option " + arguments[k]);
      } else if (folder_given) {
        throw std::runtime_error("one case folder, not two");
      } else {
        folder = arguments[k];
        folder_given = true;
      }
    }

    // List the cases, one a .v file
    if (!fs::is_directory(folder)) throw std::runtime_error("no case folder " + folder);
    for (const auto& entry : fs::directory_iterator(folder))
      if (entry.path().extension() == ".v") names.push_back(entry.path().stem().string());
    std::sort(names.begin(), names.end());
    if (names.empty()) throw std::runtime_error(folder + " holds no case");
  } catch (const std::exception& error) {
    errors << "vetrace rules: " << error.what() << "\n";
    return 2;
  }

  std::set<std::string> misses;
  try {
    misses = listed_misses(pending);
  } catch (const std::exception& error) {
    errors << "vetrace rules: " << error.what() << "\n";
    return 2;
  }

  // Run every case
  int status = 0;
  std::size_t matched = 0, listed = 0;
  for (const std::string& name : names) {
    CaseResult result;
    try {
      result = run_case(folder, name);
    } catch (const std::exception& error) {
      errors << "vetrace rules: case " << name << " cannot be run: " << error.what() << "\n";
      status = 2;
      continue;
    }
    // Print each finding, and name the unexpected and missing ones
    for (const Judgement& judgement : result.judgements) {
      if (judgement.verdict != Verdict::fires) continue;
      bool expected = result.expected.count({judgement.rule, judgement.location.line}) > 0;
      out << "  " << judgement.location.text() << ": " << (expected ? "" : "unexpected ") << judgement.rule
          << " at line " << judgement.location.line << ": " << judgement.message << "\n";
    }
    for (const auto& [rule, line] : result.expected)
      if (!result.fired.count({rule, line})) out << "  missing " << rule << " at line " << line << "\n";
    bool listed_miss = misses.count(name) > 0;
    if (result.matches() && !listed_miss) {
      ++matched;
      out << "rules: case " << name << ": findings as expected (" << list_text(result.fired) << ")\n";
    } else if (result.matches()) {
      out << "rules: case " << name << ": listed as miss:rules:" << name
          << " in the pending list, yet it matches; drop the row\n";
      status = std::max(status, 1);
    } else {
      out << "rules: case " << name << ": expected " << list_text(result.expected) << ", fired "
          << list_text(result.fired) << (listed_miss ? ", a listed miss\n" : ", a miss\n");
      if (listed_miss)
        ++listed;
      else
        status = std::max(status, 1);
    }
  }
  for (const std::string& miss : misses)
    if (std::find(names.begin(), names.end(), miss) == names.end()) {
      out << "rules: the pending list names miss:rules:" << miss << ", which is no case of " << folder << "\n";
      status = std::max(status, 1);
    }
  out << "rules: " << names.size() << " cases, " << matched << " as expected, " << listed << " listed misses"
      << (status ? ", FAILED" : "") << "\n";
  return status;
}

}  // namespace vetrace::findings
