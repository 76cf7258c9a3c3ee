// Verilog parser tests
#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <chrono>
#include <cstdint>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "verilog/expression.h"
#include "verilog/model.h"
#include "verilog/path_model.h"
#include "verilog/per_state.h"
#include "verilog/reader.h"
#include "commands/specify.h"
#include "verilog_test_support.h"

namespace fs = std::filesystem;
using vetrace::verilog::Arc;
using vetrace::verilog::Choice;
using vetrace::verilog::Connection;
using vetrace::verilog::DelayValue;
using vetrace::verilog::Design;
using vetrace::verilog::Direction;
using vetrace::verilog::DistributedDelay;
using vetrace::verilog::Edge;
using vetrace::verilog::Expression;
using vetrace::verilog::Finding;
using vetrace::verilog::Module;
using vetrace::verilog::ParseError;
using vetrace::verilog::Path;
using vetrace::verilog::PathKind;
using vetrace::verilog::PathModel;
using vetrace::verilog::PathTerm;
using vetrace::verilog::Port;
using vetrace::verilog::ReadOptions;
using vetrace::verilog::SixDelays;
using vetrace::verilog::StateRow;
using vetrace::verilog::StateTable;
using vetrace::verilog::TimingCheck;
using vetrace::verilog::TimingEvent;
using vetrace::verilog::expand_paths;
using vetrace::verilog::format;
using vetrace::verilog::per_state_delays;
using vetrace::verilog::read_files;
using vetrace::verilog::run_specify;
using vetrace::verilog::state_text;
using vetrace::verilog::structural_findings;
using vetrace::verilog::transition_count;
using vetrace::verilog::transition_names;

using vetrace::verilog::testing::row_at;
using vetrace::verilog::testing::table_of;

using vetrace::verilog::testing::TemporaryFolder;

namespace {

void report(const std::string& message) { std::cout << "[parser] " << message << std::endl; }

std::string case_path(const std::string& name) { return std::string(VETRACE_TEST_DIR) + "/cases/verilog/" + name; }

std::string fixture_path(const std::string& name) {
  return std::string(VETRACE_TEST_DIR) + "/fixtures/verilog/" + name;
}

// Reads files in order and prints every error
Design read_paths(const std::vector<std::string>& paths, const ReadOptions& options = {}) {
  for (const std::string& path : paths) report("reading " + fs::path(path).filename().string());
  Design design = read_files(paths, options);
  for (const ParseError& error : design.errors)
    report("  error at " + fs::path(error.location.file).filename().string() + ":" +
           std::to_string(error.location.line) + ":" + std::to_string(error.location.column) + ": " + error.message);
  return design;
}

Design read_case(const std::string& name, const ReadOptions& options = {}) {
  return read_paths({case_path(name)}, options);
}

Design read_fixture(const std::string& name) { return read_paths({fixture_path(name)}); }

std::string error_list(const Design& design) {
  std::string text;
  for (const ParseError& error : design.errors) text += "\n  " + error.location.text() + ": " + error.message;
  return text;
}

void expect_clean(const Design& design) { EXPECT_TRUE(design.errors.empty()) << error_list(design); }

// First error of a design, at the given place and naming the given words
void expect_error_at(const Design& design, const std::string& file, int line, int column, const std::string& words) {
  ASSERT_FALSE(design.errors.empty()) << "no error where one was expected";
  const ParseError& first = design.errors.front();
  EXPECT_EQ(first.location.file, file);
  EXPECT_EQ(first.location.line, line);
  EXPECT_EQ(first.location.column, column);
  EXPECT_NE(first.message.find(words), std::string::npos) << "message: " << first.message;
  report("  first error at line " + std::to_string(first.location.line) + " column " +
         std::to_string(first.location.column) + " as expected");
}

// Lookups that throw, so a missing module, port, arc, table or row fails the test
const Module& module_of(const Design& design, const std::string& name) {
  const Module* found = design.module(name);
  if (!found) throw std::runtime_error("no module " + name + error_list(design));
  return *found;
}

const Port& port_of(const Module& module, const std::string& name) {
  const Port* found = module.port(name);
  if (!found) throw std::runtime_error("module " + module.name + " has no port " + name);
  return *found;
}

const Arc& arc_of(const PathModel& model, const std::string& source, const std::string& destination) {
  for (const Arc& arc : model.arcs)
    if (arc.source == source && arc.destination == destination) return arc;
  throw std::runtime_error("no arc from " + source + " to " + destination);
}


// Findings of the path model and of the structural rules together, as vetrace specify reports them
std::vector<Finding> all_findings(const Module& module) {
  PathModel model = expand_paths(module);
  std::vector<Finding> findings = model.findings;
  std::vector<Finding> more = structural_findings(module, model);
  findings.insert(findings.end(), more.begin(), more.end());
  for (const Finding& finding : findings)
    report("  finding " + finding.rule + " at line " + std::to_string(finding.location.line) + ": " + finding.message);
  return findings;
}

// Delay value checks
void expect_value(const DelayValue& value, double number) {
  EXPECT_TRUE(value.constant);
  EXPECT_FALSE(value.triple);
  EXPECT_DOUBLE_EQ(value.min_value, number);
  EXPECT_DOUBLE_EQ(value.typ_value, number);
  EXPECT_DOUBLE_EQ(value.max_value, number);
}

void expect_triple(const DelayValue& value, double minimum, double typical, double maximum) {
  EXPECT_TRUE(value.constant);
  EXPECT_TRUE(value.triple);
  EXPECT_DOUBLE_EQ(value.min_value, minimum);
  EXPECT_DOUBLE_EQ(value.typ_value, typical);
  EXPECT_DOUBLE_EQ(value.max_value, maximum);
}

void expect_values(const std::vector<DelayValue>& values, const std::vector<double>& numbers) {
  ASSERT_EQ(values.size(), numbers.size());
  for (std::size_t index = 0; index < numbers.size(); index++) {
    SCOPED_TRACE("value " + std::to_string(index + 1));
    expect_value(values[index], numbers[index]);
  }
}

// Typical delay of each slot 01, 10, 0Z, Z1, 1Z, Z0, with min and max equal to it
void expect_six(const SixDelays& six, const std::array<double, transition_count>& typicals) {
  for (int slot = 0; slot < transition_count; slot++) {
    SCOPED_TRACE(std::string("slot ") + transition_names[slot]);
    EXPECT_DOUBLE_EQ(six[slot].minimum, typicals[slot]);
    EXPECT_DOUBLE_EQ(six[slot].typical, typicals[slot]);
    EXPECT_DOUBLE_EQ(six[slot].maximum, typicals[slot]);
  }
}

void expect_rise_fall(const SixDelays& six, double rise, double fall) {
  expect_six(six, {rise, fall, rise, rise, fall, fall});
}

void expect_port(const Module& module, const std::string& name, Direction direction, int width) {
  SCOPED_TRACE("port " + name);
  const Port& port = port_of(module, name);
  EXPECT_EQ(port.direction, direction);
  EXPECT_EQ(port.width(), width);
  EXPECT_EQ(port.has_range, width > 1);
}

void expect_range(const Port& port, int msb, int lsb) {
  SCOPED_TRACE("port " + port.name);
  EXPECT_TRUE(port.has_range);
  EXPECT_EQ(port.msb, msb);
  EXPECT_EQ(port.lsb, lsb);
}

std::vector<std::string> names_of(const std::vector<PathTerm>& terms) {
  std::vector<std::string> names;
  for (const PathTerm& term : terms) names.push_back(term.text());
  return names;
}

void expect_event(const TimingEvent& event, Edge edge, const std::string& terminal) {
  EXPECT_TRUE(event.present);
  EXPECT_EQ(event.edge, edge);
  EXPECT_EQ(event.terminal.text(), terminal);
}

void report_row(const StateTable& table, const StateRow& row) {
  std::string choice = row.choice == Choice::Path ? "path" : row.choice == Choice::Ifnone ? "ifnone" : "none";
  report("  " + state_text(table, row) + ": " + choice + " rise " + std::to_string(row.delays[0].typical) +
         " fall " + std::to_string(row.delays[1].typical) + " from line " + std::to_string(row.lines[0]));
}

// Expects the same delay and source line in every slot of a row
void expect_row(const StateTable& table, const StateRow& row, Choice choice, double delay, int line) {
  report_row(table, row);
  EXPECT_EQ(row.choice, choice);
  for (int slot = 0; slot < transition_count; slot++) {
    SCOPED_TRACE(std::string("slot ") + transition_names[slot]);
    EXPECT_DOUBLE_EQ(row.delays[slot].typical, delay);
    if (line) {
      EXPECT_EQ(row.lines[slot], line);
    }
  }
}

std::vector<std::string> lines_of_file(const fs::path& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot read " + path.filename().string());
  std::vector<std::string> lines;
  for (std::string line; std::getline(file, line);) lines.push_back(line);
  return lines;
}

std::vector<std::string> split(const std::string& text, char separator) {
  std::vector<std::string> fields;
  std::stringstream stream(text);
  for (std::string field; std::getline(stream, field, separator);) fields.push_back(field);
  return fields;
}

// Words of the first printed line whose first word is the given one
std::vector<std::string> printed_row(const std::string& printed, const std::string& first_word) {
  std::istringstream lines(printed);
  for (std::string line; std::getline(lines, line);) {
    std::istringstream words(line);
    std::vector<std::string> row;
    for (std::string word; words >> word;) row.push_back(word);
    if (!row.empty() && row.front() == first_word) return row;
  }
  throw std::runtime_error("no printed line begins with " + first_word);
}

}  // namespace

// Ports

TEST(VerilogParser, AnsiPortList) {
  Design design = read_case("parse_ports_ansi.v");
  expect_clean(design);
  const Module& module = module_of(design, "parse_ports_ansi");

  // Check the module's place and the port order
  report("checking the ports of parse_ports_ansi");
  EXPECT_EQ(module.location.file, case_path("parse_ports_ansi.v"));
  EXPECT_EQ(module.location.line, 2);
  EXPECT_EQ(module.location.column, 8);
  ASSERT_EQ(module.ports.size(), 6u);
  std::vector<std::string> order;
  for (const Port& port : module.ports) order.push_back(port.name);
  EXPECT_EQ(order, (std::vector<std::string>{"DM", "OE_N", "SLOW", "HLD", "y", "PAD"}));

  // Check directions, widths and ranges
  expect_port(module, "DM", Direction::Input, 3);
  expect_range(port_of(module, "DM"), 2, 0);
  EXPECT_EQ(port_of(module, "DM").location.line, 2);
  EXPECT_EQ(port_of(module, "DM").location.column, 38);
  expect_port(module, "OE_N", Direction::Input, 1);
  expect_port(module, "SLOW", Direction::Input, 2);
  expect_port(module, "HLD", Direction::Input, 2);
  expect_range(port_of(module, "HLD"), 1, 0);
  expect_port(module, "y", Direction::Output, 4);
  expect_range(port_of(module, "y"), 0, 3);
  expect_port(module, "PAD", Direction::Inout, 1);
  EXPECT_FALSE(module.has_specify());
}

TEST(VerilogParser, NonAnsiPortList) {
  Design design = read_case("parse_ports_non_ansi.v");
  expect_clean(design);
  const Module& module = module_of(design, "parse_ports_non_ansi");

  // Check that the header, not the declarations, gives the order
  report("checking the ports of parse_ports_non_ansi");
  ASSERT_EQ(module.ports.size(), 4u);
  std::vector<std::string> order;
  for (const Port& port : module.ports) order.push_back(port.name);
  EXPECT_EQ(order, (std::vector<std::string>{"y", "DM", "OE_N", "PAD"}));

  expect_port(module, "y", Direction::Output, 4);
  expect_range(port_of(module, "y"), 3, 0);
  expect_port(module, "DM", Direction::Input, 3);
  expect_range(port_of(module, "DM"), 2, 0);
  EXPECT_EQ(port_of(module, "DM").location.line, 4);
  EXPECT_EQ(port_of(module, "DM").location.column, 15);
  expect_port(module, "OE_N", Direction::Input, 1);
  expect_port(module, "PAD", Direction::Inout, 1);
}

// Distributed delays

TEST(VerilogParser, GateAssignAndNetDelays) {
  Design design = read_case("parse_gate_delays.v");
  expect_clean(design);
  const Module& module = module_of(design, "parse_gate_delays");
  ASSERT_EQ(module.distributed_delays.size(), 6u);
  const std::vector<DistributedDelay>& delays = module.distributed_delays;

  report("and #2 g (y, a, b)");
  EXPECT_EQ(delays[0].kind, DistributedDelay::Kind::Gate);
  EXPECT_EQ(delays[0].primitive, "and");
  EXPECT_EQ(delays[0].instance, "g");
  EXPECT_EQ(delays[0].outputs, (std::vector<std::string>{"y"}));
  EXPECT_TRUE(delays[0].constant);
  expect_values(delays[0].values, {2});
  EXPECT_EQ(delays[0].location.line, 3);
  EXPECT_EQ(delays[0].location.column, 10);

  report("bufif1 (strong1, pull0) #slow_delay d (PAD, x, en), not constant");
  EXPECT_EQ(delays[1].kind, DistributedDelay::Kind::Gate);
  EXPECT_EQ(delays[1].primitive, "bufif1");
  EXPECT_EQ(delays[1].instance, "d");
  EXPECT_EQ(delays[1].outputs, (std::vector<std::string>{"PAD"}));
  EXPECT_FALSE(delays[1].constant);
  ASSERT_EQ(delays[1].values.size(), 1u);
  EXPECT_FALSE(delays[1].values[0].constant);
  ASSERT_NE(delays[1].values[0].typical, nullptr);
  EXPECT_EQ(delays[1].values[0].typical->kind, Expression::Kind::Identifier);
  EXPECT_EQ(delays[1].values[0].typical->text, "slow_delay");

  report("or #(1, 2) h (z, a, b)");
  EXPECT_EQ(delays[2].primitive, "or");
  EXPECT_EQ(delays[2].instance, "h");
  EXPECT_EQ(delays[2].outputs, (std::vector<std::string>{"z"}));
  EXPECT_TRUE(delays[2].constant);
  expect_values(delays[2].values, {1, 2});

  report("not #(4:5:6) (n, a) without an instance name");
  EXPECT_EQ(delays[3].primitive, "not");
  EXPECT_EQ(delays[3].instance, "");
  EXPECT_EQ(delays[3].outputs, (std::vector<std::string>{"n"}));
  ASSERT_EQ(delays[3].values.size(), 1u);
  expect_triple(delays[3].values[0], 4, 5, 6);
  EXPECT_EQ(delays[3].location.column, 16);

  report("assign #3 v = a");
  EXPECT_EQ(delays[4].kind, DistributedDelay::Kind::Assign);
  EXPECT_EQ(delays[4].primitive, "");
  EXPECT_EQ(delays[4].outputs, (std::vector<std::string>{"v"}));
  EXPECT_TRUE(delays[4].constant);
  expect_values(delays[4].values, {3});
  EXPECT_EQ(delays[4].location.line, 7);
  EXPECT_EQ(delays[4].location.column, 3);

  report("wire #100 e = a & b");
  EXPECT_EQ(delays[5].kind, DistributedDelay::Kind::Net);
  EXPECT_EQ(delays[5].outputs, (std::vector<std::string>{"e"}));
  EXPECT_TRUE(delays[5].constant);
  expect_values(delays[5].values, {100});
  EXPECT_EQ(delays[5].location.line, 8);
  EXPECT_EQ(delays[5].location.column, 13);
  EXPECT_EQ(module.nets.count("e"), 1u);
}

// Specify block contents

TEST(VerilogParser, Specparams) {
  Design design = read_case("parse_specparams.v");
  expect_clean(design);
  const Module& module = module_of(design, "parse_specparams");
  ASSERT_EQ(module.specparams.size(), 5u);

  report("tSingle = 4, tTriple = 1:2:3, tDerived = tSingle * 2 + 1");
  EXPECT_EQ(module.specparams[0].name, "tSingle");
  expect_values(module.specparams[0].values, {4});
  EXPECT_EQ(module.specparams[0].location.line, 4);
  EXPECT_EQ(module.specparams[0].location.column, 15);
  EXPECT_EQ(module.specparams[1].name, "tTriple");
  ASSERT_EQ(module.specparams[1].values.size(), 1u);
  expect_triple(module.specparams[1].values[0], 1, 2, 3);
  EXPECT_EQ(module.specparams[2].name, "tDerived");
  expect_values(module.specparams[2].values, {9});

  report("tScaled = tTriple + 10 per corner, tHalf = 2.5 in the same statement");
  EXPECT_EQ(module.specparams[3].name, "tScaled");
  ASSERT_EQ(module.specparams[3].values.size(), 1u);
  EXPECT_TRUE(module.specparams[3].values[0].constant);
  EXPECT_DOUBLE_EQ(module.specparams[3].values[0].min_value, 11);
  EXPECT_DOUBLE_EQ(module.specparams[3].values[0].typ_value, 12);
  EXPECT_DOUBLE_EQ(module.specparams[3].values[0].max_value, 13);
  EXPECT_EQ(module.specparams[4].name, "tHalf");
  expect_values(module.specparams[4].values, {2.5});

  report("path a => y takes tDerived");
  ASSERT_EQ(module.paths.size(), 1u);
  expect_values(module.paths[0].values, {9});
}

TEST(VerilogParser, FullPathsWithLists) {
  Design design = read_case("parse_full_paths.v");
  expect_clean(design);
  const Module& module = module_of(design, "parse_full_paths");
  ASSERT_EQ(module.paths.size(), 2u);

  report("(a, b, c *> y, z) = 6");
  const Path& listed = module.paths[0];
  EXPECT_EQ(listed.kind, PathKind::Simple);
  EXPECT_EQ(listed.connection, Connection::Full);
  EXPECT_EQ(names_of(listed.sources), (std::vector<std::string>{"a", "b", "c"}));
  EXPECT_EQ(names_of(listed.destinations), (std::vector<std::string>{"y", "z"}));
  EXPECT_EQ(listed.edge, Edge::None);
  expect_values(listed.values, {6});
  EXPECT_EQ(listed.location.line, 4);
  EXPECT_EQ(listed.location.column, 5);

  // Expand to every source and destination pair
  report("expanding to 7 arcs");
  PathModel model = expand_paths(module);
  ASSERT_EQ(model.arcs.size(), 7u);
  std::vector<std::pair<std::string, std::string>> pairs;
  for (const Arc& arc : model.arcs) pairs.emplace_back(arc.source, arc.destination);
  EXPECT_EQ(pairs, (std::vector<std::pair<std::string, std::string>>{
                       {"a", "y"}, {"a", "z"}, {"b", "y"}, {"b", "z"}, {"c", "y"}, {"c", "z"}, {"a", "z"}}));
  EXPECT_DOUBLE_EQ(model.arcs[5].delays[0].typical, 6);
  EXPECT_DOUBLE_EQ(model.arcs[6].delays[0].typical, 7);
  EXPECT_EQ(model.arcs[6].path_index, 1u);
  EXPECT_TRUE(model.findings.empty());
}

TEST(VerilogParser, ParallelPaths) {
  Design design = read_case("parse_parallel_paths.v");
  expect_clean(design);
  const Module& module = module_of(design, "parse_parallel_paths");
  ASSERT_EQ(module.paths.size(), 2u);

  report("(a => y) = 2 and (bus => q) = 3");
  EXPECT_EQ(module.paths[0].connection, Connection::Parallel);
  EXPECT_EQ(names_of(module.paths[0].sources), (std::vector<std::string>{"a"}));
  EXPECT_EQ(names_of(module.paths[0].destinations), (std::vector<std::string>{"y"}));
  expect_values(module.paths[0].values, {2});
  EXPECT_EQ(module.paths[1].connection, Connection::Parallel);
  EXPECT_EQ(names_of(module.paths[1].sources), (std::vector<std::string>{"bus"}));
  EXPECT_EQ(names_of(module.paths[1].destinations), (std::vector<std::string>{"q"}));
  expect_values(module.paths[1].values, {3});

  // Join bit k to bit k only
  report("expanding bus => q bit by bit");
  PathModel model = expand_paths(module);
  ASSERT_EQ(model.arcs.size(), 5u);
  for (int bit = 3; bit >= 0; bit--) {
    const Arc& arc = model.arcs[static_cast<std::size_t>(4 - bit)];
    EXPECT_EQ(arc.source, "bus[" + std::to_string(bit) + "]");
    EXPECT_EQ(arc.destination, "q[" + std::to_string(bit) + "]");
    EXPECT_DOUBLE_EQ(arc.delays[0].typical, 3);
  }
  EXPECT_TRUE(model.findings.empty());
}

TEST(VerilogParser, BitAndPartSelects) {
  Design design = read_case("parse_selects.v");
  expect_clean(design);
  const Module& module = module_of(design, "parse_selects");
  ASSERT_EQ(module.paths.size(), 3u);

  report("DM[2] => y");
  const PathTerm& bit = module.paths[0].sources.at(0);
  EXPECT_EQ(bit.name, "DM");
  EXPECT_TRUE(bit.has_select);
  EXPECT_EQ(bit.msb, 2);
  EXPECT_EQ(bit.lsb, 2);
  EXPECT_EQ(bit.text(), "DM[2]");

  report("data[7:4] => q");
  const PathTerm& part = module.paths[1].sources.at(0);
  EXPECT_EQ(part.name, "data");
  EXPECT_TRUE(part.has_select);
  EXPECT_EQ(part.msb, 7);
  EXPECT_EQ(part.lsb, 4);
  EXPECT_EQ(part.text(), "data[7:4]");
  EXPECT_FALSE(module.paths[1].destinations.at(0).has_select);

  report("data[0] *> q[3:2]");
  const PathTerm& destination = module.paths[2].destinations.at(0);
  EXPECT_EQ(destination.text(), "q[3:2]");
  EXPECT_EQ(module.paths[2].sources.at(0).text(), "data[0]");

  // Expand the selected bits only
  report("expanding to 7 arcs");
  PathModel model = expand_paths(module);
  std::vector<std::pair<std::string, std::string>> pairs;
  for (const Arc& arc : model.arcs) pairs.emplace_back(arc.source, arc.destination);
  EXPECT_EQ(pairs, (std::vector<std::pair<std::string, std::string>>{{"DM[2]", "y"},
                                                                      {"data[7]", "q[3]"},
                                                                      {"data[6]", "q[2]"},
                                                                      {"data[5]", "q[1]"},
                                                                      {"data[4]", "q[0]"},
                                                                      {"data[0]", "q[3]"},
                                                                      {"data[0]", "q[2]"}}));
  EXPECT_TRUE(model.findings.empty());
}

TEST(VerilogParser, EdgePathsWithDataSource) {
  Design design = read_case("parse_edge_paths.v");
  expect_clean(design);
  const Module& module = module_of(design, "parse_edge_paths");
  ASSERT_EQ(module.paths.size(), 4u);

  report("(posedge clk => (q : d)) = 5");
  const Path& plain = module.paths[0];
  EXPECT_EQ(plain.edge, Edge::Posedge);
  EXPECT_EQ(names_of(plain.sources), (std::vector<std::string>{"clk"}));
  EXPECT_EQ(names_of(plain.destinations), (std::vector<std::string>{"q"}));
  EXPECT_EQ(plain.connection, Connection::Parallel);
  EXPECT_EQ(plain.polarity, 0);
  ASSERT_NE(plain.data_source, nullptr);
  EXPECT_EQ(format(*plain.data_source), "d");
  expect_values(plain.values, {5});

  report("(posedge clk => (q +: d)) = 6");
  const Path& positive = module.paths[1];
  EXPECT_EQ(positive.edge, Edge::Posedge);
  EXPECT_EQ(positive.polarity, '+');
  ASSERT_NE(positive.data_source, nullptr);
  EXPECT_EQ(format(*positive.data_source), "d");
  expect_values(positive.values, {6});

  report("(negedge clk => (qn -: d)) = 7");
  const Path& negative = module.paths[2];
  EXPECT_EQ(negative.edge, Edge::Negedge);
  EXPECT_EQ(negative.polarity, '-');
  EXPECT_EQ(names_of(negative.destinations), (std::vector<std::string>{"qn"}));
  ASSERT_NE(negative.data_source, nullptr);
  EXPECT_EQ(format(*negative.data_source), "d");
  expect_values(negative.values, {7});

  report("(negedge rst *> q) = 8 without a data source");
  const Path& reset = module.paths[3];
  EXPECT_EQ(reset.edge, Edge::Negedge);
  EXPECT_EQ(reset.connection, Connection::Full);
  EXPECT_EQ(reset.data_source, nullptr);
  expect_values(reset.values, {8});

  // Keep the edge on each arc
  PathModel model = expand_paths(module);
  ASSERT_EQ(model.arcs.size(), 4u);
  EXPECT_EQ(model.arcs[0].edge, Edge::Posedge);
  EXPECT_EQ(model.arcs[2].edge, Edge::Negedge);
  EXPECT_EQ(model.arcs[3].source, "rst");
}

TEST(VerilogParser, ConditionsAndIfnone) {
  Design design = read_case("parse_conditions.v");
  expect_clean(design);
  const Module& module = module_of(design, "parse_conditions");
  ASSERT_EQ(module.paths.size(), 3u);

  report("if (a & !b) (c => y) = 3");
  EXPECT_EQ(module.paths[0].kind, PathKind::Conditional);
  ASSERT_NE(module.paths[0].condition, nullptr);
  EXPECT_EQ(format(*module.paths[0].condition), "a & !b");
  EXPECT_EQ(module.paths[0].location.line, 4);
  EXPECT_EQ(module.paths[0].location.column, 5);
  expect_values(module.paths[0].values, {3});

  report("if (s == 2'b10) (c => y) = 4");
  EXPECT_EQ(module.paths[1].kind, PathKind::Conditional);
  ASSERT_NE(module.paths[1].condition, nullptr);
  EXPECT_EQ(format(*module.paths[1].condition), "s == 2'b10");
  expect_values(module.paths[1].values, {4});

  report("ifnone (c => y) = 9");
  EXPECT_EQ(module.paths[2].kind, PathKind::Ifnone);
  EXPECT_EQ(module.paths[2].condition, nullptr);
  EXPECT_EQ(names_of(module.paths[2].sources), (std::vector<std::string>{"c"}));
  expect_values(module.paths[2].values, {9});
}

TEST(VerilogParser, OneToTwelveDelayValues) {
  Design design = read_case("parse_delay_counts.v");
  expect_clean(design);
  const Module& module = module_of(design, "parse_delay_counts");
  ASSERT_EQ(module.paths.size(), 8u);
  PathModel model = expand_paths(module);

  report("one value");
  expect_values(module.paths[0].values, {1});
  expect_six(arc_of(model, "a", "y1").delays, {1, 1, 1, 1, 1, 1});

  report("two values as rise and fall");
  expect_values(module.paths[1].values, {2, 3});
  expect_six(arc_of(model, "a", "y2").delays, {2, 3, 2, 2, 3, 3});

  report("three values as rise, fall and turn-off");
  expect_values(module.paths[2].values, {4, 5, 6});
  expect_six(arc_of(model, "a", "y3").delays, {4, 5, 6, 4, 6, 5});

  report("six values as given");
  expect_values(module.paths[3].values, {11, 12, 13, 14, 15, 16});
  expect_six(arc_of(model, "a", "y6").delays, {11, 12, 13, 14, 15, 16});

  report("twelve values, the first six used");
  expect_values(module.paths[4].values, {31, 32, 33, 34, 35, 36, 37, 38, 39, 40, 41, 42});
  expect_six(arc_of(model, "a", "y12").delays, {31, 32, 33, 34, 35, 36});

  report("one min:typ:max triple");
  ASSERT_EQ(module.paths[5].values.size(), 1u);
  expect_triple(module.paths[5].values[0], 7, 8, 9);
  for (const auto& slot : arc_of(model, "a", "t1").delays) {
    EXPECT_DOUBLE_EQ(slot.minimum, 7);
    EXPECT_DOUBLE_EQ(slot.typical, 8);
    EXPECT_DOUBLE_EQ(slot.maximum, 9);
  }

  report("two triples as rise and fall");
  ASSERT_EQ(module.paths[6].values.size(), 2u);
  expect_triple(module.paths[6].values[0], 1, 2, 3);
  expect_triple(module.paths[6].values[1], 4, 5, 6);
  const SixDelays& triples = arc_of(model, "a", "t2").delays;
  for (int slot : {0, 2, 3}) {
    EXPECT_DOUBLE_EQ(triples[slot].minimum, 1);
    EXPECT_DOUBLE_EQ(triples[slot].typical, 2);
    EXPECT_DOUBLE_EQ(triples[slot].maximum, 3);
  }
  for (int slot : {1, 4, 5}) {
    EXPECT_DOUBLE_EQ(triples[slot].minimum, 4);
    EXPECT_DOUBLE_EQ(triples[slot].typical, 5);
    EXPECT_DOUBLE_EQ(triples[slot].maximum, 6);
  }

  report("specparam names tRise and tFall");
  ASSERT_EQ(module.paths[7].values.size(), 2u);
  expect_values(module.paths[7].values, {21, 22});
  ASSERT_NE(module.paths[7].values[0].typical, nullptr);
  EXPECT_EQ(module.paths[7].values[0].typical->text, "tRise");
  expect_rise_fall(arc_of(model, "a", "n2").delays, 21, 22);
}

TEST(VerilogParser, TimingChecks) {
  Design design = read_case("parse_checks.v");
  expect_clean(design);
  const Module& module = module_of(design, "parse_checks");
  ASSERT_EQ(module.checks.size(), 6u);
  const std::vector<TimingCheck>& checks = module.checks;

  report("$setup(d, posedge clk, tSU) with the data event first");
  EXPECT_EQ(checks[0].kind, "$setup");
  EXPECT_EQ(checks[0].location.line, 7);
  EXPECT_EQ(checks[0].location.column, 5);
  expect_event(checks[0].reference(), Edge::Posedge, "clk");
  expect_event(checks[0].data(), Edge::None, "d");
  ASSERT_EQ(checks[0].limits.size(), 1u);
  expect_values(checks[0].limits, {2});
  EXPECT_EQ(checks[0].limits[0].typical->text, "tSU");
  EXPECT_EQ(checks[0].notifier, "");

  report("$hold(posedge clk, d, 1) with the reference event first");
  EXPECT_EQ(checks[1].kind, "$hold");
  expect_event(checks[1].reference(), Edge::Posedge, "clk");
  expect_event(checks[1].data(), Edge::None, "d");
  expect_values(checks[1].limits, {1});

  report("$setuphold with a condition, notifier, timestamp and timecheck conditions and delayed signals");
  const TimingCheck& setuphold = checks[2];
  EXPECT_EQ(setuphold.kind, "$setuphold");
  expect_event(setuphold.reference(), Edge::Posedge, "clk");
  EXPECT_EQ(setuphold.reference().condition, nullptr);
  expect_event(setuphold.data(), Edge::None, "d");
  ASSERT_NE(setuphold.data().condition, nullptr);
  EXPECT_EQ(format(*setuphold.data().condition), "en");
  expect_values(setuphold.limits, {3, 4});
  EXPECT_EQ(setuphold.notifier, "notifier");
  ASSERT_NE(setuphold.timestamp_condition, nullptr);
  EXPECT_EQ(format(*setuphold.timestamp_condition), "rst");
  ASSERT_NE(setuphold.timecheck_condition, nullptr);
  EXPECT_EQ(format(*setuphold.timecheck_condition), "!clr");
  EXPECT_EQ(setuphold.delayed_reference, "dclk");
  EXPECT_EQ(setuphold.delayed_data, "dd");

  report("$width(negedge clk, 5, 1) with a threshold");
  EXPECT_EQ(checks[3].kind, "$width");
  expect_event(checks[3].reference(), Edge::Negedge, "clk");
  EXPECT_FALSE(checks[3].data().present);
  expect_values(checks[3].limits, {5, 1});

  report("$period(posedge clk, 9:10:11)");
  EXPECT_EQ(checks[4].kind, "$period");
  expect_event(checks[4].reference(), Edge::Posedge, "clk");
  EXPECT_FALSE(checks[4].data().present);
  ASSERT_EQ(checks[4].limits.size(), 1u);
  expect_triple(checks[4].limits[0], 9, 10, 11);

  report("$recovery(posedge rst, posedge clk, 6)");
  EXPECT_EQ(checks[5].kind, "$recovery");
  expect_event(checks[5].reference(), Edge::Posedge, "rst");
  expect_event(checks[5].data(), Edge::Posedge, "clk");
  expect_values(checks[5].limits, {6});
}

// Directives and repeated modules

TEST(VerilogParser, TimescaleAndCelldefine) {
  Design design = read_case("parse_directives.v");
  expect_clean(design);

  report("`celldefine and `timescale 1ns / 10ps reach parse_directives_cell");
  const Module& cell = module_of(design, "parse_directives_cell");
  EXPECT_TRUE(cell.celldefine);
  EXPECT_EQ(cell.timescale, "1ns/10ps");

  report("`endcelldefine ends the cell, the timescale stays in force");
  const Module& plain = module_of(design, "parse_directives_plain");
  EXPECT_FALSE(plain.celldefine);
  EXPECT_EQ(plain.timescale, "1ns/10ps");

  report("a module without directives has neither");
  const Module& bare = module_of(read_case("parse_full_paths.v"), "parse_full_paths");
  EXPECT_FALSE(bare.celldefine);
  EXPECT_EQ(bare.timescale, "");
}

TEST(VerilogParser, ModuleReadTwice) {
  ReadOptions options;
  options.defines["USE_POWER_PINS"] = "";
  std::string file = case_path("parse_twice.v");
  report("reading parse_twice.v twice with USE_POWER_PINS defined");
  Design design = read_paths({file, file}, options);

  // Keep the first and name both places
  ASSERT_EQ(design.modules.size(), 1u);
  const Module& module = module_of(design, "parse_twice");
  ASSERT_EQ(module.ports.size(), 3u);
  EXPECT_EQ(module.ports[0].name, "VDD");
  ASSERT_EQ(design.errors.size(), 1u) << error_list(design);
  expect_error_at(design, file, 2, 8, "parse_twice is defined twice");
  EXPECT_NE(design.errors[0].message.find("first at " + file + ":2:8"), std::string::npos) << design.errors[0].message;
}

TEST(VerilogParser, ModuleInTwoFiles) {
  std::string first = case_path("parse_twice.v");
  std::string second = case_path("parse_twice_again.v");

  report("reading two files that both define parse_twice under USE_POWER_PINS");
  ReadOptions options;
  options.defines["USE_POWER_PINS"] = "";
  Design design = read_paths({first, second}, options);
  ASSERT_EQ(design.errors.size(), 1u) << error_list(design);
  expect_error_at(design, second, 4, 8, "parse_twice is defined twice");
  EXPECT_NE(design.errors[0].message.find("first at " + first + ":2:8"), std::string::npos) << design.errors[0].message;

  report("without USE_POWER_PINS the second file defines nothing");
  Design plain = read_paths({first, second});
  expect_clean(plain);
  EXPECT_EQ(module_of(plain, "parse_twice").ports.size(), 2u);
}

// Errors

TEST(VerilogParser, GarbledFile) {
  std::string file = case_path("parse_garbled.v");
  Design design = read_paths({file});
  expect_error_at(design, file, 4, 14, "unexpected number");
  EXPECT_EQ(design.module("parse_garbled"), nullptr);
}

TEST(VerilogParser, TruncatedFile) {
  // The end of the file lies one column past the last character of line 4
  std::string file = case_path("parse_truncated.v");
  Design design = read_paths({file});
  expect_error_at(design, file, 4, 18, "end of file");
  EXPECT_TRUE(design.modules.empty());
}

TEST(VerilogParser, UndeclaredSpecparam) {
  std::string file = case_path("parse_undeclared_specparam.v");
  Design design = read_paths({file});
  expect_error_at(design, file, 5, 24, "tFal");
}

TEST(VerilogParser, UnsupportedNochange) {
  std::string file = case_path("parse_nochange.v");
  Design design = read_paths({file});
  expect_error_at(design, file, 4, 5, "$nochange is not supported");
}

TEST(VerilogParser, ParallelPathWithSourceList) {
  std::string file = case_path("parse_parallel_list.v");
  Design design = read_paths({file});
  expect_error_at(design, file, 4, 5, "parallel path");
}

TEST(VerilogParser, FourDelayValues) {
  std::string file = case_path("parse_four_values.v");
  Design design = read_paths({file});
  expect_error_at(design, file, 4, 5, "4 delay values");
}

TEST(VerilogParser, PathToNetThatIsNotPort) {
  std::string file = case_path("parse_not_a_port.v");
  Design design = read_paths({file});
  expect_error_at(design, file, 6, 11, "w in a path is not a port");
}

TEST(VerilogParser, MissingFile) {
  // A file that cannot be opened has no line or column, given as 0
  std::string file = case_path("parse_absent.v");
  ASSERT_FALSE(fs::exists(file)) << "parse_absent.v must not exist";
  Design design = read_paths({file});
  expect_error_at(design, file, 0, 0, "cannot read");
  EXPECT_TRUE(design.modules.empty());
}

// Per-state delay

TEST(VerilogParser, LeastOfTrueConditions) {
  struct Case {
    std::string module;
    double s_delay;
    int s_line;
    double t_delay;
    int t_line;
  };

  // Both orders of declaration and both orders of value
  std::vector<Case> cases = {
      {"parse_least_s_first_s_small", 4, 4, 7, 5},
      {"parse_least_s_first_s_large", 7, 11, 4, 12},
      {"parse_least_t_first_s_small", 4, 19, 7, 18},
      {"parse_least_t_first_s_large", 7, 26, 4, 25},
  };
  Design design = read_case("parse_least_of_true.v");
  expect_clean(design);
  for (const Case& item : cases) {
    SCOPED_TRACE(item.module);
    report(item.module);
    const Module& module = module_of(design, item.module);
    PathModel model = expand_paths(module);
    std::vector<StateTable> tables = per_state_delays(module, model);
    ASSERT_EQ(tables.size(), 1u);
    const StateTable& table = table_of(tables, "a", "y");
    ASSERT_EQ(table.rows.size(), 4u);

    // Take the least when both hold
    double least = std::min(item.s_delay, item.t_delay);
    int least_line = item.s_delay < item.t_delay ? item.s_line : item.t_line;
    expect_row(table, row_at(table, {{"s", 1}, {"t", 0}}), Choice::Path, item.s_delay, item.s_line);
    expect_row(table, row_at(table, {{"s", 0}, {"t", 1}}), Choice::Path, item.t_delay, item.t_line);
    const StateRow& both = row_at(table, {{"s", 1}, {"t", 1}});
    expect_row(table, both, Choice::Path, least, least_line);
    EXPECT_EQ(both.true_arcs.size(), 2u);
    EXPECT_EQ(row_at(table, {{"s", 0}, {"t", 0}}).choice, Choice::None);
  }
}

TEST(VerilogParser, LeastOfTrueConditionsPerTransition) {
  Design design = read_case("parse_least_of_true.v");
  expect_clean(design);
  const Module& module = module_of(design, "parse_least_crossed");
  PathModel model = expand_paths(module);
  std::vector<StateTable> tables = per_state_delays(module, model);
  const StateTable& table = table_of(tables, "a", "y");

  // Rise from if (s), fall from if (t)
  report("if (s) = (4, 9) and if (t) = (7, 3) both true");
  const StateRow& both = row_at(table, {{"s", 1}, {"t", 1}});
  report_row(table, both);
  EXPECT_EQ(both.choice, Choice::Path);
  expect_rise_fall(both.delays, 4, 3);
  for (int slot : {0, 2, 3}) EXPECT_EQ(both.lines[slot], 32);
  for (int slot : {1, 4, 5}) EXPECT_EQ(both.lines[slot], 33);
}

TEST(VerilogParser, IfnoneOnlyWhenNoConditionHolds) {
  Design design = read_case("parse_ifnone_choice.v");
  expect_clean(design);
  const Module& module = module_of(design, "parse_ifnone_choice");
  PathModel model = expand_paths(module);
  std::vector<StateTable> tables = per_state_delays(module, model);
  const StateTable& table = table_of(tables, "a", "y");
  ASSERT_EQ(table.rows.size(), 4u);

  // The ifnone delay 1 is the least, yet applies only with s and t both 0
  report("ifnone (a => y) = 1 beside if (s) = 2 and if (t) = 3");
  expect_row(table, row_at(table, {{"s", 0}, {"t", 0}}), Choice::Ifnone, 1, 6);
  expect_row(table, row_at(table, {{"s", 1}, {"t", 0}}), Choice::Path, 2, 4);
  expect_row(table, row_at(table, {{"s", 0}, {"t", 1}}), Choice::Path, 3, 5);
  expect_row(table, row_at(table, {{"s", 1}, {"t", 1}}), Choice::Path, 2, 4);
  EXPECT_TRUE(all_findings(module).empty());
}

TEST(VerilogParser, VectorConditionTakesLeastSignificantBit) {
  Design design = read_case("parse_vector_condition.v");
  expect_clean(design);
  const Module& module = module_of(design, "parse_vector_condition");
  PathModel model = expand_paths(module);
  std::vector<StateTable> tables = per_state_delays(module, model);
  const StateTable& table = table_of(tables, "a", "y");
  ASSERT_EQ(table.rows.size(), 4u);

  // Apply the path where s[0] is 1, as Icarus does, and the ifnone path elsewhere
  report("if (s) (a => y) = 4 beside ifnone (a => y) = 9, s two bits wide");
  expect_row(table, row_at(table, {{"s[1]", 0}, {"s[0]", 0}}), Choice::Ifnone, 9, 5);
  expect_row(table, row_at(table, {{"s[1]", 0}, {"s[0]", 1}}), Choice::Path, 4, 4);
  expect_row(table, row_at(table, {{"s[1]", 1}, {"s[0]", 0}}), Choice::Ifnone, 9, 5);
  expect_row(table, row_at(table, {{"s[1]", 1}, {"s[0]", 1}}), Choice::Path, 4, 4);
  EXPECT_TRUE(all_findings(module).empty());
}

TEST(VerilogParser, TwentyConditionInputs) {
  Design design = read_case("parse_inputs_20.v");
  expect_clean(design);
  const Module& module = module_of(design, "parse_inputs_20");
  PathModel model = expand_paths(module);

  report("building the table of 2^20 states");
  auto start = std::chrono::steady_clock::now();
  std::vector<StateTable> tables = per_state_delays(module, model);
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  report("  built in " + std::to_string(seconds) + " s");
  ASSERT_EQ(tables.size(), 1u);
  const StateTable& table = tables[0];
  ASSERT_EQ(table.inputs.size(), 20u);
  ASSERT_EQ(table.rows.size(), std::size_t{1} << 20);

  // Only the state with every input at 1 takes the path
  std::size_t paths = 0;
  std::size_t ifnones = 0;
  for (const StateRow& row : table.rows) {
    if (row.choice == Choice::Path) {
      paths++;
      EXPECT_EQ(row.state, (std::uint64_t{1} << 20) - 1);
      EXPECT_DOUBLE_EQ(row.delays[0].typical, 2);
    } else if (row.choice == Choice::Ifnone) {
      ifnones++;
      EXPECT_DOUBLE_EQ(row.delays[0].typical, 5);
    }
  }
  report("  " + std::to_string(paths) + " path state, " + std::to_string(ifnones) + " ifnone states");
  EXPECT_EQ(paths, 1u);
  EXPECT_EQ(ifnones, (std::size_t{1} << 20) - 1);
}

TEST(VerilogParser, TwentyOneConditionInputs) {
  std::string file = case_path("parse_inputs_21.v");
  Design design = read_paths({file});
  expect_clean(design);
  const Module& module = module_of(design, "parse_inputs_21");
  PathModel model = expand_paths(module);

  report("refusing a table of 21 inputs");
  bool refused = false;
  try {
    per_state_delays(module, model);
  } catch (const ParseError& error) {
    refused = true;
    report("  " + error.message);
    EXPECT_EQ(error.location.file, file);
    EXPECT_EQ(error.location.line, 2);
    EXPECT_EQ(error.location.column, 8);
    EXPECT_NE(error.message.find("21 condition inputs"), std::string::npos);
    EXPECT_NE(error.message.find("more than the 20"), std::string::npos);
  }
  EXPECT_TRUE(refused) << "per_state_delays took 21 condition inputs";
}

// Structural rules

TEST(VerilogParser, ParallelWidthFinding) {
  Design design = read_case("parse_parallel_width.v");
  expect_clean(design);

  report("(a => y) from 2 bits to 3 bits");
  const Module& faulty = module_of(design, "parse_parallel_width");
  std::vector<Finding> findings = all_findings(faulty);
  ASSERT_EQ(findings.size(), 1u);
  EXPECT_EQ(findings[0].rule, "parallel_width");
  EXPECT_EQ(findings[0].module, "parse_parallel_width");
  EXPECT_EQ(findings[0].location.line, 4);
  EXPECT_TRUE(expand_paths(faulty).arcs.empty());

  report("(a => y) from 2 bits to 2 bits stays silent");
  const Module& fixed = module_of(design, "parse_parallel_width_fixed");
  EXPECT_TRUE(all_findings(fixed).empty());
  EXPECT_EQ(expand_paths(fixed).arcs.size(), 2u);
}

TEST(VerilogParser, NeverTrueFinding) {
  Design design = read_case("parse_never_true.v");
  expect_clean(design);

  report("if (a & !a)");
  std::vector<Finding> findings = all_findings(module_of(design, "parse_never_true"));
  ASSERT_EQ(findings.size(), 1u);
  EXPECT_EQ(findings[0].rule, "never_true");
  EXPECT_EQ(findings[0].location.line, 4);
  EXPECT_NE(findings[0].message.find("a & !a"), std::string::npos) << findings[0].message;

  report("if (a & !c) stays silent");
  EXPECT_TRUE(all_findings(module_of(design, "parse_never_true_fixed")).empty());
}

TEST(VerilogParser, VectorNeverTrueFinding) {
  Design design = read_case("parse_vector_never_true.v");
  expect_clean(design);

  report("if (s & 2'b10), whose least significant bit is always 0");
  std::vector<Finding> findings = all_findings(module_of(design, "parse_vector_never_true"));
  ASSERT_EQ(findings.size(), 1u);
  EXPECT_EQ(findings[0].rule, "never_true");
  EXPECT_EQ(findings[0].location.line, 4);
  EXPECT_NE(findings[0].message.find("s & 2'b10"), std::string::npos) << findings[0].message;
  EXPECT_NE(findings[0].message.find("all 4 states"), std::string::npos) << findings[0].message;

  report("if (s & 2'b01) stays silent");
  EXPECT_TRUE(all_findings(module_of(design, "parse_vector_never_true_fixed")).empty());
}

TEST(VerilogParser, IfnoneUnconditionalFinding) {
  Design design = read_case("parse_ifnone_unconditional.v");
  expect_clean(design);

  report("ifnone (a => y) beside (a => y)");
  std::vector<Finding> findings = all_findings(module_of(design, "parse_ifnone_unconditional"));
  ASSERT_EQ(findings.size(), 1u);
  EXPECT_EQ(findings[0].rule, "ifnone_unconditional");
  EXPECT_EQ(findings[0].location.line, 5);

  report("ifnone (a => y) beside if (s) (a => y) stays silent");
  EXPECT_TRUE(all_findings(module_of(design, "parse_ifnone_unconditional_fixed")).empty());
}

// Tutorial examples

TEST(VerilogTutorial, ExampleModule) {
  Design design = read_fixture("tutorial_example_module.v");
  expect_clean(design);
  const Module& module = module_of(design, "example_module");
  PathModel model = expand_paths(module);
  ASSERT_EQ(model.arcs.size(), 2u);

  report("a => out and b => out rise 5, fall 3");
  expect_rise_fall(arc_of(model, "a", "out").delays, 5, 3);
  expect_rise_fall(arc_of(model, "b", "out").delays, 5, 3);
  EXPECT_TRUE(all_findings(module).empty());
}

TEST(VerilogTutorial, FullAndParallelConnections) {
  Design design = read_fixture("tutorial_full_parallel.v");
  expect_clean(design);
  const Module& module = module_of(design, "tutorial_full_parallel");
  PathModel model = expand_paths(module);
  ASSERT_EQ(model.arcs.size(), 3u);

  report("c and a to z 5, b to y 10");
  expect_six(arc_of(model, "c", "z").delays, {5, 5, 5, 5, 5, 5});
  expect_six(arc_of(model, "a", "z").delays, {5, 5, 5, 5, 5, 5});
  expect_six(arc_of(model, "b", "y").delays, {10, 10, 10, 10, 10, 10});
  ASSERT_EQ(module.paths.size(), 2u);
  EXPECT_EQ(module.paths[0].connection, Connection::Full);
  EXPECT_EQ(module.paths[1].connection, Connection::Parallel);
}

TEST(VerilogTutorial, EdgeSensitivePath) {
  Design design = read_fixture("tutorial_edge_path.v");
  expect_clean(design);
  const Module& module = module_of(design, "tutorial_edge_path");
  ASSERT_EQ(module.paths.size(), 1u);

  report("posedge clk to data_out with data data_in, 5");
  const Path& path = module.paths[0];
  EXPECT_EQ(path.edge, Edge::Posedge);
  ASSERT_NE(path.data_source, nullptr);
  EXPECT_EQ(format(*path.data_source), "data_in");
  PathModel model = expand_paths(module);
  const Arc& arc = arc_of(model, "clk", "data_out");
  EXPECT_EQ(arc.edge, Edge::Posedge);
  expect_six(arc.delays, {5, 5, 5, 5, 5, 5});
}

TEST(VerilogTutorial, StateDependentWithIfnone) {
  Design design = read_fixture("tutorial_state_dependent.v");
  expect_clean(design);
  const Module& module = module_of(design, "tutorial_state_dependent");
  PathModel model = expand_paths(module);
  std::vector<StateTable> tables = per_state_delays(module, model);
  const StateTable& table = table_of(tables, "enable", "data_out");
  ASSERT_EQ(table.rows.size(), 4u);

  report("10 while a is 1 and reset is 1");
  expect_row(table, row_at(table, {{"a", 1}, {"reset", 1}}), Choice::Path, 10, 0);

  report("5 while reset is 0, also with a at 1");
  expect_row(table, row_at(table, {{"a", 0}, {"reset", 0}}), Choice::Path, 5, 0);
  expect_row(table, row_at(table, {{"a", 1}, {"reset", 0}}), Choice::Path, 5, 0);

  report("quick check: 15 by ifnone with a at 0 and reset at 1");
  expect_row(table, row_at(table, {{"a", 0}, {"reset", 1}}), Choice::Ifnone, 15, 0);
  EXPECT_TRUE(all_findings(module).empty());
}

TEST(VerilogTutorial, DffCell) {
  Design design = read_fixture("tutorial_dff_cell.v");
  expect_clean(design);
  const Module& module = module_of(design, "dff_cell");

  report("clock to q 3");
  PathModel model = expand_paths(module);
  const Arc& arc = arc_of(model, "clk", "q");
  EXPECT_EQ(arc.edge, Edge::Posedge);
  expect_six(arc.delays, {3, 3, 3, 3, 3, 3});
  ASSERT_EQ(module.paths.size(), 1u);
  ASSERT_NE(module.paths[0].data_source, nullptr);
  EXPECT_EQ(format(*module.paths[0].data_source), "d");

  report("$setup limit 2, data d, reference posedge clk");
  ASSERT_EQ(module.checks.size(), 2u);
  EXPECT_EQ(module.checks[0].kind, "$setup");
  expect_values(module.checks[0].limits, {2});
  expect_event(module.checks[0].data(), Edge::None, "d");
  expect_event(module.checks[0].reference(), Edge::Posedge, "clk");

  report("$hold limit 1");
  EXPECT_EQ(module.checks[1].kind, "$hold");
  expect_values(module.checks[1].limits, {1});
  expect_event(module.checks[1].reference(), Edge::Posedge, "clk");
  expect_event(module.checks[1].data(), Edge::None, "d");
}

TEST(VerilogTutorial, Mux2Cell) {
  Design design = read_fixture("tutorial_mux2_cell.v");
  expect_clean(design);
  const Module& module = module_of(design, "mux2_cell");
  PathModel model = expand_paths(module);
  ASSERT_EQ(model.arcs.size(), 3u);

  report("a and b to y rise 2, fall 3");
  expect_rise_fall(arc_of(model, "a", "y").delays, 2, 3);
  expect_rise_fall(arc_of(model, "b", "y").delays, 2, 3);

  report("sel to y 4");
  expect_six(arc_of(model, "sel", "y").delays, {4, 4, 4, 4, 4, 4});
}

TEST(VerilogTutorial, QuickCheckUnequalWidths) {
  Design design = read_case("parse_quick_check_width.v");
  expect_clean(design);

  report("(sel => y) from 4 bits to 8 bits");
  const Module& parallel = module_of(design, "parse_quick_check_parallel");
  std::vector<Finding> findings = all_findings(parallel);
  ASSERT_EQ(findings.size(), 1u);
  EXPECT_EQ(findings[0].rule, "parallel_width");
  EXPECT_TRUE(expand_paths(parallel).arcs.empty());

  report("(sel *> y) gives 32 arcs");
  const Module& full = module_of(design, "parse_quick_check_full");
  EXPECT_TRUE(all_findings(full).empty());
  PathModel model = expand_paths(full);
  ASSERT_EQ(model.arcs.size(), 32u);
  for (int source = 3; source >= 0; source--)
    for (int destination = 7; destination >= 0; destination--)
      expect_six(arc_of(model, "sel[" + std::to_string(source) + "]", "y[" + std::to_string(destination) + "]").delays,
                 {2, 2, 2, 2, 2, 2});
}

// vetrace specify

TEST(SpecifyCommand, WritesSixTables) {
  TemporaryFolder temporary;
  fs::path output = temporary.path() / "specify";
  std::ostringstream out;
  std::ostringstream errors;

  report("running vetrace specify on parse_command_good.v");
  int status = run_specify({case_path("parse_command_good.v"), "--output", output.string()}, out, errors);
  std::cout << out.str() << errors.str();
  ASSERT_EQ(status, 0);

  // Check the printed counts
  report("checking the printed counts");
  std::vector<std::string> row = printed_row(out.str(), "parse_command_good");
  EXPECT_EQ(row, (std::vector<std::string>{"parse_command_good", "4", "7", "2", "0"}));
  EXPECT_NE(out.str().find("4 paths, 7 arcs, 2 timing checks, 0 structural findings"), std::string::npos);

  // Check each table's header and row count
  std::map<std::string, std::size_t> lines = {{"modules.csv", 2}, {"paths.csv", 5},  {"arcs.csv", 8},
                                              {"checks.csv", 3},  {"states.csv", 8}, {"findings.csv", 1}};
  for (const auto& [name, count] : lines) {
    report("checking " + name);
    ASSERT_TRUE(fs::exists(output / name)) << name << " not written";
    std::vector<std::string> content = lines_of_file(output / name);
    EXPECT_EQ(content.size(), count) << name;
    ASSERT_FALSE(content.empty());
    EXPECT_EQ(split(content[0], ',').at(0), "module") << name;
  }

  // Check the module row
  std::vector<std::string> module_row = split(lines_of_file(output / "modules.csv").at(1), ',');
  ASSERT_EQ(module_row.size(), 11u);
  EXPECT_EQ(module_row[0], "parse_command_good");
  EXPECT_EQ(module_row[2], "2");
  EXPECT_EQ(std::vector<std::string>(module_row.begin() + 4, module_row.end()),
            (std::vector<std::string>{"4", "7", "2", "1", "0", "6", "0"}));
}

TEST(SpecifyCommand, GarbledFileWritesNothing) {
  TemporaryFolder temporary;
  fs::path output = temporary.path() / "specify";
  std::ostringstream out;
  std::ostringstream errors;

  report("running vetrace specify on parse_garbled.v");
  int status = run_specify({case_path("parse_garbled.v"), "--output", output.string()}, out, errors);
  std::cout << errors.str();
  EXPECT_EQ(status, 2);
  EXPECT_FALSE(fs::exists(output)) << "the output folder was created";
  EXPECT_NE(errors.str().find("parse_garbled.v:4:14"), std::string::npos);
}

TEST(SpecifyCommand, MissingFileWritesNothing) {
  TemporaryFolder temporary;
  fs::path output = temporary.path() / "specify";
  std::ostringstream out;
  std::ostringstream errors;

  report("running vetrace specify on parse_absent.v");
  int status = run_specify({case_path("parse_absent.v"), "--output", output.string()}, out, errors);
  std::cout << errors.str();
  EXPECT_EQ(status, 2);
  EXPECT_FALSE(fs::exists(output)) << "the output folder was created";
  EXPECT_NE(errors.str().find("parse_absent.v"), std::string::npos);
}

TEST(SpecifyCommand, RepeatTakesOneOrMore) {
  TemporaryFolder temporary;
  for (const auto& [count, expected] : {std::pair<std::string, int>{"0", 2}, {"1", 0}, {"3", 0}, {"x", 2}}) {
    std::ostringstream out;
    std::ostringstream errors;
    fs::path output = temporary.path() / ("repeat" + count);
    report("running vetrace specify --repeat " + count);
    int status =
        run_specify({case_path("parse_command_good.v"), "--repeat", count, "--output", output.string()}, out, errors);
    EXPECT_EQ(status, expected) << count;
    EXPECT_EQ(fs::exists(output), expected == 0) << count;
    if (count == "3") {
      EXPECT_NE(out.str().find("median of 3 reads"), std::string::npos);
    }
  }
}
