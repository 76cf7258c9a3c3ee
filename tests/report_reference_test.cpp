// Report reference point tests
#include <gtest/gtest.h>

#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "characterise/options.h"
#include "findings/histogram.h"
#include "findings/report.h"
#include "liberty/reader.h"
#include "report/kit_median.h"
#include "commands/report.h"
#include "commands/sdf.h"
#include "verilog/reader.h"

namespace fs = std::filesystem;
using namespace vetrace;
using report::GivenPoint;
using report::findings_point;
using report::header_step;
using report::read_sdf_point;

namespace {

const std::string cases = std::string(VETRACE_TEST_DIR) + "/cases/report_reference/";
const std::string cell = "sky130_fd_io__top_gpiov2";
const std::string corner = "tt_tt_025C_1v80_3v30";
const std::string measured_sample =
    std::string(VETRACE_TEST_DIR) + "/../lib/measured/" + corner + "/" + cell + ".lib";

void progress(const std::string& message) { std::cout << "[report reference] " << message << std::endl; }

// PAD capacitance of the committed measured sample, as the report reads it
double sample_pad_capacitance() {
  static const double capacitance =
      report::pad_capacitance(liberty::parse_file(measured_sample), cell, "written");
  return capacitance;
}

// Point of vetrace sdf --transition 0.75 --load 10 on the sample
sdf::ReferencePoint point_075_10() {
  sdf::ReferencePoint point;
  point.transition_ns = 0.75;
  point.external_load_pf = 10;
  point.total_load_pf = 10 + sample_pad_capacitance();
  return point;
}

std::string refusal(const sdf::ReferencePoint& point, const GivenPoint& given, double pad_pf) {
  try {
    findings_point(point, given, pad_pf, "case.sdf");
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  return "";
}

std::string read_refusal(const std::string& path) {
  try {
    read_sdf_point(path, cell);
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  return "";
}

GivenPoint given(std::optional<double> transition_ns, std::optional<double> load_pf) {
  GivenPoint point;
  point.transition_ns = transition_ns;
  point.external_load_pf = load_pf;
  return point;
}

std::string whole_file(const std::string& path) {
  std::ifstream in(path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

// Folder removed at the end of a test
struct TemporaryFolder {
  fs::path path;
  explicit TemporaryFolder(const std::string& name)
      : path(fs::temp_directory_path() / ("vetrace_report_" + name + "_" + std::to_string(::getpid()))) {
    fs::remove_all(path);
    fs::create_directories(path);
  }
  ~TemporaryFolder() {
    std::error_code ignored;
    fs::remove_all(path, ignored);
  }
};

}  // namespace

TEST(ReportReference, SampleCapacitanceIsRead) {
  progress("PAD capacitance of the measured sample " + std::to_string(sample_pad_capacitance()) + " pF");
  EXPECT_GT(sample_pad_capacitance(), 0.5);
  EXPECT_LT(sample_pad_capacitance(), 1.0);
}

TEST(ReportReference, StepIsOneInTheTenthDigit) {
  EXPECT_DOUBLE_EQ(header_step(10.634681), 1e-8);
  EXPECT_DOUBLE_EQ(header_step(5.634681), 1e-9);
  EXPECT_DOUBLE_EQ(header_step(0.75), 1e-10);
  EXPECT_DOUBLE_EQ(header_step(0.01), 1e-11);
  EXPECT_EQ(header_step(0), 0);
}

TEST(ReportReference, OptionsLeftOutAreAbsent) {
  characterise::Options options;
  GivenPoint point = report::given_point(options);
  EXPECT_FALSE(point.transition_ns.has_value());
  EXPECT_FALSE(point.external_load_pf.has_value());

  // a value other than the default counts, zero too
  options.transition = 0.75;
  options.load = 0;
  point = report::given_point(options);
  ASSERT_TRUE(point.transition_ns.has_value());
  ASSERT_TRUE(point.external_load_pf.has_value());
  EXPECT_EQ(*point.transition_ns, 0.75);
  EXPECT_EQ(*point.external_load_pf, 0);
}

TEST(ReportReference, PointIsTakenFromTheSdf) {
  progress("reading point_075_10.sdf with no --transition or --load");
  sdf::ReferencePoint read = read_sdf_point(cases + "point_075_10.sdf", cell);
  sdf::ReferencePoint point = findings_point(read, GivenPoint{}, sample_pad_capacitance(), "point_075_10.sdf");
  EXPECT_EQ(point.transition_ns, 0.75);
  EXPECT_EQ(point.external_load_pf, 10);
  EXPECT_EQ(point.total_load_pf, 10.634681);
  EXPECT_NE(point.transition_ns, sdf::reference_transition(characterise::Options{}));
}

TEST(ReportReference, MatchingOptionsPass) {
  sdf::ReferencePoint read = read_sdf_point(cases + "point_075_10.sdf", cell);
  double pad = sample_pad_capacitance();
  EXPECT_EQ(refusal(read, given(0.75, std::nullopt), pad), "");
  EXPECT_EQ(refusal(read, given(std::nullopt, 10), pad), "");
  EXPECT_EQ(refusal(read, given(0.75, 10), pad), "");

  // within half a step of the printed value
  EXPECT_EQ(refusal(read, given(0.75 + 0.4e-10, 10 - 0.4e-9), pad), "");
}

TEST(ReportReference, DifferentTransitionFails) {
  sdf::ReferencePoint read = read_sdf_point(cases + "point_075_10.sdf", cell);
  double pad = sample_pad_capacitance();
  for (double transition : {1.0, 0.5, 0.01, 0.75 + 0.6e-10, 0.75 - 0.6e-10}) {
    std::string message = refusal(read, given(transition, std::nullopt), pad);
    progress(message);
    EXPECT_NE(message.find("--transition"), std::string::npos);
    EXPECT_NE(message.find("input transition 0.75 ns, PAD load 10 pF external, 10.634681 pF total"),
              std::string::npos);
  }
}

TEST(ReportReference, DifferentLoadFails) {
  sdf::ReferencePoint read = read_sdf_point(cases + "point_075_10.sdf", cell);
  double pad = sample_pad_capacitance();
  for (double load : {12.0, 5.0, 10.634681, 0.0}) {
    std::string message = refusal(read, given(0.75, load), pad);
    progress(message);
    EXPECT_NE(message.find("--load"), std::string::npos);
    EXPECT_NE(message.find("PAD load 10 pF external"), std::string::npos);
  }
}

TEST(ReportReference, TotalJustPastTheStepFails) {
  double pad = sample_pad_capacitance();
  sdf::ReferencePoint point = point_075_10();

  // one step of 1e-8 pF either side
  for (double offset : {0.9e-8, -0.9e-8}) {
    point.total_load_pf = 10.634681 + offset;
    EXPECT_EQ(refusal(point, GivenPoint{}, pad), "") << offset;
  }
  for (double offset : {1.1e-8, -1.1e-8}) {
    point.total_load_pf = 10.634681 + offset;
    std::string message = refusal(point, GivenPoint{}, pad);
    std::ostringstream text;
    text << "total off by " << offset << " pF: " << message;
    progress(text.str());
    EXPECT_NE(message.find("written PAD capacitance"), std::string::npos) << offset;
  }

  // the same from the file
  sdf::ReferencePoint read = read_sdf_point(cases + "total_past_step.sdf", cell);
  EXPECT_NE(refusal(read, GivenPoint{}, pad).find("10.63468101 pF total"), std::string::npos);
}

TEST(ReportReference, PadCapacitanceTwiceOrNotAtAllFails) {
  double pad = sample_pad_capacitance();
  sdf::ReferencePoint point = point_075_10();
  point.total_load_pf = 10 + 2 * pad;
  EXPECT_NE(refusal(point, GivenPoint{}, pad), "");
  point.total_load_pf = 10;
  EXPECT_NE(refusal(point, GivenPoint{}, pad), "");

  // a PAD capacitance that is not positive
  EXPECT_NE(refusal(point_075_10(), GivenPoint{}, 0), "");
}

TEST(ReportReference, PointNoWriterGivesFails) {
  double pad = sample_pad_capacitance();
  sdf::ReferencePoint point = point_075_10();
  point.transition_ns = 0;
  EXPECT_NE(refusal(point, GivenPoint{}, pad).find("not a positive transition"), std::string::npos);
  point = point_075_10();
  point.external_load_pf = -1;
  point.total_load_pf = -1 + pad;
  EXPECT_NE(refusal(point, GivenPoint{}, pad).find("not a positive transition"), std::string::npos);
}

TEST(ReportReference, MissingSdfFails) {
  std::string message = read_refusal(cases + "no_such.sdf");
  progress("missing SDF: " + message);
  EXPECT_NE(message.find("no_such.sdf"), std::string::npos);
}

TEST(ReportReference, GarbledReferenceLineFails) {
  for (const char* name : {"garbled_load.sdf", "no_total.sdf"}) {
    std::string message = read_refusal(cases + name);
    progress(std::string(name) + ": " + message);
    EXPECT_NE(message.find("reference point"), std::string::npos) << name;
  }
}

TEST(ReportReference, SdfOfAnotherPadFails) {
  std::string message = read_refusal(cases + "other_cell.sdf");
  progress("other_cell.sdf: " + message);
  EXPECT_NE(message.find("no CELL of " + cell), std::string::npos);
}

TEST(ReportReference, CommittedSampleAgreesWithItsSdf) {
  std::string sdf_path = sdf::sdf_path_of(measured_sample);
  progress("reading " + fs::path(sdf_path).filename().string() + " beside the measured sample");
  ASSERT_TRUE(fs::is_regular_file(sdf_path)) << sdf_path;
  sdf::ReferencePoint point =
      findings_point(read_sdf_point(sdf_path, cell), GivenPoint{}, sample_pad_capacitance(), sdf_path);
  EXPECT_EQ(point.transition_ns, 0.01);
  EXPECT_EQ(point.external_load_pf, 5);
  EXPECT_EQ(point.total_load_pf, 5.634681);
}

TEST(ReportReference, MarkdownNamesTheSdfPoint) {
  findings::PadFindings pad;
  pad.cell = cell;
  pad.point = point_075_10();
  verilog::Design design = verilog::read_text(
      "`timescale 1ns/1ps\nmodule m (A, Y);\n  input A;\n  output Y;\n  specify\n    (A => Y) = (1, 2);\n"
      "  endspecify\nendmodule\n",
      "m.v", verilog::ReadOptions{});
  ASSERT_TRUE(design.errors.empty());
  findings::Histogram histogram = findings::make_histogram({{"combinational kit", {5}}});
  std::string md = findings::findings_markdown(pad, design.modules.front(), histogram, "m.png", "sdf/m.sdf");
  EXPECT_NE(md.find("reference point of the SDF `sdf/m.sdf`, input transition 0.75 ns and 10.634681 pF on PAD in "
                    "all (10 pF on the board)"),
            std::string::npos)
      << md.substr(0, 400);
}

// The whole command on the measured sample beside point_075_10.sdf. gnuplot is a stand-in that writes a PNG
// signature, since the report's plot is not under test here.
TEST(ReportReference, CommandReadsThePointOfItsSdf) {
  const char* pdk_root = std::getenv("PDK_ROOT");
  ASSERT_TRUE(pdk_root && *pdk_root) << "PDK_ROOT is not set, so the kit's Liberty and Verilog cannot be read";
  TemporaryFolder folder("command");
  fs::path library = folder.path / "measured" / corner / (cell + ".lib");
  fs::create_directories(library.parent_path());
  fs::copy_file(measured_sample, library);
  fs::path sdf_path = sdf::sdf_path_of(library.string());
  fs::create_directories(sdf_path.parent_path());
  fs::copy_file(cases + "point_075_10.sdf", sdf_path);

  // Put the stand-in gnuplot first on PATH and run in the folder
  std::string png = "build/report/" + cell + "_" + corner + "_histogram.png";
  fs::path program = folder.path / "bin" / "gnuplot";
  fs::create_directories(program.parent_path());
  std::ofstream(program) << "#!/bin/sh\nprintf '\\211PNG\\r\\n\\032\\nrest' > '" << png << "'\n";
  fs::permissions(program, fs::perms::owner_all);
  std::string old_path = std::getenv("PATH") ? std::getenv("PATH") : "";
  fs::path old_folder = fs::current_path();
  setenv("PATH", ((folder.path / "bin").string() + ":" + old_path).c_str(), 1);
  fs::current_path(folder.path);

  // Refuse a transition the SDF was not written at, then take the SDF's
  characterise::Options options;
  options.command = "report";
  options.library = library.string();
  options.transition = 0.01;
  std::string refused;
  try {
    report::command_report(options);
  } catch (const std::exception& error) {
    refused = error.what();
  }
  progress("--transition 0.01: " + refused);
  bool report_written_before = fs::exists("build/report/" + cell + "_" + corner + ".md");
  options.transition = -1;
  std::string failure;
  try {
    progress("vetrace report on the sample beside point_075_10.sdf, exit " +
             std::to_string(report::command_report(options)));
  } catch (const std::exception& error) {
    failure = error.what();
  }
  std::string md = whole_file("build/report/" + cell + "_" + corner + ".md");

  // Restore the process before judging
  fs::current_path(old_folder);
  setenv("PATH", old_path.c_str(), 1);
  EXPECT_NE(refused.find("input transition 0.75 ns, PAD load 10 pF external, 10.634681 pF total"), std::string::npos)
      << refused;
  EXPECT_FALSE(report_written_before);
  EXPECT_EQ(failure, "");
  EXPECT_NE(md.find("input transition 0.75 ns and 10.634681 pF on PAD in all (10 pF on the board)"), std::string::npos);
  EXPECT_NE(md.find(sdf_path.filename().string()), std::string::npos);
  EXPECT_EQ(md.find("input transition 0.01 ns"), std::string::npos);
}
