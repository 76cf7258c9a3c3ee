// Files and programs
#pragma once

#include <string>

namespace vetrace::report {

// Writes text under a temporary name beside the path, then renames it, so a reader never sees half a file.
// Creates the parent folders. Throws std::runtime_error when the file cannot be written, and leaves no temporary.
void write_whole_file(const std::string& path, const std::string& text);

// Executable of a program: a path with a slash as it is, else the first match on PATH; "" when there is none
std::string find_on_path(const std::string& program);

}  // namespace vetrace::report
