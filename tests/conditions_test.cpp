// Arc conditions from the kit's Verilog
#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <filesystem>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "files/files.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "pad/conditions.h"
#include "pad/port_map.h"
#include "verilog/reader.h"
#include "test_pad.h"

using namespace vetrace;

namespace fs = std::filesystem;

namespace {

const std::string cases = std::string(VETRACE_TEST_DIR) + "/cases/conditions/";

const verilog::Design& case_design() {
  static const verilog::Design design = [] {
    verilog::Design read = verilog::read_files({cases + "cond_pad.v"}, verilog::ReadOptions{});
    if (!read.errors.empty()) throw std::runtime_error(read.errors.front().what());
    return read;
  }();
  return design;
}

const verilog::Design& kit_design() {
  static const verilog::Design design = [] {
    verilog::Design read = verilog::read_files({verilog::kit_verilog_path()}, verilog::kit_read_options());
    if (!read.errors.empty()) throw std::runtime_error(read.errors.front().what());
    return read;
  }();
  return design;
}

// Liberty names in lower case, as sio_macro's kit Liberty spells them
pad::PortMap case_map() {
  pad::PortMap map;
  map.cell = "cond_pad";
  map.ports = {{"OUT", "out", "out"},           {"OE_N", "oe_n", "oe_n"}, {"MODE[1]", "mode<1>", "mode[1]"},
               {"MODE[0]", "mode<0>", "mode[0]"}, {"EN", "en", "en"},     {"PAD", "pad", "pad"}};
  return map;
}

pad::StaticPin pin(const std::string& name, bool high) { return {name, "", high ? "vccd" : "0"}; }

pad::ArcCondition case_condition(const std::string& module, const std::string& source,
                                 const std::vector<pad::StaticPin>& state) {
  return pad::arc_condition(*case_design().module(module), case_map(), source, "PAD", state);
}

// Enables of gpiov2's push-pull modes in the description's order
std::vector<pad::StaticPin> gpiov2_enables() {
  return {pin("ENABLE_H", true),      pin("HLD_H_N", true),     pin("ENABLE_VDDA_H", true),
          pin("ENABLE_INP_H", false), pin("ENABLE_VSWITCH_H", false), pin("ENABLE_VDDIO", true),
          pin("INP_DIS", false),      pin("HLD_OVR", false),    pin("IB_MODE_SEL", false),
          pin("VTRIP_SEL", false),    pin("ANALOG_EN", false),  pin("ANALOG_POL", false),
          pin("ANALOG_SEL", false)};
}

}  // namespace

TEST(Conditions, PathTermsComeFirstThenTheRestOfTheState) {
  std::cout << "conditions: OUT to PAD of cond_pad with MODE = 10\n";
  auto condition = case_condition("cond_pad", "OUT", {pin("OE_N", false), pin("MODE[1]", true),
                                                      pin("MODE[0]", false), pin("EN", true)});
  EXPECT_EQ(condition.when, "!oe_n & mode[1] & !mode[0] & en");
  EXPECT_EQ(condition.sdf_cond, "OE_N==1'b0 & MODE[1]==1'b1 & MODE[0]==1'b0");
  EXPECT_EQ(condition.kit_line, 9);
  EXPECT_EQ(condition.no_path, "");
}

TEST(Conditions, StatePinsThatThePathDoesNotReadFollowInOrder) {
  // the second path reads OE_N and MODE[1] alone, and its source text has extra blanks
  auto condition = case_condition("cond_pad", "OUT", {pin("EN", false), pin("OE_N", false), pin("MODE[0]", true),
                                                      pin("MODE[1]", false)});
  EXPECT_EQ(condition.when, "!oe_n & !mode[1] & !en & mode[0]");
  EXPECT_EQ(condition.sdf_cond, "OE_N==1'b0 & MODE[1]==1'b0");
  EXPECT_EQ(condition.kit_line, 10);
}

TEST(Conditions, OrUnderAndTakesParentheses) {
  auto condition = case_condition("cond_pad", "OE_N", {pin("MODE[1]", true), pin("MODE[0]", false), pin("EN", true)});
  EXPECT_EQ(condition.when, "(mode[1] | mode[0]) & en");
  EXPECT_EQ(condition.sdf_cond, "MODE[1]==1'b1 | MODE[0]==1'b1");
}

TEST(Conditions, StateThatNoPathCoversIsReported) {
  auto condition = case_condition("cond_pad", "OUT", {pin("OE_N", true), pin("MODE[1]", true), pin("MODE[0]", false),
                                                      pin("EN", true)});
  EXPECT_EQ(condition.when, "oe_n & mode[1] & !mode[0] & en");
  EXPECT_EQ(condition.sdf_cond, "");
  EXPECT_EQ(condition.kit_line, 0);
  EXPECT_NE(condition.no_path.find("no path from OUT to PAD in cond_pad"), std::string::npos);
  std::cout << "conditions: " << condition.no_path << "\n";
}

TEST(Conditions, OpenBitTwoPathsAndRepeatedPinFail) {
  // OE_N left open
  try {
    case_condition("cond_pad", "OUT", {pin("MODE[1]", true), pin("MODE[0]", false)});
    ADD_FAILURE() << "an open bit passed";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("reads OE_N"), std::string::npos) << error.what();
  }

  // both paths of cond_overlap hold with MODE = 10
  EXPECT_THROW(case_condition("cond_overlap", "OUT", {pin("OE_N", false), pin("MODE[1]", true), pin("MODE[0]", false)}),
               std::runtime_error);

  // one pin set twice, in both orders of its levels
  EXPECT_THROW(case_condition("cond_pad", "OUT", {pin("OE_N", false), pin("OE_N", true), pin("MODE[1]", true),
                                                  pin("MODE[0]", false)}),
               std::runtime_error);
  EXPECT_THROW(case_condition("cond_pad", "OUT", {pin("OE_N", true), pin("OE_N", false), pin("MODE[1]", true),
                                                  pin("MODE[0]", false)}),
               std::runtime_error);
}

TEST(Conditions, WideCompareAndUnmappedPortFail) {
  EXPECT_THROW(case_condition("cond_wide", "OUT", {pin("OE_N", false), pin("MODE[1]", true), pin("MODE[0]", false)}),
               std::runtime_error);
  pad::PortMap short_map = case_map();
  short_map.ports.pop_back();
  short_map.ports.erase(short_map.ports.begin() + 4);
  EXPECT_THROW(pad::arc_condition(*case_design().module("cond_pad"), short_map, "OUT", "PAD",
                                  {pin("OE_N", false), pin("MODE[1]", true), pin("MODE[0]", false), pin("EN", true)}),
               std::runtime_error);
}

TEST(Conditions, Gpiov2PushPullGivesTheConditionsOfTheWrittenLibraries) {
  // the data arc holds OE_N low; the OE_N arcs leave it to the stimulus
  const verilog::Module* module = kit_design().module("sky130_fd_io__top_gpiov2");
  ASSERT_NE(module, nullptr);
  pad::PortMap map = pad::kit_port_map("sky130_fd_io__top_gpiov2");
  std::string enables = " & ENABLE_H & HLD_H_N & ENABLE_VDDA_H & !ENABLE_INP_H & !ENABLE_VSWITCH_H & ENABLE_VDDIO"
                        " & !INP_DIS & !HLD_OVR & !IB_MODE_SEL & !VTRIP_SEL & !ANALOG_EN & !ANALOG_POL & !ANALOG_SEL";
  for (bool slow : {false, true}) {
    std::vector<pad::StaticPin> mode = {pin("DM[2]", true), pin("DM[1]", true), pin("DM[0]", false), pin("SLOW", slow)};
    std::vector<pad::StaticPin> state = mode;
    std::vector<pad::StaticPin> enable_pins = gpiov2_enables();
    state.insert(state.end(), enable_pins.begin(), enable_pins.end());
    std::vector<pad::StaticPin> data_state = {pin("OE_N", false)};
    data_state.insert(data_state.end(), state.begin(), state.end());
    std::string slow_term = slow ? "SLOW" : "!SLOW";
    std::string slow_bit = slow ? "1" : "0";

    auto data = pad::arc_condition(*module, map, "OUT", "PAD", data_state);
    EXPECT_EQ(data.when, "!OE_N & DM[2] & DM[1] & !DM[0] & " + slow_term + enables);
    EXPECT_EQ(data.sdf_cond, "OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b" + slow_bit);
    auto enable = pad::arc_condition(*module, map, "OE_N", "PAD", state);
    EXPECT_EQ(enable.when, "DM[2] & DM[1] & !DM[0] & " + slow_term + enables);
    EXPECT_EQ(enable.sdf_cond, "DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b" + slow_bit);
    std::cout << "conditions: gpiov2 SLOW = " << slow_bit << " data arc from line " << data.kit_line
              << ", OE_N arcs from line " << enable.kit_line << "\n";
  }
}

namespace {

// A library of sio_macro's pins in its kit Liberty's names, with one enable arc on pad[0]
std::string sio_library(const pad::PortMap& map, const std::string& when, const std::string& sdf_cond) {
  std::ostringstream out;
  out << "library (conditions_sio) {\n  delay_model : table_lookup;\n  time_unit : \"1ns\";\n"
      << "  voltage_unit : \"1V\";\n  current_unit : \"1mA\";\n  capacitive_load_unit (1, pf);\n"
      << "  pulling_resistance_unit : \"1kohm\";\n  bus_naming_style : \"%s[%d]\";\n";

  // gather the buses
  std::map<std::string, std::vector<int>> buses;
  std::vector<std::string> scalars;
  for (const auto& port : map.ports) {
    size_t open = port.liberty.find('[');
    if (open == std::string::npos) {
      scalars.push_back(port.liberty);
      continue;
    }
    buses[port.liberty.substr(0, open)].push_back(std::stoi(port.liberty.substr(open + 1)));
  }
  for (const auto& [name, bits] : buses) {
    int high = *std::max_element(bits.begin(), bits.end());
    out << "  type (bus_" << name << ") {\n    base_type : array;\n    data_type : bit;\n    bit_width : " << high + 1
        << ";\n    bit_from : " << high << ";\n    bit_to : 0;\n    downto : true;\n  }\n";
  }
  out << "  cell (sky130_fd_io__top_sio_macro) {\n";
  for (const auto& name : scalars) out << "    pin (" << name << ") {\n      direction : input;\n    }\n";
  for (const auto& [name, bits] : buses) {
    out << "    bus (" << name << ") {\n      bus_type : bus_" << name << ";\n      direction : "
        << (name == "pad" ? "inout" : "input") << ";\n";
    if (name == "pad") {
      out << "      pin (pad[0]) {\n        three_state : \"oe_n[0]\";\n        timing () {\n"
          << "          related_pin : \"oe_n[0]\";\n          timing_type : three_state_enable;\n"
          << "          when : \"" << when << "\";\n          sdf_cond : \"" << sdf_cond << "\";\n"
          << "          cell_rise (scalar) { values (\"1.0\"); }\n          cell_fall (scalar) { values (\"1.0\"); }\n"
          << "          rise_transition (scalar) { values (\"0.5\"); }\n"
          << "          fall_transition (scalar) { values (\"0.5\"); }\n        }\n      }\n";
    }
    out << "    }\n";
  }
  out << "  }\n}\n";
  return out.str();
}

// OpenSTA's output after reading one library
std::string opensta_reading(const std::string& folder, const std::string& library) {
  fs::create_directories(folder);
  files::write_whole_file(folder + "/sio.lib", library);
  files::write_whole_file(folder + "/read.tcl", "read_liberty " + folder + "/sio.lib\nputs \"read done\"\nexit\n");
  files::ProgramRun run = files::run_program("sta", {"-no_init", "-no_splash", "-exit", folder + "/read.tcl"},
                                             folder + "/sta.txt");
  if (run.exit_code != 0) throw std::runtime_error("sta: " + run.how + "\n" + run.output);
  if (run.output.find("read done") == std::string::npos) throw std::runtime_error("sta did not finish:\n" + run.output);
  return run.output;
}

}  // namespace

TEST(Conditions, SioMacroWhenThroughThePortMapReadsInOpenSta) {
  const verilog::Module* module = kit_design().module("sky130_fd_io__top_sio_macro");
  ASSERT_NE(module, nullptr);
  pad::PortMap map = pad::kit_port_map("sky130_fd_io__top_sio_macro");

  // derive the enable arc of bit 0 in push-pull, DM0 = 110 and SLOW[0] = 0
  std::vector<pad::StaticPin> state = {pin("DM0[2]", true), pin("DM0[1]", true), pin("DM0[0]", false),
                                       pin("SLOW[0]", false), pin("ENABLE_H", true), pin("INP_DIS[0]", false)};
  auto condition = pad::arc_condition(*module, map, "OE_N[0]", "PAD[0]", state);
  std::cout << "conditions: sio_macro when \"" << condition.when << "\", sdf_cond \"" << condition.sdf_cond
            << "\" from line " << condition.kit_line << "\n";
  EXPECT_EQ(condition.when, "dm0[2] & dm0[1] & !dm0[0] & !slow[0] & enable_h & !inp_dis[0]");
  EXPECT_EQ(condition.sdf_cond, "DM0[2] == 1'b1 & DM0[1] == 1'b1 & DM0[0] == 1'b0 & SLOW[0] == 1'b0");

  // read it in OpenSTA with no warning
  std::string folder = fs::temp_directory_path().string() + "/vetrace_conditions_" + std::to_string(getpid());
  std::string output = opensta_reading(folder, sio_library(map, condition.when, condition.sdf_cond));
  std::cout << output;
  EXPECT_EQ(output.find("Warning"), std::string::npos);

  // the same when in Verilog names names no port of the library
  std::string verilog_when = "DM0[2] & DM0[1] & !DM0[0] & !SLOW[0] & ENABLE_H & !INP_DIS[0]";
  std::string refused = opensta_reading(folder, sio_library(map, verilog_when, condition.sdf_cond));
  std::cout << refused;
  EXPECT_NE(refused.find("Warning"), std::string::npos);
  fs::remove_all(folder);
}

TEST(Conditions, Gpiov2DescriptionGivesTheConditionsOfTheCommittedSamples) {
  // every PAD arc of the full-library sample, both modes, against the description's derived conditions
  const pad::Pad& description = vetrace::testing::gpiov2();
  std::string sample = std::string(VETRACE_SOURCE_DIR) + "/lib/full/tt_tt_025C_1v80_3v30/sky130_fd_io__top_gpiov2.lib";
  liberty::Group library = liberty::parse_file(sample);
  std::set<std::pair<std::string, std::string>> written;
  const liberty::Group* cell = library.find_child("cell", "sky130_fd_io__top_gpiov2");
  ASSERT_NE(cell, nullptr);
  const liberty::Group* pad_pin = cell->find_child("pin", "PAD");
  ASSERT_NE(pad_pin, nullptr);
  {
    for (const liberty::Group* timing : pad_pin->children_of("timing")) {
      written.insert({*timing->find_simple("when"), liberty::normalise_sdf_cond(*timing->find_simple("sdf_cond"))});
    }
  }
  std::set<std::pair<std::string, std::string>> derived;
  for (const auto& mode : description.modes)
    for (const auto& arc : mode.arcs) derived.insert({arc.when, arc.sdf_cond});
  std::cout << "conditions: " << written.size() << " conditions in the sample, " << derived.size()
            << " derived from the description\n";
  EXPECT_EQ(written, derived);
}
