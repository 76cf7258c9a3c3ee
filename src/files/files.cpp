// Files and programs
#include "files/files.h"

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace fs = std::filesystem;

namespace vetrace::files {

std::string read_text(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::stringstream buffer;
  buffer << in.rdbuf();
  return buffer.str();
}

void write_whole_file(const std::string& path, const std::string& text) {
  fs::path target(path);
  if (target.has_parent_path()) fs::create_directories(target.parent_path());
  std::string temporary = path + ".partial";

  // Remove the temporary on any failure, so no .partial is left behind
  try {
    {
      std::ofstream out(temporary);
      if (!out) throw std::runtime_error("cannot write " + path);
      out << text;
      if (!out) throw std::runtime_error("cannot write " + path);
    }
    fs::rename(temporary, target);
  } catch (...) {
    std::error_code ignored;
    fs::remove(temporary, ignored);
    throw;
  }
}

std::string find_on_path(const std::string& program) {
  if (program.find('/') != std::string::npos) return access(program.c_str(), X_OK) == 0 ? program : "";
  const char* path = std::getenv("PATH");
  if (!path) return "";

  // take the first folder that holds it
  std::istringstream folders(path);
  std::string folder;
  while (std::getline(folders, folder, ':')) {
    if (folder.empty()) continue;
    std::string candidate = folder + "/" + program;
    if (access(candidate.c_str(), X_OK) == 0) return candidate;
  }
  return "";
}

ProgramRun run_program(const std::string& program, const std::vector<std::string>& arguments,
                       const std::string& log_path) {
  std::string executable = find_on_path(program);
  if (executable.empty()) throw std::runtime_error(program + " is not on PATH");

  // Open the log before the fork, so a failure is reported here. Close-on-exec keeps it out of programs that other
  // threads start, and dup2 clears the flag on the copies the child keeps.
  int log_descriptor = open(log_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
  if (log_descriptor < 0) throw std::runtime_error("cannot write " + log_path + ": " + std::strerror(errno));
  std::vector<char*> argv;
  argv.push_back(const_cast<char*>(program.c_str()));
  for (const std::string& argument : arguments) argv.push_back(const_cast<char*>(argument.c_str()));
  argv.push_back(nullptr);

  pid_t child = fork();
  if (child < 0) {
    close(log_descriptor);
    throw std::runtime_error("fork failed for " + program);
  }
  if (child == 0) {
    int null_input = open("/dev/null", O_RDONLY);
    if (null_input < 0) _exit(126);
    dup2(null_input, STDIN_FILENO);
    dup2(log_descriptor, STDOUT_FILENO);
    dup2(log_descriptor, STDERR_FILENO);
    execv(executable.c_str(), argv.data());
    _exit(127);
  }
  close(log_descriptor);

  // Wait with no time-out, since limits in this project are counts and never seconds
  int status = 0;
  while (waitpid(child, &status, 0) < 0) {
    if (errno != EINTR) throw std::runtime_error("waiting for " + program + " failed: " + std::strerror(errno));
  }

  // Read the log back
  ProgramRun run;
  std::ifstream log(log_path, std::ios::binary);
  if (!log) throw std::runtime_error("cannot read " + log_path);
  std::ostringstream output;
  output << log.rdbuf();
  run.output = output.str();

  // Name the exit
  if (WIFEXITED(status)) {
    run.exit_code = WEXITSTATUS(status);
    run.how = "exit " + std::to_string(run.exit_code);
  } else {
    run.how = "signal " + std::to_string(WIFSIGNALED(status) ? WTERMSIG(status) : 0);
  }
  return run;
}

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream stream(text);
  std::string line;
  while (std::getline(stream, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    lines.push_back(line);
  }
  return lines;
}

std::string trimmed(const std::string& text) {
  const char* blanks = " \t\r\n";
  std::size_t first = text.find_first_not_of(blanks);
  if (first == std::string::npos) return "";
  return text.substr(first, text.find_last_not_of(blanks) - first + 1);
}

std::string lower_case(std::string text) {
  for (char& letter : text) letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
  return text;
}

bool starts_with(const std::string& text, const std::string& prefix) {
  return text.compare(0, prefix.size(), prefix) == 0;
}

std::vector<std::string> words_of(const std::string& line) {
  std::vector<std::string> words;
  std::istringstream stream(line);
  for (std::string word; stream >> word;) words.push_back(word);
  return words;
}

bool read_number(const std::string& word, double& value) {
  char* stop = nullptr;
  errno = 0;
  value = std::strtod(word.c_str(), &stop);
  return !word.empty() && stop == word.c_str() + word.size() && errno == 0 && std::isfinite(value);
}

std::string csv_row(const std::vector<std::string>& fields) {
  std::string row;
  for (std::size_t k = 0; k < fields.size(); ++k) {
    const std::string& field = fields[k];
    std::string quoted = "\"";
    for (char c : field) quoted += c == '"' ? std::string("\"\"") : std::string(1, c);
    row += (k ? "," : "") + (field.find_first_of(",\"\n") == std::string::npos ? field : quoted + "\"");
  }
  return row + "\n";
}

}  // namespace vetrace::files
