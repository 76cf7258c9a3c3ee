// Hand disable check
#include "check/hand_disable.h"

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cerrno>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <sstream>

#include "liberty/table.h"
#include "files/files.h"

namespace vetrace::check {

namespace fs = std::filesystem;

namespace {

// Deck levels that the parser checks the driven PAD against
constexpr double vddio_volts = 3.3;
constexpr double slew_lower_fraction = 0.2;
constexpr double slew_upper_fraction = 0.8;

constexpr const char* log_file = "disable_by_hand.log";
constexpr const char* tsv_file = "hand_disable.tsv";

std::vector<std::string> lines_of(const std::string& text) {
  // Split on carriage returns too, since ngspice rewrites its progress line with them
  std::vector<std::string> lines;
  std::string line;
  for (char c : text) {
    if (c == '\n' || c == '\r') {
      lines.push_back(line);
      line.clear();
    } else {
      line += c;
    }
  }
  if (!line.empty()) lines.push_back(line);
  return lines;
}

bool is_measurement(const std::string& token) {
  const auto& names = hand_measurement_names();
  return std::find(names.begin(), names.end(), token) != names.end();
}

// Reads "name = value" with optional "targ= t trig= t"; false if the line has any other shape
bool read_result_line(const std::vector<std::string>& tokens, double& value) {
  if (tokens.size() < 3 || tokens[1] != "=" || !files::read_number(tokens[2], value)) return false;
  if ((tokens.size() - 3) % 2 != 0) return false;
  for (size_t i = 3; i < tokens.size(); i += 2) {
    double ignored = 0;
    if ((tokens[i] != "targ=" && tokens[i] != "trig=") || !files::read_number(tokens[i + 1], ignored)) return false;
  }
  return true;
}

std::string tail_of(const std::string& text, size_t line_count) {
  std::vector<std::string> lines = lines_of(text);
  size_t first = lines.size() > line_count ? lines.size() - line_count : 0;
  std::string tail;
  for (size_t i = first; i < lines.size(); ++i) tail += "  " + lines[i] + "\n";
  return tail;
}

std::string read_whole(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw HandError("cannot read " + path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

double header_number(const liberty::Group& library, const std::string& name) {
  const std::string* text = library.find_simple(name);
  if (!text) throw HandError(library.where() + "header attribute " + name + " is missing");
  try {
    return liberty::parse_number(*text, name);
  } catch (const liberty::ParseError& error) {
    throw HandError(library.where() + "header attribute " + error.what());
  }
}

// Checks the header against the levels written into the deck
void check_header(const liberty::Group& library) {
  const std::map<std::string, double> expected = {
      {"input_threshold_pct_rise", 50},      {"slew_lower_threshold_pct_rise", 20},
      {"slew_upper_threshold_pct_rise", 80}, {"slew_lower_threshold_pct_fall", 20},
      {"slew_upper_threshold_pct_fall", 80}, {"slew_derate_from_library", 1},
  };
  for (const auto& [name, value] : expected) {
    double found = header_number(library, name);
    if (std::fabs(found - value) > 1e-9) {
      std::ostringstream message;
      message << library.where() << name << " is " << found << ", but " << hand_deck << " measures at " << value;
      throw HandError(message.str());
    }
  }

  // Match the corner and time unit of the deck
  const std::string* conditions = library.find_simple("default_operating_conditions");
  if (!conditions || *conditions != hand_corner)
    throw HandError(library.where() + "default_operating_conditions is not " + hand_corner + ", the deck's corner");
  const std::string* time_unit = library.find_simple("time_unit");
  if (time_unit && *time_unit != "1ns") throw HandError(library.where() + "time_unit is " + *time_unit + ", not 1ns");
}

const liberty::Group& disable_timing(const liberty::Group& library, const std::string& cell_name) {
  const liberty::Group* cell = library.find_child("cell", cell_name);
  if (!cell) throw HandError(library.where() + "no cell " + cell_name);
  const liberty::Group* pad = cell->find_child("pin", "PAD");
  if (!pad) throw HandError(cell->where() + "cell " + cell_name + " has no pin PAD");

  // Take the one timing group of OE_N that is three_state_disable
  std::vector<const liberty::Group*> found;
  for (const liberty::Group* timing : pad->children_of("timing")) {
    const std::string* related = timing->find_simple("related_pin");
    const std::string* type = timing->find_simple("timing_type");
    if (related && *related == "OE_N" && type && *type == "three_state_disable") found.push_back(timing);
  }
  if (found.empty()) throw HandError(pad->where() + "pin PAD has no three_state_disable arc of OE_N");
  if (found.size() > 1)
    throw HandError(pad->where() + "pin PAD has " + std::to_string(found.size()) +
                    " three_state_disable arcs of OE_N, the check expects one");
  return *found.front();
}

double table_at(const liberty::Group& timing, const liberty::Group& library, const std::string& name,
                double transition_ns) {
  std::vector<const liberty::Group*> groups = timing.children_of(name);
  if (groups.size() != 1)
    throw HandError(timing.where() + "disable arc has " + std::to_string(groups.size()) + " " + name +
                    " tables, expected one");

  liberty::Table table;
  try {
    table = liberty::table_from_group(*groups.front(), library);
  } catch (const liberty::ParseError& error) {
    throw HandError(error.what());
  }
  const std::string where = groups.front()->where() + name;

  // Require a 1-D table in input transition that holds the hand point itself
  if (!table.is_one_dimensional()) throw HandError(where + " is not a 1-D table");
  if (!table.variable_1.empty() && table.variable_1 != "input_net_transition")
    throw HandError(where + " is indexed by " + table.variable_1 + ", not input_net_transition");
  bool on_grid = std::any_of(table.index_1.begin(), table.index_1.end(),
                             [&](double x) { return std::fabs(x - transition_ns) <= 1e-9; });
  if (!on_grid) {
    std::ostringstream message;
    message << where << " has no index_1 point at " << transition_ns << " ns, the hand deck's transition";
    throw HandError(message.str());
  }
  return table.lookup(transition_ns, 0);
}

std::string quoted_path(const fs::path& path) {
  std::string text = path.string();
  if (text.find('"') != std::string::npos) throw HandError("path holds a double quote: " + text);
  return "\"" + text + "\"";
}

}  // namespace

const std::vector<std::string>& hand_measurement_names() {
  static const std::vector<std::string> names = {"level_1z", "delay_1z", "transition_1z",
                                                 "level_0z", "delay_0z", "transition_0z"};
  return names;
}

HandMeasurements parse_hand_output(const std::string& text, const std::string& source_name) {
  std::map<std::string, double> values;

  for (const std::string& line : lines_of(text)) {
    std::vector<std::string> tokens = files::words_of(line);
    if (tokens.empty()) continue;

    // Stop at any error that ngspice reports
    if (tokens[0].rfind("Error", 0) == 0) throw HandError(source_name + ": ngspice reported: " + line);

    // Stop at a measurement that ngspice marks as failed
    bool failed = line.find("failed") != std::string::npos;
    if (failed && std::any_of(tokens.begin(), tokens.end(), is_measurement))
      throw HandError(source_name + ": measurement failed in ngspice: " + line);

    // Read a result line of an expected name
    if (!is_measurement(tokens[0])) continue;
    double value = 0;
    if (!read_result_line(tokens, value)) throw HandError(source_name + ": unreadable result line: " + line);
    if (!values.emplace(tokens[0], value).second)
      throw HandError(source_name + ": measurement " + tokens[0] + " appears twice");
  }

  // Require every name
  for (const std::string& name : hand_measurement_names())
    if (!values.count(name)) throw HandError(source_name + ": measurement " + name + " is missing");

  HandMeasurements hand;
  hand.level_1z = values["level_1z"];
  hand.level_0z = values["level_0z"];
  hand.delay_1z = values["delay_1z"] * 1e9;
  hand.transition_1z = values["transition_1z"] * 1e9;
  hand.delay_0z = values["delay_0z"] * 1e9;
  hand.transition_0z = values["transition_0z"] * 1e9;

  // Check that the driver held PAD beyond the slew start level before OE_N moved
  std::ostringstream message;
  message << source_name << ": ";
  if (!(hand.level_1z > slew_upper_fraction * vddio_volts)) {
    message << "PAD of the 1 to Z run starts at " << hand.level_1z << " V, below the 80 % level";
    throw HandError(message.str());
  }
  if (!(hand.level_0z < slew_lower_fraction * vddio_volts)) {
    message << "PAD of the 0 to Z run starts at " << hand.level_0z << " V, above the 20 % level";
    throw HandError(message.str());
  }

  // Reject times that are not positive
  const std::pair<const char*, double> times[] = {{"delay_1z", hand.delay_1z},
                                                  {"transition_1z", hand.transition_1z},
                                                  {"delay_0z", hand.delay_0z},
                                                  {"transition_0z", hand.transition_0z}};
  for (const auto& [name, value] : times) {
    if (!(value > 0)) {
      message << "measurement " << name << " is " << value << " ns, not positive";
      throw HandError(message.str());
    }
  }
  return hand;
}

bool HandResult::pass() const {
  if (rows.empty()) return false;
  return std::all_of(rows.begin(), rows.end(), [](const HandRow& row) { return row.pass; });
}

WrittenDisable written_disable(const liberty::Group& library, const std::string& cell, double transition_ns) {
  check_header(library);
  const liberty::Group& timing = disable_timing(library, cell);

  WrittenDisable written;
  written.cell_rise = table_at(timing, library, "cell_rise", transition_ns);
  written.rise_transition = table_at(timing, library, "rise_transition", transition_ns);
  written.cell_fall = table_at(timing, library, "cell_fall", transition_ns);
  written.fall_transition = table_at(timing, library, "fall_transition", transition_ns);
  return written;
}

void judge_hand_row(HandRow& row) {
  // take 5 % or 2 ps, whichever is wider
  double difference = row.written_ns - row.hand_ns;
  row.error_pct = 100 * difference / row.hand_ns;
  double bound = std::max(hand_bound_pct / 100 * std::fabs(row.hand_ns), hand_bound_ns);
  row.pass = std::isfinite(difference) && std::fabs(difference) <= bound;
}

HandResult compare_hand_disable(const HandMeasurements& hand, const WrittenDisable& written, double transition_ns) {
  HandResult result;
  result.transition_ns = transition_ns;

  // Pair each slot with its table; 0 to Z is the PAD rise and 1 to Z the PAD fall
  result.rows = {
      {"0Z delay", "cell_rise", hand.delay_0z, written.cell_rise},
      {"0Z transition", "rise_transition", hand.transition_0z, written.rise_transition},
      {"1Z delay", "cell_fall", hand.delay_1z, written.cell_fall},
      {"1Z transition", "fall_transition", hand.transition_1z, written.fall_transition},
  };

  for (HandRow& row : result.rows) judge_hand_row(row);
  return result;
}

void append_sdf_slots(HandResult& result, const HandMeasurements& hand, const sdf::File& file,
                      const std::string& cell) {
  if (std::fabs(file.reference.transition_ns - result.transition_ns) > 1e-12) {
    throw HandError("the SDF's reference transition is " + std::to_string(file.reference.transition_ns) +
                    " ns, not the hand point's " + std::to_string(result.transition_ns) + " ns");
  }

  // find the one six-value entry from OE_N
  const sdf::IoPath* entry = nullptr;
  for (const auto& sdf_cell : file.cells) {
    if (sdf_cell.cell_type != cell) continue;
    for (const auto& path : sdf_cell.paths) {
      if (path.source != "OE_N" || path.destination != "PAD" || path.values.size() != sdf::tri_state_slots) continue;
      if (entry) throw HandError("the SDF has more than one six-value OE_N to PAD entry");
      entry = &path;
    }
  }
  if (!entry) throw HandError("the SDF has no six-value OE_N to PAD entry");
  if (!entry->values[sdf::zero_to_z] || !entry->values[sdf::one_to_z]) {
    throw HandError("the SDF's 0Z or 1Z slot is empty");
  }

  // judge the two turn-off slots as the tables
  HandRow zero{"0Z SDF slot", "SDF 0Z", hand.delay_0z, *entry->values[sdf::zero_to_z]};
  HandRow one{"1Z SDF slot", "SDF 1Z", hand.delay_1z, *entry->values[sdf::one_to_z]};
  judge_hand_row(zero);
  judge_hand_row(one);
  result.rows.push_back(zero);
  result.rows.push_back(one);
}

bool print_hand_rows(const HandResult& result, std::ostream& out) {
  std::ostringstream heading;
  heading << "hand disable at index_1 " << result.transition_ns << " ns, bound " << hand_bound_pct << " % or "
          << hand_bound_ns * 1000 << " ps\n";
  heading << std::left << std::setw(15) << "slot" << std::setw(17) << "table" << std::right << std::setw(10)
          << "hand ns" << std::setw(12) << "written ns" << std::setw(10) << "error %" << "  verdict";
  out << heading.str() << std::endl;

  bool pass = !result.rows.empty();
  for (const HandRow& row : result.rows) {
    std::ostringstream line;
    line << std::left << std::setw(15) << row.slot << std::setw(17) << row.table << std::right << std::fixed
         << std::setprecision(4) << std::setw(10) << row.hand_ns << std::setw(12) << row.written_ns
         << std::setprecision(2) << std::setw(10) << row.error_pct << "  " << (row.pass ? "pass" : "FAIL");
    out << line.str() << std::endl;
    pass = pass && row.pass;
  }
  return pass;
}

void write_hand_tsv(const HandResult& result, const std::string& path) {
  std::ofstream out(path);
  if (!out) throw HandError("cannot write " + path);
  out << "# Written by vetrace: hand disable deck against the written disable tables at index_1 "
      << result.transition_ns << " ns\n";
  out << "slot\ttable\thand_ns\twritten_ns\terror_pct\tpass\n";
  out << std::setprecision(6);
  for (const HandRow& row : result.rows)
    out << row.slot << "\t" << row.table << "\t" << row.hand_ns << "\t" << row.written_ns << "\t" << row.error_pct
        << "\t" << (row.pass ? "yes" : "no") << "\n";
  out.close();
  if (!out) throw HandError("cannot write " + path);
}

HandMeasurements run_hand_deck(const std::string& project_root, const std::string& cell,
                               const std::string& run_folder) {
  if (cell != hand_cell) throw HandError(std::string(hand_deck) + " is written for " + hand_cell + ", not " + cell);

  // Find the deck, the netlist, the models and ngspice
  fs::path root = fs::absolute(project_root);
  fs::path deck = root / hand_deck;
  fs::path netlist = root / "build" / "netlist" / (cell + ".sp");
  if (!fs::is_regular_file(deck)) throw HandError("deck " + deck.string() + " is missing");
  if (!fs::is_regular_file(netlist))
    throw HandError("netlist " + netlist.string() + " is missing; make it with `vetrace netlist`");
  const char* pdk_root = std::getenv("PDK_ROOT");
  if (!pdk_root || !*pdk_root) throw HandError("PDK_ROOT is not set");
  fs::path models = fs::path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice";
  if (!fs::is_regular_file(models)) throw HandError("models " + models.string() + " are missing");
  std::string ngspice = files::find_on_path("ngspice");
  if (ngspice.empty()) throw HandError("ngspice is not on PATH");

  // Copy the deck and write its models file beside it
  fs::path folder = fs::absolute(run_folder);
  std::error_code error;
  fs::create_directories(folder, error);
  if (error) throw HandError("cannot make " + folder.string() + ": " + error.message());
  fs::copy_file(deck, folder / "disable_by_hand.sp", fs::copy_options::overwrite_existing, error);
  if (error) throw HandError("cannot copy the deck to " + folder.string() + ": " + error.message());
  {
    std::ofstream out(folder / hand_models_file);
    out << "* Written by vetrace for " << hand_deck << ": models of the tt section and the prepared netlist\n";
    out << ".lib " << quoted_path(models) << " tt\n";
    out << ".include " << quoted_path(netlist) << "\n";
    out.close();
    if (!out) throw HandError("cannot write " + (folder / hand_models_file).string());
  }

  // Open the log before the fork, so a failure is reported here
  fs::path log = folder / log_file;
  int log_descriptor = open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
  if (log_descriptor < 0) throw HandError("cannot write " + log.string() + ": " + std::strerror(errno));

  std::cout << "hand disable: ngspice -b disable_by_hand.sp in " << folder.string() << std::endl;
  auto start = std::chrono::steady_clock::now();
  pid_t child = fork();
  if (child < 0) {
    close(log_descriptor);
    throw HandError("fork failed");
  }
  if (child == 0) {
    // Run ngspice in the run folder with its output in the log
    int null_input = open("/dev/null", O_RDONLY);
    if (null_input < 0 || chdir(folder.c_str()) != 0) _exit(126);
    dup2(null_input, STDIN_FILENO);
    dup2(log_descriptor, STDOUT_FILENO);
    dup2(log_descriptor, STDERR_FILENO);
    execl(ngspice.c_str(), "ngspice", "-b", "disable_by_hand.sp", static_cast<char*>(nullptr));
    _exit(127);
  }
  close(log_descriptor);

  // Wait for ngspice however long the deck takes
  int status = 0;
  while (waitpid(child, &status, 0) < 0) {
    if (errno != EINTR) throw HandError(std::string("waiting for ngspice failed: ") + std::strerror(errno));
  }
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  std::ostringstream took;
  took << std::fixed << std::setprecision(1) << seconds;
  std::cout << "hand disable: ngspice finished in " << took.str() << " s" << std::endl;

  // Refuse a crash or a non-zero exit
  std::string text = read_whole(log.string());
  if (WIFSIGNALED(status))
    throw HandError("ngspice ended on signal " + std::to_string(WTERMSIG(status)) + "; log tail:\n" + tail_of(text, 10));
  if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
    throw HandError("ngspice exited with status " + std::to_string(WEXITSTATUS(status)) + "; log tail:\n" +
                    tail_of(text, 10));
  return parse_hand_output(text, log.string());
}

int run_hand_disable(const std::string& project_root, const std::string& library_path, const std::string& cell,
                     const std::string& run_folder, const std::string& sdf_path) {
  if (cell != hand_cell) throw HandError(std::string(hand_deck) + " is written for " + hand_cell + ", not " + cell);

  // Read the written tables first, since the deck takes minutes
  std::cout << "hand disable: reading " << library_path << std::endl;
  liberty::Group library;
  try {
    library = liberty::parse_file(library_path);
  } catch (const std::exception& error) {
    throw HandError(error.what());
  }
  WrittenDisable written = written_disable(library, cell, hand_transition_ns);
  sdf::File sdf_file;
  if (!sdf_path.empty()) {
    std::cout << "hand disable: reading " << sdf_path << std::endl;
    try {
      sdf_file = sdf::parse_file(sdf_path);
    } catch (const std::exception& error) {
      throw HandError(error.what());
    }
  }

  // Run the deck and judge the four slots
  HandMeasurements hand = run_hand_deck(project_root, cell, run_folder);
  HandResult result = compare_hand_disable(hand, written, hand_transition_ns);
  if (!sdf_path.empty()) append_sdf_slots(result, hand, sdf_file, cell);
  bool pass = print_hand_rows(result, std::cout);
  std::string tsv = (fs::path(run_folder) / tsv_file).string();
  write_hand_tsv(result, tsv);
  std::cout << "hand disable: rows in " << tsv << "\n";
  std::cout << "hand disable: " << (pass ? "PASS" : "FAIL") << std::endl;
  return pass ? 0 : 1;
}

}  // namespace vetrace::check
