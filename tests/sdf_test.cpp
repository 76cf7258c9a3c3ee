// SDF writer, reader and gate tests
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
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
#include "commands/sdf.h"
#include "pad/conditions.h"
#include "sdf/sdf.h"
#include "sdf/writer.h"
#include "verilog/reader.h"
#include "test_text.h"

using namespace vetrace;

using vetrace::testing::replaced;

namespace {

const std::string cases = std::string(VETRACE_TEST_DIR) + "/cases/";

verilog::Design case_design(const std::string& text) {
  verilog::Design design = verilog::read_text(text, cases + "sdf_pad.v", verilog::ReadOptions{});
  if (!design.errors.empty()) throw std::runtime_error(design.errors.front().what());
  return design;
}

sdf::WriteRequest case_request() {
  sdf::WriteRequest request;
  request.cell = "sdf_pad";
  request.instance = "pad";
  request.transition_ns = 0.01;
  request.external_load_pf = 5;
  return request;
}

sdf::File case_file(const std::string& liberty_text) {
  verilog::Design design = verilog::read_files({cases + "sdf_pad.v"}, verilog::ReadOptions{});
  if (!design.errors.empty()) throw std::runtime_error(design.errors.front().what());
  pad::KitPaths kit(*design.module("sdf_pad"));
  return sdf::build_file(liberty::parse_text(liberty_text, "sdf_pad.lib"), case_request(), kit);
}

}  // namespace

TEST(SdfWriter, SlotOrderMatchesHandWrittenFile) {
  std::cout << "sdf: writing the case against tests/cases/sdf_pad_expected.sdf\n";
  sdf::File file = case_file(files::read_text(cases + "sdf_pad.lib"));
  EXPECT_EQ(sdf::write_text(file), files::read_text(cases + "sdf_pad_expected.sdf"));
}

TEST(SdfWriter, DataRiseReadOffTheGridAtTotalLoad) {
  // 1/3 of the way in transition and half way in load: 1.5 and 1.95 blended at 1/3
  sdf::File file = case_file(files::read_text(cases + "sdf_pad.lib"));
  ASSERT_EQ(file.cells.size(), 1u);
  EXPECT_NEAR(*file.cells[0].paths[0].values[sdf::rise], 1.650, 1e-12);
  EXPECT_DOUBLE_EQ(file.reference.total_load_pf, 6);
}

TEST(SdfWriter, ReleasedLibraryLeavesDisableSlotsEmpty) {
  std::string text = files::read_text(cases + "sdf_pad.lib");
  size_t start = text.find("      timing () {\n        related_pin : \"OE_N\";\n        timing_type : three_state_disable");
  size_t end = text.find("    }\n  }\n}", start);
  ASSERT_NE(start, std::string::npos);
  text.erase(start, end - start);
  sdf::File file = case_file(text);
  const auto& values = file.cells[0].paths[1].values;
  EXPECT_FALSE(values[sdf::zero_to_z]);
  EXPECT_FALSE(values[sdf::one_to_z]);
  EXPECT_DOUBLE_EQ(*values[sdf::z_to_one], 4.444);
  EXPECT_DOUBLE_EQ(*values[sdf::z_to_zero], 6.666);
}

TEST(SdfWriter, MissingTableFails) {
  std::string text = replaced(files::read_text(cases + "sdf_pad.lib"),
                              "        cell_fall (delay_2x2) {\n          values (\"2.222, 2.222\", \"2.222, 2.222\");\n        }\n",
                              "");
  EXPECT_THROW(case_file(text), std::runtime_error);
}

TEST(SdfWriter, ArcWithoutKitPathFails) {
  std::string text = replaced(files::read_text(cases + "sdf_pad.lib"), "when : \"!OE_N & MODE\";", "when : \"OE_N & MODE\";");
  EXPECT_THROW(case_file(text), std::runtime_error);
}

TEST(SdfWriter, ArcWithoutSdfCondThatNoPathCoversIsLeftOut) {
  // the data arc in a state that no kit path covers, written with no sdf_cond
  std::string text = replaced(files::read_text(cases + "sdf_pad.lib"),
                              "when : \"!OE_N & MODE\";\n        sdf_cond : \"OE_N==1'b0 & MODE==1'b1\";",
                              "when : \"OE_N & MODE\";");
  sdf::File file = case_file(text);
  ASSERT_EQ(file.without_path.size(), 1u);
  EXPECT_EQ(file.without_path.front(), "combinational from OUT when \"OE_N & MODE\"");
  EXPECT_EQ(file.cells.front().paths.size(), 1u);
  std::cout << "sdf: left out the " << file.without_path.front() << "\n";
}

TEST(SdfWriter, ArcWithoutSdfCondThatAPathCoversFails) {
  std::string text = replaced(files::read_text(cases + "sdf_pad.lib"),
                              "\n        sdf_cond : \"OE_N==1'b0 & MODE==1'b1\";", "");
  try {
    case_file(text);
    ADD_FAILURE() << "a covered arc without sdf_cond was written";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("a kit path covers needs sdf_cond"), std::string::npos) << error.what();
  }
}

TEST(SdfWriter, SdfCondOtherThanKitConditionFails) {
  std::string text =
      replaced(files::read_text(cases + "sdf_pad.lib"), "sdf_cond : \"OE_N==1'b0 & MODE==1'b1\";", "sdf_cond : \"MODE==1'b1 & OE_N==1'b0\";");
  EXPECT_THROW(case_file(text), std::runtime_error);
}

TEST(SdfConditions, SourceTextHasItsBlanksCollapsed) {
  verilog::Design design = verilog::read_files({cases + "sdf_pad.v"}, verilog::ReadOptions{});
  ASSERT_TRUE(design.errors.empty());
  pad::KitPaths kit(*design.module("sdf_pad"));
  EXPECT_EQ(kit.condition("OUT", "PAD", "!OE_N & MODE"), "OE_N==1'b0 & MODE==1'b1");
  EXPECT_EQ(kit.condition("OUT", "PAD", "!OE_N & !MODE"), "OE_N==1'b0 & MODE==1'b0");
}

TEST(SdfConditions, TwoHoldingPathsFail) {
  verilog::Design design = case_design(replaced(files::read_text(cases + "sdf_pad.v"), "if (MODE==1'b0) (OE_N", "if (MODE==1'b1 | OE_N==1'b1) (OE_N"));
  pad::KitPaths kit(*design.module("sdf_pad"));
  EXPECT_THROW(kit.condition("OE_N", "PAD", "MODE & !OE_N"), std::runtime_error);
}

TEST(SdfConditions, BitLeftOpenByWhenFails) {
  verilog::Design design = verilog::read_files({cases + "sdf_pad.v"}, verilog::ReadOptions{});
  pad::KitPaths kit(*design.module("sdf_pad"));
  EXPECT_THROW(kit.condition("OUT", "PAD", "MODE"), std::runtime_error);
}

TEST(SdfReader, ReadsWhatTheWriterWrites) {
  sdf::File file = sdf::parse_file(cases + "sdf_pad_expected.sdf");
  EXPECT_EQ(sdf::write_text(file), files::read_text(cases + "sdf_pad_expected.sdf"));
  EXPECT_DOUBLE_EQ(file.reference.transition_ns, 0.01);
  EXPECT_DOUBLE_EQ(file.reference.external_load_pf, 5);
  EXPECT_NEAR(file.resolution_ns(), 0.001, 1e-15);
  EXPECT_EQ(file.cells[0].paths[0].condition, "OE_N==1'b0 & MODE==1'b1");
}

TEST(SdfReader, GarbledFilesFail) {
  std::string text = files::read_text(cases + "sdf_pad_expected.sdf");
  std::cout << "sdf: seven garbled copies of the expected file\n";
  EXPECT_THROW(sdf::parse_text(replaced(text, "  // reference point", "  // nothing"), "x.sdf"), sdf::ParseError);
  EXPECT_THROW(sdf::parse_text(replaced(text, "input transition 0.01 ns", "input transition fast ns"), "x.sdf"),
               sdf::ParseError);
  EXPECT_THROW(sdf::parse_text(replaced(text, "(2.222)", "(2.22)"), "x.sdf"), sdf::ParseError);
  EXPECT_THROW(sdf::parse_text(replaced(text, "(4.444) (5.555)", "(4.444)"), "x.sdf"), sdf::ParseError);
  EXPECT_THROW(sdf::parse_text(text.substr(0, text.size() - 3), "x.sdf"), sdf::ParseError);
  EXPECT_THROW(sdf::parse_text(replaced(text, "(TIMESCALE 1ns)", "(TIMESCALE 3ns)"), "x.sdf"), sdf::ParseError);
  EXPECT_THROW(sdf::parse_text(replaced(text, "(2.222)", "(2.222e0)"), "x.sdf"), sdf::ParseError);
  EXPECT_THROW(sdf::parse_file(cases + "no_such.sdf"), sdf::ParseError);
  EXPECT_NO_THROW(sdf::parse_text(replaced(text, "PAD load 5 pF", "PAD load 5e-05 pF"), "x.sdf"));
}

TEST(SdfSlots, EveryValueNamesItsArc) {
  liberty::Group library = liberty::parse_file(cases + "sdf_pad.lib");
  sdf::SlotMatch match = sdf::match_slots(sdf::parse_file(cases + "sdf_pad_expected.sdf"), library, "sdf_pad");
  EXPECT_TRUE(match.failures.empty());
  ASSERT_EQ(match.values.size(), 6u);
  EXPECT_EQ(match.values[2].label, "OE_N->PAD 0Z");
  EXPECT_EQ(match.values[2].timing_type, "three_state_disable");
  EXPECT_EQ(match.values[2].table, "cell_rise");
  EXPECT_EQ(match.values[3].timing_type, "three_state_enable");
}

TEST(SdfSlots, MissingArcValueFails) {
  liberty::Group library = liberty::parse_file(cases + "sdf_pad.lib");
  std::string text = replaced(files::read_text(cases + "sdf_pad_expected.sdf"),
                              "        (COND OE_N==1'b0 & MODE==1'b1 (IOPATH OUT PAD (1.650) (2.222)))\n", "");
  sdf::SlotMatch match = sdf::match_slots(sdf::parse_text(text, "x.sdf"), library, "sdf_pad");
  EXPECT_EQ(match.failures.size(), 2u);
}

TEST(SdfSlots, TurnOffInTheRiseSlotFails) {
  // the disable arc taken out of the library, its value left in 0Z and Z1 emptied
  std::string library_text = files::read_text(cases + "sdf_pad.lib");
  size_t start = library_text.find("      timing () {\n        related_pin : \"OE_N\";\n        timing_type : three_state_disable");
  library_text.erase(start, library_text.find("    }\n  }\n}", start) - start);
  std::string text = replaced(files::read_text(cases + "sdf_pad_expected.sdf"), "(3.333) (4.444) (5.555)", "(4.444) () ()");
  sdf::SlotMatch match =
      sdf::match_slots(sdf::parse_text(text, "x.sdf"), liberty::parse_text(library_text, "y.lib"), "sdf_pad");
  ASSERT_EQ(match.failures.size(), 2u);
  EXPECT_NE(match.failures[0].find("wrong value, OE_N->PAD 0Z holds 4.444"), std::string::npos);
}

TEST(SdfGate, JustPastFivePercentFails) {
  const auto modes = vetrace::testing::gpiov2().modes;
  const std::string when = modes.front().when;
  sdf::SlotMatch match;
  match.values.push_back({"OUT->PAD rise", "combinational", when, "cell_rise", 1.051, modes.front().sdf_cond});
  match.values.push_back({"OUT->PAD fall", "combinational", when, "cell_fall", 1.049, modes.front().sdf_cond});
  auto rows = check::compare_sdf_values("x.sdf", match, modes,
                                        {{check::direct_key("push_pull", "combinational", "cell_rise"), 1.0},
                                         {check::direct_key("push_pull", "combinational", "cell_fall"), 1.0}});
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_FALSE(rows[0].pass);
  EXPECT_TRUE(rows[1].pass);
  EXPECT_NEAR(rows[0].error_pct, 5.1, 1e-9);
}

TEST(SdfGate, TwoPicosecondsHoldForSmallValues) {
  const auto modes = vetrace::testing::gpiov2().modes;
  const std::string when = modes.front().when;
  sdf::SlotMatch match;
  match.values.push_back({"a", "combinational", when, "cell_rise", 0.0219, modes.front().sdf_cond});
  match.values.push_back({"b", "combinational", when, "cell_fall", 0.0179, modes.front().sdf_cond});
  auto rows = check::compare_sdf_values("x.sdf", match, modes,
                                        {{check::direct_key("push_pull", "combinational", "cell_rise"), 0.020},
                                         {check::direct_key("push_pull", "combinational", "cell_fall"), 0.020}});
  EXPECT_TRUE(rows[0].pass);
  EXPECT_FALSE(rows[1].pass);
}

TEST(SdfGate, ValueWithoutDirectRunFails) {
  const auto modes = vetrace::testing::gpiov2().modes;
  sdf::SlotMatch match;
  match.values.push_back({"OE_N->PAD 0Z", "three_state_disable", modes.front().switch_when, "cell_rise", 1.486,
                          modes.front().switch_sdf_cond});
  auto rows = check::compare_sdf_values("x.sdf", match, modes,
                                        {{check::direct_key("push_pull", "three_state_enable", "cell_rise"), 1.486}});
  ASSERT_EQ(rows.size(), 1u);
  EXPECT_FALSE(rows[0].pass);
}

TEST(SdfPaths, FilesSitBesideTheirLibraries) {
  EXPECT_EQ(sdf::instance_name("sky130_fd_io__top_gpiov2"), "gpiov2");
  EXPECT_EQ(sdf::sdf_path_of("build/lib/tt/p.lib"), "build/sdf/tt/p.sdf");
  EXPECT_EQ(sdf::sdf_path_of("build/measured/tt/p.lib"), "build/sdf/measured/tt/p.sdf");
  EXPECT_EQ(sdf::sdf_path_of("build/library/tt/p.lib"), "build/library/sdf/tt/p.sdf");
  EXPECT_EQ(sdf::sdf_path_of("build/library/measured/tt/p.lib"), "build/library/sdf/measured/tt/p.sdf");
}

// Committed SDF samples: each matches its committed library slot for slot and is what the writer gives again
TEST(SdfSamples, CommittedFilesMatchTheirLibraries) {
  ASSERT_TRUE(std::getenv("PDK_ROOT")) << "the writer reads the kit's Verilog under PDK_ROOT";
  const std::string root = std::string(VETRACE_TEST_DIR) + "/../";
  const std::string pad = "sky130_fd_io__top_gpiov2";
  const std::string corner = "tt_tt_025C_1v80_3v30";
  const std::vector<std::pair<std::string, std::string>> samples = {
      {"lib/sdf/" + corner, "lib/" + corner},
      {"lib/sdf/measured/" + corner, "lib/measured/" + corner},
      {"lib/full/sdf/" + corner, "lib/full/" + corner},
      {"lib/measured/full/sdf/" + corner, "lib/measured/full/" + corner},
  };
  verilog::Design design = verilog::read_files({verilog::kit_verilog_path()}, verilog::kit_read_options());
  ASSERT_TRUE(design.errors.empty());
  pad::KitPaths kit(*design.module(pad));
  for (const auto& [sdf_folder, library_folder] : samples) {
    std::string sdf_path = root + sdf_folder + "/" + pad + ".sdf";
    std::cout << "sdf: sample " << sdf_folder << " against " << library_folder << "\n";
    liberty::Group library = liberty::parse_file(root + library_folder + "/" + pad + ".lib");
    sdf::File file = sdf::parse_file(sdf_path);
    sdf::SlotMatch match = sdf::match_slots(file, library, pad);
    EXPECT_TRUE(match.failures.empty()) << sdf_folder << ": " << (match.failures.empty() ? "" : match.failures[0]);

    // write it again from the library, past the two comment lines of the sample
    sdf::WriteRequest request;
    request.cell = pad;
    request.instance = sdf::instance_name(pad);
    std::string text = files::read_text(sdf_path);
    size_t body = text.find("(DELAYFILE");
    ASSERT_NE(body, std::string::npos);
    EXPECT_EQ(sdf::write_text(sdf::build_file(library, request, kit)), text.substr(body)) << sdf_folder;
  }
}
