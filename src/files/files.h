// Files and programs
#pragma once

#include <string>
#include <vector>

namespace vetrace::files {

// Whole text of a file. Throws std::runtime_error when it cannot be read.
std::string read_text(const std::string& path);

// Writes text under a temporary name beside the path, then renames it, so a reader never sees half a file.
// Creates the parent folders. Throws std::runtime_error when the file cannot be written, and leaves no temporary.
void write_whole_file(const std::string& path, const std::string& text);

// Executable of a program: a path with a slash as it is, else the first match on PATH; "" when there is none
std::string find_on_path(const std::string& program);

// Lines of a text without their line ends, a carriage return before a line feed dropped too
std::vector<std::string> lines_of(const std::string& text);

// Text without blanks, tabs and line ends at either end
std::string trimmed(const std::string& text);

bool starts_with(const std::string& text, const std::string& prefix);

// Text in lower case, ASCII letters only
std::string lower_case(std::string text);

// Words of a line, split at blanks
std::vector<std::string> words_of(const std::string& line);

// A whole word read as a finite number; false on anything left over, an empty word or a range error
bool read_number(const std::string& word, double& value);

// One CSV row with its line end, a field holding a comma, quote or line end quoted
std::string csv_row(const std::vector<std::string>& fields);

// Exit of one program run
struct ProgramRun {
  int exit_code = -1;  // -1 after a signal
  std::string how;     // "exit 1", "signal 11"
  std::string output;  // the whole log
};

// Runs a program found by find_on_path with stdin from /dev/null and stdout and stderr in log_path, waits for it with
// no time-out and reads the log back. Throws std::runtime_error when the program is not on PATH, the log cannot be
// written or read, or the fork or the wait fails. A nonzero exit or a signal is returned, not thrown.
ProgramRun run_program(const std::string& program, const std::vector<std::string>& arguments,
                       const std::string& log_path);

}  // namespace vetrace::files
