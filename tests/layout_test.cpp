// Floors of the source tree
#include <gtest/gtest.h>

#include <filesystem>
#include <iostream>
#include <map>
#include <regex>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "files/files.h"

namespace fs = std::filesystem;

namespace {

const std::string source_root = VETRACE_SOURCE_DIR;

// One include of one folder by another
struct Include {
  std::string file;
  int line = 0;
  std::string from;
  std::string to;
};

// Folders linked by one vetrace_links line
struct Link {
  int line = 0;
  std::string from;
  std::vector<std::string> to;
};

// Floor of each folder from the first list-table of doc/layout.rst
std::map<std::string, int> read_floors(const std::string& text) {
  std::map<std::string, int> floors;
  auto lines = vetrace::files::lines_of(text);
  for (size_t k = 0; k + 1 < lines.size(); k++) {
    std::string row = vetrace::files::trimmed(lines[k]);
    if (row.rfind("* - ", 0) != 0) continue;
    std::string first = row.substr(4);
    if (first == "floor") continue;
    if (first == "folder") break;

    // read the floor number and the folders below it
    double floor = 0;
    if (!vetrace::files::read_number(first, floor) || floor != static_cast<int>(floor) || floor < 0)
      throw std::runtime_error("layout table line " + std::to_string(k + 1) + ": no floor number in '" + row + "'");
    std::string folders = vetrace::files::trimmed(lines[k + 1]);
    if (folders.rfind("- ", 0) != 0)
      throw std::runtime_error("layout table line " + std::to_string(k + 2) + ": no folders after floor " + first);
    for (const auto& folder : vetrace::files::words_of(folders.substr(2))) {
      if (!floors.emplace(folder, static_cast<int>(floor)).second)
        throw std::runtime_error("layout table: folder " + folder + " listed twice");
    }
  }
  if (floors.empty()) throw std::runtime_error("layout table: no floor rows");
  return floors;
}

// Every #include "folder/..." of src/, main.cpp counted as its own folder
std::vector<Include> read_includes(const std::string& root) {
  std::vector<Include> includes;
  std::regex pattern(R"re(^\s*#\s*include\s+"([A-Za-z0-9_]+)/)re");
  for (const auto& entry : fs::recursive_directory_iterator(root + "/src")) {
    if (!entry.is_regular_file()) continue;
    fs::path path = entry.path();
    fs::path relative = fs::relative(path, root + "/src");
    std::string from = relative.has_parent_path() ? relative.begin()->string() : relative.string();
    auto lines = vetrace::files::lines_of(vetrace::files::read_text(path.string()));
    for (size_t k = 0; k < lines.size(); k++) {
      std::smatch match;
      if (std::regex_search(lines[k], match, pattern))
        includes.push_back({relative.string(), static_cast<int>(k + 1), from, match[1]});
    }
  }
  if (includes.empty()) throw std::runtime_error("no include found under " + root + "/src");
  return includes;
}

std::vector<Link> read_links(const std::string& text) {
  std::vector<Link> links;
  std::regex pattern(R"re(^\s*vetrace_links\(([^)]*)\))re");
  auto lines = vetrace::files::lines_of(text);
  for (size_t k = 0; k < lines.size(); k++) {
    std::smatch match;
    if (!std::regex_search(lines[k], match, pattern)) continue;
    auto words = vetrace::files::words_of(match[1]);
    if (words.size() < 2) throw std::runtime_error("CMakeLists.txt:" + std::to_string(k + 1) + ": a link names no folder");
    links.push_back({static_cast<int>(k + 1), words.front(), {words.begin() + 1, words.end()}});
  }
  if (links.empty()) throw std::runtime_error("CMakeLists.txt: no vetrace_links line");
  return links;
}

// Failures of the includes and links against the floors
std::vector<std::string> layout_failures(const std::map<std::string, int>& floors, const std::vector<Include>& includes,
                                         const std::vector<Link>& links) {
  std::vector<std::string> failures;
  auto floor_of = [&](const std::string& folder, const std::string& where) {
    auto found = floors.find(folder);
    if (found == floors.end()) {
      failures.push_back(where + ": folder " + folder + " has no floor in doc/layout.rst");
      return -1;
    }
    return found->second;
  };

  // refuse an include up a floor
  std::set<std::pair<std::string, std::string>> pairs;
  for (const auto& include : includes) {
    std::string where = "src/" + include.file + ":" + std::to_string(include.line);
    int from = floor_of(include.from, where), to = floor_of(include.to, where);
    if (from < 0 || to < 0) continue;
    if (to > from) {
      failures.push_back(where + ": " + include.from + " (floor " + std::to_string(from) + ") includes " + include.to +
                         " (floor " + std::to_string(to) + ")");
    }
    if (include.from != include.to) pairs.insert({include.from, include.to});
  }

  // refuse two folders that include each other
  for (const auto& [from, to] : pairs) {
    if (from < to && pairs.count({to, from})) failures.push_back("folders " + from + " and " + to + " include each other");
  }

  // refuse a link up a floor, and an include whose folder is not linked
  std::map<std::string, std::set<std::string>> linked;
  for (const auto& link : links) {
    std::string where = "CMakeLists.txt:" + std::to_string(link.line);
    int from = floor_of(link.from, where);
    for (const auto& to : link.to) {
      int target = floor_of(to, where);
      if (from >= 0 && target > from) {
        failures.push_back(where + ": " + link.from + " (floor " + std::to_string(from) + ") links " + to +
                           " (floor " + std::to_string(target) + ")");
      }
      linked[link.from].insert(to);
    }
  }
  for (const auto& [from, to] : pairs) {
    if (from == "main.cpp") continue;
    if (!linked[from].count(to)) failures.push_back("CMakeLists.txt: " + from + " includes " + to + " but does not link it");
  }
  return failures;
}

struct Tree {
  std::map<std::string, int> floors;
  std::vector<Include> includes;
  std::vector<Link> links;
};

Tree read_tree() {
  Tree tree;
  tree.floors = read_floors(vetrace::files::read_text(source_root + "/doc/layout.rst"));
  tree.includes = read_includes(source_root);
  tree.links = read_links(vetrace::files::read_text(source_root + "/CMakeLists.txt"));
  return tree;
}

void show(const std::vector<std::string>& failures) {
  for (const auto& failure : failures) std::cout << "layout: " << failure << "\n";
}

}  // namespace

TEST(Layout, SourceTreeKeepsItsFloors) {
  Tree tree = read_tree();
  std::cout << "layout: " << tree.floors.size() << " folders, " << tree.includes.size() << " includes, "
            << tree.links.size() << " link lines\n";
  auto failures = layout_failures(tree.floors, tree.includes, tree.links);
  show(failures);
  EXPECT_TRUE(failures.empty());

  // every folder of src/ has a floor
  for (const auto& entry : fs::directory_iterator(source_root + "/src")) {
    std::string name = entry.path().filename().string();
    EXPECT_TRUE(tree.floors.count(name)) << name;
  }
}

TEST(Layout, BackIncludeFails) {
  Tree tree = read_tree();
  tree.includes.push_back({"files/files.cpp", 3, "files", "commands"});
  auto failures = layout_failures(tree.floors, tree.includes, tree.links);
  show(failures);
  ASSERT_FALSE(failures.empty());
  EXPECT_NE(failures.front().find("files (floor 0) includes commands (floor 3)"), std::string::npos);
}

TEST(Layout, IncludeOneFloorUpFails) {
  Tree tree = read_tree();
  tree.includes.push_back({"pad/pad.cpp", 9, "pad", "report"});
  auto failures = layout_failures(tree.floors, tree.includes, tree.links);
  show(failures);
  ASSERT_FALSE(failures.empty());
  EXPECT_NE(failures.front().find("pad (floor 1) includes report (floor 2)"), std::string::npos);
}

TEST(Layout, MutualIncludeOnOneFloorFails) {
  Tree tree = read_tree();
  tree.includes.push_back({"sdf/a.cpp", 1, "sdf", "characterise"});
  tree.includes.push_back({"characterise/b.cpp", 1, "characterise", "sdf"});
  auto failures = layout_failures(tree.floors, tree.includes, tree.links);
  show(failures);
  bool found = false;
  for (const auto& failure : failures) found = found || failure == "folders characterise and sdf include each other";
  EXPECT_TRUE(found);
}

TEST(Layout, LinkUpAFloorAndUnlinkedIncludeFail) {
  Tree tree = read_tree();
  tree.links.push_back({999, "liberty", {"sta"}});
  tree.includes.push_back({"check/c.cpp", 1, "check", "findings"});
  auto failures = layout_failures(tree.floors, tree.includes, tree.links);
  show(failures);
  ASSERT_EQ(failures.size(), 2u);
  EXPECT_NE(failures[0].find("liberty (floor 0) links sta (floor 2)"), std::string::npos);
  EXPECT_NE(failures[1].find("check includes findings but does not link it"), std::string::npos);
}

TEST(Layout, FolderWithoutFloorFails) {
  Tree tree = read_tree();
  tree.includes.push_back({"nokit/x.cpp", 1, "nokit", "files"});
  auto failures = layout_failures(tree.floors, tree.includes, tree.links);
  show(failures);
  ASSERT_EQ(failures.size(), 1u);
  EXPECT_NE(failures.front().find("folder nokit has no floor"), std::string::npos);
}

TEST(Layout, GarbledOrMissingTableFails) {
  EXPECT_THROW(read_floors("Source layout\n=============\n\nno table\n"), std::runtime_error);
  EXPECT_THROW(read_floors("   * - floor\n     - folders\n   * - two\n     - files\n"), std::runtime_error);
  EXPECT_THROW(read_floors("   * - 0\n     - files\n   * - 1\n     - files\n"), std::runtime_error);
  EXPECT_THROW(read_floors("   * - 0\n   * - 1\n     - pad\n"), std::runtime_error);
  EXPECT_THROW(vetrace::files::read_text(source_root + "/doc/nokit_layout.rst"), std::runtime_error);
  EXPECT_THROW(read_links("add_library(x)\n"), std::runtime_error);
}
