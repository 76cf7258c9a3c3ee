// Liberty reader and table tests
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <limits>
#include <sstream>
#include <string>

#include "liberty/reader.h"
#include "liberty/table.h"

using vetrace::liberty::Group;
using vetrace::liberty::ParseError;
using vetrace::liberty::Table;
using vetrace::liberty::Thresholds;
using vetrace::liberty::normalise_when;
using vetrace::liberty::parse_file;
using vetrace::liberty::parse_text;
using vetrace::liberty::read_thresholds;
using vetrace::liberty::table_from_group;
using vetrace::liberty::when_literals;

namespace {

std::string case_path(const std::string& name) { return std::string(VETRACE_TEST_DIR) + "/cases/" + name; }

void report(const std::string& message) { std::cout << "[liberty] " << message << std::endl; }

std::string read_case(const std::string& name) {
  std::ifstream in(case_path(name));
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

// Message of the ParseError a call throws, or "" if it throws none
template <typename Call>
std::string parse_error_of(Call call) {
  try {
    call();
  } catch (const ParseError& error) {
    return error.what();
  }
  return "";
}

// The gpiov2 tt corner of the kit, found through PDK_ROOT
std::string kit_path() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root) return "";
  return std::string(root) +
         "/sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib";
}

// A 3x3 table whose four corners all differ: rows over index_1 0, 1, 3; columns over index_2 0, 2, 4
const char* grid_library = R"(
library ("grid") {
  lu_table_template ("grid_3_3") {
    variable_1 : "input_net_transition";
    index_1("1, 2, 3");
    variable_2 : "total_output_net_capacitance";
    index_2("1, 2, 3");
  }
  lu_table_template ("line_3") {
    variable_1 : "total_output_net_capacitance";
    index_1("0, 1, 3");
  }
  cell_rise ("grid_3_3") {
    index_1("0, 1, 3");
    index_2("0, 2, 4");
    values("1, 2, 4", \
      "3, 5, 9", \
      "7, 8, 16");
  }
  rise_transition ("line_3") {
    values("10, 20, 40");
  }
  cell_fall ("grid_3_3") {
    values("1, 2, 3", "4, 5, 6", "7, 8, 9");
  }
  fall_transition (scalar) {
    values("0.25");
  }
}
)";

Group grid() { return parse_text(grid_library, "grid_library"); }

Table grid_table(const std::string& type) {
  static const Group library = grid();
  return table_from_group(*library.children_of(type).front(), library);
}

}  // namespace

// Reader

TEST(LibertyReader, ReadsSmallLibrary) {
  Group library = parse_file(case_path("reader_small.lib"));
  report("read reader_small.lib");

  EXPECT_EQ(library.type, "library");
  ASSERT_EQ(library.args.size(), 1u);
  EXPECT_EQ(library.args[0], "reader_small");
  EXPECT_EQ(library.line, 3);

  // Check the continued complex attribute and a define
  const auto* load_unit = library.find_complex("capacitive_load_unit");
  ASSERT_NE(load_unit, nullptr);
  EXPECT_EQ(*load_unit, (std::vector<std::string>{"1.000000", "pf"}));
  ASSERT_NE(library.find_complex("define"), nullptr);
  EXPECT_EQ(library.find_complex("define")->size(), 3u);
  EXPECT_EQ(library.find_simple("no_such_attribute"), nullptr);

  const Group* cell = library.find_child("cell", "small_pad");
  ASSERT_NE(cell, nullptr);
  EXPECT_EQ(cell->line, 29);

  // Check the bus pin name keeps its brackets
  const Group* bus = cell->find_child("bus", "DM");
  ASSERT_NE(bus, nullptr);
  ASSERT_EQ(bus->children_of("pin").size(), 1u);
  EXPECT_EQ(bus->children_of("pin")[0]->args, (std::vector<std::string>{"DM[2]"}));
  EXPECT_EQ(*bus->find_simple("direction"), "input");

  // Check the timing group, its unquoted type and its table rows
  const Group* pad = cell->find_child("pin", "PAD");
  ASSERT_NE(pad, nullptr);
  auto timings = pad->children_of("timing");
  ASSERT_EQ(timings.size(), 1u);
  const Group& timing = *timings[0];
  EXPECT_TRUE(timing.args.empty());
  EXPECT_EQ(timing.line, 47);
  EXPECT_EQ(*timing.find_simple("timing_type"), "combinational");
  EXPECT_EQ(*timing.find_simple("when"), "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )");
  const Group* cell_rise = timing.find_child("cell_rise", "del_1_3_3");
  ASSERT_NE(cell_rise, nullptr);
  const auto* values = cell_rise->find_complex("values");
  ASSERT_NE(values, nullptr);
  EXPECT_EQ(*values, (std::vector<std::string>{"3.09, 3.72, 4.89", "3.32, 3.95, 5.12", "3.36, 3.99, 5.16"}));
  EXPECT_EQ(timing.children_of("fall_transition")[0]->args, (std::vector<std::string>{"scalar"}));
}

TEST(LibertyReader, ReadsThresholdsOfSmallLibrary) {
  Thresholds thresholds = read_thresholds(parse_file(case_path("reader_small.lib")));
  report("thresholds of reader_small.lib read");
  EXPECT_EQ(thresholds.input_rise_pct, 50);
  EXPECT_EQ(thresholds.slew_lower_fall_pct, 20);
  EXPECT_EQ(thresholds.slew_upper_rise_pct, 80);
  EXPECT_EQ(thresholds.slew_derate, 1.0);
  EXPECT_EQ(thresholds.pullup_res_ohm, 1000);
  EXPECT_EQ(thresholds.pulldn_res_ohm, 1000);
}

TEST(LibertyReader, MissingBraceThrows) {
  std::string message = parse_error_of([] { parse_file(case_path("reader_missing_brace.lib")); });
  report("missing brace: " + message);
  ASSERT_FALSE(message.empty());
  EXPECT_NE(message.find("reader_missing_brace.lib:"), std::string::npos);
  EXPECT_NE(message.find("library"), std::string::npos);
}

TEST(LibertyReader, TruncatedFileThrows) {
  std::string message = parse_error_of([] { parse_file(case_path("reader_truncated.lib")); });
  report("truncated: " + message);
  ASSERT_FALSE(message.empty());
  EXPECT_NE(message.find("reader_truncated.lib:18:"), std::string::npos);
}

TEST(LibertyReader, MissingFileThrows) {
  std::string message = parse_error_of([] { parse_file(case_path("nokit.lib")); });
  report("missing file: " + message);
  EXPECT_NE(message.find("nokit.lib"), std::string::npos);
}

TEST(LibertyReader, GarbledTextThrowsWithLine) {
  // Each text breaks one rule; the number is the line the message must name
  const std::vector<std::pair<std::string, std::string>> cases = {
      {"library (a) {\n  delay_model : \"table_lookup\"\n  time_unit : \"1ns\";\n}\n", "test:2:"},
      {"library (a) {\n  index_1(\"1, 2\")\n  time_unit : \"1ns\";\n}\n", "test:2:"},
      {"library (a) {\n  time_unit : \"1ns;\n}\n", "test:2:"},
      {"library (a) {\n  time_unit : \"1ns\";\n  ;\n}\n", "test:3:"},
      {"library (a) {\n  time_unit : \"1ns\";\n}\n}\n", "test:4:"},
      {"library (a) {\n  /* never closed\n}\n", "test:2:"},
      {"cell (a) {\n}\n", "test:1:"},
      {"", "test:1:"},
  };
  for (const auto& [text, where] : cases) {
    std::string message = parse_error_of([&] { parse_text(text, "test"); });
    report("garbled: " + message);
    EXPECT_EQ(message.rfind(where, 0), 0u) << "text:\n" << text << "message: " << message;
  }
}

TEST(LibertyReader, HeaderWithoutSlewDerateThrows) {
  Group library = parse_file(case_path("reader_no_slew_derate.lib"));
  std::string message = parse_error_of([&] { read_thresholds(library); });
  report("header: " + message);
  EXPECT_NE(message.find("slew_derate_from_library"), std::string::npos);
}

TEST(LibertyReader, ThresholdNotNumberThrows) {
  std::string text = read_case("reader_small.lib");
  std::string from = "slew_upper_threshold_pct_rise : 80.000000;";
  ASSERT_NE(text.find(from), std::string::npos);
  text.replace(text.find(from), from.size(), "slew_upper_threshold_pct_rise : eighty;");

  Group library = parse_text(text, "reader_small_changed");
  std::string message = parse_error_of([&] { read_thresholds(library); });
  report("header: " + message);
  EXPECT_NE(message.find("slew_upper_threshold_pct_rise"), std::string::npos);
}

TEST(LibertyReader, NormalisesWhen) {
  EXPECT_EQ(normalise_when("(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )"),
            "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW");
  EXPECT_EQ(normalise_when("  ((A&B))  "), "A & B");
  EXPECT_EQ(normalise_when("! A|B"), "!A | B");
  EXPECT_EQ(normalise_when("(A & B) | (C & D)"), "(A & B) | (C & D)");
  EXPECT_EQ(normalise_when("( ENABLE_H )"), "ENABLE_H");
  EXPECT_EQ(normalise_when(""), "");
  EXPECT_THROW(normalise_when("(A & B"), ParseError);
  report("when conditions normalised");
}

TEST(LibertyReader, WhenLiteralsOfConjunction) {
  EXPECT_EQ(when_literals("(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )"),
            (std::set<std::string>{"!OE_N", "DM[2]", "DM[1]", "!DM[0]", "!SLOW"}));
  EXPECT_EQ(when_literals("ENABLE_H"), (std::set<std::string>{"ENABLE_H"}));
  EXPECT_TRUE(when_literals("").empty());

  // Reject anything but a plain conjunction
  for (const char* when : {"A | B", "A ^ B", "(A & B) & C", "!(A & B)", "A B", "A &", "!"})
    EXPECT_THROW(when_literals(when), ParseError) << when;
  report("when literals split, A | B rejected");
}

TEST(LibertyReader, ReadsWholeKitFile) {
  std::string path = kit_path();
  ASSERT_FALSE(path.empty()) << "PDK_ROOT is not set; the kit's gpiov2 Liberty is needed";
  std::ifstream probe(path);
  ASSERT_TRUE(probe.good()) << "kit Liberty not found: " << path;

  Group library = parse_file(path);
  report("kit Liberty read: " + library.args.at(0));
  const Group* cell = library.find_child("cell", "sky130_fd_io__top_gpiov2");
  ASSERT_NE(cell, nullptr);
  const Group* bus = cell->find_child("bus", "DM");
  ASSERT_NE(bus, nullptr);
  EXPECT_NE(bus->find_child("pin", "DM[2]"), nullptr);
  EXPECT_NE(cell->find_child("pin", "PAD"), nullptr);

  // Check the header thresholds against the kit's header
  Thresholds thresholds = read_thresholds(library);
  EXPECT_EQ(thresholds.input_rise_pct, 50);
  EXPECT_EQ(thresholds.input_fall_pct, 50);
  EXPECT_EQ(thresholds.output_rise_pct, 50);
  EXPECT_EQ(thresholds.output_fall_pct, 50);
  EXPECT_EQ(thresholds.slew_lower_rise_pct, 20);
  EXPECT_EQ(thresholds.slew_upper_rise_pct, 80);
  EXPECT_EQ(thresholds.slew_lower_fall_pct, 20);
  EXPECT_EQ(thresholds.slew_upper_fall_pct, 80);
  EXPECT_EQ(thresholds.slew_derate, 1.0);
  EXPECT_EQ(thresholds.pullup_res_ohm, 1000);
  EXPECT_EQ(thresholds.pulldn_res_ohm, 1000);
  report("kit header thresholds read");
}

// Tables

TEST(LibertyTable, InterpolatesOffGrid) {
  Table table = grid_table("cell_rise");

  // (0.5, 1): halfway in the first cell, rows give 1.5 and 4, so 2.75
  EXPECT_DOUBLE_EQ(table.lookup(0.5, 1), 2.75);

  // (2, 3): halfway in the last cell, rows give 7 and 12, so 9.5
  EXPECT_DOUBLE_EQ(table.lookup(2, 3), 9.5);

  // (2.5, 3.5): three quarters into the last cell both ways, rows 8 and 14, so 12.5
  EXPECT_DOUBLE_EQ(table.lookup(2.5, 3.5), 12.5);

  // (1, 1): on row 1 between 3 and 5, so 4
  EXPECT_DOUBLE_EQ(table.lookup(1, 1), 4);
  report("3x3 table interpolated off the grid");
}

TEST(LibertyTable, ExactOnGridPoints) {
  Table table = grid_table("cell_rise");
  for (size_t i = 0; i < table.index_1.size(); ++i)
    for (size_t j = 0; j < table.index_2.size(); ++j)
      EXPECT_EQ(table.lookup(table.index_1[i], table.index_2[j]), table.values[i][j]) << i << "," << j;
  report("grid points returned exactly");
}

TEST(LibertyTable, OutsideRangeThrows) {
  Table table = grid_table("cell_rise");
  EXPECT_THROW(table.lookup(-0.1, 1), std::out_of_range);
  EXPECT_THROW(table.lookup(3.1, 1), std::out_of_range);
  EXPECT_THROW(table.lookup(1, -1), std::out_of_range);
  EXPECT_THROW(table.lookup(1, 4.5), std::out_of_range);
  EXPECT_THROW(table.lookup(std::numeric_limits<double>::quiet_NaN(), 1), std::out_of_range);
  report("lookups outside the index refused");
}

TEST(LibertyTable, OneDimensionalTable) {
  Table table = grid_table("rise_transition");
  EXPECT_EQ(table.index_1, (std::vector<double>{0, 1, 3}));
  EXPECT_TRUE(table.index_2.empty());
  EXPECT_EQ(table.variable_1, "total_output_net_capacitance");

  // (2, any): halfway between 20 and 40
  EXPECT_DOUBLE_EQ(table.lookup(2, 999), 30);
  EXPECT_DOUBLE_EQ(table.lookup(0.5, 0), 15);
  EXPECT_EQ(table.lookup(3, 0), 40);
  EXPECT_THROW(table.lookup(3.5, 0), std::out_of_range);
  report("1-D table read and interpolated");
}

TEST(LibertyTable, TakesIndexFromTemplate) {
  Table table = grid_table("cell_fall");
  EXPECT_EQ(table.index_1, (std::vector<double>{1, 2, 3}));
  EXPECT_EQ(table.index_2, (std::vector<double>{1, 2, 3}));
  EXPECT_EQ(table.variable_2, "total_output_net_capacitance");
  EXPECT_DOUBLE_EQ(table.lookup(1.5, 2.5), 4);
  report("template index used");
}

TEST(LibertyTable, ScalarTable) {
  Table table = grid_table("fall_transition");
  EXPECT_TRUE(table.is_scalar());
  EXPECT_EQ(table.lookup(0, 0), 0.25);
  EXPECT_EQ(table.lookup(7, 300), 0.25);
  report("scalar table read");
}

TEST(LibertyTable, SizeMismatchThrowsWithLine) {
  const char* rows_short = R"(library (a) {
  lu_table_template ("t_2_2") {
    variable_1 : "input_net_transition";
    index_1("1, 2");
    variable_2 : "total_output_net_capacitance";
    index_2("1, 2");
  }
  cell_rise ("t_2_2") {
    values("1, 2");
  }
  cell_fall ("t_2_2") {
    values("1, 2", "3");
  }
  rise_transition ("nokit_template") {
    values("1, 2", "3, 4");
  }
})";
  Group library = parse_text(rows_short, "sizes");
  for (const char* type : {"cell_rise", "cell_fall", "rise_transition"}) {
    std::string message = parse_error_of([&] { table_from_group(*library.children_of(type).front(), library); });
    report("sizes: " + message);
    EXPECT_EQ(message.rfind("sizes:", 0), 0u) << message;
  }
  EXPECT_NE(parse_error_of([&] { table_from_group(*library.children_of("cell_rise").front(), library); })
                .find("sizes:8:"),
            std::string::npos);
}
