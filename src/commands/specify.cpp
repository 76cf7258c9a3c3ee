// vetrace specify
#include "commands/specify.h"

#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <iomanip>
#include <sstream>
#include <utility>

#include "files/files.h"
#include "verilog/expression.h"
#include "verilog/path_model.h"
#include "verilog/per_state.h"
#include "verilog/reader.h"

namespace fs = std::filesystem;

namespace vetrace::verilog {

namespace {

struct Arguments {
  std::vector<std::string> files;
  ReadOptions read;
  std::string output = "build/specify";
  bool counts_only = false;
  int repeat = 1;
};

Arguments parse_arguments(const std::vector<std::string>& arguments) {
  Arguments parsed;
  for (std::size_t k = 0; k < arguments.size(); ++k) {
    const std::string& argument = arguments[k];
    auto value = [&]() -> std::string {
      if (k + 1 >= arguments.size()) throw std::runtime_error("option " + argument + " needs a value");
      return arguments[++k];
    };
    if (argument == "-D") {
      std::string define = value();
      std::size_t equals = define.find('=');
      parsed.read.defines[define.substr(0, equals)] = equals == std::string::npos ? "" : define.substr(equals + 1);
    } else if (argument == "-I") {
      parsed.read.include_directories.push_back(value());
    } else if (argument == "--output") {
      parsed.output = value();
    } else if (argument == "--repeat") {
      std::string count = value();
      if (count.empty() || count.size() > 9 || count.find_first_not_of("0123456789") != std::string::npos ||
          std::stoi(count) < 1)
        throw std::runtime_error("--repeat needs a whole number of at least 1, not " + count);
      parsed.repeat = std::stoi(count);
    } else if (argument == "--counts") {
      parsed.counts_only = true;
    } else if (!argument.empty() && argument[0] == '-') {
      throw std::runtime_error("unknown option " + argument);
    } else {
      parsed.files.push_back(argument);
    }
  }

  // Default to the kit's pad models with power pins
  if (parsed.files.empty()) {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw std::runtime_error("no Verilog file given and PDK_ROOT is not set");
    parsed.files.push_back(kit_verilog_path());
    for (const auto& [name, body] : kit_read_options().defines) parsed.read.defines[name] = body;
  }
  return parsed;
}

std::string shown(const std::string& file) { return shown_path(file); }

std::string shown(const Location& location) {
  Location copy = location;
  copy.file = shown(location.file);
  return copy.text();
}

std::string number_text(double value) {
  std::ostringstream text;
  text << std::setprecision(6) << value;
  return text.str();
}

std::string triple_text(const Triple& triple) {
  if (triple.minimum == triple.typical && triple.typical == triple.maximum) return number_text(triple.typical);
  return number_text(triple.minimum) + ":" + number_text(triple.typical) + ":" + number_text(triple.maximum);
}

std::string value_text(const DelayValue& value) {
  if (!value.triple) return number_text(value.typ_value);
  return number_text(value.min_value) + ":" + number_text(value.typ_value) + ":" + number_text(value.max_value);
}

std::string values_text(const std::vector<DelayValue>& values) {
  std::string text;
  for (const DelayValue& value : values) text += (text.empty() ? "" : ", ") + value_text(value);
  return values.size() == 1 ? text : "(" + text + ")";
}

std::string kind_text(PathKind kind) {
  return kind == PathKind::Simple ? "simple" : kind == PathKind::Conditional ? "if" : "ifnone";
}

std::string choice_text(Choice choice) {
  return choice == Choice::Path ? "path" : choice == Choice::Ifnone ? "ifnone" : "none";
}

std::string terms_text(const std::vector<PathTerm>& terms) {
  std::string text;
  for (const PathTerm& term : terms) text += (text.empty() ? "" : ", ") + term.text();
  return text;
}

std::string event_text(const TimingEvent& event) {
  if (!event.present) return "";
  std::string text = edge_name(event.edge);
  if (!event.descriptors.empty()) text += " [" + event.descriptors + "]";
  text += (text.empty() ? "" : " ") + event.terminal.text();
  if (event.condition) text += " &&& " + format(*event.condition);
  return text;
}

using files::csv_row;

std::string padded(const std::string& text, std::size_t width) {
  return text.size() >= width ? text + " " : text + std::string(width - text.size(), ' ');
}

// Everything known of one module with a specify block
struct ModuleResult {
  const Module* module = nullptr;
  PathModel model;
  std::vector<StateTable> tables;
  std::vector<Finding> findings;
};

struct Tables {
  std::string modules = csv_row({"module", "file", "line", "timescale", "paths", "arcs", "checks", "specparams",
                                 "distributed_delays", "state_tables", "findings"});
  std::string paths = csv_row({"module", "line", "kind", "condition", "edge", "sources", "connection",
                               "destinations", "data_source", "values"});
  std::string arcs = csv_row({"module", "line", "kind", "condition", "source", "edge", "destination", "d01", "d10",
                              "d0z", "dz1", "d1z", "dz0"});
  std::string checks = csv_row({"module", "line", "check", "first_event", "second_event", "reference", "data",
                                "limits", "notifier", "timestamp_condition", "timecheck_condition",
                                "delayed_reference", "delayed_data"});
  std::string states = csv_row({"module", "source", "edge", "destination", "inputs", "state", "choice", "d01", "d10",
                                "d0z", "dz1", "d1z", "dz0", "lines"});
  std::string findings = csv_row({"module", "rule", "file", "line", "column", "message"});
};

void print_module(const ModuleResult& result, std::ostream& out, Tables& tables) {
  const Module& module = *result.module;
  out << "\nmodule " << module.name << " at " << shown(module.location) << ", timescale "
      << (module.timescale.empty() ? "none" : module.timescale) << "\n";

  // Paths as declared
  out << "  paths (values in the module's time unit)\n";
  for (const Path& path : module.paths) {
    std::string condition = path.condition ? format(*path.condition) : "";
    std::string data = path.data_source ? format(*path.data_source) : "";
    std::string connection = path.connection == Connection::Full ? "*>" : "=>";
    out << "    " << padded(std::to_string(path.location.line), 7) << padded(kind_text(path.kind), 8)
        << padded(edge_name(path.edge), 8) << padded(terms_text(path.sources), 16) << padded(connection, 3)
        << padded(terms_text(path.destinations) + (data.empty() ? "" : " : " + data), 16)
        << padded(values_text(path.values), 44) << condition << "\n";
    tables.paths += csv_row({module.name, std::to_string(path.location.line), kind_text(path.kind), condition,
                             edge_name(path.edge), terms_text(path.sources), connection,
                             terms_text(path.destinations), data, values_text(path.values)});
  }
  for (const Arc& arc : result.model.arcs) {
    std::vector<std::string> row = {module.name, std::to_string(arc.location.line), kind_text(arc.kind),
                                    arc.condition ? format(*arc.condition) : "", arc.source, edge_name(arc.edge),
                                    arc.destination};
    for (const Triple& delay : arc.delays) row.push_back(triple_text(delay));
    tables.arcs += csv_row(row);
  }

  // Timing checks with their limits
  out << "  timing checks\n";
  for (const TimingCheck& check : module.checks) {
    std::string limits;
    for (const DelayValue& limit : check.limits) limits += (limits.empty() ? "" : ", ") + value_text(limit);
    out << "    " << padded(std::to_string(check.location.line), 7) << padded(check.kind, 12)
        << padded("reference " + event_text(check.reference()), 30) << padded("data " + event_text(check.data()), 30)
        << padded("limits " + limits, 18) << (check.notifier.empty() ? "" : "notifier " + check.notifier) << "\n";
    tables.checks += csv_row(
        {module.name, std::to_string(check.location.line), check.kind, event_text(check.first),
         event_text(check.second), event_text(check.reference()), event_text(check.data()), limits, check.notifier,
         check.timestamp_condition ? format(*check.timestamp_condition) : "",
         check.timecheck_condition ? format(*check.timecheck_condition) : "", check.delayed_reference,
         check.delayed_data});
  }

  // Per-state delay of each arc
  for (const StateTable& table : result.tables) {
    std::string inputs;
    for (const std::string& input : table.inputs) inputs += (inputs.empty() ? "" : " ") + input;
    out << "  per-state delay " << table.source << (table.edge == Edge::None ? "" : " " + edge_name(table.edge))
        << " to " << table.destination << (inputs.empty() ? ", no condition inputs" : " over " + inputs)
        << " (01 10 0Z Z1 1Z Z0, typical)\n";
    for (const StateRow& row : table.rows) {
      std::string delays;
      std::vector<int> line_numbers;
      std::vector<std::string> fields = {module.name, table.source, edge_name(table.edge), table.destination, inputs,
                                         state_text(table, row), choice_text(row.choice)};
      for (int slot = 0; slot < transition_count; ++slot) {
        delays += (slot ? " " : "") + (row.choice == Choice::None ? std::string("-") : number_text(row.delays[slot].typical));
        fields.push_back(row.choice == Choice::None ? "" : triple_text(row.delays[slot]));
        if (row.lines[slot] && std::find(line_numbers.begin(), line_numbers.end(), row.lines[slot]) == line_numbers.end())
          line_numbers.push_back(row.lines[slot]);
      }
      std::string lines;
      for (int line : line_numbers) lines += (lines.empty() ? "" : " ") + std::to_string(line);
      fields.push_back(lines);
      out << "    " << padded(state_text(table, row).empty() ? "always" : state_text(table, row), 40)
          << padded(choice_text(row.choice), 8) << padded(delays, 30) << (lines.empty() ? "" : "line " + lines)
          << "\n";
      tables.states += csv_row(fields);
    }
  }

  // Structural findings
  out << "  structural findings: " << (result.findings.empty() ? "none" : std::to_string(result.findings.size()))
      << "\n";
  for (const Finding& finding : result.findings) {
    out << "    " << shown(finding.location) << ": " << finding.rule << ": " << finding.message << "\n";
    tables.findings += csv_row({finding.module, finding.rule, shown(finding.location.file),
                                std::to_string(finding.location.line), std::to_string(finding.location.column),
                                finding.message});
  }
}

// Writes every table under a temporary name, then renames them all. A failure leaves no table and no folder made
// here; only a change to the folder between the check of the targets and the renames could leave one.
void write_tables(const fs::path& folder, const std::vector<std::pair<std::string, const std::string*>>& files) {
  std::error_code ignored;

  // Note folders to make, deepest first
  auto missing = [](const fs::path& level) {
    std::error_code error;
    return fs::status(level, error).type() == fs::file_type::not_found;
  };
  std::vector<fs::path> made;
  for (fs::path level = folder; !level.empty() && missing(level); level = level.parent_path()) {
    made.push_back(level);
    if (level == level.parent_path()) break;
  }

  std::vector<fs::path> temporaries;
  try {
    // Write the temporaries
    for (const auto& [name, text] : files) {
      temporaries.push_back(folder / (name + ".writing"));
      files::write_whole_file(temporaries.back().string(), *text);
    }

    // Check every target is free
    for (const auto& [name, text] : files) {
      fs::path target = folder / name;
      if (fs::exists(target, ignored) && !fs::is_regular_file(target, ignored))
        throw std::runtime_error("cannot write " + target.string() + ", which is not a file");
    }

    // Rename them all
    for (std::size_t k = 0; k < files.size(); ++k) fs::rename(temporaries[k], folder / files[k].first);
  } catch (...) {
    // Remove temporaries and new folders
    for (const fs::path& temporary : temporaries) fs::remove(temporary, ignored);
    for (const fs::path& level : made) fs::remove(level, ignored);
    throw;
  }
}

}  // namespace

int run_specify(const std::vector<std::string>& argument_list, std::ostream& out, std::ostream& errors) {
  Arguments arguments;
  try {
    arguments = parse_arguments(argument_list);
  } catch (const std::exception& error) {
    errors << "vetrace specify: " << error.what() << "\n";
    return 2;
  }

  // Read every file, as many times as asked for the timing
  Design design;
  std::vector<double> read_times;
  for (int round = 0; round < arguments.repeat; ++round) {
    auto start = std::chrono::steady_clock::now();
    design = read_files(arguments.files, arguments.read);
    read_times.push_back(std::chrono::duration<double, std::milli>(std::chrono::steady_clock::now() - start).count());
  }
  std::sort(read_times.begin(), read_times.end());
  double read_ms = read_times[read_times.size() / 2];

  // Build every path model and count the run's rows and steps
  std::vector<ModuleResult> results;
  std::vector<ParseError> failures = design.errors;
  std::uint64_t rows = 0;
  std::uint64_t steps = 0;
  if (failures.empty()) {
    for (const Module& module : design.modules) {
      if (!module.has_specify()) continue;
      ModuleResult result;
      result.module = &module;
      try {
        result.model = expand_paths(module);
        rows += state_rows(module, result.model);
        steps += condition_steps(module);
      } catch (const ParseError& error) {
        failures.push_back(error);
      }
      results.push_back(std::move(result));

      // Stop at the module past a limit
      if (rows > maximum_state_rows) {
        failures.emplace_back(module.location, "the modules read up to " + module.name + " need " +
                                                   std::to_string(rows) + " state rows, more than the " +
                                                   std::to_string(maximum_state_rows) + " allowed");
        break;
      }
      if (steps > maximum_condition_steps) {
        failures.emplace_back(module.location, "conditions of the modules read up to " + module.name +
                                                   " take at least " + std::to_string(steps) + " steps, more than the " +
                                                   std::to_string(maximum_condition_steps) + " allowed");
        break;
      }
    }
  }

  // Build the per-state tables and the findings
  if (failures.empty()) {
    for (ModuleResult& result : results) {
      try {
        result.tables = per_state_delays(*result.module, result.model);
        result.findings = result.model.findings;
        std::vector<Finding> more = structural_findings(*result.module, result.model);
        result.findings.insert(result.findings.end(), more.begin(), more.end());
      } catch (const ParseError& error) {
        failures.push_back(error);
      }
    }
  }
  if (!failures.empty()) {
    for (const ParseError& failure : failures) errors << shown(failure.location) << ": error: " << failure.message << "\n";
    errors << "vetrace specify: " << failures.size() << " error(s); no file written\n";
    return 2;
  }

  // Refuse a read with no specify block
  if (results.empty()) {
    std::size_t count = design.modules.size();
    errors << "vetrace specify: " << count << (count == 1 ? " module" : " modules")
           << " read, none with a specify block; no file written\n";
    return 2;
  }

  // Print each module, then the counts
  Tables tables;
  std::ostringstream detail;
  std::size_t paths = 0, arcs = 0, checks = 0, findings = 0;
  for (const ModuleResult& result : results) {
    print_module(result, detail, tables);
    const Module& module = *result.module;
    paths += module.paths.size();
    arcs += result.model.arcs.size();
    checks += module.checks.size();
    findings += result.findings.size();
    tables.modules += csv_row({module.name, shown(module.location.file), std::to_string(module.location.line),
                               module.timescale, std::to_string(module.paths.size()),
                               std::to_string(result.model.arcs.size()), std::to_string(module.checks.size()),
                               std::to_string(module.specparams.size()),
                               std::to_string(module.distributed_delays.size()),
                               std::to_string(result.tables.size()), std::to_string(result.findings.size())});
  }
  if (!arguments.counts_only) out << detail.str();
  out << "\n" << padded("module", 36) << padded("paths", 7) << padded("arcs", 7) << padded("checks", 8)
      << "findings\n";
  for (const ModuleResult& result : results)
    out << padded(result.module->name, 36) << padded(std::to_string(result.module->paths.size()), 7)
        << padded(std::to_string(result.model.arcs.size()), 7)
        << padded(std::to_string(result.module->checks.size()), 8) << result.findings.size() << "\n";
  out << "read " << design.files.size() << " file(s), " << design.bytes << " bytes, " << design.modules.size()
      << " modules, " << results.size() << " with a specify block, " << paths << " paths, " << arcs << " arcs, "
      << checks << " timing checks, " << findings << " structural findings, read in " << std::fixed
      << std::setprecision(1) << read_ms << " ms";
  if (arguments.repeat > 1)
    out << " (median of " << arguments.repeat << " reads, least " << read_times.front() << " ms, most "
        << read_times.back() << " ms)";
  out << "\n";

  // Write the tables
  try {
    fs::path folder(arguments.output);
    write_tables(folder, {{"modules.csv", &tables.modules},
                          {"paths.csv", &tables.paths},
                          {"arcs.csv", &tables.arcs},
                          {"checks.csv", &tables.checks},
                          {"states.csv", &tables.states},
                          {"findings.csv", &tables.findings}});
    out << "wrote modules, paths, arcs, checks, states and findings CSV in " << folder.string() << "\n";
  } catch (const std::exception& error) {
    errors << "vetrace specify: " << error.what() << "; no file written\n";
    return 2;
  }
  return 0;
}

}  // namespace vetrace::verilog
