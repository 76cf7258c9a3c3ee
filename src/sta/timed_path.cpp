// Timed path through a pad
#include "sta/timed_path.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iomanip>
#include <iostream>
#include <sstream>
#include <stdexcept>

#include "characterise/characterise.h"
#include "characterise/deck.h"
#include "characterise/measure.h"
#include "pad/pad.h"
#include "check/direct.h"
#include "liberty/table.h"
#include "files/files.h"
#include "spice/session.h"

namespace vetrace::sta {

namespace fs = std::filesystem;
using characterise::format_number;

namespace {

constexpr double nano = 1e-9;
constexpr double pico = 1e-12;
constexpr std::size_t maximum_line = 1000;

// Input transition on core_in, and the lightest and a heavy board load on PAD
constexpr double input_transition_ns = 0.1;
const std::vector<double> board_loads_pf = {0.01, 30};

std::string number_text(double value) {
  std::ostringstream text;
  text << std::setprecision(10) << value;
  return text.str();
}

std::string at_line(int line) { return "line " + std::to_string(line) + ": "; }

// A stage line: cap, slew, delay, time, edge, pin, (cell)
struct Stage {
  bool found = false;
  double capacitance = 0, slew = 0, delay = 0;
  std::string edge;
};

Stage read_stage(const std::vector<std::string>& tokens, const std::string& pin, int line) {
  Stage stage;
  if (tokens.size() != 7 || tokens[5] != pin) return stage;
  double time = 0;
  if (!files::read_number(tokens[0], stage.capacitance) || !files::read_number(tokens[1], stage.slew) ||
      !files::read_number(tokens[2], stage.delay) || !files::read_number(tokens[3], time) ||
      (tokens[4] != "^" && tokens[4] != "v"))
    throw std::runtime_error(at_line(line) + "the stage of " + pin + " does not read as CAP SLEW DELAY TIME EDGE");
  stage.edge = tokens[4];
  stage.found = true;
  return stage;
}

// Finish a section, refusing one that lacks a stage or its arrival
void close_section(StaSection& section, bool arrival, bool buffer, bool pad, std::vector<StaSection>& sections) {
  std::string name = "section " + section.edge + " " + number_text(section.board_load_pf);
  if (!arrival) throw std::runtime_error(at_line(section.line) + name + " has no data arrival time");
  if (!buffer) throw std::runtime_error(at_line(section.line) + name + " has no stage buffer/X");
  if (!pad) throw std::runtime_error(at_line(section.line) + name + " has no stage gpiov2/PAD");
  sections.push_back(section);
}

const liberty::Group& only_timing(const liberty::Group& pin, const std::string& related_pin,
                                  const std::string& what) {
  const liberty::Group* found = nullptr;
  for (const liberty::Group* timing : pin.children_of("timing")) {
    const std::string* related = timing->find_simple("related_pin");
    if (!related || *related != related_pin) continue;
    if (found) throw std::runtime_error(timing->where() + what + " has two arcs from " + related_pin);
    found = timing;
  }
  if (!found) throw std::runtime_error(pin.where() + what + " has no arc from " + related_pin);
  return *found;
}

// One table of an arc at an input transition and a total load, with the variables in that order
double table_at(const liberty::Group& timing, const liberty::Group& library, const std::string& name,
                double transition, double load) {
  auto groups = timing.children_of(name);
  if (groups.size() != 1)
    throw std::runtime_error(timing.where() + "the arc has " + std::to_string(groups.size()) + " " + name + " tables");
  liberty::Table table = liberty::table_from_group(*groups.front(), library);
  if (table.variable_1 != "input_net_transition" || table.variable_2 != "total_output_net_capacitance")
    throw std::runtime_error(groups.front()->where() + name + " is not in input_net_transition and "
                             "total_output_net_capacitance");
  return table.lookup(transition, load);
}

void require_positive_unate(const liberty::Group& timing, const std::string& what) {
  const std::string* sense = timing.find_simple("timing_sense");
  if (!sense || *sense != "positive_unate")
    throw std::runtime_error(timing.where() + what + " is not positive_unate, so an edge of core_in does not give "
                             "the same edge on PAD");
}

double pin_capacitance(const liberty::Group& library, const std::string& cell, const std::string& pin_name) {
  const liberty::Group* cell_group = library.find_child("cell", cell);
  if (!cell_group) throw std::runtime_error(library.where() + "the library has no cell " + cell);
  const liberty::Group* pin = cell_group->find_child("pin", pin_name);
  if (!pin) throw std::runtime_error(cell_group->where() + "cell " + cell + " has no pin " + pin_name);
  const std::string* value = pin->find_simple("capacitance");
  if (!value) throw std::runtime_error(pin->where() + "pin " + pin_name + " has no capacitance");
  double capacitance = liberty::parse_number(*value, "pin " + pin_name + " capacitance");
  if (!(capacitance > 0)) throw std::runtime_error(pin->where() + "pin " + pin_name + " capacitance is not positive");
  return capacitance;
}

// Header percentages of a library that lacks the three-state pulls
characterise::EdgeThresholds header_thresholds(const liberty::Group& library, bool rising) {
  auto number = [&](const std::string& name) {
    const std::string* value = library.find_simple(name);
    if (!value) throw std::runtime_error(library.where() + "header attribute " + name + " is missing");
    return liberty::parse_number(*value, name);
  };
  std::string edge = rising ? "rise" : "fall";
  characterise::EdgeThresholds thresholds;
  thresholds.input_pct = number("input_threshold_pct_" + edge);
  thresholds.output_pct = number("output_threshold_pct_" + edge);
  thresholds.slew_lower_pct = number("slew_lower_threshold_pct_" + edge);
  thresholds.slew_upper_pct = number("slew_upper_threshold_pct_" + edge);
  thresholds.slew_derate = number("slew_derate_from_library");
  return thresholds;
}

// Delays of core_in to PAD at one board load, ns
struct SpiceDelays {
  double rise_ns = 0;
  double fall_ns = 0;
};

// Both board loads in one session of decks/timed_path.sp
std::vector<SpiceDelays> run_spice(const characterise::Setup& setup, const liberty::Group& buffer_library,
                                   const std::string& buffer_netlist, double pad_capacitance,
                                   const std::string& folder) {
  characterise::EdgeThresholds buffer_rise = header_thresholds(buffer_library, true);
  characterise::EdgeThresholds buffer_fall = header_thresholds(buffer_library, false);

  // time each run as the data deck does, a window of 6 ns plus 0.3 ns a pF plus two ramps
  double rise_ramp = characterise::ramp_time(input_transition_ns, buffer_rise);
  double fall_ramp = characterise::ramp_time(input_transition_ns, buffer_fall);
  auto window_of = [&](double board_load) {
    return 6.0 + 0.3 * (board_load + pad_capacitance) + 2 * std::max(rise_ramp, fall_ramp);
  };
  const double edge_start = 1.0;

  // fill the deck once, at the first load
  auto fields = characterise::common_fields(setup);
  fields["buffer_netlist"] = buffer_netlist;
  fields["buffer"] = timed_path_buffer;
  double first_window = window_of(board_loads_pf.front());
  fields["edge_start"] = format_number(edge_start) + "n";
  fields["rise_ramp"] = format_number(rise_ramp) + "n";
  fields["fall_ramp"] = format_number(fall_ramp) + "n";
  fields["pulse_width"] = format_number(first_window - rise_ramp) + "n";
  fields["period"] = format_number(4 * first_window) + "n";
  fields["board_load"] = format_number(board_loads_pf.front()) + "p";
  std::string deck = characterise::fill_template(
      files::read_text(setup.project_root + "/" + timed_path_deck), fields, timed_path_deck);

  spice::Session session(folder + "/session.log", false);
  session.load(characterise::split_lines(deck));
  characterise::Rails core{0, setup.corner.vccd};
  characterise::Rails io{0, setup.corner.vddio};
  std::vector<SpiceDelays> delays;
  for (double board_load : board_loads_pf) {
    // set the pulse and load of this run
    double window = window_of(board_load);
    // A stop of 32.0475 ns at 30 pF ended in "Timestep too small" at the stop itself, so stop on a whole ns.
    double stop = std::ceil(edge_start + 2 * window);
    std::ostringstream pulse;
    pulse << "[ 0 " << format_number(setup.corner.vccd) << " " << format_number(edge_start * nano) << " "
          << format_number(rise_ramp * nano) << " " << format_number(fall_ramp * nano) << " "
          << format_number((window - rise_ramp) * nano) << " " << format_number(4 * window * nano) << " ]";
    session.command("alter @vbuffer_in[pulse] = " + pulse.str());
    session.command("alter cload = " + format_number(board_load * pico));
    std::cout << "timed-path: ngspice, " << format_number(board_load) << " pF on the board, " << format_number(stop)
              << " ns\n" << std::flush;
    std::ostringstream tran;
    tran << "tran 10p " << format_number(stop) << "n 0 " << format_number(std::clamp(window / 200, 0.05, 0.5))
         << "n";
    auto vectors = session.run(tran.str(), {"time", "v(buffer_in)", "v(pad)"});

    // measure from the buffer's input threshold to the pad's output threshold
    characterise::Waveform input{vectors.at("time"), vectors.at("v(buffer_in)")};
    characterise::Waveform pad{vectors.at("time"), vectors.at("v(pad)")};
    characterise::EdgeThresholds rise = setup.rise, fall = setup.fall;
    rise.input_pct = buffer_rise.input_pct;
    fall.input_pct = buffer_fall.input_pct;
    double fall_start = (edge_start + window) * nano;
    SpiceDelays result;
    result.rise_ns = characterise::measure_edge(input, core, characterise::Edge::rise, pad, io,
                                                characterise::Edge::rise, rise, 0, fall_start).delay / nano;
    result.fall_ns = characterise::measure_edge(input, core, characterise::Edge::fall, pad, io,
                                                characterise::Edge::fall, fall, fall_start, stop * nano).delay / nano;
    delays.push_back(result);
  }
  return delays;
}

// Runs sta on the timed path and reads its report
std::vector<StaSection> run_sta(const std::string& project_root, const std::string& buffer_liberty,
                                const std::string& liberty_file, const std::string& folder) {
  if (files::find_on_path("sta").empty()) throw std::runtime_error("sta is not on PATH");
  fs::path script = fs::path(project_root) / timed_path_script;
  for (const std::string& path : {buffer_liberty, liberty_file, script.string(),
                                  (fs::path(project_root) / "sta/timed_path.v").string()})
    if (!fs::is_regular_file(path)) throw std::runtime_error("missing file " + path);

  // write the run script
  std::string loads;
  for (double load : board_loads_pf) loads += (loads.empty() ? "" : " ") + number_text(load);
  std::string text = "# OpenSTA timed path, written by vetrace timed-path\n";
  text += "set buffer_liberty {" + fs::absolute(buffer_liberty).string() + "}\n";
  text += "set liberty_file {" + fs::absolute(liberty_file).string() + "}\n";
  text += "set board_loads {" + loads + "}\n";
  text += "set input_transition " + number_text(input_transition_ns) + "\n";
  text += "source {" + fs::absolute(script).string() + "}\n";
  std::string run_script = fs::absolute(fs::path(folder) / "run.tcl").string();
  files::write_whole_file(run_script, text);

  // run it and read the log
  std::string log_path = folder + "/timed_path.txt";
  std::cout << "timed-path: sta -no_init -no_splash -exit run.tcl, log in " << log_path << "\n" << std::flush;
  files::ProgramRun sta = files::run_program("sta", {"-no_init", "-no_splash", "-exit", run_script}, log_path);
  if (sta.exit_code != 0) throw std::runtime_error("sta ended with " + sta.how + ", log in " + log_path);
  return read_timed_path_report(sta.output);
}

}  // namespace

std::vector<StaSection> read_timed_path_report(const std::string& text) {
  const std::string marker = timed_path_marker;
  std::vector<StaSection> sections;
  StaSection current;
  bool in_section = false, arrival = false, buffer = false, pad = false, done = false;
  std::vector<std::string> lines = files::lines_of(text);
  for (std::size_t index = 0; index < lines.size(); ++index) {
    const std::string& line = lines[index];
    int number = static_cast<int>(index + 1);
    if (line.size() > maximum_line)
      throw std::runtime_error(at_line(number) + "a line of " + std::to_string(line.size()) + " characters");
    if (line.find("Warning") != std::string::npos || line.find("Error") != std::string::npos)
      throw std::runtime_error(at_line(number) + line);

    // open a section at its marker
    if (line.compare(0, marker.size(), marker) == 0) {
      if (done) throw std::runtime_error(at_line(number) + "a line after " + marker + "done");
      auto tokens = files::words_of(line.substr(marker.size()));
      if (tokens.empty() || tokens[0] != "section") {
        if (tokens.size() == 1 && tokens[0] == "done") {
          if (in_section) close_section(current, arrival, buffer, pad, sections);
          in_section = false;
          done = true;
        }
        continue;
      }
      if (in_section) close_section(current, arrival, buffer, pad, sections);
      current = StaSection();
      current.line = number;
      if (tokens.size() != 3 || (tokens[1] != "rise" && tokens[1] != "fall") ||
          !files::read_number(tokens[2], current.board_load_pf))
        throw std::runtime_error(at_line(number) + "garbled section marker: " + line);
      current.edge = tokens[1];
      for (const StaSection& earlier : sections)
        if (earlier.edge == current.edge && earlier.board_load_pf == current.board_load_pf)
          throw std::runtime_error(at_line(number) + "a second section " + current.edge + " " + tokens[2]);
      in_section = true;
      arrival = buffer = pad = false;
      continue;
    }
    if (!in_section) continue;

    // read the stages and the first arrival of the section
    auto tokens = files::words_of(line);
    Stage stage = read_stage(tokens, "buffer/X", number);
    if (stage.found) {
      current.buffer_delay_ns = stage.delay;
      current.buffer_slew_ns = stage.slew;
      buffer = true;
    }
    stage = read_stage(tokens, "gpiov2/PAD", number);
    if (stage.found) {
      current.pad_delay_ns = stage.delay;
      current.pad_load_pf = stage.capacitance;
      current.pad_edge = stage.edge;
      pad = true;
    }
    if (!arrival && tokens.size() == 4 && tokens[1] == "data" && tokens[2] == "arrival" && tokens[3] == "time") {
      // the arrival of the path comes before the slack's negated copy of it
      if (!files::read_number(tokens[0], current.arrival_ns) || !(current.arrival_ns > 0) || !pad)
        throw std::runtime_error(at_line(number) + "the first data arrival time is not a positive number after "
                                 "the stage gpiov2/PAD: " + line);
      arrival = true;
    }
  }
  if (!done) throw std::runtime_error("no line " + marker + "done");
  if (sections.empty()) throw std::runtime_error("no section in the report");
  return sections;
}

const StaSection& find_section(const std::vector<StaSection>& sections, const std::string& edge,
                               double board_load_pf) {
  for (const StaSection& section : sections)
    if (section.edge == edge && std::fabs(section.board_load_pf - board_load_pf) <= 1e-9 * board_load_pf)
      return section;
  throw std::runtime_error("the OpenSTA report has no section " + edge + " " + number_text(board_load_pf));
}

bool within_timed_path_bound(double sta_ns, double spice_ns) {
  if (!std::isfinite(sta_ns) || !std::isfinite(spice_ns) || !(spice_ns > 0)) return false;
  return std::fabs(sta_ns - spice_ns) <= timed_path_limit_pct / 100 * spice_ns;
}

bool within_hand_bound(double sta_ns, double hand_ns) {
  if (!std::isfinite(sta_ns) || !std::isfinite(hand_ns) || !(hand_ns > 0)) return false;
  return std::fabs(sta_ns - hand_ns) <= hand_limit_pct / 100 * hand_ns;
}

HandSum hand_path_delay(const liberty::Group& buffer_library, const liberty::Group& pad_library,
                        const std::string& pad_cell, const std::string& pad_when, bool rising,
                        double input_transition, double board_load_pf) {
  HandSum sum;
  std::string delay_table = rising ? "cell_rise" : "cell_fall";
  std::string slew_table = rising ? "rise_transition" : "fall_transition";

  // take the buffer's arc into the written OUT capacitance
  const liberty::Group* buffer_cell = buffer_library.find_child("cell", timed_path_buffer);
  if (!buffer_cell) throw std::runtime_error(buffer_library.where() + "the library has no cell " + timed_path_buffer);
  const liberty::Group* buffer_out = buffer_cell->find_child("pin", "X");
  if (!buffer_out) throw std::runtime_error(buffer_cell->where() + timed_path_buffer + " has no pin X");
  const liberty::Group& buffer_arc = only_timing(*buffer_out, "A", std::string(timed_path_buffer) + " pin X");
  require_positive_unate(buffer_arc, std::string(timed_path_buffer) + " A to X");
  sum.out_capacitance_pf = pin_capacitance(pad_library, pad_cell, "OUT");
  sum.buffer_delay_ns = table_at(buffer_arc, buffer_library, delay_table, input_transition, sum.out_capacitance_pf);
  sum.buffer_slew_ns = table_at(buffer_arc, buffer_library, slew_table, input_transition, sum.out_capacitance_pf);

  // take the pad's data arc at that slew into the board load and PAD's own capacitance
  const liberty::Group& pad_arc = check::find_pad_arc(pad_library, pad_cell, "OUT", "combinational", pad_when);
  require_positive_unate(pad_arc, pad_cell + " OUT to PAD");
  sum.total_load_pf = board_load_pf + check::written_pad_capacitance(pad_library, pad_cell);
  sum.pad_delay_ns = table_at(pad_arc, pad_library, delay_table, sum.buffer_slew_ns, sum.total_load_pf);
  sum.path_ns = sum.buffer_delay_ns + sum.pad_delay_ns;
  return sum;
}

void require_one_data_arc(const liberty::Group& library, const std::string& pad_cell) {
  const liberty::Group* cell = library.find_child("cell", pad_cell);
  const liberty::Group* pad_pin = cell ? cell->find_child("pin", "PAD") : nullptr;
  if (!pad_pin) throw std::runtime_error(library.where() + "the library has no pin PAD of " + pad_cell);
  int data_arcs = 0;
  for (const liberty::Group* timing : pad_pin->children_of("timing")) {
    const std::string* related = timing->find_simple("related_pin");
    if (related && *related == "OUT") data_arcs++;
  }
  if (data_arcs != 1)
    throw std::runtime_error(pad_pin->where() + "PAD has " + std::to_string(data_arcs) + " arcs from OUT, and the "
                             "timed path takes a library of one mode");
}

std::string buffer_corner_of(const std::string& pad_corner) {
  // split PROCESS_PROCESS_TEMPERATURE_CORE_IO
  std::vector<std::string> parts;
  std::stringstream stream(pad_corner);
  for (std::string part; std::getline(stream, part, '_');) parts.push_back(part);
  if (parts.size() != 5 || parts[0] != parts[1] || parts[0].size() != 2)
    throw std::runtime_error("corner " + pad_corner + " does not read as PROCESS_PROCESS_TEMPERATURE_CORE_IO");
  return parts[0] + "_" + parts[2] + "_" + parts[3];
}

int command_timed_path(const characterise::Options& options) {
  auto setup = characterise::make_setup(options);
  std::string library_path = characterise::library_path_of(options);
  std::string kit = characterise::pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd";
  std::string buffer_liberty = kit + "/lib/sky130_fd_sc_hd__" + buffer_corner_of(setup.corner.name) + ".lib";
  std::string buffer_netlist = kit + "/spice/sky130_fd_sc_hd.spice";
  for (const std::string& path : {library_path, buffer_liberty, buffer_netlist})
    if (!fs::is_regular_file(path)) throw std::runtime_error("missing file " + path);
  std::string folder = "build/timed_path/" + setup.pad.cell + "/" + setup.corner.name;
  fs::create_directories(folder);
  std::cout << "timed-path: " << timed_path_buffer << " driving OUT of " << setup.pad.cell << " from "
            << library_path << ", " << format_number(input_transition_ns) << " ns on core_in\n" << std::flush;

  auto pad_library = liberty::parse_file(library_path);
  require_one_data_arc(pad_library, setup.pad.cell);
  auto buffer_library = liberty::parse_file(buffer_liberty);
  double pad_capacitance = check::written_pad_capacitance(pad_library, setup.pad.cell);

  // time the path in OpenSTA and in ngspice
  auto sections = run_sta(setup.project_root, buffer_liberty, library_path, folder);
  auto spice = run_spice(setup, buffer_library, buffer_netlist, pad_capacitance, folder);

  // compare each load and edge, and each with the hand sum of the two arcs
  bool pass = true;
  std::ostringstream tsv;
  tsv << "edge\tboard_load_pf\ttotal_load_pf\topensta_ns\tngspice_ns\terror_pct\thand_ns\thand_error_pct\tverdict\n";
  for (std::size_t k = 0; k < board_loads_pf.size(); ++k) {
    for (bool rising : {true, false}) {
      std::string edge = rising ? "rise" : "fall";
      const StaSection& section = find_section(sections, edge, board_loads_pf[k]);
      double spice_ns = rising ? spice[k].rise_ns : spice[k].fall_ns;
      HandSum hand = hand_path_delay(buffer_library, pad_library, setup.pad.cell, setup.mode.when, rising,
                                     input_transition_ns, board_loads_pf[k]);
      double error_pct = (section.arrival_ns - spice_ns) / spice_ns * 100;
      double hand_error_pct = (section.arrival_ns - hand.path_ns) / hand.path_ns * 100;
      bool path_pass = within_timed_path_bound(section.arrival_ns, spice_ns);
      bool hand_pass = within_hand_bound(section.arrival_ns, hand.path_ns);
      bool edge_pass = section.pad_edge == (rising ? "^" : "v");
      std::cout << "timed-path: " << edge << " at " << format_number(board_loads_pf[k]) << " pF on the board ("
                << format_number(hand.total_load_pf) << " pF in all): OpenSTA " << format_number(section.arrival_ns)
                << " ns (buffer " << format_number(section.buffer_delay_ns) << ", pad "
                << format_number(section.pad_delay_ns) << "), ngspice " << format_number(spice_ns) << " ns, "
                << format_number(error_pct) << " %"
                << (path_pass ? ", within 10 %" : ", FAILED: past 10 % of ngspice") << "\n";
      std::cout << "timed-path:   hand sum " << format_number(hand.path_ns) << " ns (buffer "
                << format_number(hand.buffer_delay_ns) << " ns with slew " << format_number(hand.buffer_slew_ns)
                << " ns into " << format_number(hand.out_capacitance_pf) << " pF, pad "
                << format_number(hand.pad_delay_ns) << " ns), OpenSTA " << format_number(hand_error_pct) << " %"
                << (hand_pass ? ", within 0.5 %" : ", FAILED: past 0.5 % of the hand sum") << "\n";
      if (!edge_pass) std::cout << "timed-path:   FAILED: OpenSTA gives PAD edge " << section.pad_edge << "\n";
      tsv << edge << "\t" << board_loads_pf[k] << "\t" << hand.total_load_pf << "\t" << section.arrival_ns << "\t"
          << spice_ns << "\t" << error_pct << "\t" << hand.path_ns << "\t" << hand_error_pct << "\t"
          << (path_pass && hand_pass && edge_pass ? "pass" : "FAIL") << "\n";
      pass = pass && path_pass && hand_pass && edge_pass;
    }
  }
  files::write_whole_file(folder + "/timed_path.tsv", tsv.str());
  std::cout << "timed-path: " << (pass ? "PASS" : "FAIL") << ", rows in " << folder << "/timed_path.tsv\n";
  return pass ? 0 : 1;
}

}  // namespace vetrace::sta
