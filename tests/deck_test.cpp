// SPICE deck template tests
#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <iostream>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "test_pad.h"
#include "characterise/characterise.h"
#include "files/files.h"
#include "characterise/deck.h"
#include "pad/pad.h"
#include "test_text.h"

using RunSetup = vetrace::characterise::Setup;
using vetrace::characterise::MeasureError;
using vetrace::characterise::Stimulus;
using vetrace::characterise::data_deck;
using vetrace::characterise::pins_deck;
using vetrace::characterise::fill_template;
using vetrace::characterise::find_corner;
using vetrace::characterise::find_grid;
using vetrace::characterise::find_pad;
using vetrace::characterise::format_number;
using vetrace::characterise::ramp_time;
using vetrace::files::read_text;
using vetrace::characterise::split_lines;
using vetrace::characterise::stimulus_list;

using vetrace::testing::error_of;

namespace {

void report(const std::string& message) { std::cout << "[deck] " << message << std::endl; }

std::string deck_path(const std::string& name) { return std::string(VETRACE_TEST_DIR) + "/../decks/" + name; }


std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

// Join continuation lines onto the element line before them
std::vector<std::string> logical_lines(const std::vector<std::string>& lines) {
  std::vector<std::string> joined;
  for (const auto& line : lines) {
    if (!line.empty() && line[0] == '+' && !joined.empty()) {
      joined.back() += " " + line.substr(1);
    } else {
      joined.push_back(line);
    }
  }
  return joined;
}

std::vector<std::string> words(const std::string& line) {
  std::istringstream stream(line);
  std::vector<std::string> out;
  std::string word;
  while (stream >> word) out.push_back(word);
  return out;
}

// Fields the characterise code supplies to every deck, with stand-in values
std::map<std::string, std::string> common_fields() {
  return {
      {"models", "models.lib.spice"}, {"section", "tt"},       {"netlist", "prepared.sp"},
      {"temperature", "25"},          {"vccd", "1.8"},         {"vcchib", "1.8"},
      {"vddio", "3.3"},               {"vdda", "3.3"},         {"vswitch", "3.3"},
      {"static_sources", "vdm_2 dm_2 0 1.8\n"}, {"cell", "sky130_fd_io__top_gpiov2"},
  };
}

// Check a filled deck: no field left, no m= on an X line, every element named once
void check_filled(const std::vector<std::string>& lines, const std::string& name) {
  ASSERT_FALSE(lines.empty()) << name;
  std::set<std::string> elements;
  int instances = 0;
  for (const auto& line : logical_lines(lines)) {
    EXPECT_EQ(line.find('{'), std::string::npos) << name << ": field left in: " << line;
    EXPECT_EQ(line.find('}'), std::string::npos) << name << ": field left in: " << line;
    auto tokens = words(line);
    if (tokens.empty() || tokens[0][0] == '*' || tokens[0][0] == '.') continue;
    std::string element = lower(tokens[0]);
    EXPECT_TRUE(elements.insert(element).second) << name << ": element named twice: " << element;
    if (element[0] == 'x') {
      instances++;
      static const std::regex multiplier(R"((^|\s)m\s*=)", std::regex::icase);
      EXPECT_FALSE(std::regex_search(line, multiplier)) << name << ": m= on an instance line: " << line;
    }
  }
  EXPECT_EQ(instances, 1) << name;
}

// The pad instance's nodes, in the deck's order
std::vector<std::string> pad_nodes(const std::vector<std::string>& lines) {
  for (const auto& line : logical_lines(lines)) {
    auto tokens = words(line);
    if (!tokens.empty() && lower(tokens[0]) == "xpad") return {tokens.begin() + 1, tokens.end() - 1};
  }
  return {};
}

// Nodes driven by a voltage source, counted
std::map<std::string, int> driven_nodes(const std::vector<std::string>& lines) {
  std::map<std::string, int> driven;
  for (const auto& line : logical_lines(lines)) {
    auto tokens = words(line);
    if (tokens.size() >= 3 && std::tolower(static_cast<unsigned char>(tokens[0][0])) == 'v' && tokens[2] == "0") {
      driven[tokens[1]]++;
    }
  }
  return driven;
}

// A setup for the tt corner in push-pull mode, as the run builds it
RunSetup tt_setup() {
  RunSetup setup;
  setup.pad = vetrace::testing::gpiov2();
  setup.corner = find_corner("tt_tt_025C_1v80_3v30");
  setup.mode = setup.pad.modes.front();
  setup.grid = find_grid(vetrace::testing::gpiov2(), "ci");
  setup.project_root = std::string(VETRACE_TEST_DIR) + "/..";
  setup.netlist_path = "prepared.sp";
  setup.pad_capacitance = 0.6;
  return setup;
}

}  // namespace

// Template filling

TEST(DeckTemplate, ReplacesFields) {
  std::string filled = fill_template("r1 {a} {b} 1k\nc1 {b} 0 {a}p", {{"a", "in"}, {"b", "out"}}, "test");
  report("filled: " + filled);
  EXPECT_EQ(filled, "r1 in out 1k\nc1 out 0 inp");
  EXPECT_EQ(fill_template("no fields here", {}, "test"), "no fields here");
}

TEST(DeckTemplate, FieldWithoutValueThrows) {
  std::string message = error_of([] { fill_template("r1 {a} {load} 1k", {{"a", "in"}}, "test.sp"); });
  report("missing field: " + message);
  EXPECT_NE(message.find("{load}"), std::string::npos) << message;
  EXPECT_EQ(message.rfind("test.sp:", 0), 0u) << message;
}

TEST(DeckTemplate, UnclosedFieldThrows) {
  std::string message = error_of([] { fill_template("r1 {a} {b 1k", {{"a", "in"}, {"b", "out"}}, "test.sp"); });
  report("unclosed field: " + message);
  EXPECT_NE(message.find("unclosed"), std::string::npos) << message;
}

TEST(DeckTemplate, FormatsNumbers) {
  EXPECT_EQ(format_number(1.5), "1.5");
  EXPECT_EQ(format_number(2.5e-12), "2.5e-12");
  EXPECT_EQ(format_number(0), "0");
  EXPECT_EQ(format_number(-40), "-40");
  report("1.5 and 2.5e-12 formatted");
}

TEST(DeckTemplate, SplitsLines) {
  EXPECT_EQ(split_lines("a\nb\n\nc\n"), (std::vector<std::string>{"a", "b", "", "c"}));
  EXPECT_TRUE(split_lines("").empty());
  EXPECT_THROW(read_text(deck_path("nokit_deck.sp")), std::runtime_error);
  report("lines split, a missing deck refused");
}

// Real decks

TEST(DeckFiles, DataToPadTakesEveryField) {
  auto fields = common_fields();
  fields["edge_start"] = "1n";
  fields["rise_ramp"] = "0.0166667n";
  fields["fall_ramp"] = "0.025n";
  fields["pulse_width"] = "6.14667n";
  fields["period"] = "24.7467n";
  fields["external_load"] = "0.01p";

  auto lines = split_lines(fill_template(read_text(deck_path("data_to_pad.sp")), fields, "decks/data_to_pad.sp"));
  report("decks/data_to_pad.sp filled: " + std::to_string(lines.size()) + " lines");
  check_filled(lines, "data_to_pad.sp");
}

TEST(DeckFiles, PinCapTakesEveryField) {
  auto fields = common_fields();
  fields["pad_low"] = "0.66";
  fields["pad_high"] = "2.64";
  fields["ramp_start"] = "2n";
  fields["ramp_stop"] = "12n";
  fields["source_resistance"] = "1m";

  auto lines = split_lines(fill_template(read_text(deck_path("pin_cap.sp")), fields, "decks/pin_cap.sp"));
  report("decks/pin_cap.sp filled: " + std::to_string(lines.size()) + " lines");
  check_filled(lines, "pin_cap.sp");
}

TEST(DeckFiles, DataDeckFromSetupDrivesEveryInput) {
  // The models path comes from PDK_ROOT; the kit files are not opened here
  RunSetup setup = tt_setup();
  Stimulus first = stimulus_list(setup.grid, setup.pad_capacitance).front();
  std::vector<std::string> lines;
  ASSERT_NO_THROW(lines = data_deck(setup, first)) << "PDK_ROOT is needed for the models path";
  check_filled(lines, "data_deck");

  // Check every input of the pad has exactly one source
  auto nodes = pad_nodes(lines);
  ASSERT_EQ(nodes.size(), 39u);
  auto driven = driven_nodes(lines);
  const std::vector<std::string> inputs = {
      "analog_en", "analog_pol", "analog_sel", "dm_2", "dm_1", "dm_0", "enable_h", "enable_inp_h", "enable_vdda_h",
      "enable_vddio", "enable_vswitch_h", "hld_h_n", "hld_ovr", "ib_mode_sel", "inp_dis", "oe_n", "out", "slow",
      "vtrip_sel", "vccd", "vcchib", "vdda", "vddio", "vddio_q", "vssa", "vssd", "vssio", "vssio_q", "vswitch"};
  for (const auto& node : inputs) {
    EXPECT_NE(std::find(nodes.begin(), nodes.end(), node), nodes.end()) << node << " is not on xpad";
    EXPECT_EQ(driven[node], 1) << node;
  }
  EXPECT_EQ(driven["pad"], 0);
  report("data deck from the tt setup: " + std::to_string(inputs.size()) + " pad inputs driven once");
}

TEST(DeckFiles, DataDeckRampFromEachEdgeThresholds) {
  // Measure the rise slew at 20/80 and the fall slew at 30/70
  RunSetup setup = tt_setup();
  setup.fall.slew_lower_pct = 30;
  setup.fall.slew_upper_pct = 70;
  Stimulus first = stimulus_list(setup.grid, setup.pad_capacitance).back();
  std::vector<std::string> lines;
  ASSERT_NO_THROW(lines = data_deck(setup, first)) << "PDK_ROOT is needed for the models path";

  // Read the pulse arguments of the OUT source
  std::vector<double> pulse;
  for (const auto& line : lines) {
    if (line.rfind("vout ", 0) != 0) continue;
    size_t open = line.find("pulse(");
    size_t close = line.find(')', open);
    ASSERT_NE(open, std::string::npos) << line;
    ASSERT_NE(close, std::string::npos) << line;
    for (auto word : words(line.substr(open + 6, close - open - 6))) {
      if (!word.empty() && word.back() == 'n') word.pop_back();
      pulse.push_back(std::stod(word));
    }
  }
  ASSERT_EQ(pulse.size(), 7u) << "pulse(v1 v2 delay rise fall width period)";
  double rise = pulse[3];
  double fall = pulse[4];
  double width = pulse[5];
  double period = pulse[6];

  // Check each ramp's slew part, divided by the derate, is index_1 under its own edge's thresholds
  double expected_rise = ramp_time(first.transition, setup.rise);
  double expected_fall = ramp_time(first.transition, setup.fall);
  report("ramps for " + format_number(first.transition) + " ns: rise " + format_number(rise) + " ns (expected " +
         format_number(expected_rise) + "), fall " + format_number(fall) + " ns (expected " +
         format_number(expected_fall) + ")");
  EXPECT_NEAR(rise, expected_rise, 1e-5 * expected_rise);
  EXPECT_NEAR(fall, expected_fall, 1e-5 * expected_fall);
  EXPECT_NEAR(rise * 0.6 / setup.rise.slew_derate, first.transition, 1e-5 * first.transition);
  EXPECT_NEAR(fall * 0.4 / setup.fall.slew_derate, first.transition, 1e-5 * first.transition);
  EXPECT_GT(fall, 1.4 * rise);

  // Check the fall input edge starts one window, a quarter period, after the rise starts
  double window = period / 4;
  EXPECT_NEAR(rise + width, window, 1e-5 * window);
  EXPECT_GT(window, 2 * std::max(rise, fall));
}

TEST(DeckFiles, DataDeckRefusesBadFallThresholds) {
  RunSetup setup = tt_setup();
  Stimulus first = stimulus_list(setup.grid, setup.pad_capacitance).front();

  // Refuse a fall slew range that is empty or inverted; a range just open is taken
  setup.fall.slew_lower_pct = 50;
  setup.fall.slew_upper_pct = 50;
  EXPECT_THROW(data_deck(setup, first), MeasureError);
  setup.fall.slew_upper_pct = 40;
  EXPECT_THROW(data_deck(setup, first), MeasureError);
  setup.fall.slew_upper_pct = 50.1;
  EXPECT_NO_THROW(data_deck(setup, first)) << "PDK_ROOT is needed for the models path";
  report("empty and inverted fall slew ranges refused, 50/50.1 taken");
}

TEST(DeckFiles, PinCapDeckFromSetup) {
  RunSetup setup = tt_setup();
  std::vector<std::string> lines;
  ASSERT_NO_THROW(lines = pins_deck(setup)) << "PDK_ROOT is needed for the models path";
  check_filled(lines, "pins_deck");

  // Check the PAD ramp spans the 20% to 80% levels of VDDIO, behind 1 mOhm
  bool ramp_found = false;
  bool resistor_found = false;
  for (const auto& line : lines) {
    if (line.rfind("vpad ", 0) == 0) {
      ramp_found = true;
      EXPECT_NE(line.find("pwl(0 0.66 2n 0.66 12n 2.64)"), std::string::npos) << line;
    }
    if (line.rfind("rpad ", 0) == 0) {
      resistor_found = true;
      EXPECT_EQ(line, "rpad pad_source pad 1m");
    }
  }
  EXPECT_TRUE(ramp_found);
  EXPECT_TRUE(resistor_found);

  // Check OUT, OE_N and the PAD source are each driven once, and PAD by none
  auto driven = driven_nodes(lines);
  EXPECT_EQ(driven["pad_source"], 1);
  EXPECT_EQ(driven["pad"], 0);
  EXPECT_EQ(driven["out"], 1);
  EXPECT_EQ(driven["oe_n"], 1);
  report("pins deck from the tt setup filled");
}
