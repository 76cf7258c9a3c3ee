// OpenSTA read check
#include "sta/read_all.h"

#include <fcntl.h>
#include <signal.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "files/files.h"

namespace vetrace::sta {

namespace fs = std::filesystem;
using files::lines_of;
using files::starts_with;
using files::trimmed;

namespace {

// Characters of the longest report line read, far past any line OpenSTA prints
constexpr std::size_t maximum_report_line = 1000;


// Marker phases in the order read_all.tcl prints them
enum Phase { liberty_phase, verilog_phase, link_phase, sdf_phase, delay_phase, check_phase, done_phase };

bool is_rule(const std::string& line) {
  std::string text = trimmed(line);
  return text.size() >= 10 && text.find_first_not_of('-') == std::string::npos;
}

// A count of at most nine digits, so it cannot overflow
bool parse_count(const std::string& digits, int& value) {
  if (digits.empty() || digits.size() > 9) return false;
  value = std::stoi(digits);
  return true;
}

std::string numbered(size_t line_number, const std::string& line) {
  if (line.size() > maximum_report_line)
    return "line " + std::to_string(line_number) + ": " + line.substr(0, 80) + "... (" +
           std::to_string(line.size()) + " characters)";
  return "line " + std::to_string(line_number) + ": " + line;
}

// Reads one report_annotated_delay or report_annotated_check report, one step at a time
class ReportReader {
 public:
  ReportReader(AnnotationReport& report, std::string type_heading)
      : report_(report), type_heading_(std::move(type_heading)) {}

  // Places one non-blank line; false when the line does not fit the step the report is at
  bool take(const std::string& line) {
    // Refuse a long line before any regex, since std::regex recurses once a character
    if (line.size() > maximum_report_line) return false;
    static const std::regex heading_pattern(R"(^\S.*\s+Total\s+Annotated\s+Annotated\s*$)");
    static const std::regex row_pattern(R"(^(\S.*\S)\s+(\d+)\s+(\d+)\s+(\d+)\s*$)");
    static const std::regex totals_pattern(R"(^\s+(\d+)\s+(\d+)\s+(\d+)\s*$)");
    static const std::regex arc_pattern(R"(^ (\S.*?)\s+(\S+) -> (\S+)(?:\s+(.*\S))?\s*$)");
    std::smatch match;

    switch (step_) {
      case Step::not_heading:
        if (trimmed(line) != "Not") return false;
        step_ = Step::type_heading;
        return true;

      case Step::type_heading:
        if (!starts_with(line, type_heading_) || !std::regex_match(line, heading_pattern)) return false;
        step_ = Step::top_rule;
        return true;

      case Step::top_rule:
        if (!is_rule(line)) return false;
        step_ = Step::rows;
        return true;

      case Step::rows: {
        if (is_rule(line)) {
          step_ = Step::totals;
          return true;
        }
        if (!std::regex_match(line, match, row_pattern)) return false;
        CountRow row;
        row.label = match[1];
        if (!read_counts(match, row)) return false;
        report_.rows.push_back(row);
        return true;
      }

      case Step::totals:
        if (!std::regex_match(line, match, totals_pattern)) return false;
        if (!read_counts(match, report_.totals, 1)) return false;
        report_.has_totals = true;
        step_ = Step::arcs_heading;
        return true;

      case Step::arcs_heading:
        if (trimmed(line) != "Annotated Arcs") return false;
        report_.listed = true;
        step_ = Step::arcs;
        return true;

      case Step::arcs: {
        if (!std::regex_match(line, match, arc_pattern)) return false;
        AnnotatedArc arc;
        arc.kind = match[1];
        arc.from = match[2];
        arc.to = match[3];
        arc.condition = match[4].matched ? match[4].str() : "";
        report_.arcs.push_back(arc);
        return true;
      }
    }
    return false;
  }

 private:
  enum class Step { not_heading, type_heading, top_rule, rows, totals, arcs_heading, arcs };

  static bool read_counts(const std::smatch& match, CountRow& row, size_t first = 2) {
    return parse_count(match[first], row.total) && parse_count(match[first + 1], row.annotated) &&
           parse_count(match[first + 2], row.not_annotated);
  }

  AnnotationReport& report_;
  std::string type_heading_;
  Step step_ = Step::not_heading;
};

// Phase of a marker's text after the prefix, -1 when unknown
int phase_of(const std::string& marker) {
  if (starts_with(marker, "liberty ")) return liberty_phase;
  if (starts_with(marker, "verilog ")) return verilog_phase;
  if (marker == "link pad_ring") return link_phase;
  if (starts_with(marker, "sdf ")) return sdf_phase;
  if (marker == "section annotated_delay") return delay_phase;
  if (marker == "section annotated_check") return check_phase;
  if (marker == "done") return done_phase;
  return -1;
}

bool same_arc(const AnnotatedArc& left, const AnnotatedArc& right) {
  return left.kind == right.kind && left.from == right.from && left.to == right.to &&
         left.condition == right.condition;
}

// Adds an arc to a list that holds each arc once, counting its times
void tally(std::vector<AnnotatedArc>& merged, const AnnotatedArc& arc) {
  for (AnnotatedArc& known : merged) {
    if (same_arc(known, arc)) {
      known.times += arc.times;
      return;
    }
  }
  merged.push_back(arc);
}

void check_counts(const AnnotationReport& report, const std::string& name, std::vector<std::string>& failures) {
  if (!report.has_totals) return;

  // Rows add up across and down
  CountRow sum;
  for (const CountRow& row : report.rows) {
    if (row.total != row.annotated + row.not_annotated) {
      failures.push_back("the " + name + " row \"" + row.label + "\" does not add up: " + std::to_string(row.total) +
                         " total, " + std::to_string(row.annotated) + " annotated, " +
                         std::to_string(row.not_annotated) + " not annotated");
    }
    sum.total += row.total;
    sum.annotated += row.annotated;
    sum.not_annotated += row.not_annotated;
  }
  const CountRow& totals = report.totals;
  if (sum.total != totals.total || sum.annotated != totals.annotated || sum.not_annotated != totals.not_annotated) {
    failures.push_back("the " + name + " rows do not add up to its totals line");
  }

  // A list shorter than the count means it was cut, as -max_lines would cut it
  if (report.listed && static_cast<int>(report.arcs.size()) != totals.annotated) {
    failures.push_back("the " + name + " counts " + std::to_string(totals.annotated) + " annotated arcs and lists " +
                       std::to_string(report.arcs.size()));
  }
}

void compare_arcs(const std::vector<AnnotatedArc>& annotated, const std::vector<AnnotatedArc>& expected,
                  std::vector<std::string>& failures) {
  if (expected.empty()) {
    failures.push_back("the set expects no annotated arc, and a check that expects nothing never passes");
    return;
  }

  // Each expected arc once, at least once
  for (size_t index = 0; index < expected.size(); index++) {
    const AnnotatedArc& arc = expected[index];
    if (arc.times < 1) failures.push_back("expected arc " + describe(arc) + " has times below 1");
    for (size_t earlier = 0; earlier < index; earlier++) {
      if (same_arc(expected[earlier], arc)) {
        failures.push_back("expected arc " + describe(arc) + " is listed twice, give its times instead");
        break;
      }
    }
  }

  // Expected against annotated, both ways
  for (const AnnotatedArc& arc : expected) {
    const AnnotatedArc* found = nullptr;
    for (const AnnotatedArc& known : annotated) {
      if (same_arc(known, arc)) found = &known;
    }
    if (!found) {
      failures.push_back("expected arc not annotated: " + describe(arc));
    } else if (found->times != arc.times) {
      failures.push_back("arc " + describe(arc) + " is annotated " + std::to_string(found->times) +
                         " times, expected " + std::to_string(arc.times));
    }
  }
  for (const AnnotatedArc& known : annotated) {
    bool wanted = false;
    for (const AnnotatedArc& arc : expected) wanted = wanted || same_arc(known, arc);
    if (!wanted) {
      failures.push_back("unexpected annotated arc: " + describe(known) + ", " + std::to_string(known.times) +
                         (known.times == 1 ? " time" : " times"));
    }
  }
}

// A path as one double-quoted Tcl word, with Tcl's special characters escaped
std::string tcl_quoted(const fs::path& path) {
  std::string text = path.string();
  std::string quoted = "\"";
  for (char c : text) {
    if (c == '\n' || c == '\r') throw std::runtime_error("path holds a line break: " + text);
    if (c == '\\' || c == '"' || c == '$' || c == '[' || c == ']') quoted += '\\';
    quoted += c;
  }
  return quoted + "\"";
}

std::string tcl_list(const std::vector<std::string>& paths) {
  std::string list = "[list";
  for (const std::string& path : paths) list += " " + tcl_quoted(fs::absolute(path));
  return list + "]";
}

std::string read_whole(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

// Ends a run that cannot go ahead, with its one message
ReadResult refused(std::vector<std::string> failures, std::ostream& progress) {
  ReadResult result;
  result.failures = std::move(failures);
  for (const std::string& failure : result.failures) progress << "opensta: FAILED: " << failure << "\n";
  progress << "opensta: FAIL, the check could not run" << std::endl;
  return result;
}

// Runs sta with its output in the log; a message for a crash or a nonzero exit, "" for a clean exit
std::string run_sta(const std::string& sta, const fs::path& folder, const fs::path& script, const fs::path& log) {
  int log_descriptor = open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
  if (log_descriptor < 0) return "cannot write " + log.string() + ": " + std::strerror(errno);
  int null_input = open("/dev/null", O_RDONLY);
  if (null_input < 0) {
    close(log_descriptor);
    return "cannot open /dev/null";
  }

  // Prepare every argument before the fork, since the child may only call safe functions
  std::string folder_text = folder.string();
  std::string script_text = script.string();
  pid_t child = fork();
  if (child < 0) {
    close(log_descriptor);
    close(null_input);
    return "fork failed";
  }
  if (child == 0) {
    if (chdir(folder_text.c_str()) != 0) _exit(126);
    dup2(null_input, STDIN_FILENO);
    dup2(log_descriptor, STDOUT_FILENO);
    dup2(log_descriptor, STDERR_FILENO);
    execl(sta.c_str(), "sta", "-no_init", "-no_splash", "-exit", script_text.c_str(), static_cast<char*>(nullptr));
    _exit(127);
  }
  close(log_descriptor);
  close(null_input);

  // wait for sta to end
  int status = 0;
  while (waitpid(child, &status, 0) < 0) {
    if (errno != EINTR) return std::string("waiting for sta failed: ") + std::strerror(errno);
  }

  if (WIFSIGNALED(status)) return "sta ended on signal " + std::to_string(WTERMSIG(status));
  if (!WIFEXITED(status)) return "sta ended abnormally";
  if (WEXITSTATUS(status) == 126) return "sta could not enter " + folder_text;
  if (WEXITSTATUS(status) == 127) return "sta could not be started from " + sta;
  if (WEXITSTATUS(status) != 0) return "sta exited with status " + std::to_string(WEXITSTATUS(status));
  return "";
}

}  // namespace

std::string describe(const AnnotatedArc& arc) {
  std::string text = arc.kind + " " + arc.from + " -> " + arc.to;
  return arc.condition.empty() ? text + " with no COND" : text + " when " + arc.condition;
}

LogContents parse_log(const std::string& text) {
  LogContents log;
  ReportReader delay_reader(log.delay, "Delay type");
  ReportReader check_reader(log.check, "Check type");
  int phase = -1;
  std::vector<std::string> lines = lines_of(text);

  for (size_t index = 0; index < lines.size(); index++) {
    const std::string& line = lines[index];
    size_t line_number = index + 1;

    // OpenSTA's complaints, judged by check_log
    if (line.find("Error") != std::string::npos) {
      log.errors.push_back(numbered(line_number, line));
      continue;
    }
    if (line.find("Warning") != std::string::npos) {
      log.warnings.push_back(numbered(line_number, line));
      continue;
    }

    // Markers of read_all.tcl, in order
    if (starts_with(line, marker_prefix)) {
      std::string marker = line.substr(std::strlen(marker_prefix));
      int next = phase_of(marker);
      bool repeats = next == liberty_phase || next == sdf_phase;
      if (next < 0) {
        log.problems.push_back("unknown marker on " + numbered(line_number, line));
        continue;
      }
      if (next < phase || (next == phase && !repeats)) {
        log.problems.push_back("marker out of order on " + numbered(line_number, line));
        continue;
      }
      phase = next;
      if (next == liberty_phase) log.liberty_markers++;
      if (next == sdf_phase) log.sdf_markers++;
      if (next == link_phase) log.linked = true;
      if (next == delay_phase) log.delay.reached = true;
      if (next == check_phase) log.check.reached = true;
      if (next == done_phase) log.finished = true;
      continue;
    }

    if (trimmed(line).empty()) continue;

    // Lines of the two reports, anything else is out of place
    if (phase == delay_phase) {
      if (!delay_reader.take(line))
        log.problems.push_back("unparsed line in the annotated delay report on " + numbered(line_number, line));
    } else if (phase == check_phase) {
      if (!check_reader.take(line))
        log.problems.push_back("unparsed line in the annotated check report on " + numbered(line_number, line));
    } else {
      log.problems.push_back("unexpected " + numbered(line_number, line));
    }
  }

  // Name only the first step the log never reached
  if (!log.linked) {
    log.problems.push_back("the log ends before link_design pad_ring");
  } else if (!log.delay.reached) {
    log.problems.push_back("the log ends before the annotated delay report");
  } else if (!log.delay.listed) {
    log.problems.push_back("the annotated delay report ends before its list of annotated arcs");
  } else if (!log.check.reached) {
    log.problems.push_back("the log ends before the annotated check report");
  } else if (!log.check.listed) {
    log.problems.push_back("the annotated check report ends before its list of annotated arcs");
  } else if (!log.finished) {
    log.problems.push_back("the log ends before the done marker");
  }
  return log;
}

ReadResult check_log(const std::string& text, const ReadSet& set) {
  ReadResult result;
  LogContents log = parse_log(text);
  std::vector<std::string>& failures = result.failures;

  // Every complaint and misplaced line fails
  result.warnings = static_cast<int>(log.warnings.size());
  result.errors = static_cast<int>(log.errors.size());
  for (const std::string& warning : log.warnings) failures.push_back("OpenSTA warned on " + warning);
  for (const std::string& error : log.errors) failures.push_back("OpenSTA reported an error on " + error);
  failures.insert(failures.end(), log.problems.begin(), log.problems.end());

  // Every file of the set was read
  if (log.liberty_markers != static_cast<int>(set.liberty_files.size())) {
    failures.push_back("the log reads " + std::to_string(log.liberty_markers) + " Liberty files, the set has " +
                       std::to_string(set.liberty_files.size()));
  }
  if (log.sdf_markers != static_cast<int>(set.sdf_files.size())) {
    failures.push_back("the log reads " + std::to_string(log.sdf_markers) + " SDF files, the set has " +
                       std::to_string(set.sdf_files.size()));
  }

  // Counts add up and something was annotated
  check_counts(log.delay, "annotated delay report", failures);
  check_counts(log.check, "annotated check report", failures);
  if (log.delay.has_totals && log.delay.totals.annotated == 0) failures.push_back("OpenSTA annotated no delay arc");

  // Annotated arcs against the expected list
  for (const AnnotatedArc& arc : log.delay.arcs) tally(result.annotated, arc);
  for (const AnnotatedArc& arc : log.check.arcs) tally(result.annotated, arc);
  compare_arcs(result.annotated, set.expected, failures);

  result.pass = failures.empty();
  return result;
}

namespace {

ReadResult run_checked(const ReadSet& set, std::ostream& progress) {

  // Refuse a set that cannot run
  std::vector<std::string> missing;
  if (set.liberty_files.empty()) missing.push_back("the set has no Liberty file");
  if (set.sdf_files.empty()) missing.push_back("the set has no SDF file");
  if (set.run_folder.empty()) missing.push_back("the set has no run folder");
  fs::path root = fs::absolute(set.project_root);
  std::vector<std::string> needed = set.liberty_files;
  needed.insert(needed.end(), set.sdf_files.begin(), set.sdf_files.end());
  needed.push_back((root / read_all_script).string());
  needed.push_back((root / pad_ring_netlist).string());
  for (const std::string& path : needed) {
    std::error_code error;
    if (!fs::is_regular_file(path, error)) missing.push_back("missing file " + path);
  }
  std::string sta = files::find_on_path(set.sta_program);
  if (sta.empty()) missing.push_back(set.sta_program + " is not on PATH");
  if (!missing.empty()) return refused(missing, progress);

  // Write the inputs and the script that sources read_all.tcl
  fs::path folder = fs::absolute(set.run_folder);
  fs::path run_script = folder / run_file;
  try {
    std::string inputs = "# OpenSTA read check inputs, written by vetrace\n";
    inputs += "set liberty_files " + tcl_list(set.liberty_files) + "\n";
    inputs += "set sdf_files " + tcl_list(set.sdf_files) + "\n";
    files::write_whole_file((folder / inputs_file).string(), inputs);
    std::string run = "# OpenSTA read check, written by vetrace\n";
    run += "source " + tcl_quoted(folder / inputs_file) + "\n";
    run += "source " + tcl_quoted(root / read_all_script) + "\n";
    files::write_whole_file(run_script.string(), run);
  } catch (const std::exception& error) {
    return refused({error.what()}, progress);
  }

  // Run sta on the set
  for (const std::string& path : set.liberty_files) progress << "opensta: reading Liberty " << path << "\n";
  for (const std::string& path : set.sdf_files) progress << "opensta: reading SDF " << path << "\n";
  fs::path log = folder / log_file;
  std::string log_path = (fs::path(set.run_folder) / log_file).string();
  progress << "opensta: sta -no_init -no_splash -exit " << (fs::path(set.run_folder) / run_file).string()
           << ", log in " << log_path << std::endl;
  std::cout.flush();
  std::string run_failure = run_sta(sta, folder, run_script, log);

  // Judge the log, after any failure of the run itself
  ReadResult result = check_log(read_whole(log), set);
  if (!run_failure.empty()) {
    result.failures.insert(result.failures.begin(), run_failure);
    result.pass = false;
  }
  result.log_path = log_path;

  // Report the verdict
  int listed = 0;
  for (const AnnotatedArc& arc : result.annotated) listed += arc.times;
  progress << "opensta: " << listed << (listed == 1 ? " arc" : " arcs") << " annotated, " << result.warnings
           << (result.warnings == 1 ? " warning, " : " warnings, ") << result.errors
           << (result.errors == 1 ? " error" : " errors") << "\n";
  for (const AnnotatedArc& arc : result.annotated) {
    progress << "opensta:   " << describe(arc) << (arc.times == 1 ? "" : ", " + std::to_string(arc.times) + " times")
             << "\n";
  }
  for (const std::string& failure : result.failures) progress << "opensta: FAILED: " << failure << "\n";
  if (result.pass) {
    progress << "opensta: PASS" << std::endl;
  } else {
    progress << "opensta: FAIL, " << result.failures.size() << (result.failures.size() == 1 ? " failure" : " failures")
             << std::endl;
  }
  return result;
}

}  // namespace

ReadResult run_read_all(const ReadSet& set, std::ostream& progress) {
  progress << "opensta: read check in " << set.run_folder << std::endl;

  // Turn anything thrown on the way into a failure
  try {
    return run_checked(set, progress);
  } catch (const std::exception& error) {
    return refused({error.what()}, progress);
  }
}

}  // namespace vetrace::sta
