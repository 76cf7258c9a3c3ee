// vetrace kit
#include "commands/kit.h"

#include <algorithm>
#include <filesystem>
#include <stdexcept>

#include "files/files.h"
#include "pad/qualification.h"

namespace vetrace::pad {

namespace {

struct Arguments {
  std::string kit;
  std::string output = "doc/pads.rst";
  std::string in_hand = pad_in_hand;
  bool check = false;
};

Arguments parse_arguments(const std::vector<std::string>& arguments) {
  Arguments parsed;
  for (std::size_t k = 0; k < arguments.size(); ++k) {
    const std::string& argument = arguments[k];
    auto value = [&]() -> std::string {
      if (k + 1 >= arguments.size() || arguments[k + 1].empty())
        throw std::runtime_error("option " + argument + " needs a value");
      return arguments[++k];
    };
    if (argument == "--kit") parsed.kit = value();
    else if (argument == "--output") parsed.output = value();
    else if (argument == "--in-hand") parsed.in_hand = value();
    else if (argument == "--check") parsed.check = true;
    else throw std::runtime_error("unknown argument " + argument);
  }
  if (parsed.kit.empty()) parsed.kit = kit_io_folder();
  return parsed;
}

// First line where two texts differ, from 1, with both lines
std::string first_difference(const std::string& committed, const std::string& fresh) {
  std::vector<std::string> old_lines = files::lines_of(committed);
  std::vector<std::string> new_lines = files::lines_of(fresh);
  std::size_t count = std::max(old_lines.size(), new_lines.size());
  for (std::size_t k = 0; k < count; ++k) {
    std::string was = k < old_lines.size() ? old_lines[k] : "(end of file)";
    std::string now = k < new_lines.size() ? new_lines[k] : "(end of file)";
    if (was != now) return "line " + std::to_string(k + 1) + "\n  committed: " + was + "\n  fresh:     " + now;
  }
  return "the line ends";
}

}  // namespace

int run_kit(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& errors) {
  for (const std::string& argument : arguments)
    if (argument == "-h" || argument == "--help") {
      out << "usage: vetrace kit [--check] [--kit DIR] [--output FILE] [--in-hand CELL]\n";
      return 0;
    }
  Arguments parsed;
  std::string fresh;
  try {
    parsed = parse_arguments(arguments);

    // Read and qualify
    std::string kit_name = shown_kit_folder(parsed.kit);
    out << "vetrace kit: reading " << kit_name << std::endl;
    KitReading reading = qualify_kit(parsed.kit, parsed.in_hand);
    out << "read " << reading.spice_files.size() << " SPICE files (" << reading.subcircuits << " subcircuits), "
        << reading.verilog_files.size() << " Verilog files (" << reading.modules << " module definitions) and "
        << reading.liberty_files << " Liberty file names\n";

    // Print the verdicts
    std::vector<const CellRow*> ordered = release_order(reading);
    out << reading.cells.size() << " top-level cells, " << ordered.size() << " qualify\n";
    for (const CellRow* row : ordered)
      out << "  " << row->order << ". " << row->cell << " (" << row->release << ")\n";
    std::string taken;
    for (const CellRow* row : ordered)
      if (row->release == "taken") taken += (taken.empty() ? "" : ", ") + row->cell;
    out << "taken with " << reading.in_hand << ": " << (taken.empty() ? "none" : taken) << "\n";
    fresh = render_pads(reading, kit_name);
  } catch (const std::exception& error) {
    errors << "vetrace kit: " << error.what() << "; nothing written\n";
    return 2;
  }

  // Compare with the committed page
  if (parsed.check) {
    if (!std::filesystem::is_regular_file(parsed.output)) {
      errors << "vetrace kit --check: no " << parsed.output << "\n";
      return 1;
    }
    std::string committed;
    try {
      committed = files::read_text(parsed.output);
    } catch (const std::exception& error) {
      errors << "vetrace kit --check: " << error.what() << "\n";
      return 1;
    }
    if (committed != fresh) {
      errors << "vetrace kit --check: " << parsed.output << " differs from a fresh rendering at "
             << first_difference(committed, fresh) << "\nrun vetrace kit to write it again\n";
      return 1;
    }
    out << parsed.output << " matches a fresh rendering\n";
    return 0;
  }

  // Write the page
  try {
    files::write_whole_file(parsed.output, fresh);
  } catch (const std::exception& error) {
    errors << "vetrace kit: " << error.what() << "\n";
    return 2;
  }
  out << "wrote " << parsed.output << "\n";
  return 0;
}

}  // namespace vetrace::pad
