// Port map tests
#include <gtest/gtest.h>

#include <cstdlib>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "liberty/reader.h"
#include "pad/kit_views.h"
#include "pad/port_map.h"
#include "verilog/reader.h"
#include "test_text.h"

using namespace vetrace::pad;

using vetrace::testing::error_of;

namespace {

void report(const std::string& message) { std::cout << "[port map] " << message << std::endl; }


bool kit_present() {
  const char* root = std::getenv("PDK_ROOT");
  return root && *root;
}

vetrace::verilog::Module module_of(const std::string& text) {
  vetrace::verilog::Design design = vetrace::verilog::read_text(text, "case.v", vetrace::verilog::ReadOptions{});
  if (!design.errors.empty()) throw std::runtime_error(design.errors.front().message);
  if (design.modules.size() != 1) throw std::runtime_error("the case holds no single module");
  return design.modules.front();
}

}  // namespace

// The kit's gpiov2, spelt the same in every view
TEST(PortMap, KitGpiov2) {
  ASSERT_TRUE(kit_present()) << "PDK_ROOT is not set, so the kit cannot be read";
  PortMap map = kit_port_map("sky130_fd_io__top_gpiov2");
  EXPECT_EQ(map.cell, "sky130_fd_io__top_gpiov2");
  EXPECT_EQ(map.ports.size(), 39u);

  // Check a bus bit, the two PAD arcs' ports and a supply
  for (const std::string name : {"DM[2]", "DM[0]", "OE_N", "OUT", "PAD", "VCCD", "VSSIO_Q"}) {
    const PortName* port = map.by_verilog(name);
    ASSERT_NE(port, nullptr) << name;
    EXPECT_EQ(port->spice, name);
    EXPECT_EQ(port->liberty, name);
  }
  EXPECT_EQ(map.ports.front().spice, "AMUXBUS_A");
  EXPECT_EQ(map.by_spice("dm[2]"), nullptr);
  report("gpiov2: " + std::to_string(map.ports.size()) + " ports, DM[2], OE_N, OUT, PAD and supplies spelt alike");
}

// The kit's sio_macro, lower case with <n> in SPICE and lower case with [n] in its Liberty
TEST(PortMap, KitSioMacro) {
  ASSERT_TRUE(kit_present()) << "PDK_ROOT is not set, so the kit cannot be read";
  PortMap map = kit_port_map("sky130_fd_io__top_sio_macro");
  EXPECT_EQ(map.ports.size(), 65u);

  struct Expected {
    std::string verilog, spice, liberty;
  };
  for (const Expected& expected : std::vector<Expected>{{"DM0[2]", "dm0<2>", "dm0[2]"},
                                                        {"OE_N[0]", "oe_n<0>", "oe_n[0]"},
                                                        {"OUT[1]", "out<1>", "out[1]"},
                                                        {"PAD[0]", "pad<0>", "pad[0]"},
                                                        {"ENABLE_H", "enable_h", "enable_h"},
                                                        {"VCCD", "vccd", "vccd"},
                                                        {"VSSIO_Q", "vssio_q", "vssio_q"}}) {
    const PortName* port = map.by_verilog(expected.verilog);
    ASSERT_NE(port, nullptr) << expected.verilog;
    EXPECT_EQ(port->spice, expected.spice);
    EXPECT_EQ(port->liberty, expected.liberty);
    EXPECT_EQ(map.by_spice(expected.spice), port);
  }
  report("sio_macro: DM0[2] -> dm0<2> -> dm0[2], OE_N[0] -> oe_n<0> -> oe_n[0], supplies as pg_pins");
}

TEST(PortMap, KitCellMissingFails) {
  ASSERT_TRUE(kit_present()) << "PDK_ROOT is not set, so the kit cannot be read";
  std::string message = error_of([] { kit_port_map("nokit__top_gpiov2"); });
  EXPECT_NE(message.find("nokit__top_gpiov2"), std::string::npos) << message;
  report("a cell the kit lacks: " + message);
}

TEST(PortMap, CaseOnlyDifferenceMaps) {
  PortMap map = map_ports("case", {"enable_h", "pad<0>"}, {"ENABLE_H", "PAD[0]"}, {"Enable_H", "pad[0]"});
  ASSERT_EQ(map.ports.size(), 2u);
  EXPECT_EQ(map.ports[0].verilog, "ENABLE_H");
  EXPECT_EQ(map.ports[0].liberty, "Enable_H");
  EXPECT_EQ(map.ports[1].verilog, "PAD[0]");
  EXPECT_EQ(map.ports[1].liberty, "pad[0]");
  report("enable_h, ENABLE_H and Enable_H map as one port");
}

TEST(PortMap, NoLibertyTakesVerilogName) {
  PortMap map = map_ports("case", {"dm<1>", "dm<0>"}, {"DM[1]", "DM[0]"}, {});
  ASSERT_EQ(map.ports.size(), 2u);
  EXPECT_EQ(map.ports[1].spice, "dm<0>");
  EXPECT_EQ(map.ports[1].liberty, "DM[0]");
  report("with no Liberty the Liberty name is the Verilog name");
}

// A port missing from each view in turn
TEST(PortMap, MissingPortFails) {
  std::string message = error_of([] { map_ports("cell_a", {"a", "b"}, {"A"}, {}); });
  EXPECT_NE(message.find("cell_a"), std::string::npos) << message;
  EXPECT_NE(message.find("SPICE port b has no Verilog port"), std::string::npos) << message;

  message = error_of([] { map_ports("cell_b", {"a"}, {"A", "B"}, {}); });
  EXPECT_NE(message.find("Verilog port B has no SPICE port"), std::string::npos) << message;

  message = error_of([] { map_ports("cell_c", {"a", "b"}, {"A", "B"}, {"a"}); });
  EXPECT_NE(message.find("SPICE port b has no Liberty port"), std::string::npos) << message;

  message = error_of([] { map_ports("cell_d", {"a"}, {"A"}, {"a", "z"}); });
  EXPECT_NE(message.find("Liberty port z has no SPICE port"), std::string::npos) << message;
  report("a port missing from SPICE, Verilog or Liberty is refused");
}

// a<1> and A[1] are the same bit, so the Verilog bit would have two partners
TEST(PortMap, TwoSpicePortsFoldingToOneFail) {
  std::string message = error_of([] { map_ports("cell", {"a<1>", "A[1]"}, {"A[1]"}, {}); });
  EXPECT_NE(message.find("Verilog port A[1] has 2 SPICE ports, a<1> and A[1]"), std::string::npos) << message;

  message = error_of([] { map_ports("cell", {"a"}, {"A"}, {"a", "A"}); });
  EXPECT_NE(message.find("2 Liberty ports"), std::string::npos) << message;
  report("two spellings of one bit in a view are refused: " + message);
}

TEST(PortMap, EmptyOrGarbledInputFails) {
  EXPECT_NE(error_of([] { map_ports("cell", {}, {"A"}, {}); }).find("no ports"), std::string::npos);
  EXPECT_NE(error_of([] { map_ports("cell", {"a"}, {}, {}); }).find("no ports"), std::string::npos);
  for (const std::string garbled : {"a<1", "a[1>", "a[x]", "1a", "", "a b", "a[1][2]"}) {
    std::string message = error_of([&] { map_ports("cell", {garbled}, {"A"}, {}); });
    EXPECT_NE(message.find("is not a name"), std::string::npos) << garbled << ": " << message;
  }
  report("empty lists and seven garbled names are refused");
}

// DM[2:0] and an ascending bus expand from their declared ranges
TEST(PortMap, BusExpandsFromItsRange) {
  vetrace::verilog::Module module = module_of(
      "module bus_case (DM, UP, OUT);\n"
      "  input [2:0] DM;\n"
      "  input [0:1] UP;\n"
      "  input OUT;\n"
      "endmodule\n");
  std::vector<std::string> bits = verilog_port_bits(module);
  EXPECT_EQ(bits, (std::vector<std::string>{"DM[2]", "DM[1]", "DM[0]", "UP[0]", "UP[1]", "OUT"}));

  PortMap map = map_ports("bus_case", {"out", "dm<0>", "dm<1>", "dm<2>", "up<1>", "up<0>"}, bits, {});
  EXPECT_EQ(map.by_spice("dm<2>")->verilog, "DM[2]");
  EXPECT_EQ(map.by_spice("up<0>")->verilog, "UP[0]");
  report("DM[2:0] gave DM[2], DM[1], DM[0] and mapped to dm<2>, dm<1>, dm<0>");
}

// The widest bus taken, and one bit more
TEST(PortMap, BusWidthLimit) {
  auto bus = [](int bits) {
    return module_of("module wide (W);\n  input [" + std::to_string(bits - 1) + ":0] W;\nendmodule\n");
  };
  EXPECT_EQ(verilog_port_bits(bus(maximum_bus_bits)).size(), static_cast<std::size_t>(maximum_bus_bits));
  std::string message = error_of([&] { verilog_port_bits(bus(maximum_bus_bits + 1)); });
  EXPECT_NE(message.find("more than the"), std::string::npos) << message;
  report("a bus of " + std::to_string(maximum_bus_bits) + " bits expands, one of " +
         std::to_string(maximum_bus_bits + 1) + " is refused");
}

// Pins inside bus groups count, and pg_pins stand for the supplies
TEST(PortMap, LibertyPinsAndSupplies) {
  const std::string text =
      "library (case) {\n"
      "  cell (pad_cell) {\n"
      "    pg_pin (vccd) { pg_type : primary_power; }\n"
      "    bus (dm) {\n"
      "      pin (\"dm[1]\") { direction : input; }\n"
      "      pin (\"dm[0]\") { direction : input; }\n"
      "    }\n"
      "    pin (pad) { direction : inout; }\n"
      "  }\n"
      "}\n";
  LibertyPins pins = liberty_pins(vetrace::liberty::parse_text(text, "case.lib"), "pad_cell");
  EXPECT_EQ(pins.pins, (std::vector<std::string>{"dm[1]", "dm[0]", "pad"}));
  EXPECT_EQ(pins.supplies, (std::vector<std::string>{"vccd"}));

  // Map a supply through its pg_pin, and refuse it without one
  std::vector<std::string> names = pins.pins;
  names.push_back("vccd");
  PortMap map = map_ports("pad_cell", {"DM<1>", "DM<0>", "PAD", "VCCD"}, {"DM[1]", "DM[0]", "PAD", "VCCD"}, names);
  EXPECT_EQ(map.by_verilog("VCCD")->liberty, "vccd");
  std::string message =
      error_of([&] { map_ports("pad_cell", {"DM<1>", "DM<0>", "PAD", "VCCD"}, {"DM[1]", "DM[0]", "PAD", "VCCD"},
                               pins.pins); });
  EXPECT_NE(message.find("SPICE port VCCD has no Liberty port"), std::string::npos) << message;

  EXPECT_NE(error_of([&] { liberty_pins(vetrace::liberty::parse_text(text, "case.lib"), "nokit_cell"); })
                .find("no cell nokit_cell"),
            std::string::npos);
  report("bus pins read at depth, vccd found as a pg_pin, a cell the library lacks refused");
}

// The two kit defects repaired, and a defect beyond them still refused
TEST(PortMap, LibertyRepairs) {
  const std::string text =
      "/* licence\n"
      " */\n"
      " *\n"
      " */\n"
      "library (case) {\n"
      "  cell (pad_cell) {\n"
      "    pin (pad) {\n"
      "      timing () {\n"
      "        related_pin : \"out\"\n"
      "        timing_type : combinational;\n"
      "      }\n"
      "    }\n"
      "  }\n"
      "}\n";
  EXPECT_THROW(vetrace::liberty::parse_text(text, "case.lib"), vetrace::liberty::ParseError);
  LibertyRepairs repairs;
  std::string repaired = repaired_liberty(text, repairs);
  EXPECT_EQ(repairs.stray_lines, 2);
  EXPECT_EQ(repairs.semicolons, 1);
  EXPECT_EQ(liberty_pins(vetrace::liberty::parse_text(repaired, "case.lib"), "pad_cell").pins,
            std::vector<std::string>{"pad"});

  // Leave a clean text alone
  std::string clean = repaired_liberty(repaired, repairs);
  EXPECT_EQ(clean, repaired);
  EXPECT_EQ(repairs.stray_lines + repairs.semicolons, 0);

  // Keep refusing a missing brace
  std::string broken = repaired_liberty("library (case) {\n  cell (pad_cell) {\n}\n", repairs);
  EXPECT_THROW(vetrace::liberty::parse_text(broken, "case.lib"), vetrace::liberty::ParseError);
  report("2 stray lines blanked and 1 semicolon added, a missing brace still refused");
}

TEST(PortMap, SubcircuitHeaders) {
  std::vector<Subcircuit> found = parse_subcircuits(
      "* title\n"
      ".SUBCKT top a b<1>\n"
      "* comment inside the header\n"
      "+ c[0] d\n"
      "R1 a d 1k\n"
      ".ENDS top\n"
      ".subckt other x w=1\n"
      ".ends\n",
      "case.spice");
  ASSERT_EQ(found.size(), 2u);
  EXPECT_EQ(found[0].name, "top");
  EXPECT_EQ(found[0].ports, (std::vector<std::string>{"a", "b<1>", "c[0]", "d"}));
  EXPECT_EQ(found[0].line, 2);
  EXPECT_EQ(found[1].ports, std::vector<std::string>{"x"});
  report("continuation lines joined, a parameter ends the ports");
}

TEST(PortMap, GarbledSubcircuitsFail) {
  struct Case {
    std::string text, message;
  };
  for (const Case& garbled : std::vector<Case>{{".subckt\n.ends\n", "with no name"},
                                               {".subckt a x\n.subckt b y\n.ends\n.ends\n", "inside a"},
                                               {".ends\n", "no open .subckt"},
                                               {"+ a b\n", "nothing before it"},
                                               {".subckt a x\nR1 x 0 1k\n", "ends inside subcircuit a"},
                                               {"* only a comment\n", "no .subckt"},
                                               {"", "no .subckt"}}) {
    std::string message = error_of([&] { parse_subcircuits(garbled.text, "case.spice"); });
    EXPECT_NE(message.find(garbled.message), std::string::npos) << garbled.text << ": " << message;
  }
  EXPECT_NE(error_of([] { read_subcircuits("tests/cases/kit/nokit.spice"); }).find("cannot read"),
            std::string::npos);
  report("seven garbled SPICE texts and a missing file refused");
}
