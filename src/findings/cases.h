// Rule cases and vetrace rules
#pragma once

#include <ostream>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "findings/compare.h"
#include "findings/measured.h"
#include "findings/rules.h"
#include "liberty/reader.h"

namespace vetrace::findings {

// Every rule on one module: the order rule and the three-state names need a Liberty, the rise and fall and
// slot rules a measurement. Without them those rules give no judgement.
std::vector<Judgement> judge_module(const ModuleView& view, const std::vector<MeasuredArc>& measured,
                                    const std::vector<const liberty::Group*>& libraries, const std::string& cell);

// One case of a folder: NAME.v and NAME.expected, with NAME.lib and NAME.measured when present
struct CaseResult {
  std::string name;
  std::vector<Judgement> judgements;

  // (rule, line) of each finding expected and each that fired
  std::set<std::pair<std::string, int>> expected;
  std::set<std::pair<std::string, int>> fired;
  bool matches() const { return expected == fired; }
};

// Throws std::runtime_error when a file cannot be read or parsed, or the Verilog holds other than one module
CaseResult run_case(const std::string& folder, const std::string& name);

// Expected file: one RULE LINE a finding, # to the end of a line a comment; throws on a garbled line
std::set<std::pair<std::string, int>> parse_expected(const std::string& text, const std::string& file);

// vetrace rules [FOLDER] [--pending FILE]: every case of the folder (default tests/cases/rules). A case whose
// findings differ from its expected list fails unless signoff/pending lists it as miss:rules:NAME, and a listed
// case that matches fails too. Returns 0, 1 on a miss, 2 when a case cannot be run.
int command_rules(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& errors);

}  // namespace vetrace::findings
