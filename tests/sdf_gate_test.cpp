// SDF gate by mode
#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "test_pad.h"
#include "characterise/deck.h"
#include "files/files.h"
#include "pad/pad.h"
#include "check/sdf_gate.h"
#include "liberty/reader.h"
#include "sdf/check.h"
#include "sdf/sdf.h"
#include "test_text.h"

using namespace vetrace;

using vetrace::testing::replaced;

namespace {

const std::string root = std::string(VETRACE_TEST_DIR) + "/../";
const std::string cases = std::string(VETRACE_TEST_DIR) + "/cases/sdf_gate/";
const std::string pad_cell = "sky130_fd_io__top_gpiov2";
const std::string corner = "tt_tt_025C_1v80_3v30";
const std::string slow_zero = "SLOW==1'b0";
const std::string slow_one = "SLOW==1'b1";

// Committed sample of the full library, read in place
struct Sample {
  std::string name;
  std::string library_path;
  std::string sdf_path;
};

const Sample released{"lib/full", root + "lib/full/" + corner + "/" + pad_cell + ".lib",
                      root + "lib/full/sdf/" + corner + "/" + pad_cell + ".sdf"};
const Sample measured{"lib/measured/full", root + "lib/measured/full/" + corner + "/" + pad_cell + ".lib",
                      root + "lib/measured/full/sdf/" + corner + "/" + pad_cell + ".sdf"};

std::vector<characterise::Mode> pad_modes() { return vetrace::testing::gpiov2().modes; }

// Values of a sample with the COND of each, in the order of match_slots
struct Matched {
  sdf::SlotMatch match;
  std::vector<std::string> conditions;
};

Matched match_sample(const Sample& sample) {
  std::cout << "sdf-gate: " << sample.name << " SDF against its library\n";
  Matched matched;
  sdf::File file = sdf::parse_file(sample.sdf_path);
  matched.match = sdf::match_slots(file, liberty::parse_file(sample.library_path), pad_cell);
  if (!matched.match.failures.empty()) throw std::runtime_error(matched.match.failures.front());

  // list the COND of every filled slot
  for (const auto& cell : file.cells)
    for (const auto& path : cell.paths)
      for (const auto& value : path.values)
        if (value) matched.conditions.push_back(path.condition);
  if (matched.conditions.size() != matched.match.values.size())
    throw std::runtime_error(sample.name + ": filled slots and matched values differ in number");
  return matched;
}

// Rows "mode timing_type table direct_ns" of a case, past its # lines and heading
std::map<std::string, std::vector<std::pair<std::string, double>>> direct_by_mode(const std::string& path) {
  std::map<std::string, std::vector<std::pair<std::string, double>>> direct;
  std::stringstream lines(files::read_text(path));
  bool heading = true;
  for (std::string line; std::getline(lines, line);) {
    if (line.empty() || line[0] == '#') continue;
    if (heading) {
      if (line != "mode\ttiming_type\ttable\tdirect_ns") throw std::runtime_error(path + ": wrong heading " + line);
      heading = false;
      continue;
    }
    std::stringstream fields(line);
    std::string mode, type, table, number, extra;
    if (!std::getline(fields, mode, '\t') || !std::getline(fields, type, '\t') ||
        !std::getline(fields, table, '\t') || !std::getline(fields, number, '\t') || std::getline(fields, extra))
      throw std::runtime_error(path + ": not four fields in " + line);
    size_t used = 0;
    double value = std::stod(number, &used);
    if (used != number.size()) throw std::runtime_error(path + ": not a number in " + line);
    direct[mode].push_back({check::direct_key(mode, type, table), value});
  }
  if (direct.size() != 2) throw std::runtime_error(path + ": not two modes");
  return direct;
}

// The direct delays of `from` filed under the mode `to`
std::vector<std::pair<std::string, double>> filed_under(
    const std::vector<std::pair<std::string, double>>& from, const std::string& from_mode, const std::string& to) {
  std::vector<std::pair<std::string, double>> moved;
  for (const auto& [key, value] : from) moved.push_back({to + key.substr(from_mode.size()), value});
  return moved;
}

std::vector<std::pair<std::string, double>> joined(std::vector<std::pair<std::string, double>> first,
                                                   const std::vector<std::pair<std::string, double>>& second) {
  first.insert(first.end(), second.begin(), second.end());
  return first;
}

}  // namespace

TEST(SdfGateModes, FullLibraryValuesTakeTheModeOfTheirCond) {
  for (const Sample& sample : {released, measured}) {
    Matched matched = match_sample(sample);
    int slow = 0, fast = 0;
    for (size_t i = 0; i < matched.match.values.size(); i++) {
      const std::string& condition = matched.conditions[i];
      bool zero = condition.find(slow_zero) != std::string::npos;
      bool one = condition.find(slow_one) != std::string::npos;
      ASSERT_NE(zero, one) << condition;
      check::ValueMode mode = check::mode_of_value(matched.match.values[i], pad_modes());
      EXPECT_EQ(mode.failure, "");
      EXPECT_EQ(mode.mode, one ? "push_pull_slow" : "push_pull") << matched.match.values[i].label << " " << condition;
      (one ? slow : fast)++;
    }
    std::cout << "sdf-gate: " << sample.name << " " << fast << " values of push_pull, " << slow
              << " of push_pull_slow\n";
    size_t per_mode = sample.name == "lib/full" ? 4 : 6;
    EXPECT_EQ(fast, static_cast<int>(per_mode));
    EXPECT_EQ(slow, static_cast<int>(per_mode));
    EXPECT_TRUE(check::arc_mode_failures(liberty::parse_file(sample.library_path), pad_cell, pad_modes()).empty());
  }
}

TEST(SdfGateModes, RunsOfTheirOwnModePassTheFullLibrary) {
  auto direct = direct_by_mode(cases + "direct_full.tsv");
  auto both = joined(direct["push_pull"], direct["push_pull_slow"]);
  for (const Sample& sample : {released, measured}) {
    Matched matched = match_sample(sample);
    auto rows = check::compare_sdf_values(sample.sdf_path, matched.match, pad_modes(), both);
    ASSERT_EQ(rows.size(), matched.conditions.size());
    for (size_t i = 0; i < rows.size(); i++) {
      EXPECT_TRUE(rows[i].pass) << rows[i].label << " " << matched.conditions[i] << " " << rows[i].failure;
      EXPECT_EQ(rows[i].failure, "");
    }
    std::cout << "sdf-gate: " << sample.name << " " << rows.size() << " values against the runs of their mode\n";
  }
}

TEST(SdfGateModes, SlowZeroRunsFailTheSlowOneValues) {
  // every value held against the SLOW = 0 runs, as a check of one mode did
  auto direct = direct_by_mode(cases + "direct_full.tsv");
  auto zero = direct["push_pull"];
  auto both = joined(zero, filed_under(zero, "push_pull", "push_pull_slow"));
  Matched matched = match_sample(released);
  auto rows = check::compare_sdf_values(released.sdf_path, matched.match, pad_modes(), both);
  ASSERT_EQ(rows.size(), 8u);
  for (size_t i = 0; i < rows.size(); i++) {
    bool one = matched.conditions[i].find(slow_one) != std::string::npos;
    EXPECT_EQ(rows[i].pass, !one) << rows[i].label << " " << matched.conditions[i];
  }
  EXPECT_EQ(rows[4].label, "OUT->PAD rise");
  EXPECT_EQ(rows[4].mode, "push_pull_slow");
  EXPECT_NEAR(rows[4].error_pct, (3.814 - 2.82559) / 2.82559 * 100, 1e-9);
  std::cout << "sdf-gate: OUT->PAD rise under SLOW==1'b1 against the SLOW = 0 run is "
            << rows[4].error_pct << " % off\n";
}

TEST(SdfGateModes, SlowOneRunsFailTheSlowZeroValues) {
  auto direct = direct_by_mode(cases + "direct_full.tsv");
  auto one_runs = direct["push_pull_slow"];
  auto both = joined(one_runs, filed_under(one_runs, "push_pull_slow", "push_pull"));
  Matched matched = match_sample(released);
  auto rows = check::compare_sdf_values(released.sdf_path, matched.match, pad_modes(), both);
  ASSERT_EQ(rows.size(), 8u);
  for (size_t i = 0; i < rows.size(); i++) {
    bool one = matched.conditions[i].find(slow_one) != std::string::npos;
    EXPECT_EQ(rows[i].pass, one) << rows[i].label << " " << matched.conditions[i];
  }
}

TEST(SdfGateModes, SwappedModesFailEveryValue) {
  // the disable delays agree across SLOW, so the released library without them is the case
  auto direct = direct_by_mode(cases + "direct_full.tsv");
  auto swapped = joined(filed_under(direct["push_pull"], "push_pull", "push_pull_slow"),
                        filed_under(direct["push_pull_slow"], "push_pull_slow", "push_pull"));
  Matched matched = match_sample(released);
  auto rows = check::compare_sdf_values(released.sdf_path, matched.match, pad_modes(), swapped);
  ASSERT_EQ(rows.size(), 8u);
  for (const auto& row : rows) EXPECT_FALSE(row.pass) << row.label << " " << row.mode;
}

TEST(SdfGateModes, ValueOfNoModeOrTwoModesFails) {
  const auto modes = pad_modes();
  auto direct = direct_by_mode(cases + "direct_full.tsv");
  auto both = joined(direct["push_pull"], direct["push_pull_slow"]);
  sdf::SlotMatch match;

  // DM = 111 is no mode of the pad, a blank COND holds in every state, SLOW both ways holds both modes, and a
  // COND of one mode on an arc whose when is the other's names two
  const std::string fast_cond = "OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0";
  match.values.push_back({"OUT->PAD rise", "combinational", modes[0].when, "cell_rise", 2.817,
                          replaced(fast_cond, "DM[0]==1'b0", "DM[0]==1'b1")});
  match.values.push_back({"OUT->PAD fall", "combinational", modes[0].when, "cell_fall", 2.872, ""});
  match.values.push_back({"OUT->PAD rise", "combinational", modes[0].when, "cell_rise", 2.817,
                          fast_cond + " & SLOW==1'b1"});
  match.values.push_back({"OUT->PAD rise", "combinational", modes[1].when, "cell_rise", 2.817, fast_cond});
  auto rows = check::compare_sdf_values("x.sdf", match, modes, both);
  ASSERT_EQ(rows.size(), 4u);
  for (const auto& row : rows) {
    EXPECT_FALSE(row.pass);
    EXPECT_EQ(row.mode, "");
    EXPECT_TRUE(std::isnan(row.direct_ns));
    std::cout << "sdf-gate: " << row.failure << "\n";
  }
  EXPECT_NE(rows[0].failure.find("holds no mode"), std::string::npos);
  EXPECT_NE(rows[1].failure.find("has no mode"), std::string::npos);
  EXPECT_NE(rows[2].failure.find("holds modes push_pull and push_pull_slow"), std::string::npos);
  EXPECT_NE(rows[3].failure.find("has COND of push_pull but its arc's when"), std::string::npos);
}

TEST(SdfGateModes, ModeWithoutRunFails) {
  auto direct = direct_by_mode(cases + "direct_full.tsv");
  Matched matched = match_sample(released);
  auto rows = check::compare_sdf_values(released.sdf_path, matched.match, pad_modes(), direct["push_pull"]);
  ASSERT_EQ(rows.size(), 8u);
  for (size_t i = 0; i < rows.size(); i++) {
    bool one = matched.conditions[i].find(slow_one) != std::string::npos;
    EXPECT_EQ(rows[i].pass, !one) << rows[i].label;
    if (one) {
      EXPECT_NE(rows[i].failure.find("has no direct run of push_pull_slow"), std::string::npos);
    }
  }

  // the other mode left out
  rows = check::compare_sdf_values(released.sdf_path, matched.match, pad_modes(), direct["push_pull_slow"]);
  for (size_t i = 0; i < rows.size(); i++) {
    bool one = matched.conditions[i].find(slow_one) != std::string::npos;
    EXPECT_EQ(rows[i].pass, one) << rows[i].label;
  }
}

TEST(SdfGateModes, GarbledConditionFails) {
  const auto modes = pad_modes();
  auto direct = direct_by_mode(cases + "direct_full.tsv");
  auto both = joined(direct["push_pull"], direct["push_pull_slow"]);

  // a when that is no plain conjunction
  sdf::SlotMatch match;
  match.values.push_back({"OUT->PAD rise", "combinational", replaced(modes[1].when, " & SLOW", " & & SLOW"),
                          "cell_rise", 3.814, modes[1].sdf_cond});
  match.values.push_back({"OUT->PAD fall", "combinational", replaced(modes[1].when, " & SLOW", " | SLOW"),
                          "cell_fall", 3.976, modes[1].sdf_cond});
  auto rows = check::compare_sdf_values("x.sdf", match, modes, both);
  ASSERT_EQ(rows.size(), 2u);
  for (const auto& row : rows) {
    EXPECT_FALSE(row.pass);
    EXPECT_NE(row.failure.find("has no mode"), std::string::npos) << row.failure;
  }

  // an SDF COND read term by term
  EXPECT_EQ(check::sdf_cond_literals("OE_N==1'b0 & DM[2]==1'b1 & SLOW==1'b1"),
            (std::set<std::string>{"!OE_N", "DM[2]", "SLOW"}));
  for (const std::string garbled : {"", "SLOW=1'b1", "SLOW==1'b2", "SLOW==1", "SLOW==1'b1 &", "& SLOW==1'b1",
                                    "SLOW==1'b1 && DM[2]==1'b1", "DM[2==1'b1", "2DM==1'b0", "SLOW==1'b1 | OE_N==1'b0"}) {
    EXPECT_THROW(check::sdf_cond_literals(garbled), liberty::ParseError) << garbled;
  }
}

TEST(SdfGateModes, ArcWhoseWhenAndSdfCondDisagreeFails) {
  const auto modes = pad_modes();
  const std::string text = files::read_text(released.library_path);
  const std::string slow_when = "!DM[0] & SLOW & ENABLE_H";
  const std::string fast_when = "!DM[0] & !SLOW & ENABLE_H";

  // the sdf_cond of each mode on the other's arc, a garbled sdf_cond and a missing one
  std::vector<std::pair<std::string, std::string>> changes = {
      {"& SLOW==1'b0\"", "& SLOW==1'b1\""},
      {"& SLOW==1'b1\"", "& SLOW==1'b0\""},
      {slow_when, fast_when},
      {"& SLOW==1'b1\"", "& SLOW=1'b1\""},
      {"        sdf_cond : \"OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0\";\n", ""},
  };
  for (const auto& [from, to] : changes) {
    liberty::Group library = liberty::parse_text(replaced(text, from, to), "changed.lib");
    auto failures = check::arc_mode_failures(library, pad_cell, modes);
    ASSERT_EQ(failures.size(), 1u) << from << " to " << to;
    std::cout << "sdf-gate: " << failures.front() << "\n";
  }
  EXPECT_EQ(check::arc_mode_failures(liberty::parse_text(text, "full.lib"), "nokit_pad", modes).size(), 1u);
}

TEST(SdfGateModes, ArcWithoutSdfCondPassesOnlyWhereNoKitPathCovers) {
  const std::string text = files::read_text(released.library_path);
  liberty::Group library = liberty::parse_text(
      replaced(text, "        sdf_cond : \"OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0\";\n", ""),
      "no_sdf_cond.lib");

  // the kit covers push_pull's data arc
  auto covered = check::arc_mode_failures(library, pad_cell, pad_modes());
  ASSERT_EQ(covered.size(), 1u);
  EXPECT_NE(covered.front().find("has no sdf_cond, but a kit path covers its mode"), std::string::npos);

  // a mode whose data arc no kit path covers
  auto modes = pad_modes();
  for (auto& arc : modes.front().arcs)
    if (arc.kind == pad::ArcKind::data) arc.no_path = "no path from OUT to PAD holds in this state";
  EXPECT_TRUE(check::arc_mode_failures(library, pad_cell, modes).empty());
  std::cout << "sdf-gate: " << covered.front() << "\n";
}

TEST(SdfGateModes, MissingOrGarbledDirectCaseFails) {
  EXPECT_THROW(direct_by_mode(cases + "no_such.tsv"), std::runtime_error);
  EXPECT_THROW(match_sample({"nokit", cases + "no_such.lib", cases + "no_such.sdf"}), std::exception);
}
