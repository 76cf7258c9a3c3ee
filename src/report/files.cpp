// Files and programs
#include "report/files.h"

#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <cstdlib>
#include <sstream>
#include <stdexcept>

namespace fs = std::filesystem;

namespace vetrace::report {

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

}  // namespace vetrace::report
