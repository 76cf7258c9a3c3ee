// Session benchmark slice tests
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include <unistd.h>

#include "characterise/bench.h"
#include "characterise/characterise.h"

using vetrace::characterise::DataResult;
using vetrace::characterise::StimulusKind;
using vetrace::characterise::require_slice_ok;
using vetrace::characterise::result_line;

namespace fs = std::filesystem;

namespace {

void report(const std::string& message) { std::cout << "[bench] " << message << std::endl; }

DataResult result_of(int index, bool ok) {
  DataResult result;
  result.stimulus.index = index;
  result.stimulus.kind = StimulusKind::grid;
  result.stimulus.transition = 0.01;
  result.stimulus.total_load = 0.64468 + index;
  result.stimulus.external_load = 0.01 + index;
  result.ok = ok;
  if (ok) {
    result.rise = {2.5 + index, 0.4};
    result.fall = {2.7 + index, 0.5};
  } else {
    result.message = "output: no rising crossing of 1.65 V after 1 ns";
  }
  return result;
}

// Write a slice's results.tsv and return its path
std::string write_slice(const std::string& name, const std::vector<std::string>& lines) {
  fs::path folder = fs::temp_directory_path() / ("vetrace_bench_" + name + "_" + std::to_string(::getpid()));
  fs::create_directories(folder);
  std::ofstream out(folder / "results.tsv");
  for (const auto& line : lines) out << line;
  return (folder / "results.tsv").string();
}

}  // namespace

TEST(BenchSlice, AllMeasuredPasses) {
  std::string path = write_slice("ok", {result_line(result_of(0, true)), result_line(result_of(1, true))});
  EXPECT_NO_THROW(require_slice_ok(path, 2));
  report("two measured stimuli accepted");
  fs::remove_all(fs::path(path).parent_path());
}

TEST(BenchSlice, PlantedFailedLineIsRefused) {
  // one failed stimulus among measured ones, first and last
  for (int failed : {0, 2}) {
    std::vector<std::string> lines;
    for (int index = 0; index < 3; index++) lines.push_back(result_line(result_of(index, index != failed)));
    std::string path = write_slice("failed" + std::to_string(failed), lines);
    try {
      require_slice_ok(path, 3);
      FAIL() << "a slice with stimulus " << failed << " failed was accepted";
    } catch (const std::runtime_error& error) {
      report(error.what());
      EXPECT_NE(std::string(error.what()).find("stimulus " + std::to_string(failed) + " failed"), std::string::npos);
    }
    fs::remove_all(fs::path(path).parent_path());
  }
}

TEST(BenchSlice, MissingShortOrGarbledSliceIsRefused) {
  EXPECT_THROW(require_slice_ok("no_such_folder/results.tsv", 1), std::runtime_error);

  // one result short of the slice
  std::string short_path = write_slice("short", {result_line(result_of(0, true))});
  EXPECT_THROW(require_slice_ok(short_path, 2), std::runtime_error);
  fs::remove_all(fs::path(short_path).parent_path());

  // a line cut in half
  std::string line = result_line(result_of(0, true));
  std::string garbled_path = write_slice("garbled", {line.substr(0, line.size() / 2) + "\n"});
  EXPECT_THROW(require_slice_ok(garbled_path, 1), std::runtime_error);
  fs::remove_all(fs::path(garbled_path).parent_path());
  report("missing, short and garbled slices refused");
}
