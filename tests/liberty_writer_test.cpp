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

std::string simple(const Group& group, const std::string& name) {
  const std::string* value = group.find_simple(name);
  return value ? *value : "<absent>";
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
  using Values = std::vector<std::vector<double>>;
  const std::vector<std::pair<std::string, Values TimingTables::*>> tables = {
      {"cell_rise", &TimingTables::cell_rise},
      {"rise_transition", &TimingTables::rise_transition},
      {"cell_fall", &TimingTables::cell_fall},
      {"fall_transition", &TimingTables::fall_transition},
  };
  for (const auto& [name, member] : tables) {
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
