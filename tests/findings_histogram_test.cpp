// Error histogram tests
#include <gtest/gtest.h>

#include <stdlib.h>
#include <sys/stat.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "findings/histogram.h"
#include "test_text.h"

namespace fs = std::filesystem;
using vetrace::findings::ErrorSeries;
using vetrace::findings::Histogram;
using vetrace::findings::histogram_table;
using vetrace::findings::make_histogram;
using vetrace::findings::plot_histogram;

using vetrace::testing::error_of;

namespace {

// Temporary folder removed with everything in it
class TemporaryFolder {
 public:
  TemporaryFolder() {
    std::string pattern = (fs::temp_directory_path() / "vetrace_histogram_XXXXXX").string();
    if (!mkdtemp(pattern.data())) throw std::runtime_error("cannot make a temporary folder");
    path_ = pattern;
  }
  ~TemporaryFolder() {
    std::error_code ignored;
    fs::remove_all(path_, ignored);
  }
  const fs::path& path() const { return path_; }

 private:
  fs::path path_;
};

// PATH set to one folder while it lives, then put back as it was
class PathOnly {
 public:
  explicit PathOnly(const fs::path& folder) {
    if (const char* path = std::getenv("PATH")) saved_ = path;
    setenv("PATH", folder.c_str(), 1);
  }
  ~PathOnly() {
    if (saved_) {
      setenv("PATH", saved_->c_str(), 1);
    } else {
      unsetenv("PATH");
    }
  }

 private:
  std::optional<std::string> saved_;
};


std::string text_of(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

const std::string png_signature = "\x89PNG\r\n\x1a\n";

// Label of the one bin a single error lands in, with the default bins
std::string bin_of(double error) {
  Histogram histogram = make_histogram({{"kit", {error}}});
  std::string label;
  for (std::size_t bin = 0; bin < histogram.counts.size(); ++bin) {
    if (histogram.counts[bin][0] == 1) label += histogram.bin_labels[bin];
  }
  return label;
}

// Index of a bin by its label
std::size_t bin_index(const Histogram& histogram, const std::string& label) {
  for (std::size_t bin = 0; bin < histogram.bin_labels.size(); ++bin) {
    if (histogram.bin_labels[bin] == label) return bin;
  }
  throw std::runtime_error("no bin " + label);
}

// Stand-in gnuplot: a shell script holding `body`, alone on PATH in `folder`
void write_fake_gnuplot(const fs::path& folder, const std::string& body) {
  fs::path program = folder / "gnuplot";
  std::ofstream(program) << "#!/bin/sh\n" << body << "\n";
  fs::permissions(program, fs::perms::owner_all);
}

Histogram small_histogram() { return make_histogram({{"kit", {-60, 5, 5}}, {"measured", {250}}}, 50, 100); }

}  // namespace

TEST(HistogramBins, DefaultLabelsRunFromBelowToAbove) {
  Histogram histogram = make_histogram({{"kit", {0}}});
  ASSERT_EQ(histogram.bin_labels.size(), 22u);
  EXPECT_EQ(histogram.bin_labels.front(), "below -100");
  EXPECT_EQ(histogram.bin_labels[1], "-100 to -90");
  EXPECT_EQ(histogram.bin_labels[10], "-10 to 0");
  EXPECT_EQ(histogram.bin_labels[11], "0 to 10");
  EXPECT_EQ(histogram.bin_labels[20], "90 to 100");
  EXPECT_EQ(histogram.bin_labels.back(), "100 and above");
  EXPECT_EQ(histogram.series_names, std::vector<std::string>{"kit"});
  EXPECT_EQ(histogram.counts.size(), 22u);
}

TEST(HistogramBins, EdgesFallInTheBinAbove) {
  EXPECT_EQ(bin_of(-100), "-100 to -90");
  EXPECT_EQ(bin_of(100), "100 and above");
  EXPECT_EQ(bin_of(-100.0001), "below -100");
  EXPECT_EQ(bin_of(0), "0 to 10");
  EXPECT_EQ(bin_of(-90), "-90 to -80");
}

TEST(HistogramBins, JustInsideAndJustOutsideTheLimits) {
  EXPECT_EQ(bin_of(-99.9999), "-100 to -90");
  EXPECT_EQ(bin_of(-100.0001), "below -100");
  EXPECT_EQ(bin_of(99.9999), "90 to 100");
  EXPECT_EQ(bin_of(100.0001), "100 and above");
  EXPECT_EQ(bin_of(-1e9), "below -100");
  EXPECT_EQ(bin_of(1e9), "100 and above");
}

TEST(HistogramBins, MiddleBins) {
  EXPECT_EQ(bin_of(5), "0 to 10");
  EXPECT_EQ(bin_of(-0.5), "-10 to 0");
  EXPECT_EQ(bin_of(42.5), "40 to 50");
}

TEST(HistogramBins, FractionalWidthKeepsExactEdges) {
  Histogram histogram = make_histogram({{"kit", {0.3, -0.3, 0.1}}}, 0.1, 1);
  ASSERT_EQ(histogram.bin_labels.size(), 22u);
  EXPECT_EQ(histogram.counts[bin_index(histogram, "0.3 to 0.4")][0], 1u);
  EXPECT_EQ(histogram.counts[bin_index(histogram, "-0.3 to -0.2")][0], 1u);
  EXPECT_EQ(histogram.counts[bin_index(histogram, "0.1 to 0.2")][0], 1u);
}

TEST(HistogramSeries, EachSeriesInItsOwnColumnInBothOrders) {
  ErrorSeries kit{"combinational kit", {-45, -41, 5}};
  ErrorSeries measured{"combinational measured", {5, 150}};

  // Kit first
  Histogram forward = make_histogram({kit, measured});
  ASSERT_EQ(forward.series_names, (std::vector<std::string>{"combinational kit", "combinational measured"}));
  EXPECT_EQ(forward.counts[bin_index(forward, "-50 to -40")], (std::vector<std::size_t>{2, 0}));
  EXPECT_EQ(forward.counts[bin_index(forward, "0 to 10")], (std::vector<std::size_t>{1, 1}));
  EXPECT_EQ(forward.counts[bin_index(forward, "100 and above")], (std::vector<std::size_t>{0, 1}));

  // Measured first
  Histogram backward = make_histogram({measured, kit});
  ASSERT_EQ(backward.series_names, (std::vector<std::string>{"combinational measured", "combinational kit"}));
  EXPECT_EQ(backward.counts[bin_index(backward, "-50 to -40")], (std::vector<std::size_t>{0, 2}));
  EXPECT_EQ(backward.counts[bin_index(backward, "0 to 10")], (std::vector<std::size_t>{1, 1}));
  EXPECT_EQ(backward.counts[bin_index(backward, "100 and above")], (std::vector<std::size_t>{1, 0}));

  // Sum each column to its series
  for (const Histogram* histogram : {&forward, &backward}) {
    std::vector<std::size_t> totals(2, 0);
    for (const std::vector<std::size_t>& row : histogram->counts) {
      totals[0] += row[0];
      totals[1] += row[1];
    }
    EXPECT_EQ(totals[histogram == &forward ? 0 : 1], 3u);
    EXPECT_EQ(totals[histogram == &forward ? 1 : 0], 2u);
  }
}

TEST(HistogramErrors, BadSeriesThrow) {
  double nan = std::numeric_limits<double>::quiet_NaN();
  double infinity = std::numeric_limits<double>::infinity();
  EXPECT_NE(error_of([] { make_histogram({}); }).find("no series"), std::string::npos);
  EXPECT_NE(error_of([] { make_histogram({{"kit", {}}}); }).find("no errors"), std::string::npos);
  EXPECT_NE(error_of([&] { make_histogram({{"kit", {1, nan}}}); }).find("nan"), std::string::npos);
  EXPECT_NE(error_of([&] { make_histogram({{"kit", {infinity}}}); }).find("inf"), std::string::npos);
  EXPECT_NE(error_of([&] { make_histogram({{"kit", {-infinity}}}); }).find("inf"), std::string::npos);
  EXPECT_NE(error_of([] { make_histogram({{"", {1}}}); }).find("blank"), std::string::npos);
  EXPECT_NE(error_of([] { make_histogram({{" \t", {1}}}); }).find("blank"), std::string::npos);
  EXPECT_NE(error_of([] { make_histogram({{"kit", {1}}, {"kit", {2}}}); }).find("twice"), std::string::npos);
  EXPECT_NE(error_of([] { make_histogram({{"kit\nmeasured", {1}}}); }).find("line break"), std::string::npos);
}

TEST(HistogramErrors, BadBinsThrow) {
  std::vector<ErrorSeries> series = {{"kit", {1}}};
  double nan = std::numeric_limits<double>::quiet_NaN();
  EXPECT_NE(error_of([&] { make_histogram(series, 0); }).find("not positive"), std::string::npos);
  EXPECT_NE(error_of([&] { make_histogram(series, -10); }).find("not positive"), std::string::npos);
  EXPECT_NE(error_of([&] { make_histogram(series, nan); }).find("not positive"), std::string::npos);
  EXPECT_NE(error_of([&] { make_histogram(series, 30); }).find("whole bins"), std::string::npos);
  EXPECT_NE(error_of([&] { make_histogram(series, 15); }).find("whole bins"), std::string::npos);
  EXPECT_NE(error_of([&] { make_histogram(series, 200); }).find("whole bins"), std::string::npos);
  EXPECT_NE(error_of([&] { make_histogram(series, 10, 0); }).find("limit"), std::string::npos);
  EXPECT_NE(error_of([&] { make_histogram(series, 0.01, 100); }).find("more than"), std::string::npos);

  // Accept the widths that divide the limit
  EXPECT_EQ(make_histogram(series, 25).bin_labels.size(), 10u);
  EXPECT_EQ(make_histogram(series, 100).bin_labels.size(), 4u);
}

TEST(HistogramTable, SmallHistogramInFull) {
  const std::string expected =
      "| error (%) | kit | measured |\n"
      "| --- | --- | --- |\n"
      "| below -100 | 0 | 0 |\n"
      "| -100 to -50 | 1 | 0 |\n"
      "| -50 to 0 | 0 | 0 |\n"
      "| 0 to 50 | 2 | 0 |\n"
      "| 50 to 100 | 0 | 0 |\n"
      "| 100 and above | 0 | 1 |\n"
      "| total | 3 | 1 |\n";
  EXPECT_EQ(histogram_table(small_histogram()), expected);
}

TEST(HistogramTable, PipeInANameIsEscaped) {
  Histogram histogram = make_histogram({{"kit | typical", {5}}}, 100, 100);
  EXPECT_EQ(histogram_table(histogram),
            "| error (%) | kit \\| typical |\n"
            "| --- | --- |\n"
            "| below -100 | 0 |\n"
            "| -100 to 0 | 0 |\n"
            "| 0 to 100 | 1 |\n"
            "| 100 and above | 0 |\n"
            "| total | 1 |\n");
}

TEST(HistogramErrors, GarbledHistogramThrows) {
  TemporaryFolder folder;
  std::string png = (folder.path() / "garbled.png").string();

  // Drop a row of counts
  Histogram short_rows = small_histogram();
  short_rows.counts.pop_back();
  EXPECT_NE(error_of([&] { histogram_table(short_rows); }).find("rows of counts"), std::string::npos);
  EXPECT_NE(error_of([&] { plot_histogram(short_rows, png, "garbled"); }).find("rows of counts"), std::string::npos);

  // Add a count to one row
  Histogram wide_row = small_histogram();
  wide_row.counts[2].push_back(7);
  EXPECT_NE(error_of([&] { histogram_table(wide_row); }).find("3 counts for 2 series"), std::string::npos);
  EXPECT_NE(error_of([&] { plot_histogram(wide_row, png, "garbled"); }).find("3 counts"), std::string::npos);

  // Repeat a name and empty the whole
  Histogram repeated = small_histogram();
  repeated.series_names[1] = "kit";
  EXPECT_NE(error_of([&] { histogram_table(repeated); }).find("twice"), std::string::npos);
  EXPECT_NE(error_of([] { histogram_table(Histogram{}); }).find("no bins"), std::string::npos);
  EXPECT_FALSE(fs::exists(png));
}

TEST(HistogramPlot, GnuplotMissingFromPathThrows) {
  TemporaryFolder folder;
  fs::path empty = folder.path() / "empty";
  fs::create_directories(empty);
  std::string png = (folder.path() / "missing.png").string();
  const char* before = std::getenv("PATH");
  std::string saved = before ? before : "";
  {
    PathOnly path(empty);
    EXPECT_NE(error_of([&] { plot_histogram(small_histogram(), png, "no gnuplot"); }).find("gnuplot is not on PATH"),
              std::string::npos);
  }
  const char* after = std::getenv("PATH");
  EXPECT_EQ(std::string(after ? after : ""), saved);
  EXPECT_FALSE(fs::exists(png));
}

TEST(HistogramPlot, PathWithoutPngSuffixThrows) {
  TemporaryFolder folder;
  std::string path = (folder.path() / "histogram.svg").string();
  EXPECT_NE(error_of([&] { plot_histogram(small_histogram(), path, "svg"); }).find("does not end in .png"),
            std::string::npos);
}

TEST(HistogramPlot, GnuplotExitingNonzeroThrows) {
  TemporaryFolder folder;
  write_fake_gnuplot(folder.path(), "echo 'line 3: undefined variable'\nexit 3");
  PathOnly path(folder.path());
  std::string error = error_of([&] { plot_histogram(small_histogram(), (folder.path() / "h.png").string(), "t"); });
  EXPECT_NE(error.find("exit 3"), std::string::npos) << error;
  EXPECT_NE(error.find("undefined variable"), std::string::npos) << error;
}

// The stand-in writes a good PNG and exits 0, so only its log can fail the plot
TEST(HistogramPlot, WarningOrErrorInTheLogThrows) {
  for (const std::string line : {"warning: font not found", "WARNING: empty range", "Plot Error ignored"}) {
    TemporaryFolder folder;
    std::string png = (folder.path() / "h.png").string();
    write_fake_gnuplot(folder.path(), "echo '" + line + "'\nprintf '\\211PNG\\r\\n\\032\\nrest' > '" + png + "'");
    PathOnly path(folder.path());
    std::string error = error_of([&] { plot_histogram(small_histogram(), png, "t"); });
    EXPECT_NE(error.find("reported problems"), std::string::npos) << line << ": " << error;
    EXPECT_NE(error.find(line), std::string::npos) << error;
  }
}

TEST(HistogramPlot, MissingEmptyOrForeignPngThrows) {
  TemporaryFolder folder;
  std::string png = (folder.path() / "h.png").string();
  PathOnly path(folder.path());

  // Leave no PNG, with an earlier good one in its place
  std::ofstream(png, std::ios::binary) << png_signature << "earlier";
  write_fake_gnuplot(folder.path(), "exit 0");
  EXPECT_NE(error_of([&] { plot_histogram(small_histogram(), png, "t"); }).find("wrote no"), std::string::npos);

  // Leave an empty PNG
  write_fake_gnuplot(folder.path(), ": > '" + png + "'");
  EXPECT_NE(error_of([&] { plot_histogram(small_histogram(), png, "t"); }).find("empty"), std::string::npos);

  // Leave a file that is not a PNG
  write_fake_gnuplot(folder.path(), "echo 'GIF89a' > '" + png + "'");
  EXPECT_NE(error_of([&] { plot_histogram(small_histogram(), png, "t"); }).find("PNG signature"), std::string::npos);
}

TEST(HistogramPlot, RealPlotWritesPngDataAndScript) {
  TemporaryFolder folder;
  fs::path png = folder.path() / "plots" / "error_histogram.png";
  plot_histogram(small_histogram(), png.string(), "Kit and measured errors, tt_025C");

  // Check the PNG
  ASSERT_TRUE(fs::is_regular_file(png));
  std::string picture = text_of(png);
  ASSERT_GT(picture.size(), png_signature.size());
  EXPECT_EQ(picture.substr(0, png_signature.size()), png_signature);

  // Check the counts beside it
  fs::path stem = folder.path() / "plots" / "error_histogram";
  EXPECT_EQ(text_of(stem.string() + ".dat"),
            "# Error histogram counts, one row a bin and one column a series\n"
            "# bin\tkit\tmeasured\n"
            "\"below -100\"\t0\t0\n"
            "\"-100 to -50\"\t1\t0\n"
            "\"-50 to 0\"\t0\t0\n"
            "\"0 to 50\"\t2\t0\n"
            "\"50 to 100\"\t0\t0\n"
            "\"100 and above\"\t0\t1\n");

  // Check the script and the quiet log
  std::string script = text_of(stem.string() + ".gp");
  EXPECT_NE(script.find("pngcairo"), std::string::npos);
  EXPECT_EQ(script.find("timestamp"), std::string::npos);
  EXPECT_EQ(text_of(stem.string() + ".gnuplot.log"), "");

  // Plot again for the same bytes
  fs::path again = folder.path() / "again.png";
  plot_histogram(small_histogram(), again.string(), "Kit and measured errors, tt_025C");
  EXPECT_EQ(text_of(again), picture);
}

TEST(HistogramPlot, QuotesInTitleAndNamesReachGnuplot) {
  TemporaryFolder folder;
  fs::path png = folder.path() / "quoted.png";
  Histogram histogram = make_histogram({{"kit's view", {1, 2}}, {"measured \"typ\"", {-5}}});
  plot_histogram(histogram, png.string(), "It's the pad's error");
  EXPECT_EQ(text_of(png).substr(0, png_signature.size()), png_signature);
}
