// Liberty writer tests
#include <gtest/gtest.h>

#include <array>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include <sys/wait.h>
#include <unistd.h>

#include "liberty/reader.h"
#include "liberty/table.h"
#include "liberty/writer.h"

using vetrace::liberty::CellDescription;
using vetrace::liberty::Group;
using vetrace::liberty::PinDescription;
using vetrace::liberty::Table;
using vetrace::liberty::TimingTables;
using vetrace::liberty::normalise_sdf_cond;
using vetrace::liberty::parse_number;
using vetrace::liberty::parse_text;
using vetrace::liberty::table_from_group;
using vetrace::liberty::write_liberty;

namespace fs = std::filesystem;

namespace {

const std::string cell_name = "sky130_fd_io__top_gpiov2";

void report(const std::string& message) { std::cout << "[liberty_writer] " << message << std::endl; }

// A push-pull arc on a 2x2 grid whose four corner values all differ in every table
TimingTables push_pull_arc() {
  TimingTables timing;
  timing.related_pin = "OUT";
  timing.timing_type = "combinational";
  timing.timing_sense = "positive_unate";
  timing.when = "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW";
  timing.sdf_cond = "  OE_N==1'b0 &  DM[2]==1'b1 ";
  timing.index_1 = {0.01, 1.5};
  timing.index_2 = {0.61, 45};
  timing.cell_rise = {{2.1, 4.3}, {2.6, 4.9}};
  timing.rise_transition = {{0.11, 3.2}, {0.15, 3.4}};
  timing.cell_fall = {{2.2, 4.1}, {2.7, 4.8}};
  timing.fall_transition = {{0.09, 2.9}, {0.13, 3.1}};
  return timing;
}

// The cell as the characterise run describes it, cut to the pins the arc names
CellDescription gpiov2_cell() {
  CellDescription cell;
  cell.library_name = "vetrace_test_tt_tt_025C_1v80_3v30";
  cell.cell = cell_name;
  cell.corner = "tt_tt_025C_1v80_3v30";
  cell.process = "tt";
  cell.temperature = 25;
  cell.nominal_voltage = 1.8;
  cell.supplies = {{"VCCD", 1.8}, {"VCCHIB", 1.8}, {"VDDIO", 3.3}, {"VSSD", 0}, {"VSSIO", 0}};
  cell.pins = {
      {"DM[2]", "input", "VCCD", "VSSD"}, {"DM[1]", "input", "VCCD", "VSSD"}, {"DM[0]", "input", "VCCD", "VSSD"},
      {"OE_N", "input", "VCCHIB", "VSSD"}, {"OUT", "input", "VCCHIB", "VSSD"}, {"SLOW", "input", "VCCD", "VSSD"},
      {"PAD", "inout", "VDDIO", "VSSIO"},
  };
  cell.thresholds = {50, 50, 50, 50, 20, 80, 20, 80, 1, 1000, 1000};
  cell.pad_capacitance = 5.06;
  cell.max_capacitance = 45;
  cell.max_input_transition = 1.5;
  cell.pad_timing = {push_pull_arc()};
  cell.comment = "Vetrace writer test library";
  return cell;
}

// Every mode term of DM = 110, SLOW = 0 except OE_N, as the tri-state arcs carry it
const std::string mode_terms =
    "DM[2] & DM[1] & !DM[0] & !SLOW & ENABLE_H & HLD_H_N & ENABLE_VDDA_H & !ENABLE_INP_H & !ENABLE_VSWITCH_H & "
    "ENABLE_VDDIO & !INP_DIS & !HLD_OVR & !IB_MODE_SEL & !VTRIP_SEL & !ANALOG_EN & !ANALOG_POL & !ANALOG_SEL";
const std::string mode_sdf_cond = "DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0";

// OE_N enabling PAD, on the data arc's grid with values of its own
TimingTables enable_arc() {
  TimingTables timing = push_pull_arc();
  timing.related_pin = "OE_N";
  timing.timing_type = "three_state_enable";
  timing.timing_sense = "negative_unate";
  timing.when = mode_terms;
  timing.sdf_cond = mode_sdf_cond;
  timing.cell_rise = {{3.1, 5.3}, {3.6, 5.9}};
  timing.rise_transition = {{0.21, 3.7}, {0.25, 3.9}};
  timing.cell_fall = {{3.2, 5.1}, {3.7, 5.8}};
  timing.fall_transition = {{0.19, 3.3}, {0.23, 3.5}};
  return timing;
}

// OE_N releasing PAD to the 1 kOhm pull, in input transition only
TimingTables disable_arc() {
  TimingTables timing;
  timing.related_pin = "OE_N";
  timing.timing_type = "three_state_disable";
  timing.timing_sense = "positive_unate";
  timing.when = mode_terms;
  timing.sdf_cond = mode_sdf_cond;
  timing.index_1 = {0.01, 0.76, 1.5};
  timing.cell_rise = {{1.31}, {1.42}, {1.53}};
  timing.rise_transition = {{1.61}, {1.72}, {1.83}};
  timing.cell_fall = {{0.91}, {1.02}, {1.13}};
  timing.fall_transition = {{1.64}, {1.75}, {1.86}};
  return timing;
}

// The cell with the static enables the mode terms name, and the data, enable and disable arcs
CellDescription tri_state_cell() {
  CellDescription cell = gpiov2_cell();
  const std::vector<PinDescription> enables = {
      {"ANALOG_EN", "input", "VCCD", "VSSD"},       {"ANALOG_POL", "input", "VCCD", "VSSD"},
      {"ANALOG_SEL", "input", "VCCD", "VSSD"},      {"ENABLE_H", "input", "VDDIO", "VSSIO"},
      {"ENABLE_INP_H", "input", "VDDIO", "VSSIO"},  {"ENABLE_VDDA_H", "input", "VDDIO", "VSSIO"},
      {"ENABLE_VDDIO", "input", "VCCD", "VSSD"},    {"ENABLE_VSWITCH_H", "input", "VDDIO", "VSSIO"},
      {"HLD_H_N", "input", "VDDIO", "VSSIO"},       {"HLD_OVR", "input", "VCCD", "VSSD"},
      {"IB_MODE_SEL", "input", "VCCD", "VSSD"},     {"INP_DIS", "input", "VCCD", "VSSD"},
      {"VTRIP_SEL", "input", "VCCD", "VSSD"},
  };
  cell.pins.insert(cell.pins.begin(), enables.begin(), enables.end());
  cell.pad_timing[0].when = "!OE_N & " + mode_terms;
  cell.pad_timing[0].sdf_cond = "OE_N==1'b0 & " + mode_sdf_cond;
  cell.pad_timing.push_back(enable_arc());
  cell.pad_timing.push_back(disable_arc());
  return cell;
}

// The PAD timing group of one timing_type
const Group* timing_of(const Group& library, const std::string& timing_type) {
  const Group* pad = library.find_child("cell", cell_name)->find_child("pin", "PAD");
  for (const Group* timing : pad->children_of("timing")) {
    const std::string* type = timing->find_simple("timing_type");
    if (type && *type == timing_type) return timing;
  }
  return nullptr;
}

std::string simple(const Group& group, const std::string& name) {
  const std::string* value = group.find_simple(name);
  return value ? *value : "<absent>";
}

// Occurrences of a piece of text
size_t count_of(const std::string& text, const std::string& piece) {
  size_t count = 0;
  for (size_t at = text.find(piece); at != std::string::npos; at = text.find(piece, at + piece.size())) count++;
  return count;
}

// The message write_liberty throws, or nothing when it writes
std::string refusal(const CellDescription& description) {
  try {
    write_liberty(description);
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  return "";
}

// Run a shell command, returning its exit status and joined output
int run(const std::string& command, std::string& output) {
  FILE* pipe = popen((command + " 2>&1").c_str(), "r");
  if (!pipe) return -1;
  std::array<char, 512> buffer;
  while (fgets(buffer.data(), buffer.size(), pipe)) output += buffer.data();
  int status = pclose(pipe);
  return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

// Write the library, run the script lines after read_liberty in OpenSTA, and return its exit status
int read_in_sta(const CellDescription& description, const std::string& name, const std::string& script,
                std::string& output) {
  fs::path folder = fs::temp_directory_path() / ("vetrace_writer_" + name + "_" + std::to_string(::getpid()));
  fs::create_directories(folder);
  fs::path library_path = folder / "written.lib";
  fs::path script_path = folder / "read.tcl";
  std::ofstream(library_path) << write_liberty(description);
  std::ofstream(script_path) << "read_liberty " << library_path.string() << "\n" << script;
  int status = run("sta -no_init -exit " + script_path.string(), output);
  fs::remove_all(folder);
  report("sta exit " + std::to_string(status) + ", output:\n" + output);
  return status;
}

// The four tables of an arc by name
using Values = std::vector<std::vector<double>>;
const std::vector<std::pair<std::string, Values TimingTables::*>>& table_members() {
  static const std::vector<std::pair<std::string, Values TimingTables::*>> tables = {
      {"cell_rise", &TimingTables::cell_rise},
      {"rise_transition", &TimingTables::rise_transition},
      {"cell_fall", &TimingTables::cell_fall},
      {"fall_transition", &TimingTables::fall_transition},
  };
  return tables;
}

}  // namespace

// Writing and reading back

TEST(LibertyWriter, ReadsBackPinsAndTables) {
  CellDescription description = gpiov2_cell();
  std::string text = write_liberty(description);
  Group library = parse_text(text, "written");
  report("written library read back: " + std::to_string(text.size()) + " characters");

  const Group* cell = library.find_child("cell", cell_name);
  ASSERT_NE(cell, nullptr);

  // Check the DM bus holds its three bits
  const Group* bus = cell->find_child("bus", "DM");
  ASSERT_NE(bus, nullptr);
  ASSERT_EQ(bus->children_of("pin").size(), 3u);
  for (const char* bit : {"DM[2]", "DM[1]", "DM[0]"}) EXPECT_NE(bus->find_child("pin", bit), nullptr) << bit;
  EXPECT_EQ(simple(*bus, "direction"), "input");
  EXPECT_EQ(cell->find_child("pin", "DM[2]"), nullptr);

  // Check PAD
  const Group* pad = cell->find_child("pin", "PAD");
  ASSERT_NE(pad, nullptr);
  EXPECT_EQ(cell->children_of("pin").size(), 4u);
  EXPECT_EQ(simple(*pad, "function"), "OUT");
  EXPECT_EQ(simple(*pad, "three_state"), "OE_N");
  EXPECT_EQ(simple(*pad, "is_pad"), "true");
  EXPECT_EQ(simple(*pad, "direction"), "inout");
  EXPECT_DOUBLE_EQ(parse_number(simple(*pad, "capacitance"), "capacitance"), 5.06);
  EXPECT_DOUBLE_EQ(parse_number(simple(*pad, "max_capacitance"), "max_capacitance"), 45);

  // Check the timing group's conditions
  auto timings = pad->children_of("timing");
  ASSERT_EQ(timings.size(), 1u);
  const Group& timing = *timings[0];
  EXPECT_EQ(simple(timing, "related_pin"), "OUT");
  EXPECT_EQ(simple(timing, "when"), "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW");
  EXPECT_EQ(simple(timing, "sdf_cond"), "OE_N==1'b0 & DM[2]==1'b1");

  // Check every table at every point
  const TimingTables& arc = description.pad_timing.front();
  const std::vector<std::pair<std::string, const std::vector<std::vector<double>>*>> tables = {
      {"cell_rise", &arc.cell_rise},
      {"rise_transition", &arc.rise_transition},
      {"cell_fall", &arc.cell_fall},
      {"fall_transition", &arc.fall_transition},
  };
  for (const auto& [type, values] : tables) {
    auto groups = timing.children_of(type);
    ASSERT_EQ(groups.size(), 1u) << type;
    Table table = table_from_group(*groups[0], library);
    EXPECT_EQ(table.index_1, arc.index_1) << type;
    EXPECT_EQ(table.index_2, arc.index_2) << type;
    EXPECT_EQ(table.variable_1, "input_net_transition") << type;
    EXPECT_EQ(table.variable_2, "total_output_net_capacitance") << type;
    ASSERT_EQ(table.values.size(), 2u) << type;
    for (size_t i = 0; i < 2; i++)
      for (size_t j = 0; j < 2; j++) EXPECT_DOUBLE_EQ(table.values[i][j], (*values)[i][j]) << type << i << j;
  }

  // Check supply types
  for (const auto& [name, volts] : description.supplies) {
    const Group* pg_pin = cell->find_child("pg_pin", name);
    ASSERT_NE(pg_pin, nullptr) << name;
    EXPECT_EQ(simple(*pg_pin, "pg_type"), volts > 0 ? "primary_power" : "primary_ground") << name;
    EXPECT_EQ(simple(*pg_pin, "voltage_name"), name);
  }
  report("bus, PAD, timing conditions, 4 tables and " + std::to_string(description.supplies.size()) +
         " supplies read back");
}

TEST(LibertyWriter, ArcWithoutKitPathHasNoSdfCond) {
  CellDescription description = gpiov2_cell();
  description.pad_timing[0].sdf_cond = "";
  Group library = parse_text(write_liberty(description), "written");
  const Group& timing = *library.find_child("cell", cell_name)->find_child("pin", "PAD")->children_of("timing").front();
  EXPECT_EQ(timing.find_simple("sdf_cond"), nullptr);
  EXPECT_EQ(simple(timing, "when"), "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW");
  report("an arc with no kit path is written with its when and no sdf_cond");
}

TEST(LibertyWriter, SecondLineNamesTheDescription) {
  CellDescription description = gpiov2_cell();
  std::string without = write_liberty(description);
  description.description = "pads/sky130_fd_io__top_gpiov2.toml";
  std::string with = write_liberty(description);
  size_t first_end = with.find('\n');
  EXPECT_EQ(with.substr(first_end + 1, with.find('\n', first_end + 1) - first_end - 1),
            "/* Description: pads/sky130_fd_io__top_gpiov2.toml */");

  // nothing else changes
  EXPECT_EQ(with.substr(0, first_end + 1) + with.substr(with.find('\n', first_end + 1) + 1), without);
}

TEST(LibertyWriter, NormalisesSdfCond) {
  EXPECT_EQ(normalise_sdf_cond("  OE_N==1'b0 &  DM[2]==1'b1 "), "OE_N==1'b0 & DM[2]==1'b1");
  EXPECT_EQ(normalise_sdf_cond("OE_N==1'b0\t&\nSLOW==1'b1"), "OE_N==1'b0 & SLOW==1'b1");
  EXPECT_EQ(normalise_sdf_cond("   "), "");
  report("sdf_cond blanks normalised");
}

TEST(LibertyWriter, NoTimingArcThrows) {
  CellDescription description = gpiov2_cell();
  description.pad_timing.clear();
  EXPECT_THROW(write_liberty(description), std::runtime_error);
  report("cell without a timing arc refused");
}

TEST(LibertyWriter, TableNotMatchingIndexThrows) {
  // Give cell_rise a third row, then rise_transition a short row
  CellDescription rows = gpiov2_cell();
  rows.pad_timing[0].cell_rise.push_back({3.0, 5.5});
  EXPECT_THROW(write_liberty(rows), std::runtime_error);

  CellDescription columns = gpiov2_cell();
  columns.pad_timing[0].rise_transition[1] = {0.15};
  EXPECT_THROW(write_liberty(columns), std::runtime_error);
  report("rows and columns off the index refused");
}

TEST(LibertyWriter, EmptyTableThrows) {
  // Empty each of the four tables in turn
  for (const auto& [name, member] : table_members()) {
    CellDescription description = gpiov2_cell();
    (description.pad_timing[0].*member).clear();
    std::string message;
    try {
      write_liberty(description);
    } catch (const std::runtime_error& error) {
      message = error.what();
    }
    report("empty " + name + ": " + message);
    EXPECT_NE(message.find(name + " table is empty"), std::string::npos) << name;
    EXPECT_NE(message.find("PAD<-OUT combinational"), std::string::npos) << name;
  }
}

// Tri-state arcs

TEST(LibertyWriter, TriStateArcsReadBack) {
  CellDescription description = tri_state_cell();
  std::string text = write_liberty(description);
  Group library = parse_text(text, "written");

  // Check each shape has one template
  EXPECT_EQ(count_of(text, "lu_table_template ("), 2u) << text;
  EXPECT_EQ(count_of(text, "lu_table_template (vetrace_delay_2x2)"), 1u) << text;
  EXPECT_EQ(count_of(text, "lu_table_template (vetrace_transition_3)"), 1u) << text;
  const Group* transition_template = library.find_child("lu_table_template", "vetrace_transition_3");
  ASSERT_NE(transition_template, nullptr);
  EXPECT_EQ(simple(*transition_template, "variable_1"), "input_net_transition");
  EXPECT_EQ(simple(*transition_template, "variable_2"), "<absent>");
  report("templates vetrace_delay_2x2 and vetrace_transition_3 declared once each");

  // Check the three arcs in the order given
  const Group* pad = library.find_child("cell", cell_name)->find_child("pin", "PAD");
  ASSERT_NE(pad, nullptr);
  auto timings = pad->children_of("timing");
  ASSERT_EQ(timings.size(), 3u);
  for (size_t k = 0; k < timings.size(); k++) {
    const TimingTables& arc = description.pad_timing[k];
    const Group& timing = *timings[k];
    EXPECT_EQ(simple(timing, "related_pin"), arc.related_pin) << k;
    EXPECT_EQ(simple(timing, "timing_type"), arc.timing_type) << k;
    EXPECT_EQ(simple(timing, "timing_sense"), arc.timing_sense) << k;
    EXPECT_EQ(simple(timing, "when"), arc.when) << k;
    EXPECT_EQ(simple(timing, "sdf_cond"), normalise_sdf_cond(arc.sdf_cond)) << k;

    // Check every table against its template and values
    const std::string shape = arc.index_2.empty() ? "vetrace_transition_3" : "vetrace_delay_2x2";
    const std::vector<std::pair<std::string, const std::vector<std::vector<double>>*>> tables = {
        {"cell_rise", &arc.cell_rise},
        {"rise_transition", &arc.rise_transition},
        {"cell_fall", &arc.cell_fall},
        {"fall_transition", &arc.fall_transition},
    };
    for (const auto& [type, values] : tables) {
      auto groups = timing.children_of(type);
      ASSERT_EQ(groups.size(), 1u) << arc.timing_type << " " << type;
      ASSERT_FALSE(groups[0]->args.empty());
      EXPECT_EQ(groups[0]->args.front(), shape) << arc.timing_type << " " << type;
      Table table = table_from_group(*groups[0], library);
      EXPECT_EQ(table.index_1, arc.index_1) << arc.timing_type << " " << type;
      EXPECT_EQ(table.index_2, arc.index_2) << arc.timing_type << " " << type;
      EXPECT_EQ(table.is_one_dimensional(), arc.index_2.empty()) << arc.timing_type << " " << type;
      EXPECT_EQ(table.values, *values) << arc.timing_type << " " << type;
    }
    report(arc.timing_type + " from " + arc.related_pin + ": 4 tables read back on " + shape);
  }

  // Check the disable arc is written as 1-D
  EXPECT_NE(text.find("values (\"1.31, 1.42, 1.53\");"), std::string::npos) << text;

  // Look up the read-back disable cell_rise between its points and on one
  const Group* disable = timing_of(library, "three_state_disable");
  ASSERT_NE(disable, nullptr);
  Table cell_rise = table_from_group(*disable->children_of("cell_rise").front(), library);
  EXPECT_NEAR(cell_rise.lookup(0.385, 0), 1.365, 1e-9);
  EXPECT_DOUBLE_EQ(cell_rise.lookup(1.5, 0), 1.53);
  report("disable cell_rise read back as 1-D, 1.365 ns halfway between 0.01 and 0.76 ns");
}

TEST(LibertyWriter, TriStateArcsInBothOrders) {
  // Write the OE_N arcs enable first, then disable first, each after and before the data arc
  const std::vector<std::pair<std::string, std::vector<size_t>>> orders = {
      {"data, enable, disable", {0, 1, 2}},
      {"data, disable, enable", {0, 2, 1}},
      {"disable, enable, data", {2, 1, 0}},
  };
  const CellDescription reference = tri_state_cell();
  for (const auto& [label, order] : orders) {
    CellDescription description = reference;
    description.pad_timing.clear();
    for (size_t k : order) description.pad_timing.push_back(reference.pad_timing[k]);
    std::string text = write_liberty(description);
    Group library = parse_text(text, "written");

    // Check each template once whatever the order
    EXPECT_EQ(count_of(text, "lu_table_template ("), 2u) << label;
    EXPECT_EQ(count_of(text, "lu_table_template (vetrace_delay_2x2)"), 1u) << label;
    EXPECT_EQ(count_of(text, "lu_table_template (vetrace_transition_3)"), 1u) << label;

    // Check each arc keeps its own sense and tables
    for (const TimingTables& arc : reference.pad_timing) {
      const Group* timing = timing_of(library, arc.timing_type);
      ASSERT_NE(timing, nullptr) << label << " " << arc.timing_type;
      EXPECT_EQ(simple(*timing, "timing_sense"), arc.timing_sense) << label << " " << arc.timing_type;
      EXPECT_EQ(simple(*timing, "when"), arc.when) << label << " " << arc.timing_type;
      Table cell_rise = table_from_group(*timing->children_of("cell_rise").front(), library);
      Table cell_fall = table_from_group(*timing->children_of("cell_fall").front(), library);
      EXPECT_EQ(cell_rise.values, arc.cell_rise) << label << " " << arc.timing_type;
      EXPECT_EQ(cell_fall.values, arc.cell_fall) << label << " " << arc.timing_type;
    }
    report(label + ": 2 templates, 3 arcs with their own tables");
  }
}

TEST(LibertyWriter, TwoGridsOfOneShapeThrow) {
  // Move one load of the enable arc, keeping its 2x2 shape
  CellDescription loads = tri_state_cell();
  loads.pad_timing[1].index_2 = {0.61, 30};
  std::string message = refusal(loads);
  report("enable grid off the data grid: " + message);
  EXPECT_NE(message.find("vetrace_delay_2x2"), std::string::npos) << message;
  EXPECT_NE(message.find("PAD<-OE_N three_state_enable"), std::string::npos) << message;

  // Add a second 1-D arc of three other transitions
  CellDescription transitions = tri_state_cell();
  TimingTables other = disable_arc();
  other.index_1 = {0.01, 0.5, 1.5};
  transitions.pad_timing.push_back(other);
  message = refusal(transitions);
  report("second 1-D grid of 3 transitions: " + message);
  EXPECT_NE(message.find("vetrace_transition_3"), std::string::npos) << message;

  // Check a 1-D arc on the 2-D arcs' transitions takes a template of its own
  CellDescription shared = tri_state_cell();
  TimingTables disable = disable_arc();
  disable.index_1 = shared.pad_timing[0].index_1;
  for (auto* values : {&disable.cell_rise, &disable.rise_transition, &disable.cell_fall, &disable.fall_transition})
    values->pop_back();
  shared.pad_timing[2] = disable;
  std::string text = write_liberty(shared);
  EXPECT_EQ(count_of(text, "lu_table_template (vetrace_delay_2x2)"), 1u);
  EXPECT_EQ(count_of(text, "lu_table_template (vetrace_transition_2)"), 1u);
  report("1-D arc on the 2-D transitions written with vetrace_transition_2");
}

TEST(LibertyWriter, TwoGridsOfOneShapeThrowInBothOrders) {
  // Give the enable arc other loads, then write it before and after the data arc
  CellDescription reference = tri_state_cell();
  reference.pad_timing[1].index_2 = {0.61, 30};
  const std::vector<std::pair<std::string, std::vector<size_t>>> orders = {
      {"data first", {0, 1, 2}},
      {"enable first", {1, 0, 2}},
  };
  for (const auto& [label, order] : orders) {
    CellDescription description = reference;
    description.pad_timing.clear();
    for (size_t k : order) description.pad_timing.push_back(reference.pad_timing[k]);
    std::string message = refusal(description);
    report(label + ": " + message);
    EXPECT_NE(message.find("vetrace_delay_2x2"), std::string::npos) << label << ": " << message;
    EXPECT_NE(message.find("PAD<-OUT combinational"), std::string::npos) << label << ": " << message;
    EXPECT_NE(message.find("PAD<-OE_N three_state_enable"), std::string::npos) << label << ": " << message;
  }
}

TEST(LibertyWriter, GarbledEnableTableThrows) {
  // Drop one value from the enable cell_fall, leaving a row of 1 on a 2x2 grid
  CellDescription description = tri_state_cell();
  description.pad_timing[1].cell_fall[0].pop_back();
  std::string message = refusal(description);
  report("enable cell_fall row of 1 value: " + message);
  EXPECT_NE(message.find("cell_fall row 1 has 1 values, but index_2 has 2"), std::string::npos) << message;
  EXPECT_NE(message.find("PAD<-OE_N three_state_enable"), std::string::npos) << message;
}

TEST(LibertyWriter, OneDimensionalRowNotSingleThrows) {
  // Give the disable cell_fall a second value in its middle row
  CellDescription wide = tri_state_cell();
  wide.pad_timing[2].cell_fall[1] = {1.02, 1.08};
  std::string message = refusal(wide);
  report("1-D row of 2 values: " + message);
  EXPECT_NE(message.find("cell_fall row 2 has 2 values"), std::string::npos) << message;
  EXPECT_NE(message.find("PAD<-OE_N three_state_disable"), std::string::npos) << message;

  // Leave a row of the disable fall_transition empty
  CellDescription bare = tri_state_cell();
  bare.pad_timing[2].fall_transition[0].clear();
  message = refusal(bare);
  report("1-D row of no value: " + message);
  EXPECT_NE(message.find("fall_transition row 1 has 0 values"), std::string::npos) << message;
}

TEST(LibertyWriter, OneDimensionalRowsNotMatchingIndexThrows) {
  // Drop the last row of the disable rise_transition
  CellDescription description = tri_state_cell();
  description.pad_timing[2].rise_transition.pop_back();
  std::string message = refusal(description);
  report("1-D table of 2 rows for 3 transitions: " + message);
  EXPECT_NE(message.find("rise_transition has 2 rows, index_1 has 3"), std::string::npos) << message;
}

TEST(LibertyWriter, DisableArcEmptyTableThrows) {
  // Empty each of the disable arc's four tables in turn
  for (const auto& [name, member] : table_members()) {
    CellDescription description = tri_state_cell();
    (description.pad_timing[2].*member).clear();
    std::string message = refusal(description);
    report("empty disable " + name + ": " + message);
    EXPECT_NE(message.find(name + " table is empty"), std::string::npos) << name;
    EXPECT_NE(message.find("PAD<-OE_N three_state_disable"), std::string::npos) << name;
  }
}

TEST(LibertyWriter, TransitionNotAboveZeroThrows) {
  // Zero one disable transition, then make one enable transition negative
  CellDescription zero = tri_state_cell();
  zero.pad_timing[2].fall_transition[2][0] = 0;
  std::string message = refusal(zero);
  report("disable fall_transition of 0: " + message);
  EXPECT_NE(message.find("fall_transition row 3 holds 0"), std::string::npos) << message;
  EXPECT_NE(message.find("PAD<-OE_N three_state_disable"), std::string::npos) << message;

  CellDescription negative = tri_state_cell();
  negative.pad_timing[1].rise_transition[0][1] = -0.2;
  message = refusal(negative);
  report("enable rise_transition of -0.2: " + message);
  EXPECT_NE(message.find("rise_transition row 1 holds -0.2"), std::string::npos) << message;
}

// OpenSTA

TEST(LibertyWriter, OpenStaReadsWithoutWarnings) {
  // Read the library and list its cell, so an empty read shows
  std::string output;
  int status = read_in_sta(gpiov2_cell(), "read",
                           "puts \"cells: [llength [get_lib_cells */" + cell_name + "]]\"\n", output);

  ASSERT_EQ(status, 0) << "sta is needed on PATH: " << output;
  EXPECT_EQ(output.find("Warning"), std::string::npos) << output;
  EXPECT_EQ(output.find("Error"), std::string::npos) << output;
  EXPECT_NE(output.find("cells: 1"), std::string::npos) << output;
}

TEST(LibertyWriter, OutAndOeNCapacitanceReadBackInOpenSta) {
  // Give OUT and OE_N unequal capacitances, SLOW none
  CellDescription description = gpiov2_cell();
  for (auto& pin : description.pins) {
    if (pin.name == "OUT") pin.capacitance = 0.0122183;
    if (pin.name == "OE_N") pin.capacitance = 0.00960511;
  }

  // Print each pin's capacitance as OpenSTA reads it
  std::string output;
  int status = read_in_sta(description, "capacitance",
                           "foreach name {OUT OE_N PAD SLOW} {\n"
                           "  set pin [get_lib_pins */" + cell_name + "/$name]\n"
                           "  puts \"capacitance $name [get_property $pin capacitance]\"\n"
                           "}\n",
                           output);

  ASSERT_EQ(status, 0) << "sta is needed on PATH: " << output;
  EXPECT_EQ(output.find("Warning"), std::string::npos) << output;
  EXPECT_NE(output.find("capacitance OUT 0.012218"), std::string::npos) << output;
  EXPECT_NE(output.find("capacitance OE_N 0.009605"), std::string::npos) << output;
  EXPECT_NE(output.find("capacitance PAD 5.06"), std::string::npos) << output;
  EXPECT_NE(output.find("capacitance SLOW 0"), std::string::npos) << output;
}

TEST(LibertyWriter, TriStateArcsReportedInOpenSta) {
  // Time the cell in a one-instance design, OE_N at the middle transition of the disable arc
  std::string output;
  int status = read_in_sta(tri_state_cell(), "tri_state",
                           "read_verilog " VETRACE_TEST_DIR "/cases/tri_state_top.v\n"
                           "link_design tri_state_top\n"
                           "set_input_transition 0.76 [get_ports oe_n]\n"
                           "report_edges -from pad_cell/OUT -to pad_cell/PAD\n"
                           "report_edges -from pad_cell/OE_N -to pad_cell/PAD\n"
                           "report_dcalc -from pad_cell/OE_N -to pad_cell/PAD\n",
                           output);

  ASSERT_EQ(status, 0) << "sta is needed on PATH: " << output;
  EXPECT_EQ(output.find("Warning"), std::string::npos) << output;
  EXPECT_EQ(output.find("Error"), std::string::npos) << output;

  // Check the data arc and both tri-state arcs exist
  EXPECT_NE(output.find("OUT -> PAD driver combinational"), std::string::npos) << output;
  EXPECT_NE(output.find("OE_N -> PAD driver tristate enable"), std::string::npos) << output;
  EXPECT_NE(output.find("OE_N -> PAD driver tristate disable"), std::string::npos) << output;

  // Check the enable delays at 0.76 ns and PAD's own 5.06 pF, Z1 from cell_rise and Z0 from cell_fall
  EXPECT_NE(output.find("v -> Z1 3.58:3.58"), std::string::npos) << output;
  EXPECT_NE(output.find("v -> Z0 3.65:3.65"), std::string::npos) << output;

  // Check the disable delays at 0.76 ns, 0Z from cell_rise and 1Z from cell_fall
  EXPECT_NE(output.find("^ -> 0Z 1.42:1.42"), std::string::npos) << output;
  EXPECT_NE(output.find("^ -> 1Z 1.02:1.02"), std::string::npos) << output;

  // Check the disable transitions in the delay calculation of each edge
  for (const auto& [edge, slew] : {std::pair<std::string, std::string>{"OE_N ^ -> PAD 0Z", "Slew = 1.72"},
                                   std::pair<std::string, std::string>{"OE_N ^ -> PAD 1Z", "Slew = 1.75"}}) {
    size_t at = output.find(edge);
    ASSERT_NE(at, std::string::npos) << edge << "\n" << output;
    size_t next = output.find("Slew = ", at);
    ASSERT_NE(next, std::string::npos) << edge;
    EXPECT_EQ(output.compare(next, slew.size(), slew), 0) << edge << "\n" << output.substr(at, next - at + 20);
  }
  report("OpenSTA reads the enable and disable arcs, Z1 3.58 ns, Z0 3.65 ns, 0Z 1.42 ns and 1Z 1.02 ns, disable slews "
         "1.72 and 1.75 ns");
}

TEST(LibertyContents, RowsOfPinsBusAndTables) {
  report("contents of the tri-state cell, a bus of three bits and a 1-D disable arc");
  std::string contents = vetrace::liberty::write_contents(tri_state_cell());

  // Check the bus, its bits, PAD and the table sizes, 0 for the index_2 that the 1-D arc lacks
  for (const std::string& row : std::vector<std::string>{"library\tvetrace_test_tt_tt_025C_1v80_3v30\n", "cell\t" + cell_name + "\n",
        "pg_pin\t" + cell_name + "\tVSSIO\tprimary_ground\n", "bus\t" + cell_name + "\tDM\tinput\t3\n",
        "bus_bit\t" + cell_name + "\tDM\tDM[0]\tinput\n", "pin\t" + cell_name + "\tOUT\tinput\n",
        "pin\t" + cell_name + "\tPAD\tinout\n",
        "table\t" + cell_name + "\tPAD\tOUT\tcombinational\t!OE_N & " + mode_terms + "\tcell_rise\t2\t2\n",
        "\tthree_state_disable\t"}) {
    EXPECT_NE(contents.find(row), std::string::npos) << row << "\n" << contents;
  }
  EXPECT_EQ(contents.find("pin\t" + cell_name + "\tDM[0]"), std::string::npos) << "a bus bit is no plain pin";
  size_t disable = contents.find("three_state_disable\t");
  ASSERT_NE(disable, std::string::npos);
  size_t table = contents.find("\ntable\t", disable);
  ASSERT_NE(table, std::string::npos);
  std::string disable_row = contents.substr(table + 1, contents.find('\n', table + 1) - table - 1);
  EXPECT_EQ(disable_row.substr(disable_row.size() - 4), "\t3\t0") << disable_row;
}

TEST(LibertyContents, PathBesideTheLibrary) {
  report("the contents file of build/lib/CORNER/PAD.lib, and a name that is not .lib refused");
  EXPECT_EQ(vetrace::liberty::contents_path_of("build/lib/tt/pad.lib"), "build/lib/tt/pad.contents.tsv");
  EXPECT_THROW(vetrace::liberty::contents_path_of("build/lib/tt/pad.txt"), std::runtime_error);
  EXPECT_THROW(vetrace::liberty::contents_path_of(".lib"), std::runtime_error);
}
