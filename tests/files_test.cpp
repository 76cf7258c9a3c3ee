// Whole-file writing tests
#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "files/files.h"

namespace fs = std::filesystem;
using vetrace::files::write_whole_file;

namespace {

fs::path fresh_folder(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("vetrace_files_" + name + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  return folder;
}

std::string text_of(const fs::path& path) {
  std::ifstream in(path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

}  // namespace

TEST(WholeFile, WritesTextAndParentFolders) {
  fs::path folder = fresh_folder("write");
  fs::path target = folder / "deeper" / "table.csv";
  write_whole_file(target.string(), "a,b\n1,2\n");
  EXPECT_EQ(text_of(target), "a,b\n1,2\n");
  EXPECT_FALSE(fs::exists(target.string() + ".partial"));
  fs::remove_all(folder);
  std::cout << "[files] wrote a table and its parent folders" << std::endl;
}

// A folder in the place of the file makes the rename fail, and the temporary must go with it
TEST(WholeFile, FailedRenameLeavesNoTemporary) {
  fs::path folder = fresh_folder("blocked");
  fs::path target = folder / "states.csv";
  fs::create_directories(target / "inside");
  EXPECT_THROW(write_whole_file(target.string(), "state\n"), std::runtime_error);
  EXPECT_FALSE(fs::exists(target.string() + ".partial"));
  EXPECT_TRUE(fs::is_directory(target));
  fs::remove_all(folder);
  std::cout << "[files] a blocked rename left no .partial" << std::endl;
}

TEST(WholeFile, UnwritableFolderThrows) {
  fs::path folder = fresh_folder("unwritable");
  fs::create_directories(folder);
  fs::path target = folder / "missing_parent_is_a_file" / "table.csv";
  std::ofstream(folder / "missing_parent_is_a_file") << "file, not a folder\n";
  EXPECT_THROW(write_whole_file(target.string(), "x\n"), std::runtime_error);
  fs::remove_all(folder);
}

TEST(TextHelpers, LinesWordsNumbersAndTrim) {
  std::cout << "[files] lines with and without a carriage return, words, whole numbers and trimmed text" << std::endl;
  EXPECT_EQ(vetrace::files::lines_of("a\r\nb\n\nc"), (std::vector<std::string>{"a", "b", "", "c"}));
  EXPECT_EQ(vetrace::files::words_of("  1.5\tdata  arrival "), (std::vector<std::string>{"1.5", "data", "arrival"}));
  EXPECT_EQ(vetrace::files::trimmed(" \t x y\r\n"), "x y");
  EXPECT_EQ(vetrace::files::trimmed(" \t\r\n"), "");
  EXPECT_TRUE(vetrace::files::starts_with("timed_path: done", "timed_path: "));
  EXPECT_FALSE(vetrace::files::starts_with("timed", "timed_path: "));

  // Refuse a word with anything left over, an empty word and a number out of range
  double value = 0;
  EXPECT_TRUE(vetrace::files::read_number("-1.9474", value));
  EXPECT_DOUBLE_EQ(value, -1.9474);
  EXPECT_FALSE(vetrace::files::read_number("1.94x4", value));
  EXPECT_FALSE(vetrace::files::read_number("", value));
  EXPECT_FALSE(vetrace::files::read_number("1e999", value));
}

TEST(TextHelpers, LowerCaseTouchesLettersOnly) {
  EXPECT_EQ(vetrace::files::lower_case("DM0[2] OE_N<0> Vdd"), "dm0[2] oe_n<0> vdd");
  EXPECT_EQ(vetrace::files::lower_case(""), "");
}
