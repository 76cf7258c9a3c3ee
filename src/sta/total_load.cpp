// OpenSTA load on PAD
#include "sta/total_load.h"

#include <cmath>
#include <filesystem>
#include <iomanip>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "liberty/reader.h"
#include "files/files.h"
#include "report/kit_median.h"

namespace vetrace::sta {

namespace fs = std::filesystem;

namespace {

constexpr const char* capacitance_name = "total_output_net_capacitance";

std::string number_text(double value) {
  std::ostringstream text;
  text << std::setprecision(10) << value;
  return text.str();
}

// A path in Tcl braces; a brace or backslash in it is refused rather than escaped
std::string braced(const std::string& path) {
  if (path.find_first_of("{}\\") != std::string::npos)
    throw std::runtime_error("a path with a brace or backslash cannot go into run.tcl: " + path);
  return "{" + path + "}";
}

TotalLoadResult refused(TotalLoadResult result, const std::vector<std::string>& failures, std::ostream& progress) {
  result.pass = false;
  result.failures.insert(result.failures.end(), failures.begin(), failures.end());
  for (const std::string& failure : failures) progress << "opensta: FAILED: " << failure << "\n";
  progress << "opensta: FAIL, the load check did not run" << std::endl;
  return result;
}

}  // namespace

std::vector<NetCapacitance> total_output_net_capacitances(const std::string& text) {
  static const std::regex pattern(R"(\s*\|?\s*total_output_net_capacitance = ([0-9]+(\.([0-9]+))?)\s*)");
  std::vector<NetCapacitance> values;
  std::vector<std::string> lines = files::lines_of(text);
  for (std::size_t index = 0; index < lines.size(); ++index) {
    if (lines[index].find(capacitance_name) == std::string::npos) continue;

    // Read one line whole, a long one refused before the regex, which recurses once a character
    std::smatch match;
    if (lines[index].size() > 200 || !std::regex_match(lines[index], match, pattern))
      throw std::runtime_error("line " + std::to_string(index + 1) + " does not read as " + capacitance_name +
                               " = NUMBER: " + lines[index].substr(0, 80));
    NetCapacitance value;
    value.value_pf = std::strtod(match[1].str().c_str(), nullptr);
    if (!std::isfinite(value.value_pf))
      throw std::runtime_error("line " + std::to_string(index + 1) + " gives a capacitance out of range");
    value.decimals = static_cast<int>(match[3].length());
    value.line = static_cast<int>(index + 1);
    values.push_back(value);
  }
  if (values.empty()) throw std::runtime_error(std::string("no ") + capacitance_name + " line");
  return values;
}

TotalLoadResult check_total_load(const std::string& text, double expected_pf) {
  TotalLoadResult result;
  result.expected_pf = expected_pf;
  if (!std::isfinite(expected_pf) || !(expected_pf > 0))
    result.failures.push_back("the expected total " + number_text(expected_pf) + " pF is not positive");

  // Find the markers and any warning or error
  const std::string section = std::string(total_load_marker) + "section report_dcalc";
  const std::string done = std::string(total_load_marker) + "done";
  std::vector<std::string> lines = files::lines_of(text);
  int section_line = 0;
  int done_line = 0;
  for (std::size_t index = 0; index < lines.size(); ++index) {
    int line = static_cast<int>(index + 1);
    if (lines[index] == section) {
      if (section_line) result.failures.push_back("line " + std::to_string(line) + ": a second " + section);
      section_line = line;
    } else if (lines[index] == done) {
      if (done_line) result.failures.push_back("line " + std::to_string(line) + ": a second " + done);
      done_line = line;
    }
    if (lines[index].find("Warning") != std::string::npos || lines[index].find("Error") != std::string::npos)
      result.failures.push_back("line " + std::to_string(line) + ": " + lines[index]);
  }
  if (!section_line) result.failures.push_back("no line " + section);
  if (!done_line) result.failures.push_back("no line " + done);
  if (section_line && done_line && done_line < section_line)
    result.failures.push_back(done + " comes before " + section);

  // Read the capacitances of the section
  if (section_line && done_line > section_line) {
    std::string section_text;
    for (int line = section_line + 1; line < done_line; ++line) section_text += lines[line - 1] + "\n";
    try {
      result.values = total_output_net_capacitances(section_text);
    } catch (const std::runtime_error& error) {
      result.failures.push_back("report_dcalc section after line " + std::to_string(section_line) + ": " +
                                error.what());
    }
    for (NetCapacitance& value : result.values) value.line += section_line;
  }

  // Hold each value to half a unit of its last digit
  for (const NetCapacitance& value : result.values) {
    double limit = 0.5 * std::pow(10.0, -value.decimals);
    double deviation = std::fabs(value.value_pf - expected_pf);
    if (!(deviation <= limit))
      result.failures.push_back("line " + std::to_string(value.line) + ": " + capacitance_name + " " +
                                number_text(value.value_pf) + " pF is " + number_text(deviation) +
                                " pF from the expected " + number_text(expected_pf) + " pF, past half a unit of its "
                                "last digit, " + number_text(limit) + " pF");
  }
  result.pass = result.failures.empty();
  return result;
}

TotalLoadResult run_total_load(const TotalLoadRun& run, std::ostream& progress) {
  TotalLoadResult result;
  progress << "opensta: load check in " << run.run_folder << ", " << number_text(run.pad_load_pf)
           << " pF on net pad and " << number_text(run.out_transition_ns) << " ns on port out" << std::endl;

  // Refuse a run that cannot start
  std::vector<std::string> missing;
  if (run.run_folder.empty()) missing.push_back("the run has no run folder");
  fs::path root = fs::absolute(run.project_root);
  fs::path script = root / total_load_script;
  for (const std::string& path : {run.liberty_file, script.string(), (root / "sta/pad_ring.v").string()}) {
    std::error_code error;
    if (!fs::is_regular_file(path, error)) missing.push_back("missing file " + path);
  }
  if (files::find_on_path(run.sta_program).empty()) missing.push_back(run.sta_program + " is not on PATH");
  if (!missing.empty()) return refused(result, missing, progress);

  try {
    // Read the PAD capacitance the total must hold
    double pad_pf = report::pad_capacitance(liberty::parse_file(run.liberty_file), total_load_cell, "written");
    result.expected_pf = run.pad_load_pf + pad_pf;
    progress << "opensta: pin PAD capacitance " << number_text(pad_pf) << " pF in " << run.liberty_file
             << ", expected total " << number_text(result.expected_pf) << " pF" << std::endl;

    // Write the inputs and run sta
    fs::path folder = fs::absolute(run.run_folder);
    fs::create_directories(folder);
    fs::path run_script = folder / "run.tcl";
    std::string text = "# OpenSTA load check, written by vetrace\n";
    text += "set liberty_file " + braced(fs::absolute(run.liberty_file).string()) + "\n";
    text += "set pad_load " + number_text(run.pad_load_pf) + "\n";
    text += "set out_transition " + number_text(run.out_transition_ns) + "\n";
    text += "source " + braced(script.string()) + "\n";
    files::write_whole_file(run_script.string(), text);
    result.log_path = (folder / "total_load.log").string();
    progress << "opensta: sta -no_init -no_splash -exit " << run_script.filename().string() << ", log in "
             << result.log_path << std::endl;
    files::ProgramRun sta =
        files::run_program(run.sta_program, {"-no_init", "-no_splash", "-exit", run_script.string()}, result.log_path);

    // Judge the log, after any failure of the run itself
    double expected = result.expected_pf;
    std::string log_path = result.log_path;
    result = check_total_load(sta.output, expected);
    result.log_path = log_path;
    if (sta.exit_code != 0) {
      result.failures.insert(result.failures.begin(), "sta ended with " + sta.how);
      result.pass = false;
    }
  } catch (const std::exception& error) {
    return refused(result, {error.what()}, progress);
  }

  // Report the verdict
  for (const NetCapacitance& value : result.values)
    progress << "opensta:   line " << value.line << ": " << capacitance_name << " = " << number_text(value.value_pf)
             << "\n";
  for (const std::string& failure : result.failures) progress << "opensta: FAILED: " << failure << "\n";
  progress << "opensta: " << (result.pass ? "PASS" : "FAIL") << std::endl;
  return result;
}

}  // namespace vetrace::sta
