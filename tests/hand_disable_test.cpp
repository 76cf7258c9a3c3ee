// Hand disable check tests
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <iomanip>
#include <optional>
#include <sstream>
#include <string>

#include "check/hand_disable.h"
#include "liberty/reader.h"
#include "test_text.h"

using vetrace::check::HandError;
using vetrace::check::HandMeasurements;
using vetrace::check::HandResult;
using vetrace::check::HandRow;
using vetrace::check::WrittenDisable;
using vetrace::check::append_sdf_slots;
using vetrace::check::compare_hand_disable;
using vetrace::check::hand_cell;
using vetrace::check::hand_deck;
using vetrace::check::hand_transition_ns;
using vetrace::check::parse_hand_output;
using vetrace::check::print_hand_rows;
using vetrace::check::run_hand_deck;
using vetrace::check::run_hand_disable;
using vetrace::check::write_hand_tsv;
using vetrace::check::written_disable;
using vetrace::liberty::parse_text;

namespace fs = std::filesystem;

namespace {

constexpr const char* output_case = "hand_disable_output.txt";

std::string case_path(const std::string& name) { return std::string(VETRACE_TEST_DIR) + "/cases/" + name; }

void report(const std::string& message) { std::cout << "[hand_disable] " << message << std::endl; }

std::string read_text(const std::string& path) { return vetrace::testing::read_case_text(path); }

std::string read_case(const std::string& name) { return read_text(case_path(name)); }

void write_text(const fs::path& path, const std::string& text) {
  fs::create_directories(path.parent_path());
  std::ofstream out(path, std::ios::binary);
  out << text;
}

// Replaces the one occurrence of `from`; fails the test if there is not exactly one
std::string replace_once(std::string text, const std::string& from, const std::string& to) {
  size_t at = text.find(from);
  EXPECT_NE(at, std::string::npos) << "'" << from << "' is not in the text";
  if (at == std::string::npos) return text;
  EXPECT_EQ(text.find(from, at + 1), std::string::npos) << "'" << from << "' is in the text twice";
  return text.replace(at, from.size(), to);
}

// The whole line of the captured output that begins with `name`
std::string result_line(const std::string& text, const std::string& name) {
  size_t at = text.find("\n" + name + " ");
  EXPECT_NE(at, std::string::npos) << name << " is not in the captured output";
  size_t end = text.find('\n', at + 1);
  return text.substr(at + 1, end - at - 1);
}

// Message of the HandError a call throws, or "" if it throws none
template <typename Call>
std::string hand_error_of(Call call) {
  try {
    call();
  } catch (const HandError& error) {
    return error.what();
  }
  return "";
}

HandMeasurements captured() { return parse_hand_output(read_case(output_case), "captured"); }

WrittenDisable written_of(const std::string& text) {
  return written_disable(parse_text(text, "case"), hand_cell, hand_transition_ns);
}

HandResult judge(const std::string& library_text) {
  HandResult result = compare_hand_disable(captured(), written_of(library_text));
  std::ostringstream printed;
  print_hand_rows(result, printed);
  std::cout << printed.str();
  return result;
}

// Sets an environment variable for one scope and restores it after
class ScopedVariable {
 public:
  ScopedVariable(const std::string& name, const std::string& value) : name_(name) {
    if (const char* old = std::getenv(name.c_str())) old_ = old;
    setenv(name.c_str(), value.c_str(), 1);
  }
  ~ScopedVariable() {
    if (old_) setenv(name_.c_str(), old_->c_str(), 1);
    else unsetenv(name_.c_str());
  }

 private:
  std::string name_;
  std::optional<std::string> old_;
};

// A project root, kit and PATH folder in which a shell script stands in for ngspice
// The folder is named after the test, since ctest runs tests side by side.
struct FakeRun {
  fs::path base = fs::path(testing::TempDir()) /
                  ("vetrace_hand_" + std::string(testing::UnitTest::GetInstance()->current_test_info()->name()));
  fs::path root = base / "project";
  fs::path bin = base / "bin";
  fs::path run_folder = base / "run";

  FakeRun() {
    fs::remove_all(base);
    write_text(root / hand_deck, read_text(std::string(VETRACE_SOURCE_DIR) + "/" + hand_deck));
    write_text(root / "build" / "netlist" / (std::string(hand_cell) + ".sp"), "* stand-in netlist\n");
    write_text(base / "pdk" / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice", "* stand-in models\n");
    fs::create_directories(bin);
  }
  ~FakeRun() { fs::remove_all(base); }

  // Writes an ngspice that runs `body` in the run folder
  void fake_ngspice(const std::string& body) {
    fs::path script = bin / "ngspice";
    write_text(script, "#!/bin/sh\n" + body + "\n");
    fs::permissions(script, fs::perms::owner_all);
  }

  // Puts the bin folder first on PATH, or alone so that no ngspice is found
  std::string path_with_bin(bool alone) const {
    const char* old = std::getenv("PATH");
    return alone || !old ? bin.string() : bin.string() + ":" + old;
  }

  std::string error_of_run(bool bin_alone = false) {
    ScopedVariable pdk("PDK_ROOT", (base / "pdk").string());
    ScopedVariable path("PATH", path_with_bin(bin_alone));
    return hand_error_of([&] { run_hand_deck(root.string(), hand_cell, run_folder.string()); });
  }
};

}  // namespace

// Parser

TEST(HandDisable, ParsesCapturedOutput) {
  report(std::string("parsing ") + output_case);
  std::string text = read_case(output_case);
  EXPECT_EQ(text.rfind("* Generated by tests/cases/hand_disable_output.sh", 0), 0u);
  HandMeasurements hand = parse_hand_output(text, "captured");

  EXPECT_NEAR(hand.level_1z, 3.191962, 1e-6);
  EXPECT_NEAR(hand.level_0z, 0.03387534, 1e-8);
  EXPECT_NEAR(hand.delay_1z, 1.255430, 1e-6);
  EXPECT_NEAR(hand.transition_1z, 0.9038467, 1e-7);
  EXPECT_NEAR(hand.delay_0z, 1.487092, 1e-6);
  EXPECT_NEAR(hand.transition_0z, 0.9905987, 1e-7);
  report("delay_1z " + std::to_string(hand.delay_1z) + " ns, delay_0z " + std::to_string(hand.delay_0z) + " ns");
}

TEST(HandDisable, MissingMeasurementFails) {
  report("dropping delay_0z from the output");
  std::string text = read_case(output_case);
  text = replace_once(text, result_line(text, "delay_0z") + "\n", "");

  std::string message = hand_error_of([&] { parse_hand_output(text, "cut"); });
  report("error: " + message);
  EXPECT_NE(message.find("delay_0z is missing"), std::string::npos);
}

TEST(HandDisable, FailedMeasurementFails) {
  // Lines in ngspice-45's own wording of a measurement that found no crossing
  const std::string failed_line =
      " meas tran delay_1z trig v(oe_n) val=0.9 rise=1 targ v(pad_1z) val=2.861962e+00 td=5n fall=1 failed!";
  const std::string error_line = "Error: measure  delay_1z  trig(TARG) : out of interval";
  std::string text = read_case(output_case);

  report("replacing delay_1z with ngspice's failed line");
  std::string message =
      hand_error_of([&] { parse_hand_output(replace_once(text, result_line(text, "delay_1z"), failed_line), "a"); });
  report("error: " + message);
  EXPECT_NE(message.find("measurement failed"), std::string::npos);

  report("adding ngspice's error line ahead of the results");
  message = hand_error_of([&] { parse_hand_output(error_line + "\n" + text, "b"); });
  EXPECT_NE(message.find("ngspice reported"), std::string::npos);
}

TEST(HandDisable, GarbledOutputFails) {
  std::string text = read_case(output_case);

  report("corrupting the number of transition_1z");
  std::string message = hand_error_of(
      [&] { parse_hand_output(replace_once(text, "9.038467e-10 targ", "9.03#467e-10 targ"), "garbled"); });
  report("error: " + message);
  EXPECT_NE(message.find("unreadable result line"), std::string::npos);

  report("repeating delay_1z");
  message = hand_error_of([&] { parse_hand_output(text + result_line(text, "delay_1z") + "\n", "twice"); });
  EXPECT_NE(message.find("appears twice"), std::string::npos);

  report("feeding noise and an empty text");
  message = hand_error_of([&] { parse_hand_output("\x01\x02 segmentation fault\n\xff\xfe", "noise"); });
  EXPECT_NE(message.find("is missing"), std::string::npos);
  message = hand_error_of([&] { parse_hand_output("", "empty"); });
  EXPECT_NE(message.find("is missing"), std::string::npos);
}

TEST(HandDisable, UndrivenPadFails) {
  report("starting the 1 to Z run at 1.5 V");
  std::string text = replace_once(read_case(output_case), "3.191962e+00", "1.500000e+00");
  std::string message = hand_error_of([&] { parse_hand_output(text, "undriven"); });
  report("error: " + message);
  EXPECT_NE(message.find("below the 80 % level"), std::string::npos);
}

// Comparison

TEST(HandDisable, WithinBoundPasses) {
  report("captured output against hand_disable.lib");
  HandResult result = judge(read_case("hand_disable.lib"));

  ASSERT_EQ(result.rows.size(), 4u);
  const char* slots[] = {"0Z delay", "0Z transition", "1Z delay", "1Z transition"};
  const char* tables[] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
  const double written[] = {1.487, 0.991, 1.255, 0.904};
  for (size_t i = 0; i < 4; ++i) {
    EXPECT_EQ(result.rows[i].slot, slots[i]);
    EXPECT_EQ(result.rows[i].table, tables[i]);
    EXPECT_DOUBLE_EQ(result.rows[i].written_ns, written[i]);
    EXPECT_TRUE(result.rows[i].pass) << result.rows[i].slot;
  }
  EXPECT_TRUE(result.pass());
}

TEST(HandDisable, JustPastFivePercentFails) {
  // 1.255430 ns by hand, so 5 % is 63 ps and wider than 2 ps
  HandMeasurements hand = captured();
  WrittenDisable written = written_of(read_case("hand_disable.lib"));
  const std::pair<double, bool> cases[] = {{1.318, true}, {1.319, false}, {1.193, true}, {1.192, false}};
  for (const auto& [value, pass] : cases) {
    written.cell_fall = value;
    HandRow row = compare_hand_disable(hand, written).rows[2];
    report("cell_fall " + std::to_string(value) + " is " + std::to_string(row.error_pct) + " % off");
    EXPECT_EQ(row.pass, pass) << value;
  }
}

TEST(HandDisable, JustPastTwoPicosecondsFails) {
  // 0.020 ns by hand, so 2 ps is wider than 5 % (1 ps)
  HandMeasurements hand = captured();
  hand.transition_1z = 0.020;
  WrittenDisable written = written_of(read_case("hand_disable.lib"));
  const std::pair<double, bool> cases[] = {{0.0219, true}, {0.0221, false}, {0.0181, true}, {0.0179, false}};
  for (const auto& [value, pass] : cases) {
    written.fall_transition = value;
    HandRow row = compare_hand_disable(hand, written).rows[3];
    report("fall_transition " + std::to_string(value) + " against 0.020 by hand");
    EXPECT_EQ(row.pass, pass) << value;
  }
}

TEST(HandDisable, SwappedSlotsFail) {
  report("captured output against hand_disable_swapped.lib");
  HandResult result = judge(read_case("hand_disable_swapped.lib"));

  EXPECT_FALSE(result.pass());
  for (const HandRow& row : result.rows) EXPECT_FALSE(row.pass) << row.slot;
}

// SDF turn-off slots at the hand point, six-value entry with 0Z and 1Z as given
vetrace::sdf::File hand_sdf(double transition_ns, double zero_to_z, double one_to_z) {
  std::ostringstream text;
  text << "(DELAYFILE\n (SDFVERSION \"3.0\")\n (DESIGN \"pad_ring\")\n (VOLTAGE 1.8:1.8:1.8)\n"
       << " (PROCESS \"tt\")\n (TEMPERATURE 25:25:25)\n"
       << " // reference point: input transition " << transition_ns << " ns, PAD load 5 pF external, 5.6 pF total\n"
       << " (TIMESCALE 1ns)\n (CELL (CELLTYPE \"" << hand_cell << "\") (INSTANCE gpiov2) (DELAY (ABSOLUTE\n"
       << "  (IOPATH OE_N PAD () () (" << std::fixed << std::setprecision(3) << zero_to_z << ") (2.827) ("
       << one_to_z << ") (3.124))\n)))\n)\n";
  return vetrace::sdf::parse_text(text.str(), "hand.sdf");
}

TEST(HandDisable, SdfSlotsJudgedLikeTables) {
  report("SDF 0Z and 1Z slots against the captured output, then swapped");
  HandMeasurements hand = captured();
  HandResult result = compare_hand_disable(hand, written_of(read_case("hand_disable.lib")));
  append_sdf_slots(result, hand, hand_sdf(0.01, 1.487, 1.255), hand_cell);
  ASSERT_EQ(result.rows.size(), 6u);
  EXPECT_EQ(result.rows[4].slot, "0Z SDF slot");
  EXPECT_TRUE(result.rows[4].pass);
  EXPECT_TRUE(result.rows[5].pass);

  HandResult swapped = compare_hand_disable(hand, written_of(read_case("hand_disable.lib")));
  append_sdf_slots(swapped, hand, hand_sdf(0.01, 1.255, 1.487), hand_cell);
  EXPECT_FALSE(swapped.rows[4].pass);
  EXPECT_FALSE(swapped.rows[5].pass);
}

TEST(HandDisable, SdfAtAnotherPointThrows) {
  HandMeasurements hand = captured();
  HandResult result = compare_hand_disable(hand, written_of(read_case("hand_disable.lib")));
  EXPECT_THROW(append_sdf_slots(result, hand, hand_sdf(0.1, 1.487, 1.255), hand_cell), HandError);
  EXPECT_THROW(append_sdf_slots(result, hand, hand_sdf(0.01, 1.487, 1.255), "nokit_pad"), HandError);
}

TEST(HandDisable, PrintsAndWritesRows) {
  HandResult result = compare_hand_disable(captured(), written_of(read_case("hand_disable.lib")));
  std::ostringstream printed;
  EXPECT_TRUE(print_hand_rows(result, printed));
  EXPECT_NE(printed.str().find("1Z transition  fall_transition"), std::string::npos);

  // Write the TSV and read it back
  std::string path = ::testing::TempDir() + "hand_disable_rows.tsv";
  report("writing " + path);
  write_hand_tsv(result, path);
  std::ifstream in(path);
  std::string line;
  std::getline(in, line);
  EXPECT_EQ(line.rfind("# Written by vetrace", 0), 0u);
  std::getline(in, line);
  EXPECT_EQ(line, "slot\ttable\thand_ns\twritten_ns\terror_pct\tpass");
  int rows = 0;
  while (std::getline(in, line)) {
    EXPECT_NE(line.find("\tyes"), std::string::npos) << line;
    ++rows;
  }
  EXPECT_EQ(rows, 4);
}

TEST(HandDisable, NoRowsIsNotAPass) {
  report("judging a result with no rows");
  HandResult empty;
  std::ostringstream printed;
  EXPECT_FALSE(empty.pass());
  EXPECT_FALSE(print_hand_rows(empty, printed));
}

// Written library

TEST(HandDisable, LibraryThatCannotBeCheckedThrows) {
  std::string text = read_case("hand_disable.lib");

  report("no three_state_disable arc");
  std::string message =
      hand_error_of([&] { written_of(replace_once(text, "timing_type : three_state_disable", "timing_type : three_state_enable")); });
  report("error: " + message);
  EXPECT_NE(message.find("no three_state_disable arc"), std::string::npos);

  report("an OE_N threshold of 40 %");
  message = hand_error_of(
      [&] { written_of(replace_once(text, "input_threshold_pct_rise : 50", "input_threshold_pct_rise : 40")); });
  EXPECT_NE(message.find("input_threshold_pct_rise"), std::string::npos);

  report("another corner");
  message = hand_error_of([&] {
    written_of(replace_once(text, "conditions : tt_tt_025C_1v80_3v30", "conditions : ss_ss_100C_1v60_3v00"));
  });
  EXPECT_NE(message.find("default_operating_conditions"), std::string::npos);

  report("no index_1 point at 0.01 ns");
  std::string shifted = text;
  for (size_t at = shifted.find("\"0.01, 0.75"); at != std::string::npos; at = shifted.find("\"0.01, 0.75"))
    shifted.replace(at, 5, "\"0.02");
  message = hand_error_of([&] { written_of(shifted); });
  EXPECT_NE(message.find("no index_1 point"), std::string::npos);

  report("two rise_transition tables");
  std::string doubled = replace_once(text, "rise_transition (vetrace_disable_3) {",
                                     "rise_transition (vetrace_disable_3) { values (\"1, 2, 3\"); }\n"
                                     "        rise_transition (vetrace_disable_3) {");
  message = hand_error_of([&] { written_of(doubled); });
  EXPECT_NE(message.find("2 rise_transition tables"), std::string::npos);
}

// Deck run

TEST(HandDisable, WholeCheckRefusesWhatCannotRun) {
  report("another cell");
  std::string message = hand_error_of(
      [&] { run_hand_disable(VETRACE_SOURCE_DIR, case_path("hand_disable.lib"), "sky130_fd_io__top_sio", "unused"); });
  EXPECT_NE(message.find("written for"), std::string::npos);

  report("a library that is not there");
  message = hand_error_of(
      [&] { run_hand_disable(VETRACE_SOURCE_DIR, case_path("hand_no_such.lib"), hand_cell, "unused"); });
  report("error: " + message);
  EXPECT_FALSE(message.empty());
}

TEST(HandDisable, RunThatCannotBeTrustedThrows) {
  FakeRun run;

  report("no ngspice on PATH");
  std::string message = run.error_of_run(true);
  report("error: " + message);
  EXPECT_NE(message.find("ngspice is not on PATH"), std::string::npos);

  report("an ngspice that exits with status 1");
  run.fake_ngspice("echo 'Error: no such deck'\nexit 1");
  message = run.error_of_run();
  report("error: " + message.substr(0, message.find('\n')));
  EXPECT_NE(message.find("exited with status 1"), std::string::npos);

  report("an ngspice whose output lacks transition_0z");
  std::string cut = read_case(output_case);
  cut = replace_once(cut, result_line(cut, "transition_0z") + "\n", "");
  write_text(run.base / "cut_output.txt", cut);
  run.fake_ngspice("cat '" + (run.base / "cut_output.txt").string() + "'");
  message = run.error_of_run();
  report("error: " + message);
  EXPECT_NE(message.find("transition_0z is missing"), std::string::npos);
}

TEST(HandDisable, RunReadsTheLogOfAGoodRun) {
  FakeRun run;
  report("an ngspice that prints the captured output");
  run.fake_ngspice("cat '" + case_path(output_case) + "'");

  ScopedVariable pdk("PDK_ROOT", (run.base / "pdk").string());
  ScopedVariable path("PATH", run.path_with_bin(false));
  HandMeasurements hand = run_hand_deck(run.root.string(), hand_cell, run.run_folder.string());
  EXPECT_NEAR(hand.delay_0z, 1.487092, 1e-6);
  EXPECT_TRUE(fs::is_regular_file(run.run_folder / "disable_by_hand.sp"));
  EXPECT_TRUE(fs::is_regular_file(run.run_folder / "disable_by_hand_models.sp"));
}
