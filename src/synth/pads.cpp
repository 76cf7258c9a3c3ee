// Yosys mapping of the written pads
#include "synth/pads.h"

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "characterise/deck.h"
#include "files/files.h"

namespace fs = std::filesystem;

namespace vetrace::synth {

using files::starts_with;
using files::trimmed;

namespace {

constexpr const char* cell_prefix = "sky130_fd_io__top_";

// Characters of a log line quoted in a failure
constexpr std::size_t quoted_characters = 200;

// Console lines quoted when Yosys wrote no log
constexpr std::size_t quoted_console_lines = 20;

// Words of a line that Yosys prints for a problem
const std::vector<std::string> problem_words = {"Warning", "warning", "ERROR", "Error"};

// Verilog-2005 reserved words, which a port name in lower case could hit
const std::set<std::string> verilog_keywords = {
    "always", "and", "assign", "automatic", "begin", "buf", "bufif0", "bufif1", "case", "casex", "casez", "cell",
    "cmos", "config", "deassign", "default", "defparam", "design", "disable", "edge", "else", "end", "endcase",
    "endconfig", "endfunction", "endgenerate", "endmodule", "endprimitive", "endspecify", "endtable", "endtask",
    "event", "for", "force", "forever", "fork", "function", "generate", "genvar", "highz0", "highz1", "if",
    "ifnone", "incdir", "include", "initial", "inout", "input", "instance", "integer", "join", "large", "liblist",
    "library", "localparam", "macromodule", "medium", "module", "nand", "negedge", "nmos", "nor",
    "noshowcancelled", "not", "notif0", "notif1", "or", "output", "parameter", "pmos", "posedge", "primitive",
    "pull0", "pull1", "pulldown", "pullup", "pulsestyle_onevent", "pulsestyle_ondetect", "rcmos", "real",
    "realtime", "reg", "release", "repeat", "rnmos", "rpmos", "rtran", "rtranif0", "rtranif1", "scalared",
    "showcancelled", "signed", "small", "specify", "specparam", "strong0", "strong1", "supply0", "supply1",
    "table", "task", "time", "tran", "tranif0", "tranif1", "tri", "tri0", "tri1", "triand", "trior", "trireg",
    "unsigned", "use", "uwire", "vectored", "wait", "wand", "weak0", "weak1", "while", "wire", "wor", "xnor", "xor"};

// One port of module pads and the pin it drives
struct Port {
  std::string pin;        // DM
  std::string name;       // dm, or gpiov2_dm
  std::string direction;  // input, output or inout
  std::string range;      // "[2:0] ", "" for one bit
};

// A count of at most nine digits, so it cannot overflow
bool parse_count(const std::string& digits, int& value) {
  if (digits.empty() || digits.size() > 9) return false;
  if (digits.find_first_not_of("0123456789") != std::string::npos) return false;
  value = std::stoi(digits);
  return true;
}

std::string numbered(std::size_t line_number, const std::string& line) {
  std::string text = line.size() > quoted_characters
                         ? line.substr(0, quoted_characters) + "... (" + std::to_string(line.size()) + " characters)"
                         : line;
  return "line " + std::to_string(line_number) + ": " + text;
}

std::string times(int count) { return count == 1 ? "once" : std::to_string(count) + " times"; }

bool holds_problem_word(const std::string& line) {
  for (const std::string& word : problem_words) {
    if (line.find(word) != std::string::npos) return true;
  }
  return false;
}

// A name as Verilog takes it, escaped when it is not a plain identifier or is a reserved word
std::string verilog_name(const std::string& name, const liberty::Group& group) {
  if (name.empty()) throw std::runtime_error(group.where() + "a pin or cell has an empty name");
  bool plain = std::isalpha(static_cast<unsigned char>(name[0])) || name[0] == '_';
  for (char c : name) {
    if (std::isspace(static_cast<unsigned char>(c)) || !std::isprint(static_cast<unsigned char>(c)))
      throw std::runtime_error(group.where() + "name \"" + name + "\" holds a blank or a control character");
    plain = plain && (std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$');
  }
  if (plain && verilog_keywords.count(name) == 0) return name;
  return "\\" + name + " ";
}

// Integer attribute of a bus_type, throwing with the group's place when it is missing or not an integer
int integer_of(const liberty::Group& group, const std::string& attribute) {
  const std::string* text = group.find_simple(attribute);
  if (!text) throw std::runtime_error(group.where() + "type " + group.args.at(0) + " has no " + attribute);
  std::size_t digits = (!text->empty() && (*text)[0] == '-') ? 1 : 0;
  int value = 0;
  if (!parse_count(text->substr(digits), value))
    throw std::runtime_error(group.where() + "type " + group.args.at(0) + " has " + attribute + " \"" + *text +
                             "\", not an integer");
  return digits ? -value : value;
}

std::string direction_of(const liberty::Group& group, const std::string& pin) {
  const std::string* direction = group.find_simple("direction");
  if (!direction) throw std::runtime_error(group.where() + "pin " + pin + " has no direction");
  if (*direction != "input" && *direction != "output" && *direction != "inout")
    throw std::runtime_error(group.where() + "pin " + pin + " has direction " + *direction +
                             ", and only input, output and inout become ports");
  return *direction;
}

// "[2:0] " from the bus_type of a bus, looked up in the cell and then in the library
std::string bus_range(const liberty::Group& bus, const liberty::Group& cell, const liberty::Group& library) {
  const std::string& name = bus.args.at(0);
  const std::string* type_name = bus.find_simple("bus_type");
  if (!type_name) throw std::runtime_error(bus.where() + "bus " + name + " has no bus_type");
  const liberty::Group* type = cell.find_child("type", *type_name);
  if (!type) type = library.find_child("type", *type_name);
  if (!type) throw std::runtime_error(bus.where() + "bus " + name + " names bus_type " + *type_name +
                                      ", and no type group of that name is in the cell or the library");

  // Range and width agree
  int from = integer_of(*type, "bit_from");
  int to = integer_of(*type, "bit_to");
  long width = (from > to ? static_cast<long>(from) - to : static_cast<long>(to) - from) + 1;
  if (width > maximum_bus_width)
    throw std::runtime_error(type->where() + "type " + *type_name + " is " + std::to_string(width) +
                             " bits wide, past the " + std::to_string(maximum_bus_width) + " the pads design takes");
  if (type->find_simple("bit_width") && integer_of(*type, "bit_width") != width)
    throw std::runtime_error(type->where() + "type " + *type_name + " has bit_width " +
                             *type->find_simple("bit_width") + " and the range [" + std::to_string(from) + ":" +
                             std::to_string(to) + "]");
  return "[" + std::to_string(from) + ":" + std::to_string(to) + "] ";
}

// Base name and bit of a pin named as a bus bit, DM[2]; false for any other name
bool split_bit(const std::string& pin, std::string& base, int& bit) {
  std::size_t open = pin.find('[');
  if (open == std::string::npos || open == 0 || pin.back() != ']') return false;
  base = pin.substr(0, open);
  return parse_count(pin.substr(open + 1, pin.size() - open - 2), bit) && base.find(']') == std::string::npos;
}

// Ports of one cell in file order, a run of bit pins as one port where its first bit stands
std::vector<Port> ports_of(const liberty::Group& cell, const liberty::Group& library, const std::string& prefix) {
  struct Bits {
    std::size_t port;
    int high;
    int low;
  };
  std::vector<Port> ports;
  std::map<std::string, Bits> bit_ports;

  for (const liberty::Group& child : cell.children) {
    // Refuse pins this design does not connect
    if (child.type == "bundle")
      throw std::runtime_error(child.where() + "bundle groups are not connected by the pads design");

    // One vector port per bus
    if (child.type == "bus") {
      if (child.args.size() != 1) throw std::runtime_error(child.where() + "a bus group takes one name");
      const std::string& name = child.args[0];
      ports.push_back({name, prefix + files::lower_case(name), direction_of(child, name), bus_range(child, cell, library)});
      continue;
    }
    if (child.type != "pin") continue;

    // One port per pin name, the bits of a name joined
    if (child.args.empty()) throw std::runtime_error(child.where() + "a pin group has no name");
    for (const std::string& pin : child.args) {
      std::string direction = direction_of(child, pin);
      std::string base;
      int bit = 0;
      if (!split_bit(pin, base, bit)) {
        ports.push_back({pin, prefix + files::lower_case(pin), direction, ""});
        continue;
      }
      auto known = bit_ports.find(base);
      if (known == bit_ports.end()) {
        bit_ports[base] = {ports.size(), bit, bit};
        ports.push_back({base, prefix + files::lower_case(base), direction, ""});
        continue;
      }
      Bits& bits = known->second;
      if (ports[bits.port].direction != direction)
        throw std::runtime_error(child.where() + "pin " + pin + " is " + direction + ", and the first bit of " + base +
                                 " is " + ports[bits.port].direction);
      bits.high = std::max(bits.high, bit);
      bits.low = std::min(bits.low, bit);
    }
  }

  // Ranges of the joined bits
  for (const auto& [base, bits] : bit_ports) {
    if (bits.high - bits.low + 1 > maximum_bus_width)
      throw std::runtime_error(cell.where() + "the bit pins of " + base + " span " +
                               std::to_string(bits.high - bits.low + 1) + " bits, past the " +
                               std::to_string(maximum_bus_width) + " the pads design takes");
    ports[bits.port].range = "[" + std::to_string(bits.high) + ":" + std::to_string(bits.low) + "] ";
  }
  return ports;
}

// Judges the statistics of module pads after the stat marker
class StatReader {
 public:
  void take(const std::string& line, std::size_t line_number, std::vector<std::string>& failures) {
    std::string text = trimmed(line);

    // A module's heading opens its block
    if (starts_with(text, "=== ") && text.size() > 8 && text.compare(text.size() - 4, 4, " ===") == 0) {
      bool pads = text == std::string("=== ") + top_module + " ===";
      if (pads && seen_) failures.push_back("second statistics of module pads on " + numbered(line_number, line));
      seen_ = seen_ || pads;
      step_ = pads ? Step::before_cells : Step::outside;
      return;
    }

    std::vector<std::string> words = files::words_of(text);
    switch (step_) {
      case Step::outside:
        return;

      // Count lines before the cell total are not judged
      case Step::before_cells:
        if ((words.size() == 2 || words.size() == 3) && words.back() == "cells") {
          if (!parse_count(words[0], total_))
            failures.push_back("unreadable cell total on " + numbered(line_number, line));
          has_total_ = true;
          step_ = Step::rows;
        }
        return;

      // One row per cell type, with the area column when the library gives an area
      case Step::rows: {
        if (text.empty()) {
          step_ = Step::outside;
          return;
        }
        int count = 0;
        if ((words.size() != 2 && words.size() != 3) || !parse_count(words[0], count)) {
          failures.push_back("unreadable cell row in the statistics of pads on " + numbered(line_number, line));
          return;
        }
        if (listed_.count(words.back()))
          failures.push_back("cell " + words.back() + " is listed twice, again on " + numbered(line_number, line));
        listed_[words.back()] += count;
        return;
      }
    }
  }

  void judge(const std::vector<std::string>& cells, std::vector<std::string>& failures) const {
    if (!seen_) {
      failures.push_back("no statistics of module pads after the stat marker");
      return;
    }
    if (!has_total_) {
      failures.push_back("the statistics of module pads give no cell total");
      return;
    }

    // Total against the rows
    int sum = 0;
    for (const auto& [name, count] : listed_) sum += count;
    if (sum != total_)
      failures.push_back("the statistics of module pads give " + std::to_string(total_) + " cells and list " +
                         std::to_string(sum));

    // Expected against listed, both ways
    for (const std::string& cell : cells) {
      auto found = listed_.find(cell);
      if (found == listed_.end())
        failures.push_back("cell " + cell + " is not in the statistics of module pads");
      else if (found->second != 1)
        failures.push_back("cell " + cell + " is listed " + times(found->second) + ", expected once");
    }
    for (const auto& [name, count] : listed_) {
      if (std::find(cells.begin(), cells.end(), name) == cells.end())
        failures.push_back("cell " + name + " is listed " + times(count) + " and is not a cell of the library");
    }
  }

 private:
  enum class Step { outside, before_cells, rows };
  Step step_ = Step::outside;
  bool seen_ = false;
  bool has_total_ = false;
  int total_ = 0;
  std::map<std::string, int> listed_;
};

void report_end(const SynthResult& result, std::ostream& progress) {
  for (const std::string& failure : result.failures) progress << "synth: FAILED: " << failure << "\n";
  progress << "synth: " << (result.pass ? "pass" : "FAIL") << std::endl;
}

// Why env or Yosys ended badly, "" after exit 0
std::string exit_problem(const files::ProgramRun& ran, const fs::path& folder) {
  if (ran.exit_code == 0) return "";
  if (ran.exit_code == 125) return "env could not enter " + folder.string() + " (" + ran.how + ")";
  if (ran.exit_code == 126 || ran.exit_code == 127) return "env could not start yosys (" + ran.how + ")";
  if (ran.exit_code < 0) return "yosys ended on " + ran.how;
  return "yosys ended with " + ran.how;
}

}  // namespace

const std::vector<std::string>& sections() {
  static const std::vector<std::string> names = {"read_liberty", "read_verilog", "hierarchy", "synth", "stat",
                                                 "done"};
  return names;
}

std::string instance_name(const std::string& cell) {
  if (starts_with(cell, cell_prefix) && cell.size() > std::string(cell_prefix).size())
    return cell.substr(std::string(cell_prefix).size());
  return cell;
}

std::vector<std::string> cell_names(const liberty::Group& library) {
  std::vector<std::string> names;
  for (const liberty::Group* cell : library.children_of("cell")) {
    if (cell->args.size() != 1) throw std::runtime_error(cell->where() + "a cell group takes one name");
    names.push_back(cell->args[0]);
  }
  return names;
}

std::string pads_design(const liberty::Group& library) {
  std::vector<const liberty::Group*> cells = library.children_of("cell");
  if (cells.empty()) throw std::runtime_error(library.where() + "the library holds no cell");
  std::string library_name = library.args.empty() ? "the library" : library.args[0];
  std::vector<std::string> names = cell_names(library);

  // Ports and instances of every cell
  std::vector<std::vector<Port>> ports;
  std::set<std::string> instances;
  std::set<std::string> port_names;
  for (const liberty::Group* cell : cells) {
    std::string instance = instance_name(names[ports.size()]);
    if (!instances.insert(instance).second)
      throw std::runtime_error(cell->where() + "a second cell with the instance name " + instance);
    std::string prefix = cells.size() > 1 ? instance + "_" : "";
    ports.push_back(ports_of(*cell, library, prefix));
    for (const Port& port : ports.back()) {
      if (!port_names.insert(port.name).second)
        throw std::runtime_error(cell->where() + "a second port named " + port.name + ", from pin " + port.pin);
    }
  }

  // Module header with one port per line
  std::ostringstream text;
  text << "// Every cell of " << library_name << " once, for synth/pads.ys\n";
  text << "module " << top_module << " (";
  bool first = true;
  for (std::size_t k = 0; k < cells.size(); ++k) {
    for (const Port& port : ports[k]) {
      text << (first ? "\n" : ",\n") << "  " << port.direction << " " << port.range
           << verilog_name(port.name, *cells[k]);
      first = false;
    }
  }
  text << "\n);\n";

  // One instance per cell
  for (std::size_t k = 0; k < cells.size(); ++k) {
    const liberty::Group& cell = *cells[k];
    text << "\n  " << verilog_name(cell.args[0], cell) << " " << verilog_name(instance_name(cell.args[0]), cell)
         << " (";
    for (std::size_t p = 0; p < ports[k].size(); ++p) {
      const Port& port = ports[k][p];
      text << (p ? ",\n" : "\n") << "    ." << verilog_name(port.pin, cell) << "(" << verilog_name(port.name, cell)
           << ")";
    }
    text << "\n  );\n";
  }
  text << "\nendmodule\n";
  return text.str();
}

SynthResult check_yosys_log(const std::string& log_text, const std::vector<std::string>& cells) {
  SynthResult result;
  std::vector<std::string>& failures = result.failures;
  if (log_text.empty()) failures.push_back("the Yosys log is empty");
  if (cells.empty()) failures.push_back("no cell is expected, and a check that expects nothing never passes");

  std::vector<std::string> lines = files::lines_of(log_text);
  std::vector<bool> reached(sections().size(), false);
  int section = -1;
  auto stat_marker = std::find(sections().begin(), sections().end(), "stat");
  const int stat_section = static_cast<int>(stat_marker - sections().begin());
  StatReader stat;

  for (std::size_t index = 0; index < lines.size(); ++index) {
    const std::string& line = lines[index];
    std::size_t line_number = index + 1;

    // Any complaint fails
    if (holds_problem_word(line)) {
      failures.push_back("Yosys complained on " + numbered(line_number, line));
      continue;
    }

    // Markers of synth/pads.ys, each once and in order
    std::string text = trimmed(line);
    if (starts_with(text, marker_prefix)) {
      std::string name = text.substr(std::string(marker_prefix).size());
      auto found = std::find(sections().begin(), sections().end(), name);
      int next = static_cast<int>(found - sections().begin());
      if (found == sections().end()) {
        failures.push_back("unknown marker on " + numbered(line_number, line));
      } else if (next <= section) {
        failures.push_back("marker repeated or out of order on " + numbered(line_number, line));
      } else {
        section = next;
        reached[next] = true;
      }
      continue;
    }

    if (section == stat_section) stat.take(line, line_number, failures);
  }

  // Every section and the statistics
  for (std::size_t k = 0; k < sections().size(); ++k) {
    if (!reached[k]) failures.push_back("missing marker \"" + std::string(marker_prefix) + sections()[k] + "\"");
  }
  if (reached[stat_section]) stat.judge(cells, failures);

  result.pass = failures.empty();
  return result;
}

SynthResult run_pads_synthesis(const SynthRun& run, std::ostream& progress) {
  SynthResult result;
  progress << "synth: library " << run.library << ", run folder " << run.run_folder << "\n";
  try {
    fs::path folder = fs::absolute(run.run_folder);
    fs::path script = fs::absolute(fs::path(run.project_root) / pads_script).lexically_normal();

    // Inputs and programs first
    if (!fs::is_regular_file(run.library)) throw std::runtime_error("no library file " + run.library);
    if (!fs::is_regular_file(script)) throw std::runtime_error("no Yosys script " + script.string());
    std::string yosys = files::find_on_path(run.yosys_program);
    if (yosys.empty()) throw std::runtime_error(run.yosys_program + " is not on PATH or not executable");
    if (files::find_on_path("env").empty()) throw std::runtime_error("env is not on PATH");

    // Design from vetrace's own reading of the library
    liberty::Group library = liberty::parse_file(run.library);
    std::vector<std::string> cells = cell_names(library);
    std::string design = pads_design(library);
    progress << "synth: " << cells.size() << (cells.size() == 1 ? " cell" : " cells") << " read, writing "
             << (folder / design_file).string() << "\n";

    // Run folder holds the design, the library copy and nothing stale
    fs::create_directories(folder);
    files::write_whole_file((folder / design_file).string(), design);
    fs::copy_file(run.library, folder / library_file, fs::copy_options::overwrite_existing);
    fs::remove(folder / log_file);

    // TMPDIR short, since abc can hang on a long one when TERM is unset
    progress << "synth: running " << yosys << " -s " << script.string() << " -l " << log_file << std::endl;
    files::ProgramRun ran = files::run_program(
        "env", {"-C", folder.string(), "TMPDIR=/tmp", yosys, "-s", script.string(), "-l", log_file},
        (folder / console_file).string());
    std::string problem = exit_problem(ran, folder);
    if (!problem.empty()) result.failures.push_back(problem);

    // Judge the log Yosys wrote
    if (!fs::is_regular_file(folder / log_file)) {
      result.failures.push_back("yosys wrote no " + (folder / log_file).string());
    } else {
      result.log_path = (folder / log_file).string();
      std::string log_text = files::read_text((folder / log_file).string());
      SynthResult judged = check_yosys_log(log_text, cells);
      result.failures.insert(result.failures.end(), judged.failures.begin(), judged.failures.end());

      // Console complaints that the log does not hold, such as those of env
      std::vector<std::string> logged = files::lines_of(log_text);
      std::set<std::string> known(logged.begin(), logged.end());
      std::vector<std::string> console = files::lines_of(ran.output);
      for (std::size_t k = 0; k < console.size(); ++k) {
        if (holds_problem_word(console[k]) && !known.count(console[k]))
          result.failures.push_back("console of yosys, " + numbered(k + 1, console[k]));
      }
    }
    // Without a log, the console's first lines say why
    if (result.log_path.empty()) {
      std::vector<std::string> console = files::lines_of(ran.output);
      for (std::size_t k = 0; k < console.size() && k < quoted_console_lines; ++k)
        result.failures.push_back("console of yosys, " + numbered(k + 1, console[k]));
      if (console.size() > quoted_console_lines)
        result.failures.push_back("console of yosys, " + std::to_string(console.size() - quoted_console_lines) +
                                  " more lines in " + (folder / console_file).string());
    }
  } catch (const std::exception& error) {
    result.failures.push_back(error.what());
  }

  result.pass = result.failures.empty();
  report_end(result, progress);
  return result;
}

std::string run_folder_of(const std::string& library) {
  fs::path path = fs::absolute(library).lexically_normal();
  fs::path below = path.lexically_relative(fs::absolute("build"));
  if (below.empty() || *below.begin() == "..") below = path.lexically_relative(fs::current_path());
  if (below.empty() || *below.begin() == "..") below = path.filename();

  // Slashes to underscores, without .lib
  std::string name = below.generic_string();
  if (below.extension() == ".lib") name.resize(name.size() - 4);
  std::replace(name.begin(), name.end(), '/', '_');
  return "build/synth/" + name;
}

std::vector<std::string> written_libraries() {
  std::vector<std::string> libraries;
  for (const char* root : {"build/lib", "build/measured", "build/library"}) {
    if (!fs::is_directory(root)) continue;
    for (const auto& entry : fs::recursive_directory_iterator(root)) {
      if (entry.is_regular_file() && entry.path().extension() == ".lib")
        libraries.push_back(entry.path().generic_string());
    }
  }
  std::sort(libraries.begin(), libraries.end());
  return libraries;
}

int command_synth(const characterise::Options& options) {
  std::vector<std::string> libraries;
  try {
    libraries = options.library.empty() ? written_libraries() : std::vector<std::string>{options.library};
  } catch (const std::exception& error) {
    std::cout << "synth: FAILED: listing the written libraries: " << error.what() << "\n";
    std::cout << "synth: FAIL" << std::endl;
    return 1;
  }
  if (libraries.empty()) {
    std::cout << "synth: FAILED: no *.lib under build/lib, build/measured or build/library\n";
    std::cout << "synth: FAIL" << std::endl;
    return 1;
  }

  // Map each library in its own folder
  std::vector<std::string> verdicts;
  std::set<std::string> folders;
  int failed = 0;
  for (const std::string& library : libraries) {
    SynthRun run;
    run.library = library;
    run.run_folder = run_folder_of(library);
    bool pass = false;
    if (!folders.insert(run.run_folder).second) {
      std::cout << "synth: FAILED: " << library << " maps to the run folder " << run.run_folder
                << " of an earlier library\n";
    } else {
      pass = run_pads_synthesis(run, std::cout).pass;
    }
    failed += pass ? 0 : 1;
    verdicts.push_back(std::string(pass ? "PASS " : "FAIL ") + library);
  }

  // One line per library, then the verdict
  for (const std::string& verdict : verdicts) std::cout << "synth: " << verdict << "\n";
  std::cout << "synth: " << (failed ? "FAIL, " + std::to_string(failed) + " of " : "pass, all ")
            << libraries.size() << (libraries.size() == 1 ? " library" : " libraries") << std::endl;
  return failed ? 1 : 0;
}

}  // namespace vetrace::synth
