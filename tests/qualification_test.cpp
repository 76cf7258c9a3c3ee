// Pad qualification tests
#include <gtest/gtest.h>

#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "commands/kit.h"
#include "files/files.h"
#include "pad/kit_views.h"
#include "pad/qualification.h"
#include "test_text.h"

namespace fs = std::filesystem;
using namespace vetrace::pad;

using vetrace::testing::error_of;

namespace {

const std::string fixture = std::string(VETRACE_TEST_DIR) + "/cases/kit";
const std::string hand = "sky130_fd_io__top_fixture_hand";

void report(const std::string& message) { std::cout << "[kit] " << message << std::endl; }


const CellRow& row_of(const KitReading& reading, const std::string& cell) {
  for (const CellRow& row : reading.cells)
    if (row.cell == cell) return row;
  throw std::runtime_error("no row " + cell);
}

// A copy of the fixture in a fresh temporary folder, removed with it
class FixtureCopy {
 public:
  explicit FixtureCopy(const std::string& name) {
    path_ = fs::temp_directory_path() / ("vetrace_kit_" + name + "_" + std::to_string(::getpid()));
    fs::remove_all(path_);
    fs::create_directories(path_);
    for (const char* view : {"spice", "verilog", "lib"})
      fs::copy(fixture + "/" + view, path_ / view, fs::copy_options::recursive);
  }
  ~FixtureCopy() {
    std::error_code ignored;
    fs::remove_all(path_, ignored);
  }
  std::string path() const { return path_.string(); }
  void write(const std::string& relative, const std::string& text) const {
    std::ofstream out(path_ / relative);
    out << text;
  }

 private:
  fs::path path_;
};

// A qualifying row with the given score parts
CellRow scored(const std::string& cell, int arc_kinds, bool pad_port, std::size_t shared, std::size_t paths,
               std::size_t checks) {
  CellRow row;
  row.cell = cell;
  row.qualifies = true;
  row.reuse = Reuse{arc_kinds, pad_port, shared, paths, checks};
  return row;
}

}  // namespace

// One qualifying cell, one with no subcircuit, one with no specify block, and the pad in hand
TEST(Qualification, FixtureVerdicts) {
  KitReading reading = qualify_kit(fixture, hand);
  ASSERT_EQ(reading.cells.size(), 4u);
  EXPECT_EQ(reading.subcircuits, 4u);
  EXPECT_EQ(reading.modules, 6u);
  EXPECT_EQ(reading.liberty_files, 4u);

  const CellRow& qualifies = row_of(reading, "sky130_fd_io__top_fixture_qualifies");
  EXPECT_TRUE(qualifies.qualifies);
  EXPECT_EQ(qualifies.reason, "6 ports map one to one");
  EXPECT_EQ(qualifies.drives_pad, "specify path");
  EXPECT_EQ(qualifies.corners, (std::vector<std::string>{"ss_100C_1v60", "tt_025C_1v80"}));
  EXPECT_EQ(qualifies.liberty_file, "sky130_fd_io__top_fixture_qualifies_tt_025C_1v80.lib");
  EXPECT_EQ(qualifies.ports.by_spice("oe_n<1>")->verilog, "OE_N[1]");
  EXPECT_EQ(qualifies.ports.by_spice("oe_n<1>")->liberty, "oe_n[1]");

  // Counts come from the definition with the specify block, not the blackbox one
  EXPECT_TRUE(qualifies.specify);
  EXPECT_EQ(qualifies.paths, 1u);
  EXPECT_EQ(qualifies.checks, 2u);

  const CellRow& nosubckt = row_of(reading, "sky130_fd_io__top_fixture_nosubckt");
  EXPECT_FALSE(nosubckt.qualifies);
  EXPECT_EQ(nosubckt.reason, "no subcircuit");
  EXPECT_EQ(nosubckt.release, "");
  EXPECT_EQ(nosubckt.order, 0);

  const CellRow& nospecify = row_of(reading, "sky130_fd_io__top_fixture_nospecify");
  EXPECT_FALSE(nospecify.qualifies);
  EXPECT_EQ(nospecify.reason, "no specify block");
  EXPECT_EQ(nospecify.drives_pad, "three-state gate");

  const CellRow& in_hand = row_of(reading, hand);
  EXPECT_EQ(in_hand.release, "in hand");
  EXPECT_EQ(in_hand.reuse.arc_kinds, 3);
  EXPECT_EQ(qualifies.release, "taken");
  EXPECT_EQ(qualifies.reuse.arc_kinds, 0);
  EXPECT_TRUE(qualifies.reuse.pad_port);
  EXPECT_EQ(qualifies.reuse.shared_ports, 4u);
  report("fixture: qualifies, no subcircuit, no specify block and the pad in hand as expected");
}

// Each score part decides with the parts before it equal, whichever row holds the larger value
TEST(Qualification, OrderTieBreakersBothWays) {
  struct Pair {
    std::string part;
    CellRow more, less;
  };
  std::vector<Pair> pairs = {
      {"parts", scored("b", 3, false, 0, 1, 1), scored("a", 1, true, 9, 9, 9)},
      {"shared ports", scored("b", 1, true, 5, 1, 1), scored("a", 1, true, 4, 9, 9)},
      {"paths", scored("b", 1, true, 5, 7, 1), scored("a", 1, true, 5, 6, 9)},
      {"checks", scored("b", 1, true, 5, 7, 3), scored("a", 1, true, 5, 7, 2)},
      {"name", scored("a", 1, true, 5, 7, 3), scored("b", 1, true, 5, 7, 3)},
  };
  for (const Pair& pair : pairs) {
    EXPECT_TRUE(reuses_more(pair.more, pair.less)) << pair.part;
    EXPECT_FALSE(reuses_more(pair.less, pair.more)) << pair.part;

    // Order both listings the same way
    std::vector<CellRow> forward = {pair.more, pair.less};
    std::vector<CellRow> backward = {pair.less, pair.more};
    order_release(forward, "nokit_hand");
    order_release(backward, "nokit_hand");
    EXPECT_EQ(forward[0].order, 1) << pair.part;
    EXPECT_EQ(backward[1].order, 1) << pair.part;
    EXPECT_EQ(backward[0].order, 2) << pair.part;
  }
  report("parts, shared ports, paths, checks and name each decide in both orders");
}

// Each part of the method counts once
TEST(Qualification, PartsCountEachReusedPartOnce) {
  EXPECT_EQ((Reuse{3, true, 37, 42, 77}.parts()), 6);
  EXPECT_EQ((Reuse{0, true, 17, 5, 2}.parts()), 3);
  EXPECT_EQ((Reuse{0, false, 6, 6, 1}.parts()), 2);
  EXPECT_EQ((Reuse{0, false, 14, 0, 15}.parts()), 1);
  EXPECT_EQ((Reuse{1, false, 0, 0, 0}.parts()), 1);
  EXPECT_EQ((Reuse{0, true, 0, 0, 0}.parts()), 1);
  report("arc kinds, PAD port, paths and checks each count once");
}

// The pad in hand wherever it falls, the next four taken and the sixth later
TEST(Qualification, ReleaseTakesFourOthers) {
  std::vector<CellRow> cells = {scored("p1", 3, true, 9, 9, 9), scored("hand", 3, true, 9, 8, 0),
                                scored("p3", 1, true, 0, 0, 0),  scored("p4", 0, true, 0, 0, 0),
                                scored("p5", 0, false, 3, 0, 0), scored("p6", 0, false, 2, 0, 0),
                                scored("p7", 0, false, 1, 0, 0)};
  CellRow refused = scored("p0", 3, true, 99, 99, 99);
  refused.qualifies = false;
  cells.push_back(refused);
  order_release(cells, "hand");
  std::vector<std::string> releases;
  for (const CellRow& row : cells) releases.push_back(row.release);
  EXPECT_EQ(releases, (std::vector<std::string>{"taken", "in hand", "taken", "taken", "taken", "later", "later", ""}));
  EXPECT_EQ(cells[1].order, 2);
  EXPECT_EQ(cells[7].order, 0);
  report("in hand second, four taken, two later, the refused row unordered");
}

TEST(Qualification, LibertyCornerFromName) {
  LibertyName wrapped = split_liberty_name("sky130_ef_io__gpiov2_pad_wrapped_ff_ff_100C_1v95_5v50.lib");
  EXPECT_EQ(wrapped.cell, "sky130_ef_io__gpiov2_pad_wrapped");
  EXPECT_EQ(wrapped.corner, "ff_ff_100C_1v95_5v50");
  LibertyName pad = split_liberty_name("sky130_ef_io__gpiov2_pad_tt_tt_025C_1v80_3v30.lib");
  EXPECT_EQ(pad.cell, "sky130_ef_io__gpiov2_pad");
  LibertyName slow = split_liberty_name("sky130_fd_io__top_sio_macro_ss_n40C_1v35_1v65.lib");
  EXPECT_EQ(slow.corner, "ss_n40C_1v35_1v65");

  // Refuse a name whose corner begins otherwise
  std::string message = error_of([] { split_liberty_name("sky130_fd_io__top_fixture_qualifies_nokit_025C.lib"); });
  EXPECT_NE(message.find("no corner beginning tt_, ss_ or ff_"), std::string::npos) << message;
  EXPECT_NE(error_of([] { split_liberty_name("sky130_fd_io__top_fixture_tt_025C.lib.json"); }).find(".lib"),
            std::string::npos);
  report("wrapped and unwrapped gpiov2_pad apart, a nokit corner refused: " + message);
}

TEST(Qualification, BadLibertyNameFailsTheRun) {
  FixtureCopy copy("bad_corner");
  copy.write("lib/sky130_fd_io__top_fixture_qualifies_nokit_025C.lib", "library (x) { }\n");
  std::string message = error_of([&] { qualify_kit(copy.path(), hand); });
  EXPECT_NE(message.find("sky130_fd_io__top_fixture_qualifies_nokit_025C.lib"), std::string::npos) << message;
  report("run stopped: " + message);
}

TEST(Qualification, GarbledSpiceFails) {
  FixtureCopy copy("garbled_spice");
  copy.write("spice/sky130_fd_io_fixture.spice", ".subckt sky130_fd_io__top_fixture_hand OUT\n");
  std::string message = error_of([&] { qualify_kit(copy.path(), hand); });
  EXPECT_NE(message.find("ends inside subcircuit"), std::string::npos) << message;
  report("run stopped: " + message);
}

TEST(Qualification, GarbledVerilogFails) {
  FixtureCopy copy("garbled_verilog");
  copy.write("verilog/sky130_fd_io_fixture__blackbox.v", "module sky130_fd_io__top_fixture_nospecify (OUT\n");
  std::string message = error_of([&] { qualify_kit(copy.path(), hand); });
  EXPECT_NE(message.find("sky130_fd_io_fixture__blackbox.v"), std::string::npos) << message;

  // A file with no module fails too
  copy.write("verilog/sky130_fd_io_fixture__blackbox.v", "// nothing here\n");
  message = error_of([&] { qualify_kit(copy.path(), hand); });
  EXPECT_NE(message.find("no module"), std::string::npos) << message;
  report("an unterminated module and a file with no module stop the run");
}

TEST(Qualification, MissingFolderFails) {
  FixtureCopy copy("missing_lib");
  fs::remove_all(fs::path(copy.path()) / "lib");
  std::string message = error_of([&] { qualify_kit(copy.path(), hand); });
  EXPECT_NE(message.find("no folder"), std::string::npos) << message;

  EXPECT_NE(error_of([&] { qualify_kit(copy.path() + "/nokit", hand); }).find("no kit folder"), std::string::npos);

  // An empty folder and a file of another kind fail as well
  fs::create_directories(fs::path(copy.path()) / "lib");
  EXPECT_NE(error_of([&] { qualify_kit(copy.path(), hand); }).find("no .lib file"), std::string::npos);
  copy.write("lib/notes.txt", "nokit\n");
  EXPECT_NE(error_of([&] { qualify_kit(copy.path(), hand); }).find("is not a .lib file"), std::string::npos);
  report("a missing, an empty and a mixed folder stop the run");
}

TEST(Qualification, SpecifyBlocksThatDisagreeFail) {
  FixtureCopy copy("two_specify");
  const std::string second =
      "module sky130_fd_io__top_fixture_qualifies (A, PAD);\n"
      "  input A;\n"
      "  inout PAD;\n"
      "  specify\n"
      "    (A => PAD) = (0.5, 0.5);\n"
      "    (A => PAD) = (0.6, 0.6);\n"
      "  endspecify\n"
      "endmodule\n";
  copy.write("verilog/sky130_fd_io_fixture__second.v", second);
  std::string message = error_of([&] { qualify_kit(copy.path(), hand); });
  EXPECT_NE(message.find("differ"), std::string::npos) << message;

  // Equal counts in a second specify block stand
  copy.write("verilog/sky130_fd_io_fixture__second.v",
             vetrace::testing::replaced(second, "    (A => PAD) = (0.6, 0.6);\n",
                                        "    $width(posedge A, 1.0);\n    $width(negedge A, 1.0);\n"));
  KitReading reading = qualify_kit(copy.path(), hand);
  EXPECT_EQ(row_of(reading, "sky130_fd_io__top_fixture_qualifies").paths, 1u);
  report("two specify blocks of 1 and 2 paths stop the run, equal counts stand");
}

TEST(Qualification, PortsThatDoNotMapAreRefused) {
  FixtureCopy copy("unmapped");
  std::string spice = vetrace::files::read_text(copy.path() + "/spice/sky130_fd_io_fixture.spice");
  copy.write("spice/sky130_fd_io_fixture.spice",
             vetrace::testing::replaced(spice, "+ vccd vssd", "+ vccd vssd a[1]"));
  KitReading reading = qualify_kit(copy.path(), hand);
  const CellRow& row = row_of(reading, "sky130_fd_io__top_fixture_qualifies");
  EXPECT_FALSE(row.qualifies);
  EXPECT_EQ(row.reason, "ports do not map one to one, SPICE port a[1] has no Verilog port");
  EXPECT_EQ(row.order, 0);
  report("refused: " + row.reason);
}

// A Liberty beyond the two repairs refuses its pad, naming the file and line
TEST(Qualification, LibertyThatDoesNotParseIsRefused) {
  FixtureCopy copy("garbled_liberty");
  std::string file = "lib/sky130_fd_io__top_fixture_qualifies_tt_025C_1v80.lib";
  std::string text = vetrace::files::read_text(copy.path() + "/" + file);
  copy.write(file, vetrace::testing::replaced(text, "\t\tpin (a) {\n", "\t\tpin (a) \n"));
  KitReading reading = qualify_kit(copy.path(), hand);
  const CellRow& row = row_of(reading, "sky130_fd_io__top_fixture_qualifies");
  EXPECT_FALSE(row.qualifies);
  EXPECT_TRUE(vetrace::files::starts_with(
      row.reason, "kit Liberty does not parse, sky130_fd_io__top_fixture_qualifies_tt_025C_1v80.lib:11:"))
      << row.reason;
  report("refused: " + row.reason);
}

TEST(Qualification, PadInHandMustQualify) {
  EXPECT_NE(error_of([] { qualify_kit(fixture, "sky130_fd_io__top_fixture_nospecify"); }).find("does not qualify"),
            std::string::npos);
  EXPECT_NE(error_of([] { qualify_kit(fixture, "nokit_hand"); }).find("is not in the kit"), std::string::npos);
  report("a pad in hand with no specify block, or missing, stops the run");
}

// An assignment of z to PAD is not seen, as doc/pads.rst says
TEST(Qualification, AssignmentToPadNotSeen) {
  FixtureCopy copy("assign");
  std::string verilog = vetrace::files::read_text(copy.path() + "/verilog/sky130_fd_io_fixture.v");
  copy.write("verilog/sky130_fd_io_fixture.v",
             vetrace::testing::replaced(verilog, "  bufif1 (PAD, OUT, VCCD);\n",
                                        "  assign PAD = OUT ? 1'b1 : 1'bz;\n"));
  KitReading reading = qualify_kit(copy.path(), hand);
  EXPECT_EQ(row_of(reading, "sky130_fd_io__top_fixture_nospecify").drives_pad, "none found");
  report("assign PAD = OUT ? 1'b1 : 1'bz shows as none found");
}

TEST(Qualification, FixtureRendering) {
  std::string rendered = render_pads(qualify_kit(fixture, hand), "tests/cases/kit");
  std::string expected = vetrace::testing::read_case_text(fixture + "/pads_expected.rst");
  EXPECT_EQ(rendered, expected);
  EXPECT_EQ(rendered.find(VETRACE_SOURCE_DIR), std::string::npos);
  report("fixture page matches tests/cases/kit/pads_expected.rst, " +
         std::to_string(vetrace::files::lines_of(rendered).size()) + " lines");
}

TEST(Qualification, CommittedPageIsFresh) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_TRUE(root && *root) << "PDK_ROOT is not set, so the kit cannot be read";
  std::string folder = kit_io_folder();
  std::string fresh = render_pads(qualify_kit(folder), shown_kit_folder(folder));
  std::string committed = vetrace::testing::read_case_text(std::string(VETRACE_SOURCE_DIR) + "/doc/pads.rst");
  EXPECT_EQ(committed, fresh) << "doc/pads.rst is stale; run vetrace kit from the project's root";
  EXPECT_EQ(fresh.find(root), std::string::npos);
  report("doc/pads.rst matches a fresh rendering of the kit");
}

TEST(Qualification, CommandWritesAndChecks) {
  FixtureCopy copy("command");
  std::string output = copy.path() + "/pads.rst";
  std::ostringstream out, errors;
  std::vector<std::string> write = {"--kit", fixture, "--output", output, "--in-hand", hand};
  ASSERT_EQ(run_kit(write, out, errors), 0) << errors.str();
  EXPECT_NE(out.str().find("4 top-level cells, 2 qualify"), std::string::npos) << out.str();
  EXPECT_NE(out.str().find("taken with " + hand + ": sky130_fd_io__top_fixture_qualifies"), std::string::npos);
  EXPECT_EQ(vetrace::files::read_text(output),
            render_pads(qualify_kit(fixture, hand), shown_kit_folder(fixture)));

  // Pass a check of the written page
  std::vector<std::string> check = write;
  check.push_back("--check");
  out.str("");
  EXPECT_EQ(run_kit(check, out, errors), 0) << errors.str();

  // Fail a check of an edited page, naming the line
  std::string text = vetrace::files::read_text(output);
  vetrace::files::write_whole_file(output, vetrace::testing::replaced(text, "Release order\n", "Release\n"));
  errors.str("");
  EXPECT_EQ(run_kit(check, out, errors), 1);
  EXPECT_NE(errors.str().find("committed: Release"), std::string::npos) << errors.str();

  // Fail a check with no page, and leave it unwritten
  fs::remove(output);
  EXPECT_EQ(run_kit(check, out, errors), 1);
  EXPECT_FALSE(fs::exists(output));

  // Write nothing from a broken kit or a wrong argument
  EXPECT_EQ(run_kit({"--kit", copy.path() + "/nokit", "--output", output}, out, errors), 2);
  EXPECT_FALSE(fs::exists(output));
  EXPECT_EQ(run_kit({"--nokit"}, out, errors), 2);
  EXPECT_EQ(run_kit({"--output"}, out, errors), 2);
  report("kit wrote the fixture page, --check passed it, failed an edit and a missing page");
}
