// Release of arc types
#include "report/release.h"

#include <sstream>
#include <stdexcept>

#include "files/files.h"

namespace vetrace::report {

namespace {

std::string row_key(const std::string& pad, const std::string& corner, const std::string& type) {
  return "arc:" + pad + "/" + corner + "/" + type;
}

}  // namespace

std::set<std::string> written_arc_types(const liberty::Group& library, const std::string& cell) {
  const liberty::Group* found = library.find_child("cell", cell);
  if (!found) throw std::runtime_error("the library has no cell '" + cell + "'");
  const liberty::Group* pad = found->find_child("pin", "PAD");
  if (!pad) throw std::runtime_error(found->where() + "cell " + cell + " has no pin PAD");

  std::set<std::string> types;
  for (const liberty::Group* timing : pad->children_of("timing")) {
    const std::string* type = timing->find_simple("timing_type");
    types.insert(type ? files::trimmed(*type) : "combinational");
  }
  return types;
}

std::set<std::string> pending_arc_types(const std::string& pending_text, const std::string& pad,
                                        const std::string& corner) {
  std::string prefix = row_key(pad, corner, "");
  std::set<std::string> types;
  std::istringstream lines(pending_text);
  for (std::string line; std::getline(lines, line);) {
    std::istringstream words(line);
    std::string key;
    words >> key;
    if (key.rfind(prefix, 0) != 0) continue;

    // refuse a row with a wildcard or no type, which would hide which type is left out
    std::string type = key.substr(prefix.size());
    if (type.empty() || type.find_first_of("*/") != std::string::npos)
      throw std::runtime_error("pending row " + key + " does not name one timing_type");
    types.insert(type);
  }
  return types;
}

std::vector<std::string> release_problems(const std::vector<ArcTypeVerdict>& verdicts,
                                          const std::set<std::string>& released_types,
                                          const std::set<std::string>& pending_types, const std::string& pad,
                                          const std::string& corner) {
  std::vector<std::string> problems;
  std::set<std::string> judged;
  for (const auto& verdict : verdicts) {
    judged.insert(verdict.timing_type);
    const std::string key = row_key(pad, corner, verdict.timing_type);
    bool released = released_types.count(verdict.timing_type) > 0;
    bool listed = pending_types.count(verdict.timing_type) > 0;
    if (verdict.pass && !released)
      problems.push_back(verdict.timing_type + " passes the kit-median gate but is not in the released library");
    if (verdict.pass && listed) problems.push_back("pending row " + key + " names a type that passes; drop it");
    if (!verdict.pass && released)
      problems.push_back(verdict.timing_type + " misses the kit-median gate but is in the released library");
    if (!verdict.pass && !listed) problems.push_back(verdict.timing_type + " is left out with no pending row " + key);
  }

  // name the rows and released types that were never judged
  for (const auto& type : pending_types)
    if (!judged.count(type)) problems.push_back("pending row " + row_key(pad, corner, type) + " names a type not measured");
  for (const auto& type : released_types)
    if (!judged.count(type)) problems.push_back(type + " is in the released library but was not judged");
  return problems;
}

}  // namespace vetrace::report
