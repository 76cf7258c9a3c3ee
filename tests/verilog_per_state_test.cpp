// Path model and per-state delay tests
#include <gtest/gtest.h>

#include <chrono>
#include <cstdint>
#include <iostream>
#include <map>
#include <memory>
#include <optional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "verilog/expression.h"
#include "verilog/path_model.h"
#include "verilog/per_state.h"
#include "verilog_test_support.h"

using vetrace::verilog::Arc;
using vetrace::verilog::Choice;
using vetrace::verilog::Connection;
using vetrace::verilog::DelayValue;
using vetrace::verilog::Direction;
using vetrace::verilog::Edge;
using vetrace::verilog::Expression;
using vetrace::verilog::ExpressionPointer;
using vetrace::verilog::Finding;
using vetrace::verilog::Location;
using vetrace::verilog::Module;
using vetrace::verilog::ParseError;
using vetrace::verilog::Path;
using vetrace::verilog::PathKind;
using vetrace::verilog::PathModel;
using vetrace::verilog::PathTerm;
using vetrace::verilog::Port;
using vetrace::verilog::SixDelays;
using vetrace::verilog::StateRow;
using vetrace::verilog::StateTable;
using vetrace::verilog::expand_paths;
using vetrace::verilog::expand_six;
using vetrace::verilog::format;
using vetrace::verilog::maximum_condition_inputs;
using vetrace::verilog::per_state_delays;
using vetrace::verilog::state_text;
using vetrace::verilog::structural_findings;
using vetrace::verilog::transition_count;
using vetrace::verilog::transition_names;

using namespace vetrace::verilog::testing;

namespace {


void report(const std::string& message) { std::cout << "[per-state] " << message << std::endl; }

Location at(int line) { return {"test.v", line, 5}; }

// Delay builders, constant as the parser leaves them once resolved
DelayValue delay(double minimum, double typical, double maximum) {
  DelayValue value;
  value.typical = std::make_shared<Expression>();
  value.triple = minimum != typical || typical != maximum;
  value.constant = true;
  value.min_value = minimum;
  value.typ_value = typical;
  value.max_value = maximum;
  return value;
}

DelayValue delay(double value) { return delay(value, value, value); }

std::vector<DelayValue> delays(const std::vector<double>& typicals) {
  std::vector<DelayValue> values;
  for (double typical : typicals) values.push_back(delay(typical - 0.25, typical, typical + 0.5));
  return values;
}

// Module builders
Port port(const std::string& port_name, Direction direction) {
  Port result;
  result.name = port_name;
  result.direction = direction;
  return result;
}

Port bus(const std::string& port_name, Direction direction, int msb, int lsb) {
  Port result = port(port_name, direction);
  result.has_range = true;
  result.msb = msb;
  result.lsb = lsb;
  return result;
}

PathTerm term(const std::string& term_name) {
  PathTerm result;
  result.name = term_name;
  return result;
}

PathTerm term(const std::string& term_name, int msb, int lsb) {
  PathTerm result = term(term_name);
  result.has_select = true;
  result.msb = msb;
  result.lsb = lsb;
  return result;
}

Path path(int line, PathKind kind, ExpressionPointer condition, PathTerm source, PathTerm destination,
          std::vector<DelayValue> values, Connection connection = Connection::Parallel) {
  Path result;
  result.location = at(line);
  result.kind = kind;
  result.condition = std::move(condition);
  result.sources = {std::move(source)};
  result.destinations = {std::move(destination)};
  result.connection = connection;
  result.values = std::move(values);
  return result;
}

Path conditional(int line, ExpressionPointer condition, const std::string& source, const std::string& destination,
                 std::vector<DelayValue> values) {
  return path(line, PathKind::Conditional, std::move(condition), term(source), term(destination), std::move(values));
}

Path simple(int line, const std::string& source, const std::string& destination, std::vector<DelayValue> values) {
  return path(line, PathKind::Simple, nullptr, term(source), term(destination), std::move(values));
}

Path ifnone(int line, const std::string& source, const std::string& destination, std::vector<DelayValue> values) {
  return path(line, PathKind::Ifnone, nullptr, term(source), term(destination), std::move(values));
}

Module module_with(const std::string& module_name, std::vector<Port> ports, std::vector<Path> paths) {
  Module module;
  module.name = module_name;
  module.location = at(1);
  module.ports = std::move(ports);
  module.paths = std::move(paths);
  module.specify_blocks.push_back(at(2));
  return module;
}

std::string choice_text(Choice choice) {
  switch (choice) {
    case Choice::Path: return "path";
    case Choice::Ifnone: return "ifnone";
    case Choice::None: return "none";
  }
  return "?";
}

void report_row(const StateTable& table, const StateRow& row) {
  report("  " + state_text(table, row) + ": " + choice_text(row.choice) + " " + std::to_string(row.delays[0].typical) +
         " from line " + std::to_string(row.lines[0]));
}

void expect_all(const StateRow& row, double minimum, double typical, double maximum, int line) {
  for (int transition = 0; transition < transition_count; transition++) {
    SCOPED_TRACE(transition_names[transition]);
    EXPECT_DOUBLE_EQ(row.delays[transition].minimum, minimum);
    EXPECT_DOUBLE_EQ(row.delays[transition].typical, typical);
    EXPECT_DOUBLE_EQ(row.delays[transition].maximum, maximum);
    EXPECT_EQ(row.lines[transition], line);
  }
}

const std::vector<Port> scalar_ports = {port("a", Direction::Input), port("b", Direction::Input),
                                        port("X", Direction::Input), port("Y", Direction::Output)};

TEST(VerilogPerState, ExpandsOneToTwelveValues) {
  report("expand_six of 1, 2, 3, 6 and 12 values");
  struct Case {
    std::vector<double> given;
    std::vector<double> slots;
  };

  // Slots 01, 10, 0Z, Z1, 1Z, Z0
  std::vector<Case> cases = {
      {{1}, {1, 1, 1, 1, 1, 1}},
      {{1, 2}, {1, 2, 1, 1, 2, 2}},
      {{1, 2, 3}, {1, 2, 3, 1, 3, 2}},
      {{1, 2, 3, 4, 5, 6}, {1, 2, 3, 4, 5, 6}},
      {{1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12}, {1, 2, 3, 4, 5, 6}},
  };
  for (const Case& item : cases) {
    SixDelays six = expand_six(delays(item.given), at(7));
    std::string text;
    for (int transition = 0; transition < transition_count; transition++) {
      SCOPED_TRACE(std::to_string(item.given.size()) + " values, slot " + transition_names[transition]);
      double typical = item.slots[transition];
      EXPECT_DOUBLE_EQ(six[transition].minimum, typical - 0.25);
      EXPECT_DOUBLE_EQ(six[transition].typical, typical);
      EXPECT_DOUBLE_EQ(six[transition].maximum, typical + 0.5);
      text += std::string(transition ? " " : "") + transition_names[transition] + "=" +
              std::to_string(static_cast<int>(six[transition].typical));
    }
    report("  " + std::to_string(item.given.size()) + " values: " + text);
  }
}

TEST(VerilogPerState, RefusesOtherCountsAndUnresolvedValues) {
  report("expand_six refuses 4 values and a value that is not constant");
  try {
    expand_six(delays({1, 2, 3, 4}), at(9));
    ADD_FAILURE() << "4 values were taken";
  } catch (const ParseError& error) {
    report(std::string("  ") + error.what());
    EXPECT_EQ(error.message, "4 delay values; a path takes 1, 2, 3, 6 or 12");
    EXPECT_EQ(error.location.line, 9);
  }

  std::vector<DelayValue> values = delays({1, 2});
  values[1].constant = false;
  EXPECT_THROW(expand_six(values, at(9)), ParseError);
  EXPECT_THROW(expand_six({}, at(9)), ParseError);
}

TEST(VerilogPerState, ExpandsFullAndParallelPaths) {
  report("full and parallel paths of 2-bit ports, a part select, unequal widths");
  auto condition = name("a");
  Path full = path(10, PathKind::Conditional, condition, term("A"), term("Y"), delays({1, 2}), Connection::Full);
  full.edge = Edge::Posedge;
  Module module = module_with("bus_paths",
                              {bus("A", Direction::Input, 1, 0), bus("B", Direction::Input, 3, 0),
                               port("a", Direction::Input), bus("Y", Direction::Output, 1, 0)},
                              {full, path(11, PathKind::Simple, nullptr, term("A"), term("Y"), delays({3})),
                               path(12, PathKind::Simple, nullptr, term("B", 2, 1), term("Y"), delays({4})),
                               path(13, PathKind::Simple, nullptr, term("B"), term("Y"), delays({5}))});
  PathModel model = expand_paths(module);

  // Join every source bit to every destination bit, msb first
  using Pair = std::pair<std::string, std::string>;
  std::map<std::size_t, std::vector<Pair>> pairs;
  for (const Arc& arc : model.arcs) pairs[arc.path_index].emplace_back(arc.source, arc.destination);
  for (const auto& [index, list] : pairs)
    report("  path " + std::to_string(index) + ": " + std::to_string(list.size()) + " arcs");
  EXPECT_EQ(pairs[0], (std::vector<Pair>{{"A[1]", "Y[1]"}, {"A[1]", "Y[0]"}, {"A[0]", "Y[1]"}, {"A[0]", "Y[0]"}}));

  // Join bit k to bit k in parallel
  EXPECT_EQ(pairs[1], (std::vector<Pair>{{"A[1]", "Y[1]"}, {"A[0]", "Y[0]"}}));
  EXPECT_EQ(pairs[2], (std::vector<Pair>{{"B[2]", "Y[1]"}, {"B[1]", "Y[0]"}}));

  // Expect no arcs and a finding for unequal widths
  EXPECT_EQ(pairs.count(3), 0u);
  ASSERT_EQ(model.findings.size(), 1u);
  const Finding& finding = model.findings[0];
  report("  " + finding.rule + ": " + finding.message);
  EXPECT_EQ(finding.rule, "parallel_width");
  EXPECT_EQ(finding.module, "bus_paths");
  EXPECT_EQ(finding.location.line, 13);
  for (const char* part : {"B", "Y", "4", "2"}) EXPECT_NE(finding.message.find(part), std::string::npos) << part;

  // Check that each arc carries its path
  const Arc& arc = model.arcs[1];
  EXPECT_EQ(arc.edge, Edge::Posedge);
  EXPECT_EQ(arc.kind, PathKind::Conditional);
  EXPECT_EQ(arc.condition, condition);
  EXPECT_EQ(arc.values.size(), 2u);
  EXPECT_EQ(arc.location.line, 10);
  EXPECT_DOUBLE_EQ(arc.delays[0].typical, 1);
  EXPECT_DOUBLE_EQ(arc.delays[1].typical, 2);
  EXPECT_DOUBLE_EQ(arc.delays[5].typical, 2);
}

TEST(VerilogPerState, LeastOfTrueConditions) {
  report("least of two true conditional paths, both declaration orders and both value orders");
  for (bool a_first : {true, false}) {
    for (auto [a_value, b_value] : {std::pair{3.0, 7.0}, std::pair{7.0, 3.0}}) {
      Path on_a = conditional(0, name("a"), "X", "Y", {delay(a_value)});
      Path on_b = conditional(0, name("b"), "X", "Y", {delay(b_value)});
      on_a.location = at(a_first ? 20 : 21);
      on_b.location = at(a_first ? 21 : 20);
      Module module = module_with("two_conditions", scalar_ports, a_first ? std::vector<Path>{on_a, on_b}
                                                                          : std::vector<Path>{on_b, on_a});
      PathModel model = expand_paths(module);
      std::vector<StateTable> tables = per_state_delays(module, model);
      ASSERT_EQ(tables.size(), 1u);
      const StateTable& table = table_of(tables, "X", "Y");
      report(std::string("  ") + (a_first ? "a" : "b") + " declared first, a = " + std::to_string(a_value) +
             ", b = " + std::to_string(b_value));
      for (const StateRow& row : table.rows) report_row(table, row);

      int a_line = on_a.location.line;
      int b_line = on_b.location.line;
      const StateRow& only_a = row_at(table, {{"a", 1}, {"b", 0}});
      EXPECT_EQ(only_a.choice, Choice::Path);
      expect_all(only_a, a_value, a_value, a_value, a_line);
      EXPECT_EQ(only_a.true_arcs.size(), 1u);

      const StateRow& only_b = row_at(table, {{"a", 0}, {"b", 1}});
      EXPECT_EQ(only_b.choice, Choice::Path);
      expect_all(only_b, b_value, b_value, b_value, b_line);

      const StateRow& both = row_at(table, {{"a", 1}, {"b", 1}});
      EXPECT_EQ(both.choice, Choice::Path);
      expect_all(both, 3, 3, 3, a_value < b_value ? a_line : b_line);
      EXPECT_EQ(both.true_arcs.size(), 2u);

      const StateRow& neither = row_at(table, {{"a", 0}, {"b", 0}});
      EXPECT_EQ(neither.choice, Choice::None);
      EXPECT_TRUE(neither.true_arcs.empty());
      EXPECT_EQ(neither.lines[0], 0);
    }
  }
}

TEST(VerilogPerState, LeastTakenPerTransitionAndCorner) {
  report("least taken for each transition and each of min, typ and max");
  for (bool a_first : {true, false}) {
    Path on_a = conditional(a_first ? 30 : 31, name("a"), "X", "Y", {delay(1, 5, 9), delay(6, 6, 6)});
    Path on_b = conditional(a_first ? 31 : 30, name("b"), "X", "Y", {delay(2, 4, 8), delay(3, 3, 3)});
    Module module = module_with("corners", scalar_ports,
                                a_first ? std::vector<Path>{on_a, on_b} : std::vector<Path>{on_b, on_a});
    PathModel model = expand_paths(module);
    StateTable table = table_of(per_state_delays(module, model), "X", "Y");
    const StateRow& both = row_at(table, {{"a", 1}, {"b", 1}});
    report(std::string("  ") + (a_first ? "a" : "b") + " first: 01 = " + std::to_string(both.delays[0].minimum) +
           ":" + std::to_string(both.delays[0].typical) + ":" + std::to_string(both.delays[0].maximum) +
           " from line " + std::to_string(both.lines[0]));

    // Take the rise min from a, typ and max from b
    EXPECT_DOUBLE_EQ(both.delays[0].minimum, 1);
    EXPECT_DOUBLE_EQ(both.delays[0].typical, 4);
    EXPECT_DOUBLE_EQ(both.delays[0].maximum, 8);
    EXPECT_EQ(both.lines[0], on_b.location.line);

    // Take the whole fall from b
    EXPECT_DOUBLE_EQ(both.delays[1].typical, 3);
    EXPECT_EQ(both.lines[1], on_b.location.line);
  }
}

TEST(VerilogPerState, TieGoesToFirstDeclared) {
  report("equal typical values name the first declared path");
  for (bool a_first : {true, false}) {
    Path on_a = conditional(a_first ? 40 : 41, name("a"), "X", "Y", {delay(1, 5, 9)});
    Path on_b = conditional(a_first ? 41 : 40, name("b"), "X", "Y", {delay(2, 5, 8)});
    Module module = module_with("tie", scalar_ports,
                                a_first ? std::vector<Path>{on_a, on_b} : std::vector<Path>{on_b, on_a});
    PathModel model = expand_paths(module);
    StateTable table = table_of(per_state_delays(module, model), "X", "Y");
    const StateRow& both = row_at(table, {{"a", 1}, {"b", 1}});
    report("  line " + std::to_string(both.lines[0]) + " with " + (a_first ? "a" : "b") + " first");
    EXPECT_EQ(both.lines[0], 40);
    EXPECT_DOUBLE_EQ(both.delays[0].minimum, 1);
    EXPECT_DOUBLE_EQ(both.delays[0].maximum, 8);
  }
}

TEST(VerilogPerState, SimplePathAlwaysHolds) {
  report("a simple path holds in every state beside the conditional ones");
  for (auto [simple_value, conditional_value] : {std::pair{2.0, 6.0}, std::pair{6.0, 2.0}}) {
    Module module = module_with("simple_beside", scalar_ports,
                                {simple(50, "X", "Y", {delay(simple_value)}),
                                 conditional(51, name("a"), "X", "Y", {delay(conditional_value)})});
    PathModel model = expand_paths(module);
    StateTable table = table_of(per_state_delays(module, model), "X", "Y");
    for (const StateRow& row : table.rows) report_row(table, row);
    const StateRow& off = row_at(table, {{"a", 0}});
    EXPECT_EQ(off.choice, Choice::Path);
    expect_all(off, simple_value, simple_value, simple_value, 50);
    const StateRow& on = row_at(table, {{"a", 1}});
    EXPECT_EQ(on.choice, Choice::Path);
    expect_all(on, 2, 2, 2, simple_value < conditional_value ? 50 : 51);
    EXPECT_EQ(on.true_arcs.size(), 2u);
  }
}

TEST(VerilogPerState, EdgeTableHoldsThePathsWithoutEdge) {
  report("a posedge table also holds the paths without an edge between the same bits, both orders of value");
  for (auto [edge_value, plain_value] : {std::pair{5.0, 3.0}, std::pair{3.0, 5.0}}) {
    Path rising = simple(60, "X", "Y", {delay(edge_value)});
    rising.edge = Edge::Posedge;
    Module module = module_with("edge_beside", scalar_ports, {rising, simple(61, "X", "Y", {delay(plain_value)})});
    PathModel model = expand_paths(module);
    std::vector<StateTable> tables = per_state_delays(module, model);
    ASSERT_EQ(tables.size(), 2u);

    // Check the posedge table takes the least of both
    const StateTable& edge_table = tables[0].edge == Edge::Posedge ? tables[0] : tables[1];
    const StateTable& plain_table = tables[0].edge == Edge::Posedge ? tables[1] : tables[0];
    ASSERT_EQ(edge_table.edge, Edge::Posedge);
    ASSERT_EQ(plain_table.edge, Edge::None);
    report_row(edge_table, edge_table.rows.at(0));
    EXPECT_EQ(edge_table.rows.at(0).true_arcs.size(), 2u);
    expect_all(edge_table.rows.at(0), 3, 3, 3, edge_value < plain_value ? 60 : 61);

    // Check the plain table keeps its own path only
    EXPECT_EQ(plain_table.rows.at(0).true_arcs.size(), 1u);
    expect_all(plain_table.rows.at(0), plain_value, plain_value, plain_value, 61);
  }
}

TEST(VerilogPerState, IfnoneOnlyWhenNoConditionHolds) {
  report("ifnone applies only when no condition holds, whether it is smaller or larger");
  for (double ifnone_value : {1.0, 9.0}) {
    Module module = module_with("with_ifnone", scalar_ports,
                                {conditional(60, name("a"), "X", "Y", {delay(5)}),
                                 conditional(61, name("b"), "X", "Y", {delay(4)}),
                                 ifnone(62, "X", "Y", {delay(ifnone_value)})});
    PathModel model = expand_paths(module);
    StateTable table = table_of(per_state_delays(module, model), "X", "Y");
    report("  ifnone = " + std::to_string(ifnone_value));
    for (const StateRow& row : table.rows) report_row(table, row);

    const StateRow& none = row_at(table, {{"a", 0}, {"b", 0}});
    EXPECT_EQ(none.choice, Choice::Ifnone);
    expect_all(none, ifnone_value, ifnone_value, ifnone_value, 62);
    EXPECT_TRUE(none.true_arcs.empty());

    const StateRow& only_a = row_at(table, {{"a", 1}, {"b", 0}});
    EXPECT_EQ(only_a.choice, Choice::Path);
    expect_all(only_a, 5, 5, 5, 60);
    const StateRow& both = row_at(table, {{"a", 1}, {"b", 1}});
    EXPECT_EQ(both.choice, Choice::Path);
    expect_all(both, 4, 4, 4, 61);
    for (std::size_t index : both.true_arcs) EXPECT_NE(model.arcs[index].kind, PathKind::Ifnone);
  }
}

TEST(VerilogPerState, LeastOfSeveralIfnone) {
  report("two ifnone paths give the least of them, in both orders");
  for (auto [first, second] : {std::pair{8.0, 6.0}, std::pair{6.0, 8.0}}) {
    Module module = module_with("two_ifnone", scalar_ports,
                                {conditional(70, name("a"), "X", "Y", {delay(2)}), ifnone(71, "X", "Y", {delay(first)}),
                                 ifnone(72, "X", "Y", {delay(second)})});
    PathModel model = expand_paths(module);
    StateTable table = table_of(per_state_delays(module, model), "X", "Y");
    const StateRow& row = row_at(table, {{"a", 0}});
    report("  ifnone " + std::to_string(first) + " then " + std::to_string(second) + " gives " +
           std::to_string(row.delays[0].typical));
    EXPECT_EQ(row.choice, Choice::Ifnone);
    expect_all(row, 6, 6, 6, first < second ? 71 : 72);
  }
}

TEST(VerilogPerState, TutorialExample) {
  report("if (a) 10, if (reset == 0) 5, ifnone (15.0, 15.0)");
  std::vector<Port> ports = {port("a", Direction::Input), port("reset", Direction::Input),
                             port("enable", Direction::Input), port("data_out", Direction::Output)};
  auto out_of_reset = binary(name("reset"), "==", integer(0));
  Module module = module_with("tutorial", ports,
                              {conditional(80, name("a"), "enable", "data_out", {delay(10)}),
                               conditional(81, out_of_reset, "enable", "data_out", {delay(5)}),
                               ifnone(82, "enable", "data_out", {delay(15.0), delay(15.0)})});
  PathModel model = expand_paths(module);
  std::vector<StateTable> tables = per_state_delays(module, model);
  ASSERT_EQ(tables.size(), 1u);
  const StateTable& table = table_of(tables, "enable", "data_out");
  EXPECT_EQ(table.inputs, (std::vector<std::string>{"a", "reset"}));
  for (const StateRow& row : table.rows) report_row(table, row);

  const StateRow& a_set = row_at(table, {{"a", 1}, {"reset", 1}});
  EXPECT_EQ(a_set.choice, Choice::Path);
  expect_all(a_set, 10, 10, 10, 80);

  for (int a : {0, 1}) {
    const StateRow& in_reset = row_at(table, {{"a", a}, {"reset", 0}});
    EXPECT_EQ(in_reset.choice, Choice::Path);
    expect_all(in_reset, 5, 5, 5, 81);
  }

  const StateRow& idle = row_at(table, {{"a", 0}, {"reset", 1}});
  EXPECT_EQ(idle.choice, Choice::Ifnone);
  expect_all(idle, 15, 15, 15, 82);
}

TEST(VerilogPerState, StateText) {
  report("state text in input order");
  std::vector<Port> ports = {port("OE_N", Direction::Input), bus("DM", Direction::Input, 2, 0),
                             port("OUT", Direction::Input), port("PAD", Direction::Inout)};
  auto condition = binary(unary("!", name("OE_N")), "&&", binary(name("DM"), "==", sized("3'b110", 3, 6)));
  Module module = module_with("pad", ports,
                              {conditional(90, condition, "OUT", "PAD", {delay(2)}),
                               simple(91, "OE_N", "PAD", {delay(3)})});
  PathModel model = expand_paths(module);
  std::vector<StateTable> tables = per_state_delays(module, model);
  const StateTable& data = table_of(tables, "OUT", "PAD");
  ASSERT_EQ(data.rows.size(), 16u);

  // Find the row of OE_N = 0 and DM = 3'b110
  const StateRow& push_pull = data.rows[0b0110];
  report("  " + state_text(data, push_pull));
  EXPECT_EQ(state_text(data, push_pull), "OE_N=0 DM[2]=1 DM[1]=1 DM[0]=0");
  EXPECT_EQ(push_pull.choice, Choice::Path);
  int holding = 0;
  for (const StateRow& row : data.rows) holding += row.choice == Choice::Path;
  EXPECT_EQ(holding, 1);

  const StateTable& enable = table_of(tables, "OE_N", "PAD");
  ASSERT_EQ(enable.rows.size(), 1u);
  EXPECT_EQ(state_text(enable, enable.rows[0]), "");
}

// Module of the given scalar condition inputs c0, c1, ... beside a 10-bit S
Module wide_module(int scalars) {
  std::vector<Port> ports = {bus("S", Direction::Input, 9, 0), port("X", Direction::Input),
                             port("Y", Direction::Output)};
  std::vector<ExpressionPointer> parts;
  for (int index = 0; index < scalars; index++) {
    ports.push_back(port("c" + std::to_string(index), Direction::Input));
    parts.push_back(name("c" + std::to_string(index)));
  }
  return module_with("wide", ports,
                     {conditional(100, binary(name("S"), "==", sized("10'h155", 10, 0x155)), "X", "Y", {delay(2)}),
                      conditional(101, unary("&", concatenation(parts)), "X", "Y", {delay(3)})});
}

TEST(VerilogPerState, TwentyInputsPassTwentyOneThrow) {
  report("20 condition inputs give 2^20 states, 21 throw");
  Module module = wide_module(maximum_condition_inputs - 10);
  PathModel model = expand_paths(module);
  auto start = std::chrono::steady_clock::now();
  std::vector<StateTable> tables = per_state_delays(module, model);
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  report("  2^20 states in " + std::to_string(seconds) + " s");
  ASSERT_EQ(tables.size(), 1u);
  const StateTable& table = tables[0];
  ASSERT_EQ(table.inputs.size(), 20u);
  ASSERT_EQ(table.rows.size(), std::size_t{1} << 20);

  // Count the rows of S == 10'h155, of every c set and of both
  int on_s = 0;
  int on_c = 0;
  int on_both = 0;
  for (const StateRow& row : table.rows) {
    if (row.choice != Choice::Path) continue;
    if (row.true_arcs.size() == 2) on_both++;
    else if (row.delays[0].typical == 2) on_s++;
    else on_c++;
  }
  report("  rows on S only " + std::to_string(on_s) + ", on c only " + std::to_string(on_c) + ", on both " +
         std::to_string(on_both));
  EXPECT_EQ(on_s, 1023);
  EXPECT_EQ(on_c, 1023);
  EXPECT_EQ(on_both, 1);

  std::map<std::string, int> values;
  for (int index = 0; index < 10; index++) {
    values["S[" + std::to_string(index) + "]"] = (0x155 >> index) & 1;
    values["c" + std::to_string(index)] = 1;
  }
  const StateRow& both = row_at(table, values);
  expect_all(both, 2, 2, 2, 100);

  Module too_wide = wide_module(maximum_condition_inputs - 9);
  try {
    per_state_delays(too_wide, expand_paths(too_wide));
    ADD_FAILURE() << "21 condition inputs were taken";
  } catch (const ParseError& error) {
    report(std::string("  ") + error.what());
    EXPECT_NE(error.message.find("wide"), std::string::npos);
    EXPECT_NE(error.message.find("21"), std::string::npos);
    EXPECT_EQ(error.location.line, too_wide.location.line);
  }
}

TEST(VerilogPerState, OneConditionOfTwentyInputs) {
  report("one condition reading all 20 inputs, evaluated in each of 2^20 states");
  Module module = wide_module(10);
  std::vector<ExpressionPointer> parts;
  for (int index = 0; index < 10; index++) parts.push_back(name("c" + std::to_string(index)));
  auto both = binary(binary(name("S"), "==", sized("10'h155", 10, 0x155)), "&&", unary("&", concatenation(parts)));
  module.paths = {conditional(100, both, "X", "Y", {delay(2)}), ifnone(101, "X", "Y", {delay(7)})};
  PathModel model = expand_paths(module);

  auto start = std::chrono::steady_clock::now();
  std::vector<StateTable> tables = per_state_delays(module, model);
  std::vector<Finding> findings = structural_findings(module, model);
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  report("  table and findings in " + std::to_string(seconds) + " s");
  ASSERT_EQ(tables.size(), 1u);
  ASSERT_EQ(tables[0].rows.size(), std::size_t{1} << 20);
  int on_path = 0;
  for (const StateRow& row : tables[0].rows) on_path += row.choice == Choice::Path;
  EXPECT_EQ(on_path, 1);
  EXPECT_TRUE(findings.empty());

  // Require c0 low as well so the condition never holds
  module.paths[0].condition = binary(both, "&&", unary("!", name("c0")));
  findings = structural_findings(module, expand_paths(module));
  ASSERT_EQ(findings.size(), 1u);
  report("  " + findings[0].message);
  EXPECT_EQ(findings[0].rule, "never_true");
  EXPECT_NE(findings[0].message.find("1048576 states of its 20 inputs"), std::string::npos);
}

TEST(VerilogPerState, NeverTrueCondition) {
  report("never_true fires on DM == 3'b110 && DM[0], silent on DM == 3'b110 && !DM[0]");
  std::vector<Port> ports = {bus("DM", Direction::Input, 2, 0), port("OUT", Direction::Input),
                             port("PAD", Direction::Inout)};
  auto push_pull = binary(name("DM"), "==", sized("3'b110", 3, 6));
  Module broken = module_with("never", ports,
                              {conditional(110, binary(push_pull, "&&", bit("DM", 0)), "OUT", "PAD", {delay(2)})});
  std::vector<Finding> findings = structural_findings(broken, expand_paths(broken));
  ASSERT_EQ(findings.size(), 1u);
  report("  " + findings[0].rule + ": " + findings[0].message);
  EXPECT_EQ(findings[0].rule, "never_true");
  EXPECT_EQ(findings[0].module, "never");
  EXPECT_EQ(findings[0].location.line, 110);
  EXPECT_NE(findings[0].message.find("DM == 3'b110 && DM[0]"), std::string::npos);
  EXPECT_NE(findings[0].message.find("3 inputs"), std::string::npos);

  Module fixed = module_with("never", ports,
                             {conditional(110, binary(push_pull, "&&", unary("!", bit("DM", 0))), "OUT", "PAD",
                                          {delay(2)})});
  std::vector<Finding> none = structural_findings(fixed, expand_paths(fixed));
  report("  corrected condition gives " + std::to_string(none.size()) + " findings");
  EXPECT_TRUE(none.empty());
}

TEST(VerilogPerState, IfnoneBesideUnconditionalPath) {
  report("ifnone_unconditional fires beside a simple path, silent beside a conditional one");
  std::vector<Port> ports = {port("a", Direction::Input), bus("A", Direction::Input, 1, 0),
                             bus("Y", Direction::Output, 1, 0)};

  // The simple path covers one bit pair of the full ifnone path
  Path full_ifnone = path(121, PathKind::Ifnone, nullptr, term("A"), term("Y"), {delay(4)}, Connection::Full);
  Module broken = module_with("beside", ports,
                              {path(120, PathKind::Simple, nullptr, term("A", 0, 0), term("Y", 0, 0), {delay(2)}),
                               full_ifnone});
  std::vector<Finding> findings = structural_findings(broken, expand_paths(broken));
  ASSERT_EQ(findings.size(), 1u);
  report("  " + findings[0].rule + ": " + findings[0].message);
  EXPECT_EQ(findings[0].rule, "ifnone_unconditional");
  EXPECT_EQ(findings[0].module, "beside");
  EXPECT_EQ(findings[0].location.line, 121);
  EXPECT_NE(findings[0].message.find("line 120"), std::string::npos);

  Module fixed = module_with("beside", ports,
                             {path(120, PathKind::Conditional, name("a"), term("A", 0, 0), term("Y", 0, 0), {delay(2)}),
                              full_ifnone});
  std::vector<Finding> none = structural_findings(fixed, expand_paths(fixed));
  report("  corrected module gives " + std::to_string(none.size()) + " findings");
  EXPECT_TRUE(none.empty());
}

}  // namespace
