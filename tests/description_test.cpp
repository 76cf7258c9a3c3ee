// Pad description tests
#include <gtest/gtest.h>

#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "pad/description.h"
#include "pad/pad.h"
#include "pad/port_map.h"
#include "test_text.h"

using vetrace::pad::ArcKind;
using vetrace::pad::Pad;
using vetrace::pad::PortMap;
using vetrace::pad::SignoffSetting;
using vetrace::pad::StaticPin;
using vetrace::testing::read_case_text;
using vetrace::testing::replaced;

namespace {

const std::string case_folder = std::string(VETRACE_TEST_DIR) + "/cases/pads/";
const std::string gpiov2_cell = "sky130_fd_io__top_gpiov2";

void report(const std::string& message) { std::cout << "[description] " << message << std::endl; }

// Line of the first `part` at or after the first `anchor`
int line_of(const std::string& text, const std::string& anchor, const std::string& part) {
  std::size_t at = text.find(anchor);
  if (at == std::string::npos) throw std::logic_error("no '" + anchor + "' in the case");
  at = text.find(part, at);
  if (at == std::string::npos) throw std::logic_error("no '" + part + "' after '" + anchor + "'");
  int line = 1;
  for (std::size_t k = 0; k < at; ++k)
    if (text[k] == '\n') ++line;
  return line;
}

int line_of(const std::string& text, const std::string& part) { return line_of(text, part, part); }

// Line of the second `part`
int second_line_of(const std::string& text, const std::string& part) {
  std::size_t first = text.find(part);
  if (first == std::string::npos) throw std::logic_error("no '" + part + "' in the case");
  return line_of(text.substr(first + 1), part) + line_of(text, part) - 1;
}

// Ports of the small pad, DM[0] spelt dm<0> in SPICE as the kit's buses are
PortMap small_map(const std::string& cell) {
  PortMap map;
  map.cell = cell;
  map.ports.push_back({"DM[0]", "dm<0>", "DM[0]"});
  for (const char* name : {"ENABLE_H", "IN", "OE_N", "OUT", "PAD", "SLOW", "VCCD", "VCCHIB", "VDDIO", "VSSD", "VSSIO"})
    map.ports.push_back({name, name, name});
  return map;
}

const std::string& small_text() {
  static const std::string text = read_case_text(case_folder + "small_pad.toml");
  return text;
}

// Reads the small pad with one edit
Pad edited_pad(const std::string& from, const std::string& to) {
  return vetrace::pad::read_description_text(replaced(small_text(), from, to), "small_pad.toml",
                                             small_map("small_pad"));
}

// Message of the small pad with one edit, which must fail
std::string edited_failure(const std::string& from, const std::string& to) {
  try {
    edited_pad(from, to);
  } catch (const std::runtime_error& error) {
    report(std::string("edit fails: ") + error.what());
    return error.what();
  }
  ADD_FAILURE() << "the edit '" << from << "' to '" << to << "' was read without error";
  return "";
}

// Message of one case file, which must fail
std::string case_failure(const std::string& stem) {
  try {
    vetrace::pad::read_description(case_folder + stem + ".toml", small_map(stem));
  } catch (const std::runtime_error& error) {
    report(stem + ": " + error.what());
    return error.what();
  }
  ADD_FAILURE() << stem << ".toml was read without error";
  return "";
}

// Check a case file's failure at its line
void expect_case(const std::string& stem, int line, const std::string& phrase) {
  std::string message = case_failure(stem);
  std::string place = case_folder + stem + ".toml:" + std::to_string(line) + ": ";
  EXPECT_EQ(message.rfind(place, 0), 0u) << message << "\nwanted to begin with " << place;
  EXPECT_NE(message.find(phrase), std::string::npos) << message << "\nwanted " << phrase;
}

std::string case_text(const std::string& stem) { return read_case_text(case_folder + stem + ".toml"); }

// gpiov2's kit port map, read once
const PortMap& gpiov2_map() {
  static const PortMap map = vetrace::pad::kit_port_map(gpiov2_cell);
  return map;
}

const Pad& gpiov2() {
  static const Pad pad = vetrace::pad::read_description(
      std::string(VETRACE_SOURCE_DIR) + "/pads/" + gpiov2_cell + ".toml", gpiov2_map());
  return pad;
}

void expect_pins(const std::vector<StaticPin>& read, const std::vector<StaticPin>& expected, const std::string& what) {
  ASSERT_EQ(read.size(), expected.size()) << what;
  for (std::size_t k = 0; k < expected.size(); ++k) {
    EXPECT_EQ(read[k].pin, expected[k].pin) << what << " " << k;
    EXPECT_EQ(read[k].node, expected[k].node) << what << " " << k;
    EXPECT_EQ(read[k].level, expected[k].level) << what << " " << k;
  }
}

}  // namespace

// Deck nodes

TEST(DescriptionNode, BusBitsInBothSpellingsGiveOneNode) {
  EXPECT_EQ(vetrace::pad::deck_node("dm<2>"), "dm_2");
  EXPECT_EQ(vetrace::pad::deck_node("DM[2]"), "dm_2");
  EXPECT_EQ(vetrace::pad::deck_node("ENABLE_H"), "enable_h");
}

// gpiov2 against the values coded in pad.cpp, gpiov2_pins and describe_cell before the description

TEST(DescriptionGpiov2, CellAndPath) {
  std::string path = std::string(VETRACE_SOURCE_DIR) + "/pads/" + gpiov2_cell + ".toml";
  report("reading " + path + " against the kit's port map");
  EXPECT_EQ(gpiov2().cell, gpiov2_cell);
  EXPECT_EQ(gpiov2().description, path);
}

TEST(DescriptionGpiov2, SuppliesInDescribeCellOrder) {
  const std::vector<vetrace::pad::Supply> expected = {
      {"VCCD", "vccd", "vdd"},       {"VCCHIB", "vcchib", "vdd"},     {"VDDA", "vdda", "vddio"},
      {"VDDIO", "vddio", "vddio"},   {"VDDIO_Q", "vddio", "vddio"},   {"VSWITCH", "vswitch", "vddio"},
      {"VSSA", "0", "0"},            {"VSSD", "0", "0"},              {"VSSIO", "0", "0"},
      {"VSSIO_Q", "0", "0"}};
  const auto& supplies = gpiov2().supplies;
  report("comparing " + std::to_string(supplies.size()) + " supplies");
  ASSERT_EQ(supplies.size(), expected.size());
  for (std::size_t k = 0; k < expected.size(); ++k) {
    EXPECT_EQ(supplies[k].name, expected[k].name) << k;
    EXPECT_EQ(supplies[k].level, expected[k].level) << k;
    EXPECT_EQ(supplies[k].signoff, expected[k].signoff) << k;
  }
}

TEST(DescriptionGpiov2, PortsAsGpiov2PinsWithSignoffBias) {
  const std::vector<vetrace::pad::Port> expected = {
      {"AMUXBUS_A", "inout", "VDDA", "VSSA", "open"},       {"AMUXBUS_B", "inout", "VDDA", "VSSA", "open"},
      {"ANALOG_EN", "input", "VCCD", "VSSD", ""},           {"ANALOG_POL", "input", "VCCD", "VSSD", ""},
      {"ANALOG_SEL", "input", "VCCD", "VSSD", ""},          {"DM[2]", "input", "VCCD", "VSSD", ""},
      {"DM[1]", "input", "VCCD", "VSSD", ""},               {"DM[0]", "input", "VCCD", "VSSD", ""},
      {"ENABLE_H", "input", "VDDIO", "VSSIO", ""},          {"ENABLE_INP_H", "input", "VDDIO", "VSSIO", ""},
      {"ENABLE_VDDA_H", "input", "VDDIO", "VSSIO", ""},     {"ENABLE_VDDIO", "input", "VCCD", "VSSD", ""},
      {"ENABLE_VSWITCH_H", "input", "VDDIO", "VSSIO", ""},  {"HLD_H_N", "input", "VDDIO", "VSSIO", ""},
      {"HLD_OVR", "input", "VCCD", "VSSD", ""},             {"IB_MODE_SEL", "input", "VCCD", "VSSD", ""},
      {"IN", "output", "VCCHIB", "VSSD", "open"},           {"IN_H", "output", "VDDIO_Q", "VSSD", "open"},
      {"INP_DIS", "input", "VCCD", "VSSD", ""},             {"OE_N", "input", "VCCHIB", "VSSD", ""},
      {"OUT", "input", "VCCHIB", "VSSD", ""},               {"PAD", "inout", "VDDIO", "VSSIO", ""},
      {"PAD_A_ESD_0_H", "inout", "VDDIO", "VSSIO", "open"}, {"PAD_A_ESD_1_H", "inout", "VDDIO", "VSSIO", "open"},
      {"PAD_A_NOESD_H", "inout", "VDDIO", "VSSIO", "open"}, {"SLOW", "input", "VCCD", "VSSD", ""},
      {"TIE_HI_ESD", "output", "VDDIO", "VSSIO", "open"},   {"TIE_LO_ESD", "output", "VDDIO", "VSSIO", "open"},
      {"VTRIP_SEL", "input", "VCCD", "VSSD", ""}};
  const auto& ports = gpiov2().ports;
  report("comparing " + std::to_string(ports.size()) + " ports");
  ASSERT_EQ(ports.size(), expected.size());
  for (std::size_t k = 0; k < expected.size(); ++k) {
    EXPECT_EQ(ports[k].name, expected[k].name) << k;
    EXPECT_EQ(ports[k].direction, expected[k].direction) << k;
    EXPECT_EQ(ports[k].power, expected[k].power) << k;
    EXPECT_EQ(ports[k].ground, expected[k].ground) << k;
    EXPECT_EQ(ports[k].signoff, expected[k].signoff) << k;
  }
}

TEST(DescriptionGpiov2, Substitution) {
  const auto& substitutions = gpiov2().substitutions;
  ASSERT_EQ(substitutions.size(), 1u);
  EXPECT_EQ(substitutions[0].subckt, "sky130_fd_io__signal_5_sym_hv_local_5term");
  EXPECT_EQ(substitutions[0].instance, "XI1");
  EXPECT_EQ(substitutions[0].from_model, "sky130_fd_pr__esd_nfet_g5v0d10v5");
  EXPECT_EQ(substitutions[0].to_model, "sky130_fd_pr__nfet_g5v0d10v5");
  EXPECT_EQ(substitutions[0].reason, "no bin of sky130_fd_pr__esd_nfet_g5v0d10v5 covers W = 5.4 um, L = 0.6 um");
}

TEST(DescriptionGpiov2, EnablesInWhenOrder) {
  report("comparing the 13 static enables");
  expect_pins(gpiov2().enables,
              {{"ENABLE_H", "enable_h", "vddio"},
               {"HLD_H_N", "hld_h_n", "vddio"},
               {"ENABLE_VDDA_H", "enable_vdda_h", "vddio"},
               {"ENABLE_INP_H", "enable_inp_h", "0"},
               {"ENABLE_VSWITCH_H", "enable_vswitch_h", "0"},
               {"ENABLE_VDDIO", "enable_vddio", "vccd"},
               {"INP_DIS", "inp_dis", "0"},
               {"HLD_OVR", "hld_ovr", "0"},
               {"IB_MODE_SEL", "ib_mode_sel", "0"},
               {"VTRIP_SEL", "vtrip_sel", "0"},
               {"ANALOG_EN", "analog_en", "0"},
               {"ANALOG_POL", "analog_pol", "0"},
               {"ANALOG_SEL", "analog_sel", "0"}},
              "enable");
}

TEST(DescriptionGpiov2, PushPullModesWithTheirArcs) {
  const auto& modes = gpiov2().modes;
  ASSERT_EQ(modes.size(), 2u);
  const std::vector<std::string> names = {"push_pull", "push_pull_slow"};
  const std::vector<double> windows = {0, 40};
  const std::vector<std::string> slow = {"0", "vccd"};
  for (std::size_t m = 0; m < modes.size(); ++m) {
    const auto& mode = modes[m];
    report("comparing mode " + mode.name);
    EXPECT_EQ(mode.name, names[m]);
    EXPECT_EQ(mode.extra_window_ns, windows[m]);
    expect_pins(mode.pins, {{"DM[2]", "dm_2", "vccd"}, {"DM[1]", "dm_1", "vccd"}, {"DM[0]", "dm_0", "0"},
                            {"SLOW", "slow", slow[m]}},
                mode.name);

    // The conditions are left to the kit's Verilog
    EXPECT_EQ(mode.when, "");
    EXPECT_EQ(mode.sdf_cond, "");

    // Compare the arcs. find_pad wrote OE_N low into the data arc's when, and held now carries it.
    ASSERT_EQ(mode.arcs.size(), 3u);
    const ArcKind kinds[] = {ArcKind::data, ArcKind::enable, ArcKind::disable};
    const char* related[] = {"OUT", "OE_N", "OE_N"};
    const char* types[] = {"combinational", "three_state_enable", "three_state_disable"};
    const char* senses[] = {"positive_unate", "negative_unate", "positive_unate"};
    const char* decks[] = {"decks/data_to_pad.sp", "decks/enable.sp", "decks/disable.sp"};
    for (std::size_t k = 0; k < 3; ++k) {
      const auto& arc = mode.arcs[k];
      EXPECT_EQ(arc.kind, kinds[k]) << mode.name << " " << k;
      EXPECT_EQ(arc.related_pin, related[k]) << mode.name << " " << k;
      EXPECT_EQ(arc.pin, "PAD") << mode.name << " " << k;
      EXPECT_EQ(arc.timing_type, types[k]) << mode.name << " " << k;
      EXPECT_EQ(arc.timing_sense, senses[k]) << mode.name << " " << k;
      EXPECT_EQ(arc.deck, decks[k]) << mode.name << " " << k;
      EXPECT_EQ(arc.when, "") << mode.name << " " << k;
      if (k == 0)
        expect_pins(arc.held, {{"OE_N", "oe_n", "0"}}, mode.name + " data arc");
      else
        EXPECT_TRUE(arc.held.empty()) << mode.name << " " << k;
    }
  }
}

TEST(DescriptionGpiov2, GridsOfCodedGrid) {
  const auto& grids = gpiov2().grids;
  report("comparing grids ci and full");
  ASSERT_EQ(grids.size(), 2u);
  EXPECT_EQ(grids[0].first, "ci");
  EXPECT_EQ(grids[0].second.transitions, (std::vector<double>{0.01, 0.75, 1.5}));
  EXPECT_EQ(grids[0].second.total_loads, (std::vector<double>{0.9, 1.2, 2.5, 5.0, 10.0, 15.0, 22.0, 32.0, 45.0}));
  EXPECT_EQ(grids[1].first, "full");
  EXPECT_EQ(grids[1].second.transitions, (std::vector<double>{0.01, 0.5, 1.0, 1.5}));
  EXPECT_EQ(grids[1].second.total_loads,
            (std::vector<double>{0.9, 1.2, 2.5, 5.0, 10.0, 15.0, 22.0, 32.0, 45.0, 65.0, 90.0, 130.0, 190.0, 270.0,
                                 380.0, 551.117}));
}

// Hand-off to signoff

TEST(DescriptionSignoff, VetraceTomlMatchesPushPull) {
  std::string path = std::string(VETRACE_SOURCE_DIR) + "/signoff/vetrace.toml";
  report("reading [library] of " + path);
  SignoffSetting signoff = vetrace::pad::read_signoff_setting(path);
  SignoffSetting described = vetrace::pad::signoff_setting(gpiov2(), gpiov2_map(), "push_pull");
  report("bias of " + std::to_string(described.bias.size()) + " pins, legal " + described.legal);
  EXPECT_EQ(described.legal, "DM[2] & DM[1] & !DM[0] & !SLOW");
  EXPECT_EQ(described.bias.size(), 32u);
  EXPECT_EQ(vetrace::pad::signoff_difference(described, signoff), "");
}

TEST(DescriptionSignoff, SlowModeLegal) {
  SignoffSetting described = vetrace::pad::signoff_setting(gpiov2(), gpiov2_map(), "push_pull_slow");
  EXPECT_EQ(described.legal, "DM[2] & DM[1] & !DM[0] & SLOW");
  EXPECT_THROW(vetrace::pad::signoff_setting(gpiov2(), gpiov2_map(), "open_drain"), std::runtime_error);
}

TEST(DescriptionSignoff, ChangedCopiesDiffer) {
  std::string text = read_case_text(std::string(VETRACE_SOURCE_DIR) + "/signoff/vetrace.toml");
  SignoffSetting described = vetrace::pad::signoff_setting(gpiov2(), gpiov2_map(), "push_pull");
  auto difference = [&](const std::string& from, const std::string& to) {
    std::string found = vetrace::pad::signoff_difference(
        described, vetrace::pad::parse_signoff_setting(replaced(text, from, to), "vetrace.toml"));
    std::string shown = found.empty() ? std::string("no difference") : found.substr(0, found.size() - 1);
    report("'" + from + "' to '" + to + "': " + shown);
    return found;
  };

  // One value changed, one key missing, one key added, legal changed
  EXPECT_NE(difference("ENABLE_INP_H = \"0\"", "ENABLE_INP_H = \"vddio\"").find("ENABLE_INP_H"), std::string::npos);
  EXPECT_NE(difference("IN_H = \"open\", ", "").find("IN_H"), std::string::npos);
  EXPECT_NE(difference("IN_H = \"open\", ", "IN_H = \"open\", \"DM[2]\" = \"vdd\", ").find("DM[2]"),
            std::string::npos);
  EXPECT_NE(difference("!DM[0] & !SLOW\"", "!DM[0] & SLOW\"").find("legal"), std::string::npos);
}

TEST(DescriptionSignoff, GarbledSignoffFails) {
  std::string text = read_case_text(std::string(VETRACE_SOURCE_DIR) + "/signoff/vetrace.toml");
  EXPECT_THROW(vetrace::pad::parse_signoff_setting(replaced(text, "legal = ", "legal_mode = "), "vetrace.toml"),
               std::runtime_error);
  EXPECT_THROW(vetrace::pad::parse_signoff_setting(replaced(text, "IN_H = \"open\"", "IN_H = 0"), "vetrace.toml"),
               std::runtime_error);
  EXPECT_THROW(vetrace::pad::parse_signoff_setting(replaced(text, "bias = {", "bias = {{"), "vetrace.toml"),
               std::runtime_error);
  EXPECT_THROW(vetrace::pad::read_signoff_setting(case_folder + "no_such_signoff.toml"), std::runtime_error);
}

// The small pad read in full

TEST(DescriptionSmall, ReadsEveryPart) {
  Pad pad = vetrace::pad::read_description(case_folder + "small_pad.toml", small_map("small_pad"));
  report("read small_pad.toml: " + std::to_string(pad.ports.size()) + " ports, " +
         std::to_string(pad.modes.size()) + " modes");
  EXPECT_EQ(pad.cell, "small_pad");
  EXPECT_EQ(pad.supplies.size(), 5u);
  ASSERT_EQ(pad.ports.size(), 7u);
  EXPECT_EQ(pad.ports[0].name, "DM[0]");
  EXPECT_EQ(pad.ports[2].signoff, "open");
  EXPECT_EQ(pad.ports[3].signoff, "");
  expect_pins(pad.enables, {{"ENABLE_H", "enable_h", "vddio"}}, "enable");
  ASSERT_EQ(pad.modes.size(), 2u);
  expect_pins(pad.modes[0].pins, {{"DM[0]", "dm_0", "0"}, {"SLOW", "slow", "0"}}, "push_pull");
  expect_pins(pad.modes[1].pins, {{"DM[0]", "dm_0", "0"}, {"SLOW", "slow", "vccd"}}, "push_pull_slow");
  EXPECT_EQ(pad.modes[1].extra_window_ns, 40);
  ASSERT_EQ(pad.grids.size(), 1u);
  EXPECT_EQ(pad.grids[0].second.total_loads, (std::vector<double>{0.9, 1.2, 2.5}));
}

// Failure cases, one file each

TEST(DescriptionCases, MissingKey) {
  expect_case("missing_key", line_of(case_text("missing_key"), "name = \"OUT\"") - 1, "[[port]] has no ground");
}

TEST(DescriptionCases, UnknownKeyAtEachLevel) {
  const std::vector<std::vector<std::string>> cases = {
      {"unknown_key_top", "vendor = ", "unknown key vendor in the description"},
      {"unknown_key_supply", "volts = ", "unknown key volts in [[supply]]"},
      {"unknown_key_port", "drive = ", "unknown key drive in [[port]]"},
      {"unknown_key_substitution", "model = ", "unknown key model in [[substitution]]"},
      {"unknown_key_enable", "node = ", "unknown key node in [[enable]]"},
      {"unknown_key_mode", "when = ", "unknown key when in [[mode]]"},
      {"unknown_key_mode_pin", "node = ", "unknown key node in [[mode.pin]]"},
      {"unknown_key_mode_arc", "sdf_cond = ", "unknown key sdf_cond in [[mode.arc]]"},
      {"unknown_key_held", "node = ", "unknown key node in [[mode.arc.held]]"},
      {"unknown_key_grid", "index_3 = ", "unknown key index_3 in [grid.ci]"}};
  for (const auto& one : cases) expect_case(one[0], line_of(case_text(one[0]), one[1]), one[2]);
}

TEST(DescriptionCases, PortNotInSubcircuit) {
  expect_case("port_not_in_subcircuit", line_of(case_text("port_not_in_subcircuit"), "name = \"PAD_A_NOESD_H\""),
              "PAD_A_NOESD_H is no port of the subcircuit port_not_in_subcircuit");
}

TEST(DescriptionCases, LevelOutsideTheDomain) {
  expect_case("level_outside_domain",
              line_of(case_text("level_outside_domain"), "pin = \"SLOW\"\nlevel = \"VDDIO\"", "level"),
              "level VDDIO is outside the domain of SLOW, VCCD and VSSD");
  expect_case("level_no_supply", line_of(case_text("level_no_supply"), "level = \"VDDA\""),
              "level VDDA of ENABLE_H is no [[supply]]");
}

TEST(DescriptionCases, SyntaxError) {
  expect_case("syntax_error", line_of(case_text("syntax_error"), "name = \"push_pull\n"), "invalid string format");
}

TEST(DescriptionCases, StringWhereNumberBelongs) {
  expect_case("wrong_type", line_of(case_text("wrong_type"), "extra_window_ns = \"40\""),
              "[[mode]] extra_window_ns must be a number");
}

TEST(DescriptionCases, UnknownArcKind) {
  expect_case("unknown_arc_kind", line_of(case_text("unknown_arc_kind"), "kind = \"hold\""), "unknown arc hold");
}

TEST(DescriptionCases, DuplicatePortPinAndEnable) {
  std::string ports = case_text("duplicate_port");
  expect_case("duplicate_port", second_line_of(ports, "name = \"OUT\""),
              "port OUT appears twice, first at line " + std::to_string(line_of(ports, "name = \"OUT\"") - 1));
  std::string pins = case_text("duplicate_pin");
  expect_case("duplicate_pin", second_line_of(pins, "pin = \"SLOW\""),
              "pin SLOW appears twice in mode push_pull, first at line " +
                  std::to_string(line_of(pins, "pin = \"SLOW\"")));
  std::string enables = case_text("duplicate_enable");
  expect_case("duplicate_enable", second_line_of(enables, "pin = \"ENABLE_H\""),
              "enable ENABLE_H appears twice, first at line " +
                  std::to_string(line_of(enables, "pin = \"ENABLE_H\"")));
}

TEST(DescriptionCases, LoadsThatFall) {
  expect_case("loads_not_rising", line_of(case_text("loads_not_rising"), "loads = [0.9, 2.5, 1.2]"),
              "[grid.ci] loads must rise, and value 3 does not");
}

TEST(DescriptionCases, ModePinThatIsAnEnable) {
  std::string text = case_text("mode_pin_is_enable");
  expect_case("mode_pin_is_enable", second_line_of(text, "pin = \"ENABLE_H\""),
              "pin ENABLE_H of mode push_pull is also an [[enable]] at line " +
                  std::to_string(line_of(text, "pin = \"ENABLE_H\"")));
}

TEST(DescriptionCases, CellThatIsNotTheFileName) {
  expect_case("cell_not_file_name", 2, "cell small_pad is described in cell_not_file_name.toml, not in small_pad.toml");
}

TEST(DescriptionCases, SubcircuitPortWithoutEntry) {
  expect_case("port_missing", line_of(case_text("port_missing"), "[[port]]"),
              "port IN of the subcircuit has no [[port]] and is no [[supply]]");
}

TEST(DescriptionCases, NoBiasAndTwoBiases) {
  expect_case("no_bias", line_of(case_text("no_bias"), "name = \"IN\"") - 1, "port IN has no bias for signoff");
  std::string text = case_text("two_biases");
  expect_case("two_biases", line_of(text, "name = \"ENABLE_H\"") - 1,
              "port ENABLE_H takes its bias for signoff from its signoff key at line " +
                  std::to_string(line_of(text, "name = \"ENABLE_H\"", "signoff")) +
                  ", an [[enable]] at line " + std::to_string(line_of(text, "[[enable]]", "pin = ")));
}

TEST(DescriptionCases, MissingFile) {
  std::string path = case_folder + "no_such_pad.toml";
  try {
    vetrace::pad::read_description(path, small_map("no_such_pad"));
    ADD_FAILURE() << path << " was read";
  } catch (const std::runtime_error& error) {
    report(std::string("missing file: ") + error.what());
    EXPECT_EQ(std::string(error.what()), path + ": no such description file");
  }
}

// Further checks on edits of the small pad

TEST(DescriptionEdits, PortsOutOfSubcircuitOrder) {
  std::string text = replaced(replaced(replaced(small_text(), "name = \"OE_N\"", "name = \"SWAP\""),
                                       "name = \"OUT\"", "name = \"OE_N\""),
                              "name = \"SWAP\"", "name = \"OUT\"");
  try {
    vetrace::pad::read_description_text(text, "small_pad.toml", small_map("small_pad"));
    ADD_FAILURE() << "OUT before OE_N was read";
  } catch (const std::runtime_error& error) {
    report(std::string("OUT before OE_N: ") + error.what());
    EXPECT_NE(std::string(error.what()).find("port OE_N comes before OUT"), std::string::npos) << error.what();
  }
}

TEST(DescriptionEdits, ModePinsDifferInEitherOrder) {
  // Drop DM[0] from the second mode, then from the first
  const std::string slow_pins = "[[mode.pin]]\npin = \"SLOW\"\nlevel = \"VCCD\"";
  std::string slow_lacks = edited_failure("[[mode.pin]]\npin = \"DM[0]\"\nlevel = \"VSSD\"\n\n" + slow_pins, slow_pins);
  EXPECT_NE(slow_lacks.find("mode push_pull_slow does not set pin DM[0], which mode push_pull sets"),
            std::string::npos);
  std::string first_lacks = edited_failure("[[mode.pin]]\npin = \"DM[0]\"\nlevel = \"VSSD\"\n\n", "");
  EXPECT_NE(first_lacks.find("pin DM[0] is set in mode push_pull_slow but not in mode push_pull"), std::string::npos);
}

TEST(DescriptionEdits, GridLimits) {
  // Equal neighbours are just past the limit
  EXPECT_NE(edited_failure("loads = [0.9, 1.2, 2.5]", "loads = [0.9, 1.2, 1.2]").find("loads must rise"),
            std::string::npos);
  EXPECT_NE(edited_failure("transitions = [0.01, 0.75]", "transitions = [0.75, 0.75]").find("transitions must rise"),
            std::string::npos);
  EXPECT_NE(edited_failure("transitions = [0.01, 0.75]", "transitions = [0.75, 0.01]").find("transitions must rise"),
            std::string::npos);
  EXPECT_NE(edited_failure("transitions = [0.01, 0.75]", "transitions = [0, 0.75]").find("above 0 ns"),
            std::string::npos);
  EXPECT_NE(edited_failure("loads = [0.9, 1.2, 2.5]", "loads = [-0.1, 1.2, 2.5]").find("must not be negative"),
            std::string::npos);
  EXPECT_NE(edited_failure("loads = [0.9, 1.2, 2.5]", "loads = []").find("loads is empty"), std::string::npos);
  EXPECT_NE(edited_failure("loads = [0.9, 1.2, 2.5]", "loads = [0.9, \"1.2\"]").find("must be a number"),
            std::string::npos);
  EXPECT_NE(edited_failure("[grid.ci]\ntransitions = [0.01, 0.75]\nloads = [0.9, 1.2, 2.5]\n", "").find("no grid"),
            std::string::npos);
  EXPECT_NE(edited_failure("[grid.ci]\ntransitions = [0.01, 0.75]\nloads = [0.9, 1.2, 2.5]\n", "[grid]\nci = 3\n")
                .find("[grid.ci] must be a table"),
            std::string::npos);

  // At the limits the grid is read
  Pad pad = edited_pad("loads = [0.9, 1.2, 2.5]", "loads = [0, 1.2, 1.2000001]");
  EXPECT_EQ(pad.grids[0].second.total_loads.front(), 0);
  EXPECT_EQ(edited_pad("transitions = [0.01, 0.75]", "transitions = [1, 2]").grids[0].second.transitions,
            (std::vector<double>{1, 2}));
}

TEST(DescriptionEdits, SupplyChecks) {
  EXPECT_NE(edited_failure("name = \"VSSD\"\nlevel = \"0\"\nsignoff = \"0\"",
                           "name = \"VSSD\"\nlevel = \"0\"\nsignoff = \"vdd\"")
                .find("a ground has 0 for both"),
            std::string::npos);
  EXPECT_NE(edited_failure("name = \"VCCD\"\nlevel = \"vccd\"", "name = \"VCCD\"\nlevel = \"vdd\"").find("not one of"),
            std::string::npos);
  EXPECT_NE(edited_failure("[[supply]]\nname = \"VSSIO\"", "[[supply]]\nname = \"VDDA\"\nlevel = \"vdda\"\n"
                                                           "signoff = \"vddio\"\n\n[[supply]]\nname = \"VSSIO\"")
                .find("VDDA is no port of the subcircuit"),
            std::string::npos);
  EXPECT_NE(edited_failure("[[supply]]\nname = \"VSSIO\"", "[[supply]]\nname = \"VSSD\"\nlevel = \"0\"\n"
                                                           "signoff = \"0\"\n\n[[supply]]\nname = \"VSSIO\"")
                .find("supply VSSD appears twice"),
            std::string::npos);
  EXPECT_NE(edited_failure("level = \"vccd\"", "level = 0").find("level must be a string"), std::string::npos);
}

TEST(DescriptionEdits, PortChecks) {
  EXPECT_NE(edited_failure("power = \"VCCHIB\"\nground = \"VSSD\"\nsignoff = \"open\"",
                           "power = \"VSSD\"\nground = \"VSSD\"\nsignoff = \"open\"")
                .find("power VSSD of IN is no power [[supply]]"),
            std::string::npos);
  EXPECT_NE(edited_failure("power = \"VCCHIB\"\nground = \"VSSD\"\nsignoff = \"open\"",
                           "power = \"VCCHIB\"\nground = \"VCCD\"\nsignoff = \"open\"")
                .find("ground VCCD of IN is no ground [[supply]]"),
            std::string::npos);
  EXPECT_NE(edited_failure("direction = \"output\"", "direction = \"out\"").find("not one of"), std::string::npos);
  EXPECT_NE(edited_failure("signoff = \"open\"", "signoff = \"weak\"").find("not one of"), std::string::npos);
  EXPECT_NE(edited_failure("name = \"IN\"", "name = \"VCCD\"").find("VCCD is a [[supply]] and a [[port]]"),
            std::string::npos);
  EXPECT_NE(edited_failure("name = \"IN\"", "name = \"\"").find("[[port]] name is empty"), std::string::npos);
  EXPECT_NE(edited_failure("name = \"DM[0]\"", "name = [\"DM[0]\"]").find("[[port]] name must be a string"),
            std::string::npos);
}

TEST(DescriptionEdits, EnableAndModeChecks) {
  EXPECT_NE(edited_failure("[[enable]]\npin = \"ENABLE_H\"\nlevel = \"VDDIO\"",
                           "[[enable]]\npin = \"IN\"\nlevel = \"VSSD\"")
                .find("pin IN is an output, not an input"),
            std::string::npos);
  EXPECT_NE(edited_failure("[[enable]]\npin = \"ENABLE_H\"", "[[enable]]\npin = \"VCCD\"")
                .find("is a supply, not a signal port"),
            std::string::npos);
  EXPECT_NE(edited_failure("name = \"push_pull_slow\"", "name = \"push_pull\"").find("mode push_pull appears twice"),
            std::string::npos);
  EXPECT_NE(edited_failure("extra_window_ns = 40", "extra_window_ns = -1").find("must not be negative"),
            std::string::npos);
  EXPECT_NE(edited_failure("extra_window_ns = 40", "extra_window_ns = inf").find("must be finite"), std::string::npos);
}

TEST(DescriptionEdits, ArcChecks) {
  EXPECT_NE(edited_failure("kind = \"enable\"", "kind = \"data\"").find("mode push_pull has two data arcs"),
            std::string::npos);
  EXPECT_NE(edited_failure("timing_type = \"combinational\"", "timing_type = \"three_state_enable\"")
                .find("timing_type three_state_enable is not one of combinational"),
            std::string::npos);
  EXPECT_NE(edited_failure("timing_sense = \"negative_unate\"", "timing_sense = \"negative\"").find("not one of"),
            std::string::npos);
  EXPECT_NE(edited_failure("related_pin = \"OUT\"", "related_pin = \"SLOW\"").find("is held static in mode push_pull"),
            std::string::npos);
  EXPECT_NE(edited_failure("related_pin = \"OE_N\"\npin = \"PAD\"", "related_pin = \"OE_N\"\npin = \"OUT\"")
                .find("pin OUT is an input, not an output"),
            std::string::npos);
  EXPECT_NE(edited_failure("held = [{pin = \"OE_N\", level = \"VSSD\"}]",
                           "held = [{pin = \"OE_N\", level = \"VSSD\"}, {pin = \"OE_N\", level = \"VSSD\"}]")
                .find("held pin OE_N appears twice"),
            std::string::npos);
  EXPECT_NE(edited_failure("held = [{pin = \"OE_N\", level = \"VSSD\"}]", "held = [{pin = \"SLOW\", level = \"VSSD\"}]")
                .find("held pin SLOW is already"),
            std::string::npos);
  EXPECT_NE(edited_failure("held = [{pin = \"OE_N\", level = \"VSSD\"}]",
                           "held = [{pin = \"OE_N\", level = \"VDDIO\"}]")
                .find("outside the domain of OE_N"),
            std::string::npos);
}

TEST(DescriptionEdits, FileNameAndPortMap) {
  EXPECT_THROW(vetrace::pad::read_description_text(small_text(), "small_pad.txt", small_map("small_pad")),
               std::runtime_error);
  std::string message;
  try {
    vetrace::pad::read_description_text(small_text(), "small_pad.toml", small_map("other_pad"));
  } catch (const std::runtime_error& error) {
    message = error.what();
  }
  report("port map of another cell: " + message);
  EXPECT_NE(message.find("small_pad.toml:2: cell small_pad is read against the port map of other_pad"),
            std::string::npos);
}
