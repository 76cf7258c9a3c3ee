// Pad qualification
#include "pad/qualification.h"

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "files/files.h"
#include "pad/kit_views.h"
#include "pad/pad.h"
#include "verilog/reader.h"

namespace fs = std::filesystem;

namespace vetrace::pad {

namespace {

// Gates whose output can float, the first terminal being the output
const std::set<std::string> three_state_primitives = {"bufif0", "bufif1", "notif0", "notif1", "nmos",
                                                       "pmos",   "rnmos",  "rpmos",  "cmos",   "rcmos"};

bool top_level(const std::string& name) {
  return files::starts_with(name, "sky130_fd_io__top_") || files::starts_with(name, "sky130_ef_io__");
}

std::string shown(const std::string& path) { return verilog::shown_path(path); }

std::string shown(const verilog::Location& location) {
  verilog::Location copy = location;
  copy.file = shown(location.file);
  return copy.text();
}

// Files of one kind in a kit folder, by name
std::vector<std::string> folder_files(const std::string& folder, const std::string& extension) {
  if (!fs::is_directory(folder)) throw std::runtime_error("no folder " + shown(folder));
  std::vector<std::string> names;
  for (const auto& entry : fs::directory_iterator(folder)) {
    std::string name = entry.path().filename().string();
    if (!entry.is_regular_file() || entry.path().extension() != extension)
      throw std::runtime_error(shown(folder) + "/" + name + " is not a " + extension + " file");
    names.push_back(name);
  }
  if (names.empty()) throw std::runtime_error("no " + extension + " file in " + shown(folder));
  std::sort(names.begin(), names.end());
  return names;
}

bool any_named(const std::vector<verilog::PathTerm>& terms, const std::string& name) {
  for (const verilog::PathTerm& term : terms)
    if (files::lower_case(term.name) == name) return true;
  return false;
}

// The definition whose counts stand, the one with a specify block when there is one
const verilog::Module* counted_definition(const std::vector<const verilog::Module*>& definitions) {
  const verilog::Module* chosen = nullptr;
  for (const verilog::Module* definition : definitions) {
    if (!definition->has_specify()) continue;
    if (!chosen) {
      chosen = definition;
      continue;
    }

    // Refuse two specify blocks that disagree
    if (chosen->paths.size() != definition->paths.size() || chosen->checks.size() != definition->checks.size())
      throw std::runtime_error(definition->name + ": the specify blocks of " + shown(chosen->location) + " (" +
                               std::to_string(chosen->paths.size()) + " paths, " +
                               std::to_string(chosen->checks.size()) + " checks) and " +
                               shown(definition->location) + " (" + std::to_string(definition->paths.size()) +
                               " paths, " + std::to_string(definition->checks.size()) + " checks) differ");
  }
  return chosen ? chosen : definitions.front();
}

std::string pad_drive(const std::vector<const verilog::Module*>& definitions) {
  for (const verilog::Module* definition : definitions)
    for (const verilog::Path& path : definition->paths)
      if (any_named(path.destinations, "pad")) return "specify path";
  for (const verilog::Module* definition : definitions)
    for (const verilog::Driver& driver : definition->drivers)
      if (driver.kind == verilog::Driver::Kind::Gate && three_state_primitives.count(driver.primitive) &&
          !driver.outputs.empty() && files::lower_case(driver.outputs.front()) == "pad")
        return "three-state gate";
  return "none found";
}

std::set<std::string> port_names(const verilog::Module& module) {
  std::set<std::string> names;
  for (const verilog::Port& port : module.ports) names.insert(files::lower_case(port.name));
  return names;
}

Reuse reuse_of(const verilog::Module& module, const std::set<std::string>& in_hand_ports) {
  Reuse reuse;
  bool data = false;
  bool switching = false;
  for (const verilog::Path& path : module.paths) {
    if (!any_named(path.destinations, "pad")) continue;
    data = data || any_named(path.sources, "out");
    switching = switching || any_named(path.sources, "oe_n");
  }
  reuse.arc_kinds = (data ? 1 : 0) + (switching ? 2 : 0);
  for (const std::string& name : port_names(module)) {
    if (name == "pad") reuse.pad_port = true;
    if (in_hand_ports.count(name)) ++reuse.shared_ports;
  }
  reuse.paths = module.paths.size();
  reuse.checks = module.checks.size();
  return reuse;
}

std::string joined(const std::vector<std::string>& parts, const std::string& between) {
  std::string text;
  for (const std::string& part : parts) text += (text.empty() ? "" : between) + part;
  return text;
}

}  // namespace

std::string kit_io_folder() { return pdk_root() + "/sky130A/libs.ref/sky130_fd_io"; }

std::string shown_kit_folder(const std::string& folder) {
  std::string shown_folder = shown(folder);
  if (shown_folder != folder) return shown_folder;

  // Give a folder under the current one relative to it
  std::error_code failed;
  fs::path absolute = fs::weakly_canonical(fs::absolute(folder, failed), failed);
  fs::path current = fs::current_path(failed);
  if (failed) return folder;
  fs::path relative = absolute.lexically_relative(current);
  if (relative.empty() || *relative.begin() == "..") return folder;
  return relative.generic_string();
}

bool reuses_more(const CellRow& one, const CellRow& other) {
  auto score = [](const CellRow& row) {
    return std::make_tuple(row.reuse.parts(), row.reuse.shared_ports, row.reuse.paths, row.reuse.checks);
  };
  if (score(one) != score(other)) return score(one) > score(other);
  return one.cell < other.cell;
}

void order_release(std::vector<CellRow>& cells, const std::string& in_hand) {
  std::vector<CellRow*> qualifying;
  for (CellRow& row : cells) {
    row.order = 0;
    row.release.clear();
    if (row.qualifies) qualifying.push_back(&row);
  }
  std::sort(qualifying.begin(), qualifying.end(),
            [](const CellRow* one, const CellRow* other) { return reuses_more(*one, *other); });

  // Number them and name the release
  std::size_t taken = 0;
  for (std::size_t k = 0; k < qualifying.size(); ++k) {
    CellRow& row = *qualifying[k];
    row.order = static_cast<int>(k + 1);
    if (row.cell == in_hand) {
      row.release = "in hand";
    } else if (taken < pads_taken) {
      row.release = "taken";
      ++taken;
    } else {
      row.release = "later";
    }
  }
}

std::vector<const CellRow*> release_order(const KitReading& reading) {
  std::vector<const CellRow*> ordered;
  for (const CellRow& row : reading.cells)
    if (row.qualifies) ordered.push_back(&row);
  std::sort(ordered.begin(), ordered.end(),
            [](const CellRow* one, const CellRow* other) { return one->order < other->order; });
  return ordered;
}

KitReading qualify_kit(const std::string& folder, const std::string& in_hand) {
  KitReading reading;
  reading.in_hand = in_hand;
  std::string spice_folder = folder + "/spice";
  std::string verilog_folder = folder + "/verilog";
  std::string liberty_folder = folder + "/lib";

  // List the three folders
  if (!fs::is_directory(folder)) throw std::runtime_error("no kit folder " + shown(folder));
  reading.spice_files = folder_files(spice_folder, ".spice");
  reading.verilog_files = folder_files(verilog_folder, ".v");
  std::vector<std::string> liberty_names = folder_files(liberty_folder, ".lib");
  reading.liberty_files = liberty_names.size();

  // Read every subcircuit
  std::map<std::string, Subcircuit> subcircuits;
  for (const std::string& name : reading.spice_files) {
    for (Subcircuit& subcircuit : read_subcircuits(spice_folder + "/" + name)) {
      auto [place, added] = subcircuits.emplace(subcircuit.name, subcircuit);
      if (!added)
        throw std::runtime_error("subcircuit " + subcircuit.name + " is defined at " + shown(place->second.file) +
                                 ":" + std::to_string(place->second.line) + " and at " + shown(subcircuit.file) +
                                 ":" + std::to_string(subcircuit.line));
      ++reading.subcircuits;
    }
  }

  // Read every module with power pins
  verilog::ReadOptions options = verilog::kit_read_options();
  options.include_directories.push_back(verilog_folder);
  std::vector<verilog::Design> designs;
  for (const std::string& name : reading.verilog_files) {
    std::string path = verilog_folder + "/" + name;

    // Read each file alone, since the reader refuses a module defined twice in one design
    designs.push_back(verilog::read_files({path}, options));
    const verilog::Design& design = designs.back();
    if (!design.errors.empty())
      throw std::runtime_error(shown(design.errors.front().location) + ": " + design.errors.front().message + " (" +
                               std::to_string(design.errors.size()) + " error(s) in " + shown(path) + ")");
    if (design.modules.empty()) throw std::runtime_error(shown(path) + ": no module");
    reading.modules += design.modules.size();
  }
  std::map<std::string, std::vector<const verilog::Module*>> definitions;
  for (const verilog::Design& design : designs)
    for (const verilog::Module& module : design.modules) definitions[module.name].push_back(&module);

  // Split the Liberty names into cells and corners
  std::map<std::string, std::vector<std::string>> corners;
  for (const std::string& name : liberty_names) {
    LibertyName split = split_liberty_name(name);
    corners[split.cell].push_back(split.corner);
  }

  // Gather the top-level cells of the three views
  std::set<std::string> cells;
  for (const auto& [name, subcircuit] : subcircuits)
    if (top_level(name)) cells.insert(name);
  for (const auto& [name, modules] : definitions)
    if (top_level(name)) cells.insert(name);
  for (const auto& [name, list] : corners)
    if (top_level(name)) cells.insert(name);

  // Take the in-hand pad's port names
  std::set<std::string> in_hand_ports;
  if (definitions.count(in_hand)) in_hand_ports = port_names(*counted_definition(definitions.at(in_hand)));

  for (const std::string& cell : cells) {
    CellRow row;
    row.cell = cell;
    row.subcircuit = subcircuits.count(cell) > 0;
    row.module = definitions.count(cell) > 0;
    if (corners.count(cell)) row.corners = corners.at(cell);
    row.drives_pad = "no module";
    const verilog::Module* module = nullptr;
    if (row.module) {
      module = counted_definition(definitions.at(cell));
      row.specify = module->has_specify();
      row.paths = row.specify ? module->paths.size() : 0;
      row.checks = row.specify ? module->checks.size() : 0;
      row.drives_pad = pad_drive(definitions.at(cell));
      row.reuse = reuse_of(*module, in_hand_ports);
    }

    // Give the missing views as the reason
    std::vector<std::string> missing;
    if (!row.subcircuit) missing.push_back("no subcircuit");
    if (!row.module) missing.push_back("no Verilog module");
    if (row.module && !row.specify) missing.push_back("no specify block");
    if (!missing.empty()) {
      row.reason = joined(missing, ", ");
      reading.cells.push_back(row);
      continue;
    }

    // Map the ports of a candidate
    std::string liberty_file;
    for (const std::string& corner : row.corners)
      if (corner.compare(0, 3, "tt_") == 0) {
        liberty_file = liberty_folder + "/" + cell + "_" + corner + ".lib";
        break;
      }
    if (liberty_file.empty() && !row.corners.empty())
      liberty_file = liberty_folder + "/" + cell + "_" + row.corners.front() + ".lib";
    std::vector<std::string> bits = verilog_port_bits(*module);
    LibertyPortNames liberty_names_of_cell;

    // Refuse a pad whose kit Liberty does not parse, naming the file and line
    if (!liberty_file.empty()) {
      try {
        liberty_names_of_cell = liberty_port_names(liberty_file, cell);
      } catch (const std::runtime_error& error) {
        std::string message = error.what();
        std::size_t at = message.find(liberty_folder + "/");
        if (at != std::string::npos) message.erase(at, liberty_folder.size() + 1);
        row.reason = "kit Liberty does not parse, " + message;
        reading.cells.push_back(row);
        continue;
      }
    }
    try {
      row.ports = map_ports(cell, subcircuits.at(cell).ports, bits, liberty_names_of_cell.names);
      row.qualifies = true;
      row.liberty_file = liberty_file.empty() ? "" : fs::path(liberty_file).filename().string();
      row.liberty_stray_lines = liberty_names_of_cell.repairs.stray_lines;
      row.liberty_semicolons = liberty_names_of_cell.repairs.semicolons;
      row.reason = std::to_string(row.ports.ports.size()) + " ports map one to one";
      if (row.liberty_stray_lines > 0 || row.liberty_semicolons > 0) row.reason += ", kit Liberty repaired";
    } catch (const std::runtime_error& error) {
      std::string message = error.what();
      if (files::starts_with(message, cell + ": ")) message = message.substr(cell.size() + 2);
      row.reason = "ports do not map one to one, " + message;
    }
    reading.cells.push_back(row);
  }

  // Order the release around the pad in hand
  auto hand = std::find_if(reading.cells.begin(), reading.cells.end(),
                           [&](const CellRow& row) { return row.cell == in_hand; });
  if (hand == reading.cells.end()) throw std::runtime_error("the pad in hand " + in_hand + " is not in the kit");
  if (!hand->qualifies)
    throw std::runtime_error("the pad in hand " + in_hand + " does not qualify: " + hand->reason);
  order_release(reading.cells, in_hand);
  return reading;
}

namespace {

std::string literal(const std::string& text) { return text.empty() ? "" : "``" + text + "``"; }

std::string yes_no(bool value) { return value ? "yes" : "no"; }

// RST grid table with one line a row
std::string grid_table(const std::vector<std::string>& header, const std::vector<std::vector<std::string>>& rows) {
  std::vector<std::size_t> widths(header.size(), 0);
  for (std::size_t column = 0; column < header.size(); ++column) widths[column] = header[column].size();
  for (const auto& row : rows)
    for (std::size_t column = 0; column < row.size(); ++column)
      widths[column] = std::max(widths[column], row[column].size());

  auto rule = [&](char line) {
    std::string text = "+";
    for (std::size_t width : widths) text += std::string(width + 2, line) + "+";
    return text + "\n";
  };
  auto line_of = [&](const std::vector<std::string>& cells) {
    std::string text = "|";
    for (std::size_t column = 0; column < widths.size(); ++column) {
      const std::string& cell = column < cells.size() ? cells[column] : "";
      text += " " + cell + std::string(widths[column] - cell.size(), ' ') + " |";
    }
    return text + "\n";
  };

  std::string text = rule('-') + line_of(header) + rule('=');
  for (const auto& row : rows) text += line_of(row) + rule('-');
  return text;
}

// Spelling with its trailing bit index written as #, so the bits of one bus share it
std::string index_pattern(const std::string& name) {
  if (name.empty() || (name.back() != ']' && name.back() != '>')) return name;
  std::size_t open = name.find_last_of("[<");
  if (open == std::string::npos) return name;
  return name.substr(0, open + 1) + "#" + name.back();
}

std::string index_of(const std::string& name) {
  std::size_t open = name.find_last_of("[<");
  return open == std::string::npos ? "" : name.substr(open + 1, name.size() - open - 2);
}

// One row of a port map, a bus's bits together
struct SpellingRow {
  std::string verilog;
  std::string spice;
  std::string liberty;
  std::string first;
  std::string last;
  std::size_t bits = 0;
};

std::string with_range(const std::string& pattern, const SpellingRow& row) {
  std::size_t mark = pattern.find('#');
  if (mark == std::string::npos) return pattern;
  std::string range = row.bits > 1 ? row.first + ":" + row.last : row.first;
  return pattern.substr(0, mark) + range + pattern.substr(mark + 1);
}

// Prose lines folded at word breaks to at most 110 characters; table and comment lines stay whole
std::string folded_prose(const std::string& text) {
  const std::size_t width = 110;
  std::string folded;
  for (const std::string& line : files::lines_of(text)) {
    if (line.size() <= width || line[0] == '+' || line[0] == '|' || files::starts_with(line, "..")) {
      folded += line + "\n";
      continue;
    }
    std::string current;
    for (const std::string& word : files::words_of(line)) {
      if (!current.empty() && current.size() + 1 + word.size() > width) {
        folded += current + "\n";
        current.clear();
      }
      current += (current.empty() ? "" : " ") + word;
    }
    folded += current + "\n";
  }
  return folded;
}

std::string render_port_map(const CellRow& row) {
  std::size_t same = 0;
  std::size_t case_only = 0;
  std::vector<SpellingRow> spelled;
  for (const PortName& port : row.ports.ports) {
    if (port.verilog == port.spice && port.spice == port.liberty) {
      ++same;
      continue;
    }
    if (files::lower_case(port.verilog) == files::lower_case(port.spice) && files::lower_case(port.spice) == files::lower_case(port.liberty)) {
      ++case_only;
      continue;
    }

    // Join the bit to its bus row
    SpellingRow key{index_pattern(port.verilog), index_pattern(port.spice), index_pattern(port.liberty), "", "", 0};
    auto found = std::find_if(spelled.begin(), spelled.end(), [&](const SpellingRow& candidate) {
      return candidate.verilog == key.verilog && candidate.spice == key.spice && candidate.liberty == key.liberty;
    });
    if (found == spelled.end()) {
      key.first = index_of(port.verilog);
      spelled.push_back(key);
      found = spelled.end() - 1;
    }
    found->last = index_of(port.verilog);
    ++found->bits;
  }

  std::ostringstream text;
  text << literal(row.cell) << "\n" << std::string(row.cell.size() + 4, '~') << "\n\n";
  text << "Its " << row.ports.ports.size() << " ports map one to one. " << same
       << " are spelt the same in the three views, " << case_only << " differ only in letter case and "
       << row.ports.ports.size() - same - case_only << " differ in more";
  text << (spelled.empty() ? "." : ", a bus on one row below.");
  if (row.liberty_file.empty()) {
    text << " The kit has no Liberty for it, so the Liberty column repeats the Verilog name.";
  } else {
    text << " The Liberty names come from " << literal(row.liberty_file);
    if (row.liberty_stray_lines > 0 || row.liberty_semicolons > 0)
      text << ", read after " << row.liberty_stray_lines << " stray comment lines were blanked and "
           << row.liberty_semicolons << " missing semicolons added";
    text << ".";
  }
  text << "\n\n";
  if (!spelled.empty()) {
    std::vector<std::vector<std::string>> rows;
    for (const SpellingRow& spelling : spelled)
      rows.push_back({literal(with_range(spelling.verilog, spelling)), literal(with_range(spelling.spice, spelling)),
                      literal(with_range(spelling.liberty, spelling)), std::to_string(spelling.bits)});
    text << grid_table({"Verilog", "SPICE", "Liberty", "Bits"}, rows) << "\n";
  }
  return text.str();
}

}  // namespace

std::string render_pads(const KitReading& reading, const std::string& kit_name) {
  std::vector<const CellRow*> ordered = release_order(reading);
  std::ostringstream text;

  // Say how the page is made
  text << ".. Generated by vetrace kit from the kit's sky130_fd_io views. Do not edit this file by hand.\n"
       << ".. Run vetrace kit from the project's root to write it again, or vetrace kit --check to compare.\n\n";
  text << "Pads of the kit\n===============\n\n";

  // Design
  text << "Design\n------\n\n"
       << "Vetrace characterises the pad in hand, " << literal(reading.in_hand)
       << ", by one method. It sets DM = 110 for push-pull, measures the data arc from OUT to PAD and the "
          "enable and disable arcs from OE_N to PAD, measures the PAD capacitance with the pin deck "
          "``decks/pin_cap.sp``, and compares the measured arcs with the kit's specify paths state by state. "
          "This page tells you which other top-level cells of the kit can take the same method, and in which "
          "order. A top-level cell is one whose name begins "
       << literal("sky130_fd_io__top_") << " or " << literal("sky130_ef_io__")
       << " in the SPICE, Verilog or Liberty view.\n\n"
       << "A pad qualifies when the kit has its subcircuit and a Verilog module of it with a specify block, and "
          "its ports map one to one across the three views.\n\n";

  // Normal operation
  text << "Normal operation\n----------------\n\n"
       << "Run ``vetrace kit`` from the project's root after a kit update. It reads the kit in "
       << literal(kit_name)
       << " and writes this page. ``vetrace kit --check`` writes nothing and fails with the first differing "
          "line when this page differs from a fresh rendering. The unit tests make the same comparison. The run "
          "that wrote this page read these files.\n\n";
  std::vector<std::vector<std::string>> read_rows = {
      {"SPICE", literal("spice"), std::to_string(reading.spice_files.size()),
       "every .subckt, " + std::to_string(reading.subcircuits) + " subcircuits"},
      {"Verilog", literal("verilog"), std::to_string(reading.verilog_files.size()),
       "every module with USE_POWER_PINS defined, " + std::to_string(reading.modules) + " definitions"},
      {"Liberty", literal("lib"), std::to_string(reading.liberty_files),
       "every file name, and the pins of one file of each candidate"}};
  text << grid_table({"View", "Folder", "Files", "Read"}, read_rows) << "\n";

  // Cells
  text << "Cells\n-----\n\n"
       << "The kit has " << reading.cells.size() << " top-level cells and " << ordered.size()
       << " of them qualify. Corners counts the cell's kit Liberty files. Drives PAD says how the module drives "
          "PAD, by a specify path into PAD or a PAD bit, or by a three-state gate whose output is PAD.\n\n";
  std::vector<std::vector<std::string>> cell_rows;
  for (const CellRow& row : reading.cells) {
    std::vector<std::string> tt;
    for (const std::string& corner : row.corners)
      if (corner.compare(0, 3, "tt_") == 0) tt.push_back(corner);
    cell_rows.push_back({literal(row.cell), yes_no(row.subcircuit), yes_no(row.module), yes_no(row.specify),
                         row.specify ? std::to_string(row.paths) : "", row.specify ? std::to_string(row.checks) : "",
                         std::to_string(row.corners.size()), joined(tt, ", "), row.drives_pad,
                         row.qualifies ? "qualifies" : "refused", row.reason});
  }
  text << grid_table({"Cell", "SPICE", "Verilog", "Specify", "Paths", "Checks", "Corners", "tt corners",
                      "Drives PAD", "Verdict", "Reason"},
                     cell_rows)
       << "\n";

  // Release order
  text << "Release order\n-------------\n\n"
       << "The qualifying pads go in order of how much of the in-hand pad's method they reuse. Each pad scores "
          "one part for each of its three PAD arc kinds, where a path from OUT or an OUT bit to PAD gives the data "
          "arc and a path from OE_N or an OE_N bit to PAD gives the enable and disable arcs. It scores one more "
          "for a PAD port, whose PAD capacitance reuses the pin deck, one for specify paths, which the per-state "
          "comparison, the SDF and the playback reuse, and one for timing checks. More parts go first. Ties go to "
          "more Verilog port names shared with the pad in hand, whose decks then serve with the fewest changes, "
          "then to more specify paths, then to more timing checks, then by name. A release takes "
          "the pad in hand and the first "
       << pads_taken << " others.\n\n";
  std::vector<std::vector<std::string>> order_rows;
  for (const CellRow* row : ordered)
    order_rows.push_back({std::to_string(row->order), literal(row->cell), std::to_string(row->reuse.parts()),
                          std::to_string(row->reuse.arc_kinds),
                          yes_no(row->reuse.pad_port), std::to_string(row->reuse.shared_ports),
                          std::to_string(row->reuse.paths), std::to_string(row->reuse.checks), row->release});
  text << grid_table({"Order", "Cell", "Parts", "Arc kinds", "PAD port", "Shared ports", "Paths", "Checks", "Release"},
                     order_rows)
       << "\n";

  // Port maps
  text << "Port maps\n---------\n\n"
       << "Each qualifying pad pairs every subcircuit port with one Verilog port bit and one pin or pg_pin of "
          "its first kit Liberty file at tt, else its first at any corner. Names match without letter case, with "
          "<n> and [n] the same bit. A table lists only the ports whose spellings differ in more than letter "
          "case.\n\n";
  for (const CellRow* row : ordered) text << render_port_map(*row);

  // Special cases
  text << "Special cases\n-------------\n\n"
       << "A module defined in several files, such as a pad of " << literal("sky130_fd_io.v")
       << " and of the blackbox files, has a specify block when any definition has one, and its counts and ports "
          "come from that definition. Two definitions with specify blocks of different counts stop the run.\n\n"
       << "A Liberty file name splits into the cell and the corner at the first " << literal("_tt_") << ", "
       << literal("_ss_") << " or " << literal("_ff_") << ", so " << literal("sky130_ef_io__gpiov2_pad")
       << " does not take the files of " << literal("sky130_ef_io__gpiov2_pad_wrapped")
       << ". A name with no such corner stops the run.\n\n"
       << "Two defects of kit Liberty files are repaired before the pins are read, and the port map of each pad "
          "counts its repairs. A lone " << literal("*") << " or " << literal("*/")
       << " line after the closing of the licence comment is blanked, and a line of one simple attribute with "
          "one value and no semicolon gets its semicolon. A candidate whose Liberty still does not parse is "
          "refused with the parser's message.\n\n"
       << "Drives PAD does not look at continuous assignments, since the Verilog reader keeps the names an "
          "assignment reads and not its values. An assignment of z to PAD therefore shows as none found. Module "
          "instances are not kept either, so a wrapper that drives PAD only through an instance shows none "
          "found too.\n\n"
       << "A missing folder, a file of another kind in one, or a SPICE or Verilog file that cannot be read in "
          "full stops the run, and ``vetrace kit`` then writes nothing.\n";
  return folded_prose(text.str());
}

}  // namespace vetrace::pad
